.subckt bootstrap_switch in out phib vdda vss

* xm4, xm5 and xms sit in one isolated p-well tied to bottom, and xm9 in a second one tied to discharge
* layout must draw both p-wells inside a deep n-well held at vdda, with an nwell ring and strip between them
* the gate rises to in + vdda, up to 3.6 V over vss at 1.7 V in, and a well at vss would see all of it

* boot capacitor, about ten times the gate load it lifts
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

* phi1db undershoots by 60 mV at ff_hot when a 1.2 V plate swing couples into it, which puts xi1p past 1.95 V
* 12 kohm and 20 fF, about 0.3 ns, take that off
xrf phib phif vss sky130_fd_pr__res_high_po w=0.35 l=11
xcf phif vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* precharge to vdda while phib is high
* late and hold follow phib through one slow stage, so the bottom plate and the gate stay grounded until lift falls
xi1n late phif vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p late phif vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcl late vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xi2n hold late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2p hold late vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm1 bottom hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 top gate vdda top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lift the gate to in + vdda while phib is low
xm3 gate lift top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 bottom gate in bottom sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 lift gate bottom bottom sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* start the lift from the bottom plate, so that nothing holds lift below in while the gate is boosted
* xm6 turns xm3 off from vdda, never from the boosted plate, so lift stays within vdda of every node
* both take the slow late edge, which keeps lift from kicking outside the rails
xm6 lift late vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm8 lift late bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release the gate while phib is high
* xm11 holds discharge at vdda while the gate is boosted, so xm9 carries at most in across it
* at release xm10 is weak and xcd slow, so discharge stays high until the gate has come down with the top plate
* xm10 takes hold rather than phib, so the gate is never left floating while lift falls
xm9 gate vdda discharge discharge sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 discharge hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm11 discharge hold vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd discharge vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* main switch
* 8 um gives about 120 ohm with its well on the bottom plate, so 1.5 pF tracks to 0.1% well inside phi1
xms in gate out bottom sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* p-well to deep n-well junctions, from estimated well outlines
* the kit's parameters without its series resistance of about 1e-11 ohm, under which no ngspice transient starts
.model pw_dnw d level=1 cj={sw_pw_dnw_cj} mj=0.33982 vj=0.58758 cjsw={3.743e-10*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ js=1.4693e-5 jsw=7.41e-12 n=1.0791 bv=16.38 ibv=0.00106 eg=1.17 xti=3 tlevc=1 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675 tnom=30
dpw bottom vdda pw_dnw area=60e-12 pj=32e-6
dpd discharge vdda pw_dnw area=12e-12 pj=14e-6

cw1 gate vss 5f
cw2 out vss 10f
.ends bootstrap_switch
