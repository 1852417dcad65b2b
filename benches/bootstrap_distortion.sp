bootstrap_switch distortion of the sampled charge and on-resistance, as integrator1 uses it

.include $ROOT/spice/integrator1.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp_source 0 1.3
rrefp vrefp_source vrefp 5
vrefn vrefn_source 0 0.5
rrefn vrefn_source vrefn 5
vcmi vcmi 0 0.3

vclk clk_source 0 pulse(0 {vddd} 2n 0.1n 0.1n 24.9n 50n)
rclk clk_source clk 50
xclk clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe1 strobe2 0 vddd 0 clock_gen

* -6 dBFS, 0.4 V differential peak about 0.9 V, three cycles in 128 samples (468.75 kHz)
* the tone starts at 60 ns so the record begins after four settling cycles
vup up_source 0 sin(0.9 0.2 468.75k 60n)
rup up_source up 50
vun un_source 0 sin(0.9 -0.2 468.75k 60n)
run un_source un 50

xbp up bp phi1db vdda 0 bootstrap_switch
xbn un bn phi1db vdda 0 bootstrap_switch

* three units take vrefp and three vrefn on each side, so the references add no differential charge
xu0 bp bn sp sn phi2 0 phi1d phi1db vrefp vrefn vdda 0 integrator1_unit
xu1 bp bn sp sn phi2 0 phi1d phi1db vrefp vrefn vdda 0 integrator1_unit
xu2 bp bn sp sn phi2 0 phi1d phi1db vrefp vrefn vdda 0 integrator1_unit
xu3 bp bn sp sn 0 phi2 phi1d phi1db vrefp vrefn vdda 0 integrator1_unit
xu4 bp bn sp sn 0 phi2 phi1d phi1db vrefp vrefn vdda 0 integrator1_unit
xu5 bp bn sp sn 0 phi2 phi1d phi1db vrefp vrefn vdda 0 integrator1_unit
cw7 bp 0 30f
cw8 bn 0 30f

* top plates to vcmi in phi1 and to an ideal virtual ground at vcmi in phi2
xm1 sp phi1 vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 sn phi1 vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 sp phi2 gp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 sn phi2 gn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vgp gp vcmi 0
vgn gn vcmi 0

* charge into each virtual ground, accumulated on 1 pF, so 1 V is 1 pC
fqp 0 qp vgp 1
cqp qp 0 1p
fqn 0 qn vgn 1
cqn qn 0 1p

* on-resistance at 0.5, 0.9 and 1.3 V: 100 uA drawn from a third switch in the middle of every phi1
xbr1 ron_in1 ron_out1 phi1db vdda 0 bootstrap_switch
xbr2 ron_in2 ron_out2 phi1db vdda 0 bootstrap_switch
xbr3 ron_in3 ron_out3 phi1db vdda 0 bootstrap_switch
vron1 ron_in1 0 0.5
vron2 ron_in2 0 0.9
vron3 ron_in3 0 1.3
iron1 ron_out1 0 pulse(0 100u 10n 0.1n 0.1n 10n 50n)
iron2 ron_out2 0 pulse(0 100u 10n 0.1n 0.1n 10n 50n)
iron3 ron_out3 0 pulse(0 100u 10n 0.1n 0.1n 10n 50n)
cron1 ron_out1 0 1p
cron2 ron_out2 0 1p
cron3 ron_out3 0 1p

.control
set num_threads=1
* a tight tolerance, since a harmonic at -95 dBc is 2 parts in 1e5 of the charge
option reltol=1e-5 abstol=1e-13 vntol=1e-7
tran 0.05n 6.665u 0 0.05n

* on-resistance 9 ns into the current, phi1 of the fourth cycle
let drop1 = v(ron_in1) - v(ron_out1)
let drop2 = v(ron_in2) - v(ron_out2)
let drop3 = v(ron_in3) - v(ron_out3)
meas tran ron_drop1 find drop1 at=169n
meas tran ron_drop2 find drop2 at=169n
meas tran ron_drop3 find drop3 at=169n
let ron_0v5_ohm = ron_drop1 / 100u
let ron_0v9_ohm = ron_drop2 / 100u
let ron_1v3_ohm = ron_drop3 / 100u
print ron_0v5_ohm ron_0v9_ohm ron_1v3_ohm

* differential charge of each cycle, read in the middle of phi1 while both virtual grounds are off
* the input is read at the sampling instants, where phi1 falls, as a check of the transform
let accumulated = v(qp) - v(qn)
let applied = v(up_source) - v(un_source)
let count = 128
let charge = vector(count)
let input = vector(count)
let index = 0
while index < count
  let start = 214.5e-9 + 50e-9 * index
  let finish = start + 50e-9
  let sample = 27e-9 + 50e-9 * (index + 4)
  * a failed measure keeps its old value, so every read starts from one that no node can hold
  let first = 1e6
  let last = -1e6
  let level = 1e6
  meas tran first find accumulated at=$&start
  meas tran last find accumulated at=$&finish
  meas tran level find applied at=$&sample
  let charge[index] = last - first
  let input[index] = level
  let index = index + 1
end

* single bins of a coherent record, fundamental in bin 3, harmonics in bins 6 and 9
let phase = 2 * pi * vector(count) / count
let input_1 = 2 * sqrt(mean(input * cos(3 * phase))^2 + mean(input * sin(3 * phase))^2)
let input_3 = 2 * sqrt(mean(input * cos(9 * phase))^2 + mean(input * sin(9 * phase))^2)
let charge_1 = 2 * sqrt(mean(charge * cos(3 * phase))^2 + mean(charge * sin(3 * phase))^2)
let charge_2 = 2 * sqrt(mean(charge * cos(6 * phase))^2 + mean(charge * sin(6 * phase))^2)
let charge_3 = 2 * sqrt(mean(charge * cos(9 * phase))^2 + mean(charge * sin(9 * phase))^2)
let input_peak_v = input_1
let input_hd3_db = 20 * log10(input_3 / input_1)
let sampled_pf = charge_1 / input_1
let hd2_db = 20 * log10(charge_2 / charge_1)
let hd3_db = 20 * log10(charge_3 / charge_1)
print input_peak_v input_hd3_db sampled_pf hd2_db hd3_db
.endc
.end
