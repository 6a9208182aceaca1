import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

from dac_loops_post import loop  # noqa: E402
from loopgain import last_falling_crossing  # noqa: E402

FREQ = np.logspace(0, 9, 181)


def two_pole(freq, dc=1000.0, first=300.0, second=600e3):
    s = 2j * math.pi * freq
    return dc / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def write_runs(folder, stem, gain, ratio=0.3 + 0.1j):
    """The voltage and current runs of a loop broken between a driver and its load, z_out / z_in = ratio."""
    forward = gain * (1 + ratio)
    tv = forward + ratio
    ti = (1 + forward) / ratio
    for suffix, name, values in (("v", "tv", tv), ("i", "ti", ti)):
        table = np.column_stack([FREQ, values.real, values.imag])
        header = f"frequency {name}_re {name}_im"
        np.savetxt(os.path.join(folder, f"{stem}_{suffix}.txt"), table, header=header, comments="")


def test_loaded_break_gives_the_loop_margin(tmp_path):
    gain = two_pole(FREQ)
    write_runs(tmp_path, "sink_loop", gain)
    freq, measured = loop(tmp_path, "sink_loop")
    assert measured == pytest.approx(gain, rel=1e-9)
    crossing, margin = last_falling_crossing(freq, measured)
    assert crossing == pytest.approx(273.05e3, rel=0.01)
    assert margin == pytest.approx(65.59, abs=0.3)


def test_runs_swapped_or_short_fail(tmp_path):
    write_runs(tmp_path, "source_loop", two_pole(FREQ))
    os.remove(tmp_path / "source_loop_i.txt")
    with pytest.raises(OSError):
        loop(tmp_path, "source_loop")
    np.savetxt(tmp_path / "source_loop_i.txt", np.column_stack([FREQ[:-1] * 2, FREQ[:-1], FREQ[:-1]]),
               header="frequency ti_re ti_im", comments="")
    with pytest.raises(ValueError):
        loop(tmp_path, "source_loop")


def test_garbled_table_fails(tmp_path):
    write_runs(tmp_path, "sink_loop", two_pole(FREQ))
    (tmp_path / "sink_loop_v.txt").write_text("frequency tv_re\n1 2\n")
    with pytest.raises(ValueError):
        loop(tmp_path, "sink_loop")
