# Residue amplifier plate risers beside the summing nodes

The residue amplifier's track order put the alphabetically first quiet nets, which are the calibration and dither plates (bcal, bd0, bd1), on the tracks next to the summing nodes, and the metal-3 risers of each plate net are placed near the middle of its pins. Adding the input-hold switches to the plate rows moved those pins and risers. In the extracted netlist the p-side calibration plate then coupled 1.73 fF to sump and 0.39 fF to sumn where it had coupled 2.89 fF to sump, the dither plates' couplings changed by up to 4.6 fF, and the model bench's block run read the calibration step 0.67% smaller than the residue gain implies (0.9933 at tt, against 1.0016 before). Since G follows the step, the calibration then missed the specification's 1% at tt (1.01%).

Each summing node, gate and output track now sits between steady tracks (supplies, references, bias) or an empty track, never beside a plate or phase track. The calibration step then read 0.9946 at tt and the calibration met the row at every corner (0.79% worst, tt).

The risers were then still placed by their pins alone. In that drawing the p-side DAC units bu_p4 and bu_p5 coupled 1.74 and 1.78 fF to sump against 1.42 fF for the other units, and bu_p5 1.05 fF to sumn, so those two units were about 1 to 2% off the others at the summing node. A trial that added power-down switches to the amplifier's bias rows moved the risers again: bu_p5 rose to 3.05 fF on sump and the calibration step to 0.9936 (gain_calibration 0.90% at tt), so that trial was not taken in. The risers of sump, sumn, gp and gn now run between two vss bars. In the drawing of 54bc72e bu_p4 and bu_p5 couple 1.66 and 1.75 fF to sump and bu_p5 0.09 fF to sumn (doc/failures/residue-dac-step-settling.md).

Figures from signoff sim model at tt (extracted residue amplifier) and the coupling capacitances of Magic's extracted netlist with fingers merged.
