import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "run_flow.py"
spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

NAMES = {"setup_slack_ns", "hold_slack_ns"}

TIMING_LOG = """\
Startpoint: calibration_0.count[3]$_DFFE_PN0P_
slack (MET)  41.210
worst slack max 41.210
corner = slow
setup_slack_ns = 41.2103
hold_slack_ns = 0.2871
"""


def test_known_slacks_are_read():
    figures = run_flow.read_figures(TIMING_LOG, NAMES)
    assert figures == {"setup_slack_ns": pytest.approx(41.2103), "hold_slack_ns": pytest.approx(0.2871)}


def test_negative_slack_keeps_its_sign():
    figures = run_flow.read_figures("setup_slack_ns = -0.3500\nhold_slack_ns = -0.0420\n", NAMES)
    assert figures["setup_slack_ns"] == pytest.approx(-0.35)
    assert figures["hold_slack_ns"] == pytest.approx(-0.042)


def test_worst_corner_in_either_order():
    slow = {"setup_slack_ns": 38.5, "hold_slack_ns": 0.41}
    fast = {"setup_slack_ns": 44.0, "hold_slack_ns": 0.12}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert run_flow.worst(corners) == {"hold_slack_ns": 0.12, "setup_slack_ns": 38.5}
    assert run_flow.worst({"slow": {"hold_slack_ns": -0.2}, "fast": {"hold_slack_ns": 0.1}}) == {"hold_slack_ns": -0.2}


@pytest.mark.parametrize("text", [
    "",
    "setup_slack_ns = 41.2\n",
    "setup_slack_ns = 41.2\nhold_slack_ns = nan\n",
    "setup_slack_ns = 41.2\nhold_slack_ns = 0.3x\n",
    "setup_slack_ns = 1e+30\nhold_slack_ns = 0.3\n",
    "setup_slack_ns = 41.2\nhold_slack_ns = 0.3\nhold_slack_ns = 0.3\n",
    "Error: final_timing.tcl, 9 cannot open 6_final.spef\n",
])
def test_missing_or_garbled_timing_fails(text):
    with pytest.raises(ValueError):
        run_flow.read_figures(text, NAMES)


def test_known_violations_add_up():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2,
               "detailedroute__antenna__violating__pins": 2}
    assert run_flow.violations(metrics) == {"drc_violations": 3, "antenna_violations": 2, "route_violations": 5}
    clean = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    assert run_flow.violations(clean)["route_violations"] == 0


@pytest.mark.parametrize("metrics", [
    {},
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 1.5, "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": None, "detailedroute__antenna__violating__nets": 0},
])
def test_missing_or_garbled_violations_fail(metrics):
    with pytest.raises(ValueError):
        run_flow.violations(metrics)
