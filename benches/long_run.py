#!/usr/bin/env python3
"""Long record bench"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches"), os.path.join(ROOT, "tools"),
                os.path.join(ROOT, "model")]
import deck  # noqa: E402
import long_post as lp  # noqa: E402
import measure as m  # noqa: E402
import model_run  # noqa: E402
import modulator  # noqa: E402
import params  # noqa: E402


def harmonics(bits, prefix):
    out = [(prefix + "sndr_db", m.sndr_db(bits, lp.SIGNAL_BIN, lp.BAND_BINS, lp.WINDOW))]
    for k in (2, 3):
        out.append((f"{prefix}h{k}_dbc",
                    m.harmonic_dbc(bits, lp.SIGNAL_BIN, lp.BAND_BINS, k, lp.WINDOW)))
    return out


def main():
    work = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not work or temp is None:
        print("long_run.py: SIGNOFF_DIR and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 2
    ripple = os.environ.get("SIGNOFF_RIPPLE")
    try:
        # Run the transistor record
        d = os.path.join(work, "long")
        deck.run("benches/long.sp", d, params={"ripple": ripple} if ripple else None,
                 timeout_s=4 * 3600)
        path = os.path.join(d, "long.dat")
        rec = m.read_wrdata(path, lp.COLUMNS)
        s = m.sample_cycles(rec, skip=0, count=m.SKIP + lp.CYCLES)
        y = (2 * s["bits"] - 1)[m.SKIP:]
        x = lp.TONE_V * np.sin(2 * np.pi * lp.TONE_HZ * s["fall"]) / m.VREF_V

        # Take the model's parameters at the corner
        fig, caps = model_run.block_figures(os.path.join(work, "blocks"))
        e = params.errors(fig, caps, float(temp))

        # Drive the model and the ideal loop with the same samples
        model = modulator.modulate(x, e)[0][m.SKIP:]
        ideal = modulator.modulate(x, modulator.only(e))[0][m.SKIP:]
        out = harmonics(y, "") + harmonics(model, "model_") + harmonics(ideal, "ideal_")
        out.append(("ripple_dbc", m.bin_dbc(y, lp.SIGNAL_BIN, lp.BAND_BINS, lp.RIPPLE_BIN,
                                            lp.WINDOW)))
    except (deck.DeckError, params.ParamError, m.MeasureError, OSError) as err:
        print(f"long_run.py: {err}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
