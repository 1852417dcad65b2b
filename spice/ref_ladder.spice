.subckt ref_ladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 vss

* twelve equal segments of 66.7 mV, about 1.3 k each (50 uA from the references)
xr1 vrefn t1 vss sky130_fd_pr__res_high_po w=1 l=2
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
