#!/usr/bin/env python3
"""Whole converter on a -6 dBFS tone through the start of a calibration, the input held and integrator1 dithered, with the controls that the logic drives."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from weyhybrid import converter, decisions  # noqa: E402

TONE_HZ = 20e6 * 10 / 1024
CONTROLS = ["cal_en", "cal_up", "dither0", "dither1", "cal_hold", "fine_dither0", "fine_dither1"]
HELD = "xdut.phi1dh"
SYNCED = [f"xdut.{name}_s" for name in CONTROLS]
# the logic's clock-to-output and edge, and its driver
DELAY, EDGE, DRIVER_OHMS = 0.3e-9, 0.1e-9, 200

TESTBENCH = """`timescale 1ns / 1ps
module cal_sequence_tb;
    logic clk = 1'b0, rst_n = 1'b0, cal_start = 1'b0;
    logic cal_en, cal_up, cal_hold, y_valid, cal_done, cal_fail;
    logic [1:0] dither, fine_dither;
    logic signed [15:0] y;
    logic [17:0] g;
    integer start, rises, stream;

    weyhybrid_logic dut (.clk, .rst_n, .cal_start, .d1(6'b000111), .d2(7'b0001111), .cal_en, .cal_up, .dither,
                         .cal_hold, .fine_dither, .y, .y_valid, .g, .cal_done, .cal_fail, .pd(1'b0), .osr(2'd0));

    always #25 clk = ~clk;

    initial begin
        if (!$value$plusargs("start=%d", start) || !$value$plusargs("rises=%d", rises)) $fatal(1, "start and rises are needed");
        stream = $fopen("controls_rtl.txt", "w");
        #60 rst_n = 1'b1;
        for (int rise = 0; rise < rises; rise++) begin
            @(posedge clk);
            #1 $fdisplay(stream, "%0d %b %b %b %b %b %b %b", rise, cal_en, cal_up, dither[0], dither[1], cal_hold,
                        fine_dither[0], fine_dither[1]);
            if (rise == start - 1) #20 cal_start = 1'b1;
            if (rise == start) #20 cal_start = 1'b0;
        end
        $fclose(stream);
        $finish;
    end
endmodule
"""


def cycle_count(name, default):
    value = int(os.environ.get(name, default))
    if value < 1:
        raise SystemExit(f"{name} must be 1 or more")
    return value


def logic_sequence(folder, settling, cycles):
    """The controls of CONTROLS just after each rise of clk, from the RTL in Icarus, and the held cycles before cal_en.

    Row k + 1 holds the levels after rise k of the deck and row 0 those before its first rise.
    Rise settling of the deck is the first with cal_hold high, and cycles of cal_en follow the held ones.
    """
    start = settling + 4
    rises = start + 200 + cycles + 4
    folder = folder.resolve()
    bench = folder / "cal_sequence_tb.sv"
    image = folder / "cal_sequence_tb.vvp"
    bench.write_text(TESTBENCH)
    sources = sorted((converter.ROOT / "rtl").glob("*.sv"))
    built = subprocess.run(["iverilog", "-g2012", "-s", "cal_sequence_tb", "-o", str(image), *map(str, sources), str(bench)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise SystemExit(f"iverilog failed: {built.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(image), f"+start={start}", f"+rises={rises}"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"the logic failed in Icarus: {done.stdout.strip()} {done.stderr.strip()}")

    rows = []
    for line in (folder / "controls_rtl.txt").read_text().splitlines():
        words = line.split()
        if len(words) != len(CONTROLS) + 1 or any(word not in ("0", "1") for word in words[1:]):
            raise SystemExit(f"the logic drove an unknown or garbled control: {line!r}")
        rows.append([int(word) for word in words[1:]])
    levels = np.array(rows)
    if len(levels) != rises:
        raise SystemExit(f"the logic gave {len(levels)} rises of {rises}")
    hold, enable = levels[:, CONTROLS.index("cal_hold")], levels[:, 0]
    first = int(np.argmax(hold))
    if not hold[first] or first < settling + 1:
        raise SystemExit(f"cal_hold rose on rise {first}, not after rise {settling}")
    first_enable = int(np.argmax(enable))
    if not enable[first_enable] or first_enable <= first:
        raise SystemExit("cal_en does not rise after cal_hold")
    if np.any(enable[:first_enable]) or not np.all(enable[first_enable:]) or not np.all(hold[first:]):
        raise SystemExit("cal_hold and cal_en do not each rise once and stay high")
    held = first_enable - first
    return levels[first - settling - 1:first_enable + cycles + 1], held


def control_lines(levels, vddd):
    lines = ["* calibration controls as the logic drives them, changed just after each rise of clk"]
    for column, name in enumerate(CONTROLS):
        values = levels[:, column]
        points = [f"0 {vddd * values[0]:g}"]
        for rise in range(1, len(values)):
            if values[rise] != values[rise - 1]:
                edge = converter.CLOCK_START + (rise - 1) * converter.PERIOD + DELAY
                points += [f"{edge * 1e9:.2f}n {vddd * values[rise - 1]:g}", f"{(edge + EDGE) * 1e9:.2f}n {vddd * values[rise]:g}"]
        lines += [f"v{name} {name}_source 0 pwl({' '.join(points)})", f"r{name} {name}_source {name} {DRIVER_OHMS}"]
    lines.append(".save " + " ".join(f"v({node})" for node in CONTROLS + SYNCED + [HELD]))
    return "\n".join(lines)


def latched(folder, samples, vddd):
    """Controls as cal_sync holds them while residue n forms and the flash takes its taps, and whether the input
    of sample n was held (phi1dh high in the middle of its phi1)."""
    columns = decisions.read_columns(folder / "controls.txt", [f"v({node})" for node in SYNCED + [HELD]])
    t = columns["time"]
    rises = converter.CLOCK_START + converter.PERIOD * np.arange(1, samples + 1)
    synced = np.array([decisions.bits(decisions.sample(t, columns[f"v({node})"], rises - 0.8e-9), vddd) for node in SYNCED]).T
    held = decisions.bits(decisions.sample(t, columns[f"v({HELD})"], rises - converter.PERIOD + 12e-9), vddd)
    return synced, held


def main():
    folder = Path(converter.setting("DIR"))
    vdd, vddd = float(converter.setting("VDD")), float(converter.setting("VDDD", converter.setting("VDD")))
    settling = cycle_count("WEYHYBRID_CAL_SETTLING", 16)
    cycles = cycle_count("WEYHYBRID_CAL_CYCLES", 24)
    samples = settling + cycles

    levels, held_cycles = logic_sequence(folder, settling, cycles)
    samples = settling + held_cycles + cycles
    cal_en, cal_up, dither0, dither1, cal_hold, fine0, fine1 = levels[1:samples + 1].T
    calibration = slice(settling + held_cycles, samples)
    states = {(a, b) for a, b in zip(dither0[calibration], dither1[calibration])}
    fine_states = {(a, b) for a, b in zip(fine0[settling:], fine1[settling:])}
    if len(set(cal_up[calibration])) < 2 or len(states) < 4 or len(fine_states) < 4:
        raise SystemExit(f"{cycles} calibration cycles hold {len(set(cal_up[calibration]))} signs of c, {len(states)} dither states "
                         f"and {len(fine_states)} states of integrator1's dither")

    inputs = "\n".join([
        "vvinp vinp_mid 0 pwl(0 0 100n 0.9)",
        f"vtonep vinp_source vinp_mid sin(0 0.2 {TONE_HZ:.6g} {converter.CLOCK_START:.6g})",
        "vvinn vinn_mid 0 pwl(0 0 100n 0.9)",
        f"vtonen vinn_source vinn_mid sin(0 -0.2 {TONE_HZ:.6g} {converter.CLOCK_START:.6g})",
    ])
    saved = " ".join(f"v({node})" for node in SYNCED + [HELD])
    text = converter.deck(f"cal_sequence, {settling} + {held_cycles} + {cycles} cycles at {TONE_HZ:.6g} Hz", vdd, vddd, inputs,
                          samples, [f"wrdata controls.txt {saved}"], control_lines(levels, vddd), hold="")
    _, cpu = converter.simulate(folder, text)
    record = converter.Record(folder, samples, vddd)

    # controls as the circuit took them
    synced, held = latched(folder, samples, vddd)
    control_errors = int(np.sum(np.any(synced != levels[1:samples + 1], axis=1)))

    # the input is held from the sample after cal_hold is taken, since input_hold takes it again in phi2
    hold_errors = int(np.sum(held[1:] != cal_hold[:-1]) + int(held[0]))
    u = np.where(held == 1, 0.0, record.u)

    # integrator1 with unit gain: x1 steps by u - d1 delta1, plus its dither of -3 to +3 sixteenths of delta1
    fine = np.where(cal_hold == 1, (2 * fine1 - 1) * 2 + (2 * fine0 - 1), 0) * decisions.DELTA1 / 16
    step_error = np.diff(record.x1) - (u - record.d1_value * decisions.DELTA1 + fine)[:-1]
    held_steps = slice(settling + 1, samples - 1)

    expected = decisions.calibrated_residue(u, record.x1, record.x2, record.d1_value, cal_en, cal_up, dither0, dither1)
    expected_count = decisions.window_count(expected, cal_en, cal_up)
    sign = decisions.step_sign(cal_en, cal_up)
    (folder / "cal_sequence.txt").write_text("cycle cal_en cal_up dither0 dither1 c u x1 x2 d1 residue expected_residue d2_count expected_count held fine\n" + "".join(
        f"{n} {cal_en[n]} {cal_up[n]} {dither0[n]} {dither1[n]} {sign[n]} {record.u[n]:.5f} {record.x1[n]:.5f} {record.x2[n]:.5f} "
        f"{record.d1_value[n]} {record.residue[n]:.5f} {expected[n]:.5f} {record.d2_count[n]} {expected_count[n]} {held[n]} {1e3 * fine[n]:.2f}\n"
        for n in range(samples)))

    counts = record.d2_count[calibration]
    enabled, up = cal_en[calibration], cal_up[calibration]
    window_errors, judged = decisions.window_misses(expected[calibration], enabled, up, counts)
    window_errors_residue, judged_residue = decisions.window_misses(record.residue[calibration], enabled, up, counts)
    # d2_step_mean: window-corrected D2 (count - 3.5 with the 2 LSB2 window shift added back, as the logic sums it),
    # averaged over the c = -1 cycles minus the same over the c = +1 cycles, in LSB2; 2 Ga for an ideal stage
    step = decisions.step_mean(decisions.corrected_d2(counts, enabled, up), enabled, up)
    step_expected = decisions.step_mean(decisions.corrected_d2(expected_count[calibration], enabled, up), enabled, up)
    fit = decisions.calibration_fit(record.residue, u, record.x1, record.x2, record.d1_value, cal_en, cal_up, dither0, dither1)

    print(f"tone_hz = {TONE_HZ:.6g}")
    print(f"held_cycles_before_calibration = {held_cycles}")
    print(f"held_samples = {int(np.sum(held))}")
    print(f"hold_errors = {hold_errors}")
    print(f"fine_dither_states = {len(fine_states)}")
    print(f"int1_step_error_mv = {1e3 * np.max(np.abs(step_error[held_steps])):.3f}")
    print(f"calibration_cycles = {cycles}")
    print(f"up_cycles = {int(np.sum(up))}")
    print(f"down_cycles = {int(np.sum(1 - up))}")
    print(f"dither_states = {len(states)}")
    print(f"control_errors = {int(control_errors)}")
    print(f"window_errors = {window_errors}")
    print(f"window_judged = {judged}")
    print(f"window_errors_residue = {window_errors_residue}")
    print(f"window_judged_residue = {judged_residue}")
    print(f"clipped = {int(np.sum((counts == 0) | (counts == 7)))}")
    print(f"d2_step_mean = {step:.4f}")
    print(f"d2_step_expected = {step_expected:.4f}")
    print(f"fit_gain = {fit['gain']:.4f}")
    print(f"fit_step_mv = {1e3 * fit['step']:.2f}")
    print(f"fit_step_lsb2 = {-fit['step'] / decisions.LSB2:.4f}")
    print(f"fit_dither0_mv = {1e3 * fit['dither0']:.2f}")
    print(f"fit_dither1_mv = {1e3 * fit['dither1']:.2f}")
    print(f"fit_offset_mv = {1e3 * fit['offset']:.2f}")
    print(f"residue_error_mv = {1e3 * np.max(np.abs(record.residue[calibration] - expected[calibration])):.3f}")
    print(f"cpu_s_per_cycle = {cpu / (samples + 5):.3f}")


if __name__ == "__main__":
    main()
