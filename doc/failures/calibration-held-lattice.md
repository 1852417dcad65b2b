# Held calibration on a lattice of delta1/16

With the input held at vcm and the fine dither in INT1, a noiseless model with ideal integrators calibrated to G = 2.0079 for a residue gain of 1.95 (+3.0%), at DC 0 and at every other DC input alike. The held input is exactly zero and every charge that enters INT1 (the dither and the DAC) is a multiple of delta1/16, so X1, X2 and W stay on that lattice and the first-stage error takes only 16 values. The residue then sits on 16 points spaced Ga/8 LSB2, and near Ga = 1.95 and 2.05 they fall almost in step with the residue dither's LSB2/4 spacing, so the mean of D2 no longer averages the flash's quantization. A uniform error over the same 16 points gives -3.8% to +3.7% between Ga = 1.95 and 2.05, against less than 0.1% for a continuous one.

No choice of the two dither bits can leave the lattice, but anything that moves INT1 off it does, and the circuit's own noise is enough. At Ga = 1.95 the error was +0.17% with an in-band INT1 noise of 1e-10 V^2, -0.13% with 4e-10 V^2 and -0.02% with 1.75e-9 V^2, the estimate at tt and the lowest of the corners. The logic bench's calibration cases therefore give the model that tt noise, and the model bench takes each corner's noise, finite OTA gain and DAC unit errors from its block runs. A logic bench case without noise (known_answer, Ga = 2) still reads -0.35%.

Figures from the model under the logic, DC 0 during calibration, sub-ADC and flash offsets at their budgets and ideal integrators (Icarus, model); the uniform-error figures from a direct sum over the 16 points.
