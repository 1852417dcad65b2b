ota_int2 ac loop gains with the switched-capacitor load of each phase

vdda vdda 0 {vdd}
von on 0 {vdd}
voff off 0 0
vcmo vcmo 0 0.6
vcmi vcmi 0 0.3
vcm vcm 0 0.9
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5

* integrating phase
xa inpa inna outpa outna off on vcmo iba 0 0 supa 0 ota_int2
iiba iba 0 10u
vsupa supa 0 {vdd}

* loop break at the summing nodes
vtap inpa sumap dc 0 ac 1
itap 0 inpa dc 0 ac 0
vtan suman inna dc 0 ac 1
itan inna 0 dc 0 ac 0
lbap sumap vcmi 1g
lban suman vcmi 1g

* sampling and integrating capacitors
xciap sumap outna sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsiap sumap on topap 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstap topap off vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsap1 topap botap1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsrap1 botap1 on vcmo 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcian suman outpa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsian suman on topan 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstan topan off vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsan1 topan botan1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsran1 botan1 on vcmo 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output wiring and next-stage capacitors
cwap outpa 0 30f
xscadap outpa off cadap 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcadap1 cadap vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadap2 cadap vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadap3 cadap vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadap4 cadap vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadap5 cadap vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadap6 cadap vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscxap outpa off cxap 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcxap cxap vcmi sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
cwan outna 0 30f
xscadan outna off cadan 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcadan1 cadan vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadan2 cadan vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadan3 cadan vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadan4 cadan vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadan5 cadan vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadan6 cadan vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscxan outna off cxan 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcxan cxan vcmi sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* cmfb operating point and drain injection
* The cmfb node has no dc path, so a 1 GH choke holds it at the switched-capacitor balance
* (sense and refresh capacitors at equal voltage) and leaves it open for ac.
bcma cma 0 v=(v(outpa)+v(outna))/2-v(vcmo)+v(xa.vbnref)
lcma xa.cmfb cma 1g
icmap 0 xa.sn1 dc 0 ac 0
icman 0 xa.sn2 dc 0 ac 0

* holding phase
xb inpb innb outpb outnb on off vcmo ibb 0 0 supb 0 ota_int2
iibb ibb 0 10u
vsupb supb 0 {vdd}

* loop break at the summing nodes
vtbp inpb sumbp dc 0 ac 1
itbp 0 inpb dc 0 ac 0
vtbn sumbn innb dc 0 ac 1
itbn innb 0 dc 0 ac 0
lbbp sumbp vcmi 1g
lbbn sumbn vcmi 1g

* sampling and integrating capacitors
xcibp sumbp outnb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsibp sumbp off topbp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstbp topbp on vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsbp1 topbp botbp1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsrbp1 botbp1 on vcmo 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcibn sumbn outpb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsibn sumbn off topbn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstbn topbn on vcmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsbn1 topbn botbn1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsrbn1 botbn1 on vcmo 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output wiring and next-stage capacitors
cwbp outpb 0 30f
xscadbp outpb on cadbp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcadbp1 cadbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadbp2 cadbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadbp3 cadbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadbp4 cadbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadbp5 cadbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadbp6 cadbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscxbp outpb on cxbp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcxbp cxbp vcmi sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
cwbn outnb 0 30f
xscadbn outnb on cadbn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcadbn1 cadbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadbn2 cadbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadbn3 cadbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadbn4 cadbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadbn5 cadbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcadbn6 cadbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscxbn outnb on cxbn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcxbn cxbn vcmi sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* cmfb operating point and drain injection
bcmb cmb 0 v=(v(outpb)+v(outnb))/2-v(vcmo)+v(xb.vbnref)
lcmb xb.cmfb cmb 1g
icmbp 0 xb.sn1 dc 0 ac 0
icmbn 0 xb.sn2 dc 0 ac 0

.control
set num_threads=1
op
let idd_ua = -i(vsupa)*1e6
let gma = @m.xa.xm7.msky130_fd_pr__nfet_01v8[gm]
let gmb = @m.xb.xm7.msky130_fd_pr__nfet_01v8[gm]
print idd_ua

ac dec 40 1k 10g
alter vtap ac = 0
alter vtan ac = 0
alter vtbp ac = 0
alter vtbn ac = 0
alter itap ac = 1
alter itan ac = 1
alter itbp ac = 1
alter itbn ac = 1
ac dec 40 1k 10g
alter itap ac = 0
alter itan ac = 0
alter itbp ac = 0
alter itbn ac = 0
alter icmap ac = 1
alter icman ac = 1
alter icmbp ac = 1
alter icmbn ac = 1
ac dec 40 1k 10g

* differential loop, tian
let ta = -1/(1-1/(2*(ac1.vtap#branch*ac2.inpa-ac1.inpa*ac2.vtap#branch)+ac1.inpa+ac2.vtap#branch))
let tb = -1/(1-1/(2*(ac1.vtbp#branch*ac2.inpb-ac1.inpb*ac2.vtbp#branch)+ac1.inpb+ac2.vtbp#branch))

* common-mode loop, return ratio of the cmfb devices
* Equal currents into sn1 and sn2 give z at the cmfb node, and t = gm*z/(1 - gm*z) for the gm of xm7.
let za = op1.gma*xa.cmfb
let zb = op1.gmb*xb.cmfb
let tcma = za/(1-za)
let tcmb = zb/(1-zb)

let maga = mag(ta)
let magb = mag(tb)
let magcma = mag(tcma)
let magcmb = mag(tcmb)
let pha = 180+cph(ta)*180/pi
let phb = 180+cph(tb)*180/pi
let phcma = 180+cph(tcma)*180/pi
let phcmb = 180+cph(tcmb)*180/pi
meas ac ugfa when maga=1 fall=last
meas ac ugfb when magb=1 fall=last
meas ac ugfcma when magcma=1 fall=last
meas ac ugfcmb when magcmb=1 fall=last
meas ac pma find pha at=ugfa
meas ac pmb find phb at=ugfb
meas ac pmcma find phcma at=ugfcma
meas ac pmcmb find phcmb at=ugfcmb

let gaina = db((ac1.outpa-ac1.outna)/(ac1.inpa-ac1.inna))
let gainb = db((ac1.outpb-ac1.outnb)/(ac1.inpb-ac1.innb))
let gain_db = min(gaina[0], gainb[0])
let pm_deg = min(pma, pmb)
let cm_pm_deg = min(pmcma, pmcmb)
let ugf_phi2_mhz = ugfa/1e6
let ugf_phi1_mhz = ugfb/1e6
let cm_ugf_phi2_mhz = ugfcma/1e6
let cm_ugf_phi1_mhz = ugfcmb/1e6
let pm_phi2_deg = pma
let pm_phi1_deg = pmb
let cm_pm_phi2_deg = pmcma
let cm_pm_phi1_deg = pmcmb
print gain_db pm_deg cm_pm_deg pm_phi2_deg pm_phi1_deg cm_pm_phi2_deg cm_pm_phi1_deg
print ugf_phi2_mhz ugf_phi1_mhz cm_ugf_phi2_mhz cm_ugf_phi1_mhz
.endc
.end
