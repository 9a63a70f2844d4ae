#!/usr/bin/env python3
"""Figures of the int1_transfer bench: the first integrator's charge transfer."""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure as m  # noqa: E402

PRIMING = 24          # cycles before the first group
POINTS = 44           # eleven groups of four cycles
FULL_STEP_V = 1.7     # the largest X - Y at -3 dBFS, the departure's scale
COLUMNS = ["time", "v1p", "v1n", "v2p", "v2n", "p1d", "dp", "dn", "inp", "inn", "vrefp",
           "vrefn", "vdd"]


def transfer_fit(u, dv1, v1, v2, full_step=FULL_STEP_V):
    """Fit the change of V1 per cycle against u = X - Y.

    The line is dV1 = c0 + k1 u + b1 V1 + b2 V2: the state terms carry the integrator's
    finite-gain leakage and the resonator's feedback, both linear in the loop, and V1 and V2
    are the states at the start of the cycle. Its departure is the largest residue over the
    points against k1 full_step, in ppm. The polynomial fit adds u^2 and u^3 to the same
    terms, and a3 = c3 / k1 (per V^2) is its third-order coefficient, dV1 = k1 (u + a3 u^3).
    Returns a dict: k1, dev_ppm, a3_per_v2, a2_per_v, residue (per point, V)."""
    uu = m._vec(u, "u", 8)
    dv = m._vec(dv1, "dv1", 8)
    s1 = m._vec(v1, "v1", 8)
    s2 = m._vec(v2, "v2", 8)
    if not uu.size == dv.size == s1.size == s2.size:
        raise m.MeasureError("u, dv1, v1 and v2 differ in length")
    if np.ptp(uu) < 1.0:
        raise m.MeasureError(f"u spans {np.ptp(uu):.3g} V: too little for a fit")
    full = m._num(full_step, "full_step")
    # a state that never moved carries no term (it would repeat the constant)
    states = [s for s in (s1, s2) if np.ptp(s) > 1e-9]
    one = np.ones_like(uu)
    line = np.column_stack([one, uu] + states)
    poly = np.column_stack([one, uu] + states + [uu ** 2, uu ** 3])
    if np.linalg.matrix_rank(poly) < poly.shape[1]:
        raise m.MeasureError("the points do not determine the fit (too few distinct u?)")
    c, *_ = np.linalg.lstsq(line, dv, rcond=None)
    residue = dv - line @ c
    k1 = float(c[1])
    if k1 <= 0:
        raise m.MeasureError(f"fitted gain k1 = {k1:.4g}: inverted or stuck integrator")
    p, *_ = np.linalg.lstsq(poly, dv, rcond=None)
    return {"k1": k1,
            "dev_ppm": 1e6 * float(np.max(np.abs(residue))) / (k1 * full),
            "a3_per_v2": float(p[-1] / p[1]),
            "a2_per_v": float(p[-2] / p[1]),
            "residue": residue}


def cycle_points(rec, priming=PRIMING, points=POINTS):
    """Per cycle n of the groups: u = X - Y at the pins, dV1 = V1[n+1] - V1[n], V1[n], V2[n].

    V1, V2 and X are sampled as the tone bench samples them (measure.sample_cycles); Y is
    the DAC select in P2 (DP high: +1, DN high: -1, read a quarter period after the P1D
    fall) times VREFP - VREFN near the end of P2."""
    s = m.sample_cycles(rec, skip=priming, count=points + 1)
    fall, period = s["fall"][:-1], s["period"]
    ty = fall + period / 4
    dp = m.at_times(rec["time"], rec["dp"], ty, "dp")
    dn = m.at_times(rec["time"], rec["dn"], ty, "dn")
    half = m.at_times(rec["time"], rec["vdd"], ty, "vdd") / 2
    if np.any((dp > half) == (dn > half)):
        raise m.MeasureError("DP and DN both high or both low in a P2")
    tr = fall + 0.45 * period
    vref = (m.at_times(rec["time"], rec["vrefp"], tr, "vrefp")
            - m.at_times(rec["time"], rec["vrefn"], tr, "vrefn"))
    y = np.where(dp > half, vref, -vref)
    return {"u": s["x"][:-1] - y, "dv1": np.diff(s["v1"]), "v1": s["v1"][:-1],
            "v2": s["v2"][:-1], "x": s["x"][:-1], "y": y}


def main(path=None):
    if path is None:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "int1_transfer.dat")
    print(f"# reading {path}", flush=True)
    try:
        rec = m.read_wrdata(path, COLUMNS)
        pts = cycle_points(rec)
        fit = transfer_fit(pts["u"], pts["dv1"], pts["v1"], pts["v2"])
    except m.MeasureError as e:
        print(f"int1_transfer_post: {e}", file=sys.stderr)
        return 1
    print("#      x       y        u      dv1     v1[n]   residue/ppm")
    for i in np.argsort(pts["u"]):
        print(f"# {pts['x'][i]:+.4f} {pts['y'][i]:+.4f} {pts['u'][i]:+.4f} {pts['dv1'][i]:+.6f}"
              f" {pts['v1'][i]:+.4f} {1e6 * fit['residue'][i] / (fit['k1'] * FULL_STEP_V):+8.1f}")
    print(f"# V1 within {pts['v1'].min():+.3f} .. {pts['v1'].max():+.3f} V, V2 within "
          f"{pts['v2'].min():+.3f} .. {pts['v2'].max():+.3f} V")
    print(f"# a3 = {fit['a3_per_v2']:+.4g} /V^2, a2 = {fit['a2_per_v']:+.4g} /V (signed)")
    print(f"transfer_k1 = {fit['k1']:.6f}")
    print(f"transfer_dev_ppm = {fit['dev_ppm']:.4g}")
    print(f"transfer_a3_ppm = {1e6 * abs(fit['a3_per_v2']):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
