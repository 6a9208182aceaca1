"""Plot of a tone run: the code stream and the fitted fundamental."""

import argparse
import math
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from tone import fundamental, gain_error_db, read_table  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder")
    parser.add_argument("png")
    parser.add_argument("--label", default="schematic, tt_1v20_25c")
    args = parser.parse_args()

    table = read_table(os.path.join(args.run_folder, "tone_codes.txt"), ["time", "code"])
    times, codes = table["time"], table["code"]
    amplitude = fundamental(codes, times, 100e3)
    error = gain_error_db(codes, times, 100e3, 60e-6)
    fitted = 3 * (amplitude * np.exp(2j * math.pi * 100e3 * times)).real

    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.step(times * 1e6, codes, where="post", linewidth=0.8, label="code")
    axis.plot(times * 1e6, fitted, linewidth=1.5, label=f"fundamental ({error:+.2f} dB)")
    axis.plot(times * 1e6, 2.25 * np.sin(2 * math.pi * 100e3 * times), "--", linewidth=0.8, label="nominal, 60 uA peak")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("code")
    axis.set_title(f"100 kHz tone, {args.label}")
    axis.legend(loc="upper right", fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
