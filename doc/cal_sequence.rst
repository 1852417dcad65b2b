Calibration sequence record
===========================

The foreground calibration measures the residue gain G by forcing known steps into the first
stage. It first raises cal_hold, and from the next sample the converter's input is held at vcm
(input_hold opens the sampling switches of INT1, the sub-ADC and the residue amplifier and joins
their plates to vcm), while fine_dither adds −3, −1, +1 or +3 sixteenths of delta1 to INT1's
input. Sixty-four samples later the forced steps start. While cal_en is high, the residue amplifier's calibration unit, which is one DAC unit,
samples vcm in phi1 and takes vrefp (cal_up high) or vrefn (cal_up low) in phi2. The residue
therefore moves by −c·Ga·delta1/2, with c = +1 for cal_up high and c = −1 for cal_up low, which is
2 LSB2 (0.267 V) at the nominal gain. Two dither units on the p side swing from vcm to vrefp or
vrefn in the same way. Each lowers the residue when its bit is high and raises it when its bit is
low. The flash takes its taps in phi2 with cal_sync's cal_en and cal_up, and moves every threshold by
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
cycle n act on residue n and on the window that decides it. cal_hold and fine_dither are taken the
same way, and input_hold takes the hold again in phi2, so the input of cycle n + 1 is the first held.

Record
------

The record is made by `make cal-sequence`, which runs benches/cal_sequence.py through signoff sim
at tt. The script first simulates the RTL of the logic (weyhybrid_logic and the modules under rtl/)
in Icarus from reset, with d1 and d2 held at the thermometer codes 000111 and 0001111 and
cal_start asserted for one clock, and reads cal_en, cal_up, dither, cal_hold and fine_dither 1 ns
after each rise of clk.
It then drives the whole circuit with that sequence from PWL sources, each changing 0.3 ns after
the rise of clk with 0.1 ns edges, through 200 ohm. cal_hold rises on the rise of clk that starts
cycle 16 and cal_en on that of cycle 80, so the record holds 16 cycles without calibration, 64
with the input held before the steps and 24 with them. The input is the
−6 dBFS tone at 195.3 kHz of the tone record, starting with the clock, and the loop is busy
throughout.

Every analog block is transistors. The residue amplifier is its extracted netlist (Magic,
capacitance only, parallel fingers merged), and every other block is its schematic.

The expected residue of a cycle is 2·(U + 2·X1 + X2 − D1·delta1) plus the change in the table
above, from the U, X1 and X2 that the circuit sampled and the D1 that it decided, with U = 0 for
every cycle whose phi1dh pulsed (the held input). Its expected
count is the flash count of that residue against the moved thresholds. A cycle is judged only
when its residue lies more than 30 mV from every moved threshold, as in the residue consistency
row of adc_dc.

Results
-------

The figures come from one run of benches/cal_sequence.py through signoff sim at tt on the tree of
8d84925, the run that
`make cal-sequence` makes, with the controls from the RTL of the logic, the extracted residue
amplifier and every other block as schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Meaning
   * - held_samples, hold_errors
     - 87, 0
     - cycles whose plates were joined to vcm (phi1dh high in phi1), and cycles where that differs from
       cal_hold of the cycle before
   * - fine_dither_states
     - 4
     - INT1 dither codes seen in the held cycles
   * - int1_step_error_mv
     - 4.45 mV
     - largest difference in the held cycles between X1's step and U − D1·delta1 plus the dither, U = 0
   * - calibration_cycles
     - 24
     - cycles with cal_en high, 13 with c = +1 and 11 with c = −1, all four dither states present
   * - control_errors
     - 0
     - cycles whose controls in cal_sync during phi2 differ from the logic's
   * - window_errors
     - 0 of 13 judged
     - calibration cycles whose count differs from that of the expected residue against the moved window
   * - window_errors_residue
     - 0 of 13 judged
     - the same against the residue that the circuit formed
   * - clipped
     - 0
     - calibration cycles with a count of 0 or 7
   * - d2_step_mean
     - 3.63 LSB2
     - mean window-corrected D2 over the c = −1 cycles less that over the c = +1 cycles
   * - d2_step_expected
     - 3.80 LSB2
     - the same from the expected counts of the same cycles
   * - fit_step_mv
     - −260.5 mV (1.954 LSB2)
     - residue change for c = +1, from the fit below
   * - fit_gain
     - 1.956
     - gain from W − D1·delta1 to the residue, from the fit below
   * - fit_dither0_mv, fit_dither1_mv
     - −19.4, −34.9 mV
     - residue change for a high dither bit, from the fit below
   * - fit_offset_mv
     - −1.3 mV
     - residue offset in the calibration cycles, from the fit below
   * - residue_error_mv
     - 11.6 mV
     - largest difference between the residue and its expected value in the calibration cycles
   * - cpu_s_per_cycle
     - 5.03 s
     - CPU time a cycle, one ngspice thread

The input is held from cycle 17, the first after cal_hold rises, and U taken by the loop is then
zero while the tone at the pins runs on. X1 steps by −D1·delta1 plus INT1's dither in every held
cycle, within 4.45 mV of that sum. The residue step and the flash window move together in every
calibration cycle. Every judged count equals the count that the moved window calls for, and no
count is 0 or 7. Five calibration cycles (85, 88, 89, 90 and 96) hold residues beyond ±0.4 V, which
a fixed window would have read as 0 or 7.

D2 corrected for the window is the count less 3.5 with the window shift added back (−2 LSB2 for
c = +1, +2 LSB2 for c = −1), as the logic sums it. An ideal stage gives 2·Ga = 4 for d2_step_mean
on average over a long calibration. Over 13 and 11 cycles the two groups also differ in their
residues without the step, and the expected counts of the same cycles give 3.80, so the shortfall
from 4 lies in the sample and not in the circuit. The record shows the hold, the dither, the
direction of the step and the window's correction. It is too short to measure G.

A least-squares fit over the 24 calibration cycles, residue = gain·(W − D1·delta1) + step·c +
dither0·s0 + dither1·s1 + offset with s = ±1 for a high or low bit, gives a step 2.3% below its
nominal 266.7 mV and a gain of W 2.2% below 2, so in this record the step in LSB2 is 0.1% below
the gain of the signal path. The recombination removes the residue dither as G/16 and G/8 LSB2
(16.7 and 33.3 mV at the residue for G = 2), so in this layout it leaves 2.7 mV of dither0 and
1.6 mV of dither1 in y during calibration, each with a sign that follows its bit and zero on
average. Outside the calibration cycles the residue sits 14.9 mV below its expected value on
average, with the input held or not.

.. image:: plots/cal_sequence_tt.png

The input at the pins and as the loop took it, X1 and INT1's dither (top), the residue (middle) and
the flash count (bottom) of every cycle of the record. The dotted line marks the first held cycle
and the dashed one the first with cal_en high. Filled markers are measured and open markers
expected, grey with cal_en low, red for c = +1 and blue for c = −1. Crosses are
the counts with the window shift added back. In cycles 2 to 5, during the start-up of the
converter, the residue does not yet follow its expected value. The picture comes from the run above
(`make cal-sequence`, benches/plot_tone.py with --calibration).

First calibration cycles
------------------------

Cycles 78 and 79 are held without the steps, and cycle 80 is the first with cal_en high. Held is 1
where the input was held at vcm, so U is zero. X1, X2 and the residues are differential, in volts,
and the counts are flash counts (0 to 7).

=====  ======  ======  =======  =======  ==  ====  ======  ======  ==  =======  ========  =====  ========
Cycle  cal_en  cal_up  dither0  dither1  c   Held  X1      X2      D1  Residue  Expected  Count  Expected
=====  ======  ======  =======  =======  ==  ====  ======  ======  ==  =======  ========  =====  ========
78     0       0       0        0        0   1     0.025   0.093   +1  −0.259   −0.247    2      2
79     0       0       0        0        0   1     −0.188  0.118   −1  0.009    0.016     4      4
80     1       1       0        0        +1  1     0.093   −0.070  0   0.021    0.019     6      6
81     1       1       0        0        +1  1     0.077   0.023   +1  −0.384   −0.395    3      3
82     1       1       1        0        +1  1     −0.240  0.100   −2  0.053    0.054     6      6
83     1       0       0        1        −1  1     0.342   −0.140  +2  0.263    0.273     3      4
84     1       1       1        1        +1  1     −0.172  0.201   −1  −0.074   −0.071    5      5
85     1       1       1        0        +1  1     0.077   0.029   +1  −0.410   −0.419    2      2
86     1       0       0        1        −1  1     −0.205  0.106   −1  0.171    0.177     3      3
87     1       1       0        0        +1  1     0.009   −0.099  0   −0.366   −0.377    3      3
88     1       0       0        0        −1  1     −0.043  −0.090  −1  0.491    0.501     5      5
89     1       1       1        1        +1  1     0.171   −0.133  +1  −0.430   −0.434    2      2
90     1       1       1        0        +1  1     −0.078  0.038   0   −0.478   −0.489    2      2
91     1       0       1        1        −1  1     −0.129  −0.040  −1  0.141    0.150     3      3
=====  ======  ======  =======  =======  ==  ====  ======  ======  ==  =======  ========  =====  ========

The whole table of the run is cal_sequence.txt in the run folder.

Limits of the record
--------------------

The record covers the typical corner without mismatch. Transient devices are silent, so it holds
no noise. The 104-cycle run takes about 9 minutes of CPU at tt and longer at the slow corners, so
the record is a make target and not a CI row. The calibrated G and its 1% bound are judged on the
real-number model.
