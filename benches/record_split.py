#!/usr/bin/env python3
"""A recorded whole-circuit tone split by the loop's equations, with the thresholds read from it."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from weyhybrid import record  # noqa: E402
from weyhybrid.decisions import FLASH_THRESHOLDS  # noqa: E402
from weyhybrid.spectrum import sndr_db  # noqa: E402

RATE, BAND = 20e6, 625e3
SETTLING = 16


def report(table, g):
    y = record.recombine(table["d1"], record.d2_volts(table["d2_count"]), g)
    clean = record.without_quantization(table, g)
    print(f"g = {g:.5f}")
    print(f"sndr_db = {sndr_db(y, RATE, BAND):.3f}")
    print(f"h3_dbc = {record.harmonic_dbc(y, RATE, BAND, 3):.2f}")
    print(f"h3_without_quantization_dbc = {record.harmonic_dbc(clean, RATE, BAND, 3):.2f}")
    ideal_flash = record.recombine(table["d1"], record.d2_volts(record.flash_count(table["residue"])), g)
    print(f"sndr_ideal_flash_db = {sndr_db(ideal_flash, RATE, BAND):.3f}")
    for name, level in record.split(table, RATE, BAND, g).items():
        print(f"{name}_db = {level:.2f}")


def main(path, gains):
    table = record.read_samples(path)
    table = {name: values[SETTLING:] for name, values in table.items()}
    if len(table["y"]) < 512:
        raise SystemExit(f"{path} holds {len(table['y'])} samples after settling; a split needs 512 or more")

    d1_counts, d2_counts = record.run_loop(table["u"])
    ideal = record.recombine(d1_counts - 3, record.d2_volts(d2_counts))
    print(f"samples = {len(table['y'])}")
    print(f"ideal_loop_sndr_db = {sndr_db(ideal, RATE, BAND):.3f}")
    print(f"ideal_loop_h3_dbc = {record.harmonic_dbc(ideal, RATE, BAND, 3):.2f}")
    places, widths = record.record_thresholds(table["residue"], table["d2_count"])
    for k, (nominal, place, width) in enumerate(zip(FLASH_THRESHOLDS, places, widths)):
        print(f"threshold_{k}_mv = {1e3 * place:.1f} (nominal {1e3 * nominal:.1f}, bracket {1e3 * width:.1f})")
    for g in gains:
        report(table, g)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: record_split.py SAMPLES [G ...]")
    main(sys.argv[1], [float(value) for value in sys.argv[2:]] or [2.0])
