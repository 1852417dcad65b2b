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
xclk clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe1 strobe2 0 vddd 0 clock_gen

* each side over the whole absolute range, three cycles each at +2, -2, +1.25, -1.25, +1, -1 and 0 of full scale
* each step takes 1 ns in the middle of phi2, while both switches are off and the plates sit on the references
vup up_source 0 pwl(0 1.7 190n 1.7 191n 0.1 340n 0.1 341n 1.4 490n 1.4 491n 0.4 640n 0.4 641n 1.3 790n 1.3 791n 0.5 940n 0.5 941n 0.9)
rup up_source up 50
vun un_source 0 pwl(0 0.1 190n 0.1 191n 1.7 340n 1.7 341n 0.4 490n 0.4 491n 1.4 640n 1.4 641n 0.5 790n 0.5 791n 1.3 940n 1.3 941n 0.9)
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

* the calibration's hold switches on the same nodes, off as in conversion
vcm vcm 0 0.9
xhold bp bn 0 vdda vcm vdda 0 integrator1_hold

* top plates to vcmi in phi1, to the held summing nodes in phi2
xm1 sp phi1 vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 sn phi1 vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 sp phi2 vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 sn phi2 vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
tran 0.05n 1092n 0 0.05n

* every node of both switches and of the sampling units they drive, for the terminal voltages of each device
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata bootstrap_nodes.txt up un bp bn vcm phi1d phi1db phi2 sp sn vrefp vrefn xu0.platep xu0.platen xu0.dpb xu0.dnb xu1.platep xu1.platen xu1.dpb xu1.dnb xu2.platep xu2.platen xu2.dpb xu2.dnb xu3.platep xu3.platen xu3.dpb xu3.dnb xu4.platep xu4.platen xu4.dpb xu4.dnb xu5.platep xu5.platen xu5.dpb xu5.dnb vdda xbp.top xbp.bottom xbp.gate xbp.lift xbp.hold xbp.late xbp.discharge xbp.phif xbn.top xbn.bottom xbn.gate xbn.lift xbn.hold xbn.late xbn.discharge xbn.phif

* plates against the input at the end of every phi1 (clk falls at 27 ns and every 50 ns after)
* cycles 13 to 21 hold each side inside 0.5 to 1.3 V, the earlier ones take it out to 0.1 and 1.7 V
let tracking_error_mv = 0
let overload_tracking_error_mv = 0
let cycle = 0
while cycle < 22
  let instant = 27e-9 + 50e-9 * cycle
  * a failed measure keeps its old value, so every read starts from one that no node can hold
  let input_p = 1e6
  let input_n = 1e6
  let sampled_p = -1e6
  let sampled_n = -1e6
  meas tran input_p find v(up) at=$&instant
  meas tran sampled_p find v(xu0.platep) at=$&instant
  meas tran input_n find v(un) at=$&instant
  meas tran sampled_n find v(xu0.platen) at=$&instant
  let error = 1000 * max(abs(sampled_p - input_p), abs(sampled_n - input_n))
  if cycle > 12
    let tracking_error_mv = max(tracking_error_mv, error)
  else
    let overload_tracking_error_mv = max(overload_tracking_error_mv, error)
  end
  let cycle = cycle + 1
end
print tracking_error_mv overload_tracking_error_mv
.endc
.end
