cal_step flash window against the calibration step, cal_up toggling every cycle

.include spice/flash.spice
.include spice/cal_sync.spice

* w = u + 2 x1 + x2 = 0.3 V with d1 = +1 puts the residue near +67 mV, mid-way between the 0 and +133 mV thresholds
.param u_in=0.2 x1_in=0.04 x2_in=0.02
.csparam half_vddd={vddd/2}

xclk clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe1 strobe2 0 vddd 0 clock_gen
xbias ibias vcm ib_spare ib_spare ib_res vcmi vcmo_int vcmo_res 0 vdda 0 bias_gen
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 0 vdda 0 ref_ladder
xsync cal_en cal_up dither0 dither1 0 0 0 0 phi1 phi1b cal_en_s cal_up_s dither0_s dither1_s int_reset_s cal_hold_s fine_dither0_s fine_dither1_s 0 vddd 0 cal_sync
xdrive dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 cal_en_s cal_up_s dither0_s dither1_s phi2d
+ dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dnb0 dnb1 dnb2 dnb3 dnb4 dnb5 cal_hi cal_hi_b cal_lo cal_lo_b d0_hi_b d0_lo d1_hi_b d1_lo vdda 0 residue_drive
xres up un x1p x1n x2p x2n dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5
+ dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dnb0 dnb1 dnb2 dnb3 dnb4 dnb5
+ cal_hi cal_hi_b cal_lo cal_lo_b d0_hi_b d0_lo d1_hi_b d1_lo phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ phi1d phi1db 0 vdda vrefp vrefn vcm vcmi vcmo_res ib_res resp resn vdda 0 residue_amp
xflash resp resn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 vcmo_res cal_en_s cal_up_s phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ strobe2 d2p0 d2p1 d2p2 d2p3 d2p4 d2p5 d2p6 d2n0 d2n1 d2n2 d2n3 d2n4 d2n5 d2n6 0 vdda vddd 0 flash

* held flash decisions into the logic
xl0 d2p0 d2n0 q0 vddd 0 decision_latch
xl1 d2p1 d2n1 q1 vddd 0 decision_latch
xl2 d2p2 d2n2 q2 vddd 0 decision_latch
xl3 d2p3 d2n3 q3 vddd 0 decision_latch
xl4 d2p4 d2n4 q4 vddd 0 decision_latch
xl5 d2p5 d2n5 q5 vddd 0 decision_latch
xl6 d2p6 d2n6 q6 vddd 0 decision_latch
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f

* residue wiring as estimated at the top level
cwres_p resp 0 40f
cwres_n resn 0 40f

* supplies, references and bias
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvrefp vrefp_src 0 1.3
rrefp vrefp_src vrefp 5
vvrefn vrefn_src 0 0.5
rrefn vrefn_src vrefn 5
vvcm vcm_src 0 0.9
rcm vcm_src vcm 20
iibias 0 ibias 10u
* the two integrator bias lines sink into a spare node
vspare ib_spare 0 0.9

* clock
vclk clk_src 0 pulse(0 {vddd} 0 0.1n 0.1n 24.9n 50n)
rclk clk_src clk 50

* held inputs
vup up_src 0 {0.9+u_in/2}
rup up_src up 300
vun un_src 0 {0.9-u_in/2}
run un_src un 300
vx1p x1p_src 0 {0.6+x1_in/2}
rx1p x1p_src x1p 300
vx1n x1n_src 0 {0.6-x1_in/2}
rx1n x1n_src x1n 300
vx2p x2p_src 0 {0.6+x2_in/2}
rx2p x2p_src x2p 300
vx2n x2n_src 0 {0.6-x2_in/2}
rx2n x2n_src x2n 300

* sub-adc decisions for d1 = +1
* clock_gen raises phi1 about 1 ns after the clock edge and drops phi2d about 0.6 ns after it,
* so the decisions and cal_up are placed against those edges and not against the nominal phase table
vdecision decision 0 pulse(0 {vdd} 29n 0.1n 0.1n 21.8n 50n)
rdp0 decision dp0 100
rdn0 dn0 0 100
rdp1 decision dp1 100
rdn1 dn1 0 100
rdp2 decision dp2 100
rdn2 dn2 0 100
rdp3 decision dp3 100
rdn3 dn3 0 100
rdp4 dp4 0 100
rdn4 decision dn4 100
rdp5 dp5 0 100
rdn5 decision dn5 100

* calibration controls
* cal_up is low (c = -1) in even cycles and high (c = +1) in odd ones, changing on the clock edge as phi1 starts, so a flash window that followed it directly would move before strobe2
* cal_en falls in cycle 12, so cycles 12 and 13 give the residue without a step
vcal_en cal_en_src 0 pwl(0 {vddd} 603n {vddd} 603.1n 0)
rcal_en cal_en_src cal_en 200
vcal_up cal_up_src 0 pulse(0 {vddd} 50n 0.1n 0.1n 49.9n 100n)
rcal_up cal_up_src cal_up 200
* dither fixed at d0 = 1, d1 = 0, which leaves about +15 mV on the residue while cal_en is high
vdither0 dither0_src 0 {vddd}
rdither0 dither0_src dither0 200
vdither1 dither1_src 0 0
rdither1 dither1_src dither1 200

* klu, reltol=1e-3 and a 0.5 ns tmax take the run from about 17 s to about 6 s a cycle
.options klu reltol=1e-3

.control
set num_threads=1
save v(resp) v(resn) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
tran 0.1n 725n 0 0.5n

let r = v(resp) - v(resn)
let count = (v(q0) gt half_vddd) + (v(q1) gt half_vddd) + (v(q2) gt half_vddd) + (v(q3) gt half_vddd)
+ + (v(q4) gt half_vddd) + (v(q5) gt half_vddd) + (v(q6) gt half_vddd)

* no-step residue of cycle 13, decided in cycle 14
meas tran r_off find r at=699.4n
meas tran count_off find count at=720n

* cycles 4 to 11 toggle, residue n is read at the end of its phi2 and its count during cycle n + 1
* the first cycles are left out because the residue amplifier's common-mode feedback starts from the
* operating point, and its output common mode still sits near 1.1 V in cycle 2 at ff_hot
let cycle = 4
let up_cycles = 0
let down_cycles = 0
let up_total = 0
let down_total = 0
let r_up_total = 0
let r_down_total = 0
let window_errors = 0
repeat 8
  let t_residue = cycle * 50n + 49.4n
  let t_count = cycle * 50n + 70n
  meas tran r_cycle find r at=$&t_residue
  meas tran count_cycle find count at=$&t_count
  if cycle % 2 = 1
    let up_cycles = up_cycles + 1
    let up_total = up_total + count_cycle
    let r_up_total = r_up_total + r_cycle
  else
    let down_cycles = down_cycles + 1
    let down_total = down_total + count_cycle
    let r_down_total = r_down_total + r_cycle
  end
  if count_cycle ne count_off
    let window_errors = window_errors + 1
  end
  echo cycle $&cycle residue $&r_cycle count $&count_cycle
  let cycle = cycle + 1
end

let count_up = up_total / up_cycles
let count_down = down_total / down_cycles
let step_mv = 1000 * (r_down_total / down_cycles - r_up_total / up_cycles)
let residue_off_mv = 1000 * r_off
print count_up count_down count_off step_mv residue_off_mv window_errors
.endc

.end
