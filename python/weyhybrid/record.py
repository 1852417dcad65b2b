import numpy as np

from weyhybrid.decisions import DELTA1, FLASH_THRESHOLDS, LSB2, RESIDUE_GAIN, flash_count
from weyhybrid.spectrum import LOBE_BINS, blackman_harris

SUBADC_THRESHOLDS = np.array([-5, -3, -1, 1, 3, 5]) * DELTA1 / 2
CODES_PER_VOLT = 8192 / DELTA1
COLUMNS = ["sample", "u", "x1", "x2", "residue", "d1", "d2_count", "y"]


def read_samples(path):
    """The per-sample table that converter.Record writes, as arrays by column name."""
    with open(path) as stream:
        header = stream.readline().split()
        if header != COLUMNS:
            raise ValueError(f"{path}: columns {header}, not {COLUMNS}")
        rows = np.loadtxt(stream, ndmin=2)
    if rows.shape[0] == 0 or rows.shape[1] != len(COLUMNS) or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path} holds no samples, a short row or a value that is not finite")
    return {name: rows[:, index] for index, name in enumerate(COLUMNS)}


def run_loop(inputs, gain=RESIDUE_GAIN):
    """Counts of ones of the sub-ADC and the flash for an ideal second-order loop with input feed-forward."""
    x1 = x2 = 0.0
    d1_counts, d2_counts = [], []
    for u in inputs:
        w = u + 2 * x1 + x2
        d1_count = int(np.sum(w > SUBADC_THRESHOLDS))
        d1 = d1_count - 3
        residue = gain * (w - d1 * DELTA1)
        d2_counts.append(int(np.sum(residue > FLASH_THRESHOLDS)))
        d1_counts.append(d1_count)
        x1, x2 = x1 + u - d1 * DELTA1, x2 + x1
    return np.array(d1_counts), np.array(d2_counts)


def shaped(values):
    """(1 - z^-1)^2 of a sequence that starts from rest."""
    values = np.asarray(values, dtype=float)
    padded = np.concatenate([[0.0, 0.0], values])
    return padded[2:] - 2 * padded[1:-1] + padded[:-2]


def recombine(d1, back_end_volts, g=RESIDUE_GAIN):
    """y in codes, without rounding, from D1 and the back end's estimate of the residue in volts."""
    return 8192 * np.asarray(d1, dtype=float) + shaped(np.asarray(back_end_volts, dtype=float) * CODES_PER_VOLT / g)


def d2_volts(counts):
    """The flash count as the residue it stands for, (count - 3.5) LSB2."""
    return (np.asarray(counts, dtype=float) - 3.5) * LSB2


def record_thresholds(residue, counts):
    """Each flash threshold where the record's D2 steps: midway between the largest residue read below it
    and the smallest read above it, with the half-width of that bracket. A threshold that no pair brackets is nan."""
    residue, counts = np.asarray(residue, dtype=float), np.asarray(counts)
    if residue.shape != counts.shape or residue.size == 0:
        raise ValueError("need one count for each residue")
    places, widths = [], []
    for k in range(len(FLASH_THRESHOLDS)):
        below, above = residue[counts <= k], residue[counts > k]
        if below.size == 0 or above.size == 0:
            places.append(np.nan)
            widths.append(np.nan)
            continue
        low, high = below.max(), above.min()
        places.append((low + high) / 2)
        widths.append(abs(high - low) / 2)
    return np.array(places), np.array(widths)


def in_band_power(values, count, last, tone_bin=None):
    """Windowed power of a sequence in bins LOBE_BINS to last, less the tone's own bins when tone_bin is given,
    where a part's gain error against the tone counts for nothing in the SNDR."""
    spectrum = np.abs(np.fft.rfft((np.asarray(values, dtype=float) - np.mean(values)) * blackman_harris(count))) ** 2
    total = spectrum[LOBE_BINS:last + 1].sum()
    if tone_bin is not None:
        total -= spectrum[max(LOBE_BINS, tone_bin - LOBE_BINS):min(last, tone_bin + LOBE_BINS) + 1].sum()
    return total


def tone_power(values, last):
    count = len(values)
    spectrum = np.abs(np.fft.rfft((values - values.mean()) * blackman_harris(count))) ** 2
    peak = LOBE_BINS + int(np.argmax(spectrum[LOBE_BINS:last + 1]))
    return spectrum[peak - LOBE_BINS:peak + LOBE_BINS + 1].sum(), peak


# a harmonic is read over the centre bin and one either side, where a coherent tone under the
# Blackman-Harris window keeps nearly all of its power
HARMONIC_BINS = 1


def harmonic_dbc(values, rate, band, order):
    """Level of harmonic order of the strongest in-band tone against the tone, dBc, both over the
    centre bin and HARMONIC_BINS either side; nan where the harmonic lies beyond Nyquist."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    last = int(np.floor(band / rate * count))
    spectrum = np.abs(np.fft.rfft((values - values.mean()) * blackman_harris(count))) ** 2
    peak = LOBE_BINS + int(np.argmax(spectrum[LOBE_BINS:last + 1]))
    centre = order * peak
    if centre + HARMONIC_BINS >= len(spectrum):
        return np.nan
    tone = spectrum[peak - HARMONIC_BINS:peak + HARMONIC_BINS + 1].sum()
    return 10 * np.log10(spectrum[centre - HARMONIC_BINS:centre + HARMONIC_BINS + 1].sum() / tone)


def split(table, rate, band, g=RESIDUE_GAIN):
    """In-band error of y against the tone, dB, split by the loop's equations, each part outside the tone's bins.

    loop: y with D2/G replaced by the first stage's own error W - D1 delta1, against U
    quantization: the ideal flash on the residue that U, X1, X2 and D1 call for, recombined with g, against
    that residue with the nominal gain, so a g away from the residue gain counts here
    residue: the ideal flash on the recorded residue, against the ideal flash on the called-for one
    flash: the flash's own decisions, against the ideal flash on the recorded residue
    """
    u, d1 = table["u"], table["d1"]
    w_error = table["u"] + 2 * table["x1"] + table["x2"] - d1 * DELTA1
    ideal_volts = RESIDUE_GAIN * w_error
    parts = {
        "loop": recombine(d1, RESIDUE_GAIN * w_error, RESIDUE_GAIN) - u * CODES_PER_VOLT,
        "quantization": recombine(d1, d2_volts(flash_count(ideal_volts)), g) - recombine(d1, RESIDUE_GAIN * w_error, RESIDUE_GAIN),
        "residue": recombine(d1, d2_volts(flash_count(table["residue"])), g) - recombine(d1, d2_volts(flash_count(ideal_volts)), g),
        "flash": recombine(d1, d2_volts(table["d2_count"]), g) - recombine(d1, d2_volts(flash_count(table["residue"])), g),
    }
    y = recombine(d1, d2_volts(table["d2_count"]), g)
    count = len(y)
    last = int(np.floor(band / rate * count))
    signal, peak = tone_power(y, last)
    # a part that is exactly zero (an ideal block) has no level at all
    return {name: 10 * np.log10(max(in_band_power(values, count, last, peak), 1e-300) / signal) for name, values in parts.items()}


def without_quantization(table, g=RESIDUE_GAIN):
    """y less the ideal back end's own shaped quantization error: the tone with the loop's, the residue's
    and the flash's errors, where a distortion of the circuit stands above the quantization noise."""
    d1 = table["d1"]
    w_error = table["u"] + 2 * table["x1"] + table["x2"] - d1 * DELTA1
    quantization = recombine(d1, d2_volts(flash_count(RESIDUE_GAIN * w_error)), g) - recombine(d1, RESIDUE_GAIN * w_error, g)
    return recombine(d1, d2_volts(table["d2_count"]), g) - quantization
