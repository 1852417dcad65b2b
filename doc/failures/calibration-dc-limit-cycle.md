# DC input passing the three-code rule

The plan's rule raises cal_fail when either sign of the step uses fewer than three flash codes. A loop at rest under a DC input puts every residue on one point, and the rule holds there. With the sub-ADC offsets at their budget (67 mV at three sigma), a DC input at -0.5 of full scale keeps the loop in a short limit cycle whose residues reach six flash codes for each sign, and G came out 2.0018 against a residue gain of 1.97 (+1.6%) without cal_fail. A DC input of 0 entered from a busy loop behaves the same way. The calibration now also fails when the input does not move: the sum of D1 over blocks of 16 samples must span at least 16 during the calibration, which is one delta1 of block mean. A DC input gives a span of 0, and the -6 dBFS tone 48 (-24 to 24). Every DC case of the logic testbench now ends in cal_fail with G at 2, and the tone cases are unchanged.

Figures from the logic testbench, dc and gain cases (Icarus, model).

The calibration now holds the input at vcm with a fine dither in INT1, so a DC input no longer reaches it, and cal_fail tests G against 1.8 to 2.2 in place of this rule and the three-code rule (see Held calibration on a lattice of delta1/16).
