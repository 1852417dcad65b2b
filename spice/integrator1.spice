.subckt integrator1 up un dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vrefp vrefn vcmi vcmo_int ib rst pd x1p x1n vdda vss

* input sampling, bootstrapped
xbp up bp phi1db vdda vss bootstrap_switch
xbn un bn phi1db vdda vss bootstrap_switch

* six 250 fF dac units per side make up cs1
xu0 bp bn sp sn dp0 dn0 phi1d phi1db vrefp vrefn vdda vss integrator1_unit
xu1 bp bn sp sn dp1 dn1 phi1d phi1db vrefp vrefn vdda vss integrator1_unit
xu2 bp bn sp sn dp2 dn2 phi1d phi1db vrefp vrefn vdda vss integrator1_unit
xu3 bp bn sp sn dp3 dn3 phi1d phi1db vrefp vrefn vdda vss integrator1_unit
xu4 bp bn sp sn dp4 dn4 phi1d phi1db vrefp vrefn vdda vss integrator1_unit
xu5 bp bn sp sn dp5 dn5 phi1d phi1db vrefp vrefn vdda vss integrator1_unit

* top plates to vcmi in phi1 and to the summing nodes in phi2
xm1 sp phi1 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 sn phi1 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 sp phi2 gp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 sn phi2 gn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ci1, 1.5 pF per side as two 0.75 pF plates
xci1 gp x1p sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xci2 gp x1p sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xci3 gn x1n sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xci4 gn x1n sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2

* ci1 closes from gp to outn, so x1p = outn
xota gp gn x1n x1p phi1 phi2 vcmo_int ib pd vrefn vdda vss ota_int1

* overload reset, held through whole phases by the phase latch
* the summing nodes go to vcmi and the outputs are shorted, so ci1 keeps only its common-mode charge
* and the summing nodes come out of reset at their working level
xmr1 gp rst vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2 gn rst vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the outputs' common mode is lost at the rails, up to 1.0 V at ss_cold, so the short is a gate with an lvt pfet
xmr3 x1p rst x1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr4 x1p rstb x1n vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr5 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr6 rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

cw1 sp vss 30f
cw2 sn vss 30f
cw3 gp vss 10f
cw4 gn vss 10f
cw5 x1p vss 40f
cw6 x1n vss 40f
cw7 bp vss 30f
cw8 bn vss 30f
.ends integrator1

.subckt integrator1_unit bp bn sp sn dp dn phi1d phi1db vrefp vrefn vdda vss

* 250 fF plates
xcp platep sp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn platen sn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* joined to the sampled input in phi1 only
* bottom-plate sampling leaves these gates out of the sampled charge, so lvt gates suffice over 0.5 to 1.3 V
xmsp1 bp phi1d platep vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp2 bp phi1db platep vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsn1 bn phi1d platen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn2 bn phi1db platen vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference switches, each on its own decision
* dp and dn are low until the comparator decides in phi2 and low again after phi2d, so no held code reaches the plates
xinvp dp dpb vdda vss integrator1_inv
xinvn dn dnb vdda vss integrator1_inv
xmrp1 platep dpb vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrp2 platep dn vrefn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmrn1 platen dnb vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrn2 platen dp vrefn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

cw1 platep vss 8f
cw2 platen vss 8f
.ends integrator1_unit

.subckt integrator1_inv a y vdda vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends integrator1_inv
