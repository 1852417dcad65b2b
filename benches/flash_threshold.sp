flash_threshold the whole flash on the ladder, +0.400 V threshold after residues of either sign

.include spice/flash.spice

.param threshold={3*0.8/6}
.csparam threshold={threshold}
.csparam supply={vddd}
.csparam half_vddd={vddd/2}

xclk clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe1 strobe2 0 vddd 0 clock_gen
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 0 vdda 0 ref_ladder

* all seven slices, because their plates and kickback share the taps with the slice under test
xflash resp resn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 vcmo_res cal_en cal_up phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ strobe2 d2p0 d2p1 d2p2 d2p3 d2p4 d2p5 d2p6 d2n0 d2n1 d2n2 d2n3 d2n4 d2n5 d2n6 0 vdda vddd 0 flash
xlatch d2p6 d2n6 q6 vddd 0 decision_latch
cq6 q6 0 5f
cwres_p resp 0 40f
cwres_n resn 0 40f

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

* clock from a phi2, three samples
vclk clk_src 0 pulse(0 {vddd} 25n 0.1n 0.1n 24.9n 50n)
rclk clk_src clk 50

* residue as the amplifier gives it: formed in phi2, reset in phi1, through about its output resistance
* +0.30 and -0.40 V, then the trial; each side carries half
vhist_p hist_p vcmo_src pwl(0 0 0.5n 0 3n 0.15 26.2n 0.15 27n 0 50.5n 0 53n -0.2 76.2n -0.2 77n 0)
vhist_n hist_n vcmo_src pwl(0 0 0.5n 0 3n -0.15 26.2n -0.15 27n 0 50.5n 0 53n 0.2 76.2n 0.2 77n 0)
vtrial_p resp_src hist_p pulse(0 0 100.5n 2.5n 0.8n 23.2n 200n)
vtrial_n resn_src hist_n pulse(0 0 100.5n 2.5n 0.8n 23.2n 200n)
rresp resp_src resp 1k
rresn resn_src resn 1k

* reltol 1e-3 reads the same trip point as 1e-4 at tt and takes 40% less time
.options klu reltol=1e-3

.control
set num_threads=1
save v(d2p6) v(d2n6)

* bisection in the third residue, decided by strobe2 in the phi1 that follows it
* alter keeps the sample's mismatch and saves parsing the deck again
* +-40 mV is six sigma of the flash's mismatch; a trip outside it gives no flip, which the post step rejects
* six steps end on a 1.25 mV bracket, against the 5 mV of the nominal row
let low = -0.04
let high = 0.04
repeat 6
  let middle = (low + high)/2
  let half = (threshold + middle)/2
  let minus_half = -half
  alter @vtrial_p[pulse] = [ 0 $&half 100.5n 2.5n 0.8n 23.2n 200n ]
  alter @vtrial_n[pulse] = [ 0 $&minus_half 100.5n 2.5n 0.8n 23.2n 200n ]
  tran 0.1n 140n 0 0.5n
  meas tran level_p find v(d2p6) at=140n
  meas tran level_n find v(d2n6) at=140n
  echo decision $&middle $&level_p $&level_n $&supply
  if level_p gt half_vddd
    let high = middle
  else
    let low = middle
  end
end
.endc

.end
