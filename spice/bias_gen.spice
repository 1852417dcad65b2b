.subckt bias_gen ibias vcm ib_int1 ib_int2 ib_res vcmi vcmo_int vcmo_res pd vdda vss

* reference diode, 10 uA from the bench
* l = 2 um keeps the mirrors accurate at the 0.3 V that an OTA bias pin can reach
xmn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* one 10 uA sink for each OTA
xmn1 ib_int1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 ib_int2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn3 ib_res ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode references as 7/9, 6/9 and 3/9 of vcm
* a ratio of the bench reference holds 0.7, 0.6 and 0.3 V at every corner, where a current into poly would follow the sheet resistance
xr1 vcm vcm_a vss sky130_fd_pr__res_high_po w=1 l=5.2
xr2 vcm_a vcmo_res vss sky130_fd_pr__res_high_po w=1 l=5.2
xr3 vcmo_res vcmo_int vss sky130_fd_pr__res_high_po w=1 l=5.2
xr4 vcmo_int vcm_b vss sky130_fd_pr__res_high_po w=1 l=5.2
xr5 vcm_b vcm_c vss sky130_fd_pr__res_high_po w=1 l=5.2
xr6 vcm_c vcmi vss sky130_fd_pr__res_high_po w=1 l=5.2
xr7 vcmi vcm_d vss sky130_fd_pr__res_high_po w=1 l=5.2
xr8 vcm_d vcm_e vss sky130_fd_pr__res_high_po w=1 l=5.2
xr9 vcm_e vcm_f vss sky130_fd_pr__res_high_po w=1 l=5.2
* opens the string in power-down, so every tap rests at vcm
* about 20 ohm at tt lifts vcmi by 0.6 mV (operating point of bias_gen alone)
xsw vcm_f pdb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* power-down
* the bench's ibias goes off with pd, and the diode's gate is held at vss so that every sink is off
* the ota bias pins go to vdda, which turns off every pfet mirror and tail
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff ibias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff1 ib_int1 pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff2 ib_int2 pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff3 ib_res pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* decoupling against the switched-capacitor kicks, 2 pF each
xc1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc2 vcmo_int vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc3 vcmo_res vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

cw1 vcmi vss 20f
cw2 vcmo_int vss 20f
cw3 vcmo_res vss 20f
.ends bias_gen
