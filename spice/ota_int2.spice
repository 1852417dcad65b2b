.subckt ota_int2 inp inn outp outn phi1 phi2 vcmo ib pd vrefn vdda vss

* bias from ib
* 1 uA/um in every pfet mirror keeps the tail under 0.12 V of vdsat
xmb0 ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb1 vbnref ib vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb2 vbnc ib vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb3 vbpc ib vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* replica of one current source at a quarter of its current, its gate is the cmfb reference
xmb4 vbnref vbnc nref vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmb5 nref vbnref vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
* long weak diode puts vbnc near 1.0 V and the current sources near 0.24 V
xmb6 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
* about 9 kohm at 5 uA for vbpc near 50 mV
xrb vbpc vss vss sky130_fd_pr__res_high_po w=1 l=26

* telescopic core
* 9.2:1 from the ib diode, about 80 uA
xmt tail ib vdda vdda sky130_fd_pr__pfet_01v8 w=92 l=0.5 ad=26.68 as=26.68 pd=184.6 ps=184.6
* bodies on the tail to avoid body effect at ss_cold
xm1 dp1 inp tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 dp2 inn tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* bodies on their own sources
xm3 outn vbpc dp1 dp1 sky130_fd_pr__pfet_01v8 w=28.6 l=0.5 ad=8.294 as=8.294 pd=57.78 ps=57.78
xm4 outp vbpc dp2 dp2 sky130_fd_pr__pfet_01v8 w=28.6 l=0.5 ad=8.294 as=8.294 pd=57.78 ps=57.78
xm5 outn vbnc sn1 vss sky130_fd_pr__nfet_01v8 w=13.7 l=0.5 ad=3.973 as=3.973 pd=27.98 ps=27.98
xm6 outp vbnc sn2 vss sky130_fd_pr__nfet_01v8 w=13.7 l=0.5 ad=3.973 as=3.973 pd=27.98 ps=27.98
* gates on the cmfb node, which has no dc path of its own
xm7 sn1 cmfb vss vss sky130_fd_pr__nfet_01v8 w=17.2 l=1 ad=4.988 as=4.988 pd=34.98 ps=34.98
xm8 sn2 cmfb vss vss sky130_fd_pr__nfet_01v8 w=17.2 l=1 ad=4.988 as=4.988 pd=34.98 ps=34.98

* switched-capacitor cmfb
* 50 fF sense and 25 fF refresh capacitors
xcc1 outp cmfb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcc2 outn cmfb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs1 rp rpb sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcs2 rn rnb sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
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
