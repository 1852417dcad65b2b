#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = "sky130hd/weyhybrid_logic/base"
CORNERS = ("slow", "fast")
THREADS = 1
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")


def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in found:
            raise ValueError(f"{name} printed twice")
        # OpenSTA gives a huge slack where no path is constrained
        if not math.isfinite(value) or abs(value) > 1e4:
            raise ValueError(f"{name} = {match.group(2)} is no timed figure")
        found[name] = value
    missing = sorted(set(names) - set(found))
    if missing:
        raise ValueError(f"not found: {', '.join(missing)}")
    return found


def worst(by_corner):
    names = set.intersection(*(set(figures) for figures in by_corner.values()))
    return {name: min(figures[name] for figures in by_corner.values()) for name in sorted(names)}


def metric(metrics, key):
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0 or value != int(value):
        raise ValueError(f"{key} is {value!r}, not a count")
    return int(value)


def violations(route_metrics):
    drc = metric(route_metrics, "detailedroute__route__drc_errors")
    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets")
    return {"drc_violations": drc, "antenna_violations": antenna, "route_violations": drc + antenna}


def cells(final_metrics):
    count = metric(final_metrics, "finish__design__instance__count__stdcell")
    taps = metric(final_metrics, "finish__design__instance__count__class:tap_cell")
    area = final_metrics["finish__design__instance__area__stdcell"] - final_metrics["finish__design__instance__area__class:tap_cell"]
    return {"cell_count": count - taps, "cell_area_um2": round(area, 1),
            "die_area_um2": round(final_metrics["finish__design__die__area"], 1)}


def make(targets, log, environment=None):
    command = [
        "make", f"--file={os.environ['FLOW_HOME']}/Makefile",
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}", *targets,
    ]
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=WORK, stdout=out, stderr=subprocess.STDOUT,
                              env={**os.environ, **(environment or {})})
    if done.returncode:
        raise RuntimeError(f"make {' '.join(targets)} ended with code {done.returncode} (see {log})")
    return log.read_text()


def main():
    start = time.monotonic()
    if not os.environ.get("FLOW_HOME"):
        raise RuntimeError("FLOW_HOME is not set")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    make(["finish"], WORK / "flow.log")

    # the final database at one corner at a time
    slacks = {}
    for corner in CORNERS:
        text = make(["run", f"RUN_SCRIPT={ROOT / 'flow' / 'final_timing.tcl'}", f"RUN_LOG_NAME_STEM=7_timing_{corner}"],
                    WORK / f"timing_{corner}.log", {"TIMING_CORNER": corner})
        slacks[corner] = read_figures(text, {"setup_slack_ns", "hold_slack_ns"})

    logs = WORK / "logs" / DESIGN
    figures = violations(json.loads((logs / "5_2_route.json").read_text()))
    final = json.loads((logs / "6_report.json").read_text())
    figures.update(cells(final))

    for corner in CORNERS:
        for name, value in slacks[corner].items():
            print(f"{name.replace('_ns', '')}_{corner}_ns = {value:.4f}")
    for name, value in worst(slacks).items():
        print(f"{name} = {value:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {used.ru_utime + used.ru_stime:.0f} s of CPU, {time.monotonic() - start:.0f} s wall")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, TypeError, RuntimeError) as error:
        sys.exit(f"flow: {error}")
