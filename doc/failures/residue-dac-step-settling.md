# Residue formed by the DAC step settled late in the converter's wiring

The residue_step bench had judged one case: u = -0.8 after +0.8, with x1 and x2 of the same sign and ideal decisions 3 ns into phi2. There the U plates sample exactly vrefn and vrefp, so the DAC step is zero and the whole residue comes from the X units as phi2d rises. The amplifier was also loaded by seven ideal samplers instead of the flash, without the top level's 40 fF on each output. It read 0.131% at ss_hot.

In the converter the part of the residue that the DAC forms arrives only when the sub-ADC's comparators switch the units, 2.0 to 2.7 ns into phi2, and near a threshold up to 5 ns into it at ss_cold. The residue then settled as one exponential with a time constant of about 3.9 ns at ss_hot, so 22 ns into phi2 it had had about five time constants. Where the X units form part of W with the opposite sign, the DAC step is larger than the residue and the error grows with the ratio.

residue_step now drives and loads the extracted amplifier as the converter does (clock_gen, bias_gen, the ladder, the sub-ADC with its own decisions through residue_drive and INT1's DAC units, the whole flash, the reference decoupling and the wire loads cw8 and cw9) and judges four residues that the DAC step forms. On the amplifier as it was drawn residue_step read:

| Case | ss_hot | ss_cold |
|---|---|---|
| u = -0.67 (D1 = -3) | 0.746% | 0.190% |
| u = -0.37 (D1 = -2) | 0.714% | 0.271% |
| u = +0.37 after -0.37 | 0.678% | 0.582% |
| u = -0.4, x1 = -0.135 (D1 = -3) | 1.424% | 0.395% |

Moving the decisions earlier was not taken, because strobe1 waits for the adders' taps and the sub-ADC's threshold row has 12 mV of margin. A trial that widened only the input pair 1.5 times in the extracted netlist, at the same current, gave 1.07% in the last case at ss_hot. The OTA's current branches (tail, sinks, NMOS and PMOS cascodes, PMOS sources) are now 1.75 times wider and carry 1.75 times the current from the same bias chain, so every bias voltage and saturation margin stays where it was except the tail's, which loses the input pair's extra gate drive (31 mV left at ss_cold). The common-mode capacitors grew by the same factor to keep the common-mode loop's step per phase against the larger source gates. A first cut left the sinks at their old finger width, and one mismatch sample at ff_hot then read a residue gain of 1.909 (open-loop gain 46 dB against 50.5 dB), which took residue_gain_spread to 0.0101. The sinks and their diode now have 4 um fingers, which adds 15 to 21 mV to the sinks' margin.

Drawing the wider rows moved the metal-3 risers, and the vss riser that had sat between sump and the riser of bu_p5 went elsewhere. bu_p5 then coupled 3.05 fF to sump against 1.78 fF. The risers of sump, sumn, gp and gn now run between two vss bars, and the plate couplings to the summing nodes went back to 1.42 to 1.75 fF (bu_p5 to sumn from 1.05 to 0.09 fF).

Running the converter-wired residue_step at all four corners in signoff/residue_amp.toml as well took CI to 3.94 h of CPU (27d69a0), against 3.22 h before the change and the 3.5 h budget. That configuration holds the amplifier alone, so it now judges a residue that the DAC step forms (u = -0.67 V after +0.67 V, in place of the X-formed one) with ideal phases and decisions (residue_block_step), and CI took 3.34 h (2048f60).

The amplifier draws about 1.7 mA at tt against 0.98 mA. The settling reads 0.366% at ss_hot and 0.146% at ss_cold in the converter's wiring, and 0.155% at ss_hot for the amplifier alone.

Figures from signoff sim residue_step at ss_hot and ss_cold on the drawing before and after the change, signoff sim residue_gain with 30 samples at tt and ff_hot, signoff sim residue_ac, and the coupling capacitances of Magic's extracted netlist with fingers merged (all extracted residue amplifier).
