.subckt integrator2 x1p x1n phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vcmi vcmo_int ib rst pd vrefn x2p x2n vdda vss

* cs2, 0.25 pF per side
xcsp platep sp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn platen sn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* sample x1 in phi1
xm1 x1p phi1d platep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 x1n phi1d platen vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* both plates to a driven vcmo_int in phi2
* a plain short p to n would leave the summing-node common mode with nothing to restore it
xm3 platep phi2d vcmo_int vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 platen phi2d vcmo_int vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* top plates
xm5 sp phi1 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 sn phi1 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 sp phi2 gp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 sn phi2 gn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ci2, 0.25 pF per side
xci1 gp x2p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xci2 gn x2n sky130_fd_pr__cap_mim_m3_1 w=11 l=11

xota gp gn x2n x2p phi1 phi2 vcmo_int ib pd vrefn vdda vss ota_int2

* overload reset, as in integrator1
xmr1 gp rst vcmi vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmr2 gn rst vcmi vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmr3 x2p rst x2n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr4 x2p rstb x2n vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr5 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr6 rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

cw1 sp vss 10f
cw2 sn vss 10f
cw3 gp vss 8f
cw4 gn vss 8f
cw5 x2p vss 30f
cw6 x2n vss 30f
cw7 platep vss 8f
cw8 platen vss 8f
.ends integrator2
