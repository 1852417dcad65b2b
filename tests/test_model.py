import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from weyhybrid import model
from weyhybrid.spectrum import sndr_db

ROOT = Path(__file__).resolve().parents[1]
IDEAL = {"residue_gain": 2.0, "calibration_step_ratio": 1.0, "dither0_v": 0.8 / 6 / 8, "dither1_v": 0.8 / 6 / 4,
         "residue_settle_error": 0.0, "ota1_gain_db": 200.0, "ota2_gain_db": 200.0,
         "int1_step_gain": 1.0, "int2_step_gain": 1.0, "noise_inband_v2": 0.0, "subadc_sigma_v": 0.0,
         "flash_sigma_v": 0.0, "dac_unit_sigma": 0.0, "seed": 1,
         "x1_high_v": 1.3, "x1_low_v": -1.3, "x2_high_v": 1.3, "x2_low_v": -1.3, "residue_high_v": 1.25, "residue_low_v": -1.25,
         **{f"flash_shift{index}_v": 0.0 for index in range(7)}}
# (LSB2 / Ga)^2 / 12 * pi^4 / (5 OSR^5) against a -6 dBFS tone: 70.7 dB, the plan's quantization budget
KNOWN_SQNR_DB = 10 * np.log10(0.4 ** 2 / 2 / ((0.8 / 6 / 2) ** 2 / 12 * np.pi ** 4 / (5 * 16 ** 5)))


def tone_sndr(folder, values, root=ROOT):
    _, codes = model.run(folder, values, model.tone_options(calibrate=False), root=root)
    return sndr_db(codes, model.RATE, model.BAND)


def test_known_sqnr_is_the_plans():
    assert KNOWN_SQNR_DB == pytest.approx(70.7, abs=0.1)


def test_ideal_model_meets_known_sqnr(tmp_path):
    assert tone_sndr(tmp_path, IDEAL) == pytest.approx(KNOWN_SQNR_DB, abs=1.0)


def test_doubled_d2_weight_fails(tmp_path):
    copy = tmp_path / "copy"
    for name in ("rtl", "model"):
        shutil.copytree(ROOT / name, copy / name)
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "cases" / "doubled_d2_weight.patch")], cwd=copy, check=True)
    assert tone_sndr(tmp_path, IDEAL, root=copy) < 64


def test_dc_input_gives_its_code(tmp_path):
    for vin_fs in (0.5, -0.25):
        _, codes = model.run(tmp_path, IDEAL, model.dc_options(vin_fs))
        assert codes.mean() == pytest.approx(24576 * vin_fs, abs=20)


# INT1's in-band noise at tt; without it the held loop puts every residue on a lattice of delta1/16
NOISY = {**IDEAL, "noise_inband_v2": 1.75e-9}


def test_calibration_finds_the_residue_gain(tmp_path):
    printed, _ = model.run(tmp_path, {**NOISY, "residue_gain": 1.9}, ["+calibrate", *model.dc_options(0)[1:],
                                                                        f"+tone_bins={model.TONE_BINS}", f"+record={model.RECORD}"])
    assert printed["cal_fail"] == 0
    assert printed["g_q16"] / 65536 == pytest.approx(1.9, rel=0.005)


def test_calibration_on_dc_overload_finds_the_residue_gain(tmp_path):
    options = dict(model.calibration_inputs())["dc +2"]
    printed, _ = model.run(tmp_path, {**NOISY, "residue_gain": 2.1}, options)
    assert printed["cal_fail"] == 0
    assert printed["g_q16"] / 65536 == pytest.approx(2.1, rel=0.005)


def test_gain_outside_range_fails_calibration(tmp_path):
    options = dict(model.calibration_inputs())["dc +0"]
    printed, _ = model.run(tmp_path, {**NOISY, "residue_gain": 1.7}, options)
    assert printed["cal_fail"] == 1
    assert printed["g_q16"] == 131072


def test_calibration_inputs_cover_the_rows_inputs():
    inputs = dict(model.calibration_inputs())
    assert len(inputs) == 9
    assert all("+calibrate" in options for options in inputs.values())
    assert "+vin_fs=2.0" in inputs["dc +2"] and "+vin_fs=-2.0" in inputs["dc -2"]
    assert "+amplitude=0.008000000" in inputs["tone -40 dBFS"]


def test_gain_error_takes_the_worst_either_sign():
    assert model.gain_error_pct(1.9, 2.0) == pytest.approx(5.0)
    assert model.gain_error_pct([2.02, 1.97], 2.0) == pytest.approx(1.5)
    assert model.gain_error_pct([1.97, 2.02], 2.0) == pytest.approx(1.5)


@pytest.mark.parametrize("g, ga", [([], 2.0), ([float("nan")], 2.0), ([2.0], 0.0)])
def test_gain_error_refuses_garbled_input(g, ga):
    with pytest.raises(ValueError):
        model.gain_error_pct(g, ga)


def test_wake_error_reads_its_window():
    awake = 10
    last = awake + 40 - 2 - 3
    codes = np.full(awake + 256 + 1024, 1000.0)
    codes[last - 31:last + 1] += 245.76
    # the codes just outside the window count for nothing
    codes[last - 32] = codes[last + 1] = 1e6
    assert model.wake_error_pct(codes, awake) == pytest.approx(1.0)
    codes[last - 31:last + 1] -= 2 * 245.76
    assert model.wake_error_pct(codes, awake) == pytest.approx(1.0)


@pytest.mark.parametrize("length, awake", [(1289, 10), (1290, -1), (1290, 2.5)])
def test_wake_error_refuses_short_or_garbled_records(length, awake):
    with pytest.raises(ValueError):
        model.wake_error_pct(np.zeros(length), awake)


def test_power_down_holds_the_code_and_the_loop_restarts(tmp_path):
    _, codes = model.run(tmp_path, IDEAL, model.wake_options(0.5))
    held = codes[model.WAKE_PD_AT + 1:model.WAKE_PD_AT + model.WAKE_PD_SAMPLES]
    assert np.all(held == held[0])
    assert model.wake_error_pct(codes, model.WAKE_PD_AT + model.WAKE_PD_SAMPLES) < 0.5
    assert codes[-1024:].mean() == pytest.approx(24576 * 0.5, abs=20)


def test_missing_parameter_fails(tmp_path):
    values = dict(IDEAL)
    del values["residue_gain"]
    with pytest.raises(ValueError):
        model.write_parameters(tmp_path / "p.txt", values)


def test_garbled_parameter_file_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("residue_gain two\n")
    image = model.compile_model(tmp_path)
    done = subprocess.run(["vvp", "-n", str(image), f"+params={garbled}", f"+codes={tmp_path / 'c.txt'}", "+vin_fs=0"],
                          capture_output=True, text=True)
    assert "ERROR" in done.stdout


def test_missing_parameter_file_fails(tmp_path):
    image = model.compile_model(tmp_path)
    done = subprocess.run(["vvp", "-n", str(image), f"+params={tmp_path / 'none.txt'}", f"+codes={tmp_path / 'c.txt'}",
                           "+vin_fs=0"], capture_output=True, text=True)
    assert "ERROR" in done.stdout


def test_dac_unit_sigma_from_drawn_size(tmp_path):
    netlist = tmp_path / "integrator1.spice"
    netlist.write_text("xcp platep sp sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n")
    assert model.dac_unit_sigma(netlist) == pytest.approx(0.00047)
    netlist.write_text("xcq platep sp sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n")
    with pytest.raises(ValueError):
        model.dac_unit_sigma(netlist)
