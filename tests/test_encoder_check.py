import numpy as np
import pytest

from encoder_check import check_edges, crossings, expected_controls, logic, switch_delays, unparked_samples

SUPPLY = 1.2
PERIOD = 31.25e-9
EDGE = 100e-12
OUTPUT_DELAY = 0.4e-9


def square(times, changes, levels):
    """Levels that move linearly over EDGE from each change time to the next level."""
    values = np.full(len(times), float(levels[0]))
    for time, before, after in zip(changes, levels[:-1], levels[1:]):
        ramp = np.clip((times - time) / EDGE, 0.0, 1.0)
        values = np.where(times >= time, before + (after - before) * ramp, values)
    return values


def encoder_record(raw_codes, swap=None, reverse_up=False):
    """A clean record of the encoder: raw_codes[n] (six bits, bit 0 first) is held before
    falling edge n + 1, and the outputs follow the rule OUTPUT_DELAY after each edge. The
    last code is held through one more edge."""
    count = len(raw_codes)
    times = np.arange(0, (count + 1.5) * PERIOD, 25e-12)
    falls = (np.arange(count + 1) + 1) * PERIOD
    clock_changes = np.sort(np.concatenate((falls - PERIOD / 2, falls)))
    clock_levels = [0.0] + [SUPPLY if index % 2 == 0 else 0.0 for index in range(len(clock_changes))]
    table = {"time": times, "clk": square(times, clock_changes, clock_levels)}
    table["rst_n"] = square(times, [20e-9], [0.0, SUPPLY])

    # raw bits move 2 ns after each rising edge, outputs OUTPUT_DELAY after each falling edge
    raw_changes = (np.arange(count) + 0.5) * PERIOD + 2e-9
    out_changes = falls[:count] + OUTPUT_DELAY
    raw = np.array(raw_codes)
    ones = raw.sum(axis=1)
    controls = expected_controls(ones)
    for bit in range(6):
        table[f"therm_raw_{bit}"] = square(times, raw_changes, [0.0] + list(raw[:, bit] * SUPPLY))
        reset_level = SUPPLY if bit < 3 else 0.0
        table[f"therm_{bit}"] = square(times, out_changes, [reset_level] + list(raw[:, bit] * SUPPLY))
    for name, reset_level in (("up", 0.0), ("dn", 0.0), ("park", SUPPLY)):
        for cell in range(3):
            source = 2 - cell if (reverse_up and name == "up") else cell
            table[f"{name}_{cell}"] = square(times, out_changes, [reset_level] + list(controls[name][source] * SUPPLY))
    if swap:
        first, second = swap
        table[first], table[second] = table[second], table[first]
    return table


CODES = [
    [1, 1, 1, 0, 0, 0],
    [1, 1, 1, 1, 1, 1],
    [0, 0, 0, 0, 0, 0],
    [1, 1, 1, 1, 0, 0],
    [1, 0, 1, 1, 1, 0],  # a bubble: five ones are not a thermometer code
    [1, 0, 0, 0, 0, 0],
    [1, 1, 1, 1, 1, 0],
    [0, 1, 0, 0, 0, 0],
]


def test_rule_of_the_cells():
    controls = expected_controls(np.arange(7))
    assert controls["up"].tolist() == [[0, 0, 0, 0, 1, 1, 1], [0, 0, 0, 0, 0, 1, 1], [0, 0, 0, 0, 0, 0, 1]]
    assert controls["dn"].tolist() == [[1, 1, 1, 0, 0, 0, 0], [1, 1, 0, 0, 0, 0, 0], [1, 0, 0, 0, 0, 0, 0]]
    assert controls["park"].tolist() == [[0, 0, 0, 1, 0, 0, 0], [0, 0, 1, 1, 1, 0, 0], [0, 1, 1, 1, 1, 1, 0]]


def test_crossings_interpolate_and_keep_direction():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(times, values, 0.25, falling=False) == pytest.approx([0.25, 2.25])
    assert crossings(times, values, 0.25, falling=True) == pytest.approx([1.75])


def test_logic_levels():
    assert logic([0.1, 0.5, 1.0], SUPPLY).tolist() == [0, -1, 1]


def test_clean_record_passes_every_edge():
    checked, mismatches = check_edges(encoder_record(CODES), SUPPLY, PERIOD)
    assert checked == len(CODES) + 1
    assert mismatches == []


def test_swapped_thermometer_bits_are_caught():
    checked, mismatches = check_edges(encoder_record(CODES, swap=("therm_3", "therm_4")), SUPPLY, PERIOD)
    assert checked == len(CODES) + 1
    # bits 3 and 4 differ only in the fourth code
    assert [(round(time / PERIOD), name, expected, got) for time, name, expected, got in mismatches] == [
        (4, "therm_3", 1, 0), (4, "therm_4", 0, 1)]


def test_reversed_cell_vector_is_caught():
    _, mismatches = check_edges(encoder_record(CODES, reverse_up=True), SUPPLY, PERIOD)
    assert {name for _, name, _, _ in mismatches} == {"up_0", "up_2"}


def test_level_between_rails_counts_as_a_mismatch():
    table = encoder_record(CODES)
    table["dn_1"] = np.where(table["time"] > 3 * PERIOD, 0.6, table["dn_1"])
    _, mismatches = check_edges(table, SUPPLY, PERIOD)
    assert mismatches and all(name == "dn_1" and got == -1 for _, name, _, got in mismatches)


def test_undecided_comparator_is_a_mismatch():
    table = encoder_record(CODES)
    table["therm_raw_2"] = np.where((table["time"] > 2.6 * PERIOD) & (table["time"] < 3 * PERIOD), 0.6, table["therm_raw_2"])
    _, mismatches = check_edges(table, SUPPLY, PERIOD)
    assert any(name == "therm_raw_2" and expected is None for _, name, expected, _ in mismatches)


def test_garbled_record_fails():
    table = encoder_record(CODES)
    table["therm_5"] = np.where(table["time"] > 2 * PERIOD, np.nan, table["therm_5"])
    _, mismatches = check_edges(table, SUPPLY, PERIOD)
    assert any(name == "therm_5" for _, name, _, _ in mismatches)
    del table["up_1"]
    with pytest.raises(KeyError):
        check_edges(table, SUPPLY, PERIOD)
    table = encoder_record(CODES)
    table["clk"] = np.where(table["time"] > PERIOD, np.nan, table["clk"])
    with pytest.raises(ValueError):
        check_edges(table, SUPPLY, PERIOD)


def test_reset_never_released_fails():
    table = encoder_record(CODES)
    table["rst_n"] = np.zeros(len(table["time"]))
    with pytest.raises(ValueError):
        check_edges(table, SUPPLY, PERIOD)


def test_parked_start():
    table = encoder_record(CODES)
    assert unparked_samples(table, SUPPLY) == 0
    table["up_2"] = np.where(table["time"] < 10e-9, SUPPLY, table["up_2"])
    assert unparked_samples(table, SUPPLY) > 0
    table = encoder_record(CODES)
    table["park_0"] = np.where(table["time"] < 1e-9, 0.0, table["park_0"])
    assert unparked_samples(table, SUPPLY) > 0
    # a park line that sags toward half the supply is not parked, though it still reads as 1
    table = encoder_record(CODES)
    table["park_1"] = np.where((table["time"] > 1e-9) & (table["time"] < 3e-9), 1.0, table["park_1"])
    assert unparked_samples(table, SUPPLY) > 0
    table["park_1"] = np.where(table["time"] < 1e-9, np.nan, table["park_1"])
    assert unparked_samples(table, SUPPLY) > 0


def test_release_after_first_edge_fails():
    table = encoder_record(CODES)
    table["rst_n"] = np.where(table["time"] < 40e-9, 0.0, SUPPLY)
    with pytest.raises(ValueError):
        unparked_samples(table, SUPPLY)


def test_switch_delays_split_by_direction():
    times = np.arange(0, 6 * PERIOD, 10e-12)
    falls = np.array([1, 2, 3, 4, 5]) * PERIOD
    clock_changes = np.sort(np.concatenate((falls - PERIOD / 2, falls)))
    clock = square(times, clock_changes, [0.0] + [SUPPLY if index % 2 == 0 else 0.0 for index in range(len(clock_changes))])
    # the signal rises 300 ps after the clock's falling edge 1, falls 500 ps after edge 2 and
    # stays at the others
    signal = square(times, [PERIOD + 300e-12, 2 * PERIOD + 500e-12], [0.0, SUPPLY, 0.0])
    rising, falling = switch_delays(times, clock, signal, SUPPLY, True, PERIOD / 2)
    assert rising == pytest.approx([300e-12], abs=1e-13)
    assert falling == pytest.approx([500e-12], abs=1e-13)
    rising, falling = switch_delays(times, clock, signal, SUPPLY, False, PERIOD / 2)
    assert len(rising) == 0 and len(falling) == 0
