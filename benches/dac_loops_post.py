"""Crossing figures of the two gate-line loops from the runs that dac_loops.sp wrote."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

import numpy as np  # noqa: E402

from loopgain import double_injection, last_falling_crossing  # noqa: E402
from tone import read_table  # noqa: E402


def loop(folder, stem):
    voltage = read_table(os.path.join(folder, f"{stem}_v.txt"), ["frequency", "tv_re", "tv_im"])
    current = read_table(os.path.join(folder, f"{stem}_i.txt"), ["frequency", "ti_re", "ti_im"])
    if not np.array_equal(voltage["frequency"], current["frequency"]):
        raise ValueError(f"{stem}: the two runs swept different frequencies")
    tv = voltage["tv_re"] + 1j * voltage["tv_im"]
    ti = current["ti_re"] + 1j * current["ti_im"]
    return voltage["frequency"], double_injection(tv, ti)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for stem in ("source_loop", "sink_loop"):
        freq, gain = loop(folder, stem)
        crossing, margin = last_falling_crossing(freq, gain)
        print(f"{stem}_dc_gain_db = {20 * np.log10(abs(gain[0])):.2f}")
        print(f"{stem}_ugf_khz = {crossing / 1e3:.2f}")
        print(f"{stem}_pm_deg = {margin:.2f}")


if __name__ == "__main__":
    main()
