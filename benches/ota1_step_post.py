#!/usr/bin/env python3
"""Figures of benches/blocks/ota1_step.sp from the ota1_step.dat it wrote
(in $SIGNOFF_DIR under signoff, else in the cwd).

For each of the last two P2 phases (one step of X - Y = +1.7 V, one of -1.7 V):
  held V1     = V1 just before P1D falls in the next cycle (what Cs2 and the summer take)
  slew_ns     = time in P2 with |Vid| > 0.2 V, Vid = OTA1 input differential
  settle_ns   = from the DAC edge (DP or DN at VDD/2) to the last time in P2 that
                |V1 - V1(end of P2)| > 1 mV
  residue_mv  = |V1(end of P2) - held|
  step_error_mv = |(held - held of the cycle before) - k1 (X - Y)|, k1 = 1/5,
                  X = INP - INN when P1D falls, Y = +-(VREFP - VREFN) in P2
  v1_max_v, v1_min_v = extremes of V1P and V1N over both cycles
Prints the worse of the two steps as name = number; exits 1 on missing or short data.
"""
import os
import sys
import numpy as np

K1 = 0.2
VID_SLEW = 0.2
TOL = 1e-3


def load(path):
    """wrdata table with a header line of vector names; returns (names, columns)."""
    with open(path) as f:
        names = f.readline().split()
        d = np.loadtxt(f, ndmin=2)
    if d.shape[0] < 100 or d.shape[1] != len(names):
        raise SystemExit(f"ota1_step_post: {path}: too few samples or a garbled table")
    return names, d


def crossings(t, v, level, rising=True):
    s = (v > level) if rising else (v < level)
    idx = np.nonzero(~s[:-1] & s[1:])[0]
    return t[idx + 1]


def at(t, v, tq):
    return float(np.interp(tq, t, v))


def main(path=None):
    if path is None:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ota1_step.dat")
    names, d = load(path)
    t = d[:, 0]
    col = {n.lower(): d[:, i] for i, n in enumerate(names)}
    v1 = col["v(v1p)"] - col["v(v1n)"]
    vid = col["v(xint1.gn)"] - col["v(xint1.gp)"]
    vdd = float(np.median(col["v(vdd)"]))
    p1d_fall = crossings(t, col["v(p1d)"], vdd / 2, rising=False)
    p2_rise = crossings(t, col["v(p2)"], vdd / 2, rising=True)
    p2_fall = crossings(t, col["v(p2)"], vdd / 2, rising=False)
    if len(p2_rise) < 4 or len(p1d_fall) < 4:
        raise SystemExit("ota1_step_post: too few clock phases in the record")
    res = []
    for k in (-2, -1):
        tr, tf = p2_rise[k - 1], p2_fall[k - 1]       # the P2 before the last one, and the last
        # the P1D falls that bracket this P2: the sample before it and the one after it
        before = p1d_fall[p1d_fall < tr][-1]
        after = p1d_fall[p1d_fall > tf]
        if len(after) == 0:
            raise SystemExit("ota1_step_post: no P1D fall after the step")
        after = after[0]
        hold_t, prev_t = after - 1e-9, before - 1e-9
        held = at(t, v1, hold_t)
        prev = at(t, v1, prev_t)
        x = at(t, col["v(inp)"] - col["v(inn)"], before)
        m = (t > tr) & (t < tf)
        dp = at(t, col["v(dp)"], tr + 10e-9) > vdd / 2
        dn = at(t, col["v(dn)"], tr + 10e-9) > vdd / 2
        if dp == dn:
            raise SystemExit("ota1_step_post: DP and DN both high or both low in P2")
        vref = at(t, col["v(vrefp)"] - col["v(vrefn)"], tr + 10e-9)
        y = vref if dp else -vref
        edge = crossings(t, col["v(dp)"] if dp else col["v(dn)"], vdd / 2, True)
        edge = edge[(edge > tr - 5e-9) & (edge < tf)]
        if len(edge) == 0:
            raise SystemExit("ota1_step_post: no DAC edge in P2")
        tdac = edge[0]
        sl = (np.abs(vid) > VID_SLEW).astype(float)
        slew = float(np.trapezoid(sl[m], t[m]))
        w = (t > tdac) & (t < tf - 0.5e-9)
        out = np.abs(v1[w] - at(t, v1, tf - 0.5e-9)) > TOL
        settle = float(t[w][np.nonzero(out)[0][-1]] - tdac) if out.any() else 0.0
        residue = abs(at(t, v1, tf - 0.5e-9) - held)
        err = abs((held - prev) - K1 * (x - y))
        res.append(dict(slew_ns=slew * 1e9, settle_ns=settle * 1e9, residue_mv=residue * 1e3,
                        step_error_mv=err * 1e3, step_v=held - prev, ideal_v=K1 * (x - y)))
    w = t > p2_rise[-3]
    out = dict(slew_ns=max(r["slew_ns"] for r in res),
               settle_ns=max(r["settle_ns"] for r in res),
               residue_mv=max(r["residue_mv"] for r in res),
               step_error_mv=max(r["step_error_mv"] for r in res),
               v1_max_v=float(max(col["v(v1p)"][w].max(), col["v(v1n)"][w].max())),
               v1_min_v=float(min(col["v(v1p)"][w].min(), col["v(v1n)"][w].min())))
    for r in res:
        print(f"# step {r['step_v']:+.5f} V against ideal {r['ideal_v']:+.5f} V")
    for k, v in out.items():
        print(f"{k} = {v:.4g}")


if __name__ == "__main__":
    main(*sys.argv[1:])
