import numpy as np
import pytest

from weyhybrid import stress

CELL = """.subckt pair in out phi vdd vss
* pass device and a pfet on an inner node
xmn in phi out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp mid phi
+ vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw1 mid vss 1f
.ends pair
"""

DECK = """pair stress
xa a b clock vdd 0 pair
.end
"""


def record(tmp_path, columns):
    path = tmp_path / "nodes.txt"
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows)
    return path


def columns(a, b, clock, mid, vdd=1.8):
    time = np.arange(len(a)) * 1e-9
    return {"time": time, "a": np.array(a, float), "b": np.array(b, float), "clock": np.array(clock, float),
            "vdd": np.full(len(a), vdd), "xa.mid": np.array(mid, float)}


def test_subcircuit_reads_devices_and_continuations():
    ports, devices = stress.subcircuit(CELL, "pair")
    assert ports == ["in", "out", "phi", "vdd", "vss"]
    assert devices == [("xmn", "n", "in", "phi", "out", "vss"), ("xmp", "p", "mid", "phi", "vdd", "vdd")]


def test_known_worst_device_and_limit(tmp_path):
    # xmn: gate 2.9 V over a 1.0 V source gives 1.9 V; xmp: gate 2.9 V over mid 1.5 V gives 1.4 V, vdd over mid 0.8 V
    path = record(tmp_path, columns(a=[1.0, 1.0], b=[1.0, 1.0], clock=[0.0, 2.9], mid=[1.0, 1.5]))
    rows = stress.worst(path, CELL, DECK, "pair")
    value, device, index, limit, time = rows[0]
    assert value == pytest.approx(1.9)
    assert (device, index, time) == ("xa.xmn", 1, 1e-9)
    assert limit in ("vgs", "vgd")
    assert max(row[0] for row in rows if row[1] == "xa.xmp" and row[3] == "vgd") == pytest.approx(1.4)
    assert max(row[0] for row in rows if row[1] == "xa.xmp" and row[3] == "vds") == pytest.approx(0.8)


@pytest.mark.parametrize("first, second", [(2.1, 1.2), (1.2, 2.1)])
def test_worst_is_taken_in_either_order(tmp_path, first, second):
    # the pfet's gate swings far below its source at one instant, the nfet's above at the other
    path = record(tmp_path, columns(a=[0.0, 0.0], b=[0.0, 0.0], clock=[1.8 - first, second], mid=[1.8, 1.8]))
    value, device, *_ = stress.worst(path, CELL, DECK, "pair")[0]
    assert value == pytest.approx(max(first, second))
    assert device == ("xa.xmp" if first > second else "xa.xmn")


def test_body_reverse_bias_sign():
    low, high = np.array([0.5]), np.array([1.5])
    nfet = stress.device_stress("n", high, np.array([0.0]), low, np.array([0.0]))
    pfet = stress.device_stress("p", low, np.array([0.0]), high, np.array([2.0]))
    assert nfet["vbs"][0] == pytest.approx(0.5)
    assert pfet["vbs"][0] == pytest.approx(0.5)
    swapped = stress.device_stress("n", low, np.array([0.0]), high, np.array([0.0]))
    assert swapped["vbs"][0] == pytest.approx(0.5)


def test_gate_bulk_only_while_on(tmp_path):
    path = record(tmp_path, columns(a=[1.0, 1.0, 1.0], b=[1.0, 1.0, 1.0], clock=[3.5, 0.2, 0.8], mid=[0, 0, 0], vdd=1.8))
    cell = CELL.replace("xmn in phi out vss", "xmn in mid out vss")
    deck = DECK
    value, name = stress.gate_bulk_on(path, cell, deck, "pair", phase="phi", supply="vdd", active_low=False)
    assert name == "xmn"
    # the record puts mid at 0 V, so the gate-to-bulk while phi is high is 0 V, not the 3.5 V of the clock
    assert value == pytest.approx(0.0)


def test_gate_bulk_follows_the_phase_polarity(tmp_path):
    path = record(tmp_path, columns(a=[1.0, 1.0, 1.0], b=[1.0, 1.0, 1.0], clock=[3.5, 0.2, 0.8], mid=[0, 0, 0], vdd=1.8))

    # the gate is the clock itself, so the figure is the clock's highest level while asserted
    high, _ = stress.gate_bulk_on(path, CELL, DECK, "pair", phase="phi", supply="vdd", active_low=False)
    low, _ = stress.gate_bulk_on(path, CELL, DECK, "pair", phase="phi", supply="vdd", active_low=True)
    assert high == pytest.approx(3.5)
    assert low == pytest.approx(0.8)


def test_missing_node_fails(tmp_path):
    data = columns(a=[1.0], b=[1.0], clock=[0.0], mid=[0.0])
    del data["xa.mid"]
    path = record(tmp_path, data)
    with pytest.raises(ValueError, match="xa.mid"):
        stress.worst(path, CELL, DECK, "pair")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("time a b clock vdd xa.mid\n0 1 1 0 1.8 zero\n")
    with pytest.raises(ValueError):
        stress.worst(path, CELL, DECK, "pair")


def test_absent_cell_or_instance_fails(tmp_path):
    path = record(tmp_path, columns(a=[1.0], b=[1.0], clock=[0.0], mid=[0.0]))
    with pytest.raises(ValueError, match="no subcircuit"):
        stress.worst(path, CELL, DECK, "nokit_cell")
    with pytest.raises(ValueError, match="holds no"):
        stress.worst(path, CELL, "empty deck\n.end\n", "pair")
