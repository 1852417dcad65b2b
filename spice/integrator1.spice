.subckt integrator1 up un dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vrefp vrefn vcmi vcmo_int ib rst pd
+ hold dither0 dither1 phi1dub phi1dh phi1dhb vcm x1p x1n vdda vss

* input sampling, bootstrapped, and off while the calibration holds the input
xbp up bp phi1dub vdda vss bootstrap_switch
xbn un bn phi1dub vdda vss bootstrap_switch

* input held at vcm, beside the signal path rather than in it
xhold bp bn phi1dh phi1dhb vcm vdda vss integrator1_hold

* six 250 fF dac units per side make up cs1
xu0 bp bn sp sn dp0 dn0 phi1d phi1db vrefp vrefn vdda vss integrator1_unit
xu1 bp bn sp sn dp1 dn1 phi1d phi1db vrefp vrefn vdda vss integrator1_unit
xu2 bp bn sp sn dp2 dn2 phi1d phi1db vrefp vrefn vdda vss integrator1_unit
xu3 bp bn sp sn dp3 dn3 phi1d phi1db vrefp vrefn vdda vss integrator1_unit
xu4 bp bn sp sn dp4 dn4 phi1d phi1db vrefp vrefn vdda vss integrator1_unit
xu5 bp bn sp sn dp5 dn5 phi1d phi1db vrefp vrefn vdda vss integrator1_unit

* calibration dither of delta1/16 and delta1/8 a step, an eighth and a quarter of a dac unit
xdither phi1db phi2d hold dither0 dither1 sp sn vrefp vrefn vcm vdda vss integrator1_dither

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

.subckt integrator1_dither phi1db phi2d hold dither0 dither1 sp sn vrefp vrefn vcm vdda vss

* plates rest at vcm, and only with hold do they take a reference in phi2
* vcm and the references are never joined, since phi1d and phi2d do not overlap
xnr phi2d hold refb vdda vss integrator1_nand2
xir refb ref vdda vss integrator1_inv
xnv phi1db hold rest vdda vss integrator1_nand2
xiv rest restb vdda vss integrator1_inv

* 3.9 and 5.5 um sides give 27.2 and 53.9 fF against the 215.5 fF of the 11 um unit, with the perimeter
xb0 ref dither0 sp sn vrefp vrefn vcm rest restb vdda vss integrator1_dither_bit side=3.9
xb1 ref dither1 sp sn vrefp vrefn vcm rest restb vdda vss integrator1_dither_bit side=5.5
.ends integrator1_dither

.subckt integrator1_dither_bit ref bit sp sn vrefp vrefn vcm rest restb vdda vss side=3.9
xcp platep sp sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xcn platen sn sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* the dac subtracts what its plates take in phi2, so high takes the p plate to vrefn and adds to u
xib bit bitb vdda vss integrator1_inv
xnu ref bit upb vdda vss integrator1_nand2
xiu upb up vdda vss integrator1_inv
xnd ref bitb downb vdda vss integrator1_nand2
xid downb down vdda vss integrator1_inv
xpp platep downb vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpn platep up vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnp platen upb vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnn platen down vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vcm in phi1, and in both phases without hold
xvp1 platep rest vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvp2 platep restb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xvn1 platen rest vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvn2 platen restb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

cw1 platep vss 4f
cw2 platen vss 4f
.ends integrator1_dither_bit

.subckt integrator1_nand2 a b y vdda vss
xmna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends integrator1_nand2

.subckt integrator1_hold bp bn phi1dh phi1dhb vcm vdda vss
* about 400 ohm against the 1.5 pF of six plates, so the held plates settle well inside phi1
xhp1 bp phi1dh vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhp2 bp phi1dhb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhn1 bn phi1dh vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhn2 bn phi1dhb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends integrator1_hold
