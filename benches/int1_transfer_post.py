#!/usr/bin/env python3
"""Figures of the int1_transfer bench: the first integrator's charge transfer."""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure as m  # noqa: E402
import transfer_steps as steps  # noqa: E402

PRIMING = steps.PRIMING
POINTS = steps.POINTS
FULL_STEP_V = 1.7     # the largest X - Y at -3 dBFS, the departure's scale
TONE_V = 0.7071       # a -3 dBFS tone's amplitude (full scale 1.0 V)
DRIFT_DEGREE = 6      # Legendre polynomials of the point's index taken as drift
HOLD_BEFORE_S = 1e-9  # V1 and V2 are read this long before P1 opens
SLOPE_SPAN_S = 20e-9  # X's slope is read over this time before P1 opens
COLUMNS = ["time", "v1p", "v1n", "v2p", "v2n", "p1", "p1d", "dp", "dn", "inp", "inn", "xps",
           "xns", "vrefp", "vrefn", "vdd"]


def transfer_fit(x, y, dv1, v1, v2, full_step=FULL_STEP_V, drift=DRIFT_DEGREE, xdot=None):
    """Fit the change of V1 per cycle against the input X, the DAC level Y and the states.

    The linear fit is dV1 = c0 + kx X - ky Y + b1 V1 + b2 V2 + drift: the state terms carry
    the integrator's finite-gain leakage and the resonator's feedback, and kx apart from ky
    is a gain error of the input path against the DAC, linear in the loop (it moves the
    modulator's gain, not its harmonics). k1 is the mean of kx and ky. The departure is the
    largest residue over the points against k1 full_step, in ppm.

    The drift is a sum of Legendre polynomials of degree 1 to `drift` in the point's index:
    the extraction still settles slowly after the priming cycles, and since X and Y are
    drawn independently of time, a smooth drift does not leak into their terms.
    The cubic fit adds X^2, u^2, X^3 and u^3 (u = X - Y) to the same terms, with coefficients
    k1 (a2x, a2u, a3x, a3u). In band Y follows X and Y^2 = 1, so u^3 reads as -2 X^3 there and
    the loop sees the cubic a3 = a3x - 2 a3u: its third harmonic at amplitude A is about
    a3 A^2 / 4 of the fundamental (design notes).
    a3_se, a3x_se and a3u_se are standard errors from the cubic fit's residues.
    With xdot, X's slope at the sampling instant (V/s), both fits also take the tracking
    delay of the input branch, -k1 (d0 + d1 |X| + d2 X^2) xdot: d0 is a plain delay (a
    phase shift of the input), and d1 and d2, the delay's change with the input's level
    (the switches' on-resistance peaks at mid-rail), give the branch's own odd harmonics.
    Returns a dict: k1, kx, ky, dev_ppm, a3x, a3u, a3 (per V^2), their standard errors,
    delay_s, delay1_s (s per V) and delay2_s (s per V^2) with theirs when xdot is given,
    residue (per point, V)."""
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
    if xdot is not None:
        xd = m._vec(xdot, "xdot", 10)
        if xd.size != xx.size:
            raise m.MeasureError("xdot and x differ in length")
        states += [xd, np.abs(xx) * xd, xx ** 2 * xd]
    one = np.ones_like(uu)
    t = np.linspace(-1.0, 1.0, uu.size)
    slow = [np.polynomial.legendre.Legendre.basis(k)(t) for k in range(1, int(drift) + 1)]
    line = np.column_stack([one, xx, yy] + states + slow)
    cubic = np.column_stack([one, xx, yy] + states + slow + [xx ** 2, uu ** 2, xx ** 3, uu ** 3])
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
    # Take the standard errors from the cubic fit's residues
    rc = dv - cubic @ p
    dof = uu.size - cubic.shape[1]
    if dof <= 0:
        raise m.MeasureError(f"{uu.size} points for {cubic.shape[1]} terms: no standard error")
    cov = (rc @ rc / dof) * np.linalg.inv(cubic.T @ cubic)
    g = np.zeros(cubic.shape[1])
    g[-2], g[-1] = 1.0, -2.0
    delays = {}
    if xdot is not None:
        # the delay terms are the last three states, ahead of the drift's columns
        i = 3 + len(states) - 3
        for j, name in enumerate(("delay", "delay1", "delay2")):
            delays[name + "_s"] = -float(p[i + j]) / k1_cubic
            delays[name + "_se_s"] = float(np.sqrt(cov[i + j, i + j])) / k1_cubic
    return {**delays, "k1": k1, "kx": kx, "ky": ky,
            "dev_ppm": 1e6 * float(np.max(np.abs(residue))) / (k1 * full),
            "a3x": a3x, "a3u": a3u, "a3": a3x - 2 * a3u,
            "a3_se": float(np.sqrt(g @ cov @ g)) / k1_cubic,
            "a3x_se": float(np.sqrt(cov[-2, -2])) / k1_cubic,
            "a3u_se": float(np.sqrt(cov[-1, -1])) / k1_cubic,
            "residue": residue}


def h3_dbc(a3, amplitude=TONE_V):
    """Third harmonic of a tone of the given amplitude through X + a3 X^3, in dBc."""
    return 20 * np.log10(max(abs(a3) * amplitude ** 2 / 4, 1e-15))


def cycle_points(rec, priming=PRIMING, points=POINTS):
    """Per cycle n of the points: u = X - Y, dV1 = V1[n+1] - V1[n], V1[n], V2[n].

    V1 and V2 are read HOLD_BEFORE_S before each P1 fall, where the summer and Cs2 take them:
    later, the P1 switches' charge still moves OTA1's output by a few hundred microvolts,
    which depends on V1 and would read as a change of the transfer. X is read at the
    bench's sources (XPS - XNS) as P1 opens; Y is the DAC select in P2 (DP high: +1,
    DN high: -1, read a quarter period after the P1D fall) times VREFP - VREFN near the end
    of P2. xdot is X's slope over the SLOPE_SPAN_S before P1 opens (V/s)."""
    s = m.sample_cycles(rec, skip=priming, count=points + 1)
    fall, period = s["fall"][:-1], s["period"]
    t = rec["time"]
    opens = m.falling_edges(t, rec["p1"], rec["vdd"])
    k = np.searchsorted(opens, s["fall"]) - 1
    if np.any(k < 0) or np.any(s["fall"] - opens[np.maximum(k, 0)] > period / 4):
        raise m.MeasureError("no P1 fall in the quarter period before a P1D fall")
    hold = opens[k] - HOLD_BEFORE_S
    v1 = m.at_times(t, rec["v1p"], hold, "v1p") - m.at_times(t, rec["v1n"], hold, "v1n")
    v2 = m.at_times(t, rec["v2p"], hold, "v2p") - m.at_times(t, rec["v2n"], hold, "v2n")
    ty = fall + period / 4
    dp = m.at_times(t, rec["dp"], ty, "dp")
    dn = m.at_times(t, rec["dn"], ty, "dn")
    half = m.at_times(t, rec["vdd"], ty, "vdd") / 2
    if np.any((dp > half) == (dn > half)):
        raise m.MeasureError("DP and DN both high or both low in a P2")
    tr = fall + 0.45 * period
    vref = (m.at_times(t, rec["vrefp"], tr, "vrefp")
            - m.at_times(t, rec["vrefn"], tr, "vrefn"))
    y = np.where(dp > half, vref, -vref)
    # Read X and its slope at the sources as P1 opens
    sample = opens[k[:-1]]
    x = (m.at_times(t, rec["xps"], sample, "xps") - m.at_times(t, rec["xns"], sample, "xns"))
    early = sample - SLOPE_SPAN_S
    x_early = (m.at_times(t, rec["xps"], early, "xps")
               - m.at_times(t, rec["xns"], early, "xns"))
    return {"u": x - y, "dv1": np.diff(v1), "v1": v1[:-1], "v2": v2[:-1], "x": x, "y": y,
            "xdot": (x - x_early) / SLOPE_SPAN_S}


def main(path=None):
    if path is None:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "int1_transfer.dat")
    print(f"# reading {path}", flush=True)
    try:
        rec = m.read_wrdata(path, COLUMNS)
        pts = cycle_points(rec)
        fit = transfer_fit(pts["x"], pts["y"], pts["dv1"], pts["v1"], pts["v2"],
                           xdot=pts["xdot"])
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
    for part in ("x", "u"):
        print(f"transfer_cubic_{part}_ppm = {1e6 * fit['a3' + part]:.4g}")
        print(f"transfer_cubic_{part}_se_ppm = {1e6 * fit['a3' + part + '_se']:.4g}")
    for name in ("delay", "delay1", "delay2"):
        print(f"transfer_{name}_ns = {1e9 * fit[name + '_s']:.4g}")
        print(f"transfer_{name}_se_ns = {1e9 * fit[name + '_se_s']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
