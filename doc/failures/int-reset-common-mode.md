# Integrator reset loses to the common-mode wind-up at ss_cold

The overload reset first shorted each integrator's outputs with one nfet and tied its summing nodes to vcmi. At ss_cold, after ten samples at their limits, INT1's outputs sat at 1.41 and 0.62 V, a common mode of about 1.0 V against the 0.6 V of vcmo_int, because the switched-capacitor loop keeps correcting while the outputs clip and its sense capacitors wind up. With its source near 0.8 V the nfet short hardly conducted, and X1 was still 427 mV at the end of the first held phi1 (int_reset bench, schematic). The short is now a transmission gate with an lvt pfet, which clears X1 to 21 mV in the first held phi1 and to 0.5 mV in the second.

Pinning both outputs at vcmo_int and the cmfb node at its reference during the reset was tried next, to put the working charge back on the sense capacitors at once. The OTA then drove 12 to 40 uA into the vcmo_int divider, which moved by 41 to 136 mV, and X1 read 285 mV in the held sample at ss_cold. It was not kept.

The common mode still returns at about 60 mV a sample after the reset, so at ss_cold INT2's nfet sampling switches barely conduct for the first samples after a short hold, and the release error is 35 mV there against 0.9 mV at tt, 5.3 mV at ss_hot and 2.9 mV at ff_hot (int_reset bench, schematic, CI run at 50f7c3f). The integration step itself is right at every corner (98.4 to 100.1 mV against 100 mV). The int_reset_hold and int_release rows stand open at ss_cold on the pending list with these three attempts.
