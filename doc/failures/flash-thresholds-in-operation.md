# Flash thresholds pulled inward in operation

In whole-circuit tone records at tt the flash thresholds sat 4.8 to 5.7% inside their places (-254.0, -125.7, -0.5, +126.3 and +251.7 mV in a 1024-cycle record at -6 dBFS, commit f6493f9, extracted residue amplifier), while the one-slice threshold bench read -12.0 mV at +0.400 V (3%). The error was not a pure gain, so a fixed G did not remove it.

## Cause

Each slice moved its two bottom plates from the residue straight to their taps as phi1 began, and the comparator decided on the floating top plates 2.8 ns later. Probes at strobe2 in a 256-cycle tone record showed two effects of about the same size.

The 14 plates leave the residue at its 0.7 V common mode and take a charge of 2C(t - 0.7) from every tap they land on. That charge does not depend on the residue, but its part that is odd about the ladder centre narrows every tap pair, and the ladder (1.3 k segments, 1 pF a tap) had not replaced it by strobe2. 0.4 ns before strobe2 the tap differences were 4.5, 7.2 and 7.2 mV short (t7 - t5, t8 - t4, t9 - t3), with a spread of under 0.1 mV from cycle to cycle, so the comparator inputs crossed zero at 128.8 and 259.3 mV instead of 133.3 and 266.7 mV.

The strobe then pulls both floating top plates down by about 130 mV as the input pair's channels form. The two bottom plates of a slice sit on different taps, and the transmission gate on the higher tap conducts less, so this kick moved one top plate more than the other. The comparators tripped with about 2.9 mV (+133 mV slice) and 6.1 mV (+267 mV slice) on their inputs instead of zero, which put the thresholds a further 4.3 and 9.1 mV inward, at about 124.5 and 250.2 mV. The same mechanism had been found in the sub-ADC (Sub-ADC threshold pulled low by kickback through a weak tap gate).

The one-slice bench loaded the taps with half the charge and had no neighbours, so it showed mostly the kick. On a DC residue through 1 k the +0.400 V error was:

| Variant (tt) | Error |
|---|---|
| one slice, as in the bench | -12.0 mV |
| one slice, strobe 2.8 ns later | -12.0 mV |
| one slice, tap gates four times wider | -5.0 mV |
| all seven slices | -20.2 mV |
| all seven slices, 20 pF on each tap | -12.6 mV |
| all seven slices, tap gates four times wider | -20.2 mV |

The error is more than a gain because neither part is proportional to the threshold. With the whole flash after two residues of either sign, the seven thresholds at tt were -380.4, -249.4, -124.3, -0.3, +124.3, +250.0 and +381.0 mV: 6.8% inside at 133 mV, 6.3% at 267 mV and 4.8% at 400 mV. About their best gain (0.946) they bend by -1.9, -2.2 and +2.6 mV, an odd-order error. In the tone record the tap shortfall was 3.4% of the threshold at 133 mV and 2.8% at 267 mV, and the kick 3.2% and 3.4%, so no single G matches all seven.

## Fix

Each slice now has a second pair of 40 fF plates for the reference. In phi2 the residue plates follow the residue and the reference plates take the taps, crossed, while the top plates are reset to t6. The top plates open as phi2 falls and the bottom plates just after, so residue and taps are sampled together. In phi1 all four bottom plates of a slice join on one floating node. The comparator then sees (T - r) at 0.41 of a plate's swing, no tap is loaded while it decides, the taps have the whole of phi2 to recover from the plates, and the kickback meets the same network on both sides. Resetting the top plates to t6 holds the comparator inputs at 0.9 V whatever the residue common mode. The join gates run on a local copy of phi1, so clock_gen's phi1b carries no new load, and they open 0.7 ns before phi2d rises at ss_hot. The window gates now act in phi2, when cal_sync holds cal_en and cal_up for the residue being formed, so the flash's own phi2 copies of them were removed.

The attenuation from 0.67 to 0.41 raises the comparator offset referred to the residue by 1.6 times. With 30 mismatch samples the +0.400 V threshold reads 2.5 ± 6.4 mV (one sigma) at tt and 1.4 ± 6.3 mV at ss_hot, against the -12.7 ± 3.9 and -19.0 ± 3.9 mV that the datasheet gives for the old flash on its one-slice bench. Mean and three sigma stay inside ±22 mV, well within the ±67 mV row, but the sigma is above the 5.5 mV of the stretch row and of the model's offset budget. The flash offset is now 2.5 times the comparator's own (6.4 against 2.55 mV at tt).

## Figures

| Run | Before | After |
|---|---|---|
| flash_threshold, the old one-slice bench, tt / ss_hot | -12.0 / -18.5 mV | |
| flash_threshold, the whole flash after residues of either sign, tt / ss_hot | -19.0 / -24.9 mV | +0.9 / -0.3 mV |
| the same, ss_cold / ff_hot | | -0.3 / +1.5 mV |
| the same, 30 mismatch samples, tt / ss_hot, mean and three sigma | | -16.7 to +21.7 / -17.6 to +20.4 mV |
| flash_operation, seven thresholds at tt | -380.4 to +381.0 mV, gain 0.946 | all within 0.9 mV, gain 1.002 |
| 256-cycle tone at tt, comparator inputs crossing zero 0.4 ns before strobe2 (slices 1 to 5) | -259.1, -128.8, 0.0, +128.8, +259.3 mV | -267.2, -133.6, 0.0, +133.6, +267.1 mV |
| the same, where the decisions turn over on the comparator inputs | 2.9 and 6.1 mV (slices 4 and 5) | every bracket holds zero |
| the same, thresholds where D2 steps | -245.7, -123.4, -1.3, +124.5, +250.4 mV | -265.6, -134.1, -3.8, +131.0, +268.8 mV |

The flash_threshold and flash_operation figures are from signoff sim and plain ngspice runs of the same decks (schematic, without mismatch except in the row that names its samples). The tone records are copies of the converter's deck with probes on the comparator inputs, the taps and the residue, run with the committed levels of f6493f9 and the extracted residue amplifier, once with each flash. The D2 steps are read as the midpoint between the largest residue of count k and the smallest of count k + 1, and 256 cycles leave brackets of 2.2 to 14.3 mV around them.
