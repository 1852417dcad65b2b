import numpy as np
import pytest

from weyhybrid import model
from weyhybrid.spectrum import sndr_db

IDEAL = {"residue_gain": 2.0, "calibration_step_ratio": 1.0, "dither0_v": 0.8 / 6 / 8, "dither1_v": 0.8 / 6 / 4,
         "residue_settle_error": 0.0, "ota1_gain_db": 200.0, "ota2_gain_db": 200.0,
         "int1_step_gain": 1.0, "int2_step_gain": 1.0, "noise_inband_v2": 0.0, "subadc_sigma_v": 0.0,
         "flash_sigma_v": 0.0, "dac_unit_sigma": 0.0, "seed": 1,
         "x1_high_v": 1.3, "x1_low_v": -1.3, "x2_high_v": 1.3, "x2_low_v": -1.3, "residue_high_v": 1.25, "residue_low_v": -1.25,
         **{f"flash_shift{index}_v": 0.0 for index in range(7)}}


def ideal_codes(levels):
    return np.round(model.FULL_SCALE_CODE * np.asarray(levels)).astype(int)


def test_sequence_levels_and_returns():
    levels, returns = model.overload_levels()
    assert levels.size == 60 and returns == [22, 46]
    assert levels[11] == 0 and levels[12] == 1.25 and levels[21] == 1.25 and levels[22] == 0.5
    assert levels[35] == 0.5 and levels[36] == -2 and levels[45] == -2 and levels[46] == -0.1 and levels[59] == -0.1
    assert model.overload_returns(levels) == returns


def test_exact_codes_recover_as_the_window_clears():
    levels, returns = model.overload_levels()
    figures = model.overload_figures(ideal_codes(levels), levels, returns)
    assert figures == {"recovery_cycles": [7, 7], "wrong_sign": [0, 0]}


def test_late_codes_recover_at_a_known_cycle_in_either_order():
    levels, returns = model.overload_levels()
    first = ideal_codes(levels)
    first[22:25] = 24576
    second = ideal_codes(levels)
    second[46:49] = -24576
    assert model.overload_figures(first, levels, returns)["recovery_cycles"] == [10, 7]
    assert model.overload_figures(second, levels, returns)["recovery_cycles"] == [7, 10]


def test_recovery_tolerance_is_512_codes():
    levels, returns = model.overload_levels()
    near, far = ideal_codes(levels), ideal_codes(levels)
    near[22:36] += 400
    far[22:36] += 600
    assert model.overload_figures(near, levels, returns)["recovery_cycles"][0] == 7
    # never within the tolerance: the whole segment of 14 samples
    assert model.overload_figures(far, levels, returns)["recovery_cycles"][0] == 14


def test_wrong_sign_codes_counted_in_and_after_overload():
    levels, returns = model.overload_levels()
    codes = ideal_codes(levels)
    codes[5] = -100
    codes[15] = -1
    codes[30] = -2048
    codes[40] = 2048
    codes[59] = 1
    assert model.overload_figures(codes, levels, returns)["wrong_sign"] == [2, 2]
    codes[40] = 0
    assert model.overload_figures(codes, levels, returns)["wrong_sign"] == [2, 1]


def test_no_wrong_sign_at_zero_and_sign_follows_the_level():
    levels, returns = model.overload_levels(((1.25, 0.0), (-2.0, 0.9)))
    codes = ideal_codes(levels)
    codes[22:36] = -1000
    codes[46] = -1
    assert model.overload_figures(codes, levels, returns)["wrong_sign"] == [0, 1]


def test_empty_or_garbled_input_fails():
    levels, returns = model.overload_levels()
    codes = ideal_codes(levels)
    with pytest.raises(ValueError):
        model.overload_figures([], [], [])
    with pytest.raises(ValueError):
        model.overload_figures(codes[:-1], levels, returns)
    with pytest.raises(ValueError):
        model.overload_figures(codes, levels, [])
    with pytest.raises(ValueError, match="no return"):
        model.overload_figures(codes, levels, [30])
    with pytest.raises(ValueError):
        model.overload_figures(codes, levels, [3])
    with pytest.raises(ValueError):
        model.overload_figures(codes, levels, [60])
    garbled = codes.astype(float)
    garbled[10] = np.nan
    with pytest.raises(ValueError, match="finite"):
        model.overload_figures(garbled, levels, returns)


def test_model_recovers_from_every_step(tmp_path):
    image = model.compile_model(tmp_path)
    for steps in model.OVERLOAD_STEPS:
        levels, returns = model.overload_levels(steps)
        _, codes = model.run_listed(tmp_path, IDEAL, levels * model.FULL_SCALE_V, image=image)
        figures = model.overload_figures(codes, levels, returns)
        assert max(figures["recovery_cycles"]) <= 10, steps
        assert sum(figures["wrong_sign"]) == 0, steps


def test_listed_codes_line_up_with_their_inputs(tmp_path):
    levels = np.zeros(40)
    levels[20:] = 0.5
    _, codes = model.run_listed(tmp_path, IDEAL, levels * model.FULL_SCALE_V)
    assert codes.size == 40
    assert np.all(np.abs(codes[:20]) < 4096)
    assert codes[20] == pytest.approx(12288, abs=1024)


def test_each_limit_is_taken(tmp_path):
    image = model.compile_model(tmp_path)

    def sndr(values):
        _, codes = model.run(tmp_path, values, model.tone_options(calibrate=False), image=image)
        return sndr_db(codes, model.RATE, model.BAND)

    assert sndr(IDEAL) > 69
    for name in ("x1", "x2", "residue"):
        assert sndr({**IDEAL, f"{name}_high_v": 0.05, f"{name}_low_v": -0.05}) < 64, name


def test_listed_input_must_be_numbers(tmp_path):
    with pytest.raises(ValueError):
        model.run_listed(tmp_path, IDEAL, [])
    with pytest.raises(ValueError):
        model.run_listed(tmp_path, IDEAL, [0.0, float("nan")])
