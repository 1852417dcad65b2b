"""Terminal voltages of MOSFETs against the range of the kit's 1.8 V models."""

import re

import numpy as np

from weyhybrid.decisions import read_columns

MOSFET = re.compile(r"sky130_fd_pr__([np])fet_\w+")


def lines_of(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuit(text, name):
    """Ports and MOSFETs (name, type, drain, gate, source, bulk) of one subcircuit."""
    ports, devices, inside = None, [], False
    for line in lines_of(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1].lower() == name.lower():
            ports = [word.lower() for word in words[2:] if "=" not in word]
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword.startswith("x"):
            model = MOSFET.fullmatch(words[5]) if len(words) > 5 else None
            if model:
                devices.append((keyword, model.group(1), *[word.lower() for word in words[1:5]]))
    if ports is None:
        raise ValueError(f"no subcircuit {name}")
    if not devices:
        raise ValueError(f"subcircuit {name} holds no MOSFET")
    return ports, devices


def instances(text, name):
    """Instances of a subcircuit in a deck, each as its name and the nodes on its ports."""
    found = {}
    for line in lines_of(text):
        words = line.split()
        if words[0].lower().startswith("x") and words[-1].lower() == name.lower():
            found[words[0].lower()] = [word.lower() for word in words[1:-1]]
    if not found:
        raise ValueError(f"the deck holds no {name}")
    return found


def node_voltages(columns, instance, ports, nodes, net):
    """The voltage of a subcircuit net, through its port or as instance.net; 0 is ground."""
    if net in ports:
        outer = nodes[ports.index(net)]
        return np.zeros_like(columns["time"]) if outer in ("0", "gnd") else columns[outer]
    return columns[f"{instance}.{net}"]


def device_stress(kind, drain, gate, source, bulk):
    """Worst over time of each limit: |vgs|, |vgd|, |vds| and the reverse bias of the body junction.

    The source is the lower of the two channel terminals of an nfet and the higher of a pfet's.
    """
    if kind == "n":
        body = np.minimum(drain, source) - bulk
    elif kind == "p":
        body = bulk - np.maximum(drain, source)
    else:
        raise ValueError(f"unknown device type {kind}")
    return {
        "vgs": np.abs(gate - source),
        "vgd": np.abs(gate - drain),
        "vds": np.abs(drain - source),
        "vbs": body,
    }


def worst(path, cells_text, deck_text, cell):
    """Every device of every instance of cell in the record, ordered from the worst."""
    ports, devices = subcircuit(cells_text, cell)
    placed = instances(deck_text, cell)
    needed = set()
    for instance, nodes in placed.items():
        if len(nodes) != len(ports):
            raise ValueError(f"{instance} has {len(nodes)} nodes on {len(ports)} ports")
        for _, _, *nets in devices:
            for net in nets:
                outer = nodes[ports.index(net)] if net in ports else f"{instance}.{net}"
                if outer not in ("0", "gnd"):
                    needed.add(outer)
    columns = read_columns(path, sorted(needed))
    columns = {name.lower(): values for name, values in columns.items()}
    rows = []
    for instance, nodes in placed.items():
        for index, (name, kind, *nets) in enumerate(devices, start=1):
            voltages = [node_voltages(columns, instance, ports, nodes, net) for net in nets]
            for limit, values in device_stress(kind, *voltages).items():
                at = int(np.argmax(values))
                rows.append((float(values[at]), f"{instance}.{name}", index, limit, float(columns["time"][at])))
    return sorted(rows, key=lambda row: -row[0])


def gate_bulk_on(path, cells_text, deck_text, cell, switch_ports=("in", "out"), phase="phib", supply="vdda", active_low=True):
    """Highest gate-to-bulk voltage of the device between switch_ports while phase is asserted.

    phase counts as asserted below half the supply when active_low, else above it.
    """
    ports, devices = subcircuit(cells_text, cell)
    main = [device for device in devices if {device[2], device[4]} == set(switch_ports)]
    if len(main) != 1:
        raise ValueError(f"{len(main)} devices join {' and '.join(switch_ports)}")
    name, _, _, gate, _, bulk = main[0]
    placed = instances(deck_text, cell)
    highest = []
    for instance, nodes in placed.items():
        outer = [nodes[ports.index(net)] for net in (phase, supply)]
        wanted = [nodes[ports.index(gate)] if gate in ports else f"{instance}.{gate}", *outer]
        columns = read_columns(path, [name_ for name_ in wanted if name_ not in ("0", "gnd")])
        columns = {key.lower(): values for key, values in columns.items()}
        level = node_voltages(columns, instance, ports, nodes, phase) - 0.5 * node_voltages(columns, instance, ports, nodes, supply)
        on = level < 0 if active_low else level > 0
        if not np.any(on):
            raise ValueError(f"{instance} is never on")
        difference = node_voltages(columns, instance, ports, nodes, gate) - node_voltages(columns, instance, ports, nodes, bulk)
        highest.append(float(np.max(difference[on])))
    return max(highest), name
