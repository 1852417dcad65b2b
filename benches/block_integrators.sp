block_integrators INT1 and INT2 stepped in their integrating phase

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

* supplies, references and bias
vdda vdda 0 {vdd}
vrefp vrefp_source 0 1.3
rrefp vrefp_source vrefp 10
vrefn vrefn_source 0 0.5
rrefn vrefn_source vrefn 10
vcm vcm 0 0.9
iibias vdda ibias 10u
xbias ibias vcm ib_int1 ib_int2 ib_res vcmi vcmo_int vcmo_res 0 vdda 0 bias_gen
vsink ib_res vdda 0

* int1 at d1 = 0, three units to each reference
rdp0 decision dp0 100
rdp1 decision dp1 100
rdp2 decision dp2 100
rdp3 dp3 0 100
rdp4 dp4 0 100
rdp5 dp5 0 100
rdn0 dn0 0 100
rdn1 dn1 0 100
rdn2 dn2 0 100
rdn3 decision dn3 100
rdn4 decision dn4 100
rdn5 decision dn5 100
xint1 up un dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ vrefp vrefn vcmi vcmo_int ib_int1 0 0 0 0 0 phi1db 0 vdda vcm x1p x1n vdda 0 integrator1

* next stages on x1, sampling in phi1
cw1 x1p 0 60f
cw2 x1n 0 60f
xsint2p x1p phi1d int2p 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcint2p int2p vcmi sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xsint2n x1n phi1d int2n 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcint2n int2n vcmi sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xsadd1p x1p phi1d add1p 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6
xcadd1p add1p vcm sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=6
xsadd1n x1n phi1d add1n 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6
xcadd1n add1n vcm sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=6
xsres1p x1p phi1d res1p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcres1p res1p vcmi sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xsres1n x1n phi1d res1n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcres1n res1n vcmi sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

* int2 from a driven x1
xint2 x1dp x1dn phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vcmi vcmo_int ib_int2 0 0 vrefn x2p x2n vdda 0 integrator2

* next stages on x2, sampling in phi1
cw3 x2p 0 40f
cw4 x2n 0 40f
xsadd2p x2p phi1d add2p 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6
xcadd2p add2p vcm sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=6
xsadd2n x2n phi1d add2n 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6
xcadd2n add2n vcm sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=6
xsres2p x2p phi1d res2p 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsres2n x2n phi1d res2n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshort2 res2p phi2d res2n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcres2p res2p vcmi sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0
xcres2n res2n vcmi sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0

* summing and cmfb nodes start at their switched-capacitor balance
* Neither has a dc path, so switches hold them there for the operating point and open before phi1 first rises.
vrelease release 0 pwl(0 1 0.4n 1 0.5n 0)
.model release_switch sw vt=0.5 vh=0.1 ron=10 roff=1e14
s1p xint1.gp vcmi release 0 release_switch
s1n xint1.gn vcmi release 0 release_switch
bcm1 cm1 0 v=(v(x1p)+v(x1n))/2-v(vcmo_int)+v(xint1.xota.vbnref)
s1cm xint1.xota.cmfb cm1 release 0 release_switch
s2p xint2.gp vcmi release 0 release_switch
s2n xint2.gn vcmi release 0 release_switch
bcm2 cm2 0 v=(v(x2p)+v(x2n))/2-v(vcmo_int)+v(xint2.xota.vbnref)
s2cm xint2.xota.cmfb cm2 release 0 release_switch

* phases, and decisions 3 ns into phi2 until phi2d has fallen
vphi1 phi1_source 0 pulse(0 {vdd} 0.75n 0.1n 0.1n 23.7n 50n)
rphi1 phi1_source phi1 100
vphi1b phi1b_source 0 pulse({vdd} 0 0.75n 0.1n 0.1n 23.7n 50n)
rphi1b phi1b_source phi1b 100
vphi1d phi1d_source 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 23.8n 50n)
rphi1d phi1d_source phi1d 100
vphi1db phi1db_source 0 pulse({vdd} 0 0.95n 0.1n 0.1n 23.8n 50n)
rphi1db phi1db_source phi1db 100
vphi2 phi2_source 0 pulse(0 {vdd} 25.75n 0.1n 0.1n 23.7n 50n)
rphi2 phi2_source phi2 100
vphi2b phi2b_source 0 pulse({vdd} 0 25.75n 0.1n 0.1n 23.7n 50n)
rphi2b phi2b_source phi2b 100
vphi2d phi2d_source 0 pulse(0 {vdd} 25.95n 0.1n 0.1n 23.8n 50n)
rphi2d phi2d_source phi2d 100
vphi2db phi2db_source 0 pulse({vdd} 0 25.95n 0.1n 0.1n 23.8n 50n)
rphi2db phi2db_source phi2db 100
vdecision decision_source 0 pulse(0 {vdd} 28.75n 0.1n 0.1n 21.3n 50n)
rdecision decision_source decision 100

* steps taken in the phi2 before the step cycle, while the sampling switches are open
* The levels are 0.9 +- 0.4/3 and 0.6 +- 0.2 to six digits, so the u step is 0.266663 V against 0.8/3.
vup up_source 0 pwl(0 0.9 130n 0.9 131n 1.03333)
rup up_source up 50
vun un_source 0 pwl(0 0.9 130n 0.9 131n 0.766667)
run un_source un 50
vx1dp x1dp_source 0 pwl(0 0.6 130n 0.6 131n 0.8)
rx1dp x1dp_source x1dp 100
vx1dn x1dn_source 0 pwl(0 0.6 130n 0.6 131n 0.4)
rx1dn x1dn_source x1dn 100

.control
set num_threads=1
save v(x1p) v(x1n) v(x2p) v(x2n)
tran 0.05n 200n 0 0.2n
let x1 = v(x1p)-v(x1n)
let x2 = v(x2p)-v(x2n)

* integrating phase of the cycle before the step and of the step cycle
meas tran x1_base_start find x1 at=125.6n
meas tran x1_base_end find x1 at=149.4n
meas tran x1_step_start find x1 at=175.6n
meas tran x1_step_end find x1 at=199.4n
meas tran x2_base_start find x2 at=125.6n
meas tran x2_base_end find x2 at=149.4n
meas tran x2_step_start find x2 at=175.6n
meas tran x2_step_end find x2 at=199.4n
print x1_base_start x1_base_end x1_step_start x1_step_end x2_base_start x2_base_end x2_step_start x2_step_end > integrators.txt
.endc
.end
