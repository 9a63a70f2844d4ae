#!/usr/bin/env python3
"""Figures of the quant_ramp bench: the quantizer's offset and hysteresis, referred to X."""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure as m  # noqa: E402

COLUMNS = ["time", "vdd", "p1d", "yout", "inp", "inn"]
SETTLE = 6          # cycles at the ramp's start


def flip_level(x, bits):
    """X at which Y flips in one monotonic leg of the ramp: the midpoint between the highest
    X that gave Y = 0 and the next sample up, counting the zeros so that a chattering
    sample pair near the flip splits evenly. The leg must hold both decisions."""
    xx = m._vec(x, "x", 4)
    bb = m._vec(bits, "bits", 4)
    if xx.size != bb.size:
        raise m.MeasureError("x and bits differ in length")
    if not np.all((bb == 0) | (bb == 1)):
        raise m.MeasureError("bits must be 0 or 1")
    order = np.argsort(xx)
    xs, bs = xx[order], bb[order]
    if bs[0] != 0 or bs[-1] != 1:
        raise m.MeasureError(f"the ramp over X = {xs[0]:+.4f} .. {xs[-1]:+.4f} V does not take "
                             "Y from 0 below to 1 above (ramp off the flip, or Y inverted)")
    zeros = int(np.count_nonzero(bs == 0))
    return float((xs[zeros - 1] + xs[zeros]) / 2)


def offset_hysteresis(x, bits):
    """Split the record at the top of the ramp; returns (offset, hysteresis, step), all in
    volts of X: offset = (up + down) / 2, hysteresis = up - down, step = median |dX| a cycle."""
    xx = m._vec(x, "x", 8)
    bb = m._vec(bits, "bits", 8)
    if xx.size != bb.size:
        raise m.MeasureError("x and bits differ in length")
    top = int(np.argmax(xx))
    if top < 3 or top > xx.size - 4:
        raise m.MeasureError("the ramp has no rising and falling leg")
    if np.any(np.diff(xx[:top + 1]) <= 0) or np.any(np.diff(xx[top:]) >= 0):
        raise m.MeasureError("X is not monotonic on each leg of the ramp")
    up = flip_level(xx[:top + 1], bb[:top + 1])
    down = flip_level(xx[top:], bb[top:])
    step = float(np.median(np.abs(np.diff(xx))))
    return (up + down) / 2, up - down, step


def main(path=None):
    if path is None:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "quant_ramp.dat")
    print(f"# reading {path}", flush=True)
    try:
        rec = m.read_wrdata(path, COLUMNS)
        s = m.sample_cycles(rec, skip=SETTLE, count=None)
        offset, hyst, step = offset_hysteresis(s["x"], s["bits"])
    except m.MeasureError as e:
        print(f"quant_ramp_post: {e}", file=sys.stderr)
        return 1
    print(f"# {s['x'].size} decisions, X from {s['x'].min():+.4f} to {s['x'].max():+.4f} V, "
          f"{1e3 * step:.2f} mV a cycle")
    report(offset, hyst)
    return 0


def report(offset, hyst):
    """Print the flips and the figures, offset and hysteresis in V of X."""
    print(f"# flips at X = {1e3 * (offset + hyst / 2):+.2f} mV going up, "
          f"{1e3 * (offset - hyst / 2):+.2f} mV going down")
    print(f"offset_mv = {1e3 * offset:.4g}")
    print(f"hysteresis_mv = {1e3 * hyst:.4g}")


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
