block_comparators 16 comparators, each with its own slow differential ramp

* the ramp runs from -span to +span in steps of ramp_step a strobe, and the last decision is read 20 ns after its strobe
.param span=0.012
.param ramp_step=0.001
.param slope={ramp_step/50n}
.param stop={26.45n+50n*2*span/ramp_step+20n}
.param start={-span-slope*26.45n}
.csparam comparators_stop={stop}

* the digital supply follows vdd at every corner
vsupply vddd 0 {vdd}
vcm cm 0 0.9
vstrobe strobe_source 0 pulse(0 {vddd} 26.4n 100p 100p 23.7n 50n)

.subckt ramp_comparator strobe_source cm vddd outp outn
vdiffp srcp cm pwl(0 {start/2} {stop} {(start+slope*stop)/2})
vdiffn srcn cm pwl(0 {-start/2} {stop} {-(start+slope*stop)/2})
rinp srcp inp 2k
rinn srcn inn 2k
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
rstrobe strobe_source strobe 300
xdut inp inn strobe outp outn valid vddd 0 comparator
xcoutp outp 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xcoutn outn 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xcvalid valid 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
.ends

xchannel0 strobe_source cm vddd outp0 outn0 ramp_comparator
xchannel1 strobe_source cm vddd outp1 outn1 ramp_comparator
xchannel2 strobe_source cm vddd outp2 outn2 ramp_comparator
xchannel3 strobe_source cm vddd outp3 outn3 ramp_comparator
xchannel4 strobe_source cm vddd outp4 outn4 ramp_comparator
xchannel5 strobe_source cm vddd outp5 outn5 ramp_comparator
xchannel6 strobe_source cm vddd outp6 outn6 ramp_comparator
xchannel7 strobe_source cm vddd outp7 outn7 ramp_comparator
xchannel8 strobe_source cm vddd outp8 outn8 ramp_comparator
xchannel9 strobe_source cm vddd outp9 outn9 ramp_comparator
xchannel10 strobe_source cm vddd outp10 outn10 ramp_comparator
xchannel11 strobe_source cm vddd outp11 outn11 ramp_comparator
xchannel12 strobe_source cm vddd outp12 outn12 ramp_comparator
xchannel13 strobe_source cm vddd outp13 outn13 ramp_comparator
xchannel14 strobe_source cm vddd outp14 outn14 ramp_comparator
xchannel15 strobe_source cm vddd outp15 outn15 ramp_comparator

.control
set num_threads=1
save v(outp0) v(outn0) v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp4) v(outn4) v(outp5) v(outn5) v(outp6) v(outn6) v(outp7) v(outn7) v(outp8) v(outn8) v(outp9) v(outn9) v(outp10) v(outn10) v(outp11) v(outn11) v(outp12) v(outn12) v(outp13) v(outn13) v(outp14) v(outn14) v(outp15) v(outn15)
option reltol=1e-3
tran 50p $&comparators_stop 0 2n
set wr_singlescale
set wr_vecnames
wrdata comparators.txt v(outp0) v(outn0) v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp4) v(outn4) v(outp5) v(outn5) v(outp6) v(outn6) v(outp7) v(outn7) v(outp8) v(outn8) v(outp9) v(outn9) v(outp10) v(outn10) v(outp11) v(outn11) v(outp12) v(outn12) v(outp13) v(outn13) v(outp14) v(outn14) v(outp15) v(outn15)
.endc
.end
