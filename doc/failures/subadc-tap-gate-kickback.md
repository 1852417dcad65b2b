# Sub-ADC threshold pulled low by kickback through a weak tap gate

One sub-ADC slice (subadc_threshold) tripped 23 mV in W below its +0.667 V threshold at tt and 30 mV below at ss_hot without mismatch, which left 3 sigma of the 30 mismatch samples at -62.9 mV against the 67 mV budget at ss_hot. The adder itself was exact: the top plates were within 0.2 mV of each other with W on the threshold. The comparator tripped with 3.6 mV on its floating inputs instead. The U plates of the +0.667 V slice sit on taps at 1.23 V and 0.57 V, where one device of each 0.42/0.84 um transmission gate barely conducts, so during the strobe the two plates were held through very different impedances and the kickback moved one top plate more than the other. The tap gates were made four times wider (1.68/3.36 um), which brought the error at tt to 9 mV with clock_gen's strobe and to 5 mV with a strobe 3.5 ns into phi2. The top-plate reset and U sampling gates keep their size.

Figures from subadc_threshold and variants of it with stiff taps, a late strobe and wider gates (signoff sim at tt and ss_hot, schematic).
