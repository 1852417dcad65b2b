int_reset both integrators held by the overload reset from their rails, then released on a known input

.include $ROOT/spice/cal_sync.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

* supplies and references ramp together from zero, as in the whole-circuit decks
vvdda vdda 0 pwl(0 0 100n {vdd})
vvddd vddd 0 pwl(0 0 100n {vddd})
vvrefp vrefp_source 0 pwl(0 0 100n 1.3)
rrefp vrefp_source vrefp 5
vvrefn vrefn_source 0 pwl(0 0 100n 0.5)
rrefn vrefn_source vrefn 5
vvcm vcm 0 pwl(0 0 100n 0.9)
iibias 0 ibias pwl(0 0 100n 10u)
xbias ibias vcm ib_int1 ib_int2 ib_res vcmi vcmo_int vcmo_res 0 vdda 0 bias_gen
vsink ib_res vdda 0

* clock from 200 ns, through the real phase generator
vclk clk_source 0 pulse(0 {vddd} 200n 0.1n 0.1n 24.9n 50n)
rclk clk_source clk 50
xclk clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe1 strobe2 0 vddd 0 clock_gen

* u = +0.1 V with d1 = 0 ramps x1 by 0.1 V a sample, so both integrators reach their limits by sample 10
vup up_source 0 pwl(0 0 100n 0.95)
rup up_source up 50
vun un_source 0 pwl(0 0 100n 0.85)
run un_source un 50

* d1 = 0: three units a side to each reference, for the whole of phi2
xint1 up un phi2d phi2d phi2d 0 0 0 0 0 0 phi2d phi2d phi2d phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ vrefp vrefn vcmi vcmo_int ib_int1 int_reset_s 0 0 0 0 phi1db 0 vdda vcm x1p x1n vdda 0 integrator1
xint2 x1p x1n phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vcmi vcmo_int ib_int2 int_reset_s 0 vrefn x2p x2n vdda 0 integrator2

* the next stages' sampling capacitors, about as the adders and the residue amplifier load each output
cx1p x1p 0 1p
cx1n x1n 0 1p
cx2p x2p 0 0.5p
cx2n x2n 0 0.5p

* int_reset as the logic drives it, 0.3 ns after the rises that start samples 10 and 12, through 200 ohm
vreset int_reset_source 0 pwl(0 0 700.3n 0 700.4n {vddd} 800.3n {vddd} 800.4n 0)
rreset int_reset_source int_reset 200
xsync 0 0 0 0 int_reset 0 0 0 phi1 phi1b cal_en_s cal_up_s dither0_s dither1_s int_reset_s cal_hold_s fine_dither0_s fine_dither1_s 0 vddd 0 cal_sync

.options klu
.tran 0.1n 950n 0 0.5n uic
.control
set num_threads=1
run
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let u = v(up) - v(un)

* state where the adders take it, at the end of phi1 of sample n: 224.45 ns + 50 ns n
meas tran x1_09 find x1 at=674.45n
meas tran x2_09 find x2 at=674.45n
meas tran x1_10 find x1 at=724.45n
meas tran x2_10 find x2 at=724.45n
meas tran x1_11 find x1 at=774.45n
meas tran x2_11 find x2 at=774.45n
meas tran x1_12 find x1 at=824.45n
meas tran x2_12 find x2 at=824.45n
meas tran x1_13 find x1 at=874.45n
meas tran x2_13 find x2 at=874.45n
meas tran x1_14 find x1 at=924.45n
meas tran x2_14 find x2 at=924.45n
meas tran u_in find u at=924.45n
meas tran vcmo_release find v(vcmo_int) at=800n
meas tran vcmo_settled find v(vcmo_int) at=674n

* held samples 10 and 11, and the first after the release, must read zero
let hold = max(abs(x1_10), abs(x2_10))
let hold = max(hold, max(abs(x1_11), abs(x2_11)))
let hold = max(hold, max(abs(x1_12), abs(x2_12)))
let hold_residual_mv = 1000 * hold

* then x1 = u, 2 u and x2 = 0, u, as from a clean start
let release = max(abs(x1_13 - u_in), abs(x1_14 - 2 * u_in))
let release = max(release, max(abs(x2_13), abs(x2_14 - u_in)))
let release_error_mv = 1000 * release

* one whole integration step after the release, which a reset that never lets go leaves at zero
let release_step_mv = 1000 * (x1_14 - x1_13)
let x1_limit_mv = 1000 * x1_09
let x2_limit_mv = 1000 * x2_09
let vcmo_int_shift_mv = 1000 * (vcmo_release - vcmo_settled)
print hold_residual_mv release_error_mv release_step_mv x1_limit_mv x2_limit_mv vcmo_int_shift_mv
.endc
.end
