"""Tests of benches/quant_ramp_post.py: flips of a comparator with known offset and
hysteresis on the bench's ramp, and bad input."""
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
import quant_ramp_post as qp  # noqa: E402

T = 1 / 5.12e6
POST = os.path.join(ROOT, "benches", "quant_ramp_post.py")


def ramp_x(t, centre=0.0, span=0.05, legs=25.25, start=6):
    """The fine pass's X: centre - span for `start` cycles, up to centre + span and back,
    `legs` cycles each way."""
    lo, hi = centre - span, centre + span
    t1, t2, t3 = start * T, (start + legs) * T, (start + 2 * legs) * T
    return np.interp(t, [0, t1, t2, t3], [lo, lo, hi, lo])


def record(offset, hysteresis, invert=False, centre=0.0):
    """A record of the bench: Y decides at each P1D fall (93.5 ns into a cycle) with
    Y = 1 above offset + hysteresis / 2 going up and offset - hysteresis / 2 going down."""
    t = np.arange(0, 58 * T, 1e-9)
    ph = np.mod(t, T)
    p1d = np.where((ph > 5e-9) & (ph < 93.5e-9) | (t < 93.5e-9), 1.8, 0.0)
    x = ramp_x(t, centre)
    falls = np.arange(58) * T + 93.5e-9
    xs = ramp_x(falls, centre)
    y, bits = 0, []
    for v in xs:
        y = int(v > offset - hysteresis / 2) if y else int(v > offset + hysteresis / 2)
        bits.append(y ^ int(invert))
    idx = np.clip(np.searchsorted(falls + 3e-9, t) - 1, 0, None)
    yout = np.where(t < falls[0] + 3e-9, 0.0, 1.8 * np.array(bits)[idx])
    return {"time": t, "vdd": 1.8 + 0 * t, "p1d": p1d, "yout": yout,
            "inp": 0.9 + x / 2, "inn": 0.9 - x / 2}


def figures(rec):
    s = m.sample_cycles(rec, skip=qp.SETTLE, count=None)
    return qp.offset_hysteresis(s["x"], s["bits"])


@pytest.mark.parametrize("offset,hysteresis", [(0.017, 0.010), (-0.017, 0.010),
                                               (0.012, 0.0), (-0.005, 0.024)])
def test_known_offset_and_hysteresis(offset, hysteresis):
    off, hyst, step = figures(record(offset, hysteresis))
    assert step == pytest.approx(0.1 / 25.25, rel=0.01)
    assert off == pytest.approx(offset, abs=step / 2)
    assert hyst == pytest.approx(hysteresis, abs=step)


def test_flip_level_splits_a_chattering_pair():
    x = np.arange(10) * 0.01
    bits = np.array([0, 0, 0, 0, 1, 0, 1, 1, 1, 1])
    assert qp.flip_level(x, bits) == pytest.approx(0.045)


def test_inverted_y_fails():
    with pytest.raises(m.MeasureError):
        figures(record(0.01, 0.004, invert=True))


def test_ramp_off_the_flip_fails():
    with pytest.raises(m.MeasureError):
        figures(record(0.07, 0.0))


def test_bad_vectors():
    with pytest.raises(m.MeasureError):
        qp.offset_hysteresis(np.arange(10.0), np.ones(9))
    with pytest.raises(m.MeasureError):
        qp.flip_level(np.arange(6.0), [0, 0, 2, 1, 1, 1])
    with pytest.raises(m.MeasureError):
        qp.offset_hysteresis(np.arange(10.0), [0] * 5 + [1] * 5)


def test_main_on_files(tmp_path):
    good = tmp_path / "quant_ramp.dat"
    records.write(good, record(-0.02, 0.008), qp.COLUMNS)
    r = subprocess.run([sys.executable, POST, str(good)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    got = dict(ln.split(" = ") for ln in r.stdout.splitlines() if " = " in ln
               and not ln.startswith("#"))
    assert float(got["offset_mv"]) == pytest.approx(-20.0, abs=2.0)
    assert float(got["hysteresis_mv"]) == pytest.approx(8.0, abs=4.0)

    lines = good.read_text().splitlines(keepends=True)
    short = tmp_path / "short.dat"
    short.write_text("".join(lines[:6000]))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("".join(lines[:300] + ["1e-7 0.5\n"] + lines[301:]))
    for bad in (short, garbled, tmp_path / "missing.dat"):
        r = subprocess.run([sys.executable, POST, str(bad)], capture_output=True, text=True)
        assert r.returncode == 1, bad
