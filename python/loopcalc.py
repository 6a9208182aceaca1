"""Sampled loop of the filtering converter, per side of the differential circuit.

The loop is solved exactly between clock events: the input tone is carried as
two extra states (a rotating phasor), and the DAC currents are constant between
their updates, so each clock costs two matrix products.
"""

from dataclasses import dataclass, replace
import math

import numpy as np

CLOCK_HZ = 32e6
PERIOD = 1.0 / CLOCK_HZ
THRESHOLDS_STEPS = np.array([-2.5, -1.5, -0.5, 0.5, 1.5, 2.5])


@dataclass(frozen=True)
class Loop:
    rs: float = 1e3            # bench source, per side
    cs: float = 400e-15
    rcm: float = 20e3          # per side to vcm
    r1: float = 5e3            # per side, rppd
    c1: float = 48e-12         # differential, cap_cmim
    c2: float = 11.5e-12       # per side
    rin2: float = 25e3         # per side
    c3: float = 2.5e-12        # per side
    i_fs: float = 80e-6        # main DAC, differential input current at code 3
    i2_fs: float = 10e-6       # DAC2 per side at code 3
    step: float = 0.12         # flash step, differential
    flash_tau: float = 6.7e-9  # comparator input filter, 33 kOhm and 73 fF plus the gate and its dummy
    delay: float = PERIOD / 2 + 1e-9   # DAC update after the sampling edge

    @property
    def gm(self):
        """Main DAC over the inner modulator, per side (I_FS / v1_FS)."""
        return self.i_fs / (self.rin2 * self.i2_fs)

    @property
    def rs_parallel(self):
        return self.rs * self.rcm / (self.rs + self.rcm)

    def corner(self, res=1.0, cap=1.0):
        """Spread of rppd and MIM; the flash step is a current times rppd."""
        return replace(self, rcm=self.rcm * res, r1=self.r1 * res, rin2=self.rin2 * res,
                       step=self.step * res, c1=self.c1 * cap, c2=self.c2 * cap,
                       c3=self.c3 * cap)


def continuous_f0_q(loop):
    """f0 and Q of the continuous-time loop without delay."""
    c1_side = 2 * loop.c1
    w0 = math.sqrt(loop.gm / (loop.r1 * c1_side * loop.c2))
    rsp = loop.rs_parallel
    q = math.sqrt(loop.gm * loop.r1 * c1_side / loop.c2) * rsp / (rsp + loop.r1)
    return w0 / (2 * math.pi), q


def expm(matrix):
    """Matrix exponential by scaling and squaring a Taylor series."""
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2.0 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def _step_matrices(loop, freq, duration):
    """Exact update over `duration` of z = [x, v1, v2, cos, sin, q] with code held.

    q is v2 behind the comparators' input filter, which the flash samples.
    """
    c_x = 2 * loop.c1 + loop.cs
    g_x = 1 / loop.rs + 1 / loop.rcm + 1 / loop.r1
    w = 2 * math.pi * freq
    a = np.zeros((7, 7))
    a[0, 0] = -g_x / c_x
    a[0, 4] = 1 / c_x                      # input current, unit amplitude sine
    a[1, 0] = -1 / (loop.r1 * loop.c2)
    a[2, 1] = -1 / (loop.rin2 * loop.c3)
    a[3, 4] = -w
    a[4, 3] = w
    a[5, 2] = 1 / loop.flash_tau
    a[5, 5] = -1 / loop.flash_tau
    # code input: main DAC sinks code/3 * i_fs from x, DAC2 sources code/3 * i2_fs
    a[0, 6] = -loop.i_fs / 3 / c_x
    a[2, 6] = -loop.i2_fs / 3 / loop.c3
    full = expm(a * duration)
    return full[:6, :6], full[:6, 6]


def quantize(v2_diff, step):
    return int(np.sum(v2_diff > THRESHOLDS_STEPS * step)) - 3


def linear_quantizer(v2_diff, step):
    """The flash without its rounding, for the designed small-signal response."""
    return float(np.clip(v2_diff / step, -3.5, 3.5))


def simulate(loop, amplitude, freq, clocks, quantizer=quantize, start_phase=0.0):
    """Codes of the loop for an input current amplitude*sin(2 pi freq t + start_phase), differential.

    At zero frequency a start phase of pi/2 gives a DC input.
    """
    before_phi, before_gamma = _step_matrices(loop, freq, loop.delay)
    after_phi, after_gamma = _step_matrices(loop, freq, PERIOD - loop.delay)
    state = np.array([0.0, 0.0, 0.0, amplitude * math.cos(start_phase), amplitude * math.sin(start_phase), 0.0])
    code = 0
    codes = np.empty(clocks)
    peak_v1 = peak_v2 = 0.0
    for k in range(clocks):
        new_code = quantizer(2 * state[5], loop.step)
        state = before_phi @ state + before_gamma * code
        code = new_code
        state = after_phi @ state + after_gamma * code
        codes[k] = code
        peak_v1 = max(peak_v1, abs(2 * state[1]))
        peak_v2 = max(peak_v2, abs(2 * state[2]))
    return codes, peak_v1, peak_v2


def tone_gain(codes, freq, skip):
    """Complex fundamental of code/3 over whole periods after `skip` clocks."""
    samples = codes[skip:] / 3.0
    n = len(samples)
    t = (np.arange(n) + skip) * PERIOD
    basis = np.exp(-2j * math.pi * freq * t)
    return 2 * np.sum(samples * basis) / n


def stf(loop, freqs, amplitude=0.5, clocks=4096, skip=512, quantizer=linear_quantizer):
    """Signal transfer from input current to code/3, normalised to the full scale."""
    result = []
    for freq in freqs:
        cycles = max(1, round(freq * (clocks - skip) * PERIOD))
        coherent = cycles / ((clocks - skip) * PERIOD)
        codes, _, _ = simulate(loop, amplitude * loop.i_fs, coherent, clocks, quantizer)
        # the tone is sin(), so its fundamental is -j times the cosine phasor
        result.append(tone_gain(codes, coherent, skip) / (-1j * amplitude))
    return np.array(result)


def fit_f0_q(freqs, response, max_delay=2 * PERIOD, delay=None):
    """f0, Q and delay of exp(-s tau) / (1 + s/(w0 Q) + s^2/w0^2) through a complex response.

    For a trial delay the biquad is linear in 1/w0^2 and 1/(w0 Q); the delay that
    leaves the least residual is kept, unless one is given. A low-Q response fits
    almost as well with more delay and a higher f0, so responses that are to be
    compared share the delay fitted at the nominal source.
    """
    freqs = np.asarray(freqs, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(freqs) < 3 or np.any(response == 0):
        raise ValueError("need three or more non-zero points")
    w = 2 * math.pi * freqs
    best = None
    for tau in np.linspace(0, max_delay, 401) if delay is None else [delay]:
        inverse = 1 / (response * np.exp(1j * w * tau))
        design = np.concatenate([-w ** 2, np.zeros_like(w)]), np.concatenate([np.zeros_like(w), w])
        design = np.column_stack(design)
        rhs = np.concatenate([inverse.real - 1, inverse.imag])
        (inv_w02, inv_w0q), *_ = np.linalg.lstsq(design, rhs, rcond=None)
        residual = np.sum((design @ [inv_w02, inv_w0q] - rhs) ** 2)
        if inv_w02 > 0 and inv_w0q > 0 and (best is None or residual < best[0]):
            best = (residual, inv_w02, inv_w0q, tau)
    if best is None:
        raise ValueError("response does not fit a second-order low-pass")
    _, inv_w02, inv_w0q, tau = best
    w0 = 1 / math.sqrt(inv_w02)
    return w0 / (2 * math.pi), 1 / (w0 * inv_w0q), tau


def fit_shared_f0(points, max_delay=4 * PERIOD):
    """Passband gain, f0, delay and one Q per source through points (rs, freq, response).

    The gain, f0 and delay are the loop's own and shared by every source, while Q
    moves with the source. For a trial delay, 1/(H e^(jw tau)) = (1 - w^2/w0^2
    + jw/(w0 Q)) / gain is linear in 1/gain, 1/(gain w0^2) and one 1/(gain w0 Q)
    a source, so two frequencies a source are enough.
    """
    sources = sorted({rs for rs, _, _ in points})
    counts = [len({freq for rs, freq, _ in points if rs == source}) for source in sources]
    if min(counts) < 2 or any(response == 0 for _, _, response in points):
        raise ValueError("need non-zero responses at two or more frequencies a source")
    w = np.array([2 * math.pi * freq for _, freq, _ in points])
    # columns scaled to 1 MHz, or lstsq drops the gain column as rank-deficient
    scale = 2 * math.pi * 1e6
    response = np.array([complex(value) for _, _, value in points])
    column = np.array([sources.index(rs) for rs, _, _ in points])
    rows = len(points)
    design = np.zeros((2 * rows, 2 + len(sources)))
    design[:rows, 0] = 1
    design[:rows, 1] = -(w / scale) ** 2
    design[rows + np.arange(rows), 2 + column] = w / scale
    best = None
    for tau in np.linspace(0, max_delay, 801):
        inverse = 1 / (response * np.exp(1j * w * tau))
        rhs = np.concatenate([inverse.real, inverse.imag])
        solution, *_ = np.linalg.lstsq(design, rhs, rcond=None)
        residual = np.sum((design @ solution - rhs) ** 2)
        if np.all(solution > 0) and (best is None or residual < best[0]):
            best = (residual, solution, tau)
    if best is None:
        raise ValueError("responses do not fit a second-order low-pass")
    _, (inv_gain, inv_w02, *inv_w0q), tau = best
    w0 = scale * math.sqrt(inv_gain / inv_w02)
    q = {rs: inv_gain * scale / (w0 * value) for rs, value in zip(sources, inv_w0q)}
    return 1 / inv_gain, w0 / (2 * math.pi), tau, q


def report(loop=Loop(), sources=(500.0, 1e3, 2e3, 10e3)):
    """f0, Q and the 3 MHz attenuation over rppd and MIM spread and source resistance."""
    freqs = np.array([100e3, 300e3, 600e3, 800e3, 1e6, 1.2e6, 1.4e6, 1.7e6, 2e6, 2.5e6, 3e6])
    rows = []
    for name, res, cap in (("typical", 1.0, 1.0), ("rppd and MIM high", 1.1, 1.1), ("rppd and MIM low", 0.9, 0.9)):
        spread = loop.corner(res, cap)
        _, _, delay = fit_f0_q(freqs, stf(spread, freqs, amplitude=0.05))
        for rs in sources:
            response = stf(replace(spread, rs=rs), freqs, amplitude=0.05)
            f0, q, _ = fit_f0_q(freqs, response, delay=delay)
            rows.append((name, rs, f0, q, 20 * math.log10(abs(response[0])), 20 * math.log10(abs(response[-1]))))
    return rows


if __name__ == "__main__":
    continuous = continuous_f0_q(Loop())
    print(f"continuous time, no delay: f0 {continuous[0] / 1e6:.3f} MHz, Q {continuous[1]:.3f}")
    print("sampled loop, linear quantizer, delay fitted at the nominal source")
    print("spread | Rs (Ohm) | f0 (MHz) | Q | 100 kHz (dB) | 3 MHz (dB)")
    for name, rs, f0, q, passband, blocker in report():
        print(f"{name} | {rs:.0f} | {f0 / 1e6:.3f} | {q:.3f} | {passband:+.3f} | {blocker:.2f}")
