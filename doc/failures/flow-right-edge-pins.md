# Pins against the last power strap on the right edge

With ovr and int_reset added to the logic, the flow chose a die 329.09 um wide, and the last met4 strap of the power grid fell at 326.26 to 327.86 um, against the core edge at 327.98 um. The pin placer put met3 pins on the right edge (g[8], g[11], y[0] and y[2]), and their ends came within met3 spacing of that strap's via pads. The detailed router stalled at those four spacing violations through twenty stubborn-tile iterations and was stopped. The pin placer now keeps off the right edge (PLACE_PINS_ARGS in the flow configuration), and the next run routed with no violation, a worst setup slack of 10.70 ns at the slow corner and a worst hold slack of 0.1535 ns at the fast corner.

Figures from the flow bench (signoff sim, stock OpenROAD flow on sky130hd).
