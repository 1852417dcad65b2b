# Bootstrap switch beyond the 1.8 V model range

At ff 1.89 V and 125 C with the input at 1.3 V, bootstrap_switch held the boosted gate at about 2.8 V while xm7 and xm8 pulled 'lift' towards ground against xm5, so xm3 saw 2.25 V from gate to drain. The gate discharge grounded the source of its cascode before the gate came down, and clock edges pushed several rail-to-rail devices past 1.95 V by a few tens of millivolts.

'lift' now swings between the bottom plate and vdda only, through xm6 and xm8 on a slow local copy of the clock, and never follows the top plate. The gate is released through a weak long device under a low-threshold cascode, so the cascode source stays near vdda less a threshold while the gate falls with the top plate. The bottom plate and the gate stay grounded until 'lift' has fallen, so neither is left floating when the clock edges couple into them. A first version with a weak release latched at ff_hot with the gate near 0.9 V (xm2 and xm3 fed it from vdda through the top plate), which is why xm3 is now turned off from vdda.

Figures from bootstrap_stress at the four locked corners and the six crossings (signoff sim, schematic).
