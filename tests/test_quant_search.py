"""Tests of the comparator's offset search and of the model's offset from its samples"""
import os
import subprocess
import sys

import numpy as np
import pytest

import records

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches"), os.path.join(ROOT, "tools"),
                os.path.join(ROOT, "model")]
import deck  # noqa: E402
import measure as m  # noqa: E402
import model_run  # noqa: E402
import params  # noqa: E402
import quant_search_post as qs  # noqa: E402

T = 1 / 5.12e6
POST = os.path.join(ROOT, "benches", "quant_search_post.py")
RANGE, RATIO, STEPS, SPAN, LEGS = 1.6, 0.6, 14, 0.012, 12.25
FALL = 93.5e-9
CYCLES = 36


def record(offset, hysteresis, invert=False):
    """A record of the search deck around a comparator that gives Y = 1 above
    offset + hysteresis / 2 after a 0 and above offset - hysteresis / 2 after a 1."""
    t = np.arange(0, (CYCLES + 0.25) * T, 1e-9)
    falls = np.arange(CYCLES) * T + FALL
    start = (STEPS + 1) * T
    ramp = lambda tt: np.interp(tt, [start, start + LEGS * T, start + 2 * LEGS * T],  # noqa: E731
                                [-SPAN, SPAN, -SPAN])

    # Decide each cycle and move the held X after each search decision
    held, y, bits = [0.0], 0, []
    for k, tf in enumerate(falls):
        x = held[-1] + (ramp(tf) if k > STEPS else 0.0)
        y = int(x > offset - hysteresis / 2) if y else int(x > offset + hysteresis / 2)
        bits.append(y)
        if 1 <= k <= STEPS:
            held.append(held[-1] + RANGE * RATIO ** k * (-1 if y else 1))

    # Draw the waveforms: X steps 150 ns into a cycle, Y 3 ns after each fall
    held_t = np.zeros_like(t)
    for k in range(1, STEPS + 1):
        held_t[t >= k * T + 150e-9] = held[k]
    x_t = held_t + np.where(t >= start - 20e-9, ramp(t), 0.0)
    ph = np.mod(t, T)
    p1d = np.where((ph > 2e-9) & (ph < FALL) | (t < FALL), 1.8, 0.0)
    idx = np.clip(np.searchsorted(falls + 3e-9, t) - 1, 0, None)
    yout = np.where(t < falls[0] + 3e-9, 0.0, 1.8 * (np.array(bits)[idx] ^ int(invert)))
    return {"time": t, "vdd": 1.8 + 0 * t, "p1d": p1d, "yout": yout,
            "inp": 0.9 + x_t / 2, "inn": 0.9 - x_t / 2}


@pytest.mark.parametrize("offset,hysteresis", [(0.1234, 0.004), (-0.3456, -0.002),
                                               (0.0007, 0.0), (-1.2101, 0.006),
                                               (0.5522, 0.008)])
def test_search_finds_a_known_offset(offset, hysteresis):
    off, hyst, step, s = qs.search_figures(record(offset, hysteresis))
    assert step == pytest.approx(qs.STEP_V, rel=0.01)
    assert s["x"].size == CYCLES - qs.SEARCH
    assert off == pytest.approx(offset, abs=step / 2)
    assert hyst == pytest.approx(hysteresis, abs=step)


def test_search_out_of_range_or_inverted_fails():
    # Place the offset beyond the search's reach, RATIO / (1 - RATIO) RANGE = 2.4 V
    with pytest.raises(m.MeasureError):
        qs.search_figures(record(2.6, 0.0))
    with pytest.raises(m.MeasureError):
        qs.search_figures(record(0.2, 0.002, invert=True))


def test_post_on_files(tmp_path):
    good = tmp_path / "quant_search.dat"
    records.write(good, record(-0.2468, 0.003), qs.COLUMNS)
    r = subprocess.run([sys.executable, POST, str(good)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    got = deck.figures(r.stdout)
    assert got["offset_mv"] == pytest.approx(-246.8, abs=1.0)
    assert got["hysteresis_mv"] == pytest.approx(3.0, abs=2.0)

    lines = good.read_text().splitlines(keepends=True)
    short = tmp_path / "short.dat"
    short.write_text("".join(lines[:5000]))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("".join(lines[:3000] + ["3e-6 0.5\n"] + lines[3001:]))
    for bad in (short, garbled, tmp_path / "missing.dat"):
        r = subprocess.run([sys.executable, POST, str(bad)], capture_output=True, text=True)
        assert r.returncode == 1, bad


# Deviations with a sum of squares of 36 over ten samples: sigma (n - 1) of exactly 2 units
DEVIATIONS = np.array([4, -4, 1, -1, 1, -1, 0, 0, 0, 0])


@pytest.mark.parametrize("mean", [-50.0, 50.0])
def test_offset_is_mean_plus_three_sigma_with_its_sign(mean):
    samples = mean + 10 * DEVIATIONS
    for order in (samples, samples[::-1], np.sort(samples)):
        got_mean, sigma = params.offset_spread(list(order))
        assert (got_mean, sigma) == pytest.approx((mean, 20.0))
        fig = {"comparator_mean_mv": got_mean, "comparator_sigma_mv": sigma}
        assert params.comparator_offset(fig) == pytest.approx(np.sign(mean) * 0.110)


def test_offset_from_figures_in_the_model():
    fig = {"ota1_gain_db": 66.0, "ota2_gain_db": 60.0, "tau03_ns": 15.0,
           "residue03_ppm": 4000, "residue10_ppm": 3800, "residue17_ppm": 3700,
           "vn_flicker_v2": 4e-11, "vn_thermal_v2": 2e-12, "hysteresis_mv": 2.0,
           "comparator_mean_mv": -20.0, "comparator_sigma_mv": 130.0,
           "clip1_v": 0.99, "clip2_v": 1.03}
    caps = {"k1": 0.2, "k2": 0.5, "c1": 10.0, "c2": 10.0, "g": 2.6e-4, "cs1_f": 1e-12,
            "cs2_f": 0.25e-12, "csum_f": 0.84e-12, "cx_f": 40e-15}
    e = params.errors(fig, caps, 27.0, with_cubic=False)
    assert e.offset == pytest.approx(-0.410)
    assert e.hysteresis == pytest.approx(0.002)
    del fig["comparator_sigma_mv"]
    with pytest.raises(params.ParamError, match="comparator_sigma_mv"):
        params.errors(fig, caps, 27.0, with_cubic=False)


@pytest.mark.parametrize("bad", [[1.0] * 10, list(range(9)), [1.0] * 9 + [float("nan")],
                                 [[1.0, 2.0]] * 10, []])
def test_offset_spread_refuses(bad):
    with pytest.raises(params.ParamError):
        params.offset_spread(bad)


@pytest.mark.parametrize("mean, sigma", [(float("nan"), 1.0), (1.0, 0.0), (1.0, float("inf")),
                                         (1.0, -2.0)])
def test_comparator_offset_refuses(mean, sigma):
    with pytest.raises(params.ParamError):
        params.comparator_offset({"comparator_mean_mv": mean, "comparator_sigma_mv": sigma})


NOMINAL = """* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include models.spice
.option seed=1 method=gear
.temp 27
.param vdd=1.8
"""


def test_mismatch_header(tmp_path):
    nominal = tmp_path / "header.spice"
    nominal.write_text(NOMINAL)
    out = model_run.mismatch_header(str(nominal), 7, str(tmp_path / "sample.spice"))
    want = (NOMINAL.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
            .replace("seed=1 method", "seed=7 method"))
    assert open(out).read() == want
    for bad in (NOMINAL.replace(".param MC_MM_SWITCH=0\n", ""),
                NOMINAL.replace("seed=1 ", ""),
                NOMINAL + ".param MC_MM_SWITCH=0\n"):
        nominal.write_text(bad)
        with pytest.raises(deck.DeckError):
            model_run.mismatch_header(str(nominal), 2, str(tmp_path / "sample.spice"))
