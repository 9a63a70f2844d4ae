#!/usr/bin/env python3
"""Figures of the ota1_step bench: slewing and linear settling of the first integrator at
three step sizes, and the extremes of OTA1's outputs in the largest steps.

Each size (tag 03, 10, 17 for X - Y = +-0.3, +-1.0, +-1.7 V) is judged on four steps, two of
each sign, and the worst of them is printed:
  slew<tag>_ns      time from the DAC edge to the end of P2 with |V(GN) - V(GP)| > 0.2 V
  tau<tag>_ns       time constant of V1 = vf + a exp(-t / tau), fitted from 25 ns after
                    slewing ends to the end of P2
  residue<tag>_ppm  vf - V1 at the end of P2, per unit of the ideal step k1 (X - Y)
  ntau<tag>         -ln(residue): the time constants that the step had
  error<tag>_ppm    |held step - ideal step|, per unit of the ideal step; the ideal step
                    includes the resonator's -g1 V2, and V1 is held 2 ns before P1 opens
  v1_max_v, v1_min_v  extremes of V1P and V1N over the two steps between +0.01 and +0.35 V
"""
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import measure as m  # noqa: E402
from loop import G_BUILT, K1, K2  # noqa: E402

COLUMNS = ["time", "v1p", "v1n", "v2p", "v2n", "xint1.gp", "xint1.gn", "p1", "p1d", "p2",
           "dp", "dn", "inp", "inn", "vrefp", "vrefn", "vdd"]

# Step sizes: figure tag, |X - Y| in V, first cycle of the four that are measured
SIZES = (("03", 0.3, 28), ("10", 1.0, 36), ("17", 1.7, 44))
KICK_CYCLES = (44, 45)          # V1 from +0.01 to +0.35 V and back
KICK_LEVELS_V = (0.01, 0.35)    # V1 sampled before each of them
KICK_TOL_V = 0.03
SLEW_VID_V = 0.2                # OTA1's input pair over 80% steered
HOLD_BEFORE_S = 2e-9            # V1 held: late in P1, before P1 opens
FIT_DELAY_S = 25e-9             # the fit starts this long after the DAC edge or slewing
END_BEFORE_S = 0.5e-9           # end of P2: its VDD/2 crossing less this
FIT_GRID_S = 0.1e-9


def exp_fit(t, v):
    """Least-squares fit of v = vf + a exp(-(t - t[0]) / tau) on a uniform resample of t.

    Returns (tau, vf, a, rms). tau is searched on a log grid from 0.2 ns to 1 us and refined
    by golden section; vf and a are linear for a given tau."""
    tt = m._vec(t, "time", 8)
    vv = m._vec(v, "v1", 8)
    if tt.size != vv.size:
        raise m.MeasureError("time and v1 differ in length")
    if tt[-1] - tt[0] < 5e-9:
        raise m.MeasureError(f"fit window of {1e9 * (tt[-1] - tt[0]):.3g} ns: too short")
    grid = np.arange(tt[0], tt[-1], FIT_GRID_S)
    vg = np.interp(grid, tt, vv)
    x = grid - grid[0]

    def solve(tau):
        basis = np.column_stack([np.ones_like(x), np.exp(-x / tau)])
        c, *_ = np.linalg.lstsq(basis, vg, rcond=None)
        return float(np.sum((basis @ c - vg) ** 2)), c

    taus = np.geomspace(0.2e-9, 1e-6, 241)
    sse = [solve(tau)[0] for tau in taus]
    i = int(np.argmin(sse))
    lo, hi = math.log(taus[max(i - 1, 0)]), math.log(taus[min(i + 1, taus.size - 1)])
    g = (math.sqrt(5) - 1) / 2
    a, b = hi - g * (hi - lo), lo + g * (hi - lo)
    fa, fb = solve(math.exp(a))[0], solve(math.exp(b))[0]
    for _ in range(60):
        if fa < fb:
            hi, b, fb = b, a, fa
            a = hi - g * (hi - lo)
            fa = solve(math.exp(a))[0]
        else:
            lo, a, fa = a, b, fb
            b = lo + g * (hi - lo)
            fb = solve(math.exp(b))[0]
    tau = math.exp((lo + hi) / 2)
    s, c = solve(tau)
    return tau, float(c[0]), float(c[1]), math.sqrt(s / x.size)


def time_above(t, v, level, t0, t1):
    """Time within [t0, t1] during which |v| > level (linear interpolation)."""
    tt = m._vec(t, "time", 2)
    vv = m._vec(v, "v", 2)
    if t1 <= t0:
        raise m.MeasureError("empty interval")
    grid = np.arange(t0, t1, FIT_GRID_S / 10)
    return float(np.count_nonzero(np.abs(np.interp(grid, tt, vv)) > level)) * FIT_GRID_S / 10


def rising(t, v, level, t0, t1):
    """First rising crossing of level within (t0, t1), linearly interpolated, or None."""
    sel = np.nonzero((t > t0) & (t < t1))[0]
    for i in sel[1:]:
        if v[i - 1] <= level < v[i]:
            return float(t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
    return None


def falling(t, v, level, t0, t1):
    return rising(t, -v, -level, t0, t1)


def step_figures(rec, falls, n):
    """Figures of the step of cycle n (its P2), between the P1D falls n and n + 1."""
    t = rec["time"]
    v1 = rec["v1p"] - rec["v1n"]
    vid = rec["xint1.gn"] - rec["xint1.gp"]
    half = float(np.median(rec["vdd"])) / 2
    if n + 2 > falls.size:
        raise m.MeasureError(f"cycle {n}: the record ends before the next sample")
    tr = rising(t, rec["p2"], half, falls[n], falls[n + 1])
    tf = falling(t, rec["p2"], half, falls[n], falls[n + 1])
    if tr is None or tf is None or tf <= tr:
        raise m.MeasureError(f"cycle {n}: no P2 between its P1D falls")
    tmid = (tr + tf) / 2
    dp = m.at_times(t, rec["dp"], [tmid], "dp")[0] > half
    dn = m.at_times(t, rec["dn"], [tmid], "dn")[0] > half
    if dp == dn:
        raise m.MeasureError(f"cycle {n}: DP and DN both high or both low in P2")
    tdac = rising(t, rec["dp"] if dp else rec["dn"], half, tr - 5e-9, tmid)
    if tdac is None:
        raise m.MeasureError(f"cycle {n}: no DAC edge in P2")
    holds = []
    for k in (n, n + 1):
        p1 = falling(t, rec["p1"], half, falls[k] - 20e-9, falls[k])
        if p1 is None:
            raise m.MeasureError(f"cycle {k}: no P1 fall before P1D's")
        holds.append(p1 - HOLD_BEFORE_S)
    before, after = m.at_times(t, v1, holds, "v1")
    x = (m.at_times(t, rec["inp"], [falls[n]], "inp")
         - m.at_times(t, rec["inn"], [falls[n]], "inn"))[0]
    vref = (m.at_times(t, rec["vrefp"], [tmid], "vrefp")
            - m.at_times(t, rec["vrefn"], [tmid], "vrefn"))[0]
    y = vref if dp else -vref
    v2 = (m.at_times(t, rec["v2p"], [falls[n] - m.V_BEFORE_S], "v2p")
          - m.at_times(t, rec["v2n"], [falls[n] - m.V_BEFORE_S], "v2n"))[0]
    ideal = K1 * (x - y) - G_BUILT / K2 * v2
    tend = tf - END_BEFORE_S
    slew = time_above(t, vid, SLEW_VID_V, tdac, tend)
    start = tdac + slew + FIT_DELAY_S
    sel = (t >= start) & (t <= tend)
    tau, vf, a, rms = exp_fit(np.append(t[sel], tend),
                              np.append(v1[sel], m.at_times(t, v1, [tend], "v1")))
    residue = abs(a) * math.exp(-(tend - start) / tau)
    rel = residue / abs(ideal)
    return {"x": x, "y": y, "u": x - y, "v1": before, "v2": v2, "step": after - before,
            "ideal": ideal, "slew_ns": 1e9 * slew, "tau_ns": 1e9 * tau,
            "residue_ppm": 1e6 * rel, "ntau": -math.log(rel) if rel > 0 else math.inf,
            "error_ppm": 1e6 * (after - before - ideal) / abs(ideal),
            "fit_rms_uv": 1e6 * rms}


def worst(steps):
    """The worst of a size's steps, figure by figure: longest slewing, slowest time
    constant, largest residue (fewest time constants), largest step error."""
    if not steps:
        raise m.MeasureError("no steps to judge")
    return {"slew_ns": max(s["slew_ns"] for s in steps),
            "tau_ns": max(s["tau_ns"] for s in steps),
            "residue_ppm": max(s["residue_ppm"] for s in steps),
            "ntau": min(s["ntau"] for s in steps),
            "error_ppm": max(abs(s["error_ppm"]) for s in steps)}


def kick_extremes(rec, falls, cycles=KICK_CYCLES, levels=KICK_LEVELS_V, tol=KICK_TOL_V):
    """Extremes of either OTA1 output from the P1D fall of the first kick cycle to the one
    after the last; the sampled V1 before each cycle must sit at its level within tol."""
    s = [float(v) for v in m.at_times(rec["time"], rec["v1p"] - rec["v1n"],
                                      falls[list(cycles)] - m.V_BEFORE_S, "v1")]
    for c, v, lv in zip(cycles, s, levels):
        if abs(v - lv) > tol:
            raise m.MeasureError(f"V1 sampled before cycle {c} is {v:+.4f} V, not "
                                 f"{lv:+.3f} V: the bench's V1 levels are off")
    t0, t1 = falls[cycles[0]], falls[cycles[-1] + 1]
    hi = max(m.window_slice(rec, t0, t1, "v1p").max(), m.window_slice(rec, t0, t1, "v1n").max())
    lo = min(m.window_slice(rec, t0, t1, "v1p").min(), m.window_slice(rec, t0, t1, "v1n").min())
    return float(hi), float(lo), s


def figures(rec, sizes=SIZES):
    """Every figure of the bench from a record: {name: value} and the per-step table."""
    falls = m.falling_edges(rec["time"], rec["p1d"], rec["vdd"])
    out, table = {}, []
    for tag, size, first in sizes:
        steps = [step_figures(rec, falls, n) for n in range(first, first + 4)]
        for n, s in zip(range(first, first + 4), steps):
            if abs(abs(s["u"]) - size) > 0.05 * size:
                raise m.MeasureError(f"cycle {n}: X - Y = {s['u']:+.3f} V, not +-{size} V")
            table.append((n, s))
        w = worst(steps)
        out[f"slew{tag}_ns"] = w["slew_ns"]
        out[f"tau{tag}_ns"] = w["tau_ns"]
        out[f"residue{tag}_ppm"] = w["residue_ppm"]
        out[f"ntau{tag}"] = w["ntau"]
        out[f"error{tag}_ppm"] = w["error_ppm"]
    hi, lo, _ = kick_extremes(rec, falls)
    out["v1_max_v"], out["v1_min_v"] = hi, lo
    return out, table


def main(path=None):
    if path is None:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ota1_step.dat")
    print(f"# reading {path}", flush=True)
    try:
        rec = m.read_wrdata(path, COLUMNS)
        out, table = figures(rec)
    except m.MeasureError as e:
        print(f"ota1_step_post: {e}", file=sys.stderr)
        return 1
    print("# cycle  X - Y    V1[n]     V2[n]    step/V    error/ppm  slew/ns  tau/ns  "
          "residue/ppm  ntau  fit/uV")
    for n, s in table:
        print(f"# {n:3d}  {s['u']:+.3f}  {s['v1']:+.5f}  {s['v2']:+.5f}  {s['step']:+.6f}  "
              f"{s['error_ppm']:+9.0f}  {s['slew_ns']:6.2f}  {s['tau_ns']:6.2f}  "
              f"{s['residue_ppm']:9.1f}  {s['ntau']:5.2f}  {s['fit_rms_uv']:.2f}")
    for k, v in out.items():
        print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
