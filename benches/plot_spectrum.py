#!/usr/bin/env python3
"""Spectrum of a recorded tone run, Blackman-Harris window, in dB against full scale."""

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
SETTLING = 16


def main(samples_path, picture_path, caption):
    table = np.loadtxt(samples_path, skiprows=1, ndmin=2)
    if table.shape[1] != 8 or len(table) < SETTLING + 512:
        raise SystemExit(f"{samples_path} is not a samples table of a tone run of 512 cycles or more")
    y = table[SETTLING:, 7]
    count = len(y)
    window = blackman_harris(count)
    spectrum = np.abs(np.fft.rfft((y - y.mean()) * window)) / (window.sum() / 2)
    level = 20 * np.log10(np.maximum(spectrum, 1e-12) / FULL_SCALE_CODE)
    frequency = np.arange(len(spectrum)) * RATE / count
    sndr = sndr_db(y, RATE, BAND)

    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=90)
    axes.semilogx(frequency[1:], level[1:], color="tab:blue", linewidth=0.8)
    axes.axvline(BAND, color="tab:red", linewidth=0.8, linestyle="--", label="625 kHz band edge")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-160, 5)
    axes.set_title(f"{caption}, SNDR {sndr:.1f} dB in band", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(picture_path)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_spectrum.py SAMPLES PICTURE CAPTION")
    main(*sys.argv[1:])
