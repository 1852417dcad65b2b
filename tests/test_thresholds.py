import numpy as np
import pytest

from weyhybrid import thresholds


def log_lines(records, supply=1.8):
    return "".join(f"decision {w:g} {supply * d:g} {supply * (1 - d):g} {supply:g}\n" for w, d in records)


def test_known_trip_from_a_bisection():
    # a comparator that trips at -20.3 mV, searched over +/-150 mV
    trip = -0.0203
    low, high = -0.15, 0.15
    inputs, outcomes = [], []
    for _ in range(9):
        middle = (low + high) / 2
        decision = int(middle > trip)
        inputs.append(middle)
        outcomes.append(decision)
        high, low = (middle, low) if decision else (high, middle)
    found, half_width = thresholds.trip_point(inputs, outcomes)
    assert abs(found - trip) <= half_width
    assert half_width == pytest.approx(0.3 / 2**10)


def test_known_trip_from_a_ramp_in_either_order():
    ramp = np.linspace(0.60, 0.70, 101)
    outcomes = (ramp > 0.6465).astype(int)
    assert thresholds.trip_point(ramp, outcomes)[0] == pytest.approx(0.6465, abs=0.0005)
    assert thresholds.trip_point(ramp[::-1], outcomes[::-1])[0] == pytest.approx(0.6465, abs=0.0005)


def test_wrong_way_flip_fails():
    with pytest.raises(ValueError, match="wrong way"):
        thresholds.trip_point([0.0, 0.01, 0.02, 0.03], [0, 0, 1, 0])
    with pytest.raises(ValueError, match="wrong way"):
        thresholds.trip_point([0.0, 0.01, 0.02, 0.03], [1, 1, 0, 0])


def test_no_flip_fails():
    with pytest.raises(ValueError, match="no flip"):
        thresholds.trip_point([-0.1, 0.0, 0.1], [1, 1, 1])
    with pytest.raises(ValueError, match="no flip"):
        thresholds.trip_point([-0.1, 0.0, 0.1], [0, 0, 0])
    with pytest.raises(ValueError):
        thresholds.trip_point([], [])


def test_decide_sign_and_undecided_outputs():
    assert thresholds.decide(1.79, 0.0, 1.8) == 1
    assert thresholds.decide(0.0, 1.79, 1.8) == 0
    with pytest.raises(ValueError):
        thresholds.decide(1.8, 1.8, 1.8)
    with pytest.raises(ValueError):
        thresholds.decide(0.0, 0.0, 1.8)
    with pytest.raises(ValueError):
        thresholds.decide(0.9, 0.0, 1.8)


def test_read_decisions_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: run\nlevel_p = 1.8\n" + log_lines([(0.0, 1), (-0.075, 0), (-0.0375, 1)]))
    inputs, outcomes = thresholds.read_decisions(log)
    assert list(inputs) == [0.0, -0.075, -0.0375]
    assert list(outcomes) == [1, 0, 1]
    assert thresholds.trip_point(inputs, outcomes)[0] == pytest.approx(-0.05625)


def test_garbled_or_missing_log_fails(tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text(log_lines([(0.0, 1)]) + "decision -0.075 1.8e-6\n")
    with pytest.raises(ValueError, match="garbled"):
        thresholds.read_decisions(garbled)
    words = tmp_path / "words.log"
    words.write_text("decision -0.075 high low 1.8\n")
    with pytest.raises(ValueError, match="garbled"):
        thresholds.read_decisions(words)
    empty = tmp_path / "empty.log"
    empty.write_text("Circuit: run\nError: no such vector\n")
    with pytest.raises(ValueError, match="no decision"):
        thresholds.read_decisions(empty)
    with pytest.raises(OSError):
        thresholds.read_decisions(tmp_path / "absent.log")


def slice_lines(records, supply=1.8):
    return "".join(f"slice_decision {k} {w:g} {supply * d:g} {supply * (1 - d):g} {supply:g}\n" for k, w, d in records)


def test_slice_decisions_from_a_log(tmp_path):
    # slice k trips at (k - 3) mV from its nominal threshold, slices logged in turn
    records = []
    for k in range(7):
        for w in (-0.004, 0.0, 0.004):
            records.append((k, w, int(w > (k - 3) * 0.001)))
    log = tmp_path / "run.log"
    log.write_text("Circuit: run\n" + slice_lines(records))
    found = thresholds.read_slice_decisions(log)
    assert sorted(found) == list(range(7))
    assert list(found[6][0]) == [-0.004, 0.0, 0.004]
    assert list(found[6][1]) == [0, 0, 1]
    assert list(found[0][1]) == [0, 1, 1]
    assert thresholds.trip_point(*found[0])[0] == pytest.approx(-0.002)


def test_slice_decisions_missing_or_garbled_fail(tmp_path):
    partial = tmp_path / "partial.log"
    partial.write_text(slice_lines([(k, 0.0, 1) for k in range(6)]))
    with pytest.raises(ValueError, match="slice 6"):
        thresholds.read_slice_decisions(partial)
    beyond = tmp_path / "beyond.log"
    beyond.write_text(slice_lines([(k, 0.0, 1) for k in range(8)]))
    with pytest.raises(ValueError, match="beyond"):
        thresholds.read_slice_decisions(beyond)
    garbled = tmp_path / "garbled.log"
    garbled.write_text(slice_lines([(k, 0.0, 1) for k in range(7)]) + "slice_decision 2.5 0.0 1.8 0 1.8\n")
    with pytest.raises(ValueError, match="garbled"):
        thresholds.read_slice_decisions(garbled)
    short = tmp_path / "short.log"
    short.write_text(slice_lines([(k, 0.0, 1) for k in range(7)]) + "slice_decision 3 0.0 1.8\n")
    with pytest.raises(ValueError, match="garbled"):
        thresholds.read_slice_decisions(short)
    undecided = tmp_path / "undecided.log"
    undecided.write_text(slice_lines([(k, 0.0, 1) for k in range(7)]) + "slice_decision 3 0.0 0 0 1.8\n")
    with pytest.raises(ValueError, match="not one decision"):
        thresholds.read_slice_decisions(undecided)
    with pytest.raises(OSError):
        thresholds.read_slice_decisions(tmp_path / "absent.log")


def test_threshold_gain_known_slope_and_sign():
    nominal = np.arange(-3, 4) * 0.8 / 6
    assert thresholds.threshold_gain(nominal, 0.95 * nominal + 0.002) == pytest.approx(0.95)
    assert thresholds.threshold_gain(nominal, 1.05 * nominal) == pytest.approx(1.05)
    assert thresholds.threshold_gain(nominal, -nominal) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        thresholds.threshold_gain([0.1], [0.1])
    with pytest.raises(ValueError):
        thresholds.threshold_gain([0.1, 0.1], [0.1, 0.2])
    with pytest.raises(ValueError):
        thresholds.threshold_gain([0.1, 0.2], [0.1])
