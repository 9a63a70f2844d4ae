#!/usr/bin/env python3
"""Long record bench"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches"), os.path.join(ROOT, "tools"),
                os.path.join(ROOT, "model")]
import deck  # noqa: E402
import long_post as lp  # noqa: E402
import measure as m  # noqa: E402
import model_run  # noqa: E402
import modulator  # noqa: E402
import params  # noqa: E402


def record(work, temp):
    deck_params = {k: os.environ[f"SIGNOFF_{k.upper()}"] for k in ("ripple", "phase")
                   if f"SIGNOFF_{k.upper()}" in os.environ}

    # Run the transistor record
    d = os.path.join(work, "long")
    deck.run("benches/long.sp", d, params=deck_params or None, timeout_s=4 * 3600)
    path = os.path.join(d, "long.dat")
    phase = float(deck_params.get("phase", 0))
    out = lp.figures(path, phase)
    x = lp.samples(path, phase)[1]

    # Take the model's parameters at the corner
    fig, caps = model_run.block_figures(os.path.join(work, "blocks"))
    e = params.errors(fig, caps, temp)
    circuit = model_run.as_simulated(params.errors(fig, caps, temp, with_mismatch=False))

    # Drive the model with the same samples
    # model_ is the model of this very circuit (its own comparator offset, no noise: the
    # transient has none); row_ is the model as the sndr row runs it.
    out += lp.spectrum_figures(modulator.modulate(x, circuit)[0][m.SKIP:], "model_")
    out += lp.spectrum_figures(modulator.modulate(x, e)[0][m.SKIP:], "row_")

    # Spread each loop over a small dither
    out += lp.spread_figures(x, modulator.IDEAL, "ideal_dither_")
    out += lp.spread_figures(x, circuit, "model_dither_")
    return out


if __name__ == "__main__":
    sys.exit(deck.command_bench("long_run.py", record, (params.ParamError, m.MeasureError)))
