"""Gain of the tone bench from the thermometer stream that tone.sp wrote."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

import numpy as np  # noqa: E402

from flash import ideal_thresholds, least_overdrive, read_taps  # noqa: E402
from tone import codes_from_levels, gain_error_db, read_table, sample_times  # noqa: E402

SETTLE = 2e-6
CODES = 320
TONE_HZ = 100e3
PEAK_A = 60e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ["SIGNOFF_VDDD"]) if "SIGNOFF_VDDD" in os.environ else float(os.environ["SIGNOFF_VDD"])
    columns = ["time"] + [f"v(therm_{index})" for index in range(6)]
    table = read_table(os.path.join(folder, "tone_therm.txt"), columns)
    times = sample_times(SETTLE, CODES)
    if times[-1] > table["time"][-1]:
        raise ValueError("the record ends before the last sample")
    levels = np.array([np.interp(times, table["time"], table[name]) for name in columns[1:]])
    codes = codes_from_levels(levels, supply)
    print(f"gain_err_db = {gain_error_db(codes, times, TONE_HZ, PEAK_A):.4f}")
    print(f"mean_code = {np.mean(codes):.4f}")
    print(f"peak_code = {np.max(np.abs(codes)):.0f}")

    # v2 against the nearest threshold at the comparators' rising edges, (n + 1/2) T
    record = read_table(os.path.join(folder, "tone_v2.txt"), ["time", "v2_diff"])
    thresholds = ideal_thresholds(read_taps(os.path.join(folder, "tone_taps.txt")))
    edges = times - 0.75 / 32e6
    nearest = least_overdrive(edges, record["time"], record["v2_diff"], thresholds)
    print(f"least_overdrive_uv = {nearest * 1e6:.2f}")


if __name__ == "__main__":
    main()
