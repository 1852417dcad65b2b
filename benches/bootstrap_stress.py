#!/usr/bin/env python3
"""Worst terminal voltage of bootstrap_switch from the node record of bootstrap_stress.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from weyhybrid import stress  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    record = folder / "bootstrap_nodes.txt"
    cells = (folder / "cells.spice").read_text()
    deck = (folder / "run.sp").read_text()

    rows = stress.worst(record, cells, deck, "bootstrap_switch")
    seen = set()
    for value, device, _, limit, time in rows:
        if device not in seen:
            seen.add(device)
            print(f"device {device} worst {limit} {value:.4f} V at {time * 1e9:.2f} ns")
    value, device, index, limit, time = rows[0]
    gate_bulk, main_switch = stress.gate_bulk_on(record, cells, deck, "bootstrap_switch")

    print(f"worst device {device} {limit} at {time * 1e9:.2f} ns")
    print(f"worst_terminal_v = {value:.4f}")
    print(f"worst_device_index = {index}")
    print(f"main_gate_bulk_on_v = {gate_bulk:.4f}")


if __name__ == "__main__":
    main()
