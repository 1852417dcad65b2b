ota_int1 and ota_int2 with the output load of their integrating phase, driven to both differential output limits

vdda vdda 0 {vdd}
von on 0 {vdd}
voff off 0 0
vcmo vcmo 0 0.6
vcmi vcmi 0 0.3
vcm vcm 0 0.9

* one differential drive for both summing-node pairs, about vcmi
* The outputs still creep with drive (at tt, x1 reads 1.11 V at 0.05 V and 1.29 V at 0.3 V), so the
* limits are read at 0.3 V, where the low output is within 10 mV of ground as in a saturated integrator.
vdrive drive 0 0
edrive1p g1p vcmi drive 0 0.5
edrive1n g1n vcmi drive 0 -0.5
edrive2p g2p vcmi drive 0 0.5
edrive2n g2n vcmi drive 0 -0.5

* int1: ci1 closes from g1p to x1p, so x1p is the ota's outn, as in integrator1
xota1 g1p g1n x1n x1p off on vcmo ib1 0 0 vdda 0 ota_int1
iib1 ib1 0 10u
xci1p g1p x1p sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xci1n g1n x1n sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
cw1p x1p 0 30f
cw1n x1n 0 30f
xsst1p x1n off cst1p 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcst1p cst1p vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsad1p x1n off cad1p 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcad1p cad1p vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32 m=6
xsx1p x1n off cx1p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcx1p cx1p vcmi sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xsst1n x1p off cst1n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcst1n cst1n vcmi sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsad1n x1p off cad1n 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcad1n cad1n vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32 m=6
xsx1n x1p off cx1n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcx1n cx1n vcmi sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

* int2, the same
xota2 g2p g2n x2n x2p off on vcmo ib2 0 0 vdda 0 ota_int2
iib2 ib2 0 10u
xci2p g2p x2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2n g2n x2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cw2p x2p 0 30f
cw2n x2n 0 30f
xsad2p x2n off cad2p 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcad2p cad2p vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 m=6
xsx2p x2n off cx2p 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcx2p cx2p vcmi sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xsad2n x2p off cad2n 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcad2n cad2n vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 m=6
xsx2n x2p off cx2n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcx2n cx2n vcmi sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* cmfb at its switched-capacitor balance
* With the outputs still, the refresh capacitors leave the cmfb node at the output common mode less
* vcmo, plus vbnref, which is what the source sets; a 1 GH choke closes that loop for the sweep.
bcm1 cm1 0 v=(v(x1p)+v(x1n))/2-v(vcmo)+v(xota1.vbnref)
lcm1 xota1.cmfb cm1 1g
bcm2 cm2 0 v=(v(x2p)+v(x2n))/2-v(vcmo)+v(xota2.vbnref)
lcm2 xota2.cmfb cm2 1g

.control
set num_threads=1
dc vdrive -0.3 0.3 0.01
let x1 = v(x1p)-v(x1n)
let x2 = v(x2p)-v(x2n)
meas dc x1_high_v max x1
meas dc x1_low_v min x1
meas dc x2_high_v max x2
meas dc x2_low_v min x2
print x1_high_v x1_low_v x2_high_v x2_low_v > swing.txt
.endc
.end
