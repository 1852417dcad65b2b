#!/usr/bin/env python3
"""Plots of a recorded tone run: the sampled input and y in output codes, or the spectrum of y.

With --calibration it plots the residue and flash counts of a calibration run instead.
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from weyhybrid.spectrum import blackman_harris, sndr_db  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RATE, BAND = 20e6, 625e3
FULL_SCALE_CODE = 24576
CODES_PER_VOLT = FULL_SCALE_CODE / 0.8
SETTLING = 16
CALIBRATION_COLUMNS = ["cycle", "cal_en", "cal_up", "dither0", "dither1", "c", "u", "x1", "x2", "d1",
                       "residue", "expected_residue", "d2_count", "expected_count", "held", "fine"]
SIGNS = {0: ("0.55", "calibration off"), -1: ("tab:blue", "c = -1"), 1: ("tab:red", "c = +1")}


def codes(axes, table, caption):
    sample, u, y = table[:, 0], table[:, 1], table[:, 7]
    axes.step(sample, y, where="post", color="tab:blue", linewidth=0.8, label="y (code)")
    axes.plot(sample, u * CODES_PER_VOLT, color="tab:orange", linewidth=1.4, label="input (V, in codes)")
    axes.set_xlabel("sample")
    axes.set_ylabel("code")
    axes.set_title(caption, fontsize=9)
    axes.legend(fontsize=8, loc="upper right")


def spectrum(axes, table, caption):
    if len(table) < SETTLING + 512:
        raise SystemExit("a spectrum needs a record of 512 cycles or more")
    spectrum_of(axes, table[SETTLING:, 7], caption)


def spectrum_of(axes, y, caption):
    window = blackman_harris(len(y))
    amplitude = np.abs(np.fft.rfft((y - y.mean()) * window)) / (window.sum() / 2)
    level = 20 * np.log10(np.maximum(amplitude, 1e-12) / FULL_SCALE_CODE)
    frequency = np.arange(len(amplitude)) * RATE / len(y)
    axes.semilogx(frequency[1:], level[1:], color="tab:blue", linewidth=0.8)
    axes.axvline(BAND, color="tab:red", linewidth=0.8, linestyle="--", label="625 kHz band edge")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-160, 5)
    axes.set_title(f"{caption}, SNDR {sndr_db(y, RATE, BAND):.1f} dB in band", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")


def calibration(table_path, caption):
    with open(table_path) as stream:
        names = stream.readline().split()
    table = np.loadtxt(table_path, skiprows=1, ndmin=2)
    if names != CALIBRATION_COLUMNS or table.shape[1] != len(names) or len(table) < 2:
        raise SystemExit(f"{table_path} is not a table of a calibration run")
    column = dict(zip(names, table.T))
    cycle, sign = column["cycle"], column["c"].astype(int)
    first = cycle[column["cal_en"] > 0].min() if np.any(column["cal_en"] > 0) else None
    held = column["held"] > 0

    figure, (state, top, bottom) = plt.subplots(3, 1, figsize=(7, 7.2), dpi=90, sharex=True)
    state.plot(cycle, column["u"], color="0.6", linewidth=1, label="u at the pins")
    state.plot(cycle, np.where(held, 0.0, column["u"]), color="k", linewidth=1.2, label="u taken by the loop")
    state.plot(cycle, column["x1"], color="tab:green", marker=".", linewidth=0.8, label="x1")
    state.step(cycle, column["fine"] / 1000, where="post", color="tab:purple", linewidth=0.8, label="INT1 dither")
    state.set_ylabel("V")
    state.set_title(caption, fontsize=9)
    state.legend(fontsize=7, loc="upper right", ncol=4)
    for value, (colour, label) in SIGNS.items():
        picked = sign == value
        if not np.any(picked):
            continue
        top.scatter(cycle[picked], column["residue"][picked], color=colour, s=16, label=label)
        top.scatter(cycle[picked], column["expected_residue"][picked], facecolors="none", edgecolors=colour, s=42)
        bottom.scatter(cycle[picked], column["d2_count"][picked], color=colour, s=16)
        bottom.scatter(cycle[picked], column["expected_count"][picked], facecolors="none", edgecolors=colour, s=42)
        # the logic adds the window shift back, 2 counts up for c = -1 and down for c = +1
        bottom.scatter(cycle[picked], column["d2_count"][picked] - 2 * value, color=colour, marker="x", s=20, linewidth=0.8)
    top.scatter([], [], facecolors="none", edgecolors="0.3", s=42, label="expected")
    top.set_ylabel("residue (V)")
    top.set_ylim(-0.7, 1.05)
    top.legend(fontsize=7, loc="upper right", ncol=4)
    bottom.scatter([], [], color="0.3", marker="x", s=20, label="count with the window shift added back")
    bottom.legend(fontsize=7, loc="upper left")
    bottom.set_ylim(-2.5, 9.5)
    bottom.set_ylabel("flash count")
    bottom.set_xlabel("cycle")
    for axes in (state, top, bottom):
        if first is not None:
            axes.axvline(first - 0.5, color="0.3", linewidth=0.8, linestyle="--")
        if np.any(held):
            axes.axvline(cycle[held].min() - 0.5, color="0.3", linewidth=0.8, linestyle=":")
        axes.grid(alpha=0.3)
    return figure


def main(samples_path, picture_path, caption, kind="codes"):
    if kind == "calibration":
        figure = calibration(samples_path, caption)
    else:
        table = np.loadtxt(samples_path, skiprows=1, ndmin=2)
        if table.shape[1] != 8 or len(table) < 32:
            raise SystemExit(f"{samples_path} is not a samples table of a tone run")
        figure, axes = plt.subplots(figsize=(7, 3.2), dpi=90)
        {"codes": codes, "spectrum": spectrum}[kind](axes, table, caption)
        axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(picture_path)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5) or sys.argv[4:] not in ([], ["--spectrum"], ["--calibration"]):
        raise SystemExit("usage: plot_tone.py SAMPLES PICTURE CAPTION [--spectrum | --calibration]")
    main(*sys.argv[1:4], kind=sys.argv[4][2:] if len(sys.argv) == 5 else "codes")
