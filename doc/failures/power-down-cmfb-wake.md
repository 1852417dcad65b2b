# Wake-up slowed by the integrators' common-mode loops

The first power-down tied each integrator OTA's cmfb node to vss along with its outputs. After pd fell, the tails came back before the cmfb gates had any charge, the outputs ran up to the rail and the switched-capacitor loop had to pump the whole gate capacitance of the sinks (about 1 pF on INT1) up from 0 V through its 50 fF refresh capacitors. INT1's output common mode reached 1.39 V six samples after the fall and was back at 0.6 V only after 17. The mean of the 32 codes that end by 2 us after the fall read 12096 against 12288 (0.39% of full scale), and the trailing 8-code mean settled after 17 samples (power_down bench, tt, +0.5 of full scale, wake = 1).

In power-down the cmfb node now rests at vrefn, 0.5 V, near its working level, and the outputs stay at vss, where the sinks' cascodes (their gates at vss) keep vrefn from driving any current. The same run then read 12352 (0.13%), and the trailing mean is within 512 codes from the first full window, seven samples after the fall.
