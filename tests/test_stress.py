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
    # xmn: gate 2.9 V over a 1.0 V source gives 1.9 V, and over its grounded bulk 2.9 V
    # xmp: gate 2.9 V over mid 1.5 V gives 1.4 V, vdd over mid 0.8 V
    path = record(tmp_path, columns(a=[1.0, 1.0], b=[1.0, 1.0], clock=[0.0, 2.9], mid=[1.0, 1.5]))
    rows = stress.worst(path, CELL, DECK, "pair")
    assert rows[0] == (pytest.approx(2.9), "xa.xmn", 1, "vgb", 1e-9)
    assert max(row[0] for row in rows if row[1] == "xa.xmn" and row[3] == "vgs") == pytest.approx(1.9)
    assert max(row[0] for row in rows if row[1] == "xa.xmp" and row[3] == "vgd") == pytest.approx(1.4)
    assert max(row[0] for row in rows if row[1] == "xa.xmp" and row[3] == "vds") == pytest.approx(0.8)


def test_every_pair_is_judged(tmp_path):
    # nfet with drain 2.4, gate 1.1, source 0.3, bulk 0: six distinct pair voltages
    path = record(tmp_path, columns(a=[2.4], b=[0.3], clock=[1.1], mid=[1.8]))
    rows = stress.worst(path, CELL, DECK, "pair")
    pairs = {row[3]: row[0] for row in rows if row[1] == "xa.xmn"}
    assert pairs == {"vgs": pytest.approx(0.8), "vgd": pytest.approx(1.3), "vds": pytest.approx(2.1),
                     "vgb": pytest.approx(1.1), "vdb": pytest.approx(2.4), "vsb": pytest.approx(0.3)}


@pytest.mark.parametrize("first, second", [(2.1, 1.2), (1.2, 2.1)])
def test_worst_is_taken_in_either_order(tmp_path, first, second):
    # the pfet's gate swings far below its source at one instant, the nfet's above at the other
    path = record(tmp_path, columns(a=[0.0, 0.0], b=[0.0, 0.0], clock=[1.8 - first, second], mid=[1.8, 1.8]))
    value, device, *_ = stress.worst(path, CELL, DECK, "pair")[0]
    assert value == pytest.approx(max(first, second))
    assert device == ("xa.xmp" if first > second else "xa.xmn")


@pytest.mark.parametrize("drain, source", [(2.2, 0.4), (0.4, 2.2)])
def test_junction_of_the_higher_terminal_counts(drain, source):
    # the junction under the higher channel terminal carries 2.2 V, whichever side it is on
    values = stress.device_stress("n", np.array([drain]), np.array([0.4]), np.array([source]), np.array([0.0]))
    assert values["vdb"][0] == pytest.approx(drain)
    assert values["vsb"][0] == pytest.approx(source)
    assert max(values["vdb"][0], values["vsb"][0]) == pytest.approx(2.2)


def test_forward_bias_sign():
    low, high = np.array([0.5]), np.array([1.5])
    zero = np.array([0.0])
    # nfet bulk 0.6 V over its source is forward, 1.0 V under its drain is not
    assert stress.junction_forward("n", high, zero, low, np.array([1.1]))[0] == pytest.approx(0.6)
    assert stress.junction_forward("n", high, zero, high, low)[0] == pytest.approx(-1.0)
    # pfet drain 0.3 V over its well is forward
    assert stress.junction_forward("p", np.array([1.8]), zero, high, high)[0] == pytest.approx(0.3)
    assert stress.junction_forward("p", low, zero, low, high)[0] == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        stress.junction_forward("x", low, zero, low, high)


def test_worst_forward_bias_in_a_record(tmp_path):
    # mid rises 0.4 V over xmp's well at the second instant, and xmn's bulk stays under a and b
    path = record(tmp_path, columns(a=[0.2, 0.2], b=[0.3, 0.3], clock=[0.0, 0.0], mid=[1.8, 2.2]))
    value, device, time = stress.worst_forward(path, CELL, DECK, "pair")
    assert (device, time) == ("xa.xmp", 1e-9)
    assert value == pytest.approx(0.4)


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


def test_gate_bulk_on_an_inner_bulk(tmp_path):
    # the pass device sits in a well tied to mid, so its gate stands 3.5 - 2.0 V over it while phi is high
    path = record(tmp_path, columns(a=[1.0, 1.0, 1.0], b=[1.0, 1.0, 1.0], clock=[3.5, 0.2, 0.8], mid=[2.0, 0, 0], vdd=1.8))
    cell = CELL.replace("xmn in phi out vss", "xmn in phi out mid")
    value, _ = stress.gate_bulk_on(path, cell, DECK, "pair", phase="phi", supply="vdd", active_low=False)
    assert value == pytest.approx(1.5)


def test_instances_inside_a_subcircuit_are_left_out():
    deck = """pair in a level above
.subckt above p q c v g
xa p q c v g pair
xinner q p c v g pair
.ends above
xa a b clock vdd 0 pair
.end
"""
    assert stress.instances(deck, "pair") == {"xa": ["a", "b", "clock", "vdd", "0"]}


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
