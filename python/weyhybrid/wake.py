import numpy as np

# the trailing mean moves in steps of 256 codes, so 512 is the smallest tolerance above one step
SETTLE_WINDOW = 8
SETTLE_TOLERANCE = 512


def settle_cycles(codes, target, window=SETTLE_WINDOW, tolerance=SETTLE_TOLERANCE):
    """The first sample from which the trailing mean of window codes stays within tolerance of target.

    The mean at sample n takes codes n - window + 1 to n, so the answer is never below window - 1.
    A record whose last mean is outside has not settled, and gives its own length.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size <= window or not np.all(np.isfinite(codes)):
        raise ValueError(f"need more than {window} finite codes, got {codes.size}")
    if window < 1 or tolerance <= 0:
        raise ValueError("window must be positive and tolerance above zero")
    means = np.convolve(codes, np.ones(window) / window, mode="valid")
    outside = np.flatnonzero(np.abs(means - target) > tolerance)
    if outside.size and outside[-1] == means.size - 1:
        return codes.size
    return int(outside[-1]) + window if outside.size else window - 1


def summed_current(currents):
    """The sum of each pin's mean current taken as a magnitude, so that a current flowing into one
    reference and out of the other counts twice rather than cancelling."""
    values = np.asarray(list(currents), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need at least one finite current")
    return float(np.sum(np.abs(values)))
