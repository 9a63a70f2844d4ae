#!/usr/bin/env python3
"""Tone bench gain error"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tone_post  # noqa: E402

m = tone_post.m


def gain_error_db(path):
    """The gain error of tone_post.py's figures, which needs no model errors."""
    rec = m.read_wrdata(path, tone_post.COLUMNS)
    s = m.sample_cycles(rec)
    y = (2 * s["bits"] - 1) * m.VREF_V
    return m.gain_error_db(y, s["x"], tone_post.F_OVER_FS)


def main(folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tone_gain_post.py: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    path = os.path.join(folder, "tone.dat")
    print(f"# reading {path}", file=sys.stderr, flush=True)
    try:
        value = gain_error_db(path)
    except m.MeasureError as err:
        print(f"tone_gain_post.py: {err}", file=sys.stderr)
        return 1
    print(f"gain_error_db = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
