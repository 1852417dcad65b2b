import numpy as np
import pytest

from weyhybrid import decisions
from weyhybrid.decisions import DELTA1


def test_flash_count_known_values():
    assert list(decisions.flash_count([-1.0, -0.35, -0.01, 0.01, 0.14, 0.27, 0.41, 1.0])) == [0, 1, 3, 4, 5, 6, 7, 7]


def test_expected_residue_sign_and_gain():
    # w = 0.1 + 2 * 0.05 + 0.02 = 0.22 V with d1 = +1 leaves 0.22 - 0.267 = -0.047 V, doubled
    assert decisions.expected_residue(0.1, 0.05, 0.02, 1) == pytest.approx(2 * (0.22 - DELTA1))


def test_swapped_residue_is_caught():
    rng = np.random.default_rng(1)
    u, x1, x2 = rng.uniform(-0.3, 0.3, 64), rng.uniform(-0.2, 0.2, 64), rng.uniform(-0.1, 0.1, 64)
    w = u + 2 * x1 + x2
    d1 = np.clip(np.round(w / DELTA1), -3, 3)
    right = decisions.flash_count(decisions.expected_residue(u, x1, x2, d1))
    wrong = decisions.flash_count(-decisions.expected_residue(u, x1, x2, d1))
    assert decisions.flash_misses(u, x1, x2, d1, right)[0] == 0
    assert decisions.flash_misses(u, x1, x2, d1, wrong)[0] > 20
    late = np.roll(right, 1)
    assert decisions.flash_misses(u, x1, x2, d1, late)[0] > 10


def test_guard_band_is_not_judged():
    residue_near_zero = 0.01
    misses, judged = decisions.flash_misses([residue_near_zero / 2], [0.0], [0.0], [0], [3])
    assert (misses, judged) == (0, 0)


def test_code_error_known_answer():
    # mean 12288 + 491.52 is 1% of the 49152-code span off the ideal code for +0.5
    assert decisions.code_error_pct([12288 + 491.52] * 32, 0.5) == pytest.approx(1.0)
    assert decisions.code_error_pct([-12288 - 491.52] * 32, -0.5) == pytest.approx(1.0)
    assert decisions.code_error_pct([-12288] * 32, 0.5) == pytest.approx(50.0)


def test_code_error_of_nothing_fails():
    with pytest.raises(ValueError):
        decisions.code_error_pct([], 0)


def test_bits_threshold_and_undecided_level():
    assert list(decisions.bits([0.1, 1.7, 0.4, 1.3], 1.8)) == [0, 1, 0, 1]
    with pytest.raises(ValueError):
        decisions.bits([0.9], 1.8)


def test_sample_interpolates_and_rejects_outside():
    time = np.array([0.0, 1.0, 2.0])
    assert decisions.sample(time, np.array([0.0, 2.0, 4.0]), [0.5, 1.5]) == pytest.approx([1.0, 3.0])
    with pytest.raises(ValueError):
        decisions.sample(time, time, [2.5])
    with pytest.raises(ValueError):
        decisions.sample(time[::-1], time, [1.0])


def test_read_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    columns = decisions.read_columns(good, ["v(a)", "v(b)"])
    assert list(columns["v(b)"]) == [2, 4]
    missing = tmp_path / "missing.txt"
    missing.write_text("time v(a)\n0 1\n")
    with pytest.raises(ValueError):
        decisions.read_columns(missing, ["v(a)", "v(b)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-9 nan\n")
    with pytest.raises(ValueError):
        decisions.read_columns(garbled, ["v(a)"])
    with pytest.raises(OSError):
        decisions.read_columns(tmp_path / "absent.txt", ["v(a)"])


# residue change in mV for (cal_up, dither0, dither1) with cal_en high, from 266.67 mV a step, 18.55 and 33.40 mV of dither
CALIBRATION_OFFSETS_MV = {
    (1, 0, 0): -214.72, (1, 1, 0): -251.82, (1, 0, 1): -281.52, (1, 1, 1): -318.62,
    (0, 0, 0): 318.62, (0, 1, 0): 281.52, (0, 0, 1): 251.82, (0, 1, 1): 214.72,
}


def test_calibration_offset_every_sign_and_dither_state():
    for (up, d0, d1), millivolts in CALIBRATION_OFFSETS_MV.items():
        assert 1e3 * decisions.calibration_offset(1, up, d0, d1) == pytest.approx(millivolts, abs=0.05)
        assert decisions.calibration_offset(0, up, d0, d1) == 0


def test_dither_alone_matches_the_window_bench():
    # dither0 high and dither1 low leave about +15 mV once the step is taken out
    dither = decisions.calibration_offset(1, 1, 1, 0) + decisions.CALIBRATION_STEP
    assert 1e3 * dither == pytest.approx(14.85, abs=0.05)


def test_calibrated_residue_known_answer():
    # w = 0.22 V, d1 = +1, c = +1 and both dither bits high
    residue = decisions.calibrated_residue(0.1, 0.05, 0.02, 1, 1, 1, 1, 1)
    assert residue == pytest.approx(2 * (0.22 - DELTA1) - 0.31862, abs=5e-5)


def test_window_follows_the_step():
    # +67 mV without the step lands at -200 mV for c = +1 and +333 mV for c = -1; the moved window reads 4 both times
    residue = [0.0667 - decisions.CALIBRATION_STEP, 0.0667 + decisions.CALIBRATION_STEP, 0.0667]
    assert list(decisions.window_count(residue, [1, 1, 0], [1, 0, 1])) == [4, 4, 4]
    assert list(decisions.flash_count(residue)) == [2, 6, 4]


def test_window_of_the_wrong_sign_fails_the_known_answer(monkeypatch):
    residue = [0.0667 - decisions.CALIBRATION_STEP, 0.0667 + decisions.CALIBRATION_STEP]
    monkeypatch.setattr(decisions, "WINDOW_STEPS", -decisions.WINDOW_STEPS)
    assert list(decisions.window_count(residue, [1, 1], [1, 0])) == [0, 7]


def test_window_misses_catch_a_wrong_or_missing_window():
    rng = np.random.default_rng(2)
    residue = rng.uniform(-0.4, 0.4, 64)
    cal_up = rng.integers(0, 2, 64)
    dither0, dither1 = rng.integers(0, 2, 64), rng.integers(0, 2, 64)
    stepped = residue + decisions.calibration_offset(1, cal_up, dither0, dither1)
    enabled = np.ones(64, dtype=int)
    right = decisions.window_count(stepped, enabled, cal_up)
    assert decisions.window_misses(stepped, enabled, cal_up, right)[0] == 0
    assert decisions.window_misses(stepped, enabled, cal_up, decisions.window_count(stepped, enabled, 1 - cal_up))[0] > 30
    assert decisions.window_misses(stepped, enabled, cal_up, decisions.flash_count(stepped))[0] > 30


def test_step_mean_is_twice_the_gain():
    assert decisions.step_mean(decisions.corrected_d2([4, 4], [1, 1], [0, 1]), [1, 1], [0, 1]) == pytest.approx(4.0)
    rng = np.random.default_rng(3)
    gain, size = 2.2, 20000
    cal_up = rng.integers(0, 2, size)
    enabled = np.ones(size, dtype=int)
    # a busy residue, with a step and dither that grow with the gain
    offset = decisions.calibration_offset(1, cal_up, rng.integers(0, 2, size), rng.integers(0, 2, size))
    residue = gain / 2 * (rng.uniform(-0.3, 0.3, size) + offset)
    counts = decisions.window_count(residue, enabled, cal_up)
    assert decisions.step_mean(decisions.corrected_d2(counts, enabled, cal_up), enabled, cal_up) == pytest.approx(2 * gain, abs=0.05)


def test_calibration_inputs_must_be_whole():
    with pytest.raises(ValueError):
        decisions.calibration_offset(1, 2, 0, 0)
    with pytest.raises(ValueError):
        decisions.window_count([0.1], [1], [])
    with pytest.raises(ValueError):
        decisions.window_misses([0.1, 0.2], [1, 1], [1, 0], [4])
    with pytest.raises(ValueError):
        decisions.step_mean([1.0, 2.0], [1, 1], [1, 1])
    with pytest.raises(ValueError):
        decisions.step_mean([1.0], [1, 1], [0, 1])


def test_calibration_fit_recovers_known_terms():
    rng = np.random.default_rng(4)
    size = 24
    u, x1, x2 = rng.uniform(-0.3, 0.3, size), rng.uniform(-0.1, 0.1, size), rng.uniform(-0.1, 0.1, size)
    d1 = np.clip(np.round((u + 2 * x1 + x2) / DELTA1), -3, 3)
    cal_up, dither0, dither1 = rng.integers(0, 2, size), rng.integers(0, 2, size), rng.integers(0, 2, size)
    enabled = np.ones(size, dtype=int)
    residue = (1.95 * (u + 2 * x1 + x2 - d1 * DELTA1) - 0.262 * (2 * cal_up - 1)
               - 0.022 * (2 * dither0 - 1) - 0.027 * (2 * dither1 - 1) + 0.015)
    fit = decisions.calibration_fit(residue, u, x1, x2, d1, enabled, cal_up, dither0, dither1)
    assert fit["gain"] == pytest.approx(1.95)
    assert fit["step"] == pytest.approx(-0.262)
    assert (fit["dither0"], fit["dither1"]) == pytest.approx((-0.022, -0.027))
    assert fit["offset"] == pytest.approx(0.015)
    # cycles with cal_en low are left out
    off = decisions.calibration_fit(np.r_[residue, 5.0], np.r_[u, 0], np.r_[x1, 0], np.r_[x2, 0], np.r_[d1, 0],
                                    np.r_[enabled, 0], np.r_[cal_up, 0], np.r_[dither0, 0], np.r_[dither1, 0])
    assert off["step"] == pytest.approx(-0.262)


def test_calibration_fit_needs_both_signs_and_dither_levels():
    size = 12
    zeros, ones = np.zeros(size), np.ones(size, dtype=int)
    alternating = np.arange(size) % 2
    with pytest.raises(ValueError):
        decisions.calibration_fit(zeros, zeros, zeros, zeros, zeros, ones, ones, alternating, 1 - alternating)
    with pytest.raises(ValueError):
        decisions.calibration_fit(zeros, zeros, zeros, zeros, zeros, ones, alternating, ones, alternating)
