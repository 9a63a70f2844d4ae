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
        out = lp.figures(path)
        x = lp.samples(path)[1]

        # Take the model's parameters at the corner
        fig, caps = model_run.block_figures(os.path.join(work, "blocks"))
        e = params.errors(fig, caps, float(temp))

        # Drive the model with the same samples
        out += lp.spectrum_figures(modulator.modulate(x, e)[0][m.SKIP:], "model_")
    except (deck.DeckError, params.ParamError, m.MeasureError, OSError) as err:
        print(f"long_run.py: {err}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
