residue_amp open-loop gain and loop margins with its capacitors and flash load

xdrive dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 cal_en cal_up dither0 dither1 phi2d
+ dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dnb0 dnb1 dnb2 dnb3 dnb4 dnb5 cal_hi cal_hi_b cal_lo cal_lo_b d0_hi_b d0_lo d1_hi_b d1_lo vdda 0 residue_drive
xdut up un x1p x1n x2p x2n dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5
+ dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dnb0 dnb1 dnb2 dnb3 dnb4 dnb5
+ cal_hi cal_hi_b cal_lo cal_lo_b d0_hi_b d0_lo d1_hi_b d1_lo phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ phi1d phi1db 0 vdda vrefp vrefn vcm vcmi vcmo_res ib resp resn vdda 0 residue_amp

* supplies and references
vdda vdda 0 {vdd}
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vcm vcm 0 0.9
vcmi vcmi 0 0.3
vcmo vcmo_res 0 0.7
vx x_cm 0 0.6
iib ib 0 10u
.csparam supply={vdd}

* inputs and decisions for d1 = 0
vup up_src 0 0.9
rup up_src up 100
vun un_src 0 0.9
run un_src un 100
rx1p x_cm x1p 100
rx1n x_cm x1n 100
rx2p x_cm x2p 100
rx2n x_cm x2n 100
vhigh high 0 {vdd}
rdp0 high dp0 100
rdp1 high dp1 100
rdp2 high dp2 100
rdp3 dp3 0 100
rdp4 dp4 0 100
rdp5 dp5 0 100
rdn0 dn0 0 100
rdn1 dn1 0 100
rdn2 dn2 0 100
rdn3 high dn3 100
rdn4 high dn4 100
rdn5 high dn5 100
rcal_en cal_en 0 100
rcal_up cal_up 0 100
rdither0 dither0 0 100
rdither1 dither1 0 100

* phases held in phi2, with phi2 itself low
* phi2 opens the join switches and the cmfb drive switches, which is where both loops are broken
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi1d phi1d 0 0
vphi1db phi1db 0 {vdd}
vphi2 phi2 0 0
vphi2b phi2b 0 {vdd}
vphi2d phi2d 0 {vdd}
vphi2db phi2db 0 0

* flash load, seven 40 fF samplers a side, tracking
vflash_on flash_on 0 {vdd}
vflash_onb flash_onb 0 0
xflash_n_p0 resp flash_on flash_p0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_p0 resp flash_onb flash_p0 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_p0 flash_p0 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_p1 resp flash_on flash_p1 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_p1 resp flash_onb flash_p1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_p1 flash_p1 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_p2 resp flash_on flash_p2 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_p2 resp flash_onb flash_p2 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_p2 flash_p2 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_p3 resp flash_on flash_p3 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_p3 resp flash_onb flash_p3 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_p3 flash_p3 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_p4 resp flash_on flash_p4 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_p4 resp flash_onb flash_p4 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_p4 flash_p4 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_p5 resp flash_on flash_p5 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_p5 resp flash_onb flash_p5 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_p5 flash_p5 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_p6 resp flash_on flash_p6 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_p6 resp flash_onb flash_p6 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_p6 flash_p6 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_n0 resn flash_on flash_n0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_n0 resn flash_onb flash_n0 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_n0 flash_n0 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_n1 resn flash_on flash_n1 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_n1 resn flash_onb flash_n1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_n1 flash_n1 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_n2 resn flash_on flash_n2 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_n2 resn flash_onb flash_n2 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_n2 flash_n2 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_n3 resn flash_on flash_n3 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_n3 resn flash_onb flash_n3 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_n3 flash_n3 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_n4 resn flash_on flash_n4 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_n4 resn flash_onb flash_n4 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_n4 flash_n4 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_n5 resn flash_on flash_n5 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_n5 resn flash_onb flash_n5 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_n5 flash_n5 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xflash_n_n6 resn flash_on flash_n6 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_p_n6 resn flash_onb flash_n6 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflash_c_n6 flash_n6 vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* loop breaks
* the ota gates are driven here, and the nodes that the open switches leave floating get their dc
* through 1 MH, which is open at every analysed frequency
vgate_p xdut.gp vcmi dc 0 ac 0
vgate_n xdut.gn vcmi dc 0 ac 0
lsum_p xdut.sump xdut.gp 1e6
lsum_n xdut.sumn xdut.gn 1e6
lhold_x1p xdut.bx1_p x_cm 1e6
lhold_x1n xdut.bx1_n x_cm 1e6
lhold_x2p xdut.bx2_p x_cm 1e6
lhold_x2n xdut.bx2_n x_cm 1e6
lhold_cal_p xdut.bcal_p vcm 1e6
lhold_cal_n xdut.bcal_n vcm 1e6
lhold_d0 xdut.bd0_p vcm 1e6
lhold_d1 xdut.bd1_p vcm 1e6
lhold_cm_a xdut.cm_a xdut.ncm 1e6
lhold_cm_b xdut.cm_b xdut.ncm 1e6

* cmfb control node, closed at dc on the charge the sets hold in steady state
ecm_dc ncm_dc 0 vol='v(xdut.vbcm) + (v(resp) + v(resn)) / 2 - v(vcmo_res)'
lcm_dc ncm_dc xdut.ncm 1e6
vcm_inject cm_inject 0 dc 0 ac 0
ccm_inject cm_inject xdut.ncm 1

* replica gate loads for the broken sides, on their own supply
vreplica replica 0 {vdd}
etail_copy tail_copy 0 vol='v(xdut.tail)'
efold_p_copy fold_p_copy 0 vol='v(xdut.fold_p)'
efold_n_copy fold_n_copy 0 vol='v(xdut.fold_n)'
etop_p_copy top_p_copy 0 vol='v(xdut.top_p)'
etop_n_copy top_n_copy 0 vol='v(xdut.top_n)'
xload_in_p fold_p_copy xdut.sump tail_copy tail_copy sky130_fd_pr__pfet_01v8 w=100 l=0.2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xload_in_n fold_n_copy xdut.sumn tail_copy tail_copy sky130_fd_pr__pfet_01v8 w=100 l=0.2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xload_a_p top_p_copy xdut.cm_a replica replica sky130_fd_pr__pfet_01v8 w=76 l=0.5 nf=38 ad=11.02 as=11.31 pd=87.02 ps=89.31
xload_a_n top_n_copy xdut.cm_a replica replica sky130_fd_pr__pfet_01v8 w=76 l=0.5 nf=38 ad=11.02 as=11.31 pd=87.02 ps=89.31
xload_b_p top_p_copy xdut.cm_b replica replica sky130_fd_pr__pfet_01v8 w=76 l=0.5 nf=38 ad=11.02 as=11.31 pd=87.02 ps=89.31
xload_b_n top_n_copy xdut.cm_b replica replica sky130_fd_pr__pfet_01v8 w=76 l=0.5 nf=38 ad=11.02 as=11.31 pd=87.02 ps=89.31

.control
set num_threads=1
save vdda#branch v(resp) v(resn) v(xdut.gp) v(xdut.gn) v(xdut.sump) v(xdut.sumn) v(xdut.ncm) v(xdut.cm_a) v(xdut.cm_b)

* differential loop in phi2
alter @vgate_p[acmag] = 0.5
alter @vgate_n[acmag] = 0.5
alter @vgate_n[acphase] = 180
op
let idd_ua = -1e6 * vdda#branch
print idd_ua
ac dec 40 10k 10g
let gain = (v(resp) - v(resn)) / (v(xdut.gp) - v(xdut.gn))
let loop = -(v(xdut.sump) - v(xdut.sumn)) / (v(xdut.gp) - v(xdut.gn))
let gain_mag = db(gain)
let loop_mag = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac gain_db find gain_mag at=10k
meas ac ugf when gain_mag=0
meas ac loop_ugf when loop_mag=0
meas ac loop_phase_ugf find loop_phase when loop_mag=0
let ugf_mhz = ugf / 1e6
let loop_ugf_mhz = loop_ugf / 1e6
let pm_deg = 180 + loop_phase_ugf
print gain_db ugf_mhz loop_ugf_mhz pm_deg

* common-mode loop in phi2
alter @vgate_p[acmag] = 0
alter @vgate_n[acmag] = 0
alter @vcm_inject[acmag] = 1
op
ac dec 40 10k 10g
let cm_loop = -v(xdut.cm_b) / v(xdut.ncm)
let cm_mag = db(cm_loop)
let cm_phase = 180 / pi * cph(cm_loop)
meas ac cm_ugf_phi2 when cm_mag=0
meas ac cm_phase_phi2 find cm_phase when cm_mag=0
let cm_pm_phi2_deg = 180 + cm_phase_phi2
let cm_ugf_phi2_mhz = cm_ugf_phi2 / 1e6
print cm_pm_phi2_deg cm_ugf_phi2_mhz
set cm_pm_phi2 = $&cm_pm_phi2_deg

* common-mode loop in phi1, split at set a
alter vphi1d dc = $&supply
alter vphi1db dc = 0
alter vphi2d dc = 0
alter vphi2db dc = $&supply
op
ac dec 40 10k 10g
let cm_loop = -v(xdut.cm_a) / v(xdut.ncm)
let cm_mag = db(cm_loop)
let cm_phase = 180 / pi * cph(cm_loop)
meas ac cm_ugf_phi1 when cm_mag=0
meas ac cm_phase_phi1 find cm_phase when cm_mag=0

let cm_pm_phi1_deg = 180 + cm_phase_phi1
let cm_ugf_phi1_mhz = cm_ugf_phi1 / 1e6
let cm_pm_deg = cm_pm_phi1_deg
if $cm_pm_phi2 < cm_pm_phi1_deg
  let cm_pm_deg = $cm_pm_phi2
end
print cm_pm_phi1_deg cm_ugf_phi1_mhz cm_pm_deg
.endc

.end
