#!/usr/bin/env python3
"""Datasheet curves: the spectrum of a model record, mean code against DC input from the adc_dc runs,
and the residue settling of the residue_step runs.

usage: plot_model.py spectrum CODES PICTURE CAPTION
       plot_model.py dc ADC_DC_RUNS PICTURE CAPTION
       plot_model.py settling RESIDUE_STEP_RUNS PICTURE CAPTION
"""

import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import plot_tone  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FULL_SCALE_CODE = plot_tone.FULL_SCALE_CODE
CORNERS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_hot": "tab:orange"}
RUN = re.compile(r"^(tt|ss_hot|ss_cold|ff_hot)_vin_fs_(-?[\d.]+)$")

# residue_step's read instant after each measured phi2 rises, and its case lines
READ_AFTER = 22e-9
SETTLING_LIMIT_PCT = 0.5
CASE = re.compile(r"^case (\d+) d1 (-?\d+) phi2 (\S+) final (\S+) mV error (\S+) %$", re.M)
SLOW = ("ss_hot", "ss_cold")


def spectrum(codes_path, caption):
    y = np.loadtxt(codes_path, ndmin=1)
    if y.ndim != 1 or len(y) < 512:
        raise SystemExit(f"{codes_path} is not a record of 512 codes or more")
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=90)
    plot_tone.spectrum_of(axes, y, caption)
    axes.grid(alpha=0.3, which="both")
    return figure


def figure_of(text, name, path):
    found = re.findall(rf"^{name} = (-?[\d.]+)$", text, re.M)
    if len(found) != 1:
        raise SystemExit(f"{path} holds no single {name}")
    return float(found[0])


def dc(runs_path, caption):
    points = {}
    for run in sorted(Path(runs_path).iterdir()):
        match = RUN.match(run.name)
        if not match:
            continue
        text = (run / "command.log").read_text()
        corner, vin_fs = match.group(1), float(match.group(2))
        ideal = FULL_SCALE_CODE * vin_fs
        points.setdefault(corner, []).append((vin_fs, figure_of(text, "mean_code", run) - ideal,
                                              figure_of(text, "model_mean_code", run) - ideal))
    if not points:
        raise SystemExit(f"{runs_path} holds no adc_dc runs")
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=90)
    for offset, (corner, rows) in enumerate(sorted(points.items())):
        rows = np.array(sorted(rows))
        shift = 0.012 * (offset - 1.5)
        axes.scatter(rows[:, 0] + shift, rows[:, 1], color=CORNERS[corner], s=28, label=f"{corner}, transistors")
        axes.scatter(rows[:, 0] + shift, rows[:, 2], facecolors="none", edgecolors=CORNERS[corner], s=60,
                     label=f"{corner}, model")
    limit = 0.005 * 2 * FULL_SCALE_CODE
    for bound in (-limit, limit):
        axes.axhline(bound, color="0.4", linewidth=0.8, linestyle="--")
    axes.set_xlabel("DC input (fraction of full scale)")
    axes.set_ylabel("mean code - ideal code")
    axes.set_ylim(-1.3 * limit, 1.3 * limit)
    axes.set_title(f"{caption}; dashed: 0.5% of full scale", fontsize=9)
    axes.legend(fontsize=6, ncol=4, loc="lower center")
    axes.grid(alpha=0.3)
    return figure


def settling(runs_path, caption):
    records = {}
    for corner in SLOW:
        run = Path(runs_path) / corner
        if not (run / "residue_step.txt").is_file() or not (run / "run.log").is_file():
            continue
        cases = [(int(n), int(d1), float(phi2), float(final) / 1000) for n, d1, phi2, final, _ in CASE.findall((run / "run.log").read_text())]
        if not cases:
            raise SystemExit(f"{run}/run.log holds no case lines")
        columns = np.loadtxt(run / "residue_step.txt", skiprows=1, ndmin=2)
        records[corner] = columns[:, 0], columns[:, 1], cases
    if not records:
        raise SystemExit(f"{runs_path} holds no residue_step run at a slow corner")
    figure, panels = plt.subplots(1, len(records), figsize=(7, 3.0), dpi=90, squeeze=False)
    for axes, (corner, (t, r, cases)) in zip(panels[0], records.items()):
        for number, d1, phi2, final in cases:
            shown = (t >= phi2) & (t <= phi2 + 40e-9)
            axes.semilogy((t[shown] - phi2) * 1e9, 100 * np.abs(r[shown] - final) / abs(final), linewidth=1,
                          label=f"{number}: D1 {d1:+d}, {1000 * final:+.0f} mV")
        axes.axvline(READ_AFTER * 1e9, color="0.4", linewidth=0.8, linestyle=":")
        axes.axhline(SETTLING_LIMIT_PCT, color="0.4", linewidth=0.8, linestyle="--")
        axes.set_ylim(1e-3, 300)
        axes.set_xlabel("time after phi2 rises (ns)")
        axes.set_title(corner, fontsize=9)
        axes.grid(alpha=0.3, which="both")
        axes.legend(fontsize=5.5, loc="upper right")
    panels[0][0].set_ylabel("|residue - final| / |final| (%)")
    figure.suptitle(f"{caption}; dotted: read at 22 ns, dashed: 0.5%", fontsize=9)
    return figure


def main(arguments):
    kinds = {"spectrum": spectrum, "dc": dc, "settling": settling}
    if len(arguments) != 4 or arguments[0] not in kinds:
        raise SystemExit(__doc__)
    kind, source, picture, caption = arguments
    figure = kinds[kind](source, caption)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    main(sys.argv[1:])
