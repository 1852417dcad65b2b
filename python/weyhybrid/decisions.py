import numpy as np

DELTA1 = 0.8 / 3
LSB2 = DELTA1 / 2
FLASH_THRESHOLDS = np.arange(-3, 4) * LSB2
RESIDUE_GAIN = 2.0
FULL_SCALE_CODE = 24576
SPAN_CODES = 2 * FULL_SCALE_CODE


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as stream:
        header = stream.readline().split()
        rows = np.loadtxt(stream, ndmin=2)
    if rows.size == 0:
        raise ValueError(f"{path} holds no samples")
    if rows.shape[1] != len(header):
        raise ValueError(f"{path}: {rows.shape[1]} columns under {len(header)} names")
    lower = [name.lower() for name in header]
    missing = [name for name in ["time", *names] if name.lower() not in lower]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path} holds a value that is not finite")
    return {name: rows[:, lower.index(name.lower())] for name in ["time", *names]}


def sample(time, values, instants):
    """Values at the given instants, by linear interpolation; every instant must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time must rise")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("an instant lies outside the record")
    return np.interp(instants, time, values)


def bits(levels, supply):
    """Logic levels as 0 or 1; a level between 30% and 70% of the supply is an error."""
    levels = np.asarray(levels, dtype=float)
    undecided = (levels > 0.3 * supply) & (levels < 0.7 * supply)
    if np.any(undecided):
        raise ValueError(f"{int(undecided.sum())} levels lie between 30% and 70% of the supply")
    return (levels >= 0.5 * supply).astype(int)


def flash_count(residue):
    """Flash comparators that a residue (V, differential) sits above, 0 to 7."""
    return np.sum(np.asarray(residue, dtype=float)[..., None] > FLASH_THRESHOLDS, axis=-1)


def expected_residue(u, x1, x2, d1):
    return RESIDUE_GAIN * (np.asarray(u) + 2 * np.asarray(x1) + np.asarray(x2) - np.asarray(d1) * DELTA1)


def flash_misses(u, x1, x2, d1, d2_count, guard=0.030):
    """Cycles whose flash count differs from that of the residue that u, x1, x2 and d1 call for.

    A residue within guard of a threshold is not judged.
    """
    residue = expected_residue(u, x1, x2, d1)
    near = np.min(np.abs(residue[:, None] - FLASH_THRESHOLDS), axis=1) < guard
    wrong = flash_count(residue) != np.asarray(d2_count)
    return int(np.sum(wrong & ~near)), int(np.sum(~near))


def code_error_pct(codes, vin_fs):
    codes = np.asarray(codes, dtype=float)
    if codes.size == 0:
        raise ValueError("no codes")
    return abs(codes.mean() - FULL_SCALE_CODE * vin_fs) / SPAN_CODES * 100


# the calibration unit is a dac unit, so c = +1 takes Ga * delta1 / 2 off the residue
CALIBRATION_STEP = RESIDUE_GAIN * DELTA1 / 2
# each dither unit swings vrefp - vcm = 0.4 V on its p side alone, into Cf of three units; the kit's mim
# at tt (2 fF/um2, 0.19 fF/um, sides 25 nm short) gives 9.30 fF, 16.75 fF and 66.86 fF a unit
DITHER_STEPS = (0.4 * 9.30 / (3 * 66.86), 0.4 * 16.75 / (3 * 66.86))
# the flash taps move two places a side with the step, 2 LSB2 = delta1
WINDOW_STEPS = 2


def _levels(name, values):
    values = np.asarray(values)
    if values.size == 0 or not np.all((values == 0) | (values == 1)):
        raise ValueError(f"{name} must hold 0 or 1 in every cycle")
    return values.astype(int)


def step_sign(cal_en, cal_up):
    """c of each cycle: +1 with cal_up high, -1 with it low, 0 while cal_en is low."""
    return _levels("cal_en", cal_en) * (2 * _levels("cal_up", cal_up) - 1)


def calibration_offset(cal_en, cal_up, dither0, dither1):
    """Residue change (V, differential) from the calibration and dither units; a high bit lowers the residue."""
    enabled = _levels("cal_en", cal_en)
    sign0 = 2 * _levels("dither0", dither0) - 1
    sign1 = 2 * _levels("dither1", dither1) - 1
    dither = enabled * (sign0 * DITHER_STEPS[0] + sign1 * DITHER_STEPS[1])
    return -step_sign(cal_en, cal_up) * CALIBRATION_STEP - dither


def calibrated_residue(u, x1, x2, d1, cal_en, cal_up, dither0, dither1):
    return expected_residue(u, x1, x2, d1) + calibration_offset(cal_en, cal_up, dither0, dither1)


def window_shift(cal_en, cal_up):
    """Movement of every flash threshold (V): down two taps for c = +1, up two for c = -1."""
    return -WINDOW_STEPS * LSB2 * step_sign(cal_en, cal_up)


def window_count(residue, cal_en, cal_up):
    """Flash count of a residue against the window that cal_en and cal_up select."""
    return flash_count(np.asarray(residue, dtype=float) - window_shift(cal_en, cal_up))


def window_misses(residue, cal_en, cal_up, d2_count, guard=0.030):
    """Cycles whose flash count is not that of the moved window; a residue within guard of a moved threshold is not judged."""
    residue = np.atleast_1d(np.asarray(residue, dtype=float))
    d2_count = np.atleast_1d(np.asarray(d2_count))
    if residue.shape != d2_count.shape:
        raise ValueError(f"{residue.size} residues against {d2_count.size} counts")
    shifted = residue - window_shift(cal_en, cal_up)
    near = np.min(np.abs(shifted[:, None] - FLASH_THRESHOLDS), axis=1) < guard
    wrong = flash_count(shifted) != d2_count
    return int(np.sum(wrong & ~near)), int(np.sum(~near))


def corrected_d2(d2_count, cal_en, cal_up):
    """D2 in LSB2 with the window shift added back, as the logic sums it."""
    return np.asarray(d2_count, dtype=float) - 3.5 + window_shift(cal_en, cal_up) / LSB2


def step_mean(corrected, cal_en, cal_up):
    """mean(D2 | c = -1) - mean(D2 | c = +1) of window-corrected D2, in LSB2; 2 G for an ideal stage."""
    sign = step_sign(cal_en, cal_up)
    corrected = np.asarray(corrected, dtype=float)
    if corrected.shape != sign.shape:
        raise ValueError(f"{corrected.size} codes against {sign.size} controls")
    if not np.any(sign < 0) or not np.any(sign > 0):
        raise ValueError("both signs of c are needed")
    return corrected[sign < 0].mean() - corrected[sign > 0].mean()


def calibration_fit(residue, u, x1, x2, d1, cal_en, cal_up, dither0, dither1):
    """Least-squares residue = gain (W - D1 delta1) + step c + dither0 s0 + dither1 s1 + offset over calibration cycles.

    s0 and s1 are +1 with their bit high and -1 with it low. Returns the five terms by name, volts but for the gain.
    """
    sign = step_sign(cal_en, cal_up)
    on = sign != 0
    terms = np.column_stack([
        (np.asarray(u) + 2 * np.asarray(x1) + np.asarray(x2) - np.asarray(d1) * DELTA1)[on],
        sign[on],
        2 * _levels("dither0", dither0)[on] - 1,
        2 * _levels("dither1", dither1)[on] - 1,
        np.ones(int(on.sum())),
    ])
    residue = np.asarray(residue, dtype=float)[on]
    if len(residue) <= terms.shape[1] or np.linalg.matrix_rank(terms) < terms.shape[1]:
        raise ValueError("the fit needs more calibration cycles, with both signs of c and both levels of each dither bit")
    values = np.linalg.lstsq(terms, residue, rcond=None)[0]
    return dict(zip(["gain", "step", "dither0", "dither1", "offset"], values))
