# Model taking the calibration controls before the logic moved them

The first calibration on the model read G = 2.0005 with a residue gain of 1.97. The model formed each sample at the rise of clk and read cal_up and the dither in the same time step as the logic's registers changed them, so it used the previous sample's controls. The sign that the logic paired with each D2 was then unrelated to the step in that residue, and the difference of the means lost its dependence on the gain. The model now takes its controls 1 ns after the rise, as cal_sync's latches open in phi1 after the logic's edge, and the same run reads G = 1.96895.

Figures from model_tb at Ga = 1.97 with ideal blocks and no offsets, Icarus (model).
