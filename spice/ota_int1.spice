.subckt ota_int1 inp inn outp outn phi1 phi2 vcmo ib pd vrefn vdda vss

* bias from ib
* 1 uA/um in every pfet mirror keeps the tail under 0.12 V of vdsat
xmb0 ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb1 vbnref ib vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb2 vbnc ib vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb3 vbpc ib vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* replica of one current source at a sixth of its current, its gate is the cmfb reference
xmb4 vbnref vbnc nref vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb5 nref vbnref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* long weak diode puts vbnc near 1.0 V and the current sources near 0.24 V
xmb6 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=2 ad=0.261 as=0.261 pd=2.38 ps=2.38
* about 4.5 kohm for vbpc near 50 mV: the input pair stays saturated at ss_cold and the cascodes at ff_hot
xrb vbpc vss vss sky130_fd_pr__res_high_po w=1 l=13

* telescopic core
* 28:1 from the ib diode, about 240 uA
xmt tail ib vdda vdda sky130_fd_pr__pfet_01v8 w=280 l=0.5 ad=81.2 as=81.2 pd=560.6 ps=560.6
* bodies on the tail to avoid body effect at ss_cold
xm1 dp1 inp tail tail sky130_fd_pr__pfet_01v8 w=140 l=0.5 ad=40.6 as=40.6 pd=280.6 ps=280.6
xm2 dp2 inn tail tail sky130_fd_pr__pfet_01v8 w=140 l=0.5 ad=40.6 as=40.6 pd=280.6 ps=280.6
* bodies on their own sources
xm3 outn vbpc dp1 dp1 sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
xm4 outp vbpc dp2 dp2 sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
xm5 outn vbnc sn1 vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm6 outp vbnc sn2 vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
* gates on the cmfb node, which has no dc path of its own
xm7 sn1 cmfb vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm8 sn2 cmfb vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6

* switched-capacitor cmfb
* 100 fF sense and 50 fF refresh capacitors
xcc1 outp cmfb sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcc2 outn cmfb sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcs1 rp rpb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2 rn rnb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* refresh from vcmo and vbnref in phi1, share with the sense capacitors in phi2
xs1 rp phi1 vcmo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 rpb phi1 vbnref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 rp phi2 outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4 rpb phi2 cmfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5 rn phi1 vcmo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6 rnb phi1 vbnref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7 rn phi2 outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs8 rnb phi2 cmfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down, with ib at vdda from bias_gen
* cmfb rests at vrefn, near its working level, so that after pd falls the switched-capacitor loop
* need not pump the sinks' gates up from vss, which took INT1 about ten extra samples
* the outputs go to vss, and the cascodes, their gate diode discharged, leave vrefn no path to them
xoff1 cmfb pd vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff2 vbnref pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff3 outp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff4 outn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
