import pytest

from weyhybrid.fingers import main, merge

HEAD = ".subckt amp a b c vdd vss"
END = ".ends amp"


def devices(lines):
    return [line.split() for line in lines if line.startswith("XM")]


def test_fingers_of_one_device_merge():
    lines = [HEAD,
             "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.2 ps=2.1 w=1 l=0.15",
             "X1 a b c vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.2 ps=2.1 w=1 l=0.15",
             "X2 a b c vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.2 ps=2.1 w=1 l=0.15",
             "C0 a vss 1e-15", END]
    merged = merge(lines)
    assert devices(merged) == [["XM0", "a", "b", "c", "vss", "sky130_fd_pr__nfet_01v8", "w=3", "l=0.15", "nf=3",
                                "ad=0.9", "as=0.6", "pd=7.8", "ps=6.3"]]
    assert "C0 a vss 1e-15" in merged and merged[-1] == END


def test_reversed_finger_joins_with_its_diffusions_exchanged():
    lines = [HEAD,
             "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=0.3 as=0.1 pd=2 ps=1 w=1 l=0.15",
             "X1 c b a vss sky130_fd_pr__nfet_01v8 ad=0.5 as=0.7 pd=4 ps=3 w=2 l=0.15", END]
    [device] = devices(merge(lines))
    assert device[1:4] == ["a", "b", "c"]
    assert device[6:] == ["w=3", "l=0.15", "nf=2", "ad=1", "as=0.6", "pd=5", "ps=5"]

    # the same two fingers listed the other way round
    [device] = devices(merge([HEAD, lines[2], lines[1], END]))
    assert device[1:4] == ["c", "b", "a"]
    assert device[6:] == ["w=3", "l=0.15", "nf=2", "ad=0.6", "as=1", "pd=5", "ps=5"]


def test_other_gate_length_or_model_stays_apart():
    lines = [HEAD,
             "X0 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
             "X1 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.5",
             "X2 a vdd c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
             "X3 a b c vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15",
             "X4 a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5", END]
    merged = merge(lines)
    assert len(devices(merged)) == 4
    assert "X4 a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5" in merged


def test_garbled_or_incomplete_input_fails(tmp_path):
    with pytest.raises(ValueError, match="garbled"):
        merge([HEAD, "X0 a b c vss sky130_fd_pr__nfet_01v8 w=1 l", END])
    with pytest.raises(ValueError, match="without l"):
        merge([HEAD, "X0 a b c vss sky130_fd_pr__nfet_01v8 w=1", END])
    with pytest.raises(ValueError, match="subckt"):
        merge(["X0 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"])
    with pytest.raises(FileNotFoundError):
        main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")])
