import math

import numpy as np
import pytest

from loopcalc import Loop, continuous_f0_q, expm, fit_f0_q, fit_shared_f0, simulate, stf


def test_expm_of_diagonal_and_jordan_blocks():
    assert expm(np.diag([-2.0, 0.5])) == pytest.approx(np.diag([math.exp(-2.0), math.exp(0.5)]))
    jordan = np.array([[0.0, 3.0], [0.0, 0.0]])
    assert expm(jordan) == pytest.approx(np.array([[1.0, 3.0], [0.0, 1.0]]))


def test_continuous_f0_of_the_plan():
    f0, q = continuous_f0_q(Loop(c1=42e-12, c2=10e-12))
    assert f0 == pytest.approx(1.389e6, rel=0.005)
    rs_parallel = 1e3 * 20e3 / 21e3
    assert q == pytest.approx(math.sqrt(320e-6 * 5e3 * 84e-12 / 10e-12) * rs_parallel / (rs_parallel + 5e3), rel=1e-9)


@pytest.mark.parametrize("current, mean_code", [(40e-6, 1.5), (-40e-6, -1.5), (20e-6, 0.75)])
def test_dc_input_balances_at_its_code(current, mean_code):
    codes, _, _ = simulate(Loop(), current, 0.0, 4096, start_phase=math.pi / 2)
    assert np.mean(codes[512:]) == pytest.approx(mean_code, abs=0.02)


def test_idle_loop_stays_at_zero():
    codes, _, _ = simulate(Loop(), 0.0, 0.0, 2048)
    assert np.all(codes == 0)


def test_passband_is_flat_and_blocker_attenuated():
    response = stf(Loop(), [100e3, 3e6], amplitude=0.05)
    assert abs(response[0]) == pytest.approx(1.0, abs=0.01)
    assert 20 * math.log10(abs(response[1])) < -10


def test_fit_recovers_a_known_biquad_with_delay():
    freqs = np.linspace(100e3, 3e6, 12)
    f0, q, tau = 1.4e6, 0.7, 25e-9
    s = 2j * math.pi * freqs
    w0 = 2 * math.pi * f0
    response = np.exp(-s * tau) / (1 + s / (w0 * q) + (s / w0) ** 2)
    fitted = fit_f0_q(freqs, response)
    assert fitted[0] == pytest.approx(f0, rel=0.002)
    assert fitted[1] == pytest.approx(q, rel=0.005)
    assert fitted[2] == pytest.approx(tau, abs=0.5e-9)


def test_fit_of_too_few_points_fails():
    with pytest.raises(ValueError):
        fit_f0_q([1e5, 1e6], [1.0, 0.5])


def test_rppd_spread_moves_resistors_and_step():
    loop = Loop().corner(res=1.1, cap=0.9)
    assert loop.r1 == pytest.approx(5.5e3)
    assert loop.step == pytest.approx(0.132)
    assert loop.c2 == pytest.approx(9.9e-12)
    assert loop.rs == pytest.approx(1e3)


def biquad(freq, gain, f0, q, tau):
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * f0
    return gain * np.exp(-s * tau) / (1 + s / (w0 * q) + (s / w0) ** 2)


def test_shared_fit_recovers_f0_and_one_q_a_source():
    q_of = {500.0: 0.33, 1e3: 0.64, 2e3: 1.1}
    points = [(rs, freq, biquad(freq, 0.96, 1.53e6, q, 40e-9)) for rs, q in q_of.items() for freq in (1.4e6, 3e6)]
    gain, f0, tau, q = fit_shared_f0(points)
    assert gain == pytest.approx(0.96, rel=1e-3)
    assert f0 == pytest.approx(1.53e6, rel=2e-3)
    assert tau == pytest.approx(40e-9, abs=0.2e-9)
    for rs in q_of:
        assert q[rs] == pytest.approx(q_of[rs], rel=5e-3)


def test_shared_fit_keeps_each_q_with_its_source():
    points = [(rs, freq, biquad(freq, 1.0, 1.4e6, q, 30e-9)) for rs, q in ((2e3, 1.2), (500.0, 0.3)) for freq in (1.4e6, 3e6)]
    _, _, _, q = fit_shared_f0(points[2:] + points[:2])
    assert q[500.0] == pytest.approx(0.3, rel=5e-3)
    assert q[2e3] == pytest.approx(1.2, rel=5e-3)


def test_shared_fit_needs_two_frequencies_a_source():
    with pytest.raises(ValueError):
        fit_shared_f0([(1e3, 1.4e6, 0.6j), (500.0, 1.4e6, 0.3j), (2e3, 3e6, 0.1)])
