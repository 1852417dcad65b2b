# Bootstrap switch over the 0.1 to 1.7 V input range

With each input side allowed from 0.1 to 1.7 V, bootstrap_switch lifted its gate to about 3.2 V over vss. xm4, xm5 and the main switch had their bulk on vss, so their gates stood 3.2 V over their bulk, and the drain junction of the release cascode xm9 carried the same 3.2 V. The stress check judged |Vgs|, |Vgd|, |Vds| and the source junction only, so none of this was seen. On those four pairs alone the wider range still failed. xm9's source floated at vdda less a threshold under a gate at in + 1.5 V and reached 2.04 V across at ss_cold. A 60 mV undershoot of phi1db, when a 1.2 V plate swing couples back into it, put 1.952 V across xi1p at ff_hot.

The stress check now judges all six pairs of every device (gate to source, drain and bulk, drain to source, and both body junctions), and bootstrap_stress drives each side through 0.1, 0.4, 0.9, 1.4 and 1.7 V. xm4, xm5 and the main switch moved into an isolated p-well tied to the bottom plate, which follows the input while the switch is on and sits at vss while it is off. xm9 moved into its own isolated p-well tied to its source. A pfet (xm11) holds the cascode source at vdda while the gate is boosted, so xm9 carries at most the input voltage. At release, a 20 fF capacitor on that node keeps it high until the gate has come down with the top plate. phib reaches the slow stage through 12 kohm and 20 fF. Both p-wells sit in a deep n-well at vdda, and their junctions to it are simulated with the kit's parameters, without the kit model's series resistance of about 1e-11 ohm, under which no ngspice transient starts.

| Corner | Before | After | Worst device after |
|---|---|---|---|
| tt | 3.191 V (1.870 V on the four old pairs) | 1.851 V | xm6, drain to source |
| ss_hot | 3.144 V (1.885 V) | 1.761 V | xm6, drain to source |
| ss_cold | 3.166 V (2.038 V) | 1.859 V | xm6, drain to source |
| ff_hot | 3.193 V (1.952 V) | 1.920 V | xi1n, drain to source |

At the six crossings the worst is 1.925 V (ff, 1.89 V, -40 C). The main switch lost its body effect, so its on-resistance at tt fell from 119, 127 and 135 ohm to 117, 119 and 121 ohm at 0.5, 0.9 and 1.3 V. HD3 of the sampled differential charge at -6 dBFS and tt is unchanged at -85.7 dBc for a 468.75 kHz tone and -95.2 dBc for 156.25 kHz. It falls by 9.5 dB for a third of the frequency, so it comes from the tracking of the sampling network and not from the boost.

Stress figures from bootstrap_stress (signoff sim, schematic) with the new check and input range, on the earlier switch and on the new one. On-resistance and HD3 from the bootstrap_distortion deck at tt with the kit's tt models, run outside signoff on both switches (schematic).
