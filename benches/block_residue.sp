block_residue residue amplifier gain at d1 = 0, then a residue formed by the dac step, then the calibration and dither steps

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

* calibration controls, inputs, phases with phi2 held in the measured cycle, decisions and the read instants
* The model bench writes them from the timing in its block runs.
.include residue_sources.cir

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

* read instants from the .csparam vectors, which stay in the plot that was current when the deck was sourced
set r1_at = $&r1_at
set r2_at = $&r2_at
set r_early_at = $&r_early_at
set r_final_at = $&r_final_at
set r_up_at = $&r_up_at
set r_down_at = $&r_down_at
set r_dither0_low_at = $&r_dither0_low_at
set r_dither1_high_at = $&r_dither1_high_at
set residue_stop = $&residue_stop

save v(resp) v(resn)
* tmax 0.2 ns, where the settling testbench uses 0.05 ns, moves the ss_hot settling error by 0.5% of itself in a third of the time
tran 0.05n $residue_stop 0 0.2n
let r = v(resp)-v(resn)
meas tran r1 find r at=$r1_at
meas tran r2 find r at=$r2_at
meas tran r_early find r at=$r_early_at
meas tran r_final find r at=$r_final_at
meas tran r_up find r at=$r_up_at
meas tran r_down find r at=$r_down_at
meas tran r_dither0_low find r at=$r_dither0_low_at
meas tran r_dither1_high find r at=$r_dither1_high_at
print r1 r2 r_early r_final r_up r_down r_dither0_low r_dither1_high > residue.txt
.endc
.end
