residue_gain residue amplifier gain from two dc inputs at d1 = 0

* w1 in cycles 0 to 5 and w2 in cycle 6, each read as phi2 ends, with u switched in the phi2 of cycle 5
* the common-mode feedback takes four cycles to start at ff_hot, and one cycle then suffices for a new input
.param w1=-0.1 w2=0.1
.param switch_at=280n
.csparam w1={w1}
.csparam w2={w2}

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

* w = u, switched during a phi2, when the u plates hold the dac references
vup up_src 0 pwl(0 {0.9+w1/2} {switch_at} {0.9+w1/2} {switch_at+1n} {0.9+w2/2})
rup up_src up 100
vun un_src 0 pwl(0 {0.9-w1/2} {switch_at} {0.9-w1/2} {switch_at+1n} {0.9-w2/2})
run un_src un 100
vx1p x1p_src 0 0.6
rx1p x1p_src x1p 100
vx1n x1n_src 0 0.6
rx1n x1n_src x1n 100
vx2p x2p_src 0 0.6
rx2p x2p_src x2p 100
vx2n x2n_src 0 0.6
rx2n x2n_src x2n 100

* clock phases, edges as in the settling testbench
vphi1 phi1_src 0 pulse(0 {vdd} 0.75n 0.1n 0.1n 23.7n 50n)
rphi1 phi1_src phi1 100
vphi1b phi1b_src 0 pulse({vdd} 0 0.75n 0.1n 0.1n 23.7n 50n)
rphi1b phi1b_src phi1b 100
vphi1d phi1d_src 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 23.8n 50n)
rphi1d phi1d_src phi1d 100
vphi1db phi1db_src 0 pulse({vdd} 0 0.95n 0.1n 0.1n 23.8n 50n)
rphi1db phi1db_src phi1db 100
vphi2 phi2_src 0 pulse(0 {vdd} 25.75n 0.1n 0.1n 23.7n 50n)
rphi2 phi2_src phi2 100
vphi2b phi2b_src 0 pulse({vdd} 0 25.75n 0.1n 0.1n 23.7n 50n)
rphi2b phi2b_src phi2b 100
vphi2d phi2d_src 0 pulse(0 {vdd} 25.95n 0.1n 0.1n 23.8n 50n)
rphi2d phi2d_src phi2d 100
vphi2db phi2db_src 0 pulse({vdd} 0 25.95n 0.1n 0.1n 23.8n 50n)
rphi2db phi2db_src phi2db 100

* decisions for d1 = 0, return to zero, 3 ns into phi2
vdecision decision 0 pulse(0 {vdd} 28.75n 0.1n 0.1n 21.3n 50n)
rdp0 decision dp0 100
rdn0 dn0 0 100
rdp1 decision dp1 100
rdn1 dn1 0 100
rdp2 decision dp2 100
rdn2 dn2 0 100
rdp3 dp3 0 100
rdn3 decision dn3 100
rdp4 dp4 0 100
rdn4 decision dn4 100
rdp5 dp5 0 100
rdn5 decision dn5 100
vcal_en cal_en 0 0
vcal_up cal_up 0 0
vdither0 dither0 0 0
vdither1 dither1 0 0

* flash load, seven 40 fF samplers a side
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

* klu takes a sample from 4.9 s to 4.1 s with the same gain
.options klu

.control
set num_threads=1
* reltol=1e-3 gave the same gains as the global 1e-4 on two ss_hot samples, 15% faster
option reltol=1e-3
save v(resp) v(resn)
tran 0.05n 350n 0 0.2n
let r = v(resp) - v(resn)

* end of phi2 in cycles 5 and 6
meas tran r1 find r at=299.4n
meas tran r2 find r at=349.4n
let gain = (r2 - r1)/(w2 - w1)
let gain_error_pct = 100*(gain - 2)/2
print gain gain_error_pct
.endc

.end
