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
```

Every block is a hand-written SPICE subcircuit under spice/, one block a file, with the reasons for its sizes beside the devices. The residue amplifier is also drawn, by one klayout.db script (layout/residue_amp.py), and the converter simulates its extracted netlist. The logic is SystemVerilog under rtl/: capture, recombine, a foreground calibration of G, the overload detector and the top weyhybrid_logic, which goes through the kit's stock OpenROAD flow (flow/). In overload the logic holds both integrators at zero through int_reset, drops the D2 history of the held samples and clamps y to full scale, and the converter accepts inputs from 0.1 to 1.7 V per side. A real-number SystemVerilog model of the analog part (model/) runs under the same RTL in Icarus, with its parameters from block runs at each corner. The design and its faults are described in doc/datasheet.rst and doc/design_review.rst, and each design failure met so far has a note in doc/failures/.

## Results

Every figure below comes from the whole `signoff run signoff/weyhybrid.toml` that `make test` ran in `bash .ci/run` on a fresh clone of commit 50f7c3f with an empty HOME, at the four locked corners, unless the run named says otherwise. Benches that hold the residue amplifier simulate its drawn and extracted netlist, and every other block is simulated as its schematic with estimated wire loads. The model takes its parameters from block runs of those same netlists at each corner. That run ended in SIGNOFF FAIL for one planted fault, int_reset_stuck, whose row (int_release) already fails at ss_cold. The fault now aims at int_release_step, which was added after the run and checked with `signoff sim` at the four corners and on a patched copy (below). Two rows of the project's own stand open on signoff/pending, and every row of the specification is met.

| Row (specification) | Limit | Result | Source and run |
|---|---|---|---|
| SNDR after calibration, -6 dBFS near 200 kHz, 625 kHz band (model), every corner | at least 64 dB (stretch 68 dB) | 67.60 dB worst (ss_hot), 69.23 dB at tt; the stretch row is met at tt, ss_cold and ff_hot and missed at ss_hot | model bench, model |
| Calibrated G against the extracted residue gain at the same corner (model) | at most 1% | 0.56% worst (ss_cold) | model bench, model |
| Mean of 32 codes after 16 settling cycles, DC at -0.5, 0 and +0.5 of full scale, every corner | at most 0.5% of full scale | 0.13% worst (ss_hot at -0.5, ff_hot at +0.5) | adc_dc, extracted residue amplifier |
| Mean code of the model against the transistors, same DC input and corner | at most 0.5% | 0.13% worst, 0 elsewhere | adc_dc, model and extracted residue amplifier |
| The same at the typical corner alone | at most 0.5% | 0 | adc_dc |
| Analog supply power, typical corner, converting | at most 6 mW | 2.51 mW (2.80 mW with vddd, the references and ibias) | adc_dc |
| INT1 OTA with its SC load: DC gain, phase margin, CMFB phase margin | at least 40 dB, 60 deg, 60 deg | 60.6 dB, 84.6 deg, 99.2 deg (worst corners) | ota_int1_ac, schematic |
| INT2 OTA, the same | at least 40 dB, 60 deg, 60 deg | 58.8 dB, 87.0 deg, 97.0 deg | ota_int2_ac, schematic |
| Residue amplifier OTA, the same | at least 40 dB, 60 deg, 60 deg | 51.1 dB, 93.4 deg, 81.7 deg | residue_ac, extracted |
| Residue 22 ns into phi2 against its final value, slow corners | at most 0.5%, extracted | 0.150% (ss_hot), 0.0014% (ss_cold) | residue_step, extracted; also in `signoff run signoff/residue_amp.toml` with DRC and LVS |
| Comparator offset sigma, 30 mismatch samples | at most 8 mV | 2.55 mV worst (tt); 2.49 to 2.55 mV over the corners | comparator_offset, schematic |
| Self-checking testbench of the logic around the model | 0 failures | 0 of 14 cases, one listed miss (gain_2.0 at 69.76 dB against 70 dB) | logic bench, Icarus |
| Outputs of the logic unknown after reset | 0 | 0 | logic bench, Icarus |
| Worst setup and hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 ns | 10.70 ns (slow), 0.1535 ns (fast) | flow bench, stock OpenROAD flow on sky130hd |
| Routing violations of the routed logic | 0 | 0 (router DRC and antenna nets) | flow bench |

The project holds rows of its own, each met at the corners named unless it says open:

| Row | Limit | Result | Source |
|---|---|---|---|
| residue_consistency: cycles whose D2 is not the flash code of the residue that U, X1, X2 and D1 call for, outside 30 mV of a threshold | 0 | 0 at every corner | adc_dc |
| int2_cm_recovery: INT2 summing nodes against vcmi 30 cycles after a 0.6 V start | at most 10 mV | 0.39 mV (ff_hot) | schematic |
| calibration_window: flash counts that move with a toggling calibration step | 0 | 0 at every corner | cal_step, extracted residue amplifier |
| bootstrap_stress: worst voltage on any terminal pair of any bootstrap_switch device or INT1 sampling-unit switch, inputs 0.1 to 1.7 V | at most 1.95 V | 1.938 V (ff_hot, a sampling-unit pfet; the switch itself 1.920 V) | schematic |
| clock_nonoverlap: smaller non-overlap gap, 10% to 10% | at least 0.4 ns | 0.50 ns (ff_hot) | clock_timing, schematic |
| subadc_threshold: sub-ADC threshold error in W, mean ± 3 sigma of 30 samples, tt and ss_hot | within ±67 mV | -34.9 mV worst (tt) | schematic |
| flash_threshold: flash threshold error at the residue, the whole flash after residues of either sign, the same | within ±67 mV | +21.7 mV worst (tt) | schematic |
| flash_threshold_nominal: the same without mismatch, every corner | within ±5 mV | +1.47 mV (ff_hot) | schematic |
| residue_gain_range and residue_gain_spread: residue gain of 30 samples, tt and ff_hot | 1.8 to 2.2, sigma at most 0.01 | 1.931 to 1.985, sigma 0.0082 (ff_hot) | extracted |
| overload_recovery and overload_sign: the whole circuit with the logic in the loop, +1.25 → +0.5 and -2 → -0.1 of full scale, tt and ss_cold | at most 10 cycles, 0 codes | 7 cycles, 0 | overload bench, transistors |
| overload_model_agreement: the model's recovery on the same input against the transistors, tt | at most 2 cycles | 0 | overload bench |
| ovr_tone and ovr_dc: ovr on a -1 dBFS tone of 2^14 samples and on DC at 19 levels inside ±0.9 of full scale, every corner | 0 samples | 0 | model bench, model |
| model_overload_recovery and model_overload_sign: five pairs of overload steps, every corner | at most 10 cycles, 0 codes | 7 cycles, 0 | model bench, model |
| int_reset_hold: X1 and X2 in held samples, every corner | at most 10 mV | 5.8 mV (ss_hot); open at ss_cold, 21.2 mV | int_reset, schematic |
| int_release: X1 and X2 two samples after the release against a clean start, every corner | at most 10 mV | 5.3 mV (ss_hot); open at ss_cold, 35.0 mV | int_reset, schematic |
| int_release_step: one integration step after the release, u = 100 mV, every corner | 95 to 105 mV | 98.4 mV (ff_hot) to 100.1 mV (ss_cold) | int_reset, schematic, `signoff sim` after the CI run |

The two open rows are on signoff/pending with their three recorded attempts: at ss_cold the integrators' switched-capacitor common-mode loops wind up while the outputs clip, and the reset clears INT1 only in its second held phase (doc/failures/int-reset-common-mode.md). The stretch rows sndr_stretch (67.60 dB at ss_hot) and flash_threshold_sigma (6.40 mV against 5.5 mV, the cost of the flash's joined plates) are missed and gate nothing.

The planted faults are: a cascode bias resistor of ota_int1 drawn ten times too long (integrator1_gain), a wiring slip in residue_drive's calibration gate, which leaves the converter converting and only the model's calibration wrong (gain_calibration), a wrong window-shift sign in calibration.sv (logic_bench), an overload state that is never cleared (logic_bench), and a reset latch that takes vddd in place of int_reset (int_release_step). The first four were caught in the CI run. The last failed there as a fault, since its row then was int_release. Aimed at int_release_step, it reads -0.000001 mV against 95 mV on a patched copy at tt (`signoff sim`), and in `signoff run --only faults` on a fresh clone of 543dd64 the patched copy fails int_release_step at all four corners (-0.0006 to 1.04 mV). That check was stopped before its clean baseline, which reruns every row, had finished.

The drawn residue amplifier passes DRC (the kit's KLayout deck and Magic's full rules) and LVS, measures 117.4 by 216.2 um, and its planted fault (a feedback unit's top plate left off its via) is caught by LVS (`signoff run signoff/residue_amp.toml`, SIGNOFF PASS in the same CI run).

Other recorded runs:

| Run | Result |
|---|---|
| `make crossed` | every row met at the six crossings (schematic), table in doc/datasheet.rst |
| `make noise` | INT1 in-band noise 1.75e-9 V^2 at tt, 2.28e-9 at ss_hot and 2.40e-9 at ff_hot against a budget of 2.6e-9, an estimate from .noise with in-band flicker counted directly (schematic) |
| `make op` | smallest margin to saturation in either phase: 110, 100 and 25 mV at ss_cold and 84, 72 and 64 mV at ff_hot for the INT1, INT2 and residue OTAs (schematic) |
| `make overload`, four corners (tree of 50f7c3f) | recovery 7 cycles from +1.25 → +0.5 and from -2 → -0.1 of full scale at tt, ss_hot, ss_cold and ff_hot, no code of the wrong sign, the model's recovery equal at every corner; 15.4 to 19.5 s of CPU a cycle (transistors, logic in the loop) |
| `make tone CYCLES=1024`, tt (tree of 50f7c3f) | -6.02 dBFS: SNDR 68.70 dB with G = 2 and 68.61 dB with the model's calibrated G of 1.9797, against 70.18 dB for the ideal loop on the same input; thresholds read from the record within 1 mV of their places; third harmonic -72.3 dBc (the ideal loop's own -72.9 dBc) and -82.9 dBc less the quantization part (doc/plots/tone_spectrum_tt_1024.png). -1 dBFS: 73.55 dB, third harmonic -81.1 dBc (doc/plots/tone_spectrum_tt_1024_m1dbfs.png). Split and method in the datasheet; extracted residue amplifier, every other block schematic, 6.8 to 6.9 s of CPU a cycle |
| `make model-record`, tt | the model with its noise off on the records' inputs: 70.24 dB at -6.02 dBFS and 75.65 dB at -1 dBFS (model) |
| `make tone CYCLES=1024`, tt, before the flash repair (f6493f9 and earlier) | SNDR 69.72 dB over 1024 samples of a -6 dBFS tone at 195.3 kHz, with the extracted residue amplifier and every other block as schematic, without device noise and with G = 2 (doc/plots/tone_spectrum_tt_1024.png); 8.94 s of CPU a cycle, counted over the two threads that ngspice then ran |
| `make tone CYCLES=128`, tt | the output follows a -6 dBFS tone at 156 kHz (doc/plots/tone_tt_128.png, schematic, before the repairs of the first review) |
| `bash .ci/run` on a fresh clone of 50f7c3f, empty HOME | status 2: SIGNOFF PASS for residue_amp.toml, SIGNOFF FAIL for weyhybrid.toml on the int_reset_stuck fault alone (spec OPEN on the two pending rows). 69.1 minutes on 8 cores and 4.83 hours of CPU (286.5 min user, 3.1 min sys), with two 1024-cycle tone records and, for its first half hour, four overload runs sharing the machine. That is over the 3.5 hours that keep a 2-core machine within 120 minutes. The additions of this version are the overload bench at two corners (17 to 22 min of CPU each), the whole-flash threshold bench (about 50 s a sample against 10 s, 64 runs) and the model bench's flash block run and overload steps, which the gain_calibration fault runs again at every corner |
| `bash .ci/run` (`make test`) on a fresh clone, empty HOME, earlier versions | status 0, SIGNOFF PASS for both configurations; 24.4 minutes on 8 cores with the machine to itself and 2.24 hours of CPU (131.9 min user, 2.2 min sys, commit 22feed8), inside the 3.5 hours that keep a 2-core machine within 120 minutes. A second run on the final code (639f430) gave the same figures in 26.1 minutes and 2.56 hours of CPU (151.3 min user, 2.2 min sys), with every adc_dc run taking about 15% more CPU a cycle, so the total varies by that much between runs. On the same machine the signoff run alone took 2.56 hours of CPU at 20dadf6, before the whole-converter deck was held to one ngspice thread and KLU went into the mismatch decks. Runs of 316d0e2 on an earlier machine took 40.8 minutes and 3.83 hours |
| `make typical` on a fresh clone, empty HOME | SIGNOFF PASS, 24 of 24 items at tt; 7.9 minutes and 41.8 minutes of CPU with the machine to itself (commit f422d7b) |
| `make model-record`, tt, before the flash repair | the model with its noise off on the input of the 1024-cycle transistor tone read 72.46 dB, beside the transistor record's 69.72 dB (model) |
| `make cal-sequence`, tt | the whole circuit through 24 calibration cycles driven by the logic's own sequence: no window error, no clipped count, D2 shifts by the step (doc/cal_sequence.rst; extracted residue amplifier) |

## Tools

The project needs `signoff`, the sign-off command installed on these machines, and runs it on every configuration in signoff/. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending, which also lists the parts not yet built. The benches run in ngspice 45 with the SKY130 models of the kit under $PDK_ROOT (the overload bench with the logic's RTL in the loop through ngspice's d_cosim and Icarus), the logic and the model in Icarus Verilog and Yosys, the measurements in Python with NumPy, and the drawn residue amplifier is written by KLayout's Python module ($PYTHON_EXE) and checked and extracted by Magic and Netgen through `signoff`. The logic is placed and routed by OpenROAD-flow-scripts under $FLOW_HOME on sky130hd (the flow's own `make lvs` fails as installed and is not used).

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make typical` | the converter, its blocks, the model and the logic's testbench at the typical corner (signoff/typical/typical.toml), then the rows still open with their reasons (about 8 minutes on 8 cores, 42 minutes of CPU) |
| `make test` | the unit tests, then `signoff run` on every configuration in signoff/: weyhybrid.toml (every row of the specification, with the model, the logic's testbench and the flow) and residue_amp.toml (the drawn amplifier's DRC, LVS and settling) |

`make gds` draws the residue amplifier into build/gds/, extracts it and merges each transistor's parallel fingers into one device (build/extracted/residue_amp_merged.spice), which the benches of weyhybrid.toml, residue_amp.toml and typical/typical.toml simulate (the crossings and the op tables use the schematic). Longer runs are make targets whose results are recorded: `make crossed` (each block's shortest bench at six crossings of process, supply, temperature and passives), `make op` (each OTA's operating point in both phases at ss_cold and ff_hot, schematic), `make noise` (INT1's in-band noise, an estimate from .noise), `make tone CYCLES=N` (the whole circuit on a -6 dBFS tone, or at DBFS=-1), `make tone-split GAINS=G` (the last tone record split by the loop's equations, with the thresholds read from it), `make overload` (the overload bench at the four locked corners), `make cal-sequence` (the whole circuit through the start of a calibration), `make model-plot` and `make model-record` (the model's spectrum at tt, and the model on the transistor tone's input), `make dc-plot` (mean code against DC input from the last signoff run), `make settling-plot` (the residue settling curves at both slow corners), `make flow` (the logic through the flow alone) and `make layout-plot` (the picture of the drawn amplifier).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | leaf blocks (signoff cells) and the levels above them |
| layout/ | the klayout.db script that draws the residue amplifier |
| benches/ | ngspice decks, the whole-circuit command benches, their post scripts and the Icarus bench that forms codes |
| rtl/ | capture, recombine, calibration, its divider and the top weyhybrid_logic |
| model/ | the real-number model, its testbench and the self-checking testbench of the logic |
| flow/ | the stock OpenROAD flow's configuration, constraints and the script that runs it |
| python/weyhybrid/ | measurement code: decisions, codes through the RTL, spectra, trip points, terminal stress, finger merging, the model's block runs and its runner |
| signoff/ | the configurations, the specification's locked limits and the open items; typical/ and crossed/ hold the two recorded configurations that CI does not run |
| tests/ | unit tests, planted faults (tests/faults/) and test inputs (tests/cases/) |
| doc/ | datasheet, design review, failure notes and plots |
