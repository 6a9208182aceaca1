import math

import numpy as np
import pytest

from tone import codes_from_levels, fundamental, gain_error_db, periodic_drift, read_table, sample_times, window_mean

CASES = "tests/cases"


def test_sample_times_sit_after_the_falling_edge():
    times = sample_times(2e-6, 3)
    period = 1 / 32e6
    assert times == pytest.approx(2e-6 + np.array([0.25, 1.25, 2.25]) * period)


def test_full_and_half_amplitude_tones():
    times = sample_times(2e-6, 320)
    tone = np.sin(2 * math.pi * 100e3 * times)
    assert gain_error_db(3 * 0.75 * tone, times, 100e3, 60e-6) == pytest.approx(0.0, abs=1e-9)
    assert gain_error_db(3 * 0.375 * tone, times, 100e3, 60e-6) == pytest.approx(-6.0206, abs=1e-3)
    assert gain_error_db(3 * 1.5 * tone, times, 100e3, 60e-6) == pytest.approx(6.0206, abs=1e-3)


def test_fundamental_keeps_sign():
    times = sample_times(0.0, 320)
    tone = 3 * 0.5 * np.sin(2 * math.pi * 100e3 * times)
    plus = fundamental(tone, times, 100e3)
    minus = fundamental(-tone, times, 100e3)
    assert plus == pytest.approx(-minus)
    assert plus.imag == pytest.approx(-0.5, abs=1e-9)


def test_record_of_broken_periods_fails():
    times = sample_times(0.0, 300)
    with pytest.raises(ValueError):
        fundamental(np.ones(300), times, 100e3)


def test_levels_count_ones_and_keep_sign():
    supply = 1.2
    levels = np.zeros((6, 3))
    levels[:, 0] = supply
    levels[:4, 1] = supply
    assert list(codes_from_levels(levels, supply)) == [3, 1, -3]


def test_level_between_rails_fails():
    levels = np.zeros((6, 2))
    levels[2, 1] = 0.6
    with pytest.raises(ValueError):
        codes_from_levels(levels, 1.2)


def test_table_reads_named_columns():
    table = read_table(f"{CASES}/tone_table.txt", ["time", "therm_0"])
    assert table["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert table["therm_0"] == pytest.approx([0.0, 1.2, 1.2])


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "absent.txt", ["time"])
    with pytest.raises(ValueError):
        read_table(f"{CASES}/tone_table.txt", ["time", "therm_9"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time therm_0\n0 0\n1e-9 high\n")
    with pytest.raises(ValueError):
        read_table(garbled, ["time", "therm_0"])
    empty = tmp_path / "empty.txt"
    empty.write_text("time therm_0\n")
    with pytest.raises(ValueError):
        read_table(empty, ["time", "therm_0"])


def test_window_mean_of_a_ramp_with_uneven_samples():
    times = np.array([0.0, 0.1, 0.5, 0.6, 2.0])
    values = 3.0 * times
    assert window_mean(times, values, 0.2, 1.2) == pytest.approx(3.0 * 0.7)
    assert window_mean(times, -values, 0.0, 2.0) == pytest.approx(-3.0)


def test_window_outside_the_record_fails():
    times = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        window_mean(times, times, 0.5, 1.5)
    with pytest.raises(ValueError):
        window_mean(times, np.where(times > 0.5, np.nan, times), 0.0, 1.0)


def test_periodic_drift_keeps_the_transient_and_drops_the_tone():
    times = np.linspace(0, 12e-6, 120001)
    tone = 5e-3 * np.sin(2 * math.pi * 100e3 * times)
    assert periodic_drift(times, tone, 1e-6, 10e-6, 1e-6) == pytest.approx(0.0, abs=1e-9)
    decay = 2e-3 * np.exp(-times / 1e-6)
    expected = 2e-3 * 1e-6 * (np.exp(-11) - np.exp(-12) - np.exp(-1) + np.exp(-2)) / 1e-6
    assert periodic_drift(times, tone + decay, 1e-6, 10e-6, 1e-6) == pytest.approx(expected, rel=1e-4)
    assert periodic_drift(times, tone - decay, 1e-6, 10e-6, 1e-6) == pytest.approx(-expected, rel=1e-4)
