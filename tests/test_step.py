"""Tests of benches/ota1_step_post.py: the exponential fit and the slewing time on known
waveforms, a synthetic record of the bench with a known time constant, and bad input."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

import records

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure as m  # noqa: E402
import ota1_step_post as sp  # noqa: E402

T = 1 / 5.12e6
CYCLES = 49
DT = 0.25e-9
DAC_ON, P2_OFF = 97.75e-9, 186e-9     # DAC edge and P2 fall (VDD/2 crossings) in a cycle


def bench_inputs():
    """X and Y of each cycle as the deck runs them (X = a Y, no DAC before cycle 8)."""
    pattern = (-1, 1, 1, -1)
    a = np.zeros(CYCLES)
    a[24:32] = 0.7
    a[40:] = -0.7
    a[40] = -0.75
    y = np.array([pattern[n % 4] for n in range(CYCLES)], dtype=float)
    x = a * y
    y[:8] = 0.0
    return x, y


def pulse(t, on, off):
    """0..1 trapezoid with 0.5 ns edges, its crossings of 1/2 at on and off in every cycle."""
    ph = np.mod(t, T)
    return np.clip(np.minimum((ph - on) / 0.5e-9 + 0.5, (off - ph) / 0.5e-9 + 0.5), 0, 1)


def record(tau=13.0e-9, slew=3e-9, invert=False):
    """A bench record: V1 settles exponentially with tau from each DAC edge until P2 falls
    and then holds; OTA1's input reads 0.3 V for `slew` after the edges of the 1.7 V steps."""
    t = np.arange(0, CYCLES * T + 110e-9, DT)
    n = np.minimum((t // T).astype(int), CYCLES - 1)
    ph = t - n * T
    x, y = bench_inputs()
    v1 = np.zeros(CYCLES + 1)
    for k in range(CYCLES):
        v1[k + 1] = v1[k] + 0.2 * (x[k] - y[k]) * (1 - math.exp(-(P2_OFF - DAC_ON) / tau))
    u = 0.2 * (x[n] - y[n])
    tin = np.clip(ph - DAC_ON, 0, P2_OFF - DAC_ON)
    wave = v1[n] + u * (1 - np.exp(-tin / tau)) * (ph > DAC_ON)
    if invert:
        wave = -wave
    vid = np.where((np.abs(x[n] - y[n]) > 1.5) & (ph > DAC_ON) & (ph < DAC_ON + slew), 0.3, 0.0)
    # X for cycle n is set 140 ns into cycle n - 1
    xin = np.where(ph > 140e-9, x[np.minimum(n + 1, CYCLES - 1)], x[n])
    vdd = 1.8
    cols = {
        "time": t, "v1p": 0.8 + wave / 2, "v1n": 0.8 - wave / 2, "v2p": 0.8 + 0 * t,
        "v2n": 0.8 + 0 * t, "xint1.gp": 0.55 - vid / 2, "xint1.gn": 0.55 + vid / 2,
        "p1": vdd * np.maximum(pulse(t, 2e-9, 90.5e-9), (t < 90.5e-9).astype(float)),
        "p1d": vdd * np.maximum(pulse(t, 5e-9, 93.5e-9), (t < 93.5e-9).astype(float)),
        "p2": vdd * pulse(t, 97.6e-9, P2_OFF),
        "dp": vdd * pulse(t, DAC_ON, 189e-9) * (y[n] > 0),
        "dn": vdd * pulse(t, DAC_ON, 189e-9) * (y[n] < 0),
        "inp": 0.9 + xin / 2, "inn": 0.9 - xin / 2, "vrefp": 1.4 + 0 * t,
        "vrefn": 0.4 + 0 * t, "vdd": vdd + 0 * t}
    return cols, v1


@pytest.mark.parametrize("tau,a", [(13e-9, -0.3), (30e-9, 0.05)])
def test_exp_fit_known(tau, a):
    t = np.arange(0, 60e-9, 0.1e-9)
    tau_f, vf, af, rms = sp.exp_fit(t, 0.2 + a * np.exp(-t / tau))
    assert tau_f == pytest.approx(tau, rel=1e-3)
    assert vf == pytest.approx(0.2, abs=1e-7)
    assert af == pytest.approx(a, rel=1e-3)
    assert rms < 1e-7


def test_exp_fit_bad_input():
    with pytest.raises(m.MeasureError):
        sp.exp_fit(np.arange(4) * 1e-9, np.zeros(4))
    with pytest.raises(m.MeasureError):
        sp.exp_fit(np.arange(50) * 1e-9, [float("nan")] * 50)
    with pytest.raises(m.MeasureError):
        sp.exp_fit(np.arange(50) * 1e-9, np.zeros(49))


def test_time_above_counts_both_signs():
    t = np.arange(0, 100e-9, 0.1e-9)
    v = np.where((t > 10e-9) & (t < 14e-9), 0.3, 0.0) - np.where(t > 50e-9, 0.25, 0.0)
    assert sp.time_above(t, v, 0.2, 0, 60e-9) == pytest.approx(14e-9, abs=0.2e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    a = {"slew_ns": 1.0, "tau_ns": 14.0, "residue_ppm": 100.0, "ntau": 9.2, "error_ppm": -500.0}
    b = {"slew_ns": 3.0, "tau_ns": 13.0, "residue_ppm": 300.0, "ntau": 8.1, "error_ppm": 200.0}
    w = sp.worst([a, b][::order])
    assert w == {"slew_ns": 3.0, "tau_ns": 14.0, "residue_ppm": 300.0, "ntau": 8.1,
                 "error_ppm": 500.0}


@pytest.mark.parametrize("tau", [13e-9, 26e-9])
def test_record_known_answer(tau):
    cols, v1 = record(tau=tau)
    out, table = sp.figures(cols)
    ntau = (P2_OFF - sp.END_BEFORE_S - DAC_ON) / tau
    lost = 1e6 * math.exp(-(P2_OFF - DAC_ON) / tau)
    for tag in ("03", "10", "17"):
        assert out[f"tau{tag}_ns"] == pytest.approx(1e9 * tau, rel=2e-3)
        assert out[f"ntau{tag}"] == pytest.approx(ntau, abs=0.02)
        assert out[f"residue{tag}_ppm"] == pytest.approx(1e6 * math.exp(-ntau), rel=0.03)
        assert out[f"error{tag}_ppm"] == pytest.approx(lost, rel=0.02)
    assert out["slew03_ns"] == 0 and out["slew10_ns"] == 0
    assert out["slew17_ns"] == pytest.approx(3.0, abs=0.3)
    assert out["v1_max_v"] == pytest.approx(0.8 + v1[45] / 2, abs=1e-4)
    assert out["v1_min_v"] == pytest.approx(0.8 - v1[45] / 2, abs=1e-4)
    assert v1[45] > 0.33
    steps = {n: s["step"] for n, s in table}
    assert steps[44] > 0 > steps[45]


def test_inverted_v1_fails():
    with pytest.raises(m.MeasureError):
        sp.figures(record(invert=True)[0])


def test_main_on_files(tmp_path):
    good = tmp_path / "ota1_step.dat"
    records.write(good, record()[0], sp.COLUMNS)
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "ota1_step_post.py"),
                        str(good)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "v1_max_v = " in r.stdout and "tau17_ns = " in r.stdout

    short = tmp_path / "short.dat"
    short.write_text("".join(good.read_text().splitlines(keepends=True)[:20000]))
    garbled = tmp_path / "garbled.dat"
    lines = good.read_text().splitlines(keepends=True)
    lines[500] = "0.1 nan x\n"
    garbled.write_text("".join(lines))
    for bad in (short, garbled, tmp_path / "missing.dat"):
        r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "ota1_step_post.py"),
                            str(bad)], capture_output=True, text=True)
        assert r.returncode == 1, bad
