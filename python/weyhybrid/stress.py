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
    """Top-level instances of a subcircuit in a deck, each as its name and the nodes on its ports."""
    found, depth = {}, 0
    for line in lines_of(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and keyword.startswith("x") and words[-1].lower() == name.lower():
            found[keyword] = [word.lower() for word in words[1:-1]]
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
    """Worst over time of each terminal pair: the four oxide and channel pairs and both body junctions.

    The junctions count in either direction, since a forward bias is limited by the diode long before 1.95 V.
    """
    if kind not in ("n", "p"):
        raise ValueError(f"unknown device type {kind}")
    return {
        "vgs": np.abs(gate - source),
        "vgd": np.abs(gate - drain),
        "vds": np.abs(drain - source),
        "vgb": np.abs(gate - bulk),
        "vdb": np.abs(drain - bulk),
        "vsb": np.abs(source - bulk),
    }


def junction_forward(kind, drain, gate, source, bulk):
    """Highest forward bias of either body junction: bulk over drain or source for an nfet, under them for a pfet."""
    if kind == "n":
        return np.maximum(bulk - drain, bulk - source)
    if kind == "p":
        return np.maximum(drain - bulk, source - bulk)
    raise ValueError(f"unknown device type {kind}")


def terminal_voltages(path, cells_text, deck_text, cell):
    """Record time, then each device of every instance of cell as (instance.device, index, type, [vd, vg, vs, vb])."""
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
    found = []
    for instance, nodes in placed.items():
        for index, (name, kind, *nets) in enumerate(devices, start=1):
            voltages = [node_voltages(columns, instance, ports, nodes, net) for net in nets]
            found.append((f"{instance}.{name}", index, kind, voltages))
    return columns["time"], found


def worst(path, cells_text, deck_text, cell):
    """Every terminal pair of every device of every instance of cell in the record, ordered from the worst."""
    time, found = terminal_voltages(path, cells_text, deck_text, cell)
    rows = []
    for device, index, kind, voltages in found:
        for limit, values in device_stress(kind, *voltages).items():
            at = int(np.argmax(values))
            rows.append((float(values[at]), device, index, limit, float(time[at])))
    return sorted(rows, key=lambda row: -row[0])


def worst_forward(path, cells_text, deck_text, cell):
    """Highest forward bias of any body junction as (volts, device, time)."""
    time, found = terminal_voltages(path, cells_text, deck_text, cell)
    rows = []
    for device, _, kind, voltages in found:
        values = junction_forward(kind, *voltages)
        at = int(np.argmax(values))
        rows.append((float(values[at]), device, float(time[at])))
    return max(rows, key=lambda row: row[0])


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
        inner = [nodes[ports.index(net)] if net in ports else f"{instance}.{net}" for net in (gate, bulk)]
        wanted = sorted(set(inner + outer))
        columns = read_columns(path, [name_ for name_ in wanted if name_ not in ("0", "gnd")])
        columns = {key.lower(): values for key, values in columns.items()}
        level = node_voltages(columns, instance, ports, nodes, phase) - 0.5 * node_voltages(columns, instance, ports, nodes, supply)
        on = level < 0 if active_low else level > 0
        if not np.any(on):
            raise ValueError(f"{instance} is never on")
        difference = node_voltages(columns, instance, ports, nodes, gate) - node_voltages(columns, instance, ports, nodes, bulk)
        highest.append(float(np.max(difference[on])))
    return max(highest), name
