#!/usr/bin/env python3
"""Charge-transfer steps"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK_PATH = os.path.join(ROOT, "benches", "blocks", "int1_transfer_steps.sp")

PRIMING = 32           # cycles at X = 0 before the first point
DAC_FROM = 8           # first cycle with a DAC step
POINTS = 120
SEED = 7
K1 = 0.2
X_SPAN = 1.0           # X uniform in +-X_SPAN (FS), so X - Y spans +-2
SLOPE_SPAN = 0.07      # X moves at a slope uniform in +-SLOPE_SPAN FS a cycle through P1
V2_SPAN_V = 0.3        # V2 uniform in +-V2_SPAN_V
T_CLK = 1 / 5.12e6
CHANGE_S = 140e-9      # X and V2 change this far into the cycle before the one they feed
SAMPLE_S = 90.75e-9    # X passes its drawn value here, as the stand-in P1 falls
EDGE_S = 1e-9
DAC_START_S = 97.85e-9  # 0.25 ns after the stand-in P2D rises, so no two edges coincide
DAC_EDGE_S = 0.3e-9
DAC_WIDTH_S = 91e-9
STOP_S = (PRIMING + POINTS + 1) * T_CLK + 20e-9


def sequence(points=POINTS, seed=SEED):
    """X, Y, V2 and X's slope a cycle (priming first). X, its slope (FS a cycle) and V2 are
    drawn independently of time and of each other; Y comes from a first-order loop on the
    ideal integrator, V1 + k1 X's sign, which keeps V1 within +-k1 (1 + X_SPAN). Y = 0
    means no DAC step."""
    rng = np.random.default_rng(seed)
    x = np.concatenate([np.zeros(PRIMING), rng.uniform(-X_SPAN, X_SPAN, points)])
    v2 = np.concatenate([np.zeros(PRIMING), rng.uniform(-V2_SPAN_V, V2_SPAN_V, points)])
    slope = np.concatenate([np.zeros(PRIMING), rng.uniform(-SLOPE_SPAN, SLOPE_SPAN, points)])
    y = np.zeros(x.size)
    v1 = 0.0
    for n in range(DAC_FROM, x.size):
        w = v1 + K1 * x[n]
        y[n] = 1.0 if w > 0 else -1.0
        v1 = w - K1 * y[n]
    return x, y, v2, slope


def held(values):
    """PWL points of a level held a cycle, changing CHANGE_S into the cycle before."""
    pts = [(0.0, values[0])]
    for n in range(1, len(values)):
        if values[n] != values[n - 1]:
            t = CHANGE_S + (n - 1) * T_CLK
            pts += [(t, values[n - 1]), (t + EDGE_S, values[n])]
    return pts


def moving(values, slopes):
    """PWL points of X: from CHANGE_S into the cycle before, each cycle's value moves at its
    slope (a cycle's worth a T_CLK) and passes the drawn value SAMPLE_S into its cycle."""
    def at(n, t):
        return values[n] + slopes[n] * (t - (n * T_CLK + SAMPLE_S)) / T_CLK

    pts = [(0.0, values[0])]
    for n in range(1, len(values)):
        t = CHANGE_S + (n - 1) * T_CLK
        pts += [(t, at(n - 1, t)), (t + EDGE_S, at(n, t + EDGE_S))]
    end = CHANGE_S + (len(values) - 1) * T_CLK
    return pts + [(end, at(len(values) - 1, end))]


def pulses(selected, high, low):
    """PWL points of a DAC select line: high in P2 of the selected cycles."""
    pts = [(0.0, low)]
    for n in np.flatnonzero(selected):
        t = DAC_START_S + n * T_CLK
        pts += [(t, low), (t + DAC_EDGE_S, high), (t + DAC_EDGE_S + DAC_WIDTH_S, high),
                (t + 2 * DAC_EDGE_S + DAC_WIDTH_S, low)]
    return pts


def source(name, plus, pts):
    def level(v):
        return v if isinstance(v, str) else f"{v:.6g}"
    body = "\n".join(f"+ {t:.15g} {level(v)}" for t, v in pts)
    return f"{name} {plus} 0 pwl(\n{body})"


def deck_text(points=POINTS, seed=SEED):
    x, y, v2, slope = sequence(points, seed)
    lines = [
        "* int1_transfer steps: written by tools/transfer_steps.py, do not edit",
        f"* {PRIMING} priming cycles, then {points} points of X, its slope and V2 drawn with "
        f"seed {seed}",
        source("VXE", "xe", moving(x, slope)),
        source("VV2D", "v2d", held(v2)),
        source("VDP", "dps", pulses(y > 0, "{vdd}", 0.0)),
        source("VDPB", "dpbs", pulses(y > 0, 0.0, "{vdd}")),
        source("VDN", "dns", pulses(y < 0, "{vdd}", 0.0)),
        source("VDNB", "dnbs", pulses(y < 0, 0.0, "{vdd}")),
    ]
    return "\n".join(lines) + "\n"


def main():
    with open(DECK_PATH, "w") as f:
        f.write(deck_text())
    print(f"wrote {os.path.relpath(DECK_PATH, ROOT)}: {PRIMING} + {POINTS} cycles, "
          f"stop at {STOP_S * 1e6:.4f} us", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
