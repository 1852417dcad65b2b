#!/usr/bin/env python3
"""Parallel transistor fingers of an extracted netlist merged into one device each."""

import sys
from collections import OrderedDict
from pathlib import Path

GEOMETRY = ("w", "ad", "as", "pd", "ps")


def parse_mosfet(fields):
    """(drain, gate, source, bulk, model, parameters) of an instance line, or None when it is no transistor."""
    if len(fields) < 6 or not fields[0][0] in "Xx" or "fet" not in fields[5]:
        return None
    parameters = {}
    for word in fields[6:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise ValueError(f"garbled parameter '{word}' in: {' '.join(fields)}")
        parameters[name.lower()] = float(value)
    for name in ("w", "l"):
        if name not in parameters:
            raise ValueError(f"transistor without {name}: {' '.join(fields)}")
    for name in GEOMETRY[1:]:
        parameters.setdefault(name, 0.0)
    parameters.setdefault("nf", 1.0)
    return (*fields[1:6], parameters)


def merge(lines):
    """The lines with every group of fingers that share all four nets, model and length written as one device."""
    groups = OrderedDict()
    kept = []
    for line in lines:
        device = parse_mosfet(line.split())
        if device is None:
            kept.append(line)
            continue
        drain, gate, source, bulk, model, parameters = device
        key = (drain, gate, source, bulk, model, parameters["l"])
        swapped = (source, gate, drain, bulk, model, parameters["l"])

        # a finger drawn the other way round is the same device with drain and source exchanged
        if key not in groups and swapped in groups:
            key = swapped
            parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
            parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
        total = groups.setdefault(key, dict.fromkeys(GEOMETRY + ("nf",), 0.0))
        for name in GEOMETRY + ("nf",):
            total[name] += parameters[name]

    ends = [number for number, line in enumerate(kept) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1 or not any(line.strip().lower().startswith(".subckt") for line in kept):
        raise ValueError("the netlist must hold exactly one .subckt ... .ends")
    merged = [
        f"XM{index} {drain} {gate} {source} {bulk} {model} w={total['w']:.6g} l={length:.6g} nf={int(total['nf'])}"
        f" ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}"
        for index, ((drain, gate, source, bulk, model, length), total) in enumerate(groups.items())
    ]
    return kept[:ends[0]] + merged + kept[ends[0]:]


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: fingers.py EXTRACTED MERGED")
    source, target = (Path(argument) for argument in arguments)
    lines = source.read_text().splitlines()
    Path(target).write_text("\n".join(merge(lines)) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
