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
TONE_V = 0.7071       # a -3 dBFS tone's amplitude (full scale 1.0 V)
COLUMNS = ["time", "v1p", "v1n", "v2p", "v2n", "p1d", "dp", "dn", "inp", "inn", "xps", "xns",
           "vrefp", "vrefn", "vdd"]


def transfer_fit(x, y, dv1, v1, v2, full_step=FULL_STEP_V):
    """Fit the change of V1 per cycle against the input X, the DAC level Y and the states.

    The linear fit is dV1 = c0 + kx X - ky Y + b1 V1 + b2 V2: the state terms carry the
    integrator's finite-gain leakage and the resonator's feedback, and kx apart from ky is a
    gain error of the input path against the DAC, linear in the loop (it moves the
    modulator's gain, not its harmonics). k1 is the mean of kx and ky. The departure is the
    largest residue over the points against k1 full_step, in ppm.

    Both fits also take a drift, linear and quadratic in the cycle's index: the extracted
    record at ss_cold still drifts (design notes), and since the groups follow one another
    in time, a drift would otherwise read as a polynomial in X.
    The cubic fit adds X^2, u^2, X^3 and u^3 (u = X - Y) to the same terms, with coefficients
    k1 (a2x, a2u, a3x, a3u). In band Y follows X and Y^2 = 1, so u^3 reads as -2 X^3 there and
    the loop sees the cubic a3 = a3x - 2 a3u: its third harmonic at amplitude A is about
    a3 A^2 / 4 of the fundamental (design notes).
    a3_se is the standard error of a3 from the cubic fit's residues.
    Returns a dict: k1, kx, ky, dev_ppm, a3x, a3u, a3, a3_se (per V^2), residue (per point,
    V)."""
    xx = m._vec(x, "x", 10)
    yy = m._vec(y, "y", 10)
    dv = m._vec(dv1, "dv1", 10)
    s1 = m._vec(v1, "v1", 10)
    s2 = m._vec(v2, "v2", 10)
    if not xx.size == yy.size == dv.size == s1.size == s2.size:
        raise m.MeasureError("x, y, dv1, v1 and v2 differ in length")
    uu = xx - yy
    if np.ptp(uu) < 1.0 or np.ptp(yy) < 1.0:
        raise m.MeasureError(f"X - Y spans {np.ptp(uu):.3g} V and Y {np.ptp(yy):.3g} V: "
                             "too little for a fit")
    full = m._num(full_step, "full_step")
    # drop a state that never moved (it would repeat the constant)
    states = [s for s in (s1, s2) if np.ptp(s) > 1e-9]
    one = np.ones_like(uu)
    t = np.arange(uu.size) / uu.size
    line = np.column_stack([one, xx, yy] + states + [t, t ** 2])
    cubic = np.column_stack([one, xx, yy] + states + [t, t ** 2,
                                                      xx ** 2, uu ** 2, xx ** 3, uu ** 3])
    if np.linalg.matrix_rank(cubic) < cubic.shape[1]:
        raise m.MeasureError("the points do not determine the fit (too few distinct X?)")
    c, *_ = np.linalg.lstsq(line, dv, rcond=None)
    residue = dv - line @ c
    kx, ky = float(c[1]), -float(c[2])
    if kx <= 0 or ky <= 0:
        raise m.MeasureError(f"fitted gains kx = {kx:.4g}, ky = {ky:.4g}: inverted or stuck "
                             "integrator")
    k1 = (kx + ky) / 2
    p, *_ = np.linalg.lstsq(cubic, dv, rcond=None)
    k1_cubic = (p[1] - p[2]) / 2
    a3x, a3u = float(p[-2] / k1_cubic), float(p[-1] / k1_cubic)
    # standard error of a3x - 2 a3u from the cubic fit's residues
    rc = dv - cubic @ p
    dof = uu.size - cubic.shape[1]
    g = np.zeros(cubic.shape[1])
    g[-2], g[-1] = 1.0, -2.0
    a3_se = float("inf")
    if dof > 0:
        cov = (rc @ rc / dof) * np.linalg.inv(cubic.T @ cubic)
        a3_se = float(np.sqrt(g @ cov @ g)) / k1_cubic
    return {"k1": k1, "kx": kx, "ky": ky,
            "dev_ppm": 1e6 * float(np.max(np.abs(residue))) / (k1 * full),
            "a3x": a3x, "a3u": a3u, "a3": a3x - 2 * a3u, "a3_se": a3_se,
            "residue": residue}


def h3_dbc(a3, amplitude=TONE_V):
    """Third harmonic of a tone of the given amplitude through X + a3 X^3, in dBc."""
    return 20 * np.log10(max(abs(a3) * amplitude ** 2 / 4, 1e-15))


def cycle_points(rec, priming=PRIMING, points=POINTS):
    """Per cycle n of the groups: u = X - Y, dV1 = V1[n+1] - V1[n], V1[n], V2[n].

    V1 and V2 are sampled as the tone bench samples them (measure.sample_cycles), X at the
    bench's sources (XPS - XNS) at the P1D fall; Y is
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
    x = (m.at_times(rec["time"], rec["xps"], fall, "xps")
         - m.at_times(rec["time"], rec["xns"], fall, "xns"))
    return {"u": x - y, "dv1": np.diff(s["v1"]), "v1": s["v1"][:-1],
            "v2": s["v2"][:-1], "x": x, "y": y}


def main(path=None):
    if path is None:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "int1_transfer.dat")
    print(f"# reading {path}", flush=True)
    try:
        rec = m.read_wrdata(path, COLUMNS)
        pts = cycle_points(rec)
        fit = transfer_fit(pts["x"], pts["y"], pts["dv1"], pts["v1"], pts["v2"])
    except m.MeasureError as e:
        print(f"int1_transfer_post: {e}", file=sys.stderr)
        return 1
    print("#      x       y        u      dv1     v1[n]   residue/ppm")
    for i in np.argsort(pts["u"]):
        print(f"# {pts['x'][i]:+.4f} {pts['y'][i]:+.4f} {pts['u'][i]:+.4f} {pts['dv1'][i]:+.6f}"
              f" {pts['v1'][i]:+.4f} {1e6 * fit['residue'][i] / (fit['k1'] * FULL_STEP_V):+8.1f}")
    print(f"# V1 within {pts['v1'].min():+.3f} .. {pts['v1'].max():+.3f} V, V2 within "
          f"{pts['v2'].min():+.3f} .. {pts['v2'].max():+.3f} V")
    print(f"# kx = {fit['kx']:.6f}, ky = {fit['ky']:.6f} (input path against DAC: "
          f"{1e6 * (fit['kx'] / fit['ky'] - 1):+.0f} ppm)")
    print(f"# a3x = {fit['a3x']:+.4g} /V^2, a3u = {fit['a3u']:+.4g} /V^2: in-band cubic "
          f"{fit['a3']:+.4g} /V^2, third harmonic about {h3_dbc(fit['a3']):.1f} dBc at -3 dBFS")
    print(f"transfer_k1 = {fit['k1']:.6f}")
    print(f"transfer_dev_ppm = {fit['dev_ppm']:.4g}")
    print(f"transfer_cubic_ppm = {1e6 * abs(fit['a3']):.4g}")
    print(f"transfer_cubic_se_ppm = {1e6 * fit['a3_se']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
