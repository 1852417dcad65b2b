# Overload bench at twice the time points

The overload bench runs the whole converter with the logic in the loop, through XSPICE bridges into d_cosim and a dac_bridge back, and it took about twice the CPU a cycle of the same deck without them. The events were not the cause. In any circuit that holds an XSPICE device, ngspice lowers trtol from its default of 7 to 1 (its log says "Reducing trtol to 1 for xspice 'A' devices"), unless the control variable xtrtol gives another value. The truncation-error limit is then seven times tighter, and the steps through the settling after each clock edge are two to three times shorter. A 13-cycle copy of the deck at tt, run in ngspice alone, gave these counts:

| Deck | Accepted time points | Iterations | CPU |
|---|---|---|---|
| int_reset from a source, no bridges | 2631 | 15794 | 51 to 71 s |
| the same with trtol=1 | 6192 | 33181 | 142 s |
| bridges, a d_and in place of the logic | 6345 | 34324 | 124 to 142 s |
| bridges and the logic | 6214 | 33482 | 135 to 162 s |
| bridges and the logic, xtrtol=7 | 2661 | 16250 | 61 s |

The CPU of identical runs varied by a third on the shared machine, so the counts are the measure. Opening XSPICE's limit on how far a code model's input may move between iterations (convabsstep) left the count at 6215.

The whole-converter deck now sets xtrtol=7, so the overload bench steps as adc_dc and the tone records do. On the whole overload bench at tt (`signoff sim`, extracted residue amplifier) it took 3.86 s of CPU a cycle against 7.96 s, and 292 s of CPU in all against 571 s. Recovery, wrong-sign codes, ovr, int_reset, every D1, D2 and y and the logic's own record were the same. The sampled U, X1, X2 and residue moved by at most 0.41, 0.10, 0.15 and 0.30 mV, and of the printed figures only x2_peak_mv moved, from 1519.6 to 1519.5. At ss_cold the bench took 3.83 s of CPU a cycle, and its own deck without the setting, run by ngspice directly, took 6.97 s. The recovery, wrong-sign, ovr and int_reset figures, every decision, y and the logic's record were again the same, while X2 and the residue moved by up to 1.3 and 2.5 mV and x1_peak_mv and x2_peak_mv read 1170.8 and 1490.0 against 1170.6 and 1489.6.

The tighter trtol is worth more where the integrators swing without a reset. In the 13-cycle copy, which steps to +1.25 of full scale with int_reset held off, the residue at trtol=7 departed from a run at reltol=1e-4 by up to 6.1 mV and X2 by 2.6 mV (about 0.3% of the residue), while runs at trtol=1 and trtol=3 stayed within 0.5 mV of it. Every whole-circuit deck carries that error, not the overload bench alone.

adc_dc and the other whole-circuit decks hold no XSPICE device, so the setting leaves them alone. The adc_dc deck at tt and vin_fs = 0.5 gave the same waveforms to the last digit with and without it.
