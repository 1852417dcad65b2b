bootstrap_switch terminal voltages and tracking, as integrator1 uses it

.include $ROOT/spice/integrator1.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp_source 0 1.3
rrefp vrefp_source vrefp 5
vrefn vrefn_source 0 0.5
rrefn vrefn_source vrefn 5
vcmi vcmi 0 0.3

* 20 MHz clock through the real phase generator
vclk clk_source 0 pulse(0 {vddd} 2n 0.1n 0.1n 24.9n 50n)
rclk clk_source clk 50
xclk clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe1 strobe2 vddd 0 clock_gen

* differential input, three cycles each at +0.8, 0 and -0.8 V, so each side sits at 1.3, 0.9 and 0.5 V
vup up_source 0 pwl(0 1.3 157n 1.3 158n 0.9 307n 0.9 308n 0.5)
rup up_source up 50
vun un_source 0 pwl(0 0.5 157n 0.5 158n 0.9 307n 0.9 308n 1.3)
run un_source un 50

xbp up bp phi1db vdda 0 bootstrap_switch
xbn un bn phi1db vdda 0 bootstrap_switch

* integrator1's six sampling units a side, all taking vrefp and vrefn in phi2
xu0 bp bn sp sn phi2 0 phi1d phi1db vrefp vrefn vdda 0 integrator1_unit
xu1 bp bn sp sn phi2 0 phi1d phi1db vrefp vrefn vdda 0 integrator1_unit
xu2 bp bn sp sn phi2 0 phi1d phi1db vrefp vrefn vdda 0 integrator1_unit
xu3 bp bn sp sn phi2 0 phi1d phi1db vrefp vrefn vdda 0 integrator1_unit
xu4 bp bn sp sn phi2 0 phi1d phi1db vrefp vrefn vdda 0 integrator1_unit
xu5 bp bn sp sn phi2 0 phi1d phi1db vrefp vrefn vdda 0 integrator1_unit
cw7 bp 0 30f
cw8 bn 0 30f

* top plates to vcmi in phi1, to the held summing nodes in phi2
xm1 sp phi1 vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 sn phi1 vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 sp phi2 vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 sn phi2 vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
tran 0.05n 452n 0 0.05n

* every node of both switches, for the terminal voltages of each device
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata bootstrap_nodes.txt up un bp bn phi1d phi1db vdda xbp.top xbp.bottom xbp.gate xbp.lift xbp.discharge xbp.hold xbp.late xbn.top xbn.bottom xbn.gate xbn.lift xbn.discharge xbn.hold xbn.late

* sampled plates at the end of phi1 (clk falls at 27 ns and every 50 ns after)
let plate_p = v(xu0.platep)
let plate_n = v(xu0.platen)
meas tran up_1 find v(up) at=127n
meas tran plate_p_1 find plate_p at=127n
meas tran un_1 find v(un) at=127n
meas tran plate_n_1 find plate_n at=127n
meas tran up_3 find v(up) at=427n
meas tran plate_p_3 find plate_p at=427n
meas tran un_3 find v(un) at=427n
meas tran plate_n_3 find plate_n at=427n
let error_p_1_mv = 1000 * (plate_p_1 - up_1)
let error_n_1_mv = 1000 * (plate_n_1 - un_1)
let error_p_3_mv = 1000 * (plate_p_3 - up_3)
let error_n_3_mv = 1000 * (plate_n_3 - un_3)
let tracking_error_mv = max(max(abs(error_p_1_mv), abs(error_n_1_mv)), max(abs(error_p_3_mv), abs(error_n_3_mv)))
print error_p_1_mv error_n_1_mv error_p_3_mv error_n_3_mv tracking_error_mv
.endc
.end
