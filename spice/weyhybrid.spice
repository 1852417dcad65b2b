.subckt weyhybrid vinp vinn vrefp vrefn vcm ibias clk cal_en cal_up dither0 dither1 int_reset pd cal_hold fine_dither0 fine_dither1 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 vdda vddd vss

* clocks, bias and references
xclk clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe1 strobe2 pd vddd vss clock_gen
xbias ibias vcm ib_int1 ib_int2 ib_res vcmi vcmo_int vcmo_res pd vdda vss bias_gen
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 pd vdda vss ref_ladder

* loop filter
xint1 vinp vinn dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vrefp vrefn vcmi vcmo_int ib_int1 int_reset_s pd
+ cal_hold_s fine_dither0_s fine_dither1_s phi1dub phi1dh phi1dhb vcm x1p x1n vdda vss integrator1
xint2 x1p x1n phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vcmi vcmo_int ib_int2 int_reset_s pd vrefn x2p x2n vdda vss integrator2

* calibration and overload controls, taken in phi1
xsync cal_en cal_up dither0 dither1 int_reset cal_hold fine_dither0 fine_dither1 phi1 phi1b cal_en_s cal_up_s dither0_s dither1_s
+ int_reset_s cal_hold_s fine_dither0_s fine_dither1_s pd vddd vss cal_sync

* the input's sampling phase, or vcm in its place while the calibration runs
xhold phi1d phi2 phi2b cal_hold_s phi1du phi1dub phi1dh phi1dhb vddd vss input_hold

* first stage: sub-adc and residue amplifier
xsub vinp vinn x1p x1n x2p x2n t1 t3 t5 t7 t9 t11 vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db phi1du phi1dub phi1dh phi1dhb strobe1 dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 vdda vddd vss subadc
xdrive dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 cal_en_s cal_up_s dither0_s dither1_s phi2d dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dnb0 dnb1 dnb2 dnb3 dnb4 dnb5 cal_hi cal_hi_b cal_lo cal_lo_b d0_hi_b d0_lo d1_hi_b d1_lo vdda vss residue_drive
xres vinp vinn x1p x1n x2p x2n dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dnb0 dnb1 dnb2 dnb3 dnb4 dnb5 cal_hi cal_hi_b cal_lo cal_lo_b d0_hi_b d0_lo d1_hi_b d1_lo phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ phi1du phi1dub phi1dh phi1dhb vrefp vrefn vcm vcmi vcmo_res ib_res resp resn vdda vss residue_amp

* back end
xflash resp resn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 vcmo_res cal_en_s cal_up_s phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe2 d2p0 d2p1 d2p2 d2p3 d2p4 d2p5 d2p6 d2n0 d2n1 d2n2 d2n3 d2n4 d2n5 d2n6 pd vdda vddd vss flash

* held decisions
* d1 changes 3 to 6 ns into phi2 and d2 5 to 8 ns into phi1, so the logic takes d1 on the rise of clk and d2 on its fall
xl1_0 dp0 dn0 d1_0 vddd vss decision_latch
xl1_1 dp1 dn1 d1_1 vddd vss decision_latch
xl1_2 dp2 dn2 d1_2 vddd vss decision_latch
xl1_3 dp3 dn3 d1_3 vddd vss decision_latch
xl1_4 dp4 dn4 d1_4 vddd vss decision_latch
xl1_5 dp5 dn5 d1_5 vddd vss decision_latch
xl2_0 d2p0 d2n0 d2_0 vddd vss decision_latch
xl2_1 d2p1 d2n1 d2_1 vddd vss decision_latch
xl2_2 d2p2 d2n2 d2_2 vddd vss decision_latch
xl2_3 d2p3 d2n3 d2_3 vddd vss decision_latch
xl2_4 d2p4 d2n4 d2_4 vddd vss decision_latch
xl2_5 d2p5 d2n5 d2_5 vddd vss decision_latch
xl2_6 d2p6 d2n6 d2_6 vddd vss decision_latch

* reference decoupling, 4 pF per rail, against the dac charge of 1.9 pF a side
xcrp1 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrp2 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrn1 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrn2 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

cw1 vrefp vss 100f
cw2 vrefn vss 100f
cw3 vcm vss 80f
cw4 x1p vss 60f
cw5 x1n vss 60f
cw6 x2p vss 40f
cw7 x2n vss 40f
cw8 resp vss 40f
cw9 resn vss 40f
.ends weyhybrid
