#!/usr/bin/env python3
"""Plots of a recorded tone run: the sampled input and y in output codes, or the spectrum of y."""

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
    y = table[SETTLING:, 7]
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


def main(samples_path, picture_path, caption, kind="codes"):
    table = np.loadtxt(samples_path, skiprows=1, ndmin=2)
    if table.shape[1] != 8 or len(table) < 32:
        raise SystemExit(f"{samples_path} is not a samples table of a tone run")
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=90)
    {"codes": codes, "spectrum": spectrum}[kind](axes, table, caption)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(picture_path)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5) or sys.argv[4:] not in ([], ["--spectrum"]):
        raise SystemExit("usage: plot_tone.py SAMPLES PICTURE CAPTION [--spectrum]")
    main(*sys.argv[1:4], kind="spectrum" if len(sys.argv) == 5 else "codes")
