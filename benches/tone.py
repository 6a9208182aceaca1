"""Tone bench: the whole loop converting a 60 uA peak 100 kHz tone, with the encoder as its gate
netlist or as its RTL co-simulated between kit cells (Design notes, Encoder co-simulation).

`python3 benches/tone.py delay` runs only the encoder's delay deck at the corner.
"""

import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "python"))

import numpy as np  # noqa: E402

from encoder_check import BITS, CELLS, CONTROLS, check_edges, switch_delays, unparked_samples  # noqa: E402
from flash import ideal_thresholds, least_overdrive  # noqa: E402
from spicedeck import header, inline, prepare, run  # noqa: E402
from tone import codes_from_levels, gain_error_db, periodic_drift, read_table, sample_times, window_mean  # noqa: E402

PERIOD = 31.25e-9
VIEWS = {"gates": "build/encoder/encoder.spice", "rtl": "spice/encoder_cosim.spice"}
RTL_CORNERS = ("ss_1v08_125c", "ss_1v08_m40c", "ff_1v32_m40c")
# the gate netlist holds reset from the operating point; Icarus needs an edge on rst_n
# to reach the reset branch, so for the RTL it starts high and falls after the start
RESETS = {
    "gates": "vrst rst_n 0 pwl(0 0 5n 0 5.1n {vddd})",
    "rtl": "vrst rst_n 0 pwl(0 {vddd} 2.1n {vddd} 2.2n 0 20n 0 20.1n {vddd})",
}

# window: one tone period of codes, opened a microsecond after the operating point, which a
# 10 us pseudo-transient leaves with the bias, vcm and DAC gate lines settled
WINDOW_START_CLOCKS = 32
WINDOW_CODES = 320
SETTLE_SPAN = 1e-6
SETTLE_LIMIT_MV = 1.0
DEFAULTS = {"tone_peak": 60e-6, "tone_hz": 100e3, "source_r": 1e3}

TAPS = ("rp3", "rp2", "rp1", "rn1", "rn2", "rn3")
SETTLE_NODES = {"v1_cm": ("xdut.v1p", "xdut.v1n"), "v2_cm": ("xdut.v2p", "xdut.v2n"), "x_cm": ("inp", "inn")}
GATE_LINES = ("xdut.vbp", "xdut.vbn")
LOGIC = (["xdut.clk_enc", "rst_n"] + [f"xdut.therm_raw_{bit}" for bit in range(BITS)]
         + [f"therm_{bit}" for bit in range(BITS)]
         + [f"{name}_{cell}" for name in CONTROLS for cell in range(CELLS)])
ANALOG = (["inp", "inn", "xdut.v1p", "xdut.v1n", "xdut.v2p", "xdut.v2n", "xdut.xrauch.xota1.tail"]
          + list(GATE_LINES) + [f"xdut.xflash.{tap}" for tap in TAPS])

# delay deck: ones counts at the falling edges 1 to 6, so that every control rises and falls
DELAY_ONES = (6, 0, 6, 3, 0, 3)
# six comparator clock pins of 170 to 177 fF each (charge over a clock edge, tt_1v20_25c)
COMPARATOR_CLOCK_LOAD = "1.05p"
DELAY_STEP = "200p"
DELAY_VECTORS = (["v(clk_enc)", "v(path_buf)", "v(path_inv)"]
                 + [f"v({name}_{cell})" for name in CONTROLS for cell in range(CELLS)])

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\s*", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def choose_view(corner, forced):
    """The RTL at the extreme corners, the gate netlist at typical; encoder_gates=1 or 0 forces one."""
    if forced is None:
        return "rtl" if corner in RTL_CORNERS else "gates"
    value = spice_number(forced)
    if value not in (0.0, 1.0):
        raise ValueError(f"encoder_gates must be 0 or 1, not {forced}")
    return "gates" if value == 1.0 else "rtl"


def pwl(levels, change_times, edge=100e-12):
    points = [f"0 {{{levels[0]}}}"]
    for level, previous, time in zip(levels[1:], levels[:-1], change_times):
        points.append(f"{time:.4g} {{{previous}}} {time + edge:.4g} {{{level}}}")
    return "pwl(" + " ".join(points) + ")"


def clock_tree():
    return f"""vddd vddd 0 {{vddd}}
vssd vssd 0 0

* clock as in the loop fixture and the top level; the comparators' clock pins hang on clk_cmp
vclk clk_src 0 pulse(0 {{vddd}} {PERIOD / 2:.6g} 100p 100p {PERIOD / 2 - 100e-12:.6g} {PERIOD:.6g})
xinv1 clk_b clk_src vddd vssd sg13g2_inv_1
xinv2 clk clk_b vddd vssd sg13g2_inv_4
xclkcmp clk_cmp clk vddd vssd sg13g2_buf_4
ccmp clk_cmp vssd {COMPARATOR_CLOCK_LOAD}
xclkenc clk_enc clk vddd vssd sg13g2_buf_2
"""


def driver_pair(name, pins):
    """Two dac_driver instances on the given up, dn and park pins, the main DAC's and DAC2's."""
    return "".join(f"xdrv_{name}_{copy} vddd vssd {pins} " + " ".join(f"{name}_{copy}_{index}" for index in range(6)) + " dac_driver\n"
                   for copy in ("main", "inner"))


def delay_deck():
    """The synthesized netlist clocked through the top level's buffers, each control loading two
    drivers, beside the RTL view's own path from its clock pin to a control without the RTL
    (bridge in, bridge out, output cell) with the same load."""
    changes = [(edge + 0.5) * PERIOD + 2e-9 for edge in range(1, len(DELAY_ONES))]
    sources = "".join(f"vraw{bit} therm_raw_{bit} 0 {pwl(['vddd' if ones > bit else '0' for ones in DELAY_ONES], changes)}\n"
                      for bit in range(BITS))
    drivers = "".join(driver_pair(f"cell{cell}", f"up_{cell} dn_{cell} park_{cell}") for cell in range(CELLS))
    ports = " ".join([f"therm_raw_{bit}" for bit in range(BITS)] + [f"therm_{bit}" for bit in range(BITS)]
                     + [f"{name}_{cell}" for name in CONTROLS for cell in range(CELLS)])
    loads = "".join(f"ctherm{bit} therm_{bit} 0 20f\n" for bit in range(BITS))
    vectors = DELAY_VECTORS
    stop = (len(DELAY_ONES) + 0.75) * PERIOD
    return f"""encoder clock-to-output delay: the gate netlist, and the RTL view's bridges and output cells
{header()}{inline(VIEWS['gates'])}{inline('spice/encoder_bridges.spice')}{clock_tree()}
vrst rst_n 0 pwl(0 0 5n 0 5.1n {{vddd}})
{sources}xenc vddd vssd clk_enc rst_n {ports} encoder
{loads}{drivers}
apath_in [clk_enc] [path_digital] encoder_in
apath_out [path_digital] [path_bridge] encoder_out
xpathbuf path_buf path_bridge vddd vssd sg13g2_buf_1
xpathinv path_inv path_bridge vddd vssd sg13g2_inv_1
{driver_pair('buf', 'path_buf vssd vssd')}{driver_pair('inv', 'vssd vssd path_inv')}
* with the default relative tolerance the delays moved by 10 to 25 ps with the deck's
* content; a 20 ps maximum step stopped with "timestep too small" (Design notes,
* Encoder co-simulation)
.options method=gear klu reltol=1e-4 xtrtol=7
.save {' '.join(vectors)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {stop:.6g} 0 {DELAY_STEP}
wrdata encoder_delay.txt {' '.join(vectors)}
.endc
.end
"""


def tone_deck(view, delay, stop, parameters):
    vectors = [f"v({name})" for name in LOGIC + ANALOG] + ["i(vdda)", "i(vddd)"]
    delay_line = f".param encoder_delay={delay:.4g}\n" if view == "rtl" else ""
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f"""cacfilteradc whole loop converting a tone, encoder as {'RTL' if view == 'rtl' else 'gate netlist'}
{header()}.param input_dc=0 {values}
{inline('benches/loop_fixture.spice')}{inline(VIEWS[view])}{RESETS[view]}
{delay_line}
.save {' '.join(vectors)}
.control
set num_threads=1

* operating point by a pseudo-transient, because gmin and source stepping with KLU fail
* at some corners. Over 1 us it left the DAC gate lines and the common modes unsettled,
* and with 10 ns steps it stopped at its first step at tt_1v20_25c and ff_1v32_m40c
* (Design notes, Encoder co-simulation)
optran 0 0 0 5n 10u 0
set wr_singlescale
set wr_vecnames
tran 3.90625n {stop:.6g} 0 0.5n
wrdata tone_wave.txt {' '.join(vectors)}
.endc
.end
"""


def encoder_delay(folder, supply):
    """d_cosim's delay: the gate netlist's falling clock to up, dn and park, less the RTL view's
    own bridges and output cell. Prints the parts; returns the delay in seconds."""
    cpu = run(folder, "encoder_delay", delay_deck())
    table = read_table(os.path.join(folder, "encoder_delay.txt"), ["time"] + DELAY_VECTORS)
    window = PERIOD / 2

    path = {}
    for cell in ("buf", "inv"):
        rising, falling = [], []
        for clock_falling in (True, False):
            up, down = switch_delays(table["time"], table["v(clk_enc)"], table[f"v(path_{cell})"], supply, clock_falling, window)
            rising += list(up)
            falling += list(down)
        if len(rising) < 3 or len(falling) < 3:
            raise ValueError(f"the {cell} path switched too seldom")
        path[cell] = {"rise": np.mean(rising), "fall": np.mean(falling)}

    parts = []
    for name in CONTROLS:
        rising, falling = [], []
        for cell in range(CELLS):
            up, down = switch_delays(table["time"], table["v(clk_enc)"], table[f"v({name}_{cell})"], supply, True, window)
            rising += list(up)
            falling += list(down)
        # every cell's control rises twice and falls twice in the sequence
        if len(rising) != 2 * CELLS or len(falling) != 2 * CELLS:
            raise ValueError(f"{name} switched {len(rising)} and {len(falling)} times, not {2 * CELLS} each")
        cell = "inv" if name == "park" else "buf"
        gate = {"rise": np.mean(rising), "fall": np.mean(falling)}
        for direction in ("rise", "fall"):
            parts.append(gate[direction] - path[cell][direction])
            print(f"gate_clk_to_{name}_{direction}_ps = {gate[direction] * 1e12:.1f}")
    for cell in ("buf", "inv"):
        for direction in ("rise", "fall"):
            print(f"view_{cell}_path_{direction}_ps = {path[cell][direction] * 1e12:.1f}")
    delay = float(np.mean(parts))
    print(f"encoder_delay_ps = {delay * 1e12:.1f}")
    print(f"encoder_delay_spread_ps = {(max(parts) - min(parts)) * 1e12:.1f}")
    print(f"delay_cpu_s = {cpu:.0f}")
    if delay < 1e-12:
        raise ValueError("the RTL view's own path is slower than the gate netlist")
    return delay


def differential(table, pair):
    return table[f"v({pair[0]})"] - table[f"v({pair[1]})"]


def common_mode(table, pair):
    return (table[f"v({pair[0]})"] + table[f"v({pair[1]})"]) / 2


def analyse(folder, supply_a, supply_d, parameters):
    """Figures of the tone from its waveforms; returns the failures found."""
    columns = ["time"] + [f"v({name})" for name in LOGIC + ANALOG] + ["i(vdda)", "i(vddd)"]
    table = read_table(os.path.join(folder, "tone_wave.txt"), columns)
    times = table["time"]
    start = WINDOW_START_CLOCKS * PERIOD
    end = start + WINDOW_CODES * PERIOD
    if times[-1] < end - 1e-12:
        raise ValueError("the record ends before the window")
    failures = []

    # settling: the microsecond before the window against the same microsecond one tone period later
    drifts = {}
    for name, pair in SETTLE_NODES.items():
        drifts[name] = periodic_drift(times, common_mode(table, pair), start - SETTLE_SPAN, end - start, SETTLE_SPAN)
    for node in GATE_LINES:
        drifts[node.split(".")[-1]] = periodic_drift(times, table[f"v({node})"], start - SETTLE_SPAN, end - start, SETTLE_SPAN)
    for name, drift in drifts.items():
        print(f"settle_{name}_mv = {drift * 1e3:.3f}")
    worst = max(drifts, key=lambda name: abs(drifts[name]))
    print(f"settle_drift_mv = {abs(drifts[worst]) * 1e3:.3f}")
    if abs(drifts[worst]) * 1e3 > SETTLE_LIMIT_MV:
        failures.append(f"the loop has not settled when the window opens ({worst} moves {drifts[worst] * 1e3:.3f} mV over one tone period)")

    # encoder: every registered bit and control at every falling edge, all cells parked at the start
    logic = {"time": times, "clk": table["v(xdut.clk_enc)"], "rst_n": table["v(rst_n)"]}
    for bit in range(BITS):
        logic[f"therm_raw_{bit}"] = table[f"v(xdut.therm_raw_{bit})"]
        logic[f"therm_{bit}"] = table[f"v(therm_{bit})"]
    for name in CONTROLS:
        for cell in range(CELLS):
            logic[f"{name}_{cell}"] = table[f"v({name}_{cell})"]
    checked, mismatches = check_edges(logic, supply_d, PERIOD)
    unparked = unparked_samples(logic, supply_d)
    print(f"checked_edges = {checked}")
    print(f"bit_mismatches = {len(mismatches)}")
    print(f"unparked_samples = {unparked}")
    for time, signal, expected, got in mismatches[:20]:
        wanted = "a logic level" if expected is None else expected
        print(f"mismatch: {signal} at {time * 1e6:.5f} us, expected {wanted}, got {'between rails' if got < 0 else got}")
    if mismatches:
        failures.append(f"{len(mismatches)} encoder bits differ from the rule")
    if unparked:
        failures.append(f"a cell is not parked before the first falling edge ({unparked} samples)")
    if failures:
        return failures

    sample = sample_times(start, WINDOW_CODES)
    levels = np.array([np.interp(sample, times, table[f"v(therm_{bit})"]) for bit in range(BITS)])
    codes = codes_from_levels(levels, supply_d)
    with open(os.path.join(folder, "tone_codes.txt"), "w") as handle:
        handle.write("time code\n")
        handle.writelines(f"{time:.6e} {code}\n" for time, code in zip(sample, codes))
    print(f"gain_err_db = {gain_error_db(codes, sample, parameters['tone_hz'], parameters['tone_peak']):.4f}")
    print(f"mean_code = {np.mean(codes):.4f}")
    print(f"peak_code = {np.max(np.abs(codes)):.0f}")

    power = window_mean(times, -(table["i(vdda)"] * supply_a + table["i(vddd)"] * supply_d), start, end)
    print(f"power_mw = {power * 1e3:.4f}")
    inside = (times >= start) & (times <= end)
    print(f"v1_peak = {np.max(differential(table, ('xdut.v1p', 'xdut.v1n'))[inside]):.4f}")
    print(f"v2_peak = {np.max(differential(table, ('xdut.v2p', 'xdut.v2n'))[inside]):.4f}")
    print(f"ota1_tail_vds = {np.min(table['v(xdut.xrauch.xota1.tail)'][inside]):.4f}")

    # v2 against the nearest threshold at the comparators' rising edges, (n + 1/2) T
    taps = {tap: window_mean(times, table[f"v(xdut.xflash.{tap})"], start, end) for tap in TAPS}
    nearest = least_overdrive(sample - 0.75 * PERIOD, times, differential(table, ("xdut.v2p", "xdut.v2n")), ideal_thresholds(taps))
    print(f"least_overdrive_uv = {nearest * 1e6:.2f}")
    return failures


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    supply_a = float(os.environ["SIGNOFF_VDD"])
    supply_d = float(os.environ.get("SIGNOFF_VDDD", supply_a))
    prepare(folder)

    if sys.argv[1:] == ["delay"]:
        encoder_delay(folder, supply_d)
        return 0
    if sys.argv[1:]:
        raise SystemExit(f"unknown arguments {sys.argv[1:]}")

    view = choose_view(corner, os.environ.get("SIGNOFF_ENCODER_GATES"))
    print(f"encoder_rtl = {1 if view == 'rtl' else 0}")
    delay = encoder_delay(folder, supply_d) if view == "rtl" else None
    parameters = {name: spice_number(os.environ[f"SIGNOFF_{name.upper()}"]) if f"SIGNOFF_{name.upper()}" in os.environ else value
                  for name, value in DEFAULTS.items()}
    stop = (WINDOW_START_CLOCKS + WINDOW_CODES) * PERIOD
    cpu = run(folder, "tone", tone_deck(view, delay, stop, parameters))
    print(f"tone_cpu_s = {cpu:.0f}")
    failures = analyse(folder, supply_a, supply_d, parameters)
    for failure in failures:
        print(f"tone failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
