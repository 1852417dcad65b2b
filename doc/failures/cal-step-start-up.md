# Calibration window judged while the residue amplifier was starting

On the extracted residue amplifier with its dummy ring tied to vss, cal_step read one window error at ff_hot: in cycle 2 the flash counted a residue of 0.353 V as above the 0.400 V threshold of the moved window. The residue amplifier's common-mode feedback starts from the bench's operating point, and in cycle 2 its output common mode still sat at 1.14 V instead of 0.74 V, so the flash comparators saw an input common mode of 0.48 V and decided wrongly on a correct 24 mV difference. From cycle 3 on the common mode was settled and every count was right. The bench now judges cycles 4 to 11, and cal_en falls two cycles later. The converter itself starts from a supply ramp with 20 cycles before its first measured code (adc_dc), and its residue_consistency row holds at every corner.

Figures from cal_step and a copy of it that prints the residue common mode and one flash slice's inputs per cycle (signoff sim at ff_hot and tt, extracted residue amplifier).
