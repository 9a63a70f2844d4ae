"""Tests of benches/int1_transfer_post.py: the charge-transfer fit on points with a known
gain, cubic term and state terms, a synthetic waveform record of the bench, and bad input."""
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import int1_transfer_post as tp  # noqa: E402
import measure as m  # noqa: E402

import transfer_steps as steps  # noqa: E402

T = 1 / 5.12e6


def bench_points(k1=0.2, a3=0.0, leak=0.0, g1=0.0, offset=0.0, kx_over_ky=1.0, a3x=0.0,
                 delay=0.0, delay1=0.0, delay2=0.0, slopes=False):
    """The bench's own points (X, Y, V2) run through
    dV1 = k1 (kx_over_ky X - Y + a3 (X - Y)^3 + a3x X^3
              - (delay + delay1 |X| + delay2 X^2) Xdot) + terms;
    with slopes, X's slope Xdot (V/s) comes last."""
    x, y, v2, slope = (v[steps.PRIMING:] for v in steps.sequence())
    xdot = slope / T
    u = x - y
    v1 = np.zeros(u.size + 1)
    for n in range(u.size):
        v1[n + 1] = (v1[n] + k1 * (kx_over_ky * x[n] - y[n] + a3 * u[n] ** 3 + a3x * x[n] ** 3
                                   - (delay + delay1 * abs(x[n]) + delay2 * x[n] ** 2)
                                   * xdot[n])
                     - leak * v1[n]
                     - g1 * v2[n] + offset)
    out = (x, y, np.diff(v1), v1[:-1], v2)
    return out + (xdot,) if slopes else out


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
    # the linear fit leaves a residue of the order of a3 (X - Y)^3 over 2 V, in ppm of k1 1.7 V
    assert 1e6 * abs(a3) * 0.5 < fit["dev_ppm"] < 1e6 * abs(a3) * 8 / 1.7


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
    # a start-up drift that decays over the record from 300 ppm of a full step
    x, y, dv, v1, v2 = bench_points(a3=a3 / -2, leak=2e-4, g1=4.8e-4)
    t = np.arange(dv.size) / dv.size
    fit = tp.transfer_fit(x, y, dv + 0.2 * 1.7 * 3e-4 * np.exp(-t / 0.2), v1, v2)
    assert fit["a3"] == pytest.approx(a3, abs=5e-6)
    assert fit["a3_se"] < 5e-6
    # without the drift terms the same record reads a cubic that is not there
    bare = tp.transfer_fit(x, y, dv + 0.2 * 1.7 * 3e-4 * np.exp(-t / 0.2), v1, v2, drift=0)
    assert bare["a3_se"] > 3 * fit["a3_se"]


@pytest.mark.parametrize("delay, delay1, delay2", [(3e-9, 0.0, 0.0), (4e-9, -5e-9, 3e-9),
                                                  (0.0, 2e-9, 0.0), (1e-9, 0.0, -2e-9)])
def test_tracking_delay_recovered(delay, delay1, delay2):
    x, y, dv, v1, v2, xdot = bench_points(leak=2e-4, g1=4.8e-4, a3x=5e-5, delay=delay,
                                          delay1=delay1, delay2=delay2, slopes=True)
    fit = tp.transfer_fit(x, y, dv, v1, v2, xdot=xdot)
    for name, value in (("delay", delay), ("delay1", delay1), ("delay2", delay2)):
        assert fit[name + "_s"] == pytest.approx(value, abs=1e-13), name
    assert fit["a3x"] == pytest.approx(5e-5, abs=1e-9)
    # without the slope terms a delay that moves with X reads as scatter, not a cubic
    if delay1 or delay2:
        bare = tp.transfer_fit(x, y, dv, v1, v2)
        assert bare["a3_se"] > 10 * fit["a3_se"]


def test_standard_error_of_cubic():
    # scatter of 10 ppm of a full step (3.4 uV) leaves a standard error far under the row's
    # 250 ppm/V^2, and four times the scatter four times the error
    x, y, dv, v1, v2 = bench_points(leak=2e-4, g1=4.8e-4)
    scatter = np.random.default_rng(1).standard_normal(dv.size) * 0.2 * 1.7 * 1e-5
    fit = tp.transfer_fit(x, y, dv + scatter, v1, v2)
    assert 2e-6 < fit["a3_se"] < 40e-6
    assert abs(fit["a3"]) < 4 * fit["a3_se"]
    four = tp.transfer_fit(x, y, dv + 4 * scatter, v1, v2)
    assert four["a3_se"] == pytest.approx(4 * fit["a3_se"], rel=1e-3)
    assert fit["a3x_se"] > fit["a3u_se"] > 0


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


def write_record(path, a3=0.0, k1=0.2, cut=False, both_dac=False, kick=0.0):
    """The bench's waveforms at 0.5 ns: P1 falls through VDD/2 90.75 ns and P1D 93.75 ns into
    each cycle,
    DP/DN in P2, X from 140 ns of the cycle before, V1 stepped in the middle of P2. kick
    adds kick V1^3 to both outputs' difference from the P1 fall to the end of the cycle, as
    the P1 switches' charge moves OTA1's output after its sample."""
    x, y, v2, slope = steps.sequence()
    cycles = x.size + 1
    x, y, v2, slope = (np.append(v, 0.0) for v in (x, y, v2, slope))
    t = np.arange(0, cycles * T + 100e-9, 0.5e-9)
    phase = t % T
    n = np.minimum(t // T, cycles - 1).astype(int)
    # P1 falls as a 2 ns ramp, longer than the grid, so its crossing is exact
    p1 = np.where(phase > 193e-9, 1.8, 1.8 * np.clip((91.75e-9 - phase) / 2e-9, 0.0, 1.0))
    p1d = np.where(phase < 93.75e-9, 1.8, 0.0)
    ahead = np.minimum(n + 1, cycles - 1)
    # X passes its value at the P1 fall (90.75 ns), moving at its slope
    cyc = np.where(phase >= 140e-9, ahead, n)
    x_now = x[cyc] + slope[cyc] * (t - (cyc * T + 90.75e-9)) / T
    v2_now = np.where(phase >= 140e-9, v2[ahead], v2[n])
    in_p2 = (phase > 97.6e-9) & (phase < 186e-9)
    dp = np.where(in_p2 & (y[n] > 0), 1.8, 0.0)
    dn = np.where(in_p2 & (y[n] < 0), 1.8 if not both_dac else 0.0, 0.0)
    v1s = np.zeros(cycles + 1)
    for c in range(cycles):
        u = x[c] - y[c]
        v1s[c + 1] = v1s[c] + k1 * (u + a3 * u ** 3)
    v1 = np.where(phase >= 140e-9, v1s[np.minimum(n + 1, cycles)], v1s[n])
    v1 = v1 + np.where((phase > 91e-9) & (phase < 140e-9), kick * v1 ** 3, 0.0)
    cols = {"time": t, "v(v1p)": 0.8 + v1 / 2, "v(v1n)": 0.8 - v1 / 2,
            "v(v2p)": 0.8 + v2_now / 2, "v(v2n)": 0.8 - v2_now / 2, "v(p1)": p1,
            "v(p1d)": p1d, "v(dp)": dp, "v(dn)": dn,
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
                        "transfer_cubic_se_ppm", "transfer_cubic_x_ppm",
                        "transfer_cubic_x_se_ppm", "transfer_cubic_u_ppm",
                        "transfer_cubic_u_se_ppm", "transfer_delay_ns", "transfer_delay_se_ns",
                        "transfer_delay1_ns", "transfer_delay1_se_ns", "transfer_delay2_ns",
                        "transfer_delay2_se_ns"}
    assert out["transfer_k1"] == pytest.approx(0.2, rel=1e-2)
    assert out["transfer_cubic_ppm"] == pytest.approx(2e6 * a3, abs=2.0)
    assert out["transfer_cubic_u_ppm"] == pytest.approx(1e6 * a3, abs=1.0)
    assert abs(out["transfer_cubic_x_ppm"]) < 2.0
    if a3 == 0:
        assert out["transfer_dev_ppm"] < 1.0


def test_post_reads_before_the_p1_kick(tmp_path):
    # a kick of 2e-3 V1^3 after P1 opens (up to 30 uV) leaves the fit untouched
    write_record(tmp_path / "int1_transfer.dat", kick=2e-3)
    rc, out, err = run_post(tmp_path)
    assert rc == 0, err
    assert out["transfer_cubic_ppm"] < 2.0 and out["transfer_dev_ppm"] < 1.0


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


def test_steps_file_is_the_generators():
    with open(steps.DECK_PATH) as f:
        assert f.read() == steps.deck_text()


def test_deck_runs_past_the_last_point():
    with open(os.path.join(ROOT, "benches", "blocks", "int1_transfer.sp")) as f:
        text = f.read()
    stop = float(re.search(r"^tran \S+ (\S+)u uic", text, re.M).group(1)) * 1e-6
    assert steps.STOP_S <= stop < steps.STOP_S + 100e-9


def test_steps_span_and_bound_v1():
    x, y, v2, slope = (v[steps.PRIMING:] for v in steps.sequence())
    v1 = np.cumsum(steps.K1 * (x - y))
    assert np.max(np.abs(v1)) <= steps.K1 * (1 + steps.X_SPAN) + 1e-12
    assert np.ptp(x) > 1.8 and np.ptp(x - y) > 3.5 and set(y) == {-1.0, 1.0}
    # X is drawn apart from Y and from time
    assert abs(np.corrcoef(x, y)[0, 1]) < 0.8
    assert abs(np.corrcoef(x, np.arange(x.size))[0, 1]) < 0.3
    assert abs(np.corrcoef(x, slope)[0, 1]) < 0.3 and np.ptp(slope) > steps.SLOPE_SPAN


def test_moving_source_passes_its_values():
    x, y, v2, slope = steps.sequence()
    pts = steps.moving(x, slope)
    t, v = np.array(pts).T
    for n in (steps.PRIMING, steps.PRIMING + 7, x.size - 1):
        tn = n * steps.T_CLK + steps.SAMPLE_S
        assert np.interp(tn, t, v) == pytest.approx(x[n], abs=1e-12)
        rate = (np.interp(tn, t, v) - np.interp(tn - 20e-9, t, v)) / 20e-9 * steps.T_CLK
        assert rate == pytest.approx(slope[n], rel=1e-9, abs=1e-12)
