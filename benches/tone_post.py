#!/usr/bin/env python3
"""Post script of the tone bench: reads $SIGNOFF_DIR/tone.dat (ngspice wrdata, columns
time p1d inp inn v1p v1n v2p v2n yout vdd_i vdd) and prints, over the window of 256 cycles
after 32 (one period of the 20 kHz tone at 5.12 MHz; sampling in tools/measure.py):

    gain_error_db   |20 log10 |H||, H = Hann-fitted phasor of Y (+-1.0 V) / that of X;
                    99 when arg H is more than 10 degrees off
    int1_swing_pct  100 max |V1| / 1.0 V, V1 sampled 1 ns before each P1D fall
    int1_rms_v      rms of the sampled V1, V
    int1_peak_v     highest continuous value of V1P or V1N over the window, V
    int1_low_v      lowest continuous value of V1P or V1N over the window, V
    power_mw        mean(vdd) mean(vdd_i), time-weighted means over the window, mW (the bias
                    current source hangs from the same supply source)

Run by signoff from the project root (post = "python3 benches/tone_post.py"); exits
non-zero with a message when the file is missing, garbled or too short.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "tools"))
import measure as m  # noqa: E402

COLUMNS = ("time", "p1d", "inp", "inn", "v1p", "v1n", "v2p", "v2n", "yout", "vdd_i", "vdd")
F_OVER_FS = 20e3 / 5.12e6  # exactly 1/256: one tone period in the window


def figures(path):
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
            ("power_mw", m.power_mw(vdd, idd))]


def main():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        print("tone_post.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        out = figures(os.path.join(d, "tone.dat"))
    except m.MeasureError as e:
        print(f"tone_post.py: {e}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
