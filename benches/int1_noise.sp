int1 in-band noise in the integrating phase, from .noise
.include $ROOT/spice/integrator1.spice

vdda vdda 0 {vdd}
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vcm vcm 0 0.9

* bias
xbias ibias vcm ib_int1 ib_int2 ib_res vcmi vcmo_int vcmo_res 0 vdda 0 bias_gen
iibias vdda ibias 10u
vsink2 ib_int2 vdda 0
vsink3 ib_res vdda 0

* phases held at their phi2 levels
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi1d phi1d 0 0
vphi1db phi1db 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0
vphi2d phi2d 0 {vdd}
vphi2db phi2db 0 0

* mid code, d1 = 0
vdp0 dp0 0 {vdd}
vdp1 dp1 0 {vdd}
vdp2 dp2 0 {vdd}
vdp3 dp3 0 0
vdp4 dp4 0 0
vdp5 dp5 0 0
vdn0 dn0 0 0
vdn1 dn1 0 0
vdn2 dn2 0 0
vdn3 dn3 0 {vdd}
vdn4 dn4 0 {vdd}
vdn5 dn5 0 {vdd}

* input at mid scale
vup upsource 0 dc 0.9 ac 1
vun unsource 0 dc 0.9
rup upsource up 50
run unsource un 50

xint up un dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vrefp vrefn vcmi vcmo_int ib_int1 0 0 0 0 0 phi1db 0 vdda vcm x1p x1n vdda 0 integrator1

* next stages, sampling x1 in phi1 only
cw1 x1p 0 60f
cw2 x1n 0 60f
xsint2p x1p phi1d int2p 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcint2p int2p vcmi sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xsint2n x1n phi1d int2n 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcint2n int2n vcmi sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xsaddp x1p phi1d addp 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6
xcaddp addp vcm sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=6
xsaddn x1n phi1d addn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6
xcaddn addn vcm sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=6
xsresp x1p phi1d resp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcresp resp vcmi sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xsresn x1n phi1d resn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcresn resn vcmi sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

* summing nodes and cmfb at their switched-capacitor balance
* Both have no dc path in phi2, so 1 GH chokes set the operating point and are open over the noise sweep.
lgp xint.gp vcmi 1g
lgn xint.gn vcmi 1g
bcm cm 0 v=(v(x1p)+v(x1n))/2-v(vcmo_int)+v(xint.xota.vbnref)
lcm xint.xota.cmfb cm 1g

* temperature probe for kT
btk tk 0 v=temper+273.15

.control
set num_threads=1
op
let tkelvin = v(tk)
set tkelvin = "$&tkelvin"
let summing_cm_mv = 1000*(v(xint.gp)+v(xint.gn))/2
let x1_cm_mv = 1000*(v(x1p)+v(x1n))/2
print summing_cm_mv x1_cm_mv

* past 10 GHz the 100 ps phase edges average the noise
noise v(xint.sp,xint.sn) vup dec 20 1k 10g 1

* When phi2 opens, the charge left in the integrator is Cs times the top-plate voltage, so the
* top-plate (summing-node) noise refers to the input one to one. Referring the x1 noise through
* Ci/Cs instead counts the (Ci+Cin)/Ci share that returns in phi1, about five times the power.
* The white floor extends far past fs and the sample folds it into 0 to fs/2, so its in-band
* share is 2*band/fs. Flicker noise lies in the band and does not fold, so it is integrated
* directly from the lowest bin of a 2^14-sample record to the band edge.
* Transient devices are silent, so this is an estimate. Only the OTA devices are summed; the
* switch noise of both phases is the 4kT/(Cs*OSR) term.
setplot noise2
let band = 625e3
let fs = 20e6
let cs1 = 1.5e-12
let lowest_bin = fs/16384

set ota_resistors = ( _r.xint.xota.xrb.rbody _r.xint.xota.xrb.rhead )
set ota_transistors = ( .m.xint.xota.xmb0.msky130_fd_pr__pfet_01v8 .m.xint.xota.xmb1.msky130_fd_pr__pfet_01v8 .m.xint.xota.xmb2.msky130_fd_pr__pfet_01v8 .m.xint.xota.xmb3.msky130_fd_pr__pfet_01v8 .m.xint.xota.xmt.msky130_fd_pr__pfet_01v8 .m.xint.xota.xm1.msky130_fd_pr__pfet_01v8 .m.xint.xota.xm2.msky130_fd_pr__pfet_01v8 .m.xint.xota.xm3.msky130_fd_pr__pfet_01v8 .m.xint.xota.xm4.msky130_fd_pr__pfet_01v8 .m.xint.xota.xmb4.msky130_fd_pr__nfet_01v8 .m.xint.xota.xmb5.msky130_fd_pr__nfet_01v8 .m.xint.xota.xmb6.msky130_fd_pr__nfet_01v8 .m.xint.xota.xm5.msky130_fd_pr__nfet_01v8 .m.xint.xota.xm6.msky130_fd_pr__nfet_01v8 .m.xint.xota.xm7.msky130_fd_pr__nfet_01v8 .m.xint.xota.xm8.msky130_fd_pr__nfet_01v8 .m.xint.xota.xs1.msky130_fd_pr__nfet_01v8 .m.xint.xota.xs2.msky130_fd_pr__nfet_01v8 .m.xint.xota.xs3.msky130_fd_pr__nfet_01v8 .m.xint.xota.xs4.msky130_fd_pr__nfet_01v8 .m.xint.xota.xs5.msky130_fd_pr__nfet_01v8 .m.xint.xota.xs6.msky130_fd_pr__nfet_01v8 .m.xint.xota.xs7.msky130_fd_pr__nfet_01v8 .m.xint.xota.xs8.msky130_fd_pr__nfet_01v8 )
set ota_flicker = ( .m.xint.xota.xmb0.msky130_fd_pr__pfet_01v8.1overf .m.xint.xota.xmb1.msky130_fd_pr__pfet_01v8.1overf .m.xint.xota.xmb2.msky130_fd_pr__pfet_01v8.1overf .m.xint.xota.xmb3.msky130_fd_pr__pfet_01v8.1overf .m.xint.xota.xmt.msky130_fd_pr__pfet_01v8.1overf .m.xint.xota.xm1.msky130_fd_pr__pfet_01v8.1overf .m.xint.xota.xm2.msky130_fd_pr__pfet_01v8.1overf .m.xint.xota.xm3.msky130_fd_pr__pfet_01v8.1overf .m.xint.xota.xm4.msky130_fd_pr__pfet_01v8.1overf .m.xint.xota.xmb4.msky130_fd_pr__nfet_01v8.1overf .m.xint.xota.xmb5.msky130_fd_pr__nfet_01v8.1overf .m.xint.xota.xmb6.msky130_fd_pr__nfet_01v8.1overf .m.xint.xota.xm5.msky130_fd_pr__nfet_01v8.1overf .m.xint.xota.xm6.msky130_fd_pr__nfet_01v8.1overf .m.xint.xota.xm7.msky130_fd_pr__nfet_01v8.1overf .m.xint.xota.xm8.msky130_fd_pr__nfet_01v8.1overf .m.xint.xota.xs1.msky130_fd_pr__nfet_01v8.1overf .m.xint.xota.xs2.msky130_fd_pr__nfet_01v8.1overf .m.xint.xota.xs3.msky130_fd_pr__nfet_01v8.1overf .m.xint.xota.xs4.msky130_fd_pr__nfet_01v8.1overf .m.xint.xota.xs5.msky130_fd_pr__nfet_01v8.1overf .m.xint.xota.xs6.msky130_fd_pr__nfet_01v8.1overf .m.xint.xota.xs7.msky130_fd_pr__nfet_01v8.1overf .m.xint.xota.xs8.msky130_fd_pr__nfet_01v8.1overf )
let white_v2 = 0
foreach device $ota_resistors
  let white_v2 = white_v2 + (onoise_total$device)^2
end
foreach device $ota_transistors
  let white_v2 = white_v2 + (onoise_total$device)^2
end
foreach device $ota_flicker
  let white_v2 = white_v2 - (onoise_total$device)^2
end
let folded_white_v2 = white_v2*2*band/fs
set lowest_bin = "$&lowest_bin"

* in-band flicker, a second sweep over the band alone
noise v(xint.sp,xint.sn) vup dec 40 $lowest_bin 625k 1
setplot noise4
let flicker_v2 = 0
foreach device $ota_flicker
  let flicker_v2 = flicker_v2 + (onoise_total$device)^2
end

let ota_white_v2 = noise2.folded_white_v2
let ota_flicker_v2 = flicker_v2
let ota_noise_v2 = ota_white_v2 + ota_flicker_v2
let ktc_noise_v2 = 4*1.380649e-23*$tkelvin/(noise2.cs1*noise2.fs/(2*noise2.band))
let total_noise_v2 = ota_noise_v2 + ktc_noise_v2
print ota_white_v2 ota_flicker_v2 ota_noise_v2 ktc_noise_v2 total_noise_v2
.endc
.end
