import numpy as np

from weyhybrid.decisions import FLASH_THRESHOLDS, bits


def read_decisions(path):
    """Lines 'decision INPUT LEVEL_P LEVEL_N SUPPLY' of an ngspice log, as arrays of input and decision (1 when p is high)."""
    inputs = []
    outcomes = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields or fields[0] != "decision":
                continue
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise ValueError(f"{path}:{number}: garbled decision line: {line.strip()}") from None
            if len(values) != 4 or not np.all(np.isfinite(values)):
                raise ValueError(f"{path}:{number}: garbled decision line: {line.strip()}")
            inputs.append(values[0])
            outcomes.append(decide(values[1], values[2], values[3]))
    if not inputs:
        raise ValueError(f"{path} holds no decision lines")
    return np.array(inputs), np.array(outcomes)


def read_slice_decisions(path, slices=len(FLASH_THRESHOLDS)):
    """Lines 'slice_decision SLICE INPUT LEVEL_P LEVEL_N SUPPLY' of an ngspice log, as {slice: (inputs, decisions)}.

    Every slice from 0 to slices - 1 must have decisions.
    """
    found = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields or fields[0] != "slice_decision":
                continue
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise ValueError(f"{path}:{number}: garbled decision line: {line.strip()}") from None
            if len(values) != 5 or not np.all(np.isfinite(values)) or values[0] != int(values[0]):
                raise ValueError(f"{path}:{number}: garbled decision line: {line.strip()}")
            inputs, outcomes = found.setdefault(int(values[0]), ([], []))
            inputs.append(values[1])
            outcomes.append(decide(values[2], values[3], values[4]))
    missing = [index for index in range(slices) if index not in found]
    if missing:
        raise ValueError(f"{path} holds no decisions of slice {', '.join(map(str, missing))}")
    extra = sorted(set(found) - set(range(slices)))
    if extra:
        raise ValueError(f"{path} names slices beyond {slices - 1}: {extra}")
    return {index: (np.array(inputs), np.array(outcomes)) for index, (inputs, outcomes) in sorted(found.items())}


def threshold_gain(nominal, trips):
    """Slope of the thresholds found against their nominal places, by least squares through both."""
    nominal = np.asarray(nominal, dtype=float)
    trips = np.asarray(trips, dtype=float)
    if nominal.shape != trips.shape or nominal.size < 2 or np.ptp(nominal) == 0:
        raise ValueError("need at least two distinct nominal thresholds, one trip point each")
    slope, _ = np.polyfit(nominal, trips, 1)
    return slope


def decide(level_p, level_n, supply):
    """1 when only the p output is high, 0 when only the n output is; both or neither is an error."""
    high_p, high_n = bits([level_p, level_n], supply)
    if high_p == high_n:
        raise ValueError(f"outputs {level_p:g} and {level_n:g} V are not one decision")
    return int(high_p)


def trip_point(inputs, outcomes):
    """Input at which the decisions turn from 0 to 1, the middle of the narrowest bracket, and its half width.

    Decisions must be 0 below the trip and 1 above it.
    """
    inputs = np.asarray(inputs, dtype=float)
    outcomes = np.asarray(outcomes, dtype=int)
    if inputs.shape != outcomes.shape or inputs.size == 0:
        raise ValueError("inputs and decisions must be equal, non-empty lists")
    low = inputs[outcomes == 0]
    high = inputs[outcomes == 1]
    if low.size == 0 or high.size == 0:
        raise ValueError(f"no flip: every decision is {int(outcomes[0])} from {inputs.min():g} to {inputs.max():g}")
    if low.max() >= high.min():
        raise ValueError(f"the decision flips the wrong way: 0 at {low.max():g}, 1 at {high.min():g}")
    return (low.max() + high.min()) / 2, (high.min() - low.max()) / 2
