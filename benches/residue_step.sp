residue_amp settling in the converter's wiring, worst of four residues that the dac step forms

.include $ROOT/spice/cal_sync.spice
.include $ROOT/spice/input_hold.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/subadc.spice
.include $ROOT/spice/flash.spice

* one block a case: a cycle at the previous input and the measured cycle, whose phi2 lasts 200 ns longer
* for the final value; block 0 only starts the loops
.param t0=20n tb=300n
.csparam t0_c={t0}
.csparam tb_c={tb}
.csparam half_vddd={vddd/2}

* supplies, references and bias
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvrefp vrefp_src 0 1.3
rrefp vrefp_src vrefp 10
vvrefn vrefn_src 0 0.5
rrefn vrefn_src vrefn 10
vvcm vcm_src 0 0.9
rcm vcm_src vcm 10
iibias 0 ibias 10u

xclk clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe1 strobe2 0 vddd 0 clock_gen
xbias ibias vcm ib_spare ib_spare ib_res vcmi vcmo_int vcmo_res 0 vdda 0 bias_gen
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 0 vdda 0 ref_ladder
xsync 0 0 0 0 0 0 0 0 phi1 phi1b cal_en_s cal_up_s dither0_s dither1_s int_reset_s cal_hold_s fine_dither0_s fine_dither1_s 0 vddd 0 cal_sync
xhold phi1d phi2 phi2b cal_hold_s phi1du phi1dub phi1dh phi1dhb vddd 0 input_hold

* the two integrator bias lines sink into a spare node
vspare ib_spare 0 0.9

* first stage as the converter wires it
xsub up un x1p x1n x2p x2n t1 t3 t5 t7 t9 t11 vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db phi1du phi1dub phi1dh phi1dhb
+ strobe1 dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 vdda vddd 0 subadc
xdrive dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 cal_en_s cal_up_s dither0_s dither1_s phi2d
+ dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dnb0 dnb1 dnb2 dnb3 dnb4 dnb5 cal_hi cal_hi_b cal_lo cal_lo_b d0_hi_b d0_lo d1_hi_b d1_lo vdda 0 residue_drive
xdut up un x1p x1n x2p x2n dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5
+ dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dnb0 dnb1 dnb2 dnb3 dnb4 dnb5
+ cal_hi cal_hi_b cal_lo cal_lo_b d0_hi_b d0_lo d1_hi_b d1_lo phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ phi1du phi1dub phi1dh phi1dhb vrefp vrefn vcm vcmi vcmo_res ib_res resp resn vdda 0 residue_amp
xflash resp resn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 vcmo_res cal_en_s cal_up_s phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ strobe2 d2p0 d2p1 d2p2 d2p3 d2p4 d2p5 d2p6 d2n0 d2n1 d2n2 d2n3 d2n4 d2n5 d2n6 0 vdda vddd 0 flash

* the decisions also switch integrator1's dac units, whose plates sample u and share the references
xu0 up un int_sum int_sum dp0 dn0 phi1d phi1db vrefp vrefn vdda 0 integrator1_unit
xu1 up un int_sum int_sum dp1 dn1 phi1d phi1db vrefp vrefn vdda 0 integrator1_unit
xu2 up un int_sum int_sum dp2 dn2 phi1d phi1db vrefp vrefn vdda 0 integrator1_unit
xu3 up un int_sum int_sum dp3 dn3 phi1d phi1db vrefp vrefn vdda 0 integrator1_unit
xu4 up un int_sum int_sum dp4 dn4 phi1d phi1db vrefp vrefn vdda 0 integrator1_unit
xu5 up un int_sum int_sum dp5 dn5 phi1d phi1db vrefp vrefn vdda 0 integrator1_unit
vint_sum int_sum 0 0.3

* held decisions
xl1_0 dp0 dn0 d1_0 vddd 0 decision_latch
xl1_1 dp1 dn1 d1_1 vddd 0 decision_latch
xl1_2 dp2 dn2 d1_2 vddd 0 decision_latch
xl1_3 dp3 dn3 d1_3 vddd 0 decision_latch
xl1_4 dp4 dn4 d1_4 vddd 0 decision_latch
xl1_5 dp5 dn5 d1_5 vddd 0 decision_latch
xl2_0 d2p0 d2n0 d2_0 vddd 0 decision_latch
xl2_1 d2p1 d2n1 d2_1 vddd 0 decision_latch
xl2_2 d2p2 d2n2 d2_2 vddd 0 decision_latch
xl2_3 d2p3 d2n3 d2_3 vddd 0 decision_latch
xl2_4 d2p4 d2n4 d2_4 vddd 0 decision_latch
xl2_5 d2p5 d2n5 d2_5 vddd 0 decision_latch
xl2_6 d2p6 d2n6 d2_6 vddd 0 decision_latch

* the converter's reference decoupling and wire loads
xcrp1 vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrp2 vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrn1 vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcrn2 vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cw1 vrefp 0 100f
cw2 vrefn 0 100f
cw3 vcm 0 80f
cw4 x1p 0 60f
cw5 x1n 0 60f
cw6 x2p 0 40f
cw7 x2n 0 40f
cw8 resp 0 40f
cw9 resn 0 40f

* clock, 100 ps edges through 50 ohm, two cycles a block with the last clock low, and so phi2, 225 ns long
vclk clk_src 0 pwl(0 0 0.1n {vddd} 25n {vddd} 25.1n 0 50n 0 50.1n {vddd} 75n {vddd} 75.1n 0 {tb} 0) r=0 td={t0}
rclk clk_src clk 50

* differential inputs, each taking its value 2 ns into the phi2 before the cycle that samples it:
* the measured input 28 ns into its block and the next block's previous input 78 ns in
* cases: u = -0.67, u = -0.37, u = +0.37 after -0.37, and u = -0.4 with x1 = -0.135, where the x units
* form part of w with the opposite sign and the dac step is larger than the residue
vu u 0 pwl(0 0
+ {t0+1*tb+28n} 0 {t0+1*tb+28.1n} -0.670 {t0+1*tb+78n} -0.670 {t0+1*tb+78.1n} 0
+ {t0+2*tb+28n} 0 {t0+2*tb+28.1n} -0.370 {t0+2*tb+78n} -0.370
+ {t0+3*tb+28n} -0.370 {t0+3*tb+28.1n} 0.370 {t0+3*tb+78n} 0.370 {t0+3*tb+78.1n} 0
+ {t0+4*tb+28n} 0 {t0+4*tb+28.1n} -0.400 {t0+4*tb+78n} -0.400 {t0+4*tb+78.1n} 0)
vx1 x1 0 pwl(0 0 {t0+4*tb+28n} 0 {t0+4*tb+28.1n} -0.135 {t0+4*tb+78n} -0.135 {t0+4*tb+78.1n} 0)
vx2 x2 0 0

* u through 100 ohm a side around 0.9 V, x1 and x2 through 200 ohm around a copy of vcmo_int
vin_cm in_cm 0 0.9
ex_cm x_cm 0 vcmo_int 0 1
eup up_src in_cm u 0 0.5
rup up_src up 100
eun un_src in_cm u 0 -0.5
run un_src un 100
ex1p x1p_src x_cm x1 0 0.5
rx1p x1p_src x1p 200
ex1n x1n_src x_cm x1 0 -0.5
rx1n x1n_src x1n 200
ex2p x2p_src x_cm x2 0 0.5
rx2p x2p_src x2p 200
ex2n x2n_src x_cm x2 0 -0.5
rx2n x2n_src x2n 200

.options klu

.control
set num_threads=1
save v(resp) v(resn) v(phi2) v(dp0) v(dp1) v(dp2) v(dp3) v(dp4) v(dp5) v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dn5)
* a 0.5 ns step limit reads 0.003% below a 0.2 ns one in 10% less time, and 1 ns reads 0.01% below
tran 0.05n 1520n 0 0.5n
let r = v(resp) - v(resn)

* waveform for the datasheet's settling curves
set wr_singlescale
set wr_vecnames
wrdata residue_step.txt r
let d1 = ((v(dp0) gt half_vddd) + (v(dp1) gt half_vddd) + (v(dp2) gt half_vddd) + (v(dp3) gt half_vddd) + (v(dp4) gt half_vddd)
+ + (v(dp5) gt half_vddd) - (v(dn0) gt half_vddd) - (v(dn1) gt half_vddd) - (v(dn2) gt half_vddd) - (v(dn3) gt half_vddd)
+ - (v(dn4) gt half_vddd) - (v(dn5) gt half_vddd)) / 2

* error 22 ns after the measured phi2 rises, against the residue at the end of its 225 ns
let settle_error_pct = 0
let block = 1
repeat 4
  let t_search = t0_c + block * tb_c + 60n
  meas tran t_phi2 when v(phi2)=half_vddd rise=1 td=$&t_search
  let t_22 = t_phi2 + 22n
  let t_end = t0_c + (block + 1) * tb_c - 1n
  meas tran r_22 find r at=$&t_22
  meas tran r_end find r at=$&t_end
  meas tran d1_case find d1 at=$&t_22
  let error_pct = 100 * abs(r_22 - r_end) / abs(r_end)
  let r_end_mv = 1000 * r_end
  echo case $&block d1 $&d1_case phi2 $&t_phi2 final $&r_end_mv mV error $&error_pct %
  if error_pct > settle_error_pct
    let settle_error_pct = error_pct
  end
  let block = block + 1
end
print settle_error_pct
.endc

.end
