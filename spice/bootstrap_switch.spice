.subckt bootstrap_switch in out phib vdda vss

* boot capacitor, about ten times the gate load it lifts
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

* precharge to vdda while phib is high
* late and hold follow phib through one slow stage, so the bottom plate and the gate stay grounded until lift falls
xi1n late phib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p late phib vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcl late vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xi2n hold late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2p hold late vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm1 bottom hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 top gate vdda top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lift the gate to in + vdda while phib is low
xm3 gate lift top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 bottom gate in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 lift gate bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* start the lift from the bottom plate, so that nothing holds lift below in while the gate is boosted
* xm6 turns xm3 off from vdda, never from the boosted plate, so lift stays within vdda of every node
* both take the slow late edge, which keeps lift from kicking outside the rails
xm6 lift late vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm8 lift late bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release the gate while phib is high
* xm10 is long and weak against xm9, so discharge stays near vdda less a threshold while the gate comes down
* it takes hold rather than phib, so the gate is never left floating while lift falls
xm9 gate vdda discharge vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 discharge hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* main switch
* 8 um gives about 150 ohm, so 1.5 pF tracks to 0.1% well inside phi1
xms in gate out vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

cw1 gate vss 5f
cw2 out vss 10f
.ends bootstrap_switch
