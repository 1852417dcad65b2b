#!/usr/bin/env python3
"""Whole converter at one DC input into power-down: the current drawn there, and with SIGNOFF_WAKE = 1 the
codes after pd falls against the ideal code."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from weyhybrid import converter, decisions, model, wake  # noqa: E402

VIN_FS = 0.5
CONVERTING, HELD = 8, 40
# pd changes as the logic's pd_s would, 0.3 ns after a rise of clk
DELAY, EDGE = 0.3e-9, 0.1e-9
# the window of 32 codes ends by 2 us after pd falls, and the last five held cycles give the current
WAKE_LIMIT, MEASURED, CURRENT_CYCLES = 2e-6, 32, 5
PINS = {"vdda": "i(vvdda)", "vddd": "i(vvddd)", "vrefp": "i(vvrefp)", "vrefn": "i(vvrefn)", "vcm": "i(vvcm)", "ibias": "i(vibias)"}


def edges():
    """Instants at which pd rises and falls."""
    rise = converter.CLOCK_START + CONVERTING * converter.PERIOD + DELAY
    return rise, rise + HELD * converter.PERIOD


def last_sample():
    """The last sample whose d2 is held by WAKE_LIMIT after pd falls; d2 of sample n is taken on the fall after rise n + 1."""
    _, fall = edges()
    taken = converter.CLOCK_START + converter.PERIOD * (np.arange(CONVERTING + HELD, CONVERTING + HELD + 60) + 1.5)
    return int(CONVERTING + HELD + np.flatnonzero(taken <= fall + WAKE_LIMIT)[-1])


def power_lines(vddd, waking):
    rise, fall = edges()
    level = [(0, 0), (rise, 0), (rise + EDGE, vddd)] + ([(fall, vddd), (fall + EDGE, 0)] if waking else [])
    current = [(0, 0), (100e-9, 10e-6), (rise, 10e-6), (rise + EDGE, 0)] + ([(fall, 0), (fall + EDGE, 10e-6)] if waking else [])

    def pwl(points):
        return " ".join(f"{t * 1e9:.2f}n {value:g}" for t, value in points)
    return f"""* pd as the logic drives it, and the bench's bias current off with it
vpd pd_source 0 pwl({pwl(level)})
rpd pd_source pd 200
iibias 0 ibias_source pwl({pwl(current)})
vibias ibias_source ibias 0"""


def main():
    folder = Path(converter.setting("DIR"))
    vdd, vddd = float(converter.setting("VDD")), float(converter.setting("VDDD", converter.setting("VDD")))
    wake_setting = converter.setting("WAKE")
    if wake_setting.strip() not in ("0", "1", "0.0", "1.0"):
        raise SystemExit(f"SIGNOFF_WAKE must be 0 (power-down alone) or 1 (and the wake-up after it), not {wake_setting!r}")
    waking = float(wake_setting) == 1
    inputs = f"vvinp vinp_source 0 pwl(0 0 100n {0.9 + 0.4 * VIN_FS})\nvvinn vinn_source 0 pwl(0 0 100n {0.9 - 0.4 * VIN_FS})"
    # without the wake-up the run ends 30 ns after the last held cycle, pd still high
    samples = last_sample() + 1 if waking else CONVERTING + HELD - 1
    first_held = CONVERTING + HELD - CURRENT_CYCLES
    measures = [converter.average(f"i_{name}", quantity, first_held, CONVERTING + HELD) for name, quantity in PINS.items()]

    # every phase, strobe and integrator output from the second held cycle to the end of power-down
    held = (f"from={converter.CLOCK_START + (CONVERTING + 1) * converter.PERIOD:.6g} "
            f"to={converter.CLOCK_START + (CONVERTING + HELD) * converter.PERIOD:.6g}")
    for node in ("phi2", "strobe1", "strobe2"):
        measures.append(f"meas tran {node}_held max v(xdut.{node}) {held}")
    measures.append(f"meas tran phi1_held min v(xdut.phi1) {held}")
    measures.append(f"let x1 = abs(v(xdut.x1p) - v(xdut.x1n))\nmeas tran x1_held max x1 {held}")
    measures.append(f"let x2 = abs(v(xdut.x2p) - v(xdut.x2n))\nmeas tran x2_held max x2 {held}")

    saved = [*PINS.values(), "v(pd)", "v(xdut.phi1)", "v(xdut.phi2)", "v(xdut.strobe1)", "v(xdut.strobe2)"]
    text, cpu = converter.simulate(folder, converter.deck(f"power_down at vin_fs = {VIN_FS}", vdd, vddd, inputs, samples, measures,
                                                          saved_extra=saved, power=power_lines(vddd, waking)))

    # currents into each pin, as the sources deliver them; vibias reads into ibias the other way round
    currents = {name: -converter.measured(text, f"i_{name}") for name in PINS}
    currents["ibias"] = -currents["ibias"]
    for name, value in currents.items():
        print(f"pd_{name}_na = {value * 1e9:.4f}")
    print(f"pd_current_ua = {wake.summed_current(currents.values()) * 1e6:.5f}")
    print(f"pd_phase_held_v = {max(converter.measured(text, f'{node}_held') for node in ('phi2', 'strobe1', 'strobe2')):.4f}")
    print(f"pd_phi1_low_v = {converter.measured(text, 'phi1_held'):.4f}")
    print(f"pd_x_held_mv = {1e3 * max(converter.measured(text, 'x1_held'), converter.measured(text, 'x2_held')):.3f}")
    if not waking:
        print(f"cpu_s = {cpu:.1f}")
        return

    # the samples after pd falls: sample CONVERTING + HELD takes its input in the phi1 that pd held
    record = converter.Record(folder, samples, vddd)
    woken = CONVERTING + HELD
    codes = record.codes[woken:]
    window = codes[-MEASURED:]
    target = decisions.FULL_SCALE_CODE * VIN_FS
    settled = wake.settle_cycles(codes, target)
    (folder / "wake_samples.txt").write_text("sample u x1 x2 residue d1 d2_count y\n" + "".join(
        f"{n - woken} {record.u[n]:.5f} {record.x1[n]:.5f} {record.x2[n]:.5f} {record.residue[n]:.5f} "
        f"{record.d1_value[n]} {record.d2_count[n]} {record.codes[n]}\n" for n in range(woken, samples)))
    print(f"wake_first_sample = {codes.size - MEASURED}")
    print(f"wake_mean_code = {window.mean():.3f}")
    print(f"wake_error_pct = {decisions.code_error_pct(window, VIN_FS):.5f}")
    print(f"wake_settle_samples = {settled}")
    print(f"wake_valid_clocks = {settled + model.PIPELINE}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
