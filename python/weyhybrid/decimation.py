import re
from pathlib import Path

import numpy as np

from .spectrum import sndr_db

# the decimated band, as a fraction of the output rate
BAND_FRACTION = 0.4


def read_decimated(path, ratio):
    """Lines "k y_dec" of model_tb's +decimated file: clocks and codes, one output every ratio clocks."""
    text = Path(path).read_text()
    rows = text.split("\n")
    if rows and rows[-1] == "":
        rows.pop()
    if not rows:
        raise ValueError(f"{path} holds no decimated output")
    clocks, codes = [], []
    for row in rows:
        if not re.fullmatch(r"\d+ -?\d+", row):
            raise ValueError(f"{path} holds a line that is not a clock and a code: {row!r}")
        clock, code = map(int, row.split())
        clocks.append(clock)
        codes.append(code)
    clocks = np.array(clocks)
    spacing = np.unique(np.diff(clocks))
    if clocks.size < 2 or spacing.size != 1 or spacing[0] != ratio:
        raise ValueError(f"{path}: outputs spaced {spacing.tolist()} clocks apart, not {ratio}")
    return clocks, np.array(codes, dtype=float)


def tone_fit(times, samples, frequency):
    """Amplitude and phase (rad) of a cos(2 pi f t - phase) fitted with an offset; f in cycles a time unit."""
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if times.ndim != 1 or times.shape != samples.shape or times.size < 8:
        raise ValueError("need as many times as samples, at least 8")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(samples))):
        raise ValueError("a time or sample is not finite")
    if not 0 < frequency < 0.5 / np.min(np.diff(times)):
        raise ValueError("frequency must lie between 0 and half the sample rate")
    angle = 2 * np.pi * frequency * times
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    amplitude = np.hypot(cosine, sine)
    if amplitude == 0:
        raise ValueError("no tone at that frequency")
    return amplitude, np.arctan2(sine, cosine)


def response(times_in, samples_in, times_out, samples_out, frequency):
    """Gain (dB) and phase lag (rad, in -pi to pi) from one record to another at a tone's frequency."""
    amplitude_in, phase_in = tone_fit(times_in, samples_in, frequency)
    amplitude_out, phase_out = tone_fit(times_out, samples_out, frequency)
    lag = np.angle(np.exp(1j * (phase_out - phase_in)))
    return 20 * np.log10(amplitude_out / amplitude_in), lag


def group_delay(lag_low, frequency_low, lag_high, frequency_high):
    """Group delay between two tones from their phase lags, in the time unit of 1/frequency.

    The higher tone's lag is taken on the branch nearest the lower tone's phase delay carried to
    its frequency, so a delay up to half the higher tone's period beyond that estimate is read right.
    """
    if not 0 < frequency_low < frequency_high:
        raise ValueError("need 0 < frequency_low < frequency_high")
    estimate = lag_low * frequency_high / frequency_low
    lag_high = lag_high + 2 * np.pi * np.round((estimate - lag_high) / (2 * np.pi))
    return (lag_high - lag_low) / (2 * np.pi * (frequency_high - frequency_low))


def band_sndr(undecimated, decimated, rate, ratio):
    """SNDR (dB) over 0 to BAND_FRACTION of the output rate, of y at rate and of y_dec at rate / ratio."""
    band = BAND_FRACTION * rate / ratio
    return sndr_db(undecimated, rate, band), sndr_db(decimated, rate / ratio, band)
