# Residue amplifier operating point lost on a floating dummy ring

The first drawing shorted each dummy MIM unit of the ring plate to plate but tied it to nothing, so the extracted netlist held 37 nets joined to the rest only through capacitors. ngspice then found no operating point for residue_ac at ss_cold (gmin and source stepping failed), the loop-gain measures fell outside the sweep, and the three residue OTA rows gave no value there. The transient benches only converged through ngspice's fallback. The dummy ring is now tied to vss through its own track in each column, and the shorts of the n-half dummies sit on the outer corner, clear of the summing-node strap in the centre gap, which the first attempt at the tie had shorted to vss. residue_ac at ss_cold then read 54.9 dB, 97.9 deg and 81.7 deg.

Figures from signoff run signoff/weyhybrid.toml and signoff sim residue_ac at ss_cold and ss_hot (extracted residue amplifier).
