# D2 history kept across the integrator reset

With the overload reset holding both integrators but the recombination still differencing every D2, the first code after a return from +2 to +0.1 of full scale was -4096 (ideal 2458), and from -2 to -0.1 it was +4096. While the integrators are held, W = U and D2 sits at its clipped ends, so the (1 - z^-1)^2 term of the first samples after the return subtracts a history of 7168 codes that the loop never integrated. The recombination now takes no history for a sample taken with the integrators held and clears both history terms after it. Both are cleared because the sample after a hold also starts with X1 = X2 = 0, so even a hold of one sample leaves none of the D2 from before it. The same steps then give no code of the wrong sign, and the trailing 8-code mean settles 7 cycles after each return, as soon as the 8-code window holds no code from before it.

Figures from the model on the overload sequence and its four further step pairs, with the tt block runs and no offsets (Icarus, model).
