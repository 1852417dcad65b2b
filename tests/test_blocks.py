import math
import re

import numpy as np
import pytest

from weyhybrid import blocks

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/continuous/models_fet.spice
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.8
.param vddd=1.8
"""


def test_read_values_known_lines():
    text = "r1 = -1.91032800000e-01\nr2 = 2.039967e-01\n\nota1_phi2_db = 6.7065388213e+01\n"
    values = blocks.read_values(text, ["r1", "r2"])
    assert values["r1"] == -0.1910328
    assert values["r2"] == pytest.approx(0.2039967)
    assert values["ota1_phi2_db"] == pytest.approx(67.065388213)


def test_read_values_missing_or_garbled_fails():
    with pytest.raises(ValueError, match="no value for r2"):
        blocks.read_values("r1 = 1.0\n", ["r1", "r2"])
    with pytest.raises(ValueError, match="no value"):
        blocks.read_values("", ["r1"])
    with pytest.raises(ValueError, match="not 'name = number'"):
        blocks.read_values("r1 = 1.0\nError: measure r2 failed\n", ["r1"])
    with pytest.raises(ValueError, match="no number"):
        blocks.read_values("r1 = 1.0,2.0\n")
    with pytest.raises(ValueError, match="nan"):
        blocks.read_values("r1 = nan\n")
    with pytest.raises(ValueError, match="twice"):
        blocks.read_values("r1 = 1.0\nr1 = 1.0\n")


def test_check_log_catches_failures():
    blocks.check_log("Circuit: residue\nNo. of Data Rows : 5181\nsettle_error_pct = 2.3e-02\n", 0)
    failures = [
        " meas tran r1 find r at=299.4n failed!",
        "Error: measure  r1  find(AT) : out of interval",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-16",
        "tran simulation(s) aborted",
        "Warning from checkvalid: vector r1 is not available or has zero length.",
        "Error on line 27246 or its substitute:",
    ]
    for line in failures:
        with pytest.raises(RuntimeError):
            blocks.check_log(f"Circuit: residue\n{line}\n", 0)
    with pytest.raises(RuntimeError, match="exit 1"):
        blocks.check_log("Circuit: residue\n", 1)


def test_check_log_takes_an_operating_point_that_a_later_method_found():
    start, recovered = "Note: Starting dynamic gmin stepping\n", "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
    blocks.check_log(f"Circuit: int1\n{start}{recovered}Note: True gmin stepping completed\nNo. of Data Rows : 1\n", 0)
    blocks.check_log(f"{start}{recovered}Warning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n", 0)
    unresolved = f"{start}{recovered}Warning: True gmin stepping failed\n"
    with pytest.raises(RuntimeError, match="True gmin stepping failed"):
        blocks.check_log(unresolved, 0)
    # a later operating point that converges does not excuse an earlier one that did not
    with pytest.raises(RuntimeError, match="True gmin stepping failed"):
        blocks.check_log(f"{unresolved}{start}Note: Dynamic gmin stepping completed\n", 0)
    with pytest.raises(RuntimeError, match="source stepping failed"):
        blocks.check_log("Warning: source stepping failed\n", 0)


def test_two_point_gain_known_answer_and_sign():
    assert blocks.two_point_gain(-0.1, -0.1971, 0.1, 0.1971) == pytest.approx(1.971)
    assert blocks.two_point_gain(0.1, 0.1971, -0.1, -0.1971) == pytest.approx(1.971)
    assert blocks.two_point_gain(-0.1, 0.1971, 0.1, -0.1971) == pytest.approx(-1.971)
    # an offset in both points cancels
    assert blocks.two_point_gain(-0.1, -0.1871, 0.1, 0.2071) == pytest.approx(1.971)
    with pytest.raises(ValueError):
        blocks.two_point_gain(0.1, 0.0, 0.1, 0.2)


def test_step_gain_removes_the_drift_of_a_phase_without_step():
    step = 0.8 / 3
    assert blocks.step_gain(0.0, 0.2652, step) == pytest.approx(0.99450, abs=1e-5)
    assert blocks.step_gain(0.002, 0.2672, step) == pytest.approx(0.99450, abs=1e-5)
    assert blocks.step_gain(0.0, -0.2652, step) == pytest.approx(-0.99450, abs=1e-5)
    assert blocks.step_gain(0.0, 0.2652, step, ratio=0.5) == pytest.approx(1.9890, abs=1e-4)


def test_calibration_steps_known_answer_and_sign():
    # a 0.536 V step against 2 x 0.8/3 V, and dither steps of 9 mV and 16.5 mV
    reads = {"r_up": -0.256, "r_down": 0.280, "r_dither0_low": 0.298, "r_dither1_high": 0.247}
    figures = blocks.calibration_steps(reads, 2.0)
    assert figures["calibration_step_ratio"] == pytest.approx(1.005, rel=1e-9)
    assert figures["dither0_v"] == pytest.approx(0.009, rel=1e-9)
    assert figures["dither1_v"] == pytest.approx(0.0165, rel=1e-9)
    # an offset in every cycle cancels
    shifted = blocks.calibration_steps({name: value + 0.01 for name, value in reads.items()}, 2.0)
    assert shifted == pytest.approx(figures, rel=1e-9)
    # units that raise the residue when high give negative figures
    swapped = {"r_up": 0.280, "r_down": -0.256, "r_dither0_low": -0.274, "r_dither1_high": -0.223}
    assert blocks.calibration_steps(swapped, 2.0) == pytest.approx(
        {"calibration_step_ratio": -1.005, "dither0_v": -0.009, "dither1_v": -0.0165}, rel=1e-9)
    # the extracted amplifier at tt
    tt = {"r_up": -0.2428066, "r_down": 0.2837578, "r_dither0_low": 0.329322, "r_dither1_high": 0.2313811}
    figures = blocks.calibration_steps(tt, 1.971463)
    assert figures["calibration_step_ratio"] == pytest.approx(1.0015996, abs=1e-7)
    assert figures["dither0_v"] == pytest.approx(0.0227821, abs=1e-7)
    assert figures["dither1_v"] == pytest.approx(0.02618835, abs=1e-7)


def test_calibration_steps_missing_or_garbled_fails():
    reads = {"r_up": -0.256, "r_down": 0.280, "r_dither0_low": 0.298, "r_dither1_high": 0.247}
    with pytest.raises(ValueError, match="no residue for r_dither1_high"):
        blocks.calibration_steps({name: value for name, value in reads.items() if name != "r_dither1_high"}, 2.0)
    with pytest.raises(ValueError, match="no residue for r_up"):
        blocks.calibration_steps({**reads, "r_up": None}, 2.0)
    with pytest.raises(ValueError, match="not finite"):
        blocks.calibration_steps({**reads, "r_down": float("nan")}, 2.0)
    for gain in (0.0, float("nan")):
        with pytest.raises(ValueError, match="gain"):
            blocks.calibration_steps(reads, gain)
    with pytest.raises(ValueError, match="no value for r_dither0_low"):
        blocks.read_values("r1 = -0.19\nr2 = 0.2\nr_up = -0.24\nr_down = 0.28\nr_dither1_high = 0.23\n",
                           ["r1", "r2", *blocks.CAL_CYCLES])


def test_each_calibration_pair_differs_in_its_own_control_alone():
    cycles = blocks.CAL_CYCLES
    assert cycles["r_up"] ^ cycles["r_down"] == {"cal_up"}
    assert cycles["r_dither0_low"] ^ cycles["r_down"] == {"dither0"}
    assert cycles["r_dither1_high"] ^ cycles["r_down"] == {"dither1"}
    assert "cal_up" in cycles["r_up"] and "dither0" not in cycles["r_dither0_low"] and "dither1" in cycles["r_dither1_high"]


def test_settle_error_known_answer():
    assert blocks.settle_error(-0.512960, -0.512953) == pytest.approx(7e-6 / 0.512953)
    # 0.15% short of a -0.5 V final value, from either side
    assert blocks.settle_error(-0.49925, -0.5) == pytest.approx(0.0015)
    assert blocks.settle_error(-0.50075, -0.5) == pytest.approx(0.0015)
    assert blocks.settle_error(0.49925, 0.5) == pytest.approx(0.0015)
    with pytest.raises(ValueError):
        blocks.settle_error(0.001, 0.0)


def test_worst_gain_in_either_order():
    assert blocks.worst_gain_db(67.07, 66.07) == 66.07
    assert blocks.worst_gain_db(66.07, 67.07) == 66.07
    with pytest.raises(ValueError):
        blocks.worst_gain_db()


def test_output_limits_known_answer_and_sign():
    values = {"x1_high_v": 1.29, "x1_low_v": -1.28, "residue_high_v": 1.27, "residue_low_v": -1.25}
    assert blocks.output_limits(values, ("x1", "residue")) == values
    with pytest.raises(ValueError, match="either side"):
        blocks.output_limits({"x1_high_v": -1.28, "x1_low_v": 1.29}, ("x1",))
    with pytest.raises(ValueError, match="either side"):
        blocks.output_limits({"x1_high_v": 1.29, "x1_low_v": 0.2}, ("x1",))
    with pytest.raises(ValueError, match="either side"):
        blocks.output_limits({"x1_high_v": float("nan"), "x1_low_v": -1.0}, ("x1",))
    with pytest.raises(ValueError, match="no limits for x2"):
        blocks.output_limits(values, ("x1", "x2"))


def test_offset_sigma_known_answer():
    assert blocks.offset_sigma([-1e-3, 1e-3]) == pytest.approx(math.sqrt(2) * 1e-3)
    draws = np.random.default_rng(7).normal(-1e-3, 2.5e-3, 4000)
    assert blocks.offset_sigma(draws) == pytest.approx(2.5e-3, rel=0.03)
    with pytest.raises(ValueError):
        blocks.offset_sigma([1e-3])
    with pytest.raises(ValueError):
        blocks.offset_sigma([1e-3, float("nan"), 2e-3])


def noise_values(transistor_total, transistor_flicker, resistor_total, resistor_flicker):
    """Integrated noise lines as ngspice names them, one transistor and one resistor of the OTA, one bias device."""
    device = "onoise_total.m.xint.xota.xm1.msky130_fd_pr__pfet_01v8"
    resistor = "onoise_total_r.xint.xota.xrb.rbody"
    return {
        "onoise_total": 1.0,
        "inoise_total": 1e6,
        device: transistor_total,
        f"{device}.1overf": transistor_flicker,
        f"{device}.id": math.sqrt(abs(transistor_total**2 - transistor_flicker**2)),
        f"{device}.rd": 1e-9,
        resistor: resistor_total,
        f"{resistor}_1overf": resistor_flicker,
        f"{resistor}_thermal": math.sqrt(abs(resistor_total**2 - resistor_flicker**2)),
        "onoise_total.m.xbias.xmn0.msky130_fd_pr__nfet_01v8": 0.5,
        "onoise_total.m.xbias.xmn0.msky130_fd_pr__nfet_01v8.1overf": 0.1,
    }


def test_inband_noise_known_answer():
    # 1.6e-8 V^2 of white noise over the wide sweep folds to 1e-9 (2 band / fs = 1/16)
    wide = noise_values(1.2e-4, 0.5e-4, 0.4e-4, 0.3e-4)
    white = (1.2e-4**2 - 0.5e-4**2) + (0.4e-4**2 - 0.3e-4**2)
    band = noise_values(2e-5, 1.5e-5, 1e-5, 0.5e-5)
    flicker = 1.5e-5**2 + 0.5e-5**2
    result = blocks.inband_noise(wide, band, 300.0)
    assert result["ota_white_v2"] == pytest.approx(white / 16)
    assert result["ota_flicker_v2"] == pytest.approx(flicker)
    # 4kT/(Cs OSR) with 1.5 pF and OSR 16 at 300 K
    assert result["ktc_v2"] == pytest.approx(6.903e-10, rel=1e-3)
    assert result["total_v2"] == pytest.approx(white / 16 + flicker + 6.903e-10, rel=1e-4)


def test_inband_noise_missing_or_garbled_fails():
    wide = noise_values(1.2e-4, 0.5e-4, 0.4e-4, 0.3e-4)
    band = noise_values(2e-5, 1.5e-5, 1e-5, 0.5e-5)
    with pytest.raises(ValueError, match="no device noise"):
        blocks.inband_noise(wide, band, 300.0, path="xint.xnone.")
    with pytest.raises(ValueError, match="no device noise"):
        blocks.inband_noise({"onoise_total": 1.0}, band, 300.0)
    with pytest.raises(ValueError, match="more flicker"):
        blocks.inband_noise(noise_values(1e-5, 2e-5, 0.4e-4, 0.3e-4), band, 300.0)
    with pytest.raises(ValueError):
        blocks.inband_noise(wide, band, 0.0)


def comparator_columns(trips, inputs, supply=1.8, undecided=None):
    """Outputs of comparators on the ramp: p high while a strobe is high and the input is above the trip."""
    time = np.arange(0, blocks.strobe_instants(len(inputs))[-1] + 30e-9, 0.5e-9)
    strobe = np.zeros(time.size, dtype=int)
    ramp = np.full(time.size, np.nan)
    for index, instant in enumerate(blocks.strobe_instants(len(inputs))):
        high = (time >= instant + 1e-9) & (time < instant + 23e-9)
        strobe[high] = 1
        ramp[high] = inputs[index]
    columns = {"time": time}
    for index, trip in enumerate(trips):
        above = np.nan_to_num(ramp, nan=-1.0) > trip
        columns[f"v(outp{index})"] = supply * (strobe & above)
        columns[f"v(outn{index})"] = supply * (strobe & ~above)
    if undecided is not None:
        columns[f"v(outn{undecided})"] = columns[f"v(outp{undecided})"]
    return columns


def test_comparator_trips_known_answer():
    inputs = blocks.comparator_ramp(12e-3, 1e-3)
    assert inputs[0] == pytest.approx(-12e-3) and inputs[-1] == pytest.approx(12e-3) and inputs.size == 25
    trips = [-4.4e-3, 3.6e-3, 0.25e-3]
    found = blocks.comparator_trips(comparator_columns(trips, inputs), 3, inputs, 1.8)
    assert found == pytest.approx(trips, abs=0.5e-3)
    assert found[0] < 0 < found[1]


def test_comparator_that_never_trips_or_gives_both_outputs_fails():
    inputs = blocks.comparator_ramp(12e-3, 1e-3)
    with pytest.raises(ValueError, match="no flip"):
        blocks.comparator_trips(comparator_columns([1e-3, 20e-3], inputs), 2, inputs, 1.8)
    with pytest.raises(ValueError, match="not one decision"):
        blocks.comparator_trips(comparator_columns([1e-3, 2e-3], inputs, undecided=1), 2, inputs, 1.8)
    with pytest.raises(KeyError):
        blocks.comparator_trips(comparator_columns([1e-3], inputs), 2, inputs, 1.8)


def test_corner_header_switches_mismatch_and_seed():
    nominal = blocks.corner_header(HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), mismatch=False)
    assert ".param MC_MM_SWITCH=0" in nominal and "MC_MM_SWITCH=1" not in nominal
    assert ".option seed=1 reltol=1e-4" in nominal
    mismatch = blocks.corner_header(HEADER, mismatch=True, seed=5)
    assert ".param MC_MM_SWITCH=1" in mismatch
    assert ".option reltol=1e-4" in mismatch and ".option seed=5" in mismatch
    assert mismatch.count("seed") == 1
    assert ".param MC_PR_SWITCH=0" in mismatch


def test_corner_header_without_one_switch_fails():
    with pytest.raises(ValueError, match="0 MC_MM_SWITCH"):
        blocks.corner_header(HEADER.replace(".param MC_MM_SWITCH=0\n", ""), mismatch=True)
    with pytest.raises(ValueError, match="2 MC_MM_SWITCH"):
        blocks.corner_header(HEADER + ".param MC_MM_SWITCH=1\n", mismatch=True)


def test_header_temperature_and_supply():
    assert blocks.header_temperature(HEADER) == 27.0
    assert blocks.header_temperature(HEADER.replace(".temp 27", ".temp -40")) == -40.0
    assert blocks.header_param(HEADER, "vdd") == 1.8
    with pytest.raises(ValueError):
        blocks.header_temperature(HEADER.replace(".temp 27\n", ""))
    with pytest.raises(ValueError):
        blocks.header_param(HEADER, "vcm")


def test_bench_circuit_stops_at_control(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "good.sp").write_text("title line\n.include $ROOT/spice/a.spice\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    (tmp_path / "benches" / "bad.sp").write_text("title line\nr1 a 0 1k\n.end\n")
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    assert blocks.bench_circuit("good") == f".include {tmp_path}/spice/a.spice\nr1 a 0 1k\n"
    with pytest.raises(ValueError, match="no .control"):
        blocks.bench_circuit("bad")
    with pytest.raises(OSError):
        blocks.bench_circuit("absent")


def test_differential_source_sign_and_timing():
    text = blocks.differential("u", 0.9, [0.0, 0.4], [130.0], 50)
    lines = text.splitlines()
    assert lines[0] == "vup up_source 0 pwl(0n 0.9 130n 0.9 131n 1.1)"
    assert lines[1] == "rup up_source up 50"
    assert lines[2] == "vun un_source 0 pwl(0n 0.9 130n 0.9 131n 0.7)"


def test_residue_read_instants_follow_the_held_phase():
    times = blocks.residue_timing()
    assert times["r1"] == pytest.approx(299.4) and times["r2"] == pytest.approx(349.4)
    assert times["r_early"] == pytest.approx(425.8 + 22.0)
    assert times["r_final"] == pytest.approx(625.0)
    # the calibration cycles start 0.45 ns after the held phi2 ends at 625.75 ns, as a cycle follows a normal phi2
    assert times["r_up"] == pytest.approx(626.2 + 49.4)
    assert times["r_down"] == pytest.approx(725.6)
    assert times["r_dither0_low"] == pytest.approx(775.6)
    assert times["r_dither1_high"] == pytest.approx(825.6)
    assert times["stop"] == pytest.approx(826.0)


def test_runs_merge_adjacent_cycles():
    starts = [10.0, 60.0, 110.0, 160.0, 210.0]
    assert blocks.runs([True, False, False, True, True], starts, 300.0) == [(10.0, 60.0), (160.0, 300.0)]
    assert blocks.runs([True, True, False, True, False], starts, 300.0) == [(10.0, 110.0), (160.0, 210.0)]
    assert blocks.runs([False] * 5, starts, 300.0) == []


def test_calibration_controls_change_in_phi1():
    lines = blocks.calibration_controls([12.524, 13.524, 14.524, 15.524], 900.0).splitlines()
    assert lines[0] == "vcal_en cal_en 0 pwl(0n 0 631.2n 0 631.3n {vdd} 900n {vdd} 900.1n 0)"
    assert lines[1] == "vcal_up cal_up 0 pwl(0n 0 631.2n 0 631.3n {vdd} 681.2n {vdd} 681.3n 0)"
    assert lines[2] == "vdither0 dither0 0 pwl(0n 0 631.2n 0 631.3n {vdd} 731.2n {vdd} 731.3n 0 781.2n 0 781.3n {vdd} 900n {vdd} 900.1n 0)"
    assert lines[3] == "vdither1 dither1 0 pwl(0n 0 781.2n 0 781.3n {vdd} 900n {vdd} 900.1n 0)"


def pwl_sources(text):
    return dict(re.findall(r"^(v\S+) .*pwl\((.*)\)$", text, re.M))


def pwl_instants(body):
    return [float(point[:-1]) if point.endswith("n") else float(point) * 1e9 for point in body.split()[::2]]


def test_residue_sources_run_forward_in_time():
    sources = pwl_sources(blocks.residue_sources())
    assert {"vcal_en", "vcal_up", "vdither0", "vdither1", "vphi2", "vdpa", "vdnb", "vup"} <= set(sources)
    for name, body in sources.items():
        instants = pwl_instants(body)
        assert all(later > earlier for earlier, later in zip(instants, instants[1:])), name
    phi2 = sources["vphi2"].split()[::2]
    assert "425.75n" in phi2 and "625.75n" in phi2 and "651.95n" in phi2 and "825.75n" in phi2


def test_residue_sources_give_every_read_instant():
    found = dict(re.findall(r"^\.csparam (\S+)=(\S+)$", blocks.residue_sources(), re.M))
    times = blocks.residue_timing()
    assert set(found) == {f"{name}_at" for name in blocks.RESIDUE_READS} | {"residue_stop"}
    for name in blocks.RESIDUE_READS:
        assert float(found[f"{name}_at"]) == pytest.approx(times[name] * 1e-9, rel=1e-9)
    assert float(found["residue_stop"]) == pytest.approx(826e-9)


def deck_text(name):
    return (blocks.ROOT / "benches" / f"{name}.sp").read_text()


def test_residue_deck_reads_at_the_instants_it_is_given():
    deck = deck_text("block_residue")
    assert ".include residue_sources.cir" in deck
    reads = re.findall(r"^meas tran (\S+) find r at=\$(\S+)_at$", deck, re.M)
    assert reads == [(name, name) for name in blocks.RESIDUE_READS]
    for name in blocks.RESIDUE_READS:
        assert f"set {name}_at = $&{name}_at" in deck
    assert re.search(r"^print (.*) > residue\.txt$", deck, re.M).group(1).split() == blocks.RESIDUE_READS
    assert "vcal_en" not in deck


def test_integrator_deck_prints_each_read():
    deck = deck_text("block_integrators")
    assert re.search(r"^print (.*) > integrators\.txt$", deck, re.M).group(1).split() == blocks.STEP_READS
    reads = dict(re.findall(r"^meas tran (\S+) find x[12] at=(\S+)n$", deck, re.M))
    # each read pair spans the integrating phase of one cycle, the step's after the inputs move at 130 ns
    for signal in ("x1", "x2"):
        for label, cycle in (("base", 2), ("step", 3)):
            assert float(reads[f"{signal}_{label}_start"]) == pytest.approx(50 * cycle + 25.6)
            assert float(reads[f"{signal}_{label}_end"]) == pytest.approx(50 * cycle + 49.4)
    steps = pwl_sources(deck)
    assert float(steps["vup"].split()[-1]) - float(steps["vun"].split()[-1]) == pytest.approx(blocks.INT1_STEP, rel=1e-4)
    assert float(steps["vx1dp"].split()[-1]) - float(steps["vx1dn"].split()[-1]) == pytest.approx(blocks.INT2_STEP, rel=1e-9)


def test_range_deck_drives_each_sign_before_its_read():
    deck = deck_text("block_residue_range")
    reads = dict(re.findall(r"^meas tran (\S+) find r at=(\S+)n$", deck, re.M))
    assert float(reads["residue_high_v"]) == pytest.approx(199.4) and float(reads["residue_low_v"]) == pytest.approx(399.4)
    assert "tran 0.05n 400n 0 0.2n" in deck
    sources = pwl_sources(deck)
    # u is +0.8 from the phi2 of cycle 0 and -0.8 from the phi2 of cycle 4, after the positive read
    assert sources["vup"] == "0 0.9 30n 0.9 31n 1.3 230n 1.3 231n 0.5"
    assert sources["vun"] == "0 0.9 30n 0.9 31n 0.5 230n 0.5 231n 1.3"
    assert not any(float(time) - 25 < 230 < float(time) for time in reads.values())
    # d1 = 0: three positive units and three negative ones switched, the others tied low
    assert "rdp0 dpa_source dp0 100" in deck and "rdp3 dp3 0 100" in deck
    assert "rdn0 dn0 0 100" in deck and "rdn5 dnb_source dn5 100" in deck
    assert "vcal_en cal_en 0 0" in deck


def test_comparator_deck_matches_its_measurement():
    deck = deck_text("block_comparators")
    channels = re.findall(r"^xchannel(\d+) strobe_source cm vddd outp(\d+) outn(\d+) ramp_comparator$", deck, re.M)
    assert [tuple(map(int, channel)) for channel in channels] == [(index, index, index) for index in range(blocks.COMPARATORS)]
    inputs = blocks.comparator_ramp(blocks.header_param(deck, "span"), blocks.header_param(deck, "ramp_step"))
    assert inputs.size == 25 and inputs[0] == pytest.approx(-12e-3) and inputs[-1] == pytest.approx(12e-3)
    start, width = blocks.STROBE
    assert f"vstrobe strobe_source 0 pulse(0 {{vddd}} {start:g}n 100p 100p {width:g}n 50n)" in deck
    outputs = " ".join(f"v(outp{index}) v(outn{index})" for index in range(blocks.COMPARATORS))
    assert f"save {outputs}" in deck and f"wrdata comparators.txt {outputs}" in deck


def test_bench_deck_includes_the_corner_after_its_title(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "good.sp").write_text("title line\n.include $ROOT/spice/a.spice\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    (tmp_path / "benches" / "bad.sp").write_text("title line\nr1 a 0 1k\n.end\n")
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    deck = blocks.bench_deck("good", "header.spice", "cells.spice")
    assert deck == (f'title line\n.include "header.spice"\n.include "cells.spice"\n.include {tmp_path}/spice/a.spice\n'
                    "r1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ValueError, match="no .control"):
        blocks.bench_deck("bad", "header.spice", "cells.spice")
    with pytest.raises(OSError):
        blocks.bench_deck("absent", "header.spice", "cells.spice")


def test_swing_deck_is_a_plain_bench():
    circuit = blocks.bench_circuit("block_ota_swing")
    assert "xota1 g1p g1n x1n x1p off on" in circuit and "xota2 g2p g2n x2n x2p off on" in circuit
    assert "vdrive drive 0 0" in circuit


def test_entry_points_outside_a_command_bench_fail(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_DIR"):
        blocks.deterministic()
    with pytest.raises(RuntimeError, match="SIGNOFF_HEADER"):
        blocks.noise_and_mismatch(folder=tmp_path)
    with pytest.raises(OSError):
        blocks.deterministic(folder=tmp_path, header=tmp_path / "absent.spice", netlist=tmp_path / "cells.spice")


def test_flash_deck_takes_its_own_bisection(tmp_path):
    deck = blocks.flash_deck(tmp_path / "header.spice", tmp_path / "cells.spice", bracket=0.004, steps=4)
    assert ".param bracket=0.004 steps=4" in deck
    assert deck.count('flash.spice"') == 1 and "\n.include spice/flash.spice" not in deck


def test_flash_deck_needs_its_bracket_line(tmp_path, monkeypatch):
    bench = tmp_path / "benches"
    bench.mkdir()
    (bench / "flash_operation.sp").write_text("title\n.include spice/flash.spice\nr1 a 0 1k\n.control\n.endc\n.end\n")
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        blocks.flash_deck(tmp_path / "header.spice", tmp_path / "cells.spice")
