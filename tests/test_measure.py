"""Tests of tools/measure.py: each function on a signal with a known answer, both signs,
unequal values in both orders where a worst is picked, and input that must fail."""
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure as m  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
W = 2 * math.pi / 256
N = np.arange(256)


def cosine(amp, phase, f=1 / 256, n=N, dc=0.0):
    return amp * np.cos(2 * math.pi * f * n + phase) + dc


BAD_VECTORS = [None, [], "1 2 3", ["a", "b"], [1.0, float("nan"), 2.0], [[1, 2], [3, 4]]]


# ---- hann_sine_fit ---------------------------------------------------------------------

@pytest.mark.parametrize("amp,phase", [(0.7, 0.4), (0.7, -0.4), (0.25, 2.9), (1.3, -2.0)])
def test_fit_known_phasor(amp, phase):
    p = m.hann_sine_fit(N, cosine(amp, phase, dc=0.05), 1 / 256)
    assert abs(p - amp * np.exp(1j * phase)) < 1e-9


def test_fit_sine_is_minus_90_degrees():
    # sin(w n) = cos(w n - pi/2): a swapped sign of the phase would give +90 degrees
    p = m.hann_sine_fit(N, 0.5 * np.sin(W * N), 1 / 256)
    assert abs(p - (-0.5j)) < 1e-9


def test_fit_phase_is_referred_to_n_zero():
    n = np.arange(100, 356)
    p = m.hann_sine_fit(n, cosine(0.6, 1.0, n=n), 1 / 256)
    assert abs(p - 0.6 * np.exp(1j)) < 1e-9


def test_fit_other_frequency_and_no_leakage_from_second_tone():
    x = cosine(0.3, 0.2, f=3 / 256) + cosine(0.2, 1.0, f=40 / 256)
    p = m.hann_sine_fit(N, x, 3 / 256)
    assert abs(abs(p) - 0.3) < 2e-3 and abs(np.angle(p) - 0.2) < 1e-2


@pytest.mark.parametrize("bad", BAD_VECTORS)
def test_fit_bad_x(bad):
    with pytest.raises(m.MeasureError):
        m.hann_sine_fit(N, bad, 1 / 256)


def test_fit_bad_other():
    x = cosine(1, 0)
    with pytest.raises(m.MeasureError, match="length"):
        m.hann_sine_fit(N[:-1], x, 1 / 256)
    with pytest.raises(m.MeasureError, match="increase"):
        m.hann_sine_fit(N[::-1], x, 1 / 256)
    for f in (0, 0.5, -0.1, "x", None, float("nan")):
        with pytest.raises(m.MeasureError):
            m.hann_sine_fit(N, x, f)


# ---- gain_error_db ---------------------------------------------------------------------

@pytest.mark.parametrize("g", [1.1, 0.9, 2.0, 0.5, 1.0])
def test_gain_error_known(g):
    x = cosine(0.708, 0.3)
    assert m.gain_error_db(g * x, x, 1 / 256) == pytest.approx(abs(20 * math.log10(g)),
                                                              abs=1e-9)


def test_gain_error_units_and_order_matter():
    x = cosine(0.708, 0.3)
    # y over x, not x over y: same magnitude in dB, so check with a phase-carrying case
    y = 1.1 * cosine(0.708, 0.3 + math.radians(5))
    assert m.gain_error_db(y, x, 1 / 256) == pytest.approx(20 * math.log10(1.1), abs=1e-9)


@pytest.mark.parametrize("deg", [11, -11, 90, 180])
def test_gain_error_phase_off_gives_99(deg):
    x = cosine(0.708, 0.3)
    assert m.gain_error_db(cosine(0.708, 0.3 + math.radians(deg)), x, 1 / 256) == 99


@pytest.mark.parametrize("deg", [9, -9])
def test_gain_error_phase_within_limit(deg):
    x = cosine(0.708, 0.3)
    assert m.gain_error_db(cosine(0.708, 0.3 + math.radians(deg)), x, 1 / 256) < 1e-9


def test_gain_error_inverted_and_stuck():
    x = cosine(0.708, 0.3)
    assert m.gain_error_db(-x, x, 1 / 256) == 99
    assert m.gain_error_db(np.ones(256), x, 1 / 256) == 99
    assert m.gain_error_db(-np.ones(256), x, 1 / 256) == 99


def test_gain_error_bad():
    x = cosine(0.708, 0.3)
    with pytest.raises(m.MeasureError, match="no tone"):
        m.gain_error_db(x, np.zeros(256), 1 / 256)
    with pytest.raises(m.MeasureError, match="length"):
        m.gain_error_db(x[:200], x, 1 / 256)
    for bad in BAD_VECTORS:
        with pytest.raises(m.MeasureError):
            m.gain_error_db(bad, x, 1 / 256)
        with pytest.raises(m.MeasureError):
            m.gain_error_db(x, bad, 1 / 256)


# ---- swing, rms, peaks -----------------------------------------------------------------------

def test_swing_both_signs_and_orders():
    assert m.swing_pct([0.1, -0.45, 0.3], 1.0) == pytest.approx(45.0)
    assert m.swing_pct([0.45, -0.1, 0.3], 1.0) == pytest.approx(45.0)
    assert m.swing_pct([-0.2, 0.1], 0.5) == pytest.approx(40.0)


def test_swing_bad():
    for bad in BAD_VECTORS:
        with pytest.raises(m.MeasureError):
            m.swing_pct(bad, 1.0)
    for vref in (0, -1.0, None, "1.0x", float("inf")):
        with pytest.raises(m.MeasureError):
            m.swing_pct([0.1, 0.2], vref)


def test_rms():
    assert m.rms_v(cosine(0.4, 0.7)) == pytest.approx(0.4 / math.sqrt(2), rel=1e-12)
    assert m.rms_v([-0.3, -0.3, -0.3]) == pytest.approx(0.3)
    assert m.rms_v([0.3, -0.4]) == pytest.approx(math.sqrt(0.125))
    for bad in BAD_VECTORS:
        with pytest.raises(m.MeasureError):
            m.rms_v(bad)


def test_agreement_both_signs_and_orders():
    assert m.agreement_pct(0.23, 0.20) == pytest.approx(15.0)
    assert m.agreement_pct(0.17, 0.20) == pytest.approx(15.0)
    # the reference is the divisor: swapping the two gives another figure
    assert m.agreement_pct(0.20, 0.10) == pytest.approx(100.0)
    assert m.agreement_pct(0.10, 0.20) == pytest.approx(50.0)
    assert m.agreement_pct(-0.3, -0.2) == pytest.approx(50.0)
    for model, ref in ((0.1, 0.0), (None, 0.2), (0.1, "x"), (float("nan"), 0.2), (0.1, None)):
        with pytest.raises(m.MeasureError):
            m.agreement_pct(model, ref)


def test_peak_and_low_both_orders():
    a, b = [0.9, 1.2, 0.5], [0.6, 1.25, 0.3]
    assert m.peak_v(a, b) == 1.25 and m.peak_v(b, a) == 1.25
    assert m.low_v(a, b) == 0.3 and m.low_v(b, a) == 0.3
    assert m.peak_v([-0.2, -0.1]) == -0.1 and m.low_v([-0.2, -0.1]) == -0.2
    with pytest.raises(m.MeasureError):
        m.peak_v()
    with pytest.raises(m.MeasureError):
        m.low_v()
    for bad in BAD_VECTORS:
        with pytest.raises(m.MeasureError):
            m.peak_v(a, bad)
        with pytest.raises(m.MeasureError):
            m.low_v(bad, a)


# ---- density, power, time mean -------------------------------------------------------------

def test_density_known():
    bits = [1, 1, 1, 0] * 64  # d = 3/4: 2d - 1 = 0.5
    assert m.density_error_pct(bits, 0.5) == pytest.approx(0.0)
    assert m.density_error_pct(bits, -0.5) == pytest.approx(100.0)
    assert m.density_error_pct(bits, 0.0) == pytest.approx(50.0)
    inv = [0, 0, 0, 1] * 64  # d = 1/4: -0.5
    assert m.density_error_pct(inv, -0.5) == pytest.approx(0.0)
    assert m.density_error_pct(inv, 0.5) == pytest.approx(100.0)
    assert m.density_error_pct([1] * 190 + [0] * 66, 0.5) == pytest.approx(1.5625)


def test_density_bad():
    for bad in BAD_VECTORS:
        with pytest.raises(m.MeasureError):
            m.density_error_pct(bad, 0.0)
    with pytest.raises(m.MeasureError, match="0 or 1"):
        m.density_error_pct([1, -1, 1], 0.0)  # +-1 bits given for 0/1
    for xin in (None, "abc", 1.5, -1.01, float("nan"), True):
        with pytest.raises(m.MeasureError):
            m.density_error_pct([1, 0], xin)


def test_power():
    assert m.power_mw(1.8, 0.41e-3) == pytest.approx(0.738)
    assert m.power_mw(1.62, 1e-3) == pytest.approx(1.62)
    assert m.power_mw(1.98, 2e-3) == pytest.approx(2 * m.power_mw(1.98, 1e-3))
    with pytest.raises(m.MeasureError, match="negative"):
        m.power_mw(1.8, -0.4e-3)
    for bad in ((0, 1e-3), (-1.8, 1e-3), (None, 1e-3), (1.8, "x"), (1.8, float("nan"))):
        with pytest.raises(m.MeasureError):
            m.power_mw(*bad)


def test_time_mean_non_uniform():
    # 1 for 1 s then 0 for 3 s: mean 0.25; three rows in the first second, one after
    t = [0.0, 0.2, 0.5, 1.0, 1.0 + 1e-9, 4.0]
    v = [1.0, 1.0, 1.0, 1.0, 0.0, 0.0]
    assert m.time_mean(t, v, 0.0, 4.0) == pytest.approx(0.25, rel=1e-6)
    assert m.time_mean(t, v, 0.5, 1.0) == pytest.approx(1.0)
    # a ramp: interpolation at both ends
    assert m.time_mean([0, 2], [0, 2], 0.5, 1.5) == pytest.approx(1.0)
    with pytest.raises(m.MeasureError, match="outside"):
        m.time_mean(t, v, 0.0, 5.0)
    with pytest.raises(m.MeasureError, match="empty"):
        m.time_mean(t, v, 2.0, 2.0)
    with pytest.raises(m.MeasureError):
        m.time_mean(t, v[:-1], 0.0, 1.0)


# ---- start-up ----------------------------------------------------------------------------------

def _cm(n, settle, sign=+1, tgt=0.9):
    """CM equal to target from cycle `settle` on, 0.2 V off (sign) before."""
    c = np.full(n, tgt)
    c[:settle] = tgt + sign * 0.2
    return c


def _toggling(n, start):
    b = np.zeros(n)
    b[start::2] = 1
    return b


@pytest.mark.parametrize("s1,s2", [(20, 30), (30, 20)])
@pytest.mark.parametrize("sign", [+1, -1])
def test_settle_later_ota_wins(s1, s2, sign):
    t = np.full(100, 0.9)
    assert m.settle_cycles(_cm(100, s1, sign), _cm(100, s2, -sign), t, _toggling(100, 0)) == 30


def test_settle_tolerance_edges():
    t = np.full(50, 0.9)
    c = np.full(50, 0.9)
    c[10] = 0.9 + 0.0499  # inside
    c[5] = 0.9 - 0.0501   # outside
    assert m.settle_cycles(c, t.copy(), t, _toggling(50, 0)) == 6


def test_settle_follows_moving_target():
    t = np.linspace(0.0, 0.9, 60)
    assert m.settle_cycles(t + 0.01, t - 0.01, t, _toggling(60, 0)) == 0


def test_settle_needs_a_toggle_after():
    t = np.full(100, 0.9)
    c = _cm(100, 20)
    b = np.zeros(100)
    b[5] = 1  # toggles only before the CMs settle
    with pytest.raises(m.MeasureError, match="toggle"):
        m.settle_cycles(c, c, t, b)
    b = np.zeros(100)
    b[60:] = 1  # one toggle at 60, after 20
    assert m.settle_cycles(c, c, t, b) == 20


def test_settle_never():
    t = np.full(100, 0.9)
    c = _cm(100, 20)
    c[-1] = 1.0
    with pytest.raises(m.MeasureError, match="never settled"):
        m.settle_cycles(c, _cm(100, 10), t, _toggling(100, 0))


def test_settle_bad():
    t = np.full(10, 0.9)
    with pytest.raises(m.MeasureError):
        m.settle_cycles(t, t, t, [1, 0])
    with pytest.raises(m.MeasureError, match="0 or 1"):
        m.settle_cycles(t, t, t, np.full(10, 2.0))
    for bad in BAD_VECTORS:
        with pytest.raises(m.MeasureError):
            m.settle_cycles(bad, t, t, _toggling(10, 0))


@pytest.mark.parametrize("order", [0, 1])
def test_cm_error_worst_of_both(order):
    t = np.full(100, 0.9)
    a = t.copy()
    a[80] = 0.9 + 0.012
    b = t.copy()
    b[90] = 0.9 - 0.017
    b[10] = 0.9 + 0.5  # before the last 64: ignored
    c1, c2 = (a, b) if order == 0 else (b, a)
    assert m.cm_error_mv(c1, c2, t) == pytest.approx(17.0)


def test_cm_error_bad():
    t = np.full(63, 0.9)
    with pytest.raises(m.MeasureError, match="at least 64"):
        m.cm_error_mv(t, t, t)
    t = np.full(65, 0.9)
    with pytest.raises(m.MeasureError, match="length"):
        m.cm_error_mv(t, t[:-1], t)
    for bad in BAD_VECTORS:
        with pytest.raises(m.MeasureError):
            m.cm_error_mv(t, bad, t)


# ---- waveform reading and sampling -----------------------------------------------------------------

def _write(path, text):
    path.write_text(text)
    return str(path)


def test_read_wrdata(tmp_path):
    p = _write(tmp_path / "a.dat", " time v(p1d) vdd_i\n 0 0 1e-3\n 1e-9 1.8 2e-3\n 3e-9 0.9 3e-3\n")
    r = m.read_wrdata(p, ("time", "p1d", "vdd_i"))
    assert list(r["p1d"]) == [0, 1.8, 0.9] and r["vdd_i"][2] == 3e-3


def test_read_wrdata_bad(tmp_path):
    cols = ("time", "p1d")
    with pytest.raises(m.MeasureError, match="no such file"):
        m.read_wrdata(str(tmp_path / "none.dat"), cols)
    with pytest.raises(m.MeasureError, match="empty"):
        m.read_wrdata(_write(tmp_path / "e.dat", "\n"), cols)
    with pytest.raises(m.MeasureError, match="header"):
        m.read_wrdata(_write(tmp_path / "h.dat", "0 0\n1 1\n2 2\n"), cols)
    with pytest.raises(m.MeasureError, match="missing column"):
        m.read_wrdata(_write(tmp_path / "c.dat", "time x\n0 0\n1 1\n2 2\n"), cols)
    with pytest.raises(m.MeasureError, match="fields"):
        m.read_wrdata(_write(tmp_path / "f.dat", "time p1d\n0 0\n1 1\n2\n"), cols)
    with pytest.raises(m.MeasureError, match="non-numeric"):
        m.read_wrdata(_write(tmp_path / "n.dat", "time p1d\n0 0\n1 x\n2 2\n"), cols)
    with pytest.raises(m.MeasureError, match="NaN"):
        m.read_wrdata(_write(tmp_path / "nan.dat", "time p1d\n0 0\n1 nan\n2 2\n"), cols)
    with pytest.raises(m.MeasureError, match="increase"):
        m.read_wrdata(_write(tmp_path / "t.dat", "time p1d\n0 0\n2 1\n1 2\n"), cols)
    with pytest.raises(m.MeasureError, match="row"):
        m.read_wrdata(_write(tmp_path / "r.dat", "time p1d\n0 0\n"), cols)
    with pytest.raises(m.MeasureError, match="distinct"):
        m.read_wrdata(_write(tmp_path / "d.dat", "time p1d\n1 0\n1 1\n"), cols)


def test_read_wrdata_repeated_time(tmp_path):
    d = m.read_wrdata(_write(tmp_path / "rep.dat", "time p1d\n0 0\n1 1\n1 5\n2 2\n"),
                      ["time", "p1d"])
    assert list(d["time"]) == [0, 1, 2] and list(d["p1d"]) == [0, 5, 2]


def test_falling_edges_not_rising_and_hysteresis():
    t = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10], float)
    c = np.array([0, 1.8, 1.8, 0, 0, 1.8, 0.8, 1.0, 0.8, 0, 0])  # rebound to 1.0 < 0.7 VDD
    e = m.falling_edges(t, c, np.full(11, 1.8))
    assert e == pytest.approx([2.5, 5 + 0.9 / 1.0])


def test_falling_edges_follow_supply_ramp():
    t = np.arange(8.0)
    vdd = np.array([0.1, 0.5, 1.0, 1.8, 1.8, 1.8, 1.8, 1.8])
    c = np.array([0.1, 0.5, 1.0, 1.8, 0.0, 1.8, 0.0, 0.0])  # clock follows the supply
    assert m.falling_edges(t, c, vdd) == pytest.approx([3.5, 5.5])


def test_sample_cycles_reads_back_the_written_sequences():
    e = json.load(open(os.path.join(CASES, "expected.json")))["tone_ok"]
    cols = ("time", "p1d", "inp", "inn", "v1p", "v1n", "v2p", "v2n", "yout", "vdd_i", "vdd")
    rec = m.read_wrdata(os.path.join(CASES, "tone_ok", "tone.dat"), cols)
    s = m.sample_cycles(rec)
    assert s["x"] == pytest.approx(e["x"], abs=1e-6)      # 7 digits in the file
    assert 2 * s["bits"] - 1 == pytest.approx(e["y"])      # Y from the right edge and phase
    assert s["period"] == pytest.approx(1 / 5.12e6, rel=1e-9)
    assert s["t1"] - s["t0"] == pytest.approx(256 / 5.12e6, rel=1e-9)


def test_sample_cycles_too_few():
    t = np.arange(0, 100e-9 * 40, 10e-9)
    p = np.where((np.arange(t.size) % 10) < 5, 1.8, 0.0)
    rec = {"time": t, "p1d": p, "vdd": np.full(t.size, 1.8)}
    with pytest.raises(m.MeasureError, match="truncated"):
        m.sample_cycles(rec)
    with pytest.raises(m.MeasureError, match="no column"):
        m.sample_cycles({"time": t, "p1d": p})
    with pytest.raises(m.MeasureError, match="no clock"):
        m.sample_cycles({"time": t, "p1d": np.zeros(t.size), "vdd": np.full(t.size, 1.8)})


# ---- spectrum ----------------------------------------------------------------------

def _noisy_tone(n, b, amplitude, sigma, seed=5):
    k = np.arange(n)
    rng = np.random.default_rng(seed)
    return amplitude * np.sin(2 * math.pi * b * k / n + 0.3) + sigma * rng.standard_normal(n)


def test_sndr_of_a_tone_in_white_noise():
    # in-band noise of white noise: sigma^2 (band - 6) / (N/2) of its power
    n, b, band = 8192, 41, 512
    for amplitude in (1.0, -1.0):
        y = _noisy_tone(n, b, amplitude, 1e-3)
        expected = 10 * math.log10(0.5 / (1e-6 * (band - 6 - 7) / (n / 2)))
        assert m.sndr_db(y, b, band) == pytest.approx(expected, abs=0.3)
    # twice the noise power costs 3 dB
    assert (m.sndr_db(_noisy_tone(n, b, 1.0, 1e-3), b, band)
            - m.sndr_db(_noisy_tone(n, b, 1.0, math.sqrt(2) * 1e-3), b, band)
            == pytest.approx(3.0, abs=0.3))


def test_harmonic_dbc_known_and_out_of_band():
    n, b, band = 8192, 41, 512
    k = np.arange(n)
    y = np.sin(2 * math.pi * b * k / n) + 1e-3 * np.sin(2 * math.pi * 3 * b * k / n)
    assert m.harmonic_dbc(y, b, band, 3) == pytest.approx(-60.0, abs=0.05)
    assert m.harmonic_dbc(y, b, band, 2) < -200
    assert m.harmonic_dbc(y, 201, band, 3) is None
    assert m.sndr_db(y, b, band) == pytest.approx(60.0, abs=0.05)
    # Hann: the tone in three bins, so bin 5 of 4096 keeps its third harmonic in 16 bins
    k = np.arange(4096)
    y = np.sin(2 * math.pi * 5 * k / 4096 + 1) - 1e-4 * np.sin(2 * math.pi * 15 * k / 4096)
    assert m.harmonic_dbc(y, 5, 16, 3, "hann") == pytest.approx(-80.0, abs=0.05)
    assert m.sndr_db(y, 5, 16, "hann") == pytest.approx(80.0, abs=0.05)
    with pytest.raises(m.MeasureError, match="signal bin"):
        m.sndr_db(y, 5, 16)
    with pytest.raises(m.MeasureError, match="window"):
        m.sndr_db(y, 5, 16, "flat")


def test_dc_offset_leaves_the_band():
    # a tone 80 dB over its noise reads the same with an offset of either sign, at both windows
    k = np.arange(4096)
    y = _noisy_tone(4096, 5, 1.0, 1e-4) + 1e-4 * np.sin(2 * math.pi * 15 * k / 4096)
    for window in ("hann", "blackman-harris"):
        base = m.sndr_db(y, 5 if window == "hann" else 9, 16, window)
        for offset in (1e-3, -1e-3, 0.3):
            assert m.sndr_db(y + offset, 5 if window == "hann" else 9, 16, window) == \
                pytest.approx(base, abs=1e-6)
    assert m.harmonic_dbc(y + 1e-3, 5, 16, 3, "hann") == \
        pytest.approx(m.harmonic_dbc(y, 5, 16, 3, "hann"), abs=1e-6)


def test_bin_dbc_spur_and_refusals():
    k = np.arange(4096)
    y = np.sin(2 * math.pi * 5 * k / 4096) + 1e-3 * np.sin(2 * math.pi * 7 * k / 4096 + 0.3)
    assert m.bin_dbc(y, 5, 16, 7, "hann") == pytest.approx(-60.0, abs=0.05)
    assert m.bin_dbc(y, 5, 16, 12, "hann") < -200
    assert m.bin_dbc(y, 5, 16, 17, "hann") is None
    for bad in (6, 1):
        with pytest.raises(m.MeasureError, match="lobe"):
            m.bin_dbc(y, 5, 16, bad, "hann")


def test_spectrum_bad_input():
    y = _noisy_tone(4096, 41, 1.0, 1e-3)
    for bad in ((y, 2, 256), (y, 300, 256), (y, 41, 4096), (y[:10], 41, 256),
                (np.where(np.arange(4096) == 7, np.nan, y), 41, 256), ("abc", 41, 256),
                (None, 41, 256)):
        with pytest.raises(m.MeasureError):
            m.sndr_db(*bad)
    with pytest.raises(m.MeasureError):
        m.harmonic_dbc(y, 41, 256, 1)
    with pytest.raises(m.MeasureError, match="no tone"):
        m.sndr_db(np.zeros(4096), 41, 256)


def test_dc_offset_of_the_ideal_loop_and_a_known_offset():
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import loop
    x = np.full(257, 0.25)
    for offset in (0.0, 2e-3, -3e-3):
        # the offset enters the integrator only, as an OTA1 offset would
        y = np.empty(x.size)
        v1 = np.empty(x.size)
        s1 = s2 = 0.0
        for i in range(x.size):
            v1[i] = s1
            y[i] = 1.0 if x[i] + 10 * s1 + 10 * s2 > 0 else -1.0
            s1, s2 = s1 + 0.2 * (x[i] - y[i] + offset), s2 + 0.5 * s1
        assert m.dc_offset_mv(x, y, v1, 0.2) == pytest.approx(1e3 * offset, abs=1e-9)
    # the window alone: the ideal loop reads zero where the density reads up to 1.2%
    y, v1, _ = loop.loop(x[:200])
    assert m.dc_offset_mv(x[:200], y, v1, 0.2) == pytest.approx(0.0, abs=1e-9)
    assert m.density_error_pct((y[:199] > 0).astype(float), 0.25) > 0.1
    assert abs(m.dc_offset_mv(x[:200], y, v1, 0.4)) > 1


def test_dc_offset_bad_input():
    good = np.zeros(16)
    for bad in ((good, good, good[:8], 0.2), (good, good, good, 0), (None, good, good, 0.2),
                (good, np.full(16, np.nan), good, 0.2), (good, good, good, "k")):
        with pytest.raises(m.MeasureError):
            m.dc_offset_mv(*bad)
