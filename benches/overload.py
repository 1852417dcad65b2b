#!/usr/bin/env python3
"""Whole converter with the logic in the loop, into overload at +1.25 and -2 of full scale and back."""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from weyhybrid import blocks, converter, model  # noqa: E402

# the logic's clock-to-output, and its driver
DELAY, EDGE, DRIVER_OHMS = 0.3e-9, 0.1e-9, 200
RESET_RELEASE = 150e-9

WRAPPER = """`timescale 1ns / 1ps
module overload_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] d1,
    input  logic [6:0] d2,
    output logic       int_reset
);
    logic signed [15:0] y;
    logic [17:0] g;
    logic [1:0] dither;
    logic cal_en, cal_up, y_valid, cal_done, cal_fail, ovr;
    integer stream;

    weyhybrid_logic dut (.clk, .rst_n, .cal_start(1'b0), .d1, .d2, .cal_en, .cal_up, .dither, .y, .y_valid,
                         .g, .cal_done, .cal_fail, .ovr, .int_reset, .pd(1'b0), .osr(2'd0), .pd_s(), .y_dec(), .y_dec_valid());

    initial stream = $fopen("logic_record.txt", "w");

    always @(posedge clk) #1 $fdisplay(stream, "%0t %0d %b %b %b", $time, y, y_valid, ovr, int_reset);
endmodule
"""


def build_logic(folder):
    """The logic's RTL and its wrapper, compiled for ngspice's Icarus co-simulation."""
    (folder / "overload_logic.sv").write_text(WRAPPER)
    image = folder / "overload_logic.vvp"
    sources = sorted((converter.ROOT / "rtl").glob("*.sv"))
    built = subprocess.run(["iverilog", "-g2012", "-s", "overload_logic", "-o", str(image), *map(str, sources), str(folder / "overload_logic.sv")],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise SystemExit(f"iverilog failed: {built.stderr.strip()}")
    return image


def input_lines(levels):
    """Each sample's level, changed in the phi2 before its phi1 over 2 ns."""
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        points = ["0 0", "100n 0.9"]
        values = [0.9 + sign * 0.4 * level for level in levels]
        for n in range(1, len(values)):
            if values[n] != values[n - 1]:
                edge = converter.CLOCK_START + n * converter.PERIOD - 20e-9
                points += [f"{edge * 1e9:.2f}n {values[n - 1]:g}", f"{(edge + 2e-9) * 1e9:.2f}n {values[n]:g}"]
        if values[0] != 0.9:
            raise SystemExit("the sequence must start at zero, where the inputs ramp up with the supplies")
        lines.append(f"vvin{side} vin{side}_source 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def logic_lines(image, vddd):
    # the logic takes only the clock, rst_n and the held decisions, and drives int_reset alone
    return f"""* the logic in the loop, in Icarus: the clock and held decisions in, int_reset out
* rst_n pulses low once the supplies are up, so that the logic sees its falling edge
vrst_n rst_n_source 0 pwl(0 0 100n {vddd} 110n {vddd} 110.1n 0 {RESET_RELEASE * 1e9:.1f}n 0 {RESET_RELEASE * 1e9 + 0.1:.1f}n {vddd})
adigital [clk rst_n_source d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_6 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0]
+ [clk_l rst_n_l d1_5l d1_4l d1_3l d1_2l d1_1l d1_0l d2_6l d2_5l d2_4l d2_3l d2_2l d2_1l d2_0l] to_logic
.model to_logic adc_bridge in_low={vddd / 2:g} in_high={vddd / 2:g} rise_delay={DELAY:g} fall_delay={DELAY:g}
alogic [clk_l rst_n_l d1_5l d1_4l d1_3l d1_2l d1_1l d1_0l d2_6l d2_5l d2_4l d2_3l d2_2l d2_1l d2_0l] [int_reset_l] logic
.model logic d_cosim simulation="ivlng" sim_args=["{image}"]
aanalog [int_reset_l] [int_reset_source] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd:g} t_rise={EDGE:g} t_fall={EDGE:g}
rint_reset int_reset_source int_reset {DRIVER_OHMS}"""


def read_logic(path, rises):
    """y, y_valid, ovr and int_reset just after each rise of clk, from the wrapper's record."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 5 or any(word not in ("0", "1") for word in words[2:]) or not words[1].lstrip("-").isdigit():
            raise SystemExit(f"the logic wrote an unknown or garbled line: {line!r}")
        rows.append([int(word) for word in words[1:]])
    if len(rows) < rises:
        raise SystemExit(f"the logic saw {len(rows)} rises of clk, not {rises}")
    return np.array(rows[:rises])


def main():
    folder = Path(converter.setting("DIR"))
    vdd, vddd = float(converter.setting("VDD")), float(converter.setting("VDDD", converter.setting("VDD")))
    levels, returns = model.overload_levels()
    samples = len(levels)
    image = build_logic(folder)

    # three more cycles carry the last samples' codes through the logic
    text = converter.deck(f"overload, {samples} samples", vdd, vddd, input_lines(levels), samples + model.PIPELINE,
                          reset=logic_lines(image, vddd), saved_extra=["v(int_reset)"])
    _, cpu = converter.simulate(folder, text)
    record = converter.Record(folder, samples, vddd)

    # y at rise k belongs to sample k - 3, as the decisions pass capture and recombine
    logic = read_logic(folder / "logic_record.txt", samples + model.PIPELINE + 1)
    y, y_valid, ovr, int_reset = logic[model.PIPELINE:samples + model.PIPELINE].T
    if not np.all(y_valid[8:]):
        raise SystemExit("the logic held y_valid low after sample 8")
    figures = model.overload_figures(y, levels, returns)

    (folder / "overload_samples.txt").write_text("sample level u x1 x2 residue d1 d2_count y ovr int_reset\n" + "".join(
        f"{n} {levels[n]:g} {record.u[n]:.5f} {record.x1[n]:.5f} {record.x2[n]:.5f} {record.residue[n]:.5f} "
        f"{record.d1_value[n]} {record.d2_count[n]} {y[n]} {ovr[n]} {int_reset[n]}\n" for n in range(samples)))

    # the model with this corner's block runs on the same input, without mismatch or noise
    _, model_codes = model.run_listed(folder, model.quiet(blocks.deterministic(folder)), levels * model.FULL_SCALE_V, "overload_model")
    model_figures = model.overload_figures(model_codes, levels, returns)

    overload = slice(returns[0] - 10, returns[0])
    print(f"overload_recovery_cycles = {max(figures['recovery_cycles'])}")
    print(f"overload_wrong_sign = {sum(figures['wrong_sign'])}")
    for index, cycles in enumerate(figures["recovery_cycles"]):
        print(f"recovery_{index}_cycles = {cycles}")
    print(f"ovr_samples = {int(np.sum(ovr))}")
    print(f"int_reset_samples = {int(np.sum(int_reset))}")
    print(f"x1_peak_mv = {1e3 * np.max(np.abs(record.x1[overload])):.1f}")
    print(f"x2_peak_mv = {1e3 * np.max(np.abs(record.x2[overload])):.1f}")
    print(f"residue_peak_mv = {1e3 * np.max(np.abs(record.residue)):.1f}")
    print(f"model_recovery_cycles = {max(model_figures['recovery_cycles'])}")
    print(f"model_wrong_sign = {sum(model_figures['wrong_sign'])}")
    print(f"model_recovery_difference = {max(abs(a - b) for a, b in zip(figures['recovery_cycles'], model_figures['recovery_cycles']))}")
    print(f"cpu_s_per_cycle = {cpu / (samples + model.PIPELINE + 5):.3f}")


if __name__ == "__main__":
    main()
