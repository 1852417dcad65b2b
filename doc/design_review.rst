Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
were given only the requirements and the plan. They worked concrete cases through
it by hand and with short behavioural runs of the loop equations. A second reading
of the plan and the specification added the cases marked R2, which nothing had
simulated when they were raised. Each fault below names the test or run that covers
it. A case marked open is on the pending list (signoff/pending) and is not yet covered.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - D2 is counted in half steps of the sub-ADC but was divided by G as if in
       whole steps. The correction then inverts the first-stage error instead of
       cancelling it, and a -6 dBFS tone drops from about 71 dB to about 59 dB.
       The DC rows cannot see it, because the shaped term sums to nothing.
     - serious
     - y = 8192 D1 + (1 - z^-1)^2 (4096 D2 / G), with G the residue gain (nominal 2).
     - tests/test_recombine.py: an ideal behavioural loop's tone through the RTL in Icarus
       reads at least 70 dB (71.8 dB, behavioural loop, not the transistors), and the same record with the D2 weight doubled reads below
       64 dB (59.3 dB). The logic testbench's known-answer case (benches/logic.py,
       case known_answer) calibrates the ideal model and reads 70.25 dB against its 70 dB bound, and tests/test_model.py
       holds the ideal model to the 70.7 dB of the plan's quantization budget and fails it with the
       D2 weight doubled. The sndr row holds the model at every corner.
   * - DR-2
     - The forced half step fills the flash range during calibration, so any sub-ADC
       error clips the residue and biases G by 1 to 2%.
     - serious
     - The flash window moves two taps with the forced step, and the logic adds the
       shift back.
     - gain_calibration row: the model's calibration at every corner draws its sub-ADC offsets
       from the comparator's own mismatch run, referred to W (about 11 mV sigma against the
       9.4 to 9.6 mV that subadc_threshold measures), and the logic testbench's gain cases run
       with sub-ADC offsets at the 67 mV budget (three sigma). calibration_window and the
       transistor record of make cal-sequence show the window moving with the step, with no
       clipped count.
   * - DR-3
     - With a residue gain below 2 the last flash bin is narrow, and the mean of D2
       is biased by 0.7% at Ga = 1.94.
     - serious
     - Two dither units give +/-LSB2/8 +/-LSB2/4 on their own bits during calibration.
     - Logic testbench gain cases at Ga = 1.8, 2.0 and 2.2 (G within 0.54% of each), and the
       gain_calibration row at every corner, whose model takes the drawn dither steps and the
       calibration unit's step from the extracted amplifier's block run.
   * - DR-4
     - Flash offsets bias the difference of means by about 0.12% of G per mV.
     - serious
     - The moving window cancels flash offsets to first order, and the model draws them
       from the measured sigma.
     - gain_calibration row: the model draws flash offsets with a fixed seed from the
       comparator's mismatch run at each corner, referred to the residue by 2.5, the ratio that
       flash_threshold measures with the flash's joined plates (6.3 to 6.4 mV of sigma). The
       logic testbench's gain cases draw them at the review's 5.5 mV.
   * - DR-5
     - The DACs would close on the previous decision for up to 3 ns of phi2, since D1
       arrives late, and kick the residue amplifier and INT1 by up to a volt.
     - serious
     - Return-to-zero comparator outputs. Every DAC switch is driven by its own
       comparator output, which is low until the decision and low again after phi2d.
     - residue_step (the sub-ADC's own decisions, and u = +0.37 V after -0.37 V, so a residue
       after one of the opposite sign) and the DAC gates in the adc_dc waveforms.
   * - DR-6
     - With beta = 0.1 and 550 MHz the residue needs 22.3 ns to settle to 0.5%, and a
       60 degree phase margin rings past the limit.
     - serious
     - Unity-gain frequency at least 650 MHz and 65 to 75 degrees at both slow corners,
       with beta from the real capacitors.
     - residue_ac and residue_step on the extracted amplifier in the converter's wiring: 0.366%
       at ss_hot and 0.146% at ss_cold, and 887 MHz at ss_hot (signoff sim on the tree of
       54bc72e).
   * - DR-7
     - The thermometer DAC of INT1 is unshaped, and the SNDR budget had no line for
       its unit mismatch.
     - serious
     - Budget line from the kit's MIM matching (0.47%·um), about 0.7e-9 V^2.
     - sndr row: the model draws INT1's six DAC unit errors with a fixed seed from the kit's
       coefficient and the drawn 11 by 11 um unit (0.043% sigma) at every corner.
   * - DR-8
     - Capacitors that sample at 0.6 V and return to vcm in phi2 lift the residue
       amplifier's input common mode until its tail leaves saturation at ss_cold. With
       all three adder capacitors on the taps the thresholds land at four times the tap.
     - serious
     - The X capacitors are shorted p to n in phi2, and only the U capacitor of each
       adder takes the tap pair.
     - make op (schematic): each OTA's operating point in both phases at ss_cold and ff_hot, with
       every device's margin to saturation (at least 25 mV, in the residue amplifier's bias
       sink at ss_cold). The sub-ADC wiring is in spice/subadc.spice.
   * - DR-9
     - A 200-cycle transistor tone has six bins in band, and its SNDR spreads from 48 to
       77 dB with the start phase.
     - serious
     - The transistor tone row is replaced by dc_code_typical. The long tone is a
       recorded make target.
     - dc_code_typical and make tone.
   * - DR-10
     - After calibration the NTF still holds the last forced steps, and a DC input puts
       every calibration residue on a threshold.
     - minor
     - The logic removes the known step and dither from D2 before the NTF. The DC case was
       first answered with cal_fail (fewer than three codes a sign, or a span of D1 under 16 over
       blocks of 16 samples); since M-4 the calibration holds the input at vcm and dithers INT1,
       so it no longer depends on the input and cal_fail tests the gain range alone.
     - Logic testbench: case exit compares y sample by sample with an uncalibrated twin
       through the calibration and 32 samples after it: no code is more than one dithered flash
       code apart (7168 LSB at most, bound 8200). A copy of the logic that adds the window shift
       back but leaves the step in reads 23552 LSB and fails 61586 codes. Cases dc_zero,
       dc_plus_half and dc_minus_half calibrate G within 1% of Ga with the input held.
   * - DR-11
     - The INT1 OTA noise is 2.3e-9 to 2.9e-9 V^2 in band, not 1.4e-9, and X1 reaches
       +/-0.4 V once sub-ADC errors are counted.
     - minor
     - Cs1 raised to 1.5 pF, thermal budget 2.6e-9 V^2, integrator swing budgets
       +/-0.4 V and +/-0.2 V.
     - make noise (schematic): 1.75e-9 V^2 at tt and 2.40e-9 V^2 at ff_hot, an estimate from .noise
       with in-band flicker counted directly (R3-5; doc/failures/int-noise-referral.md gives the
       referral). X1 and X2 peaks are printed by adc_dc (at most 0.26 V and 0.14 V at +/-0.5
       of full scale, signoff run, extracted residue amplifier).
   * - R2-1
     - In phi2 INT2's input plates were only shorted p to n, so nothing restored the
       summing-node common mode after injection or power-up.
     - serious
     - Both Cs2 input plates go to the driven vcmo_int in phi2.
     - int2_cm_recovery row: 30 cycles after a 0.6 V start the summing nodes sit within 10 mV
       of vcmi.
   * - R2-2
     - A swapped, stuck or late residue path leaves the mean of 32 codes unchanged,
       since the NTF has no gain at DC, so every DC row passes.
     - serious
     - adc_dc computes the residue that U, X1, X2 and D1 call for in each cycle and
       counts the cycles whose D2 is not its flash code, outside 30 mV of a threshold.
     - residue_consistency row (adc_dc.d2_mismatches = 0), and tests/test_decisions.py
       with a swapped and a late record.
   * - R2-3
     - The flash window follows cal_up, which may change before the flash decides the
       residue formed with its old value, so half the calibration cycles clip.
     - serious
     - The calibration controls are taken in phi1 by cal_sync and held through the phi2 that forms
       the residue. The logic changes them on the rise of clk. A copy taken in phi2 alone was not
       enough, because phi2 ends about 1 ns after that edge (doc/failures/flash-window-timing.md).
       Since the flash takes its taps in that same phi2 (doc/failures/flash-thresholds-in-operation.md),
       its window follows cal_sync's copy directly.
     - calibration_window row: cal_step toggles cal_up on the clock edge through the residue
       amplifier and the flash, and no cycle's flash count moves with the step. The whole circuit
       through a calibration is open with the calibration logic.
   * - R2-4
     - The top level gave no valid flags, so logic clocked at the wrong edge reads D1 as
       it returns to zero.
     - serious
     - d1 and d2 are held by latches inside the converter until the next decision. The
       logic takes d1 on the rise of clk and d2 on its fall.
     - adc_dc samples the held outputs at exactly those edges. The flow's input delays
       are open with the flow.

Review of the first circuit
---------------------------

The landed netlists were read against the plan and single blocks were run at the locked
corners and at crossings of process, supply, temperature and passives. The cases below are
the faults that the locked rows could not see. Each has a row of the project's own or a
recorded run, and the crossings are held by signoff/crossed.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - bootstrap_switch at ff, 1.89 V and 125 C with the input near 1.3 V: the boosted gate
       sat at 2.8 V, one device saw 2.20 V from source to gate and another 2.05 V from drain
       to source as the clock fell, beyond the 1.95 V range of the kit's 1.8 V models.
     - serious
     - The node that turns the boost device on swings only between the bottom plate and vdda,
       on a slow local copy of the clock. The gate is released through a weak long device
       under a low-threshold cascode, and the bottom plate and gate stay grounded until the
       boost device is off (doc/failures/bootstrap-switch-stress.md).
     - bootstrap_stress row at every corner and crossing: 1.926 V worst at ff_hot and
       1.929 V at ff 1.89 V -40 C (schematic). The main switch's gate stands 2.71 to 2.88 V
       above its bulk while on, by design.
   * - R3-2
     - The non-overlap gap of clock_gen was 0.37 ns at tt and 0.25 ns at ff 1.89 V -40 C,
       against 0.4 to 1.5 ns, where the sub-ADC's U plate switches come closest to joining
       the input to a ladder tap.
     - serious
     - Longer back-off inverters (0.5 and 0.6 um channels).
     - clock_nonoverlap row: the gap between the 10% points of the two edges is at least
       0.4 ns at every corner and crossing (0.50 ns at ff_hot, 0.47 ns at ff -40 C, schematic).
   * - R3-3
     - The stated strobe delays were not the circuit's. strobe1 came 0.24 to 0.51 ns after
       phi2, while the sub-ADC U plates were still short of their taps, and strobe2 came 1.6
       to 2.4 ns into phi1 behind a poly and MIM delay that does not track the MOS tap gates.
     - minor
     - strobe1 waits on two 0.6 um inverters and strobe2 on four 1 um inverters, and both
       fall with their delayed phase. The datasheet takes every delay from clock_timing. The
       sub-ADC threshold bench also found the slice's threshold pulled low by kickback
       through weak tap gates, and those gates were widened
       (doc/failures/subadc-tap-gate-kickback.md).
     - clock_timing at every corner and crossing, and the subadc_threshold and
       flash_threshold rows, which run from clock_gen's own strobes.
   * - R3-4
     - On a fresh clone, `make typical` printed every row met at tt and then ended in an
       error, because adc_dc cannot print the agreement figure before the model exists.
     - minor
     - `make typical` runs signoff/typical/typical.toml, the tt rows that the built circuit
       can meet, and then lists the open rows of signoff/pending with their reasons.
     - `make typical` on a fresh clone with an empty HOME: SIGNOFF PASS for the 19 rows at tt,
       then the open rows, and status 0 (15 minutes, 50 minutes of CPU).
   * - R3-5
     - int1_noise folded all of the OTA's noise by 2·band/fs, so the in-band flicker noise
       counted at about a sixteenth of its weight (3.1e-10 V^2 at tt).
     - minor
     - The white part of each OTA device's noise is folded, and its flicker part is
       integrated directly from the lowest bin of a 2^14-sample record to 625 kHz
       (doc/failures/int1-noise-flicker-folding.md).
     - make noise (schematic, .noise estimate): 1.75e-9 V^2 at tt, 2.28e-9 at ss_hot and
       2.40e-9 at ff_hot against the 2.6e-9 V^2 budget.

Review of the built converter
-----------------------------

The built converter was run where no row looked: the model on inputs outside its benches, the
whole circuit through ±1.25 of full scale at tt and ss_hot, and single blocks at tt. The cases
below are its faults. Their rows are the project's own, in signoff/weyhybrid.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The model's integrators had no limit. After 200 samples at 1.1 of full scale its X2 stood
       at 1480 V, and it settled 1261 samples after the input returned, where the transistors
       settled in 16.
     - serious
     - X1, X2 and the residue are limited at the swing that a block run of each OTA and of the
       residue amplifier gives at the corner (benches/block_ota_swing.sp), and the model takes
       int_reset and ovr from the logic.
     - overload_model_agreement (the model on the overload bench's own input, within 2
       cycles of the transistors at tt); model_overload_recovery at every corner.
   * - R4-2
     - No overload mode. After +1.25 of full scale the reading came back 16 to 19 cycles after
       the return, and after −1.25 the loop fell into another idle pattern.
     - serious
     - The overload mode: ovr, int_reset through a phase latch to reset switches on both
       integrators, the D2 history cleared for held samples and y clamped while ovr is high.
       The reset ties the summing nodes to vcmi and shorts the outputs through a transmission
       gate (doc/failures/int-reset-common-mode.md).
     - overload_recovery and overload_sign (overload bench, transistors with the logic in the
       loop, tt and ss_cold); int_reset_hold and int_release (int_reset bench, every corner,
       open at ss_cold); the planted faults int_reset_stuck and overload_release.
   * - R4-3
     - The absolute input range was unstated, and at ±2 of full scale the boosted gate reached
       about 3.6 V against a bulk at vss.
     - serious
     - The range is 0.1 to 1.7 V per side. The main switch and the devices that lift its gate sit
       in an isolated p-well tied to the boot capacitor's bottom plate, and the stress check
       judges all six terminal pairs (doc/failures/bootstrap-input-range.md).
     - bootstrap_stress over 0.1 to 1.7 V at every corner and crossing, which also judges INT1's
       sampling-unit switches.
   * - R4-4
     - The whole-circuit tone at tt read 69.72 dB with its third harmonic at -68.7 dBc, where the
       first circuit read 71.3 dB. The flash's thresholds in operation sat 4.8 to 5.7% inside their
       places while its one-slice bench read 3%, and the error was more than a gain that G absorbs.
     - serious
     - Measured: the plates took charge from the shared taps as phi1 began and the ladder had not
       replaced it by strobe2, and the strobe's kickback reached the two taps of a slice through
       unequal gates. Each slice now samples the residue and its crossed taps together in phi2 on
       separate plates that join in phi1, so no tap is loaded while the comparator decides. The
       threshold bench runs the whole flash after residues of either sign, and the model takes the
       thresholds in operation from that deck (doc/failures/flash-thresholds-in-operation.md).
     - flash_threshold_nominal (within 5 mV without mismatch at every corner) and flash_threshold;
       the model's flash block run at every corner; make tone CYCLES=1024 and make tone-split
       (tt, 1024 samples, tree of 50f7c3f: thresholds within 1 mV of their places, flash part -88.2 dB, 68.70 dB against 70.18 dB for the ideal loop, third harmonic -72.3 dBc at the ideal loop's own -72.9 dBc and -82.9 dBc less the quantization part).
   * - R4-5
     - The transistors' largest stable input was unmeasured, and the model's peak SNDR assumes INT2
       linear at -1 dBFS.
     - minor
     - A transistor record at -1 dBFS.
     - make tone CYCLES=1024 DBFS=-1: 73.55 dB, third harmonic -81.1 dBc, stable, against 75.65 dB for the model on the same input (tt, tree of 50f7c3f). Larger levels were not run.
   * - R4-6
     - The power row counted vdda alone, so no figure of merit could be formed.
     - minor
     - adc_dc prints the power delivered by vdda, vddd, vrefp, vrefn, vcm and ibias, and their
       total.
     - adc_dc (power_total_mw), and the figure of merit in the datasheet.
   * - R4-7
     - A residue formed by the DAC step, switched 2 to 5 ns into phi2, settled to 1.42% at
       ss_hot (residue_step, extracted, drawing of d0619a3).
     - serious
     - OTA branches 1.75 times wider, their current with them.
     - residue_step: 0.366% (CI run of 2048f60).

Review of the modes plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M-1
     - An overload rule on D1 at ±3 alone fired on inputs inside the range.
     - serious
     - ovr needs D1 = +3 with flash count 7 or D1 = −3 with count 0 on six consecutive samples.
       The longest such run on a −1 dBFS tone of 2^14 samples was 5 over 300 seeds with the
       offsets that the model bench draws, and 6 in 4 of 300 seeds with the plan's full offset
       budget.
     - ovr_tone and ovr_dc (model, every corner); logic bench case at ±0.9 of full scale.
   * - M-2
     - The (1 − z⁻¹)² memory of clipped D2 gave y = −4096 on a step from +2 to +0.1 of full scale.
     - serious
     - Both D2 history terms are cleared for every held sample, and y is clamped to ±24576
       while ovr is high.
     - logic bench cases +2 → +0.1 and −2 → −0.1; overload_sign and model_overload_sign.
   * - M-3
     - Power-down left about 100 µA flowing (the ladder 50 µA, the vcm string 42 µA, ibias
       10 µA), and frozen decisions kept feeding a running calibration.
     - serious
     - pd, taken through two registers in the logic (pd_s), opens the ladder at vrefn and the vcm
       string at vss, turns bias_gen's mirrors off (the source of ibias goes off with it), holds
       phi1 high and the strobes low, holds both integrators at zero and parks each OTA's
       common-mode node at vrefn. The logic aborts a running calibration (cal_fail, G kept) and
       holds y_valid and y_dec_valid low for 24 clocks after pd_s falls. The drawn residue
       amplifier has no power-down switches of its own yet, so its bias nodes discharge through
       themselves (open item residue_amp_power_down).
     - pd_current (tt) and pd_current_corners, wake_up (tt and ss_cold) on the power_down bench,
       transistors; make power-down for the four corners; model_wake (model, every corner); the
       planted fault ladder_power_down; logic bench cases pd and pd_calibration.
   * - M-4
     - With the residue dither alone, G was off by up to 5.4% on DC at −0.5, 0 and +0.5 of full
       scale, and the calibration failed below −12 dBFS.
     - serious
     - The logic holds the input at vcm (cal_hold) through the calibration and for 64 samples
       before its sums start, and a pseudo-random dither of −3, −1, +1 or +3 sixteenths of Δ1
       (fine_dither) enters INT1 alone. In the circuit the sampling switches of INT1, the sub-ADC
       and the residue amplifier are held off and their plates joined to vcm by switches beside
       them (input_hold, taken again in phi2 so that no phase is cut short), and INT1 carries two
       dither units of an eighth and a quarter of a DAC unit. cal_fail tests G against 1.8 to
       2.2. Without noise the held loop stays on a lattice of Δ1/16 (G 3.0% off at Ga = 1.95);
       INT1's own noise takes it off, with about 13 times the margin that is needed.
     - gain_calibration_any_input and calibration_fail_any_input (model, every corner); logic
       bench cases dc_zero, dc_plus_half, dc_minus_half, dc_over, dc_under, tone_small,
       gain_outside and abort; int1_hold_leak and int1_dither_step (int1_hold, every corner);
       make cal-sequence.
   * - M-5
     - An OSR change on the fly gave outputs of +452607 and −333207 from a sinc³ marked valid.
     - serious
     - osr is taken through two registers, a change clears the decimator, and y_dec_valid stays
       low until the first output whose whole window follows the change, three output periods at
       the new ratio.
     - logic bench cases osr_up_dc, osr_down_dc and the same on a tone; the planted fault
       osr_change_clear; the decimation bench (SNDR, group delay and droop at each ratio, model).
   * - M-6
     - Four-corner transistor runs of overload did not fit CI, and a tolerance of 256 codes sat
       at the floor of an 8-sample mean.
     - minor
     - One whole-circuit bench of 60 samples at tt and ss_cold in CI, every corner on the model,
       the four-corner transistor run a make target (make overload), and a tolerance of 512 codes.
     - overload bench, model bench, make overload.
