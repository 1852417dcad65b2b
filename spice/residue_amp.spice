.subckt residue_amp up un x1p x1n x2p x2n dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5
+ dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dnb0 dnb1 dnb2 dnb3 dnb4 dnb5
+ cal_hi cal_hi_b cal_lo cal_lo_b d0_hi_b d0_lo d1_hi_b d1_lo phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ phi1du phi1dub phi1dh phi1dhb
+ vrefp vrefn vcm vcmi vcmo_res ib resp resn vdda vss

* bias from the 10 uA sunk out of ib
* mirrors share one finger width with their diodes to keep the ratios
xbias ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_n_source vbn ib vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbias_n vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* trimmed so that the output common mode lands on vcmo_res
xbias_cm_sink vbcm vbn vss vss sky130_fd_pr__nfet_01v8 w=1.335 l=0.5 ad=0.387 as=0.387 pd=3.25 ps=3.25
xbias_cm vbcm vbcm vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_nc_source vbnc ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long diode, so the cascode gate sits about 0.3 V above the cascode's own vgs
xbias_nc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.95 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_pc_sink vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_pc vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* folded cascode
* 980 uA of tail, so that the residue that the dac step forms 2 to 5 ns into phi2 settles to 0.5% by 22 ns
* at ss_hot. Every branch scales with the tail, which keeps the bias chain's voltages.
xtail tail ib vdda vdda sky130_fd_pr__pfet_01v8 w=196 l=0.5 nf=98 ad=28.42 as=29 pd=224.4 ps=229
* pair in its own well, tied to the tail, to keep the tail out of triode at ss_cold
xin_p fold_p gp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xin_n fold_n gn tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
* 4 um fingers, as on the vbn diode, keep the sinks clear of triode under mismatch at ff_hot
xsink_p fold_p vbn vss vss sky130_fd_pr__nfet_01v8 w=184 l=0.5 nf=46 ad=26.68 as=27.84 pd=197.3 ps=205.9
xsink_n fold_n vbn vss vss sky130_fd_pr__nfet_01v8 w=184 l=0.5 nf=46 ad=26.68 as=27.84 pd=197.3 ps=205.9
xcasn_p resp vbnc fold_p vss sky130_fd_pr__nfet_01v8 w=70 l=0.25 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xcasn_n resn vbnc fold_n vss sky130_fd_pr__nfet_01v8 w=70 l=0.25 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
* cascode wells on their sources, which lifts vbpc clear of its sink at ss
xcasp_p resp vbpc top_p top_p sky130_fd_pr__pfet_01v8 w=108 l=0.5 nf=18 ad=15.66 as=17.4 pd=113.2 ps=125.8
xcasp_n resn vbpc top_n top_n sky130_fd_pr__pfet_01v8 w=108 l=0.5 nf=18 ad=15.66 as=17.4 pd=113.2 ps=125.8
xsource_p top_p ncm vdda vdda sky130_fd_pr__pfet_01v8 w=136 l=0.5 nf=68 ad=19.72 as=20.3 pd=155.7 ps=160.3
xsource_n top_n ncm vdda vdda sky130_fd_pr__pfet_01v8 w=136 l=0.5 nf=68 ad=19.72 as=20.3 pd=155.7 ps=160.3

* common-mode feedback, two capacitor sets taking turns
* 70 fF units, scaled with the source gates that they drive so that each phase moves ncm as far
* drive switches run on the early phases and sense switches on the delayed ones, so the ac
* testbench can open the loop at the drive switch with the sense side still loading the output
xcm_a_p cm_a_out_p cm_a sky130_fd_pr__cap_mim_m3_1 w=5.71 l=5.71
xcm_a_n cm_a_out_n cm_a sky130_fd_pr__cap_mim_m3_1 w=5.71 l=5.71
xcm_a_sense_p_n cm_a_out_p phi1d resp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_a_sense_p_p cm_a_out_p phi1db resp vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_a_sense_n_n cm_a_out_n phi1d resn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_a_sense_n_p cm_a_out_n phi1db resn vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_a_drive_n cm_a phi1 ncm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_a_drive_p cm_a phi1b ncm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_a_ref_p_n cm_a_out_p phi2d vcmo_res vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_a_ref_p_p cm_a_out_p phi2db vcmo_res vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_a_ref_n_n cm_a_out_n phi2d vcmo_res vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_a_ref_n_p cm_a_out_n phi2db vcmo_res vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_a_bias_n cm_a phi2 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_a_bias_p cm_a phi2b vbcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_b_p cm_b_out_p cm_b sky130_fd_pr__cap_mim_m3_1 w=5.71 l=5.71
xcm_b_n cm_b_out_n cm_b sky130_fd_pr__cap_mim_m3_1 w=5.71 l=5.71
xcm_b_sense_p_n cm_b_out_p phi2d resp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_b_sense_p_p cm_b_out_p phi2db resp vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_b_sense_n_n cm_b_out_n phi2d resn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_b_sense_n_p cm_b_out_n phi2db resn vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_b_drive_n cm_b phi2 ncm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_b_drive_p cm_b phi2b ncm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_b_ref_p_n cm_b_out_p phi1d vcmo_res vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_b_ref_p_p cm_b_out_p phi1db vcmo_res vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_b_ref_n_n cm_b_out_n phi1d vcmo_res vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_b_ref_n_p cm_b_out_n phi1db vcmo_res vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_b_bias_n cm_b phi1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_b_bias_p cm_b phi1b vbcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* summing nodes and output reset
xreset_sum_p sump phi1 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_sum_n sumn phi1 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_gate_p gp phi1 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_gate_n gn phi1 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the join switch is where the ac testbench opens the differential loop
xjoin_p sump phi2 gp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xjoin_n sumn phi2 gn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshort_n resp phi1 resn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshort_p resp phi1b resn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback capacitors, three units a side
xcf_p0 sump resp sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcf_p1 sump resp sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcf_p2 sump resp sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcf_n0 sumn resn sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcf_n1 sumn resn sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcf_n2 sumn resn sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62

* x1 and x2 capacitors
xcx1_p0 sump bx1_p sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_p1 sump bx1_p sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_p2 sump bx1_p sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_p3 sump bx1_p sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_p4 sump bx1_p sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_p5 sump bx1_p sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_p6 sump bx1_p sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_p7 sump bx1_p sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_p8 sump bx1_p sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_p9 sump bx1_p sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_p10 sump bx1_p sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_p11 sump bx1_p sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_n0 sumn bx1_n sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_n1 sumn bx1_n sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_n2 sumn bx1_n sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_n3 sumn bx1_n sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_n4 sumn bx1_n sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_n5 sumn bx1_n sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_n6 sumn bx1_n sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_n7 sumn bx1_n sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_n8 sumn bx1_n sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_n9 sumn bx1_n sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_n10 sumn bx1_n sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx1_n11 sumn bx1_n sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xsample_x1_p bx1_p phi1d x1p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsample_x1_n bx1_n phi1d x1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshort_x1 bx1_p phi2d bx1_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcx2_p0 sump bx2_p sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx2_p1 sump bx2_p sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx2_p2 sump bx2_p sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx2_p3 sump bx2_p sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx2_p4 sump bx2_p sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx2_p5 sump bx2_p sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx2_n0 sumn bx2_n sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx2_n1 sumn bx2_n sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx2_n2 sumn bx2_n sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx2_n3 sumn bx2_n sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx2_n4 sumn bx2_n sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcx2_n5 sumn bx2_n sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xsample_x2_p bx2_p phi1d x2p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample_x2_n bx2_n phi1d x2n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshort_x2 bx2_p phi2d bx2_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dac units
* u is sampled on phi1du and held at vcm on phi1dh while the calibration runs
xcu_p0 sump bu_p0 sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcu_n0 sumn bu_n0 sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xsample_u_p0_n bu_p0 phi1du up vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_u_p0_p bu_p0 phi1dub up vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_u_p0_n bu_p0 phi1dh vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_u_p0_p bu_p0 phi1dhb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsample_u_n0_n bu_n0 phi1du un vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_u_n0_p bu_n0 phi1dub un vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_u_n0_n bu_n0 phi1dh vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_u_n0_p bu_n0 phi1dhb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac_hi_p0 bu_p0 dpb0 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_lo_p0 bu_p0 dn0 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_hi_n0 bu_n0 dnb0 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_lo_n0 bu_n0 dp0 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcu_p1 sump bu_p1 sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcu_n1 sumn bu_n1 sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xsample_u_p1_n bu_p1 phi1du up vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_u_p1_p bu_p1 phi1dub up vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_u_p1_n bu_p1 phi1dh vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_u_p1_p bu_p1 phi1dhb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsample_u_n1_n bu_n1 phi1du un vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_u_n1_p bu_n1 phi1dub un vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_u_n1_n bu_n1 phi1dh vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_u_n1_p bu_n1 phi1dhb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac_hi_p1 bu_p1 dpb1 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_lo_p1 bu_p1 dn1 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_hi_n1 bu_n1 dnb1 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_lo_n1 bu_n1 dp1 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcu_p2 sump bu_p2 sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcu_n2 sumn bu_n2 sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xsample_u_p2_n bu_p2 phi1du up vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_u_p2_p bu_p2 phi1dub up vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_u_p2_n bu_p2 phi1dh vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_u_p2_p bu_p2 phi1dhb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsample_u_n2_n bu_n2 phi1du un vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_u_n2_p bu_n2 phi1dub un vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_u_n2_n bu_n2 phi1dh vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_u_n2_p bu_n2 phi1dhb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac_hi_p2 bu_p2 dpb2 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_lo_p2 bu_p2 dn2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_hi_n2 bu_n2 dnb2 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_lo_n2 bu_n2 dp2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcu_p3 sump bu_p3 sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcu_n3 sumn bu_n3 sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xsample_u_p3_n bu_p3 phi1du up vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_u_p3_p bu_p3 phi1dub up vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_u_p3_n bu_p3 phi1dh vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_u_p3_p bu_p3 phi1dhb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsample_u_n3_n bu_n3 phi1du un vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_u_n3_p bu_n3 phi1dub un vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_u_n3_n bu_n3 phi1dh vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_u_n3_p bu_n3 phi1dhb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac_hi_p3 bu_p3 dpb3 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_lo_p3 bu_p3 dn3 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_hi_n3 bu_n3 dnb3 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_lo_n3 bu_n3 dp3 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcu_p4 sump bu_p4 sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcu_n4 sumn bu_n4 sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xsample_u_p4_n bu_p4 phi1du up vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_u_p4_p bu_p4 phi1dub up vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_u_p4_n bu_p4 phi1dh vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_u_p4_p bu_p4 phi1dhb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsample_u_n4_n bu_n4 phi1du un vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_u_n4_p bu_n4 phi1dub un vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_u_n4_n bu_n4 phi1dh vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_u_n4_p bu_n4 phi1dhb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac_hi_p4 bu_p4 dpb4 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_lo_p4 bu_p4 dn4 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_hi_n4 bu_n4 dnb4 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_lo_n4 bu_n4 dp4 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcu_p5 sump bu_p5 sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xcu_n5 sumn bu_n5 sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xsample_u_p5_n bu_p5 phi1du up vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_u_p5_p bu_p5 phi1dub up vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_u_p5_n bu_p5 phi1dh vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_u_p5_p bu_p5 phi1dhb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsample_u_n5_n bu_n5 phi1du un vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_u_n5_p bu_n5 phi1dub un vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_u_n5_n bu_n5 phi1dh vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_u_n5_p bu_n5 phi1dhb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac_hi_p5 bu_p5 dpb5 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_lo_p5 bu_p5 dn5 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_hi_n5 bu_n5 dnb5 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_lo_n5 bu_n5 dp5 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* calibration unit
xccal_p sump bcal_p sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xccal_n sumn bcal_n sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62
xsample_cal_p_n bcal_p phi1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsample_cal_p_p bcal_p phi1db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsample_cal_n_n bcal_n phi1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsample_cal_n_p bcal_n phi1db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcal_hi_p bcal_p cal_hi_b vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcal_lo_p bcal_p cal_lo vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcal_hi_n bcal_n cal_lo_b vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcal_lo_n bcal_n cal_hi vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dither units, n plates held at vcm
* 2 um is the smallest mim side, so the eighth unit is 9.2 fF instead of 8.3 fF
xcd0_p sump bd0_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd0_n sumn vcm sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsample_d0_n bd0_p phi1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsample_d0_p bd0_p phi1db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd0_hi bd0_p d0_hi_b vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0_lo bd0_p d0_lo vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcd1_p sump bd1_p sky130_fd_pr__cap_mim_m3_1 w=2.735 l=2.735
xcd1_n sumn vcm sky130_fd_pr__cap_mim_m3_1 w=2.735 l=2.735
xsample_d1_n bd1_p phi1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsample_d1_p bd1_p phi1db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd1_hi bd1_p d1_hi_b vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1_lo bd1_p d1_lo vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends residue_amp
