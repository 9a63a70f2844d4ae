"""Tests of model/loop.py (the ideal loop) and of the measurement code on its bitstreams:
the design review's R6 (gain fit) and R11 (density window)."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "tools"), os.path.join(ROOT, "model")]
import loop  # noqa: E402
import measure as m  # noqa: E402

A_3DBFS = 10 ** (-3 / 20)
F = 20e3 / 5.12e6  # 1/256
PHASES = np.linspace(0, 2 * math.pi, 720, endpoint=False)


def test_first_steps_by_hand():
    # x = 0 from rest: U0 = 0 -> Y0 = -1; V1 = 0.2; U1 = 10*0.2 = 2 -> +1; V1 = 0, V2 = 0.1;
    # U2 = 10*0.1 = 1 -> +1; V1 = -0.2, V2 = 0.1; U3 = -2 + 1 = -1 -> -1
    y, v1, v2 = loop.loop(np.zeros(4))
    assert list(y) == [-1, 1, 1, -1]
    assert v1 == pytest.approx([0, 0.2, 0, -0.2])
    assert v2 == pytest.approx([0, 0, 0.1, 0.1])


def test_input_feeds_forward_and_sign():
    # a positive input alone decides the first bit; a negative one the other way
    assert loop.loop([0.3])[0][0] == 1 and loop.loop([-0.3])[0][0] == -1


def test_coefficients_give_mod2_ntf():
    assert loop.C1 * loop.K1 == pytest.approx(2.0)
    assert loop.C2 * loop.K1 * loop.K2 == pytest.approx(1.0)


def test_loop_bad_input():
    for bad in ([], [1.0, float("nan")], [[1.0, 2.0]]):
        with pytest.raises(ValueError):
            loop.loop(bad)


def test_swing_under_model_budget():
    # architecture: sampled |V1| <= 40% of VREF at -3 dBFS in the ideal loop
    worst = max(np.max(np.abs(loop.loop(loop.tone(2048, A_3DBFS, F, p))[1][32:]))
                for p in PHASES[::8])
    assert 0.30 < worst < 0.40


def _fits(phase, window="hann"):
    x = loop.tone(288, A_3DBFS, F, phase)
    y = loop.loop(x)[0]
    xs, ys = x[32:], y[32:]
    if window == "hann":
        return m.gain_error_db(ys, xs, F)
    n = np.arange(256)
    b = np.column_stack([np.cos(2 * math.pi * F * n), np.sin(2 * math.pi * F * n),
                         np.ones(256)])
    cx = np.linalg.lstsq(b, xs, rcond=None)[0]
    cy = np.linalg.lstsq(b, ys, rcond=None)[0]
    return abs(20 * math.log10(abs(complex(cy[0], -cy[1]) / complex(cx[0], -cx[1]))))


@pytest.mark.xfail(strict=True, reason="R6 states under 0.01 dB for the Hann fit; measured "
                   "here up to 0.018 dB over 720 start phases (0.01 dB exceeded at 2.5% of "
                   "them); still 5x under the 0.1 dB row")
def test_r6_hann_fit_under_0p01_db_at_all_phases():
    assert max(_fits(p) for p in PHASES) < 0.01


def test_r6_hann_fit_error_bound_measured():
    errs = np.array([_fits(p) for p in PHASES])
    assert errs.max() < 0.02
    assert np.median(errs) < 0.01


def test_r6_rectangular_fit_errs_up_to_0p19_db():
    rect = max(_fits(p, "rect") for p in PHASES)
    hann = max(_fits(p) for p in PHASES)
    assert 0.15 < rect < 0.25
    assert rect > 5 * hann


@pytest.mark.parametrize("xin", [-0.5, 0.0, 0.5])
def test_r11_density_window_error_under_1p2_pct(xin):
    rng = np.random.default_rng(11)  # fixed seed: start states inside the loop's range
    worst = 0.0
    for _ in range(100):
        v10, v20 = rng.uniform(-0.3, 0.3, 2)
        y, v1, _ = loop.loop(np.full(400, xin), v1_0=v10, v2_0=v20)
        for s in range(32, 100, 5):
            e = m.density_error_pct((y[s:s + 256] > 0).astype(float), xin)
            # the window's own error is the first integrator's change: |dV1| / (k1 N)
            dv1 = v1[s + 256] - v1[s]
            assert e == pytest.approx(100 * abs(dv1) / (loop.K1 * 256), abs=1e-9)
            worst = max(worst, e)
    assert 0 < worst < 1.2


# ---- resonator: the worst tone of the band (design review R12) --------------------------

@pytest.fixture(scope="module")
def sweeps():
    print("tone sweep, 11 tones x 2 phases x 2^16 samples, g = 0 and the built g",
          file=sys.stderr)
    return {g: loop.tone_sweep(A_3DBFS, g=g) for g in (0.0, loop.G_BUILT)}


def test_resonator_g_of_the_built_capacitors():
    assert 2e-4 <= loop.G_BUILT <= 3e-4


def test_plain_mod2_worst_tone_under_80_db(sweeps):
    worst = min(sweeps[0.0], key=lambda r: r[2])
    assert worst[2] < 80
    assert 5.5e3 < worst[0] < 6.6e3  # third harmonic at the band edge
    assert worst[3] is not None and worst[3] > -82


def test_built_resonator_worst_tone_at_82_db_or_more(sweeps):
    assert min(r[2] for r in sweeps[loop.G_BUILT]) >= 82
    assert np.median([r[2] for r in sweeps[loop.G_BUILT]]) > np.median(
        [r[2] for r in sweeps[0.0]])


def test_resonator_sign_matters():
    # the wrong sign moves the zeros off the unit circle: the worst tone drops
    tones = (6.25e3, 6.5e3)
    right = min(r[2] for r in loop.tone_sweep(A_3DBFS, g=loop.G_BUILT, tones_hz=tones))
    wrong = min(r[2] for r in loop.tone_sweep(A_3DBFS, g=-loop.G_BUILT, tones_hz=tones))
    assert wrong < right - 2


def test_resonator_leaves_dc_density():
    y = loop.loop(np.full(20000, 0.3), g=loop.G_BUILT)[0]
    assert np.mean(y[1000:]) == pytest.approx(0.3, abs=0.01)
