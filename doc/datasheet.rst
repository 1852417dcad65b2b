Weyhybrid datasheet
===================

Weyhybrid converts a differential input of 1.6 Vpp around 0.9 V at 20 MS/s. A second-order
switched-capacitor loop with input feed-forward quantizes W = U + 2·X1 + X2 with a 2.5-bit stage,
whose residue is amplified by 2 and digitized by a 3-bit flash. The logic forms
y = 8192·D1 + (1 − z⁻¹)²·(4096·D2/G) with G = 2 until calibration sets it. One step of the first
stage (delta1 = 0.267 V) is 8192 codes, so full scale is ±24576 and y over-ranges to ±32767.
The analog part is the transistor-level macro weyhybrid, and the logic (weyhybrid_logic) captures
its decisions, recombines them and runs a foreground calibration of G.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vinp, vinn
     - in
     - 0.5 to 1.3 V
     - input, 0.9 V common mode
   * - vrefp, vrefn, vcm
     - in
     - 1.3, 0.5, 0.9 V
     - references, from a low-impedance source (vrefp gives about 84 uA, the ladder and the DAC charge, and vcm about 42 uA to the common-mode string)
   * - ibias
     - in
     - 10 uA
     - bias current into a diode to vss
   * - clk
     - in
     - vddd
     - 20 MHz, 50% duty. phi1 follows the high half
   * - cal_en, cal_up, dither0, dither1
     - in
     - vddd
     - calibration step and dither, changed on the rise of clk and taken in phi1
   * - d1_0 to d1_5
     - out
     - vddd
     - sub-ADC thermometer code, held from 3.2 to 6.3 ns after the fall of clk for a whole cycle
   * - d2_0 to d2_6
     - out
     - vddd
     - flash thermometer code of the previous residue, held from 4.6 to 8.1 ns after the rise of clk
   * - vdda, vddd, vss
     - supply
     - 1.71 to 1.89 V
     - analog and digital supplies and ground

The logic takes d1 on the rise of clk and d2 on the fall that follows, so sample n pairs D1[n]
with the D2 of its own residue. Both inputs have at least 17 ns of setup and 28 ns of hold at those
edges. The output delays are the earliest and latest changes in adc_dc at +0.5 of full scale over
the four locked corners (ff_hot to ss_cold, signoff run, extracted residue amplifier).

The logic runs on the same clk.

.. list-table::
   :header-rows: 1

   * - Port of weyhybrid_logic
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - the converter's clock, 20 MHz
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low. Every output is known while it is low
   * - cal_start
     - in
     - 1
     - starts a calibration when high at a rise of clk while none runs
   * - d1, d2
     - in
     - 6, 7
     - the converter's thermometer codes, taken on the rise and on the fall of clk
   * - cal_en, cal_up, dither[1:0]
     - out
     - 1, 1, 2
     - calibration controls to the converter, changed on the rise of clk
   * - y
     - out
     - 16
     - output word, two's complement. y of sample n changes on the rise of clk that starts cycle n + 3
   * - y_valid
     - out
     - 1
     - high once the capture pipeline holds a sample pair
   * - g
     - out
     - 18
     - G in use, unsigned with 16 fractional bits (131072 is 2.0)
   * - cal_done, cal_fail
     - out
     - 1, 1
     - the last calibration has finished, and it failed and left G at 2

Timing
------

clock_gen derives non-overlapping phases from clk, each with an early-falling copy (phi1, phi2)
for the summing-node switches and a delayed copy (phi1d, phi2d) for the bottom plates.

.. list-table::
   :header-rows: 1

   * - Interval
     - Action
   * - phi1
     - INT1 samples U through bootstrapped switches, INT2 samples X1, the adders and the residue
       amplifier sample U, X1 and X2. The sub-ADC outputs are low. The flash plates move to their
       taps and strobe2 decides the previous residue.
   * - phi2
     - The adders' U plates take their taps and strobe1 decides D1. Each DAC switch closes on its
       own comparator output. INT1 integrates U − D1·delta1, INT2 integrates X1, the residue
       amplifier forms r = 2·(W − D1·delta1), and the flash samples r as phi2 ends.

The delays below are measured on clock_gen alone with its estimated loads (clock_timing,
schematic). The gap is taken between the 10% points of the falling and the rising phase, which is
the edge where the two switches could first conduct together, and must be at least 0.4 ns. The
50% gaps are 0.75 to 1.31 ns. Both strobes fall with their delayed phase.

.. list-table::
   :header-rows: 1

   * - Corner
     - Smaller gap (ns)
     - strobe1 after phi2 (ns)
     - strobe2 after phi1 (ns)
   * - tt
     - 0.62
     - 1.09
     - 2.81
   * - ss_hot
     - 0.82
     - 1.51
     - 3.89
   * - ss_cold
     - 0.81
     - 1.47
     - 3.53
   * - ff_hot
     - 0.50
     - 0.89
     - 2.45
   * - ss, 1.71 V, -40 C, res and cap low
     - 0.78
     - 1.30
     - 3.26
   * - ss, 1.71 V, 125 C, res and cap low
     - 0.79
     - 1.35
     - 3.63
   * - ff, 1.71 V, 125 C, res and cap high
     - 0.61
     - 1.14
     - 3.04
   * - ff, 1.89 V, -40 C
     - 0.47
     - 0.84
     - 2.11
   * - sf, 1.8 V, 27 C
     - 0.65
     - 1.12
     - 2.90
   * - fs, 1.8 V, 27 C
     - 0.60
     - 1.08
     - 2.77

strobe1 and the comparator's decision (1.03 ns at ss_cold with 5 mV overdrive) stay inside the
3 ns that the residue budget allows for decision and DAC. strobe2 waits on a chain of long
inverters, so it tracks the MOS tap gates that it waits for.

Performance
-----------

Every figure below comes from `signoff run signoff/weyhybrid.toml` (the run that `make test`
makes), at the four locked corners: tt (1.8 V, 27 C), ss_hot and ss_cold (ss, 1.71 V, 125 C and
-40 C, res and cap high) and ff_hot (ff, 1.89 V, 125 C, res and cap low). Benches that hold the
residue amplifier simulate its extracted netlist (capacitance only) and every other block as its
schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Condition
     - Value
     - Source
   * - Mean code error, 32 codes after 16 settling cycles
     - DC at -0.5, 0 and +0.5 of full scale, every corner
     - 0.13% of full scale at most (ss_cold), 0 at tt
     - adc_dc, extracted residue amplifier
   * - D2 against the flash code of the residue that U, X1, X2 and D1 call for
     - the same runs
     - no miss
     - adc_dc
   * - Analog supply power
     - tt, converting at 0 V
     - 2.50 mW (vddd and the reference currents are apart)
     - adc_dc
   * - INT1 OTA gain, phase margin, CMFB phase margin
     - every corner, with its switched-capacitor load
     - 60.6 dB, 84.6 deg, 99.2 deg at worst
     - ota_int1_ac, schematic
   * - INT2 OTA, the same
     - every corner
     - 58.8 dB, 87.0 deg, 97.0 deg at worst
     - ota_int2_ac, schematic
   * - Residue amplifier OTA, the same
     - every corner
     - 51.1 dB, 93.4 deg, 81.7 deg at worst
     - residue_ac, extracted
   * - Residue amplifier unity-gain frequency
     - with beta from the drawn summing node
     - 587 MHz (ss_hot), 849 MHz (ss_cold), 718 MHz (tt)
     - residue_ac, extracted
   * - Residue settling error 22 ns into phi2
     - worst step after the opposite code, decisions 3 ns late
     - 0.151% (ss_hot), 0.0008% (ss_cold)
     - residue_step, extracted
   * - Comparator offset sigma
     - 30 mismatch samples, every corner
     - 2.55 mV at most
     - comparator_offset, schematic
   * - Bootstrap switch, worst terminal voltage
     - inputs 0.5 to 1.3 V, every corner
     - 1.926 V (ff_hot), within the 1.95 V of the kit's 1.8 V models
     - bootstrap_stress, schematic
   * - Non-overlap gap
     - every corner
     - 0.50 ns at least (ff_hot)
     - clock_timing, schematic
   * - CPU time of the whole circuit
     - one core
     - 7.8 to 10.4 s a cycle
     - adc_dc

The residue amplifier's unity-gain frequency at ss_hot is below the 650 MHz that the plan set as a
means to settling. The drawn output nodes carry about 94 fF of wiring each, against the 15 fF that
the schematic estimated. The settling itself, which is the specification's row, is 0.151% at
ss_hot against the 0.5% limit.

Matching
--------

Each row below runs 30 fixed-seed mismatch samples of one slice or block at tt and at the locked
corner where its margin is least, and its figure is the mean plus or minus three sigma about it
(signoff run, schematic unless named).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Mean, sigma
     - Limit
   * - Sub-ADC +0.667 V threshold error, referred to W
     - tt
     - -5.7 mV, 9.6 mV
     - within ±67 mV at 3 sigma
   * - The same
     - ss_hot
     - -0.5 mV, 9.4 mV
     - within ±67 mV at 3 sigma
   * - Flash +0.400 V threshold error, referred to the residue
     - tt
     - -12.7 mV, 3.8 mV
     - within ±67 mV at 3 sigma
   * - The same
     - ss_hot
     - -19.0 mV, 3.8 mV
     - within ±67 mV at 3 sigma
   * - Residue gain, two-point DC transfer (extracted)
     - tt
     - 1.970, 0.0065
     - every sample within 1.8 to 2.2
   * - The same (extracted)
     - ff_hot
     - 1.955, 0.0080
     - every sample within 1.8 to 2.2, sigma at most 0.01

The flash sigma of 3.8 mV at the residue is what the model will draw its flash offsets from
(review case DR-4 estimated 5.5 mV). The residue gain sits 1.5 to 2.5% under the capacitor ratio
of 2 because of the OTA's finite loop gain and the summing node's parasitic capacitance, and the
calibration measures it.

Input sampling switch
---------------------

INT1 samples its input through bootstrapped nfets whose gate rises to the input plus vdda while
phib is low. No device of the switch sees more than 1.95 V between two terminals over inputs from
0.5 to 1.3 V: the worst is 1.926 V at ff_hot and 1.929 V at ff, 1.89 V, -40 C (bootstrap_stress,
schematic). The main switch's gate stands 2.71 to 2.88 V above its grounded bulk while its channel
is on, by design, and its plates settle to within 0.07 mV of the input by the end of phi1.

Crossed corners
---------------

`make crossed` runs each block's shortest bench at six crossings of process, supply, temperature
and passives that the locked corners do not hold (signoff/crossed/crossed.toml, schematic, residue
amplifier included). Every row was met in the run below. Before their repairs, the bootstrap
switch (beyond 1.95 V at ff, 1.89 V) and the non-overlap gap (0.25 ns at ff, 1.89 V, -40 C) failed
there. The worst value of each row and its crossing:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Crossing
   * - First integrator OTA, DC gain with its switched-capacitor load
     - at least 40 dB
     - 60.07 dB
     - ff, 1.71 V, 125 C, res and cap high
   * - First integrator OTA, differential loop phase margin
     - at least 60 deg
     - 83.569 deg
     - ff, 1.89 V, -40 C
   * - First integrator OTA, common-mode loop phase margin
     - at least 60 deg
     - 96.233 deg
     - fs, 1.8 V, 27 C
   * - Second integrator OTA, DC gain with its switched-capacitor load
     - at least 40 dB
     - 58.474 dB
     - ff, 1.71 V, 125 C, res and cap high
   * - Second integrator OTA, differential loop phase margin
     - at least 60 deg
     - 86.413 deg
     - ff, 1.89 V, -40 C
   * - Second integrator OTA, common-mode loop phase margin
     - at least 60 deg
     - 95.699 deg
     - fs, 1.8 V, 27 C
   * - Residue amplifier OTA, DC gain with its switched-capacitor load
     - at least 40 dB
     - 50.843 dB
     - ff, 1.71 V, 125 C, res and cap high
   * - Residue amplifier OTA, differential loop phase margin
     - at least 60 deg
     - 93.439 deg
     - ff, 1.89 V, -40 C
   * - Residue amplifier OTA, common-mode loop phase margin
     - at least 60 deg
     - 84.662 deg
     - ss, 1.71 V, -40 C, res and cap low
   * - Residue 22 ns into phi2 against its final value
     - at most 0.5 %
     - 0.046973 %
     - ff, 1.71 V, 125 C, res and cap high
   * - Comparator decision time at 5 mV overdrive, the plan's design target (no mismatch)
     - at most 1.5 ns
     - 1.0171 ns
     - ss, 1.71 V, -40 C, res and cap low
   * - Cycles whose flash count moves with a toggling calibration step
     - at most 0
     - 0
     - ss, 1.71 V, -40 C, res and cap low
   * - INT2 summing-node common mode against vcmi, 30 cycles after a 0.6 V start
     - at most 10 mV
     - 0.3913 mV
     - ff, 1.89 V, -40 C
   * - Worst terminal voltage of any bootstrap_switch device, inputs 0.5 to 1.3 V
     - at most 1.95 V
     - 1.9285 V
     - ff, 1.89 V, -40 C
   * - Smaller non-overlap gap of clock_gen, 10% to 10%
     - at least 0.4 ns
     - 0.4694 ns
     - ff, 1.89 V, -40 C
   * - Sub-ADC +0.667 V threshold error referred to W, without mismatch
     - at least -67, at most 67 mV
     - -13.77 mV
     - ss, 1.71 V, 125 C, res and cap low
   * - Flash +0.400 V threshold error referred to the residue, without mismatch
     - at least -67, at most 67 mV
     - -19.043 mV
     - ff, 1.71 V, 125 C, res and cap high
   * - Residue gain inside the 1.8 to 2.2 that the calibration covers
     - at least 1.8, at most 2.2
     - 1.943
     - ff, 1.71 V, 125 C, res and cap high

Noise
-----

INT1's in-band noise, input-referred, is an estimate from .noise (make noise, schematic), since
transient devices are silent. The white part of each OTA device's noise is folded into the band
with 2·band/fs, the flicker part is integrated from the lowest bin of a 2^14-sample record to
625 kHz, and the sampling switches add 4kT/(Cs1·OSR).

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA white
     - OTA flicker
     - kT/C
     - Total (budget 2.6e-9 V^2)
   * - tt
     - 7.5e-10
     - 3.1e-10
     - 6.9e-10
     - 1.75e-9
   * - ss_hot
     - 9.9e-10
     - 3.8e-10
     - 9.2e-10
     - 2.28e-9
   * - ff_hot
     - 1.12e-9
     - 3.6e-10
     - 9.2e-10
     - 2.40e-9
   * - ss_cold
     - 5.3e-10
     - 2.7e-10
     - 5.4e-10
     - 1.33e-9

Residue amplifier layout
------------------------

.. image:: plots/residue_amp_layout.png

The residue amplifier is drawn by layout/residue_amp.py (`make gds`; the picture comes from
`make layout-plot`). It measures 117.4 by 216.2 um (25,391 um², signoff run
signoff/residue_amp.toml), passes the kit's KLayout deck and Magic's full rules with no error, and
matches its schematic. The transistors sit in rows over channels of metal-2 tracks, joined by
metal-3 risers. The PMOS input pair is one interdigitated row of 20 fingers (abba order, a dummy
at each end, in its own well on the tail). The MIM capacitors form one 14 by 7 array with a ring
of dummy units shorted and tied to vss, the p half mirrored into the n half, and the summing-node
top plates joined on metal 4. The switch drivers and the calibration and dither gates stay in the
schematic leaf residue_drive.

The benches simulate Magic's extracted netlist with each transistor's parallel fingers written as
one device (python/weyhybrid/fingers.py), which runs about three times faster than the netlist
with every finger apart. At ss_hot the two gave a settling error of 0.143% and 0.158% (signoff sim
residue_step, before the dummy ring was tied to vss).

Tracking
--------

.. image:: plots/tone_tt_128.png

The whole circuit at tt converted 16 + 128 cycles of a -6 dBFS tone at 156 kHz (make tone
CYCLES=128, on the schematics before the repairs of the first review). The codes follow the
input, shaped quantization noise riding on it. A record this short holds four bins of the 625 kHz
band, so it shows tracking and no SNDR.

Tone record
-----------

.. image:: plots/tone_spectrum_tt_1024.png

The whole circuit at tt converted 16 + 1024 cycles of a -6 dBFS tone at 195.3 kHz (make tone
CYCLES=1024, extracted residue amplifier and every other block as schematic). Over the 625 kHz band
its SNDR is 69.72 dB, with a four-term Blackman-Harris window and G kept at its nominal 2. Transient
devices are silent, so the record holds no thermal or flicker noise, and the calibration is not in
it. The run took 8.94 s of CPU a cycle on one core. It was made on the drawing whose dummy
capacitor ring floated, one commit before the ring was tied to vss.

The record reads 1.6 dB under the 71.3 dB that the first circuit's schematics gave with the same
bench. Its third harmonic is at -68.7 dBc. The recorded D1 and D2 were recombined again outside the
project with fixed values of G from 1.88 to 2.5, and the SNDR rose to 71.7 dB near G = 2.3, with the
third harmonic at -72.8 dBc. Most of the loss is therefore a mismatch between the drawn stage's
effective gain and the nominal G, which the foreground calibration is to measure. The calibration
and the model are not built yet.

Figures of the real-number model, the calibration and the logic's flow are open (signoff/pending).
