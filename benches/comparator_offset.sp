comparator offset on a slow differential ramp, then decision time at 5 mV overdrive

* the first run sweeps the ramp, the second holds the trip point plus and minus the overdrive
.param sweep=1 trip=0 overdrive=5m
.param ramp_lo=-24m ramp_hi=24m ramp_time=4.05u
.param step_at=105n
.param ramp_step={(ramp_hi-ramp_lo)/ramp_time}
.param va={sweep*ramp_lo + (1-sweep)*(trip+overdrive)}
.param vb={sweep*(ramp_lo+ramp_step*step_at) + (1-sweep)*(trip+overdrive)}
.param vc={sweep*(ramp_lo+ramp_step*(step_at+1n)) + (1-sweep)*(trip-overdrive)}
.param vd={sweep*ramp_hi + (1-sweep)*(trip-overdrive)}
.csparam ramp_lo={ramp_lo}
.csparam ramp_step={ramp_step}
.csparam vhalf={vddd/2}

* supply
* the digital supply follows vdd at every corner
vsupply vddd 0 {vdd}

* inputs at 0.9 V common mode
vcm cm 0 0.9
vdiffp srcp cm pwl(0 {va/2} {step_at} {vb/2} {step_at+1n} {vc/2} {ramp_time} {vd/2})
vdiffn srcn cm pwl(0 {-va/2} {step_at} {-vb/2} {step_at+1n} {-vc/2} {ramp_time} {-vd/2})

* source impedance and adder capacitance
rinp srcp inp 2k
rinn srcn inn 2k
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2

* strobe1 timing
vstrobe strobesrc 0 pulse(0 {vddd} 26.4n 100p 100p 23.7n 50n)
rstrobe strobesrc strobe 300

xdut inp inn strobe outp outn valid vddd 0 comparator

* dac driver and latch loads
xcoutp outp 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xcoutn outn 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xcvalid valid 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

.control
set num_threads=1
save v(strobe) v(outp) v(outn) v(valid) i(vsupply)

* trip point
* one strobe every 0.6 mV of ramp adds 0.17 mV rms to the trip points, under 0.5% of a 2.5 mV sigma.
* reltol=1e-3 gave the same trip points as the global 1e-4 on two ss_hot samples, in a third of the time
option reltol=1e-3
tran 50p 4.05u 0 0.5n
meas tran tflip when v(outp)=$&vhalf rise=1
let strobe_index = floor((tflip - 26.4n)/50n)
let trip_v = ramp_lo + ramp_step*(26.45n + strobe_index*50n)
let offset_mv = trip_v*1000
print offset_mv

* decision time
alterparam sweep=0
alterparam trip=$&trip_v
reset
tran 20p 210n 0 0.2n
meas tran tsp when v(strobe)=$&vhalf rise=2
meas tran tdp when v(outp)=$&vhalf rise=2
meas tran tsn when v(strobe)=$&vhalf rise=4
meas tran tdn when v(outn)=$&vhalf rise=2
meas tran isupply avg i(vsupply) from=0 to=200n
let decision_ns = 1e9*(tdp-tsp + tdn-tsn + abs(tdp-tsp-tdn+tsn))/2
let supply_ua = -1e6*isupply
print decision_ns
print supply_ua
.endc

.end
