residue_amp alone, settling of a residue that the dac step forms, decisions 3 ns into phi2

* the u plates move from the sampled input to the references, so the dac step forms the whole residue
.param u_prev=0.67 x1_prev=0 x2_prev=0
.param u_meas=-0.67 x1_meas=0 x2_meas=0
.param d1_meas=-3 delta1={0.8/3}
.csparam r_expected={2*(u_meas+2*x1_meas+x2_meas-d1_meas*delta1)}

xdrive dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 cal_en cal_up dither0 dither1 phi2d
+ dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dnb0 dnb1 dnb2 dnb3 dnb4 dnb5 cal_hi cal_hi_b cal_lo cal_lo_b d0_hi_b d0_lo d1_hi_b d1_lo vdda 0 residue_drive
xdut up un x1p x1n x2p x2n dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5
+ dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dnb0 dnb1 dnb2 dnb3 dnb4 dnb5
+ cal_hi cal_hi_b cal_lo cal_lo_b d0_hi_b d0_lo d1_hi_b d1_lo phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ phi1d phi1db 0 vdda vrefp vrefn vcm vcmi vcmo_res ib resp resn vdda 0 residue_amp

* supplies and references
vdda vdda 0 {vdd}
vrefp vrefp_src 0 1.3
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 0.5
rrefn vrefn_src vrefn 10
vcm vcm 0 0.9
vcmi vcmi 0 0.3
vcmo vcmo_res 0 0.7
iib ib 0 10u

* inputs, switched to the measured values during the previous phi2
vup up_src 0 pwl(0 {0.9+u_prev/2} 180n {0.9+u_prev/2} 181n {0.9+u_meas/2})
rup up_src up 100
vun un_src 0 pwl(0 {0.9-u_prev/2} 180n {0.9-u_prev/2} 181n {0.9-u_meas/2})
run un_src un 100
vx1p x1p_src 0 pwl(0 {0.6+x1_prev/2} 180n {0.6+x1_prev/2} 181n {0.6+x1_meas/2})
rx1p x1p_src x1p 100
vx1n x1n_src 0 pwl(0 {0.6-x1_prev/2} 180n {0.6-x1_prev/2} 181n {0.6-x1_meas/2})
rx1n x1n_src x1n 100
vx2p x2p_src 0 pwl(0 {0.6+x2_prev/2} 180n {0.6+x2_prev/2} 181n {0.6+x2_meas/2})
rx2p x2p_src x2p 100
vx2n x2n_src 0 pwl(0 {0.6-x2_prev/2} 180n {0.6-x2_prev/2} 181n {0.6-x2_meas/2})
rx2n x2n_src x2n 100

* clock phases
* four cycles at d1 = +3, then the measured cycle with phi2 held for 200 ns to give the final value
vphi1 phi1_src 0 pwl(0n 0 0.75n 0 0.85n {vdd} 24.55n {vdd} 24.65n 0 50.75n 0 50.85n {vdd} 74.55n
+ {vdd} 74.65n 0 100.75n 0 100.85n {vdd} 124.55n {vdd} 124.65n 0 150.75n 0 150.85n {vdd} 174.55n
+ {vdd} 174.65n 0 200.75n 0 200.85n {vdd} 224.55n {vdd} 224.65n 0)
rphi1 phi1_src phi1 100
vphi1b phi1b_src 0 pwl(0n {vdd} 0.75n {vdd} 0.85n 0 24.55n 0 24.65n {vdd} 50.75n {vdd} 50.85n 0
+ 74.55n 0 74.65n {vdd} 100.75n {vdd} 100.85n 0 124.55n 0 124.65n {vdd} 150.75n {vdd} 150.85n 0
+ 174.55n 0 174.65n {vdd} 200.75n {vdd} 200.85n 0 224.55n 0 224.65n {vdd})
rphi1b phi1b_src phi1b 100
vphi1d phi1d_src 0 pwl(0n 0 0.95n 0 1.05n {vdd} 24.85n {vdd} 24.95n 0 50.95n 0 51.05n {vdd} 74.85n
+ {vdd} 74.95n 0 100.95n 0 101.05n {vdd} 124.85n {vdd} 124.95n 0 150.95n 0 151.05n {vdd} 174.85n
+ {vdd} 174.95n 0 200.95n 0 201.05n {vdd} 224.85n {vdd} 224.95n 0)
rphi1d phi1d_src phi1d 100
vphi1db phi1db_src 0 pwl(0n {vdd} 0.95n {vdd} 1.05n 0 24.85n 0 24.95n {vdd} 50.95n {vdd} 51.05n 0
+ 74.85n 0 74.95n {vdd} 100.95n {vdd} 101.05n 0 124.85n 0 124.95n {vdd} 150.95n {vdd} 151.05n 0
+ 174.85n 0 174.95n {vdd} 200.95n {vdd} 201.05n 0 224.85n 0 224.95n {vdd})
rphi1db phi1db_src phi1db 100
vphi2 phi2_src 0 pwl(0n 0 25.75n 0 25.85n {vdd} 49.55n {vdd} 49.65n 0 75.75n 0 75.85n {vdd} 99.55n
+ {vdd} 99.65n 0 125.75n 0 125.85n {vdd} 149.55n {vdd} 149.65n 0 175.75n 0 175.85n {vdd} 199.55n
+ {vdd} 199.65n 0 225.75n 0 225.85n {vdd} 425.75n {vdd} 425.85n 0)
rphi2 phi2_src phi2 100
vphi2b phi2b_src 0 pwl(0n {vdd} 25.75n {vdd} 25.85n 0 49.55n 0 49.65n {vdd} 75.75n {vdd} 75.85n 0
+ 99.55n 0 99.65n {vdd} 125.75n {vdd} 125.85n 0 149.55n 0 149.65n {vdd} 175.75n {vdd} 175.85n 0
+ 199.55n 0 199.65n {vdd} 225.75n {vdd} 225.85n 0 425.75n 0 425.85n {vdd})
rphi2b phi2b_src phi2b 100
vphi2d phi2d_src 0 pwl(0n 0 25.95n 0 26.05n {vdd} 49.85n {vdd} 49.95n 0 75.95n 0 76.05n {vdd} 99.85n
+ {vdd} 99.95n 0 125.95n 0 126.05n {vdd} 149.85n {vdd} 149.95n 0 175.95n 0 176.05n {vdd} 199.85n
+ {vdd} 199.95n 0 225.95n 0 226.05n {vdd} 426.05n {vdd} 426.15n 0)
rphi2d phi2d_src phi2d 100
vphi2db phi2db_src 0 pwl(0n {vdd} 25.95n {vdd} 26.05n 0 49.85n 0 49.95n {vdd} 75.95n {vdd} 76.05n 0
+ 99.85n 0 99.95n {vdd} 125.95n {vdd} 126.05n 0 149.85n 0 149.95n {vdd} 175.95n {vdd} 176.05n 0
+ 199.85n 0 199.95n {vdd} 225.95n {vdd} 226.05n 0 426.05n 0 426.15n {vdd})
rphi2db phi2db_src phi2db 100

* decisions, d1 = +3 before the measured cycle and -3 in it
vdp dp_src 0 pwl(0n 0 28.75n 0 28.85n {vdd} 50.15n {vdd} 50.25n 0 78.75n 0 78.85n {vdd} 100.15n {vdd}
+ 100.25n 0 128.75n 0 128.85n {vdd} 150.15n {vdd} 150.25n 0 178.75n 0 178.85n {vdd} 200.15n {vdd}
+ 200.25n 0)
vdn dn_src 0 pwl(0n 0 228.75n 0 228.85n {vdd} 426.35n {vdd} 426.45n 0)
rdp0 dp_src dp0 100
rdn0 dn_src dn0 100
rdp1 dp_src dp1 100
rdn1 dn_src dn1 100
rdp2 dp_src dp2 100
rdn2 dn_src dn2 100
rdp3 dp_src dp3 100
rdn3 dn_src dn3 100
rdp4 dp_src dp4 100
rdn4 dn_src dn4 100
rdp5 dp_src dp5 100
rdn5 dn_src dn5 100
vcal_en cal_en 0 0
vcal_up cal_up 0 0
vdither0 dither0 0 0
vdither1 dither1 0 0

* flash load, seven 40 fF samplers a side, and the top level's wiring estimate
cw_resp resp 0 40f
cw_resn resn 0 40f
xflash_n_p0 resp phi2 flash_p0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_p0 resp phi2b flash_p0 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_p0 flash_p0 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_p1 resp phi2 flash_p1 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_p1 resp phi2b flash_p1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_p1 flash_p1 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_p2 resp phi2 flash_p2 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_p2 resp phi2b flash_p2 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_p2 flash_p2 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_p3 resp phi2 flash_p3 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_p3 resp phi2b flash_p3 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_p3 flash_p3 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_p4 resp phi2 flash_p4 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_p4 resp phi2b flash_p4 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_p4 flash_p4 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_p5 resp phi2 flash_p5 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_p5 resp phi2b flash_p5 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_p5 flash_p5 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_p6 resp phi2 flash_p6 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_p6 resp phi2b flash_p6 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_p6 flash_p6 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_n0 resn phi2 flash_n0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_n0 resn phi2b flash_n0 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_n0 flash_n0 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_n1 resn phi2 flash_n1 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_n1 resn phi2b flash_n1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_n1 flash_n1 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_n2 resn phi2 flash_n2 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_n2 resn phi2b flash_n2 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_n2 flash_n2 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_n3 resn phi2 flash_n3 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_n3 resn phi2b flash_n3 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_n3 flash_n3 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_n4 resn phi2 flash_n4 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_n4 resn phi2b flash_n4 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_n4 flash_n4 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_n5 resn phi2 flash_n5 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_n5 resn phi2b flash_n5 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_n5 flash_n5 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_n6 resn phi2 flash_n6 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_n6 resn phi2b flash_n6 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_n6 flash_n6 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

.control
set num_threads=1
save v(resp) v(resn) i(vdda)
* a 0.2 ns step limit read 0.1501% at ss_hot against 0.1509% at 0.05 ns on an x-formed residue, in a third of the time
tran 0.05n 426n 0 0.2n
let r = v(resp) - v(resn)

* phi2 of the measured cycle rises at 225.8 ns
meas tran r_22 find r at=247.8n
meas tran r_end find r at=425n
meas tran idd avg i(vdda) from=150n to=200n
let settle_error_pct = 100 * abs(r_22 - r_end) / abs(r_end)
let r_final_mv = 1000 * r_end
let r_expected_mv = 1000 * r_expected
let idd_ua = -1e6 * idd
print settle_error_pct r_final_mv r_expected_mv idd_ua
.endc

.end
