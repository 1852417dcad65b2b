#!/usr/bin/env python3
"""Whole converter on a tone near 200 kHz, -6 dBFS, unless WEYHYBRID_TONE_DBFS and WEYHYBRID_TONE_PERIODS (whole tone periods in the
record) say otherwise, for a recorded run; its samples go to samples.txt."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from weyhybrid import converter  # noqa: E402
from weyhybrid.spectrum import sndr_db  # noqa: E402

SETTLING = 16
RATE, BAND = 20e6, 625e3


def tone_periods(cycles):
    """Whole periods of the tone in the record: WEYHYBRID_TONE_PERIODS, or those nearest 200 kHz."""
    text = os.environ.get("WEYHYBRID_TONE_PERIODS", "")
    if not text:
        return max(1, round(cycles * 200e3 / RATE))
    periods = int(text)
    # the tone stays inside the band, and prime to the record so that its samples do not repeat
    if not 1 <= periods <= cycles * BAND / RATE or np.gcd(periods, cycles) != 1:
        raise SystemExit(f"WEYHYBRID_TONE_PERIODS must be prime to the {cycles} cycles and between 1 and {int(cycles * BAND / RATE)}")
    return periods


def main():
    folder = Path(converter.setting("DIR"))
    vdd, vddd = float(converter.setting("VDD")), float(converter.setting("VDDD", converter.setting("VDD")))
    cycles = int(os.environ.get("WEYHYBRID_TONE_CYCLES", "128"))
    if cycles < 64:
        raise SystemExit("WEYHYBRID_TONE_CYCLES must be 64 or more")
    level_dbfs = float(os.environ.get("WEYHYBRID_TONE_DBFS", "-6.02"))
    if not -60 <= level_dbfs <= 0:
        raise SystemExit("WEYHYBRID_TONE_DBFS must lie between -60 and 0")
    # peak of each side, 0.4 V at full scale
    amplitude = 0.4 * 10 ** (level_dbfs / 20)
    periods = tone_periods(cycles)
    frequency = periods * RATE / cycles
    start = converter.CLOCK_START + SETTLING * converter.PERIOD
    inputs = "\n".join([
        "vvinp vinp_mid 0 pwl(0 0 100n 0.9)",
        f"vtonep vinp_source vinp_mid sin(0 {amplitude:.6g} {frequency:.6g} {start:.6g})",
        "vvinn vinn_mid 0 pwl(0 0 100n 0.9)",
        f"vtonen vinn_source vinn_mid sin(0 {-amplitude:.6g} {frequency:.6g} {start:.6g})",
    ])
    samples = SETTLING + cycles
    _, cpu = converter.simulate(folder, converter.deck(f"adc_tone, {cycles} cycles at {frequency:.6g} Hz, {level_dbfs:g} dBFS", vdd, vddd, inputs, samples))
    record = converter.Record(folder, samples, vddd)
    print(f"tone_hz = {frequency:.6g}")
    print(f"record_cycles = {cycles}")
    print(f"tone_dbfs = {level_dbfs:.2f}")
    # below 512 samples the band holds too few bins for an SNDR, and the run shows tracking only
    if cycles >= 512:
        print(f"sndr_db = {sndr_db(record.codes[SETTLING:], RATE, BAND):.3f}")
    print(f"cpu_s_per_cycle = {cpu / (samples + 5):.3f}")


if __name__ == "__main__":
    main()
