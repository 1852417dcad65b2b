# Calibration record looking for the flash's old window latch

benches/cal_sequence.py saved and compared xflash.en and xflash.up, the flash's own copy of cal_en and cal_up. The flash repair removed that copy, since the window gates now take cal_sync's outputs in phi2, and the record had not been made since, so `make cal-sequence` stopped in ngspice with "no such vector xdut.xflash.en". The bench now judges the controls where the flash takes them, cal_sync's outputs in phi2, together with the new input hold (phi1dh in each phi1), and the record was made again.

Found by signoff sim cal_sequence at tt on the tree of 8d84925.
