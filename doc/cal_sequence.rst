Calibration sequence record
===========================

The foreground calibration measures the residue gain G by forcing known steps into the first
stage. While cal_en is high, the residue amplifier's calibration unit, which is one DAC unit,
samples vcm in phi1 and takes vrefp (cal_up high) or vrefn (cal_up low) in phi2. The residue
therefore moves by −c·Ga·delta1/2, with c = +1 for cal_up high and c = −1 for cal_up low, which is
2 LSB2 (0.267 V) at the nominal gain. Two dither units on the p side swing from vcm to vrefp or
vrefn in the same way. Each lowers the residue when its bit is high and raises it when its bit is
low. The flash keeps its own copy of cal_en and cal_up, taken in phi2, and moves every threshold by
two ladder taps a side (2 LSB2) in the direction of the step, so the step alone never drives the
count to 0 or 7. The logic adds the window shift back before it sums D2 for each sign of c.

.. list-table::
   :header-rows: 1

   * - Control
     - Residue change
     - Flash thresholds
   * - cal_en low
     - none
     - 0, ±0.133, ±0.267 and ±0.400 V
   * - cal_en and cal_up high (c = +1)
     - −266.7 mV
     - 0.267 V lower
   * - cal_en high, cal_up low (c = −1)
     - +266.7 mV
     - 0.267 V higher
   * - dither0 high or low, with cal_en high
     - −18.5 or +18.5 mV
     - unchanged
   * - dither1 high or low, with cal_en high
     - −33.4 or +33.4 mV
     - unchanged

The dither values are those of the schematic at tt. The kit's MIM model gives 9.30 fF and
16.75 fF for the two dither units and 200.6 fF for the feedback capacitance, and each unit swings
by vrefp − vcm = 0.4 V. The smaller unit is larger than an eighth of a DAC unit because 2 um is
the smallest MIM side.

The logic changes cal_en, cal_up and dither on the rise of clk. cal_sync takes them in phi1 and
holds them through the phi2 that forms the residue, so the controls set on the rise that starts
cycle n act on residue n and, through the flash's own copy, on the window that decides it.

Record
------

The record is made by `make cal-sequence`, which runs benches/cal_sequence.py through signoff sim
at tt. The script first simulates the RTL of the logic (weyhybrid_logic and the modules under rtl/)
in Icarus from reset, with d1 and d2 held at the thermometer codes 000111 and 0001111 and
cal_start asserted for one clock, and reads cal_en, cal_up and dither 1 ns after each rise of clk.
It then drives the whole circuit with that sequence from PWL sources, each changing 0.3 ns after
the rise of clk with 0.1 ns edges, through 200 ohm. cal_en rises on the rise of clk that starts
cycle 16, so the record holds 16 cycles without calibration and 24 with it. The input is the
−6 dBFS tone at 195.3 kHz of the tone record, starting with the clock, and the loop is busy
throughout.

Every analog block is transistors. The residue amplifier is its extracted netlist (Magic,
capacitance only, parallel fingers merged), and every other block is its schematic.

The expected residue of a cycle is 2·(U + 2·X1 + X2 − D1·delta1) plus the change in the table
above, from the U, X1 and X2 that the circuit sampled and the D1 that it decided. Its expected
count is the flash count of that residue against the moved thresholds. A cycle is judged only
when its residue lies more than 30 mV from every moved threshold, as in the residue consistency
row of adc_dc.

Results
-------

The figures come from one run of benches/cal_sequence.py through signoff sim at tt, the run that
`make cal-sequence` makes, with the controls from the RTL of the logic, the extracted residue
amplifier and every other block as schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Meaning
   * - calibration_cycles
     - 24
     - cycles with cal_en high, 13 with c = +1 and 11 with c = −1, all four dither states present
   * - control_errors
     - 0
     - cycles whose controls in cal_sync during phi2, or in the flash's copy during the next phi1, differ from the logic's
   * - window_errors
     - 0 of 12 judged
     - calibration cycles whose count differs from that of the expected residue against the moved window
   * - window_errors_residue
     - 0 of 13 judged
     - the same against the residue that the circuit formed
   * - clipped
     - 0
     - calibration cycles with a count of 0 or 7
   * - d2_step_mean
     - 3.49 LSB2
     - mean window-corrected D2 over the c = −1 cycles less that over the c = +1 cycles
   * - d2_step_expected
     - 3.48 LSB2
     - the same from the expected counts of the same cycles
   * - fit_step_mv
     - −262.9 mV (1.972 LSB2)
     - residue change for c = +1, from the fit below
   * - fit_gain
     - 1.952
     - gain from W − D1·delta1 to the residue, from the fit below
   * - fit_dither0_mv, fit_dither1_mv
     - −22.7, −26.2 mV
     - residue change for a high dither bit, from the fit below
   * - fit_offset_mv
     - +17.5 mV
     - residue offset in the calibration cycles, from the fit below
   * - residue_error_mv
     - 32.7 mV
     - largest difference between the residue and its expected value in the calibration cycles
   * - cpu_s_per_cycle
     - 9.82 s
     - CPU time a cycle, counted over the two threads that ngspice then ran

The residue step and the flash window move together in every calibration cycle. Every judged
count equals the count that the moved window calls for, and no count is 0 or 7. Five calibration
cycles (19, 26, 30, 34 and 39) hold residues beyond ±0.4 V, which a fixed window would have read
as 0 or 7.

D2 corrected for the window is the count less 3.5 with the window shift added back (−2 LSB2 for
c = +1, +2 LSB2 for c = −1), as the logic sums it. An ideal stage gives 2·Ga = 4 for d2_step_mean
on average over a long calibration. Over 13 and 11 cycles the two groups also differ in their
residues without the step, and the expected counts of the same cycles give 3.48, so the shortfall
from 4 lies in the sample and not in the circuit. The record shows the direction of the step and
the window's correction. It is too short to measure G.

A least-squares fit over the 24 calibration cycles, residue = gain·(W − D1·delta1) + step·c +
dither0·s0 + dither1·s1 + offset with s = ±1 for a high or low bit, leaves 0.24 mV rms on the
table of the run. The step is 1.4% below its nominal 266.7 mV and the gain of W is 2.4% below 2,
so in this record the step in LSB2 is 1.0% above the gain of the signal path. The dither units
differ more from the schematic's values, mostly because the extracted netlist couples bd0_p to
sump (2.9 fF) and bd1_p to sumn (4.7 fF). The recombination removes the dither as G/16 and G/8
LSB2 (16.7 and 33.3 mV at the residue for G = 2). In this layout it therefore leaves 6.0 mV of
dither0 in y during calibration and takes 7.1 mV too much of dither1 out, each with a sign that
follows its bit and zero on average. Without calibration (cycles 6 to 15) the residue sits
12.9 mV above its expected value on average.

.. image:: plots/cal_sequence_tt.png

Residue (top) and flash count (bottom) of every cycle of the record. Filled markers are measured
and open markers expected, grey with cal_en low, red for c = +1 and blue for c = −1. Crosses are
the counts with the window shift added back. In cycles 2 to 5, during the start-up of the
converter, the residue does not yet follow its expected value. The picture comes from the run above
(`make cal-sequence`, benches/plot_tone.py with --calibration).

First calibration cycles
------------------------

Cycles 14 and 15 run without calibration, and cycle 16 is the first with cal_en high. U, X1, X2
and the residues are differential, in volts, and the counts are flash counts (0 to 7).

=====  ======  ======  =======  =======  ==  ======  ======  ======  ==  =======  ========  =====  ========
Cycle  cal_en  cal_up  dither0  dither1  c   U       X1      X2      D1  Residue  Expected  Count  Expected
=====  ======  ======  =======  =======  ==  ======  ======  ======  ==  =======  ========  =====  ========
14     0       0       0        0        0   0.311   0.115   −0.002  +2  0.024    0.010     4      4
15     0       0       0        0        0   0.325   −0.107  0.113   +1  −0.068   −0.083    3      3
16     1       1       0        0        +1  0.339   −0.048  0.006   +1  −0.230   −0.249    4      4
17     1       1       0        0        +1  0.351   0.024   −0.041  +1  −0.017   −0.031    5      5
18     1       1       1        0        +1  0.362   0.109   −0.017  +2  −0.184   −0.192    4      4
19     1       0       0        1        −1  0.372   −0.061  0.092   +1  0.424    0.403     5      5
20     1       1       1        1        +1  0.380   0.044   0.031   +2  −0.359   −0.384    3      3
21     1       1       1        0        +1  0.387   −0.107  0.075   +1  −0.278   −0.289    3      3
22     1       0       0        1        −1  0.393   0.013   −0.032  +2  −0.008   −0.040    1      1
23     1       1       0        0        +1  0.397   −0.126  −0.018  0   0.049    0.037     6      6
24     1       0       0        0        −1  0.399   0.268   −0.144  +3  0.312    0.301     4      4
25     1       1       1        1        +1  0.400   −0.130  0.123   +1  −0.301   −0.325    3      3
26     1       1       1        0        +1  0.400   0.003   −0.006  +2  −0.504   −0.520    2      2
27     1       0       1        1        −1  0.397   −0.130  −0.003  +1  −0.026   −0.049    1      1
=====  ======  ======  =======  =======  ==  ======  ======  ======  ==  =======  ========  =====  ========

The whole table of the run is cal_sequence.txt in the run folder.

Limits of the record
--------------------

The record covers the typical corner without mismatch. Transient devices are silent, so it holds
no noise. A 40-cycle run takes about 7 minutes of CPU at tt and longer at the slow corners, so the
record is a make target and not a CI row. The calibrated G and its 1% bound are judged on the
real-number model.
