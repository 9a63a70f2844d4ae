#!/usr/bin/env python3
"""Figures of the tone bench: reads tone.dat (ngspice wrdata, columns time p1d inp inn v1p
v1n v2p v2n yout vdd_i vdd) and errors.json (the model's errors at the run's corner,
written by benches/tone_run.py) from a folder, and prints, over the window of 256 cycles
after 32 (one period of the 20 kHz tone at 5.12 MHz; sampling in tools/measure.py):

    gain_error_db   |20 log10 |H||, H = Hann-fitted phasor of Y (+-1.0 V) / that of X;
                    99 when arg H is more than 10 degrees off
    int1_swing_pct  100 max |V1| / 1.0 V, V1 sampled 1 ns before each P1D fall
    int1_rms_v      rms of the sampled V1, V
    int1_peak_v     highest continuous value of V1P or V1N over the window, V
    int1_low_v      lowest continuous value of V1P or V1N over the window, V
    power_mw        mean(vdd) mean(vdd_i), time-weighted means over the window, mW (the bias
                    current source hangs from the same supply source)
    swing_agreement_pct  100 |rms V1 model - rms V1| / rms V1 over the window, the model
                    (model/modulator.py with those errors) run from cycle 0 on the source's
                    sine at the same P1D falls

Usage: tone_post.py [FOLDER] (default $SIGNOFF_DIR); exits non-zero with a message when a
file is missing, garbled or too short.
"""
import json
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "tools"), os.path.join(ROOT, "model")]
import measure as m  # noqa: E402
import modulator  # noqa: E402

COLUMNS = ("time", "p1d", "inp", "inn", "v1p", "v1n", "v2p", "v2n", "yout", "vdd_i", "vdd")
F_OVER_FS = 20e3 / 5.12e6  # exactly 1/256: one tone period in the window
TONE_HZ, TONE_V = 20e3, 0.70711   # the deck's VINP/VINN


def read_errors(path):
    """modulator.Errors from a JSON object of its fields."""
    if not os.path.isfile(path):
        raise m.MeasureError(f"{path}: no such file")
    try:
        with open(path) as f:
            fields = json.load(f)
        fields["settle_sizes"] = tuple(fields["settle_sizes"])
        fields["settle_residues"] = tuple(fields["settle_residues"])
        return modulator.Errors(**fields)
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise m.MeasureError(f"model errors {path}: {e}") from None


def model_rms(rec, e):
    """rms of the model's V1 over the window, run on the source's sine at the P1D falls."""
    s = m.sample_cycles(rec, skip=0, count=m.SKIP + m.WINDOW)
    x = TONE_V * np.sin(2 * np.pi * TONE_HZ * s["fall"]) / m.VREF_V
    v1 = modulator.modulate(x, e)[1][m.SKIP:] * m.VREF_V
    print(f"# model: k1 {e.k1:.5f}, k2 {e.k2:.5f}, c1 {e.c1:.4f}, c2 {e.c2:.4f}, "
          f"g {e.g:.3e}, gains {e.gain1:.4g} {e.gain2:.4g}, offset {e.offset:+.4f} FS; "
          f"V1 rms {m.rms_v(v1):.5f} V", file=sys.stderr, flush=True)
    return m.rms_v(v1)


def figures(path, e):
    rec = m.read_wrdata(path, COLUMNS)
    s = m.sample_cycles(rec)
    y = (2 * s["bits"] - 1) * m.VREF_V
    v1p = m.window_slice(rec, s["t0"], s["t1"], "v1p")
    v1n = m.window_slice(rec, s["t0"], s["t1"], "v1n")
    vdd = m.time_mean(rec["time"], rec["vdd"], s["t0"], s["t1"])
    idd = m.time_mean(rec["time"], rec["vdd_i"], s["t0"], s["t1"])
    return [("gain_error_db", m.gain_error_db(y, s["x"], F_OVER_FS)),
            ("int1_swing_pct", m.swing_pct(s["v1"], m.VREF_V)),
            ("int1_rms_v", m.rms_v(s["v1"])),
            ("int1_peak_v", m.peak_v(v1p, v1n)),
            ("int1_low_v", m.low_v(v1p, v1n)),
            ("power_mw", m.power_mw(vdd, idd)),
            ("swing_agreement_pct", m.agreement_pct(model_rms(rec, e), m.rms_v(s["v1"])))]


def main(folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tone_post.py: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        e = read_errors(os.path.join(folder, "errors.json"))
        out = figures(os.path.join(folder, "tone.dat"), e)
    except m.MeasureError as err:
        print(f"tone_post.py: {err}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
