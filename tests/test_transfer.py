"""Tests of benches/int1_transfer_post.py: the charge-transfer fit on points with a known
gain, cubic term and state terms, a synthetic waveform record of the bench, and bad input."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import int1_transfer_post as tp  # noqa: E402
import measure as m  # noqa: E402

T = 1 / 5.12e6
E_GROUPS = [0.0, 0.8, -0.8, 0.4, -0.4, 1.0, -1.0, 0.6, -0.6, 0.2, -0.2]


def bench_points(k1=0.2, a3=0.0, leak=0.0, g1=0.0, offset=0.0, kx_over_ky=1.0, a3x=0.0):
    """The bench's own sequence of (X, Y, V2) run through
    dV1 = k1 (kx_over_ky X - Y + a3 (X - Y)^3 + a3x X^3) + terms; V2 alternates every
    three cycles."""
    x, y = [], []
    for e in E_GROUPS:
        for yy in (-1, 1, 1, -1):
            x.append(e * yy)
            y.append(yy)
    x, y = np.array(x), np.array(y, dtype=float)
    u = x - y
    v2 = np.where((np.arange(u.size) // 3) % 2 == 0, 0.3, -0.3)
    v1 = np.zeros(u.size + 1)
    for n in range(u.size):
        v1[n + 1] = (v1[n] + k1 * (kx_over_ky * x[n] - y[n] + a3 * u[n] ** 3 + a3x * x[n] ** 3)
                     - leak * v1[n]
                     - g1 * v2[n] + offset)
    return x, y, np.diff(v1), v1[:-1], v2


@pytest.mark.parametrize("k1", [0.2, 0.19])
def test_line_is_exact(k1):
    fit = tp.transfer_fit(*bench_points(k1=k1, leak=2e-4, g1=4.8e-4, offset=-3e-5))
    assert fit["k1"] == pytest.approx(k1, rel=1e-9)
    assert fit["kx"] == pytest.approx(k1, rel=1e-9)
    assert fit["dev_ppm"] < 1e-6
    assert abs(fit["a3"]) < 1e-9


def test_input_gain_apart_from_dac_is_linear():
    fit = tp.transfer_fit(*bench_points(leak=2e-4, g1=4.8e-4, kx_over_ky=0.998))
    assert fit["kx"] == pytest.approx(0.2 * 0.998, rel=1e-9)
    assert fit["ky"] == pytest.approx(0.2, rel=1e-9)
    assert fit["dev_ppm"] < 1e-6


@pytest.mark.parametrize("a3", [1e-4, -1e-4, 1e-3])
def test_cubic_in_u_recovered(a3):
    fit = tp.transfer_fit(*bench_points(a3=a3, leak=2e-4, g1=4.8e-4))
    assert fit["a3u"] == pytest.approx(a3, rel=1e-6)
    assert abs(fit["a3x"]) < 1e-9
    assert fit["a3"] == pytest.approx(-2 * a3, rel=1e-6)
    # the linear fit's residue of a3 (X - Y)^3 on the bench's points, in ppm of k1 1.7 V
    assert 1e6 * abs(a3) * 1.5 / 1.7 < fit["dev_ppm"] < 1e6 * abs(a3) * 2.5 / 1.7


@pytest.mark.parametrize("a3x", [2e-4, -6e-4])
def test_cubic_in_x_recovered(a3x):
    fit = tp.transfer_fit(*bench_points(a3x=a3x, leak=2e-4, g1=4.8e-4))
    assert fit["a3x"] == pytest.approx(a3x, rel=1e-6)
    assert abs(fit["a3u"]) < 1e-9
    assert fit["a3"] == pytest.approx(a3x, rel=1e-6)


@pytest.mark.parametrize("a3x, a3u, a3", [(2e-4, 1e-4, 0.0), (1e-4, 2e-4, -3e-4),
                                          (2e-4, -1e-4, 4e-4)])
def test_cubic_terms_combine(a3x, a3u, a3):
    fit = tp.transfer_fit(*bench_points(a3=a3u, a3x=a3x))
    assert fit["a3"] == pytest.approx(a3, abs=1e-10)


@pytest.mark.parametrize("a3", [0.0, 3e-4])
def test_drift_apart_from_cubic(a3):
    # a start-up drift of the offset over the record, falling by 1000 ppm of a full step
    x, y, dv, v1, v2 = bench_points(a3=a3 / -2, leak=2e-4, g1=4.8e-4)
    t = np.arange(dv.size) / dv.size
    fit = tp.transfer_fit(x, y, dv + 0.2 * 1.7 * 1e-3 * (1 - t) ** 2, v1, v2)
    assert fit["a3"] == pytest.approx(a3, abs=1e-9)
    assert fit["a3_se"] < 1e-9


def test_standard_error_of_cubic():
    # scatter of 100 ppm of a full step gives a standard error of the same order as the limit
    x, y, dv, v1, v2 = bench_points(leak=2e-4, g1=4.8e-4)
    scatter = np.random.default_rng(1).standard_normal(dv.size) * 0.2 * 1.7 * 1e-4
    fit = tp.transfer_fit(x, y, dv + scatter, v1, v2)
    assert 30e-6 < fit["a3_se"] < 400e-6
    assert abs(fit["a3"]) < 4 * fit["a3_se"]


def test_level_of_the_row():
    # an in-band cubic of 250 ppm /V^2 puts the third harmonic at -90 dBc at -3 dBFS
    assert tp.h3_dbc(250e-6) == pytest.approx(-90.1, abs=0.1)
    assert tp.h3_dbc(-1e-3) == pytest.approx(-78.1, abs=0.1)


def test_single_outlier_shows():
    x, y, dv, v1, v2 = bench_points()
    dv = dv.copy()
    dv[7] += 0.2 * 1.7 * 500e-6
    fit = tp.transfer_fit(x, y, dv, v1, v2)
    assert 400 < fit["dev_ppm"] < 520


@pytest.mark.parametrize("bad", [None, [], "1 2", [1.0, float("nan")] * 8])
def test_bad_vectors(bad):
    x, y, dv, v1, v2 = bench_points()
    with pytest.raises(m.MeasureError):
        tp.transfer_fit(bad, y, dv, v1, v2)


def test_lengths_and_span():
    x, y, dv, v1, v2 = bench_points()
    with pytest.raises(m.MeasureError):
        tp.transfer_fit(x[:-1], y, dv, v1, v2)
    with pytest.raises(m.MeasureError):
        tp.transfer_fit(0.01 * x, 0.01 * y, dv, v1, v2)
    with pytest.raises(m.MeasureError):
        tp.transfer_fit(x, y, -dv, v1, v2)


def write_record(path, a3=0.0, k1=0.2, cut=False, both_dac=False):
    """The bench's waveforms at 1 ns: P1D falls 93.5 ns into each cycle, DP/DN in P2, X from
    140 ns of the cycle before, V1 stepped in the middle of P2."""
    cycles = tp.PRIMING + tp.POINTS + 1
    t = np.arange(0, cycles * T + 100e-9, 1e-9)
    phase = t % T
    n = np.minimum(t // T, cycles - 1).astype(int)
    p1d = np.where(phase < 93.5e-9, 1.8, 0.0)
    es = np.zeros(cycles)
    es[tp.PRIMING:tp.PRIMING + tp.POINTS] = np.repeat(E_GROUPS, 4)
    ys = np.tile([-1.0, 1.0, 1.0, -1.0], cycles // 4 + 1)[:cycles]
    xs = es * ys
    x_now = np.where(phase >= 140e-9, xs[np.minimum(n + 1, cycles - 1)], xs[n])
    in_p2 = (phase > 97.6e-9) & (phase < 186e-9)
    dp = np.where(in_p2 & (ys[n] > 0), 1.8, 0.0)
    dn = np.where(in_p2 & (ys[n] < 0), 1.8 if not both_dac else 0.0, 0.0)
    v1s = np.zeros(cycles + 1)
    for c in range(cycles):
        u = xs[c] - ys[c]
        v1s[c + 1] = v1s[c] + k1 * (u + a3 * u ** 3)
    v1 = np.where(phase >= 140e-9, v1s[np.minimum(n + 1, cycles)], v1s[n])
    cols = {"time": t, "v(v1p)": 0.8 + v1 / 2, "v(v1n)": 0.8 - v1 / 2, "v(v2p)": 0.8 + 0 * t,
            "v(v2n)": 0.8 + 0 * t, "v(p1d)": p1d, "v(dp)": dp, "v(dn)": dn,
            "v(inp)": 0.9 + x_now / 2, "v(inn)": 0.9 - x_now / 2,
            "v(xps)": 0.9 + x_now / 2, "v(xns)": 0.9 - x_now / 2, "v(vrefp)": 1.4 + 0 * t,
            "v(vrefn)": 0.4 + 0 * t, "v(vdd)": 1.8 + 0 * t}
    data = np.column_stack(list(cols.values()))
    if cut:
        data = data[: data.shape[0] // 2]
    with open(path, "w") as f:
        f.write(" ".join(cols) + "\n")
        np.savetxt(f, data, fmt="%.9e")


def run_post(folder):
    e = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    e["SIGNOFF_DIR"] = str(folder)
    r = subprocess.run([sys.executable, os.path.join("benches", "int1_transfer_post.py")],
                       cwd=ROOT, env=e, capture_output=True, text=True)
    out = {}
    for ln in r.stdout.splitlines():
        if not ln.startswith("#"):
            name, _, value = ln.partition(" = ")
            out[name.strip()] = float(value)
    return r.returncode, out, r.stderr


@pytest.mark.parametrize("a3", [0.0, 2e-3])
def test_post_on_record(tmp_path, a3):
    write_record(tmp_path / "int1_transfer.dat", a3=a3)
    rc, out, err = run_post(tmp_path)
    assert rc == 0, err
    assert set(out) == {"transfer_k1", "transfer_dev_ppm", "transfer_cubic_ppm",
                        "transfer_cubic_se_ppm"}
    assert out["transfer_k1"] == pytest.approx(0.2 * (1 + 3.2 * a3), rel=2e-3)
    assert out["transfer_cubic_ppm"] == pytest.approx(2e6 * a3, abs=2.0)
    if a3 == 0:
        assert out["transfer_dev_ppm"] < 1.0


def test_post_fails_on_cut_record(tmp_path):
    write_record(tmp_path / "int1_transfer.dat", cut=True)
    rc, out, err = run_post(tmp_path)
    assert rc != 0 and not out and "truncated" in err


def test_post_fails_without_dac_select(tmp_path):
    write_record(tmp_path / "int1_transfer.dat", both_dac=True)
    rc, out, err = run_post(tmp_path)
    assert rc != 0 and not out and "DP and DN" in err


def test_post_fails_without_file(tmp_path):
    rc, out, err = run_post(tmp_path)
    assert rc != 0 and not out and "no such file" in err
