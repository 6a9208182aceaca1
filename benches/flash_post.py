"""Threshold errors of the flash bench from the ramps and taps that flash.sp wrote."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

import numpy as np  # noqa: E402

from flash import ideal_thresholds, read_taps, read_windows, smallest_step, window_thresholds, worst_error  # noqa: E402
from tone import read_table  # noqa: E402

PERIOD = 31.25e-9
STEP = 0.002


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    ideal = ideal_thresholds(read_taps(os.path.join(folder, "flash_taps.txt")))
    windows = read_windows(os.path.join(folder, "flash_windows.txt"))
    columns = ["time", "vin"] + [f"v(q{index})" for index in range(6)]
    table = read_table(os.path.join(folder, "flash_ramp.txt"), columns)

    # decided at the rising edge (n + 1/2) T, read an eighth of a period before the next one
    clocks = windows[-1][1] + 1
    decided = (np.arange(clocks) + 0.5) * PERIOD
    read = decided + PERIOD * 7 / 8
    if read[-1] > table["time"][-1]:
        raise ValueError("the record ends before the last decision")
    inputs = np.interp(decided, table["time"], table["vin"])
    decisions = []
    for index in range(6):
        level = np.interp(read, table["time"], table[f"v(q{index})"])
        if not np.all(np.isfinite(level)) or np.any((level > 0.3 * supply) & (level < 0.7 * supply)):
            raise ValueError(f"comparator {index} output is between logic levels when read")
        decisions.append(level > 0.5 * supply)
    measured = window_thresholds(inputs, decisions, windows, STEP)
    for index, (threshold, error) in enumerate(zip(measured, measured - ideal)):
        print(f"threshold{index}_mv = {threshold * 1e3:.2f}")
        print(f"error{index}_mv = {error * 1e3:.2f}")
    worst, _ = worst_error(measured, ideal)
    print(f"worst_err_mv = {worst * 1e3:.2f}")
    print(f"min_step_mv = {smallest_step(ideal) * 1e3:.2f}")


if __name__ == "__main__":
    main()
