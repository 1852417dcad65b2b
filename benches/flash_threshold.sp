flash_threshold one flash slice at its +0.400 V threshold, trip point in the residue by bisection

.include spice/flash.spice

.param threshold={3*0.8/6}
.csparam threshold={threshold}
.csparam supply={vddd}
.csparam half_vddd={vddd/2}

xclk clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe1 strobe2 vddd 0 clock_gen
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 0 ref_ladder

* window gates in normal mode
xlen cal_en phi2 phi2b en enb vdda 0 flash_latch
xlup cal_up phi2 phi2b up upb vdda 0 flash_latch
xgm phi1 enb gmidb vdda 0 flash_nand2
xgu phi1 en upb gupb vdda 0 flash_nand3
xgd phi1 en up gdnb vdda 0 flash_nand3
xim gmidb gmid vdda 0 flash_inv
xiu gupb gup vdda 0 flash_inv
xid gdnb gdn vdda 0 flash_inv
cw1 gmid 0 20f
cw2 gup 0 20f
cw3 gdn 0 20f

xslice resp resn t9 t3 t11 t1 t7 t5 vcmo_res phi2 phi2b phi2d phi2db gmid gmidb gup gupb gdn gdnb strobe2 dp dn vdda vddd 0 flash_slice

* held decision and the other six samplers on the residue
xlatch dp dn q vddd 0 decision_latch
cq q 0 5f
xcresp resp 0 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xcresn resn 0 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5

* supplies, references and controls
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvrefp vrefp_src 0 1.3
rrefp vrefp_src vrefp 5
vvrefn vrefn_src 0 0.5
rrefn vrefn_src vrefn 5
vvcmo vcmo_src 0 0.7
rcmo vcmo_src vcmo_res 100
vcal_en cal_en_src 0 0
rcal_en cal_en_src cal_en 200
vcal_up cal_up_src 0 0
rcal_up cal_up_src cal_up 200

* clock, held low for a whole phi2 that samples the residue, then the deciding phi1
* the operating point then has the comparator in reset, which takes half the time of one met mid-decision
vclk clk_src 0 pulse(0 {vddd} 25n 0.1n 0.1n 24.9n 50n)
rclk clk_src clk 50

* residue at vcmo_res through about the amplifier's output resistance
vresp resp_src 0 {0.7+threshold/2}
rresp resp_src resp 1k
vresn resn_src 0 {0.7-threshold/2}
rresn resn_src resn 1k

* klu takes an ss_hot sample from 4.2 s to 3.7 s, and it moved one trip point of 60 by one 0.59 mV bisection step
.options klu

.control
set num_threads=1
save v(dp) v(dn)

* bisection in the residue, sampled as phi2 ends at 25 ns and decided by strobe2 in the next phi1
* alter keeps the sample's mismatch and saves parsing the deck again
let low = -0.15
let high = 0.15
repeat 9
  let middle = (low + high)/2
  let resp_value = 0.7 + (threshold + middle)/2
  let resn_value = 0.7 - (threshold + middle)/2
  alter vresp dc = $&resp_value
  alter vresn dc = $&resn_value
  tran 0.1n 40n 0 0.5n
  meas tran level_p find v(dp) at=40n
  meas tran level_n find v(dn) at=40n
  echo decision $&middle $&level_p $&level_n $&supply
  if level_p gt half_vddd
    let high = middle
  else
    let low = middle
  end
end
.endc

.end
