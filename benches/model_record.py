#!/usr/bin/env python3
"""The model with its noise off on the input of a recorded transistor tone, for the two SNDRs side by side."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from weyhybrid import blocks, model  # noqa: E402
from weyhybrid.spectrum import sndr_db  # noqa: E402

# adc_tone: the tone starts 16 cycles in, and U is sampled 24.45 ns after each cycle's start
SETTLING, PERIOD, SAMPLED_AT = 16, 50e-9, 24.45e-9


def record_input(cycles, level_dbfs=-6.02, periods=None):
    periods = periods or max(1, round(cycles * 200e3 / model.RATE))
    frequency = periods * model.RATE / cycles
    since_start = (np.arange(SETTLING + cycles) - SETTLING) * PERIOD + SAMPLED_AT
    amplitude = model.FULL_SCALE_V * 10 ** (level_dbfs / 20)
    return np.where(since_start > 0, amplitude * np.sin(2 * np.pi * frequency * since_start), 0.0), frequency


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cycles = int(os.environ.get("WEYHYBRID_TONE_CYCLES", "1024"))
    level_dbfs = float(os.environ.get("WEYHYBRID_TONE_DBFS", "-6.02"))
    periods = int(os.environ.get("WEYHYBRID_TONE_PERIODS", "0")) or None
    inputs, frequency = record_input(cycles, level_dbfs, periods)
    (folder / "record_input.txt").write_text("".join(f"{value:.9f}\n" for value in inputs))

    measured = blocks.deterministic(folder)
    shifts = blocks.flash_thresholds(folder)
    # as the transistor record: no calibration, G = 2
    _, codes = model.run(folder, model.quiet(measured, shifts), [f"+input={folder / 'record_input.txt'}", f"+settling={SETTLING + model.PIPELINE}",
                                          f"+samples={cycles}"])
    for name, value in {**measured, **shifts}.items():
        print(f"{name} = {value:.6g}")
    print(f"tone_hz = {frequency:.6g}")
    print(f"record_cycles = {cycles}")
    print(f"tone_dbfs = {level_dbfs:.2f}")
    print(f"sndr_db = {sndr_db(codes, model.RATE, model.BAND):.3f}")


if __name__ == "__main__":
    main()
