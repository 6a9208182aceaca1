import os
import subprocess
import sys

import numpy as np
import pytest

POST = os.path.join(os.path.dirname(__file__), "..", "benches", "flash_post.py")
PERIOD = 31.25e-9


def write_record(folder, flips, delay=2e-9):
    """Taps, windows and a record at T/8 as the flash deck writes them.

    Each decision is taken at the rising edge (n + 1/2) T and shows on its output
    after delay, until the next edge's decision replaces it.
    """
    taps = {"rp3": 0.81, "rp2": 0.75, "rp1": 0.69, "rn1": 0.63, "rn2": 0.57, "rn3": 0.51}
    with open(os.path.join(folder, "flash_taps.txt"), "w") as handle:
        handle.write("tap volts\n" + "".join(f"{name} {value}\n" for name, value in taps.items()))
    ideal = [-0.3, -0.18, -0.06, 0.06, 0.18, 0.3]
    levels, windows = [-0.311, -0.311], []
    for centre in ideal:
        levels.append(centre - 0.012)
        windows.append((len(levels), len(levels) + 9))
        levels.extend(centre - 0.011 + 0.002 * np.arange(10))
    with open(os.path.join(folder, "flash_windows.txt"), "w") as handle:
        handle.write("comparator first last\n" + "".join(f"{k} {a} {b}\n" for k, (a, b) in enumerate(windows)))
    levels = np.array(levels)
    time = np.arange(8 * len(levels) + 4) * PERIOD / 8
    # the ramp holds each clock's level around its edge, so interpolation at the edge gives it
    clock = np.clip(np.floor(time / PERIOD).astype(int), 0, len(levels) - 1)
    vin = levels[clock]
    decided = np.floor((time - delay) / PERIOD - 0.5).astype(int)
    columns = [time, vin]
    for flip in flips:
        high = (decided >= 0) & (levels[np.clip(decided, 0, None)] > flip)
        columns.append(np.where(high, 1.2, 0.0))
    header = "time vin " + " ".join(f"v(q{k})" for k in range(6))
    np.savetxt(os.path.join(folder, "flash_ramp.txt"), np.column_stack(columns), header=header, comments="")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2")
    return subprocess.run([sys.executable, POST], env=environment, capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_post_reads_each_threshold_at_its_own_edge(tmp_path):
    write_record(tmp_path, [-0.3063, -0.1751, -0.0619, 0.0581, 0.1807, 0.2968])
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    # decisions sit on odd millivolts, so each threshold is the even one between
    assert [values[f"threshold{k}_mv"] for k in range(6)] == pytest.approx([-306, -176, -62, 58, 180, 296])
    assert values["error0_mv"] == pytest.approx(-6.0)
    assert values["error5_mv"] == pytest.approx(-4.0)
    assert values["worst_err_mv"] == pytest.approx(6.0)


def test_post_fails_a_threshold_outside_its_ramp_or_a_garbled_record(tmp_path):
    write_record(tmp_path, [-0.3, -0.18, -0.06, 0.06, 0.18, 0.3125])
    assert run_post(tmp_path).returncode != 0
    write_record(tmp_path, [-0.3, -0.18, -0.06, 0.06, 0.18, 0.3])
    assert run_post(tmp_path).returncode == 0
    record = (tmp_path / "flash_ramp.txt").read_text().splitlines()
    (tmp_path / "flash_ramp.txt").write_text("\n".join(record[:len(record) // 2]) + "\n")
    assert run_post(tmp_path).returncode != 0
    write_record(tmp_path, [-0.3, -0.18, -0.06, 0.06, 0.18, 0.3])
    os.remove(tmp_path / "flash_windows.txt")
    assert run_post(tmp_path).returncode != 0
