.subckt ref_ladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 pd vdda vss

* twelve equal segments of 66.7 mV, about 1.3 k each (50 uA from the references)
xr1 bottom t1 vss sky130_fd_pr__res_high_po w=1 l=2
xr2 t1 t2 vss sky130_fd_pr__res_high_po w=1 l=2
xr3 t2 t3 vss sky130_fd_pr__res_high_po w=1 l=2
xr4 t3 t4 vss sky130_fd_pr__res_high_po w=1 l=2
xr5 t4 t5 vss sky130_fd_pr__res_high_po w=1 l=2
xr6 t5 t6 vss sky130_fd_pr__res_high_po w=1 l=2
xr7 t6 t7 vss sky130_fd_pr__res_high_po w=1 l=2
xr8 t7 t8 vss sky130_fd_pr__res_high_po w=1 l=2
xr9 t8 t9 vss sky130_fd_pr__res_high_po w=1 l=2
xr10 t9 t10 vss sky130_fd_pr__res_high_po w=1 l=2
xr11 t10 t11 vss sky130_fd_pr__res_high_po w=1 l=2
xr12 t11 vrefp vss sky130_fd_pr__res_high_po w=1 l=2

* opened at vrefn in power-down, so every tap rests at vrefp
* about 16 ohm at tt narrows the span by 0.10% (operating point of the ladder alone), 0.7 mV on a 0.667 V threshold
* its gate goes 0.5 V below its source when off, so the width costs no leakage
xsw bottom pdb vrefn vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* tap decoupling, 1 pF each
* the flash's reference plates draw their charge from the taps as phi2 starts, and the taps have the rest of phi2 to recover
xc1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc3 t3 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc4 t4 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc5 t5 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc6 t6 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc7 t7 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc8 t8 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc9 t9 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc10 t10 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc11 t11 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends ref_ladder
