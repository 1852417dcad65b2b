# Flash decisions ahead of their taps at ss_hot

In the whole circuit at ss_hot the flash called residues 20 to 45 mV below the +0.267 V threshold as above it, in 4 of 37 judged cycles. The bottom plates of all seven slices reach the ladder taps together as phi1 starts, through 0.42 um transmission gates, and strobe2 fired about 1.3 ns into phi1, before the plates and the taps had settled. The tap gates were widened to 1 um, the ladder segments lowered to about 1.3 k with 1 pF on each tap, and strobe2 now waits about 3 ns into phi1 behind an RC delay, while it still falls with phi1d.

Figures from adc_dc at ss_hot and a flash-only transient at ss_hot (signoff sim and a plain ngspice deck, schematic).

The RC delay was later replaced by a chain of long inverters that tracks the MOS tap gates (doc/failures/clock-gap-and-strobes.md); strobe2 now rises 2.1 to 3.9 ns into phi1 (clock_timing, schematic).
