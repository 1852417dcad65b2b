.subckt flash resp resn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 vcmo_res cal_en cal_up phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe2 d2p0 d2p1 d2p2 d2p3 d2p4 d2p5 d2p6 d2n0 d2n1 d2n2 d2n3 d2n4 d2n5 d2n6 pd vdda vddd vss

* window control
* the taps are taken in the phi2 that forms the residue, while cal_sync holds that residue's cal_en and cal_up
* c = +1 moves the residue down two taps, so the window follows it down
xgm phi2d cal_en_b gmidb vdda vss flash_nand2
xgu phi2d cal_en cal_up_b gupb vdda vss flash_nand3
xgd phi2d cal_en cal_up gdnb vdda vss flash_nand3
xie cal_en cal_en_b vdda vss flash_inv
xiup cal_up cal_up_b vdda vss flash_inv
xim gmidb gmid vdda vss flash_inv
xiu gupb gup vdda vss flash_inv
xid gdnb gdn vdda vss flash_inv

* plate join on a local copy of phi1, which leaves clock_gen's phi1b unloaded
* it opens 0.7 ns before phi2d rises at ss_hot
xij1 phi1 joinb vdda vss flash_inv wn=2 wp=4
xij2 joinb join vdda vss flash_inv

* thresholds 0, +/-0.133, +/-0.267, +/-0.400 V, each with the taps two steps up and down
* top plates reset to t6, so the comparator inputs sit at 0.9 V whatever the residue common mode
xs0 resp resn t3 t9 t5 t7 t1 t11 t6 join joinb phi2 phi2b phi2d phi2db gmid gmidb gup gupb gdn gdnb strobe2 d2p0 d2n0 pd vdda vddd vss flash_slice
xs1 resp resn t4 t8 t6 t6 t2 t10 t6 join joinb phi2 phi2b phi2d phi2db gmid gmidb gup gupb gdn gdnb strobe2 d2p1 d2n1 pd vdda vddd vss flash_slice
xs2 resp resn t5 t7 t7 t5 t3 t9 t6 join joinb phi2 phi2b phi2d phi2db gmid gmidb gup gupb gdn gdnb strobe2 d2p2 d2n2 pd vdda vddd vss flash_slice
xs3 resp resn t6 t6 t8 t4 t4 t8 t6 join joinb phi2 phi2b phi2d phi2db gmid gmidb gup gupb gdn gdnb strobe2 d2p3 d2n3 pd vdda vddd vss flash_slice
xs4 resp resn t7 t5 t9 t3 t5 t7 t6 join joinb phi2 phi2b phi2d phi2db gmid gmidb gup gupb gdn gdnb strobe2 d2p4 d2n4 pd vdda vddd vss flash_slice
xs5 resp resn t8 t4 t10 t2 t6 t6 t6 join joinb phi2 phi2b phi2d phi2db gmid gmidb gup gupb gdn gdnb strobe2 d2p5 d2n5 pd vdda vddd vss flash_slice
xs6 resp resn t9 t3 t11 t1 t7 t5 t6 join joinb phi2 phi2b phi2d phi2db gmid gmidb gup gupb gdn gdnb strobe2 d2p6 d2n6 pd vdda vddd vss flash_slice

cw1 gmid vss 20f
cw2 gup vss 20f
cw3 gdn vss 20f
cw4 join vss 20f
cw5 joinb vss 20f
.ends flash

.subckt flash_slice resp resn tmp tmn tup tun tdp tdn vreset join joinb phi2 phi2b phi2d phi2db gmid gmidb gup gupb gdn gdnb strobe dp dn pd vdda vddd vss

* 40 fF residue and reference capacitors
xcsp sp ap sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xcsn sn an sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xcrp rp ap sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xcrn rn an sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* residue and taps sampled together as phi2 ends, the taps crossed
* a plate moved from the residue to its tap in phi1 drew charge that the ladder had not replaced by
* strobe2, and the strobe's kickback then reached the two taps through unequal gates
xtsp resp sp phi2d phi2db vdda vss flash_tg
xtsn resn sn phi2d phi2db vdda vss flash_tg
xtrp ap vreset phi2 phi2b vdda vss flash_tg
xtrn an vreset phi2 phi2b vdda vss flash_tg
xtmp rp tmn gmid gmidb vdda vss flash_tg
xtmn rn tmp gmid gmidb vdda vss flash_tg
xtup rp tun gup gupb vdda vss flash_tg
xtun rn tup gup gupb vdda vss flash_tg
xtdp rp tdn gdn gdnb vdda vss flash_tg
xtdn rn tdp gdn gdnb vdda vss flash_tg

* phi1: all four plates on one floating node, so the inputs differ by 0.41 (T - r)
* no tap is loaded while the comparator decides, and the kickback meets the same network on both sides
xjsp sp common join joinb vdda vss flash_tg
xjsn sn common join joinb vdda vss flash_tg
xjrp rp common join joinb vdda vss flash_tg
xjrn rn common join joinb vdda vss flash_tg

xcmp an ap strobe dp dn valid vddd vss comparator

* held at vss in power-down, since phi1 leaves them on their plates alone
xoffp ap pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffn an pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

cw1 ap vss 2f
cw2 an vss 2f
cw3 sp vss 4f
cw4 sn vss 4f
cw5 rp vss 4f
cw6 rn vss 4f
cw7 common vss 4f
.ends flash_slice

.subckt flash_tg a b en enb vdda vss
* 1 um settles a 40 fF plate within 1 ns at ss_hot
xmn a en b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp a enb b vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends flash_tg

.subckt flash_inv a y vdda vss wn=0.84 wp=1.68
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends flash_inv

.subckt flash_nand2 a b y vdda vss
xmna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends flash_nand2

.subckt flash_nand3 a b c y vdda vss
xmna y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpc y c vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends flash_nand3
