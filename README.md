# Weyhybrid

Weyhybrid is a hybrid delta-sigma/pipelined analog-to-digital converter on the SKY130 1.8 V devices, for the voltage-error path of a digital buck controller. It converts a 1.6 Vpp differential input at 20 MS/s with an oversampling ratio of 16, and its target is 64 dB SNDR over 625 kHz.

The loop is a MASH 2-0. A second-order switched-capacitor loop with input feed-forward quantizes W = U + 2·X1 + X2 with a 2.5-bit pipeline stage: six StrongARM comparators and a seven-level DAC. The stage's residue, amplified by 2, is digitized by a 3-bit flash of the same comparators, and the logic forms

    y = 8192·D1 + (1 − z⁻¹)²·(4096·D2/G)

which cancels the first stage's quantization error and leaves the flash error divided by G and shaped by the loop. The integrators carry only shaped error, so their telescopic OTAs need little gain.

```
             +--------+   X1   +--------+   X2
  U --+----->|  INT1  |---+--->|  INT2  |---+
      |      +--------+   |    +--------+   |
      |          ^        v                 v
      +----------|------> W = U + 2 X1 + X2 (passive adders)
                 |              |                       |
                 |        +-----------+  D1   +-------------+   r   +---------+
                 +--------|  sub-ADC  |------>| residue amp |------>|  flash  |--> D2
                  DAC D1  |  6 cmp    |       |  gain 2     |       |  7 cmp  |
                          +-----------+       +-------------+       +---------+

  d1, d2 (held by latches in the converter) --> capture --> recombine --> y[15:0]
                                                  calibration --> cal_en, cal_up, dither --> converter
                                                  overload    --> int_reset, ovr
                                                  decimator   --> y_dec (osr 8, 16, 32)
  pd --> synchroniser --> pd_s --> converter (currents off, phases held, integrators at zero)
```

Every block is a hand-written SPICE subcircuit under spice/, one block a file, with the reasons for its sizes beside the devices. The residue amplifier is also drawn, by one klayout.db script (layout/residue_amp.py), and the converter simulates its extracted netlist. The logic is SystemVerilog under rtl/: capture, recombine, a foreground calibration of G, the overload detector, a sinc³ decimator and the top weyhybrid_logic, which goes through the kit's stock OpenROAD flow (flow/). In overload the logic holds both integrators at zero through int_reset, drops the D2 history of the held samples and clamps y to full scale, and the converter accepts inputs from 0.1 to 1.7 V per side. A calibration holds the converter's input at vcm and dithers INT1, so it works on any input. pd turns the converter's currents off and the logic holds its valid flags through the wake-up, and y_dec gives y decimated by 8, 16 or 32 (osr). A real-number SystemVerilog model of the analog part (model/) runs under the same RTL in Icarus, with its parameters from block runs at each corner. The design and its faults are described in doc/datasheet.rst and doc/design_review.rst, and each design failure met so far has a note in doc/failures/.

## Results

Every figure below comes from the whole `signoff run signoff/weyhybrid.toml` that `make test` ran in `bash .ci/run` on a fresh clone of commit 2048f60 with an empty HOME, at the four locked corners, unless the run named says otherwise (the commit after it changes documents only). Benches that hold the residue amplifier simulate its drawn and extracted netlist, and every other block is simulated as its schematic with estimated wire loads. The model takes its parameters from block runs of those same netlists at each corner. The run ended in SIGNOFF OPEN: every row of the specification and every planted fault passed, and the two rows of the project's own that stand on signoff/pending failed at ss_cold as listed there. residue_amp.toml ended in SIGNOFF PASS.

| Row (specification) | Limit | Result | Source and run |
|---|---|---|---|
| SNDR after calibration, -6 dBFS near 200 kHz, 625 kHz band (model), every corner | at least 64 dB (stretch 68 dB) | 68.88 dB worst (tt), 69.71 dB best (ss_cold); the stretch row is met at every corner | model bench, model |
| Calibrated G against the extracted residue gain at the same corner (model) | at most 1% | 0.86% worst (tt), 0.04% (ss_cold) | model bench, model |
| Mean of 32 codes after 16 settling cycles, DC at -0.5, 0 and +0.5 of full scale, every corner, from a start with every supply, reference and ibias ramped from zero over 100 ns and the clock started 100 ns later | at most 0.5% of full scale | 0.13% worst (ss_cold and ff_hot at +0.5), 0 at tt. A start with the supplies already up and the clock running reads higher at ss_cold (0.39% at ±0.5, the adc_dc deck without its ramps and with an operating point in place of uic, run outside signoff on the tree of 54bc72e), still within the limit | adc_dc, extracted residue amplifier |
| Mean code of the model against the transistors, same DC input and corner | at most 0.5% | 0.13% worst (ss_cold and ff_hot at +0.5) | adc_dc, model and extracted residue amplifier |
| The same at the typical corner alone | at most 0.5% | 0 | adc_dc |
| Analog supply power, typical corner, converting | at most 6 mW | 3.79 mW (4.10 mW with vddd, the references and ibias) | adc_dc |
| INT1 OTA with its SC load: DC gain, phase margin, CMFB phase margin | at least 40 dB, 60 deg, 60 deg | 60.6 dB, 84.6 deg, 99.2 deg (worst corners) | ota_int1_ac, schematic |
| INT2 OTA, the same | at least 40 dB, 60 deg, 60 deg | 58.8 dB, 87.0 deg, 97.0 deg | ota_int2_ac, schematic |
| Residue amplifier OTA, the same | at least 40 dB, 60 deg, 60 deg | 50.4 dB, 94.6 deg, 90.5 deg | residue_ac, extracted |
| Residue 22 ns into phi2 against its final value, slow corners, worst of four residues that the DAC step forms, in the converter's wiring | at most 0.5%, extracted | 0.366% (ss_hot), 0.146% (ss_cold) | residue_step, extracted |
| Comparator offset sigma, 30 mismatch samples | at most 8 mV | 2.55 mV worst (tt); 2.49 to 2.55 mV over the corners | comparator_offset, schematic |
| Self-checking testbench of the logic around the model | 0 failures | 0 of 25 cases, one listed miss (gain_2.0 at 69.71 dB against 70 dB) | logic bench, Icarus |
| Outputs of the logic unknown after reset | 0 | 0 | logic bench, Icarus |
| Worst setup and hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 ns | 7.56 ns (setup, slow), 0.174 ns (hold, fast); 5,860 cells | flow bench, stock OpenROAD flow on sky130hd |
| Routing violations of the routed logic | 0 | 0 (router DRC and antenna nets) | flow bench |

The project holds rows of its own, each met at the corners named unless it says open:

| Row | Limit | Result | Source |
|---|---|---|---|
| residue_consistency: cycles whose D2 is not the flash code of the residue that U, X1, X2 and D1 call for, outside 30 mV of a threshold | 0 | 0 at every corner | adc_dc |
| int2_cm_recovery: INT2 summing nodes against vcmi 30 cycles after a 0.6 V start | at most 10 mV | 0.77 mV (ff_hot) | schematic |
| calibration_window: flash counts that move with a toggling calibration step | 0 | 0 at every corner | cal_step, extracted residue amplifier |
| bootstrap_stress: worst voltage on any terminal pair of any bootstrap_switch device, INT1 sampling-unit switch or INT1 input-hold switch, inputs 0.1 to 1.7 V | at most 1.95 V | 1.939 V (ff_hot, a sampling-unit pfet; the hold switches 1.836 V) | schematic |
| clock_nonoverlap: smaller non-overlap gap, 10% to 10% | at least 0.4 ns | 0.496 ns (ff_hot) | clock_timing, schematic |
| subadc_threshold: sub-ADC threshold error in W, mean ± 3 sigma of 30 samples, tt and ss_hot | within ±67 mV | -54.6 mV worst (tt) | schematic |
| flash_threshold: flash threshold error at the residue, the whole flash after residues of either sign, the same | within ±67 mV | +21.6 mV worst (tt), six bisection steps over ±40 mV | schematic |
| flash_threshold_nominal: the same without mismatch, every corner | within ±5 mV | ±0.63 mV, the bracket of the bisection | schematic |
| residue_gain_range and residue_gain_spread: residue gain of 30 samples, tt and ff_hot | 1.8 to 2.2, sigma at most 0.01 | 1.922 to 1.975, sigma 0.0079 (ff_hot) | extracted |
| overload_recovery and overload_sign: the whole circuit with the logic in the loop, +1.25 → +0.5 and -2 → -0.1 of full scale, tt and ss_cold | at most 10 cycles, 0 codes | 7 cycles, 0 | overload bench, transistors, 3.9 s of CPU a cycle |
| overload_model_agreement: the model's recovery on the same input against the transistors, tt | at most 2 cycles | 0 | overload bench |
| ovr_tone and ovr_dc: ovr on a -1 dBFS tone of 2^14 samples and on DC at 19 levels inside ±0.9 of full scale, every corner | 0 samples | 0 | model bench, model |
| model_overload_recovery and model_overload_sign: five pairs of overload steps, every corner | at most 10 cycles, 0 codes | 7 cycles, 0 | model bench, model |
| int_reset_hold: X1 and X2 in held samples, every corner | at most 10 mV | 5.8 mV (ss_hot); open at ss_cold, 20.4 mV | int_reset, schematic |
| int_release: X1 and X2 two samples after the release against a clean start, every corner | at most 10 mV | 5.5 mV (ss_hot); open at ss_cold, 37.6 mV | int_reset, schematic |
| int_release_step: one integration step after the release, u = 100 mV, every corner | 95 to 105 mV | 98.4 mV (ff_hot) to 100.0 mV | int_reset, schematic |
| gain_calibration_any_input and calibration_fail_any_input: G against Ga for calibrations on DC at -1, -0.5, 0, +0.5, +1 and ±2 of full scale and on tones of -40 and -1 dBFS, every corner | at most 1%, no cal_fail | 0.86% (tt), 0 | model bench, model |
| model_wake: 32-code mean by 2 µs after pd falls against its settled value, every corner | at most 0.5% of full scale | 0.28% (ff_hot) | model bench, model |
| int1_hold_leak and int1_dither_step: INT1's step with the input held, +2 against -2 of full scale on the pins, and its dither steps against their codes, every corner | at most 1 mV, 10% | 0.55 mV, 7.1% (ss_cold) | int1_hold, schematic |
| pd_current: current into vdda, vddd, vrefp, vrefn, vcm and ibias in power-down, tt | at most 1 µA | 0.979 µA, 0.945 µA of it vdda; printed at the other corners (stretch pd_current_corners): 0.866 (ss_cold), 2.86 (ss_hot), 50.8 µA (ff_hot, leakage at 125 °C) | power_down, transistors |
| wake_up: 32-code mean by 2 µs after pd falls against the ideal code, +0.5 of full scale, tt and ss_cold | at most 0.5% | 0.13% (tt), 0 (ss_cold) | power_down, transistors |
| decimation_sndr_osr8, 16, 32: SNDR of y_dec over 0 to 0.4·fs/OSR less that of y over the same band, -6 dBFS at 50.7 kHz | at least -1 dB | +3.38, +2.16, +1.72 dB | decimation bench, model |
| decimation_delay and decimation_droop: group delay of the decimator alone at OSR 16, droop at its band edge | at most 1.2 µs; 6.5 to 8 dB | 1.175 µs; 7.23 dB | decimation bench, model under the RTL |

The two open rows are on signoff/pending with their three recorded attempts: at ss_cold the integrators' switched-capacitor common-mode loops wind up while the outputs clip, and the reset clears INT1 only in its second held phase (doc/failures/int-reset-common-mode.md). signoff/pending also lists one part not yet built: power-down switches inside the drawn residue amplifier, whose bias nodes discharge through themselves in power-down. That current is most of pd_current's 0.979 µA at tt since the amplifier's branches were widened, 2% inside the row's 1 µA. The stretch rows flash_threshold_sigma (6.71 mV against 5.5 mV, the cost of the flash's joined plates) and pd_current_corners (2.86 µA at ss_hot and 50.8 µA at ff_hot, leakage) are missed and gate nothing; sndr_stretch is met at every corner.

The planted faults are: a cascode bias resistor of ota_int1 drawn ten times too long (integrator1_gain), a wiring slip in residue_drive's calibration gate, which leaves the converter converting and only the model's calibration wrong (gain_calibration), a wrong window-shift sign in calibration.sv (logic_bench), an overload state that is never cleared (logic_bench), a reset latch that takes vddd in place of int_reset (int_release_step), a ladder switch on vdda that leaves the ladder drawing in power-down (pd_current, 130.3 µA), and an OSR change that leaves the decimator running (logic_bench). Each was caught in the CI run.

The drawn residue amplifier passes DRC (the kit's KLayout deck and Magic's full rules) and LVS, measures 167.4 by 224.2 um, and its planted fault (a feedback unit's top plate left off its via) is caught by LVS (`signoff run signoff/residue_amp.toml`, SIGNOFF PASS in the same CI run). That configuration also judges the amplifier alone, with ideal phases and decisions, on a residue that the DAC step forms (residue_block_step, extracted): 0.155% at ss_hot, the worst of the four corners, against the specification's 0.5%.

Other recorded runs:

| Run | Result |
|---|---|
| `make crossed` | every row met at the six crossings (schematic), table in doc/datasheet.rst |
| `make noise` | INT1 in-band noise 1.75e-9 V^2 at tt, 2.28e-9 at ss_hot and 2.40e-9 at ff_hot against a budget of 2.6e-9, an estimate from .noise with in-band flicker counted directly (schematic) |
| `make op` | smallest margin to saturation in either phase: 110, 100 and 31 mV at ss_cold and 84, 72 and 81 mV at ff_hot for the INT1, INT2 and residue OTAs (schematic; the residue OTA's figures from `signoff sim op_residue --schematic` on the tree of 54bc72e, its tail at ss_cold and a sink at ff_hot) |
| `make overload`, four corners (tree of 50f7c3f) | recovery 7 cycles from +1.25 → +0.5 and from -2 → -0.1 of full scale at tt, ss_hot, ss_cold and ff_hot, no code of the wrong sign, the model's recovery equal at every corner; 15.4 to 19.5 s of CPU a cycle then, about 3.9 s now that the deck keeps trtol at 7 (transistors, logic in the loop) |
| `make tone CYCLES=1024`, tt (tree of 50f7c3f) | -6.02 dBFS: SNDR 68.70 dB with G = 2 and 68.61 dB with the model's calibrated G of 1.9797, against 70.18 dB for the ideal loop on the same input; thresholds read from the record within 1 mV of their places; third harmonic -72.3 dBc (the ideal loop's own -72.9 dBc) and -82.9 dBc less the quantization part (doc/plots/tone_spectrum_tt_1024.png). -1 dBFS: 73.55 dB, third harmonic -81.1 dBc (doc/plots/tone_spectrum_tt_1024_m1dbfs.png). Split and method in the datasheet; extracted residue amplifier, every other block schematic, 6.8 to 6.9 s of CPU a cycle |
| `make tone CYCLES=1024 PERIODS=3`, tt (tree of 84849de) | 3 periods of a -6.02 dBFS tone (58.6 kHz): third harmonic -89.5 dBc in y (-92.8 dBc less the quantization part), below the ideal loop's own -86.3 dBc on the same input; SNDR 64.26 dB against 66.82 dB for the ideal loop (doc/plots/tone_spectrum_tt_1024_3periods.png, 3.87 s of CPU a cycle) |
| `make power-down`, four corners (commit 5c82cdc, before the input hold) | wake-up error 0.13% (tt) and 0 elsewhere; the trailing 8-code mean within 512 codes 7 samples after pd falls (21 at ss_cold), so y_valid waits 24 clocks; 205 to 235 s of CPU a corner (transistors) |
| `make model-record`, tt | the model with its noise off on the records' inputs: 70.24 dB at -6.02 dBFS and 75.65 dB at -1 dBFS (model) |
| `make tone CYCLES=1024`, tt, before the flash repair (f6493f9 and earlier) | SNDR 69.72 dB over 1024 samples of a -6 dBFS tone at 195.3 kHz, with the extracted residue amplifier and every other block as schematic, without device noise and with G = 2 (doc/plots/tone_spectrum_tt_1024.png); 8.94 s of CPU a cycle, counted over the two threads that ngspice then ran |
| `make tone CYCLES=128`, tt | the output follows a -6 dBFS tone at 156 kHz (doc/plots/tone_tt_128.png, schematic, before the repairs of the first review) |
| `bash .ci/run` on a fresh clone of 2048f60, empty HOME | status 0: SIGNOFF PASS for residue_amp.toml, SIGNOFF OPEN for weyhybrid.toml (52 of 54 rows, the two open rows on signoff/pending; 7 of 7 faults caught). 41.9 minutes on 8 cores and 3.34 hours of CPU (198.9 min user, 1.3 min sys), inside the 3.5 hours that keep a 2-core machine within 120 minutes. On the same machine the same evening, the CI of d0619a3, before the residue amplifier's widening and residue_step's converter wiring, took 40.5 minutes and 3.22 hours (191.8 min user, 1.2 min sys), and that of 27d69a0, whose residue_amp.toml still ran the converter-wired residue_step at four corners, 48.1 minutes and 3.94 hours (234.9 min user, 1.4 min sys). The CI of fc57ba5 had taken 39.4 minutes and 3.01 hours, and 50f7c3f had read 4.83 hours on a machine that two 1024-cycle records and four overload runs shared throughout |
| `bash .ci/run` (`make test`) on a fresh clone, empty HOME, earlier versions | status 0, SIGNOFF PASS for both configurations; 24.4 minutes on 8 cores with the machine to itself and 2.24 hours of CPU (131.9 min user, 2.2 min sys, commit 22feed8), inside the 3.5 hours that keep a 2-core machine within 120 minutes. A second run on the final code (639f430) gave the same figures in 26.1 minutes and 2.56 hours of CPU (151.3 min user, 2.2 min sys), with every adc_dc run taking about 15% more CPU a cycle, so the total varies by that much between runs. On the same machine the signoff run alone took 2.56 hours of CPU at 20dadf6, before the whole-converter deck was held to one ngspice thread and KLU went into the mismatch decks. Runs of 316d0e2 on an earlier machine took 40.8 minutes and 3.83 hours |
| `make typical` on a fresh clone, empty HOME | SIGNOFF PASS, 24 of 24 items at tt; 7.9 minutes and 41.8 minutes of CPU with the machine to itself (commit f422d7b) |
| `make typical`, tree of 0f0e594 | SIGNOFF FAIL on one item: 33 of 34 rows met at tt, and int_reset_hold went unread because typical.toml's int_reset bench lacked the as_printed that weyhybrid.toml has (0.30 mV read as not in mV). With that key added the row reads 0.30 mV (`signoff sim signoff/typical/typical.toml int_reset`); the whole configuration was not run again |
| `make model-record`, tt, before the flash repair | the model with its noise off on the input of the 1024-cycle transistor tone read 72.46 dB, beside the transistor record's 69.72 dB (model) |
| `make cal-sequence`, tt (tree of a5fd8fe) | the whole circuit through 16 converting cycles, 64 with the input held and INT1 dithered, and 24 calibration cycles, driven by the logic's own sequence: every held cycle's plates on vcm, X1 stepping by −D1·delta1 plus the dither within 4.45 mV, no window error, no clipped count, D2 shifting by the step (doc/cal_sequence.rst; extracted residue amplifier, 5.0 s of CPU a cycle) |

## Tools

The project needs `signoff`, the sign-off command installed on these machines, and runs it on every configuration in signoff/. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending, which also lists the parts not yet built. The benches run in ngspice 45 with the SKY130 models of the kit under $PDK_ROOT (the overload bench with the logic's RTL in the loop through ngspice's d_cosim and Icarus), the logic and the model in Icarus Verilog and Yosys, the measurements in Python with NumPy, and the drawn residue amplifier is written by KLayout's Python module ($PYTHON_EXE) and checked and extracted by Magic and Netgen through `signoff`. The logic is placed and routed by OpenROAD-flow-scripts under $FLOW_HOME on sky130hd (the flow's own `make lvs` fails as installed and is not used).

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make typical` | the converter, its blocks, the model and the logic's testbench at the typical corner (signoff/typical/typical.toml), then the rows still open with their reasons (about 8 minutes on 8 cores, 42 minutes of CPU) |
| `make test` | the unit tests, then `signoff run` on every configuration in signoff/: weyhybrid.toml (every row of the specification, with the model, the logic's testbench and the flow) and residue_amp.toml (the drawn amplifier's DRC, LVS and settling) |

`make gds` draws the residue amplifier into build/gds/, extracts it and merges each transistor's parallel fingers into one device (build/extracted/residue_amp_merged.spice), which the benches of weyhybrid.toml, residue_amp.toml and typical/typical.toml simulate (the crossings and the op tables use the schematic). Longer runs are make targets whose results are recorded: `make crossed` (each block's shortest bench at six crossings of process, supply, temperature and passives), `make op` (each OTA's operating point in both phases at ss_cold and ff_hot, schematic), `make noise` (INT1's in-band noise, an estimate from .noise), `make tone CYCLES=N` (the whole circuit on a -6 dBFS tone, or at DBFS=-1, or with PERIODS=K whole periods of the tone in the record), `make tone-split GAINS=G` (the last tone record split by the loop's equations, with the thresholds read from it), `make overload` (the overload bench at the four locked corners), `make power-down` (the power-down and wake-up bench at the four locked corners), `make cal-sequence` (the whole circuit through the input hold and the start of a calibration), `make model-plot` and `make model-record` (the model's spectrum at tt, and the model on the transistor tone's input), `make dc-plot` (mean code against DC input from the last signoff run), `make settling-plot` (the residue settling curves at both slow corners), `make flow` (the logic through the flow alone) and `make layout-plot` (the picture of the drawn amplifier).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | leaf blocks (signoff cells) and the levels above them |
| layout/ | the klayout.db script that draws the residue amplifier |
| benches/ | ngspice decks (among them the model's block runs, block_*.sp), the whole-circuit command benches, the decimation bench, their post scripts and the Icarus bench that forms codes |
| rtl/ | capture, recombine, calibration, its divider, the decimator and the top weyhybrid_logic |
| model/ | the real-number model, its testbench and the self-checking testbench of the logic |
| flow/ | the stock OpenROAD flow's configuration, constraints and the script that runs it |
| python/weyhybrid/ | measurement code: decisions, codes through the RTL, spectra, trip points, terminal stress, finger merging, the model's block runs and its runner |
| signoff/ | the configurations, the specification's locked limits and the open items; typical/ and crossed/ hold the two recorded configurations that CI does not run |
| tests/ | unit tests, planted faults (tests/faults/) and test inputs (tests/cases/) |
| doc/ | datasheet, design review, failure notes and plots |
