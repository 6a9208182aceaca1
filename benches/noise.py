"""Noise bench: block .noise runs at the corner, referred to the input current in Python.

ngspice has no periodic noise analysis, so the clocked loop's noise is estimated
from the analog core with its clock stopped: the input-referred current is the
core's output noise at v2 over its transfer from the input current, which is what
the closed loop divides both by. The flash and the DAC switching are not in it.
"""

import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "python"))

import numpy as np  # noqa: E402

from noise import input_referred, integrate_band, with_code  # noqa: E402
from spicedeck import header, inline, prepare, run  # noqa: E402
from tone import read_table  # noqa: E402

BAND = (1e3, 100e3)
SWEEP = "dec 50 1k 100k"
CODES = {0: "park", 1: "up", 3: "up"}


def core_deck():
    return f"""noise of the analog core at zero code
{header()}{inline('benches/static_core.spice')}
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vssa vssa 0 0
ibias vdda ibias 10u
iin inn inp dc 0 ac 1
rsp inp mid 1k
rsn inn mid 1k
csp inp mid 400f
csn inn mid 400f
xcore inp inn s1p s1n v1p v1n v1p v1n s2p s2n v2p v2n v2p v2n ibias vdda vssa vddd
+ vssa vssa vddd vddd vddd vssa static_core
* a noiseless 1 GOhm across each integrating capacitor sets the operating point
rdc1p v1p s1p 1g noisy=0
rdc1n v1n s1n 1g noisy=0
rdc2p v2p s2p 1g noisy=0
rdc2n v2n s2n 1g noisy=0
{inline('benches/static_guess.spice')}.control
set num_threads=1
* operating point by pseudo-transient, as Newton fails at ss_1v08_m40c (Design notes, OTA)
optran 0 0 0 10n 10u 0
set wr_singlescale
set wr_vecnames
ac {SWEEP}
let transfer = mag(v(v2p) - v(v2n))
wrdata core_transfer.txt transfer
noise v(v2p, v2n) iin {SWEEP}
setplot noise1
let output = onoise_spectrum
wrdata core_noise.txt output
.endc
.end
"""


def gate_levels(code):
    """Static gate voltages of the three cells for a code of 0 to 3, cells up from cell 0."""
    levels = {}
    for cell in range(3):
        state = "up" if cell < code else "park"
        for switch in ("up", "dn", "pk"):
            on = (switch == "up" and state == "up") or (switch == "pk" and state == "park")
            levels[f"{switch}n{cell}"] = "{vddd}" if on else "0"
            levels[f"{switch}p{cell}"] = "0" if on else "{vddd}"
    return levels


def dac_deck(code):
    gates = gate_levels(code)
    sources = "\n".join(f"v{name} {name} 0 {value}" for name, value in gates.items())
    order = [f"{switch}{side}{cell}" for side in ("n", "p") for switch in ("up", "dn", "pk") for cell in range(3)]
    return f"""noise of the main DAC and its bias at code {code}
{header()}{inline('spice/dac.spice')}
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vssa vssa 0 0
ibias vdda ibias 10u
xbias vdda vssa ibias ib_ota1 ib_ota2 ib_dac ib_ladder bias
voutp outp 0 {{0.55*vdd}}
voutn outn 0 {{0.55*vdd}}
vpark vpark 0 {{0.55*vdd}}
{sources}
xdac vdda vssa ib_dac outp outn vpark {' '.join(order)} vbp vbn dac
* the differential output current as a voltage, for .noise, which needs an input
hsense sense 0 voutp 0.5
hsensn sensn 0 voutn 0.5
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sense, sensn) vdummy {SWEEP}
setplot noise1
let output = onoise_spectrum
wrdata dac_noise_{code}.txt output
.endc
.end
"""


def main():
    folder = os.environ["SIGNOFF_DIR"]
    prepare(folder)

    run(folder, "core", core_deck())
    transfer = read_table(os.path.join(folder, "core_transfer.txt"), ["frequency", "transfer"])
    output = read_table(os.path.join(folder, "core_noise.txt"), ["frequency", "output"])
    if not np.allclose(transfer["frequency"], output["frequency"]):
        raise ValueError("the ac and noise runs swept different frequencies")
    density = input_referred(output["output"], transfer["transfer"])
    total = integrate_band(output["frequency"], density, *BAND)

    dac = {}
    for code in CODES:
        run(folder, f"dac_{code}", dac_deck(code))
        table = read_table(os.path.join(folder, f"dac_noise_{code}.txt"), ["frequency", "output"])
        dac[code] = integrate_band(table["frequency"], table["output"], *BAND)

    print(f"in_noise_na = {total * 1e9:.4f}")
    for code, value in dac.items():
        print(f"dac_noise_code{code}_na = {value * 1e9:.4f}")
    for code in (1, 3):
        print(f"in_noise_code{code}_na = {with_code(total, dac[0], dac[code]) * 1e9:.4f}")


if __name__ == "__main__":
    main()
