"""The encoder's registered bits and cell controls against its rule, and its clock-to-output delays, from waveforms."""

import numpy as np

BITS = 6
CELLS = 3
CONTROLS = ("up", "dn", "park")


def crossings(times, values, level, falling):
    """Times at which a waveform crosses level in one direction, interpolated between samples."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1 or len(times) < 2:
        raise ValueError("need matching time and value vectors")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("waveform holds a non-number")
    above = values > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    start, end = times[index], times[index + 1]
    low, high = values[index], values[index + 1]
    return start + (level - low) * (end - start) / (high - low)


def logic(values, supply):
    """1 above 70 % of the supply, 0 below 30 %, -1 in between."""
    values = np.asarray(values, dtype=float)
    return np.where(values > 0.7 * supply, 1, np.where(values < 0.3 * supply, 0, -1))


def expected_controls(ones):
    """up, dn and park of each cell (rows) for each count of ones: cell k is up at 4 + k ones or more,
    down at 2 - k or fewer, parked otherwise."""
    ones = np.asarray(ones)
    up = np.array([ones >= 4 + cell for cell in range(CELLS)])
    dn = np.array([ones <= 2 - cell for cell in range(CELLS)])
    return {"up": up.astype(int), "dn": dn.astype(int), "park": (~(up | dn)).astype(int)}


def reset_release(table, supply):
    rises = crossings(table["time"], table["rst_n"], supply / 2, falling=False)
    if len(rises) == 0:
        raise ValueError("reset is never released")
    return rises[-1]


def check_edges(table, supply, period, hold=0.5e-9):
    """Compare, at each falling clock edge after reset, the registered outputs a quarter period
    later with the comparator outputs hold seconds before the edge.

    Returns the number of edges checked and the mismatches as (time, signal, expected, got),
    where got is -1 for a level between the rails and expected is None for a comparator
    output that is between the rails itself. Edges whose outputs the record does not reach
    are not counted.
    """
    times = np.asarray(table["time"], dtype=float)
    release = reset_release(table, supply)
    edges = crossings(times, table["clk"], supply / 2, falling=True)
    edges = edges[(edges > release) & (edges + period / 4 <= times[-1])]
    if len(edges) == 0:
        raise ValueError("no falling clock edge after reset")

    def sample(name, at):
        return logic(np.interp(at, times, table[name]), supply)

    mismatches = []

    def compare(name, expected, got):
        for index in np.nonzero((expected != got) & (expected >= 0))[0]:
            mismatches.append((float(edges[index]), name, int(expected[index]), int(got[index])))

    after = edges + period / 4
    raw = np.array([sample(f"therm_raw_{bit}", edges - hold) for bit in range(BITS)])
    for bit in range(BITS):
        for index in np.nonzero(raw[bit] < 0)[0]:
            mismatches.append((float(edges[index]), f"therm_raw_{bit}", None, -1))
        compare(f"therm_{bit}", raw[bit], sample(f"therm_{bit}", after))
    controls = expected_controls((raw == 1).sum(axis=0))
    for name in CONTROLS:
        for cell in range(CELLS):
            compare(f"{name}_{cell}", controls[name][cell], sample(f"{name}_{cell}", after))
    mismatches.sort(key=lambda item: (item[0], item[1]))
    return len(edges), mismatches


def unparked_samples(table, supply, band=0.1):
    """Samples before the first falling clock edge at which some cell is not parked with its
    controls within band of the rails."""
    times = np.asarray(table["time"], dtype=float)
    edges = crossings(times, table["clk"], supply / 2, falling=True)
    if len(edges) == 0:
        raise ValueError("the clock never falls")
    if reset_release(table, supply) > edges[0]:
        raise ValueError("reset is released after the first falling clock edge")
    before = times < edges[0]
    bad = np.zeros(np.count_nonzero(before), dtype=bool)
    for cell in range(CELLS):
        bad |= ~(np.asarray(table[f"park_{cell}"])[before] > (1 - band) * supply)
        for name in ("up", "dn"):
            bad |= ~(np.asarray(table[f"{name}_{cell}"])[before] < band * supply)
    return int(np.count_nonzero(bad))


def switch_delays(times, clock, signal, supply, clock_falling, window):
    """Delay from each clock edge of one direction to the signal's first crossing of half the
    supply within window after it, as (rising, falling) arrays; edges where the signal stays
    are left out."""
    edges = crossings(times, clock, supply / 2, falling=clock_falling)
    rises = crossings(times, signal, supply / 2, falling=False)
    falls = crossings(times, signal, supply / 2, falling=True)
    rising, falling = [], []
    for edge in edges:
        rise = rises[(rises > edge) & (rises < edge + window)]
        fall = falls[(falls > edge) & (falls < edge + window)]
        if len(rise) and (not len(fall) or rise[0] < fall[0]):
            rising.append(rise[0] - edge)
        elif len(fall):
            falling.append(fall[0] - edge)
    return np.array(rising), np.array(falling)
