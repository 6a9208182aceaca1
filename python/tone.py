"""Reconstruction of the converter's tone from its registered thermometer stream."""

import math

import numpy as np

CLOCK_HZ = 32e6
FULL_SCALE_A = 80e-6


def read_table(path, columns):
    """Rows of a whitespace table (ngspice wrdata with a header line); every named column must exist."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise ValueError(f"{path} holds no data")
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path} lacks columns {missing}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path} has a row that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path} has rows of the wrong length")
    return {name: data[:, header.index(name)] for name in columns}


def codes_from_levels(levels, supply):
    """Code (-3..3) per sample from the six thermometer levels in volts."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2 or levels.shape[0] != 6:
        raise ValueError("need six thermometer rows")
    high = levels > 0.7 * supply
    low = levels < 0.3 * supply
    if not np.all(high | low):
        raise ValueError("a thermometer output is between logic levels at a sampling instant")
    return high.sum(axis=0) - 3


def sample_times(first_falling_edge, count, clock_hz=CLOCK_HZ):
    """A quarter period after each falling edge, where the registered outputs have settled."""
    period = 1.0 / clock_hz
    return first_falling_edge + (np.arange(count) + 0.25) * period


def fundamental(codes, times, freq):
    """Complex amplitude of code/3 at freq, over a record of whole periods."""
    codes = np.asarray(codes, dtype=float)
    times = np.asarray(times, dtype=float)
    span = len(codes) * (times[1] - times[0])
    if abs(span * freq - round(span * freq)) > 1e-6 or round(span * freq) < 1:
        raise ValueError("the record is not a whole number of periods")
    return 2 * np.mean(codes / 3.0 * np.exp(-2j * math.pi * freq * times))


def gain_error_db(codes, times, freq, peak_current, full_scale=FULL_SCALE_A):
    """Reconstructed fundamental against the nominal gain code/3 = i / full scale."""
    amplitude = abs(fundamental(codes, times, freq))
    if amplitude == 0:
        raise ValueError("no tone in the record")
    return 20 * math.log10(amplitude / (peak_current / full_scale))


def window_mean(times, values, start, end):
    """Time average of a waveform over [start, end], trapezoidal, with the ends interpolated."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise ValueError("need matching time and value vectors")
    if not np.all(np.isfinite(values)):
        raise ValueError("waveform holds a non-number")
    # rounding of the window's ends, such as 1u + 10u + 1u, is not a window outside the record
    slack = 1e-9 * (end - start)
    if not (times[0] - slack <= start < end <= times[-1] + slack):
        raise ValueError("the window is not inside the record")
    start, end = max(start, times[0]), min(end, times[-1])
    inside = (times > start) & (times < end)
    points = np.concatenate(([start], times[inside], [end]))
    levels = np.interp(points, times, values)
    return float(np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2 / (end - start))


def periodic_drift(times, values, start, period, span):
    """Mean over the span after start + period less the mean over the span after start.

    A loop in its periodic steady state repeats itself one tone period later, so what is
    left is the part of the start-up transient that remains at start.
    """
    first = window_mean(times, values, start, start + span)
    second = window_mean(times, values, start + period, start + period + span)
    return second - first
