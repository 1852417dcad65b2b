ota_int2 operating point in both phases, clocked integrator with its loads

vdda vdda 0 {vdd}
iib ib 0 10u
vcmo vcmo 0 0.6
vcmi vcmi 0 0.3
vcm vcm 0 0.9
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
von on 0 {vdd}

* clock phases
vphi1 phi1 0 pulse(0 {vdd} 0.8n 100p 100p 23.7n 50n)
vphi1d phi1d 0 pulse(0 {vdd} 1.0n 100p 100p 23.8n 50n)
vphi1db phi1db 0 pulse({vdd} 0 1.0n 100p 100p 23.8n 50n)
vphi2 phi2 0 pulse(0 {vdd} 25.8n 100p 100p 23.7n 50n)
vphi2d phi2d 0 pulse(0 {vdd} 26.0n 100p 100p 23.8n 50n)
vphi2db phi2db 0 pulse({vdd} 0 26.0n 100p 100p 23.8n 50n)

xdut inp inn outp outn phi1 phi2 vcmo ib 0 0 vdda 0 ota_int2

* summing-node bias, open during the transient
lbp inp vcmi 1k
lbn inn vcmi 1k

* cmfb starting point at its switched-capacitor balance
* The cmfb node has no dc path, so the choke gives the transient a settled start and carries no current after it.
bcm cm 0 v=(v(outp)+v(outn))/2-v(vcmo)+v(xdut.vbnref)
lcm xdut.cmfb cm 1k

* integrator, zero input and mid code
xcip inp outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsip inp phi2 topp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstp topp phi1 vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsp1 topp botp1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsup1 botp1 phi1d x1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrp1 botp1 phi2d vcmo 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcin inn outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsin inn phi2 topn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstn topn phi1 vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsn1 topn botn1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsun1 botn1 phi1d x1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrn1 botn1 phi2d vcmo 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vx1 x1 0 0.6

* output wiring and next-stage capacitors
cwp outp 0 30f
xscadp outp phi1 cadp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcadp1 cadp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadp2 cadp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadp3 cadp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadp4 cadp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadp5 cadp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadp6 cadp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscxp outp phi1 cxp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcxp cxp vcmi sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
cwn outn 0 30f
xscadn outn phi1 cadn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcadn1 cadn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadn2 cadn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadn3 cadn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadn4 cadn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadn5 cadn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadn6 cadn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscxn outn phi1 cxn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcxn cxn vcmi sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

.control
set num_threads=1
save inp inn outp outn vdda#branch
save @m.xdut.xmb0.msky130_fd_pr__pfet_01v8[vds]
save @m.xdut.xmb0.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xmb1.msky130_fd_pr__pfet_01v8[vds]
save @m.xdut.xmb1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xmb2.msky130_fd_pr__pfet_01v8[vds]
save @m.xdut.xmb2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xmb3.msky130_fd_pr__pfet_01v8[vds]
save @m.xdut.xmb3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xmb4.msky130_fd_pr__nfet_01v8[vds]
save @m.xdut.xmb4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmb5.msky130_fd_pr__nfet_01v8[vds]
save @m.xdut.xmb5.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmb6.msky130_fd_pr__nfet_01v8[vds]
save @m.xdut.xmb6.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmt.msky130_fd_pr__pfet_01v8[vds]
save @m.xdut.xmt.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xm1.msky130_fd_pr__pfet_01v8[vds]
save @m.xdut.xm1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xm2.msky130_fd_pr__pfet_01v8[vds]
save @m.xdut.xm2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xm3.msky130_fd_pr__pfet_01v8[vds]
save @m.xdut.xm3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xm4.msky130_fd_pr__pfet_01v8[vds]
save @m.xdut.xm4.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vds]
save @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm6.msky130_fd_pr__nfet_01v8[vds]
save @m.xdut.xm6.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds]
save @m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds]
save @m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.1n 1000n 0 0.1n

* margins to saturation
let margin = (abs(@m.xdut.xmb0.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xmb0.msky130_fd_pr__pfet_01v8[vdsat]))*1000
meas tran sat_mb0_phi1_mv find margin at=970n
meas tran sat_mb0_phi2_mv find margin at=995n
let margin = (abs(@m.xdut.xmb1.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xmb1.msky130_fd_pr__pfet_01v8[vdsat]))*1000
meas tran sat_mb1_phi1_mv find margin at=970n
meas tran sat_mb1_phi2_mv find margin at=995n
let margin = (abs(@m.xdut.xmb2.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xmb2.msky130_fd_pr__pfet_01v8[vdsat]))*1000
meas tran sat_mb2_phi1_mv find margin at=970n
meas tran sat_mb2_phi2_mv find margin at=995n
let margin = (abs(@m.xdut.xmb3.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xmb3.msky130_fd_pr__pfet_01v8[vdsat]))*1000
meas tran sat_mb3_phi1_mv find margin at=970n
meas tran sat_mb3_phi2_mv find margin at=995n
let margin = (abs(@m.xdut.xmb4.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xmb4.msky130_fd_pr__nfet_01v8[vdsat]))*1000
meas tran sat_mb4_phi1_mv find margin at=970n
meas tran sat_mb4_phi2_mv find margin at=995n
let margin = (abs(@m.xdut.xmb5.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xmb5.msky130_fd_pr__nfet_01v8[vdsat]))*1000
meas tran sat_mb5_phi1_mv find margin at=970n
meas tran sat_mb5_phi2_mv find margin at=995n
let margin = (abs(@m.xdut.xmb6.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xmb6.msky130_fd_pr__nfet_01v8[vdsat]))*1000
meas tran sat_mb6_phi1_mv find margin at=970n
meas tran sat_mb6_phi2_mv find margin at=995n
let margin = (abs(@m.xdut.xmt.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xmt.msky130_fd_pr__pfet_01v8[vdsat]))*1000
meas tran sat_mt_phi1_mv find margin at=970n
meas tran sat_mt_phi2_mv find margin at=995n
let margin = (abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[vdsat]))*1000
meas tran sat_m1_phi1_mv find margin at=970n
meas tran sat_m1_phi2_mv find margin at=995n
let margin = (abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8[vdsat]))*1000
meas tran sat_m2_phi1_mv find margin at=970n
meas tran sat_m2_phi2_mv find margin at=995n
let margin = (abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8[vdsat]))*1000
meas tran sat_m3_phi1_mv find margin at=970n
meas tran sat_m3_phi2_mv find margin at=995n
let margin = (abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[vdsat]))*1000
meas tran sat_m4_phi1_mv find margin at=970n
meas tran sat_m4_phi2_mv find margin at=995n
let margin = (abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]))*1000
meas tran sat_m5_phi1_mv find margin at=970n
meas tran sat_m5_phi2_mv find margin at=995n
let margin = (abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8[vdsat]))*1000
meas tran sat_m6_phi1_mv find margin at=970n
meas tran sat_m6_phi2_mv find margin at=995n
let margin = (abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat]))*1000
meas tran sat_m7_phi1_mv find margin at=970n
meas tran sat_m7_phi2_mv find margin at=995n
let margin = (abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat]))*1000
meas tran sat_m8_phi1_mv find margin at=970n
meas tran sat_m8_phi2_mv find margin at=995n

* common modes
let vicm = (v(inp)+v(inn))/2
let vocm = (v(outp)+v(outn))/2
let vod = (v(outp)-v(outn))*1000
meas tran vicm_phi1 find vicm at=970n
meas tran vicm_phi2 find vicm at=995n
meas tran vocm_phi1 find vocm at=970n
meas tran vocm_phi2 find vocm at=995n
meas tran vod_phi1_mv find vod at=970n
meas tran isupply avg vdda#branch from=900n to=1000n
let idd_ua = -isupply*1e6
print idd_ua
.endc
.end
