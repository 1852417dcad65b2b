import numpy as np
import pytest

from ideal_loop import tone
from weyhybrid import record
from weyhybrid.decisions import DELTA1, FLASH_THRESHOLDS, flash_count
from weyhybrid.spectrum import sndr_db

RATE, BAND = 20e6, 625e3


def ideal_table(amplitude=0.4, count=1024, cycles=10):
    """A record of the ideal loop, written as the converter's table is."""
    u = tone(count, cycles, amplitude)
    x1 = np.zeros(count)
    x2 = np.zeros(count)
    d1 = np.zeros(count)
    for n in range(count):
        w = u[n] + 2 * x1[n] + x2[n]
        d1[n] = np.sum(w > record.SUBADC_THRESHOLDS) - 3
        if n + 1 < count:
            x1[n + 1] = x1[n] + u[n] - d1[n] * DELTA1
            x2[n + 1] = x2[n] + x1[n]
    residue = 2 * (u + 2 * x1 + x2 - d1 * DELTA1)
    return {"sample": np.arange(count), "u": u, "x1": x1, "x2": x2, "residue": residue, "d1": d1,
            "d2_count": flash_count(residue), "y": np.zeros(count)}


def test_ideal_table_recombines_as_the_ideal_loop():
    table = ideal_table()
    d1_counts, d2_counts = record.run_loop(table["u"])
    assert np.array_equal(d1_counts - 3, table["d1"])
    assert np.array_equal(d2_counts, table["d2_count"])
    assert sndr_db(record.recombine(table["d1"], record.d2_volts(table["d2_count"])), RATE, BAND) > 70


def test_split_of_an_ideal_record_is_quantization_alone():
    parts = record.split(ideal_table(), RATE, BAND)
    assert parts["residue"] < -250 and parts["flash"] < -250
    assert parts["loop"] < -200
    assert -80 < parts["quantization"] < -65


def test_split_finds_a_flash_error_and_not_a_residue_error():
    table = ideal_table()
    # every threshold 5% inside its place
    table["d2_count"] = np.sum(table["residue"][:, None] > 0.95 * FLASH_THRESHOLDS, axis=1)
    parts = record.split(table, RATE, BAND)
    assert parts["residue"] < -250
    assert parts["flash"] > -80


def test_split_with_a_wrong_g_moves_only_the_back_end():
    table = ideal_table()
    right, wrong = record.split(table, RATE, BAND, 2.0), record.split(table, RATE, BAND, 2.6)
    assert wrong["loop"] == pytest.approx(right["loop"])
    assert wrong["quantization"] > right["quantization"] + 2


def test_thresholds_read_from_a_record():
    residue = np.linspace(-0.5, 0.5, 2001)
    places = FLASH_THRESHOLDS * 0.95 + 0.002
    counts = np.sum(residue[:, None] > places, axis=1)
    found, widths = record.record_thresholds(residue, counts)
    assert np.allclose(found, places, atol=0.0006)
    assert np.all(widths < 0.0006)


def test_threshold_with_no_bracket_is_nan():
    residue = np.array([-0.05, 0.05, 0.1])
    found, _ = record.record_thresholds(residue, flash_count(residue))
    assert np.isnan(found[0]) and np.isnan(found[-1])
    assert found[3] == pytest.approx(0.0)


def test_harmonic_known_answer_in_both_orders():
    n = np.arange(1024)
    clean = np.sin(2 * np.pi * 10 * n / 1024)
    for level in (-60, -40):
        values = clean + 10 ** (level / 20) * np.sin(2 * np.pi * 30 * n / 1024 + 0.3)
        assert record.harmonic_dbc(values, RATE, BAND, 3) == pytest.approx(level, abs=0.05)
        assert record.harmonic_dbc(values, RATE, BAND, 2) < -200


def test_without_quantization_keeps_the_tone_and_drops_the_noise():
    table = ideal_table()
    clean = record.without_quantization(table)
    assert np.allclose(clean, table["u"] * record.CODES_PER_VOLT, atol=1e-6)


def test_shaped_is_a_second_difference_from_rest():
    assert np.array_equal(record.shaped([1, 0, 0, 0]), [1, -2, 1, 0])


def test_read_samples(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("sample u x1 x2 residue d1 d2_count y\n0 0.1 0 0 0.05 0 4 100\n1 0.2 0 0 0.1 0 4 200\n")
    table = record.read_samples(path)
    assert table["y"][1] == 200 and table["u"][0] == pytest.approx(0.1)


def test_read_samples_fails_on_a_garbled_or_missing_file(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("sample u x1 x2 residue d1 d2 y\n0 0.1 0 0 0.05 0 4 100\n")
    with pytest.raises(ValueError):
        record.read_samples(path)
    path.write_text("sample u x1 x2 residue d1 d2_count y\n0 0.1 0 0 nan 0 4 100\n")
    with pytest.raises(ValueError):
        record.read_samples(path)
    with pytest.raises(OSError):
        record.read_samples(tmp_path / "none.txt")
