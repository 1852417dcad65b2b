#!/usr/bin/env python3
"""Worst terminal voltage of bootstrap_switch and of the sampling units it drives, from the node record of bootstrap_stress.sp."""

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
    pairs = {}
    for value, device, _, limit, time in rows:
        pairs.setdefault(limit, (value, device, time))
    for limit, (value, device, time) in sorted(pairs.items()):
        print(f"pair {limit} worst {value:.4f} V in {device} at {time * 1e9:.2f} ns")
    value, device, index, limit, time = rows[0]
    forward, forward_device, forward_time = stress.worst_forward(record, cells, deck, "bootstrap_switch")
    gate_bulk, main_switch = stress.gate_bulk_on(record, cells, deck, "bootstrap_switch")

    # the plates that the switches drive see the same input range through their lvt switches
    integrator = (Path(__file__).resolve().parents[1] / "spice" / "integrator1.spice").read_text()
    unit_value, unit_device, _, unit_limit, unit_time = stress.worst(record, integrator, deck, "integrator1_unit")[0]
    print(f"worst sampling-unit device {unit_device} {unit_limit} {unit_value:.4f} V at {unit_time * 1e9:.2f} ns")
    hold_value, hold_device, _, hold_limit, hold_time = stress.worst(record, integrator, deck, "integrator1_hold")[0]
    print(f"worst hold device {hold_device} {hold_limit} {hold_value:.4f} V at {hold_time * 1e9:.2f} ns")

    print(f"worst device {device} {limit} at {time * 1e9:.2f} ns")
    print(f"worst forward bias in {forward_device} at {forward_time * 1e9:.2f} ns")
    print(f"switch_worst_terminal_v = {value:.4f}")
    print(f"unit_worst_terminal_v = {unit_value:.4f}")
    print(f"hold_worst_terminal_v = {hold_value:.4f}")
    print(f"worst_terminal_v = {max(value, unit_value, hold_value):.4f}")
    print(f"worst_device_index = {index}")
    print(f"worst_forward_bias_v = {forward:.4f}")
    print(f"main_gate_bulk_on_v = {gate_bulk:.4f}")


if __name__ == "__main__":
    main()
