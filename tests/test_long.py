"""Tests of benches/long_post.py on a synthetic long record: the ideal loop's own bitstream
must read as the ideal loop, a distorted one must show its third harmonic, and a cut or
missing record must fail."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches"), os.path.join(ROOT, "model")]
import long_post as lp  # noqa: E402
import loop  # noqa: E402

T = 1 / 5.12e6
STEP = 6.5e-9


def write_record(path, a3=0.0, cut=False, spur=0.0):
    """P1D falls through half the supply 93.5 ns into each cycle; YOUT holds the loop's
    decision from the fall on. spur adds a sine of that amplitude at 8.75 kHz to the loop's
    input, as supply ripple would reach it."""
    cycles = 32 + lp.CYCLES + 2
    falls = np.arange(cycles) * T + 93.5e-9
    x = lp.TONE_V * np.sin(2 * np.pi * lp.TONE_HZ * falls)
    y = loop.loop(x + a3 * x ** 3 + spur * np.sin(2 * np.pi * 8.75e3 * falls),
                  g=loop.G_BUILT)[0]
    t = np.arange(0, cycles * T, STEP)
    phase = t % T
    n = np.minimum((t // T).astype(int), cycles - 1)
    # edges as ramps longer than two steps, so the record's crossings are exact
    p1d = np.interp(phase, [0, 2.5e-9, 16e-9, 87e-9, 100e-9, T], [0, 0, 1.8, 1.8, 0, 0])
    k = np.where(phase >= 93.5e-9, n, n - 1)
    yout = np.where(y[np.maximum(k, 0)] > 0, 1.8, 0.0)
    xs = lp.TONE_V * np.sin(2 * np.pi * lp.TONE_HZ * t)
    cols = [t, p1d, 0.9 + xs / 2, 0.9 - xs / 2, 0.8 + 0 * t, 0.8 + 0 * t, yout, 1.8 + 0 * t]
    data = np.column_stack(cols)
    if cut:
        data = data[: data.shape[0] // 2]
    with open(path, "w") as f:
        f.write("time v(p1d) v(inp) v(inn) v(v1p) v(v1n) v(yout) v(vdd)\n")
        np.savetxt(f, data, fmt="%.9e")


def run_post(folder):
    e = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    e["SIGNOFF_DIR"] = str(folder)
    r = subprocess.run([sys.executable, os.path.join("benches", "long_post.py")], cwd=ROOT,
                       env=e, capture_output=True, text=True)
    out = {}
    for ln in r.stdout.splitlines():
        if not ln.startswith("#"):
            name, _, value = ln.partition(" = ")
            out[name.strip()] = float(value)
    return r.returncode, out, r.stderr


def test_ideal_record_reads_as_ideal(tmp_path):
    write_record(tmp_path / "long.dat")
    rc, out, err = run_post(tmp_path)
    assert rc == 0, err
    assert out["sndr_db"] == pytest.approx(out["ideal_sndr_db"], abs=0.01)
    assert out["h3_dbc"] == pytest.approx(out["ideal_h3_dbc"], abs=0.01)
    assert out["ideal_sndr_db"] > 80


def test_distortion_shows(tmp_path):
    # a3 = 2e-3 /V^2 at 0.707 V: third harmonic about -72 dBc
    write_record(tmp_path / "long.dat", a3=2e-3)
    rc, out, err = run_post(tmp_path)
    assert rc == 0, err
    assert -75 < out["h3_dbc"] < -69
    assert out["h3_dbc"] > out["ideal_h3_dbc"] + 6


def test_ripple_spur_shows(tmp_path):
    # 1 mV at 8.75 kHz against 0.707 V: -57 dBc; the clean record's bin 7 is far below
    write_record(tmp_path / "long.dat")
    rc, out, err = run_post(tmp_path)
    assert rc == 0, err
    assert out["ripple_dbc"] < -80
    write_record(tmp_path / "long.dat", spur=1e-3)
    rc, out, err = run_post(tmp_path)
    assert rc == 0, err
    assert out["ripple_dbc"] == pytest.approx(-57.0, abs=1.0)


def test_cut_record_fails(tmp_path):
    write_record(tmp_path / "long.dat", cut=True)
    rc, out, err = run_post(tmp_path)
    assert rc != 0 and not out and "truncated" in err


def test_missing_record_fails(tmp_path):
    rc, out, err = run_post(tmp_path)
    assert rc != 0 and not out and "no such file" in err
