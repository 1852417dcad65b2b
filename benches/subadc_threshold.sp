subadc_threshold one sub-adc slice at its +0.667 V threshold, trip point in w by bisection

.include spice/subadc.spice

* w = u + 2 x1 + x2 with x1 and x2 held, so u alone moves across the threshold
* x1 and x2 at half their range leave u 0.5 V below w, and the u plates take that step to the taps
.param threshold={5*0.8/6}
.param x1_in=0.2 x2_in=0.1
.param u_in={threshold-2*x1_in-x2_in}
.csparam u_at_threshold={u_in}
.csparam supply={vddd}
.csparam half_vddd={vddd/2}

xclk clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe1 strobe2 0 vddd 0 clock_gen
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 0 vdda 0 ref_ladder
xslice up un x1p x1n x2p x2n t11 t1 vcm phi1 phi1b phi1d phi1db phi2 phi2b phi1d phi1db 0 vdda strobe1 dp dn vdda vddd 0 subadc_slice

* held decision and dac switch loads
xlatch dp dn q vddd 0 decision_latch
cq q 0 5f
xcdp dp 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xcdn dn 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* supplies and references
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvrefp vrefp_src 0 1.3
rrefp vrefp_src vrefp 5
vvrefn vrefn_src 0 0.5
rrefn vrefn_src vrefn 5
vvcm vcm_src 0 0.9
rcm vcm_src vcm 20

* clock
* each run opens in phi2 with the comparator deciding and then takes a whole phi1, as in steady clocking
* runs opened in phi1 read 5 mV high, because the comparator tail then starts from a full reset
vclk clk_src 0 pulse(0 {vddd} 0 0.1n 0.1n 24.9n 50n)
rclk clk_src clk 50

* inputs, u at 0.9 V and x1, x2 at vcmo_int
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

* klu cuts each operating point, which needs gmin stepping at ss_hot, so a sample takes 4.2 s there instead of 7.1 s
* and it moved two trip points of 60 by one 0.59 mV bisection step each
.options klu

.control
set num_threads=1
save v(dp) v(dn)

* bisection in w, one decision a run, read 14 ns into phi2
* alter changes u without parsing the deck again, which keeps the sample's mismatch and saves about 1 s a run
let low = -0.15
let high = 0.15
repeat 9
  let middle = (low + high)/2
  let up_value = 0.9 + (u_at_threshold + middle)/2
  let un_value = 0.9 - (u_at_threshold + middle)/2
  alter vup dc = $&up_value
  alter vun dc = $&un_value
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
