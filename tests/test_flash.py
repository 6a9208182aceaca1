import numpy as np
import pytest

from flash import flip_threshold, ideal_thresholds, smallest_step, worst_error


def ladder(step):
    half = step / 2
    return {"rp3": 2.5 * half, "rp2": 1.5 * half, "rp1": 0.5 * half,
            "rn1": -0.5 * half, "rn2": -1.5 * half, "rn3": -2.5 * half}


def test_ideal_thresholds_of_a_nominal_ladder():
    assert ideal_thresholds(ladder(0.12)) == pytest.approx([-0.3, -0.18, -0.06, 0.06, 0.18, 0.3])


def test_flip_is_the_midpoint_of_the_last_low_and_next_high():
    inputs = np.arange(0.0, 0.1, 0.002)
    decisions = inputs > 0.0613
    assert flip_threshold(inputs, decisions) == pytest.approx(0.061, abs=1e-9)


def test_flip_after_a_bounce_takes_the_last_low():
    inputs = np.arange(10) * 0.01
    decisions = np.array([0, 0, 1, 0, 0, 1, 1, 1, 1, 1], dtype=bool)
    assert flip_threshold(inputs, decisions) == pytest.approx(0.045)


def test_ramp_without_flip_or_falling_fails():
    inputs = np.arange(10) * 0.01
    with pytest.raises(ValueError):
        flip_threshold(inputs, np.zeros(10, dtype=bool))
    with pytest.raises(ValueError):
        flip_threshold(inputs, np.ones(10, dtype=bool))
    with pytest.raises(ValueError):
        flip_threshold(inputs[::-1], inputs[::-1] > 0.05)


def test_worst_error_in_either_order():
    ideal = np.zeros(6)
    assert worst_error([0.001, -0.019, 0, 0, 0.005, 0], ideal) == (pytest.approx(0.019), 1)
    assert worst_error([0.005, 0, 0, 0, 0.001, -0.019], ideal) == (pytest.approx(0.019), 5)
    with pytest.raises(ValueError):
        worst_error([0.0] * 5, np.zeros(5))


def test_smallest_step_sorts_and_takes_the_least():
    assert smallest_step([0.3, -0.3, 0.18, -0.18, 0.06, -0.05]) == pytest.approx(0.11)
    assert smallest_step([-0.3, -0.18, -0.06, 0.05, 0.18, 0.3]) == pytest.approx(0.11)


def test_flat_stretch_with_rounding_is_a_ramp_but_a_real_fall_is_not():
    inputs = np.array([0.0, 0.002, 0.004, 0.004 - 3e-15, 0.004, 0.006, 0.008])
    assert flip_threshold(inputs, inputs > 0.005) == pytest.approx(0.005)
    falling = inputs.copy()
    falling[3] = 0.003
    with pytest.raises(ValueError):
        flip_threshold(falling, falling > 0.005)


def test_least_overdrive_of_a_slow_ramp():
    from flash import least_overdrive
    times = np.linspace(0.0, 1e-6, 101)
    ramp = np.linspace(-0.35, 0.35, 101)
    edges = np.array([0.1e-6, 0.5e-6, 0.9e-6])
    thresholds = [-0.3, -0.18, -0.06, 0.06, 0.18, 0.3]
    # the edges see -0.28, 0 and +0.28: 20 mV from -0.3 and +0.3
    assert least_overdrive(edges, times, ramp, thresholds) == pytest.approx(0.02)
    assert least_overdrive(edges[::-1], times, -ramp, thresholds) == pytest.approx(0.02)
    assert least_overdrive([0.5e-6], times, ramp + 0.061, thresholds) == pytest.approx(0.001)


def test_least_overdrive_rejects_edges_outside_and_garbled_records():
    from flash import least_overdrive
    times = np.linspace(0.0, 1e-6, 11)
    ramp = np.linspace(-0.1, 0.1, 11)
    with pytest.raises(ValueError):
        least_overdrive([2e-6], times, ramp, [0.0])
    with pytest.raises(ValueError):
        least_overdrive([0.5e-6], times, ramp[:5], [0.0])
    garbled = ramp.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError):
        least_overdrive([0.5e-6], times, garbled, [0.0])


def test_read_taps_keeps_names_and_rejects_a_garbled_table(tmp_path):
    from flash import read_taps
    good = tmp_path / "taps.txt"
    good.write_text("tap volts\nrp3 0.81\nrn3 0.51\n")
    assert read_taps(good) == {"rp3": pytest.approx(0.81), "rn3": pytest.approx(0.51)}
    for text in ["volts tap\nrp3 0.81\n", "tap volts\nrp3\n", "tap volts\nrp3 high\n"]:
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(ValueError):
            read_taps(bad)


def windowed_record(flips, step=0.002):
    """Six ramps of nine clocks after one settling clock each, every comparator flipping at its own input."""
    from flash import NOMINAL_STEPS
    inputs, windows = [], []
    for centre in NOMINAL_STEPS * 0.12:
        inputs.append(centre - 0.01)
        first = len(inputs)
        inputs.extend(centre - 0.009 + step * np.arange(9))
        windows.append((first, len(inputs) - 1))
    inputs = np.array(inputs)
    decisions = np.array([inputs > flip for flip in flips])
    return inputs, decisions, windows


def test_window_thresholds_find_each_flip_at_the_midpoint():
    from flash import window_thresholds
    flips = [-0.3023, -0.1751, -0.0619, 0.0581, 0.1807, 0.3052]
    inputs, decisions, windows = windowed_record(flips)
    measured = window_thresholds(inputs, decisions, windows, 0.002)
    # ramp samples sit at odd millivolts, so each threshold is the even millivolt between
    assert measured == pytest.approx([-0.302, -0.176, -0.062, 0.058, 0.18, 0.306], abs=1e-9)


def test_window_thresholds_fail_a_flip_outside_its_window():
    from flash import window_thresholds
    # below the first sample of window 2, then above the last sample of window 4
    for flips in ([-0.3, -0.18, -0.0695, 0.06, 0.18, 0.3], [-0.3, -0.18, -0.06, 0.06, 0.1885, 0.3]):
        inputs, decisions, windows = windowed_record(flips)
        with pytest.raises(ValueError, match="does not flip"):
            window_thresholds(inputs, decisions, windows, 0.002)


def test_window_thresholds_reject_a_wrong_ramp_or_swapped_outputs():
    from flash import window_thresholds
    flips = [-0.3, -0.18, -0.06, 0.06, 0.18, 0.3]
    inputs, decisions, windows = windowed_record(flips, step=0.004)
    with pytest.raises(ValueError, match="rise"):
        window_thresholds(inputs, decisions, windows, 0.002)
    inputs, decisions, windows = windowed_record(flips)
    with pytest.raises(ValueError, match="comparator 1 does not flip"):
        window_thresholds(inputs, decisions[[0, 2, 1, 3, 4, 5]], windows, 0.002)
    stray = decisions.copy()
    stray[4, windows[1][0] + 3] = True
    with pytest.raises(ValueError, match="comparator 4 is not low in window 1"):
        window_thresholds(inputs, stray, windows, 0.002)
    with pytest.raises(ValueError):
        window_thresholds(inputs, decisions[:5], windows, 0.002)
    with pytest.raises(ValueError, match="outside"):
        window_thresholds(inputs[:-3], decisions[:, :-3], windows, 0.002)
    overlapping = list(windows)
    overlapping[3] = (windows[2][1], windows[3][1])
    with pytest.raises(ValueError):
        window_thresholds(inputs, decisions, overlapping, 0.002)


def test_read_windows_keeps_order_and_rejects_a_garbled_table(tmp_path):
    from flash import read_windows
    rows = "".join(f"{index} {2 + 10 * index} {10 + 10 * index}\n" for index in range(6))
    good = tmp_path / "windows.txt"
    good.write_text("comparator first last\n" + rows)
    assert read_windows(good) == [(2 + 10 * index, 10 + 10 * index) for index in range(6)]
    lines = rows.splitlines(keepends=True)
    for text in ["first last comparator\n" + rows,
                 "comparator first last\n" + "".join(lines[:5]),
                 "comparator first last\n" + lines[1] + lines[0] + "".join(lines[2:]),
                 "comparator first last\n" + rows.replace("12 20", "12 x"),
                 "comparator first last\n" + rows.replace("12 20", "20 12")]:
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(ValueError):
            read_windows(bad)
