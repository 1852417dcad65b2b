import numpy as np
import pytest

from weyhybrid.decimation import band_sndr, group_delay, read_decimated, response, tone_fit

RATE = 20e6


def test_tone_fit_known_amplitude_and_phase():
    times = np.arange(4096)
    samples = 3 * np.cos(2 * np.pi * 0.01 * times - 0.7) + 5
    amplitude, phase = tone_fit(times, samples, 0.01)
    assert amplitude == pytest.approx(3, rel=1e-9)
    assert phase == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("delay", [23.5, -4.0])
def test_response_of_a_halved_delayed_decimated_tone(delay):
    frequency = 83 / 32768
    clocks = np.arange(32768)
    decimated = np.arange(15, 32768, 16)
    samples_in = 12288 * np.sin(2 * np.pi * frequency * clocks)
    samples_out = 6144 * np.sin(2 * np.pi * frequency * (decimated - delay))
    gain, lag = response(clocks, samples_in, decimated, samples_out, frequency)
    assert gain == pytest.approx(-6.0206, abs=1e-6)
    assert lag == pytest.approx(2 * np.pi * frequency * delay, abs=1e-9)


@pytest.mark.parametrize("delay", [23.5, 47.5, 2.0, -3.0])
def test_group_delay_across_a_wrapped_phase(delay):
    low, high = 83 / 32768, 0.025
    wrap = lambda angle: np.angle(np.exp(1j * angle))  # noqa: E731
    # a constant offset of the phase moves the phase delay, never the group delay
    lag_low, lag_high = wrap(2 * np.pi * low * delay + 0.1), wrap(2 * np.pi * high * delay + 0.1)
    assert group_delay(lag_low, low, lag_high, high) == pytest.approx(delay, abs=1e-9)


def test_group_delay_needs_ordered_frequencies():
    with pytest.raises(ValueError):
        group_delay(0.1, 0.02, 0.3, 0.01)


def test_band_sndr_counts_the_band_at_each_rate():
    # white noise of rms s puts s^2 * 0.8 / ratio of its power in the band at the input rate, and
    # s^2 * 0.8 at the output rate, against a tone power of 1/2
    ratio, count = 16, 65536
    generator = np.random.default_rng(5)
    clocks = np.arange(count)
    undecimated = np.sin(2 * np.pi * 83 * clocks / count) + generator.normal(0, 1e-3, count)
    outputs = np.arange(count // ratio)
    decimated = np.sin(2 * np.pi * 83 * outputs / (count // ratio)) + generator.normal(0, 1e-3, count // ratio)
    before, after = band_sndr(undecimated, decimated, RATE, ratio)
    assert before == pytest.approx(10 * np.log10(0.5 / (1e-6 * 0.8 / ratio)), abs=0.5)
    assert after == pytest.approx(10 * np.log10(0.5 / (1e-6 * 0.8)), abs=0.5)


def test_read_decimated(tmp_path):
    path = tmp_path / "decimated.txt"
    path.write_text("15 120\n31 -4\n47 32767\n")
    clocks, codes = read_decimated(path, 16)
    assert clocks.tolist() == [15, 31, 47]
    assert codes.tolist() == [120, -4, 32767]


@pytest.mark.parametrize("text", ["", "15 120\n31 x\n", "15 120\n31\n", "15 120\n47 3\n", "15 120\n"])
def test_garbled_or_gapped_decimated_file_fails(tmp_path, text):
    path = tmp_path / "decimated.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_decimated(path, 16)


def test_missing_decimated_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_decimated(tmp_path / "absent.txt", 16)


@pytest.mark.parametrize("bad", [([0, 1, 2], [1.0, 2.0]), (np.arange(100), np.full(100, np.nan))])
def test_tone_fit_rejects_garbled_records(bad):
    with pytest.raises(ValueError):
        tone_fit(*bad, 0.01)
