int2 summing-node common mode recovery from a 0.6 V start

.include $ROOT/spice/integrator2.spice

* supplies and bias current ramped from zero
vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})
iibias vdda ibias pwl(0 0 100n 10u)

xbias ibias vcm ib_int1 ib_int2 ib_res vcmi vcmo_int vcmo_res 0 vdda 0 bias_gen
vsink1 ib_int1 vdda 0
vsink3 ib_res vdda 0

* 20 MHz clock
vclk clksource 0 pulse(0 {vddd} 0 100p 100p 24.9n 50n)
rclk clksource clk 50
xclk clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe1 strobe2 0 vddd 0 clock_gen

* x1 held at 0.6 V
vx1 x1source 0 0.6
rx1p x1source x1p 1k
rx1n x1source x1n 1k

xint x1p x1n phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vcmi vcmo_int ib_int2 0 0 0 x2p x2n vdda 0 integrator2

* next stages on x2
cw1 x2p 0 40f
cw2 x2n 0 40f
xsaddp x2p phi1d addp 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6
xcaddp addp vcm sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=6
xsaddn x2n phi1d addn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6
xcaddn addn vcm sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=6
vcm vcm 0 0.9
xsresp x2p phi1d resp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsresn x2n phi1d resn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshort resp phi2d resn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcresp resp vcmi sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0
xcresn resn vcmi sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0

* summing nodes forced to 0.6 V for ten cycles, released in phi1
vforce force 0 0.6
vrelease release 0 pwl(0 1 505n 1 505.1n 0)
sgp xint.gp force release 0 hold
sgn xint.gn force release 0 hold
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1e14

.control
set num_threads=1
save xint.gp xint.gn vcmi vcmo_int
tran 0.1n 2000n 0 0.1n uic

* 30 cycles follow the release, the last phi2 ends just after 2000 ns
* Every phi2 moves the plates from x1 to vcmo_int, so the error settles at vcmo_int minus 0.6 V.
let cm_error_mv = 1000*((v(xint.gp)+v(xint.gn))/2-v(vcmi))
meas tran cm_error_start_mv find cm_error_mv at=506n
meas tran cm_error_end_mv find cm_error_mv at=1999.5n
let cm_error_end_abs_mv = abs(cm_error_end_mv)
print cm_error_end_abs_mv
meas tran vcmi_v find v(vcmi) at=1999.5n
meas tran vcmo_int_v find v(vcmo_int) at=1999.5n
.endc
.end
