import numpy as np
import pytest

from weyhybrid import wake


def test_settled_codes_give_the_first_full_window():
    assert wake.settle_cycles(np.full(20, 12288), 12288) == 7


def test_early_error_counts_until_the_window_clears_it():
    codes = np.full(40, 12288.0)
    codes[:5] = 0
    # the mean at sample 11 still holds the last zero, 1536 codes low, and leaves it out from sample 12
    assert wake.settle_cycles(codes, 12288) == 12


def test_tolerance_bounds_the_mean_on_both_sides():
    high = np.full(30, 12288.0)
    high[10] = 12288 + 8 * 600
    low = high.copy()
    low[10] = 12288 - 8 * 600
    assert wake.settle_cycles(high, 12288) == 18
    assert wake.settle_cycles(low, 12288) == 18
    # 500 codes a window from one sample stays inside 512
    inside = np.full(30, 12288.0)
    inside[10] = 12288 + 8 * 500
    assert wake.settle_cycles(inside, 12288) == 7


def test_target_of_the_other_sign_never_settles():
    assert wake.settle_cycles(np.full(20, 12288), -12288) == 20


def test_garbled_records_fail():
    with pytest.raises(ValueError):
        wake.settle_cycles(np.full(8, 12288), 12288)
    with pytest.raises(ValueError):
        wake.settle_cycles(np.array([1.0] * 10 + [np.nan]), 12288)
    with pytest.raises(ValueError):
        wake.settle_cycles(np.full((4, 4), 12288), 12288)


def test_reference_currents_add_rather_than_cancel():
    # 50 uA into vrefp and out of vrefn is 100 uA, never zero
    assert wake.summed_current([50e-6, -50e-6]) == pytest.approx(100e-6)
    assert wake.summed_current([-2e-9, 3e-9, 0.0]) == pytest.approx(5e-9)
    with pytest.raises(ValueError):
        wake.summed_current([])
    with pytest.raises(ValueError):
        wake.summed_current([1e-9, float("inf")])
