# Power-down current of the drawn residue amplifier

The residue amplifier is drawn and has no pd pin, so in power-down only its bias input goes to vdda. Its diode-connected nodes (vbn, vbnc) then discharge through their own diodes, and the wide sinks that they gate follow them down in weak inversion, which leaves a vdda current falling roughly as 1/t rather than stopping. At tt it was 8 uA in the first held cycle, 0.53 uA 1.2 us after pd rose and 0.33 uA after 1.9 us. The common-mode gate ncm of its output stage has no DC path in power-down at all, and the outputs drift to about 1.79 V. The vcm string's 2 pF taps also take about 190 ns each time constant to charge to vcm once the string opens, 0.19 uA still flowing 1.2 us after pd rose (power_down bench, tt, transient).

The power-down therefore holds 40 cycles (2 us) and takes the current over the last 5. Pulling the residue to vdda from the flash was tried and did not shorten the tail at tt; at ff_hot it drove leakage through the lvt transmission gates of the flash and of the residue amplifier's common-mode switches into the ladder taps and the vcm string (operating point in power-down: 9.2 uA from vdda and 3.9 and 1.6 uA back into vrefp and vcm, against 3.7 uA and about 0 without it), so it was removed.

The remedy is a pd input on the drawn block that ties vbn and vbnc to vss and ncm to vdda, with the layout, DRC and LVS redone. That is not done.
