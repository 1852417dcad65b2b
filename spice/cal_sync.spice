.subckt cal_sync cal_en cal_up dither0 dither1 int_reset cal_hold fine_dither0 fine_dither1 phi1 phi1b cal_en_s cal_up_s dither0_s dither1_s int_reset_s
+ cal_hold_s fine_dither0_s fine_dither1_s pd vddd vss

* the logic changes these on the rise of clk, while phi2 of the previous sample may still be high,
* so they are taken in phi1 and held through the phi2 that forms the residue
* int_reset is taken the same way, so a reset covers whole samples, from the state that the adders take
* in phi1 to the integration in phi2
xl0 cal_en phi1 phi1b cal_en_s vddd vss cal_sync_latch
xl1 cal_up phi1 phi1b cal_up_s vddd vss cal_sync_latch
xl2 dither0 phi1 phi1b dither0_s vddd vss cal_sync_latch
xl3 dither1 phi1 phi1b dither1_s vddd vss cal_sync_latch

* power-down holds both integrators at zero, through phi1, which clock_gen holds high
xl4 reset_any phi1 phi1b int_reset_s vddd vss cal_sync_latch
xor1 int_reset pd reset_anyb vddd vss cal_sync_nor2
xor2 reset_anyb reset_any vddd vss cal_sync_inv

* the calibration's hold and integrator1's dither; the dither acts in phi2 as the dac does, and input_hold
* takes the hold again for the sampling phase
xl5 cal_hold phi1 phi1b cal_hold_s vddd vss cal_sync_latch
xl6 fine_dither0 phi1 phi1b fine_dither0_s vddd vss cal_sync_latch
xl7 fine_dither1 phi1 phi1b fine_dither1_s vddd vss cal_sync_latch
.ends cal_sync

.subckt cal_sync_latch d clock clockb q vdd vss
* transparent while clock is high
xtn d clock n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp d clockb n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n qb n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p qb n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xfn q clockb n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp q clock n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cw1 q vss 10f
.ends cal_sync_latch

.subckt cal_sync_nor2 a b y vdd vss
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends cal_sync_nor2

.subckt cal_sync_inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cal_sync_inv
