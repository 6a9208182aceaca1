import importlib.util
import os

import pytest

from encoder_check import expected_controls

spec = importlib.util.spec_from_file_location("tone_bench", os.path.join(os.path.dirname(__file__), "..", "benches", "tone.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_view_by_corner():
    assert bench.choose_view("tt_1v20_25c", None) == "gates"
    for corner in ("ss_1v08_125c", "ss_1v08_m40c", "ff_1v32_m40c"):
        assert bench.choose_view(corner, None) == "rtl"


def test_forced_view():
    assert bench.choose_view("ss_1v08_m40c", "1.0") == "gates"
    assert bench.choose_view("tt_1v20_25c", "0") == "rtl"
    with pytest.raises(ValueError):
        bench.choose_view("tt_1v20_25c", "2")
    with pytest.raises(ValueError):
        bench.choose_view("tt_1v20_25c", "gates")


def test_spice_numbers():
    assert bench.spice_number("10k") == pytest.approx(1e4)
    assert bench.spice_number("1.4meg") == pytest.approx(1.4e6)
    assert bench.spice_number("6e-05") == pytest.approx(60e-6)
    assert bench.spice_number("60u") == pytest.approx(60e-6)
    with pytest.raises(ValueError):
        bench.spice_number("ten")


def test_delay_sequence_moves_every_control_both_ways():
    controls = expected_controls(list(bench.DELAY_ONES))
    for name, reset in (("up", 0), ("dn", 0), ("park", 1)):
        for cell in range(3):
            levels = [reset] + list(controls[name][cell])
            steps = [after - before for before, after in zip(levels[:-1], levels[1:])]
            assert steps.count(1) == 2 and steps.count(-1) == 2
