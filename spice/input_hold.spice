.subckt input_hold phi1d phi2 phi2b hold phi1du phi1dub phi1dh phi1dhb vddd vss

* hold comes from cal_sync, which takes it in phi1, and is taken again in phi2
* so that it never changes while phi1d is high and neither phase below can be cut short
xlatch hold phi2 phi2b held vddd vss cal_sync_latch

* the input's sampling phase, held off while the calibration holds the input at vcm
xinv held heldb vddd vss input_hold_inv wn=0.42 wp=0.84
xnu phi1d heldb phi1dub vddd vss input_hold_nand2
xbu phi1dub phi1du vddd vss input_hold_inv wn=2 wp=4

* the hold phase, which joins the sampling plates to vcm instead
xnh phi1d held phi1dhb vddd vss input_hold_nand2
xbh phi1dhb phi1dh vddd vss input_hold_inv wn=1 wp=2

* wiring to the bootstrap switches, 12 sub-adc gates and 12 residue units
cw1 phi1du vss 60f
cw2 phi1dub vss 60f
cw3 phi1dh vss 40f
cw4 phi1dhb vss 40f
.ends input_hold

.subckt input_hold_inv a y vdd vss wn=0.42 wp=0.84
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends input_hold_inv

* phi1dub drives the largest load, so its nand is twice the size of a minimum gate
.subckt input_hold_nand2 a b y vdd vss
xmna y a mid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends input_hold_nand2
