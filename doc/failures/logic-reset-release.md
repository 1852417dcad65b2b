# Reset released straight into every register

The first top of the logic took rst_n to the asynchronous clear of every register. Its port is an asynchronous reset, but a release close to a rise of clk would then leave some registers in reset for one more clock than others, and the capture and calibration state would start out of step. The flow could time the release only by assuming it came within 10 ns of a rise of clk, and that assumed path set the worst setup slack (13.06 ns at the slow corner). The top now clears at once on rst_n and releases through two registers on clk, so every register leaves reset on the same rise, and the constraints leave rst_n itself untimed. The testbenches wait two clocks after the release before they start a calibration.

Figures from the flow bench at af9883e (signoff sim, stock OpenROAD flow on sky130hd).
