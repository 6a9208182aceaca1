"""Flash thresholds from a clocked ramp: where each comparator's decision flips."""

import numpy as np

# comparator k compares v2 with (refp - refn); its nominal threshold in flash steps
NOMINAL_STEPS = np.array([-2.5, -1.5, -0.5, 0.5, 1.5, 2.5])
REFERENCE_TAPS = [("rn3", "rp3"), ("rn2", "rp2"), ("rn1", "rp1"), ("rp1", "rn1"), ("rp2", "rn2"), ("rp3", "rn3")]


def read_taps(path):
    """Tap voltages by name from the two-column table that the flash and tone decks write."""
    taps = {}
    with open(path) as handle:
        if handle.readline().split() != ["tap", "volts"]:
            raise ValueError(f"{path} has an unknown header")
        for line in handle:
            name, value = line.split()
            taps[name] = float(value)
    return taps


def ideal_thresholds(taps):
    """refp - refn of each comparator from the ladder's tap voltages (a dict by tap name)."""
    return np.array([taps[refp] - taps[refn] for refp, refn in REFERENCE_TAPS])


def flip_threshold(inputs, decisions):
    """Input where a rising ramp first turns the decision to one and keeps it.

    The threshold is the midpoint between the last input decided low and the first
    decided high after it. A decision that never settles high raises.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if inputs.shape != decisions.shape or len(inputs) < 2:
        raise ValueError("need matching input and decision vectors")
    # flat stretches of the ramp come back from the simulator with rounding of a
    # few femtovolts, so a fall is counted only beyond a microvolt
    if not np.all(np.diff(inputs) >= -1e-6):
        raise ValueError("input is not a rising ramp")
    lows = np.nonzero(~decisions)[0]
    if len(lows) == 0 or lows[-1] == len(decisions) - 1:
        raise ValueError("decision does not flip from low to high within the ramp")
    last_low = lows[-1]
    return 0.5 * (inputs[last_low] + inputs[last_low + 1])


def read_windows(path):
    """First and last clock of each comparator's fine ramp, in comparator order."""
    windows = []
    with open(path) as handle:
        if handle.readline().split() != ["comparator", "first", "last"]:
            raise ValueError(f"{path} has an unknown header")
        for line in handle:
            try:
                comparator, first, last = (int(field) for field in line.split())
            except ValueError as error:
                raise ValueError(f"{path} has a row that is not three whole numbers") from error
            if comparator != len(windows) or not 0 <= first < last:
                raise ValueError(f"{path} row {line.strip()!r} is out of order")
            windows.append((first, last))
    if len(windows) != 6:
        raise ValueError(f"{path} needs six windows")
    return windows


def window_thresholds(inputs, decisions, windows, step):
    """Threshold of each comparator from the ramp through its own window.

    inputs holds the ramp at every clock's decision and decisions one row of
    booleans per comparator. Within a window the ramp must rise by step each
    clock, its own comparator must start low and end high, and every other
    comparator must stay high if it lies below and low if above.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.shape != (6, len(inputs)) or len(windows) != 6:
        raise ValueError("need six decision rows as long as the inputs, and six windows")
    thresholds = []
    for index, (first, last) in enumerate(windows):
        if first < 0 or last >= len(inputs) or last - first < 2:
            raise ValueError(f"window {index} is shorter than three clocks or lies outside the record")
        if index and first <= windows[index - 1][1]:
            raise ValueError(f"window {index} overlaps the one before")
        ramp = inputs[first:last + 1]
        if not np.allclose(np.diff(ramp), step, rtol=0.05, atol=0):
            raise ValueError(f"the ramp in window {index} does not rise by {step} V a clock")
        own = decisions[index, first:last + 1]
        if own[0] or not own[-1]:
            raise ValueError(f"comparator {index} does not flip within its window")
        for other in range(6):
            expected = other < index
            if other != index and np.any(decisions[other, first:last + 1] != expected):
                raise ValueError(f"comparator {other} is not {'high' if expected else 'low'} in window {index}")
        thresholds.append(flip_threshold(ramp, own))
    return np.array(thresholds)


def worst_error(measured, ideal):
    """Largest absolute threshold error, and the comparator index that has it."""
    errors = np.asarray(measured, dtype=float) - np.asarray(ideal, dtype=float)
    if errors.shape != (6,) or not np.all(np.isfinite(errors)):
        raise ValueError("need six finite thresholds")
    index = int(np.argmax(np.abs(errors)))
    return abs(errors[index]), index


def smallest_step(ideal):
    ideal = np.sort(np.asarray(ideal, dtype=float))
    return float(np.min(np.diff(ideal)))


def least_overdrive(edges, times, differential, thresholds):
    """Smallest distance of the differential input from any threshold at the clock edges.

    The input is interpolated at each edge; edges outside the record raise.
    """
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    differential = np.asarray(differential, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if len(edges) == 0 or times.shape != differential.shape or thresholds.size == 0:
        raise ValueError("need edges, a record and thresholds")
    if not np.all(np.isfinite(differential)) or not np.all(np.isfinite(thresholds)):
        raise ValueError("the record or the thresholds are not finite")
    if edges.min() < times[0] or edges.max() > times[-1]:
        raise ValueError("a clock edge lies outside the record")
    sampled = np.interp(edges, times, differential)
    return float(np.min(np.abs(sampled[:, None] - thresholds[None, :])))
