#!/usr/bin/env python3
"""Figures of the quant_search bench"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "tools"), os.path.join(ROOT, "benches")]
import measure as m  # noqa: E402
import quant_ramp_post as ramp  # noqa: E402

COLUMNS = ramp.COLUMNS
SEARCH = 15                 # cycles before the ramp: one to settle, 14 search decisions
STEP_V = 2 * 0.012 / 12.25  # the ramp's X step a cycle (2 span / legs)


def search_figures(rec):
    """(offset, hysteresis, step, samples) in volts of X from the ramp after the search.

    The ramp's step must be the deck's: a record cut or shifted by a cycle reads another
    step, or no monotonic legs."""
    s = m.sample_cycles(rec, skip=SEARCH, count=None)
    offset, hyst, step = ramp.offset_hysteresis(s["x"], s["bits"])
    if abs(step - STEP_V) > 0.1 * STEP_V:
        raise m.MeasureError(f"ramp step of {1e3 * step:.3f} mV a cycle, the deck's is "
                             f"{1e3 * STEP_V:.3f} mV")
    return offset, hyst, step, s


def main(path=None):
    if path is None:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "quant_search.dat")
    print(f"# reading {path}", flush=True)
    try:
        rec = m.read_wrdata(path, COLUMNS)
        offset, hyst, step, s = search_figures(rec)
    except m.MeasureError as e:
        print(f"quant_search_post: {e}", file=sys.stderr)
        return 1
    print(f"# ramp of {s['x'].size} decisions, X from {1e3 * s['x'].min():+.2f} to "
          f"{1e3 * s['x'].max():+.2f} mV, {1e3 * step:.2f} mV a cycle")
    ramp.report(offset, hyst)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
