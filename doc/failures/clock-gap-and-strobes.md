# Non-overlap gap and strobe delays of clock_gen

The gap from phi1d falling to phi2 rising, and from phi2d falling to phi1 rising, was 0.37 ns at tt and 0.25 ns at ff 1.89 V -40 C. strobe1 rose 0.24 to 0.51 ns after phi2, before the sub-ADC U plates had reached their taps at ss_cold, and strobe2 came 1.6 to 2.4 ns into phi1 behind a poly and MIM delay that does not follow the MOS tap switches.

The back-off inverters now have 0.5 um and 0.6 um channels, so the gap between the 10% points of the two edges holds 0.4 ns at ff_cold. strobe1 rises behind two 0.6 um inverters and falls with phi2d through a NAND, as strobe2 does with phi1d. strobe2 waits on four 1 um inverters in place of the RC.

Figures from clock_timing at the four locked corners and the six crossings (signoff sim, schematic).
