residue_amp operating point of the ota in both phases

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
iib ib 0 10u

* inputs at a residue of +0.4 V with d1 = 0
vup up_src 0 1.0
rup up_src up 100
vun un_src 0 0.8
run un_src un 100
vx1p x1p_src 0 0.6
rx1p x1p_src x1p 100
vx1n x1n_src 0 0.6
rx1n x1n_src x1n 100
vx2p x2p_src 0 0.6
rx2p x2p_src x2p 100
vx2n x2n_src 0 0.6
rx2n x2n_src x2n 100

* clock phases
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

* decisions for d1 = 0, valid 3 ns into phi2
vdecision decision 0 pulse(0 {vdd} 28.75n 0.1n 0.1n 21.35n 50n)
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

* flash load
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
save v(ib) v(resp) v(resn) v(xdut.gp) v(xdut.gn) v(xdut.ncm) v(xdut.fold_p) v(xdut.fold_n)
save @m.xdut.xtail.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xtail.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xin_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xin_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xin_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xin_n.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xsink_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsink_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xsink_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsink_n.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcasn_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcasn_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcasn_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcasn_n.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcasp_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcasp_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcasp_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcasp_n.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xsource_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsource_p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xsource_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsource_n.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias_n_source.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias_n_source.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias_cm_sink.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias_cm_sink.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias_cm.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias_cm.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias_nc_source.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias_nc_source.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias_nc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias_nc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias_pc_sink.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias_pc_sink.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias_pc.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias_pc.msky130_fd_pr__pfet_01v8[vdsat]
tran 0.1n 250n 0 0.1n
linearize
let out_cm = (v(resp) + v(resn)) / 2
let in_cm = (v(xdut.gp) + v(xdut.gn)) / 2

* end of phi1 and of phi2 in the fifth cycle, on the 0.1 ns grid
let sat_tail_phi1_mv = 1000 * (abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[vds][2240]) - abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[vdsat][2240]))
let sat_in_p_phi1_mv = 1000 * (abs(@m.xdut.xin_p.msky130_fd_pr__pfet_01v8[vds][2240]) - abs(@m.xdut.xin_p.msky130_fd_pr__pfet_01v8[vdsat][2240]))
let sat_in_n_phi1_mv = 1000 * (abs(@m.xdut.xin_n.msky130_fd_pr__pfet_01v8[vds][2240]) - abs(@m.xdut.xin_n.msky130_fd_pr__pfet_01v8[vdsat][2240]))
let sat_sink_p_phi1_mv = 1000 * (abs(@m.xdut.xsink_p.msky130_fd_pr__nfet_01v8[vds][2240]) - abs(@m.xdut.xsink_p.msky130_fd_pr__nfet_01v8[vdsat][2240]))
let sat_sink_n_phi1_mv = 1000 * (abs(@m.xdut.xsink_n.msky130_fd_pr__nfet_01v8[vds][2240]) - abs(@m.xdut.xsink_n.msky130_fd_pr__nfet_01v8[vdsat][2240]))
let sat_casn_p_phi1_mv = 1000 * (abs(@m.xdut.xcasn_p.msky130_fd_pr__nfet_01v8[vds][2240]) - abs(@m.xdut.xcasn_p.msky130_fd_pr__nfet_01v8[vdsat][2240]))
let sat_casn_n_phi1_mv = 1000 * (abs(@m.xdut.xcasn_n.msky130_fd_pr__nfet_01v8[vds][2240]) - abs(@m.xdut.xcasn_n.msky130_fd_pr__nfet_01v8[vdsat][2240]))
let sat_casp_p_phi1_mv = 1000 * (abs(@m.xdut.xcasp_p.msky130_fd_pr__pfet_01v8[vds][2240]) - abs(@m.xdut.xcasp_p.msky130_fd_pr__pfet_01v8[vdsat][2240]))
let sat_casp_n_phi1_mv = 1000 * (abs(@m.xdut.xcasp_n.msky130_fd_pr__pfet_01v8[vds][2240]) - abs(@m.xdut.xcasp_n.msky130_fd_pr__pfet_01v8[vdsat][2240]))
let sat_source_p_phi1_mv = 1000 * (abs(@m.xdut.xsource_p.msky130_fd_pr__pfet_01v8[vds][2240]) - abs(@m.xdut.xsource_p.msky130_fd_pr__pfet_01v8[vdsat][2240]))
let sat_source_n_phi1_mv = 1000 * (abs(@m.xdut.xsource_n.msky130_fd_pr__pfet_01v8[vds][2240]) - abs(@m.xdut.xsource_n.msky130_fd_pr__pfet_01v8[vdsat][2240]))
let sat_bias_phi1_mv = 1000 * (abs(@m.xdut.xbias.msky130_fd_pr__pfet_01v8[vds][2240]) - abs(@m.xdut.xbias.msky130_fd_pr__pfet_01v8[vdsat][2240]))
let sat_bias_n_source_phi1_mv = 1000 * (abs(@m.xdut.xbias_n_source.msky130_fd_pr__pfet_01v8[vds][2240]) - abs(@m.xdut.xbias_n_source.msky130_fd_pr__pfet_01v8[vdsat][2240]))
let sat_bias_n_phi1_mv = 1000 * (abs(@m.xdut.xbias_n.msky130_fd_pr__nfet_01v8[vds][2240]) - abs(@m.xdut.xbias_n.msky130_fd_pr__nfet_01v8[vdsat][2240]))
let sat_bias_cm_sink_phi1_mv = 1000 * (abs(@m.xdut.xbias_cm_sink.msky130_fd_pr__nfet_01v8[vds][2240]) - abs(@m.xdut.xbias_cm_sink.msky130_fd_pr__nfet_01v8[vdsat][2240]))
let sat_bias_cm_phi1_mv = 1000 * (abs(@m.xdut.xbias_cm.msky130_fd_pr__pfet_01v8[vds][2240]) - abs(@m.xdut.xbias_cm.msky130_fd_pr__pfet_01v8[vdsat][2240]))
let sat_bias_nc_source_phi1_mv = 1000 * (abs(@m.xdut.xbias_nc_source.msky130_fd_pr__pfet_01v8[vds][2240]) - abs(@m.xdut.xbias_nc_source.msky130_fd_pr__pfet_01v8[vdsat][2240]))
let sat_bias_nc_phi1_mv = 1000 * (abs(@m.xdut.xbias_nc.msky130_fd_pr__nfet_01v8[vds][2240]) - abs(@m.xdut.xbias_nc.msky130_fd_pr__nfet_01v8[vdsat][2240]))
let sat_bias_pc_sink_phi1_mv = 1000 * (abs(@m.xdut.xbias_pc_sink.msky130_fd_pr__nfet_01v8[vds][2240]) - abs(@m.xdut.xbias_pc_sink.msky130_fd_pr__nfet_01v8[vdsat][2240]))
let sat_bias_pc_phi1_mv = 1000 * (abs(@m.xdut.xbias_pc.msky130_fd_pr__pfet_01v8[vds][2240]) - abs(@m.xdut.xbias_pc.msky130_fd_pr__pfet_01v8[vdsat][2240]))
let out_cm_phi1 = out_cm[2240]
let in_cm_phi1 = in_cm[2240]
let fold_phi1 = v(xdut.fold_p)[2240]
let ncm_phi1 = v(xdut.ncm)[2240]
let ib_phi1 = v(ib)[2240]
print sat_tail_phi1_mv sat_in_p_phi1_mv sat_in_n_phi1_mv sat_sink_p_phi1_mv sat_sink_n_phi1_mv sat_casn_p_phi1_mv sat_casn_n_phi1_mv sat_casp_p_phi1_mv sat_casp_n_phi1_mv sat_source_p_phi1_mv
print sat_source_n_phi1_mv sat_bias_phi1_mv sat_bias_n_source_phi1_mv sat_bias_n_phi1_mv sat_bias_cm_sink_phi1_mv sat_bias_cm_phi1_mv sat_bias_nc_source_phi1_mv sat_bias_nc_phi1_mv sat_bias_pc_sink_phi1_mv sat_bias_pc_phi1_mv
print out_cm_phi1 in_cm_phi1 fold_phi1 ncm_phi1 ib_phi1

let sat_tail_phi2_mv = 1000 * (abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[vds][2490]) - abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[vdsat][2490]))
let sat_in_p_phi2_mv = 1000 * (abs(@m.xdut.xin_p.msky130_fd_pr__pfet_01v8[vds][2490]) - abs(@m.xdut.xin_p.msky130_fd_pr__pfet_01v8[vdsat][2490]))
let sat_in_n_phi2_mv = 1000 * (abs(@m.xdut.xin_n.msky130_fd_pr__pfet_01v8[vds][2490]) - abs(@m.xdut.xin_n.msky130_fd_pr__pfet_01v8[vdsat][2490]))
let sat_sink_p_phi2_mv = 1000 * (abs(@m.xdut.xsink_p.msky130_fd_pr__nfet_01v8[vds][2490]) - abs(@m.xdut.xsink_p.msky130_fd_pr__nfet_01v8[vdsat][2490]))
let sat_sink_n_phi2_mv = 1000 * (abs(@m.xdut.xsink_n.msky130_fd_pr__nfet_01v8[vds][2490]) - abs(@m.xdut.xsink_n.msky130_fd_pr__nfet_01v8[vdsat][2490]))
let sat_casn_p_phi2_mv = 1000 * (abs(@m.xdut.xcasn_p.msky130_fd_pr__nfet_01v8[vds][2490]) - abs(@m.xdut.xcasn_p.msky130_fd_pr__nfet_01v8[vdsat][2490]))
let sat_casn_n_phi2_mv = 1000 * (abs(@m.xdut.xcasn_n.msky130_fd_pr__nfet_01v8[vds][2490]) - abs(@m.xdut.xcasn_n.msky130_fd_pr__nfet_01v8[vdsat][2490]))
let sat_casp_p_phi2_mv = 1000 * (abs(@m.xdut.xcasp_p.msky130_fd_pr__pfet_01v8[vds][2490]) - abs(@m.xdut.xcasp_p.msky130_fd_pr__pfet_01v8[vdsat][2490]))
let sat_casp_n_phi2_mv = 1000 * (abs(@m.xdut.xcasp_n.msky130_fd_pr__pfet_01v8[vds][2490]) - abs(@m.xdut.xcasp_n.msky130_fd_pr__pfet_01v8[vdsat][2490]))
let sat_source_p_phi2_mv = 1000 * (abs(@m.xdut.xsource_p.msky130_fd_pr__pfet_01v8[vds][2490]) - abs(@m.xdut.xsource_p.msky130_fd_pr__pfet_01v8[vdsat][2490]))
let sat_source_n_phi2_mv = 1000 * (abs(@m.xdut.xsource_n.msky130_fd_pr__pfet_01v8[vds][2490]) - abs(@m.xdut.xsource_n.msky130_fd_pr__pfet_01v8[vdsat][2490]))
let sat_bias_phi2_mv = 1000 * (abs(@m.xdut.xbias.msky130_fd_pr__pfet_01v8[vds][2490]) - abs(@m.xdut.xbias.msky130_fd_pr__pfet_01v8[vdsat][2490]))
let sat_bias_n_source_phi2_mv = 1000 * (abs(@m.xdut.xbias_n_source.msky130_fd_pr__pfet_01v8[vds][2490]) - abs(@m.xdut.xbias_n_source.msky130_fd_pr__pfet_01v8[vdsat][2490]))
let sat_bias_n_phi2_mv = 1000 * (abs(@m.xdut.xbias_n.msky130_fd_pr__nfet_01v8[vds][2490]) - abs(@m.xdut.xbias_n.msky130_fd_pr__nfet_01v8[vdsat][2490]))
let sat_bias_cm_sink_phi2_mv = 1000 * (abs(@m.xdut.xbias_cm_sink.msky130_fd_pr__nfet_01v8[vds][2490]) - abs(@m.xdut.xbias_cm_sink.msky130_fd_pr__nfet_01v8[vdsat][2490]))
let sat_bias_cm_phi2_mv = 1000 * (abs(@m.xdut.xbias_cm.msky130_fd_pr__pfet_01v8[vds][2490]) - abs(@m.xdut.xbias_cm.msky130_fd_pr__pfet_01v8[vdsat][2490]))
let sat_bias_nc_source_phi2_mv = 1000 * (abs(@m.xdut.xbias_nc_source.msky130_fd_pr__pfet_01v8[vds][2490]) - abs(@m.xdut.xbias_nc_source.msky130_fd_pr__pfet_01v8[vdsat][2490]))
let sat_bias_nc_phi2_mv = 1000 * (abs(@m.xdut.xbias_nc.msky130_fd_pr__nfet_01v8[vds][2490]) - abs(@m.xdut.xbias_nc.msky130_fd_pr__nfet_01v8[vdsat][2490]))
let sat_bias_pc_sink_phi2_mv = 1000 * (abs(@m.xdut.xbias_pc_sink.msky130_fd_pr__nfet_01v8[vds][2490]) - abs(@m.xdut.xbias_pc_sink.msky130_fd_pr__nfet_01v8[vdsat][2490]))
let sat_bias_pc_phi2_mv = 1000 * (abs(@m.xdut.xbias_pc.msky130_fd_pr__pfet_01v8[vds][2490]) - abs(@m.xdut.xbias_pc.msky130_fd_pr__pfet_01v8[vdsat][2490]))
let out_cm_phi2 = out_cm[2490]
let in_cm_phi2 = in_cm[2490]
let fold_phi2 = v(xdut.fold_p)[2490]
let ncm_phi2 = v(xdut.ncm)[2490]
let ib_phi2 = v(ib)[2490]
print sat_tail_phi2_mv sat_in_p_phi2_mv sat_in_n_phi2_mv sat_sink_p_phi2_mv sat_sink_n_phi2_mv sat_casn_p_phi2_mv sat_casn_n_phi2_mv sat_casp_p_phi2_mv sat_casp_n_phi2_mv sat_source_p_phi2_mv
print sat_source_n_phi2_mv sat_bias_phi2_mv sat_bias_n_source_phi2_mv sat_bias_n_phi2_mv sat_bias_cm_sink_phi2_mv sat_bias_cm_phi2_mv sat_bias_nc_source_phi2_mv sat_bias_nc_phi2_mv sat_bias_pc_sink_phi2_mv sat_bias_pc_phi2_mv
print out_cm_phi2 in_cm_phi2 fold_phi2 ncm_phi2 ib_phi2
.endc

.end
