#!/usr/bin/env python3
"""Post script of the long bench: reads $SIGNOFF_DIR/long.dat (columns time p1d inp inn
v1p v1n yout vdd), samples 4096 cycles after 32, and prints for the bitstream and for the
ideal loop (model/loop.py, the built resonator) fed the bench's sine at the same sampling
instants (the source's own value: the pins carry the switches' kicks, which follow the loop):

    sndr_db, h2_dbc, h3_dbc      transistors
    ideal_sndr_db, ideal_h2_dbc, ideal_h3_dbc  the ideal loop
    ripple_dbc                   the bitstream's bin 7 (8.75 kHz, where the deck puts the
                                 ripple record's supply ripple) against the tone

Hann spectrum (a coherent tone keeps to three bins), tone in bin 5 of 4096, band 16 bins.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "tools"), os.path.join(ROOT, "model")]
import loop  # noqa: E402
import measure as m  # noqa: E402

COLUMNS = ("time", "p1d", "inp", "inn", "v1p", "v1n", "yout", "vdd")
CYCLES = 4096
SIGNAL_BIN = 5
WINDOW = "hann"
BAND_BINS = 16
TONE_HZ = 6.25e3      # the deck's VINP/VINN: 0.35355 V a side, phase 0
TONE_V = 0.70711
RIPPLE_BIN = 7        # the deck's fripple, 8.75 kHz
DITHER_TRIALS = 20
DITHER_FS = 1e-4
DITHER_SEED = 3


def samples(path, phase_deg=0.0):
    """The record's bitstream over the window (+-1) and the source's sine at every sampling
    instant from the first cycle (FS), as the circuit ran (the deck's tone phase in
    degrees)."""
    rec = m.read_wrdata(path, COLUMNS)
    print(f"long_post: {rec['time'].size} time points read", file=sys.stderr)
    s = m.sample_cycles(rec, skip=0, count=m.SKIP + CYCLES)
    y = (2 * s["bits"] - 1)[m.SKIP:]
    x = TONE_V * np.sin(2 * np.pi * TONE_HZ * s["fall"] + np.radians(phase_deg)) / m.VREF_V
    return y, x, s


def spectrum_figures(bits, prefix=""):
    """SNDR and the in-band harmonics (2 and 3) of a bitstream over the window."""
    out = [(prefix + "sndr_db", m.sndr_db(bits, SIGNAL_BIN, BAND_BINS, WINDOW))]
    for k in (2, 3):
        out.append((f"{prefix}h{k}_dbc", m.harmonic_dbc(bits, SIGNAL_BIN, BAND_BINS, k, WINDOW)))
    return out


def spread_figures(x, e, prefix, trials=DITHER_TRIALS, dither=DITHER_FS, seed=DITHER_SEED):
    """Median, lowest and highest SNDR and third harmonic of the loop with errors e over
    `trials` runs on x plus a white dither of `dither` FS rms: one record's own scatter,
    since a -3 dBFS one-bit loop moves by several dB for a perturbation that small."""
    import modulator
    rng = np.random.default_rng(seed)
    sndr, h3 = [], []
    for _ in range(trials):
        y = modulator.modulate(x + dither * rng.standard_normal(x.size), e)[0][m.SKIP:]
        sndr.append(m.sndr_db(y, SIGNAL_BIN, BAND_BINS, WINDOW))
        h3.append(m.harmonic_dbc(y, SIGNAL_BIN, BAND_BINS, 3, WINDOW))
    out = []
    for name, v in (("sndr_db", sndr), ("h3_dbc", h3)):
        out += [(f"{prefix}{name}_median", float(np.median(v))),
                (f"{prefix}{name}_low", float(np.min(v))),
                (f"{prefix}{name}_high", float(np.max(v)))]
    return out


def figures(path, phase_deg=0.0):
    y, x, s = samples(path, phase_deg)
    # run the ideal loop from the record's first cycle, as the circuit ran, and judge both
    # over the same window after the settling cycles
    ideal = loop.loop(x, g=loop.G_BUILT)[0][m.SKIP:]
    pins = loop.loop(s["x"] / m.VREF_V, g=loop.G_BUILT)[0][m.SKIP:]
    print(f"# ideal loop fed the pins' samples: SNDR "
          f"{m.sndr_db(pins, SIGNAL_BIN, BAND_BINS, WINDOW):.2f} dB, H3 "
          f"{m.harmonic_dbc(pins, SIGNAL_BIN, BAND_BINS, 3, WINDOW):.2f} dBc")
    out = spectrum_figures(y) + spectrum_figures(ideal, "ideal_")
    out.append(("ripple_dbc", m.bin_dbc(y, SIGNAL_BIN, BAND_BINS, RIPPLE_BIN, WINDOW)))
    return out


def main():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        print("long_post.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        out = figures(os.path.join(d, "long.dat"), float(os.environ.get("SIGNOFF_PHASE", 0)))
    except m.MeasureError as e:
        print(f"long_post.py: {e}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
