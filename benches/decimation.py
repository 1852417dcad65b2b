#!/usr/bin/env python3
"""The model under the logic at OSR 8, 16 and 32: SNDR over 0 to 0.4 fs/OSR before and after decimation,
the decimator's group delay from y to y_dec, and its droop at the band edge, in Icarus."""

import os
import resource
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from weyhybrid import decimation, model  # noqa: E402

RATE = 20e6
CLOCK_US = 1e6 / RATE
OSR_CODES = {8: 0, 16: 1, 32: 2}
SETTLING = 200

# -6 dBFS at 50.7 kHz, inside the smallest band (250 kHz at OSR 32), after a calibration
TONE_BINS, RECORD = 83, 32768
# a tone at 0.4 fs/OSR exactly: 20480 samples hold 1024, 512 and 256 of its periods
EDGE_RECORD = 20480

# offsets at the plan's budgets (sub-ADC 67 mV at three sigma, flash 5.5 mV), the residue gain of the
# logic bench's budget cases, the lowest OTA gains of the four corners (ota_int1_ac, ota_int2_ac), INT1's
# in-band noise at tt (make noise) and the tt output limits of the logic bench
LSB2 = 0.8 / 3 / 2
PARAMETERS = {
    "residue_gain": 1.97, "calibration_step_ratio": 1.0, "dither0_v": LSB2 / 8, "dither1_v": LSB2 / 4,
    "residue_settle_error": 0.0, "ota1_gain_db": 60.6, "ota2_gain_db": 58.8, "int1_step_gain": 1.0, "int2_step_gain": 1.0,
    "noise_inband_v2": 1.75e-9, "subadc_sigma_v": 0.067 / 3, "flash_sigma_v": 0.0055, "dac_unit_sigma": model.dac_unit_sigma(),
    "seed": 1, "x1_high_v": 1.29, "x1_low_v": -1.29, "x2_high_v": 1.28, "x2_low_v": -1.28,
    "residue_high_v": 1.34, "residue_low_v": -1.32, **{name: 0.0 for name in model.FLASH_SHIFTS},
}


def run(folder, image, ratio, edge):
    """y and (clocks, y_dec) of one run; the band-edge tone runs without a calibration, since only its gain is read."""
    name = f"{'edge' if edge else 'tone'}_osr{ratio}"
    path = folder / f"{name}_decimated.txt"
    record = EDGE_RECORD if edge else RECORD
    bins = round(decimation.BAND_FRACTION * EDGE_RECORD / ratio) if edge else TONE_BINS
    options = ([] if edge else ["+calibrate"]) + [
        f"+osr={OSR_CODES[ratio]}", f"+decimated={path}", f"+tone_bins={bins}", f"+record={record}",
        f"+samples={record}", f"+settling={SETTLING}", "+amplitude=0.4"]
    printed, y = model.run(folder, PARAMETERS, options, name, image=image)
    if printed.get("cal_fail", 1) != 0:
        raise SystemExit(f"{name}: the calibration failed or printed no cal_fail")
    clocks, y_dec = decimation.read_decimated(path, ratio)
    if y.size != record or y_dec.size != record // ratio:
        raise SystemExit(f"{name}: {y.size} codes and {y_dec.size} decimated outputs, not {record} and {record // ratio}")
    return {"y": y, "clocks": clocks, "y_dec": y_dec, "frequency": bins / record, "g_q16": printed.get("g_q16")}


def main():
    start = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="decimation_"))
    image = model.compile_model(folder)

    jobs = [(ratio, edge) for ratio in OSR_CODES for edge in (False, True)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(jobs, pool.map(lambda job: run(folder, image, *job), jobs)))

    changes = []
    for ratio in OSR_CODES:
        tone, edge = runs[(ratio, False)], runs[(ratio, True)]
        before, after = decimation.band_sndr(tone["y"], tone["y_dec"], RATE, ratio)
        clocks = np.arange(tone["y"].size)
        _, lag_low = decimation.response(clocks, tone["y"], tone["clocks"], tone["y_dec"], tone["frequency"])
        edge_clocks = np.arange(edge["y"].size)
        gain_edge, lag_high = decimation.response(edge_clocks, edge["y"], edge["clocks"], edge["y_dec"], edge["frequency"])
        delay = decimation.group_delay(lag_low, tone["frequency"], lag_high, edge["frequency"])
        changes.append(after - before)
        print(f"# OSR {ratio}: output rate {RATE / ratio / 1e6:g} MS/s, band {decimation.BAND_FRACTION * RATE / ratio / 1e3:g} kHz, "
              f"G {tone['g_q16'] / 65536:.5f} after calibration, group delay {delay:.2f} clocks")
        print(f"sndr_undecimated_osr{ratio}_db = {before:.3f}")
        print(f"sndr_decimated_osr{ratio}_db = {after:.3f}")
        print(f"sndr_change_osr{ratio}_db = {after - before:.3f}")
        print(f"group_delay_osr{ratio}_us = {delay * CLOCK_US:.4f}")
        print(f"droop_osr{ratio}_db = {-gain_edge:.3f}")
    print(f"sndr_change_worst_db = {min(changes):.3f}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# decimation: {used.ru_utime + used.ru_stime:.0f} s of CPU, {time.monotonic() - start:.0f} s wall")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"decimation: {error}")
