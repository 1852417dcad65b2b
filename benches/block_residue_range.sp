block_residue_range residue amplifier driven past its output range in each sign at d1 = 0

xdrive dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 cal_en cal_up dither0 dither1 phi2d
+ dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dnb0 dnb1 dnb2 dnb3 dnb4 dnb5 cal_hi cal_hi_b cal_lo cal_lo_b d0_hi_b d0_lo d1_hi_b d1_lo vdda 0 residue_drive
xdut up un x1p x1n x2p x2n dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5
+ dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dnb0 dnb1 dnb2 dnb3 dnb4 dnb5
+ cal_hi cal_hi_b cal_lo cal_lo_b d0_hi_b d0_lo d1_hi_b d1_lo phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ phi1d phi1db 0 vdda vrefp vrefn vcm vcmi vcmo_res ib resp resn vdda 0 residue_amp

* supplies and references
vdda vdda 0 {vdd}
vrefp vrefp_source 0 1.3
rrefp vrefp_source vrefp 10
vrefn vrefn_source 0 0.5
rrefn vrefn_source vrefn 10
vcm vcm 0 0.9
vcmi vcmi 0 0.3
vcmo vcmo_res 0 0.7
iib ib 0 10u

* calibration controls low
vcal_en cal_en 0 0
vcal_up cal_up 0 0
vdither0 dither0 0 0
vdither1 dither1 0 0

* w at twice a flash range, which u takes 4.25 ns into a phi2, positive from cycle 1 and negative from cycle 5
vup up_source 0 pwl(0 0.9 30n 0.9 31n 1.3 230n 1.3 231n 0.5)
rup up_source up 100
vun un_source 0 pwl(0 0.9 30n 0.9 31n 0.5 230n 0.5 231n 1.3)
run un_source un 100
vx1p x1p_source 0 0.6
rx1p x1p_source x1p 100
vx1n x1n_source 0 0.6
rx1n x1n_source x1n 100
vx2p x2p_source 0 0.6
rx2p x2p_source x2p 100
vx2n x2n_source 0 0.6
rx2n x2n_source x2n 100

* phases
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

* decisions: d1 = 0 in every cycle
vdpa dpa_source 0 pulse(0 {vdd} 28.75n 0.1n 0.1n 21.3n 50n)
vdnb dnb_source 0 pulse(0 {vdd} 28.75n 0.1n 0.1n 21.3n 50n)
rdp0 dpa_source dp0 100
rdp1 dpa_source dp1 100
rdp2 dpa_source dp2 100
rdp3 dp3 0 100
rdp4 dp4 0 100
rdp5 dp5 0 100
rdn0 dn0 0 100
rdn1 dn1 0 100
rdn2 dn2 0 100
rdn3 dnb_source dn3 100
rdn4 dnb_source dn4 100
rdn5 dnb_source dn5 100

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

.control
set num_threads=1
save v(resp) v(resn)
tran 0.05n 400n 0 0.2n
let r = v(resp)-v(resn)

* third cycle of each sign, late in a phi2 in which u stays still
* A step from rest to the positive limit takes the output common mode to 1.75 V at ff_hot, and the
* differential output reaches its limit only in the third cycle.
meas tran residue_high_v find r at=199.4n
meas tran residue_low_v find r at=399.4n
print residue_high_v residue_low_v > residue_range.txt
.endc
.end
