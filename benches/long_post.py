#!/usr/bin/env python3
"""Post script of the long bench: reads $SIGNOFF_DIR/long.dat (columns time p1d inp inn
v1p v1n yout vdd), samples 4096 cycles after 32, and prints for the bitstream and for the
ideal loop (model/loop.py, the built resonator) fed the same sampled input:

    sndr_db, h3_dbc              transistors
    ideal_sndr_db, ideal_h3_dbc  the ideal loop

Hann spectrum (a coherent tone keeps to three bins), tone in bin 5 of 4096, band 16 bins.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "tools"), os.path.join(ROOT, "model")]
import loop  # noqa: E402
import measure as m  # noqa: E402

COLUMNS = ("time", "p1d", "inp", "inn", "v1p", "v1n", "yout", "vdd")
CYCLES = 4096
SIGNAL_BIN = 5
WINDOW = "hann"
BAND_BINS = 16


def figures(path):
    rec = m.read_wrdata(path, COLUMNS)
    print(f"long_post: {rec['time'].size} time points read", file=sys.stderr)
    s = m.sample_cycles(rec, count=CYCLES)
    y = 2 * s["bits"] - 1
    ideal = loop.loop(s["x"] / m.VREF_V, g=loop.G_BUILT)[0]
    out = []
    for prefix, bits in (("", y), ("ideal_", ideal)):
        out.append((prefix + "sndr_db", m.sndr_db(bits, SIGNAL_BIN, BAND_BINS, WINDOW)))
        out.append((prefix + "h3_dbc", m.harmonic_dbc(bits, SIGNAL_BIN, BAND_BINS, 3, WINDOW)))
    return out


def main():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        print("long_post.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        out = figures(os.path.join(d, "long.dat"))
    except m.MeasureError as e:
        print(f"long_post.py: {e}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
