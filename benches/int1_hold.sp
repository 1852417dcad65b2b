int1_hold integrator1 with the input held at vcm and the calibration dither, from +2 and -2 of full scale

.include $ROOT/spice/cal_sync.spice
.include $ROOT/spice/input_hold.spice
.include $ROOT/spice/integrator1.spice

* supplies and references ramp together from zero, as in the whole-circuit decks
vvdda vdda 0 pwl(0 0 100n {vdd})
vvddd vddd 0 pwl(0 0 100n {vddd})
vvrefp vrefp_source 0 pwl(0 0 100n 1.3)
rrefp vrefp_source vrefp 5
vvrefn vrefn_source 0 pwl(0 0 100n 0.5)
rrefn vrefn_source vrefn 5
vvcm vcm_source 0 pwl(0 0 100n 0.9)
rcm vcm_source vcm 20
iibias 0 ibias pwl(0 0 100n 10u)
xbias ibias vcm ib_int1 ib_int2 ib_res vcmi vcmo_int vcmo_res 0 vdda 0 bias_gen
vsink2 ib_int2 vdda 0
vsink ib_res vdda 0

* clock from 200 ns, through the real phase generator
vclk clk_source 0 pulse(0 {vddd} 200n 0.1n 0.1n 24.9n 50n)
rclk clk_source clk 50
xclk clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe1 strobe2 0 vddd 0 clock_gen

* u at +2 of full scale, 1.7 and 0.1 V, then at -2 from the phi2 before sample 13
vup up_source 0 pwl(0 0 100n 1.7 830n 1.7 832n 0.1)
rup up_source up 50
vun un_source 0 pwl(0 0 100n 0.1 830n 0.1 832n 1.7)
run un_source un 50

* d1 = 0: three units a side to each reference, for the whole of phi2
xint1 up un phi2d phi2d phi2d 0 0 0 0 0 0 phi2d phi2d phi2d phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ vrefp vrefn vcmi vcmo_int ib_int1 int_reset_s 0 cal_hold_s fine_dither0_s fine_dither1_s phi1dub phi1dh phi1dhb vcm x1p x1n vdda 0 integrator1
xhold phi1d phi2 phi2b cal_hold_s phi1du phi1dub phi1dh phi1dhb vddd 0 input_hold

* the next stages' sampling capacitors, about as the adders and the residue amplifier load each output
cx1p x1p 0 1p
cx1n x1n 0 1p

* controls as the logic drives them, 0.3 ns after each rise of clk, through 200 ohm
* hold from sample 4; int_reset over samples 4 to 7, once the bias has settled; dither codes +3 -3 +1 -1 +3 +3 -3 -3
* sixteenths over samples 9 to 16, from the second sample after the release
vhold hold_source 0 pwl(0 0 400.3n 0 400.4n {vddd})
rhold hold_source hold 200
vreset reset_source 0 pwl(0 0 400.3n 0 400.4n {vddd} 600.3n {vddd} 600.4n 0)
rreset reset_source int_reset 200
vd1 d1_source 0 pwl(0 0 650.3n 0 650.4n {vddd} 700.3n {vddd} 700.4n 0 750.3n 0 750.4n {vddd} 800.3n {vddd} 800.4n 0
+ 850.3n 0 850.4n {vddd} 950.3n {vddd} 950.4n 0)
rd1 d1_source dither1 200
vd0 d0_source 0 pwl(0 0 650.3n 0 650.4n {vddd} 700.3n {vddd} 700.4n 0 800.3n 0 800.4n {vddd} 950.3n {vddd} 950.4n 0)
rd0 d0_source dither0 200
xsync 0 0 0 0 int_reset hold dither0 dither1 phi1 phi1b cal_en_s cal_up_s dither0_s dither1_s int_reset_s
+ cal_hold_s fine_dither0_s fine_dither1_s 0 vddd 0 cal_sync

.options klu
.tran 0.1n 1080n 0 0.5n uic
.control
set num_threads=1
run
let x1 = v(x1p) - v(x1n)

* x1 where the adders take it, at the end of phi1 of sample n: 224.45 ns + 50 ns n
meas tran x1_09 find x1 at=674.45n
meas tran x1_10 find x1 at=724.45n
meas tran x1_11 find x1 at=774.45n
meas tran x1_12 find x1 at=824.45n
meas tran x1_13 find x1 at=874.45n
meas tran x1_14 find x1 at=924.45n
meas tran x1_15 find x1 at=974.45n
meas tran x1_16 find x1 at=1024.45n
meas tran x1_17 find x1 at=1074.45n

* each step against its dither code in sixteenths of delta1, 0.267 V / 16
let error_09 = 1000 * (x1_10 - x1_09) - 3 * 1000 * 0.8 / 3 / 16
let error_10 = 1000 * (x1_11 - x1_10) + 3 * 1000 * 0.8 / 3 / 16
let error_11 = 1000 * (x1_12 - x1_11) - 1 * 1000 * 0.8 / 3 / 16
let error_12 = 1000 * (x1_13 - x1_12) + 1 * 1000 * 0.8 / 3 / 16
let error_13 = 1000 * (x1_14 - x1_13) - 3 * 1000 * 0.8 / 3 / 16
let error_14 = 1000 * (x1_15 - x1_14) - 3 * 1000 * 0.8 / 3 / 16
let error_15 = 1000 * (x1_16 - x1_15) + 3 * 1000 * 0.8 / 3 / 16
let error_16 = 1000 * (x1_17 - x1_16) + 3 * 1000 * 0.8 / 3 / 16

* u at +2 of full scale over samples 9 to 12 and at -2 over 13 to 16: half the difference of the mean errors is what leaks
let leak_plus = (error_09 + error_10 + error_11 + error_12) / 4
let leak_minus = (error_13 + error_14 + error_15 + error_16) / 4
let hold_leak_mv = abs(leak_plus - leak_minus) / 2
* worst step error against its ideal step
let worst = max(abs(error_09 / 3), abs(error_10 / -3))
let worst = max(worst, abs(error_11 / 1))
let worst = max(worst, abs(error_12 / -1))
let worst = max(worst, abs(error_13 / 3))
let worst = max(worst, abs(error_14 / 3))
let worst = max(worst, abs(error_15 / -3))
let worst = max(worst, abs(error_16 / -3))
let dither_step_error_pct = 100 * worst / (1000 * 0.8 / 3 / 16)
let start_mv = 1000 * x1_09
print hold_leak_mv dither_step_error_pct start_mv leak_plus leak_minus error_09 error_10 error_11 error_12 error_13 error_14 error_15 error_16
.endc
.end
