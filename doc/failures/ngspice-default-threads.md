# Whole-circuit runs on two threads

The whole-converter deck (adc_dc, the tone and the calibration record) and the comparator offset deck never set ngspice's thread count, and ngspice then evaluates devices on two threads. A 12-cycle adc_dc deck at tt, run alone, took 164.6 s of CPU in 102.8 s on two threads and 124.6 s of CPU in 126.3 s on one, so the second thread bought a fifth of the wall time for a third more CPU. With eight benches at once the second thread mostly waits for a core, and the whole `signoff run signoff/weyhybrid.toml` took 153.7 minutes of CPU at 20dadf6 against 144.9 minutes with both decks on one thread. The model, adc_dc and OTA rows, the ones compared between the two runs, read the same. CI's CPU total had gone over the 3.5 hours that keep a 2-core machine inside its time limit.

Both decks now `set num_threads=1` before the run, as every other deck does. The CPU a cycle that earlier records give (8.94 s for the 1024-cycle tone, 9.82 s for the calibration record) was counted with the two threads.
