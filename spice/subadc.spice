.subckt subadc up un x1p x1n x2p x2n t1 t3 t5 t7 t9 t11 vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db phi1du phi1dub phi1dh phi1dhb strobe1 dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 vdda vddd vss

* thresholds -0.667, -0.400, -0.133, +0.133, +0.400, +0.667 V
* the p plate of u takes the tap above vcm for a positive threshold, the n plate the mirror tap
xs0 up un x1p x1n x2p x2n t1 t11 vcm phi1 phi1b phi1d phi1db phi2 phi2b phi1du phi1dub phi1dh phi1dhb strobe1 dp0 dn0 vdda vddd vss subadc_slice
xs1 up un x1p x1n x2p x2n t3 t9 vcm phi1 phi1b phi1d phi1db phi2 phi2b phi1du phi1dub phi1dh phi1dhb strobe1 dp1 dn1 vdda vddd vss subadc_slice
xs2 up un x1p x1n x2p x2n t5 t7 vcm phi1 phi1b phi1d phi1db phi2 phi2b phi1du phi1dub phi1dh phi1dhb strobe1 dp2 dn2 vdda vddd vss subadc_slice
xs3 up un x1p x1n x2p x2n t7 t5 vcm phi1 phi1b phi1d phi1db phi2 phi2b phi1du phi1dub phi1dh phi1dhb strobe1 dp3 dn3 vdda vddd vss subadc_slice
xs4 up un x1p x1n x2p x2n t9 t3 vcm phi1 phi1b phi1d phi1db phi2 phi2b phi1du phi1dub phi1dh phi1dhb strobe1 dp4 dn4 vdda vddd vss subadc_slice
xs5 up un x1p x1n x2p x2n t11 t1 vcm phi1 phi1b phi1d phi1db phi2 phi2b phi1du phi1dub phi1dh phi1dhb strobe1 dp5 dn5 vdda vddd vss subadc_slice
.ends subadc

.subckt subadc_slice up un x1p x1n x2p x2n tapp tapn vcm phi1 phi1b phi1d phi1db phi2 phi2b phi1du phi1dub phi1dh phi1dhb strobe dp dn vdda vddd vss

* adder capacitors 20, 40 and 20 fF weigh u + 2 x1 + x2
xcup bup ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcun bun an sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc1p b1p ap sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc1n b1n an sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc2p b2p ap sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc2n b2n an sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* phi1 sampling, with u held at vcm while the calibration runs
xtup up bup phi1du phi1dub vdda vss subadc_tg
xtun un bun phi1du phi1dub vdda vss subadc_tg
xthp bup vcm phi1dh phi1dhb vdda vss subadc_tg
xthn bun vcm phi1dh phi1dhb vdda vss subadc_tg
xm1 x1p phi1d b1p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2 x1n phi1d b1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm3 x2p phi1d b2p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm4 x2n phi1d b2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtap ap vcm phi1 phi1b vdda vss subadc_tg
xtan an vcm phi1 phi1b vdda vss subadc_tg

* phi2: only u takes the taps, the x plates are shorted p to n
* the taps on all three would put the threshold at four times the tap
* four times the sampling gates: near the rails one device of each gate is weak, and a weak gate lets
* the strobe's kickback move one top plate more than the other
xtbp bup tapp phi2 phi2b vdda vss subadc_tg wn=1.68 wp=3.36
xtbn bun tapn phi2 phi2b vdda vss subadc_tg wn=1.68 wp=3.36
xm5 b1p phi2 b1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm6 b2p phi2 b2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* the top plates move by -(w - threshold)/4.3, so the n plate drives inp
xcmp an ap strobe dp dn valid vddd vss comparator

cw1 ap vss 2f
cw2 an vss 2f
.ends subadc_slice

.subckt subadc_tg a b en enb vdda vss wn=0.42 wp=0.84
xmn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp a enb b vdda sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends subadc_tg
