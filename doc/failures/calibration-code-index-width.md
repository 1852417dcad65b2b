# Code masks of the calibration indexed with overflowing arithmetic

The flash code count of the calibration was formed as d2_code + 7 in the 4-bit signed width of d2_code, which wraps for every code above 0, and the first version of a first-stage code mask used a signed 3-bit index that Icarus read as negative for codes above 0. The masks then held the wrong codes, and the DC cases of the logic testbench failed. The sums are now widened before the addition and the mask indices are unsigned. The DC cases read the expected two flash codes for a resting loop.

Figures from the logic testbench, dc cases (Icarus, model).
