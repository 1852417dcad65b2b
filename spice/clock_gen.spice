.subckt clock_gen clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe1 strobe2 pd vddd vss

* input buffer
* pd holds clkb low, so phi1 stays high and phi2 low through power-down
xin1 pd clk clkb vddd vss clock_gen_nor2
xin2 clkb clkt vddd vss clock_gen_inv wn=0.84 wp=1.68 l=0.15
xpd pd pdb vddd vss clock_gen_inv wn=0.42 wp=0.84 l=0.15

* phi1 branch, held off until phi2d has fallen
xnor1 clkb back2 set1 vddd vss clock_gen_nor2
xp1a set1 phi1b vddd vss clock_gen_inv wn=2 wp=4 l=0.15
xp1b phi1b phi1 vddd vss clock_gen_inv wn=4 wp=8 l=0.15
xp1c phi1 phi1db vddd vss clock_gen_inv wn=2 wp=4 l=0.15
xp1d phi1db phi1d vddd vss clock_gen_inv wn=4 wp=8 l=0.15

* phi2 branch, held off until phi1d has fallen
xnor2 clkt back1 set2 vddd vss clock_gen_nor2
xp2a set2 phi2b vddd vss clock_gen_inv wn=2 wp=4 l=0.15
xp2b phi2b phi2 vddd vss clock_gen_inv wn=4 wp=8 l=0.15
xp2c phi2 phi2db vddd vss clock_gen_inv wn=2 wp=4 l=0.15
xp2d phi2db phi2d vddd vss clock_gen_inv wn=4 wp=8 l=0.15

* non-overlap delays
* the gap between the 10% points is 0.47 ns at ff_cold and 0.82 ns at ss_hot, at 50% it stays under 1.31 ns
xd1a phi1d d1m vddd vss clock_gen_inv wn=0.42 wp=0.84 l=0.5
xd1b d1m back1 vddd vss clock_gen_inv wn=0.42 wp=0.84 l=0.5
xd2a phi2d d2m vddd vss clock_gen_inv wn=0.42 wp=0.84 l=0.6
xd2b d2m back2 vddd vss clock_gen_inv wn=0.42 wp=0.84 l=0.6

* strobes rise late and fall with phi2d and phi1d
* strobe1 rises 1.1 ns after phi2 at tt, 0.84 ns at ff_cold and 1.51 ns at ss_hot
xs1a phi2d s1m vddd vss clock_gen_inv wn=0.42 wp=0.84 l=0.6
xs1b s1m s1late vddd vss clock_gen_inv wn=0.42 wp=0.84 l=0.6
xs1c phi2d s1late s1n vddd vss clock_gen_nand2
xs1d s1n strobe1 vddd vss clock_gen_inv wn=2 wp=4 l=0.15
* strobe2 waits on long inverters, so it tracks the mos tap switches it waits for
* it rises 2.8 ns into phi1 at tt, 2.1 ns at ff_cold and 3.9 ns at ss_hot
xs2a phi1d s2m vddd vss clock_gen_inv wn=0.42 wp=0.84 l=1
xs2b s2m s2n vddd vss clock_gen_inv wn=0.42 wp=0.84 l=1
xs2c s2n s2o vddd vss clock_gen_inv wn=0.42 wp=0.84 l=1
xs2d s2o s2late vddd vss clock_gen_inv wn=0.42 wp=0.84 l=1
* pdb holds it low in power-down, where phi1d stays high
xs2e phi1d s2late pdb s2p vddd vss clock_gen_nand3
xs2f s2p strobe2 vddd vss clock_gen_inv wn=2 wp=4 l=0.15

* phase wiring
cw1 phi1 vss 60f
cw2 phi1d vss 60f
cw3 phi2 vss 60f
cw4 phi2d vss 60f
cw5 phi1b vss 30f
cw6 phi1db vss 30f
cw7 phi2b vss 30f
cw8 phi2db vss 30f
cw9 strobe1 vss 20f
cw10 strobe2 vss 20f
.ends clock_gen

.subckt clock_gen_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clock_gen_inv

.subckt clock_gen_nor2 a b y vdd vss
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* series pair at twice the width, a on the supply side
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xmpb y b mid vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
.ends clock_gen_nor2

.subckt clock_gen_nand2 a b y vdd vss
xmna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends clock_gen_nand2

.subckt clock_gen_nand3 a b c y vdd vss
* three in series at 1.5 times the width
xmna y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends clock_gen_nand3
