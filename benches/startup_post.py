#!/usr/bin/env python3
"""Post script of the startup bench: reads $SIGNOFF_DIR/startup.dat (ngspice wrdata,
columns time p1d v1p v1n v2p v2n yout vcmo vdd) and prints

    settle_cycles  the first cycle from which both OTAs' sampled output common modes stay
                   within 50 mV of VCMO to the end of the record and the bitstream toggles
                   after it, counted in clock cycles from the start of the record (the
                   start of the supply ramp): cycle n is the P1D fall in (n T, (n+1) T],
                   so cycles that the clock misses while the supply ramps count too
    cm_error_mv    worst |CM - VCMO| of OTA1 and OTA2 over the last 64 sampled cycles, mV

Common modes and VCMO are sampled 1 ns before each P1D fall, Y a quarter period after it
(tools/measure.py); P1D edges are found against the vdd column, so a supply ramp is
followed. Run by signoff from the project root (post = "python3 benches/startup_post.py");
exits non-zero with a message when the file is missing, garbled or too short, or when the
record never settles (there is then no start-up time to print).
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "tools"))
import measure as m  # noqa: E402

COLUMNS = ("time", "p1d", "v1p", "v1n", "v2p", "v2n", "yout", "vcmo", "vdd")


def figures(path):
    rec = m.read_wrdata(path, COLUMNS)
    s = m.sample_cycles(rec, skip=0, count=None, regular=False)
    # Cycles the clock missed while the supply ramped count too: the record starts at the
    # ramp, so the first P1D fall sits floor((fall0 - t0) / T) whole cycles late.
    late = int((s["fall"][0] - rec["time"][0]) // s["period"])
    n0 = m.settle_cycles(s["cm1"], s["cm2"], s["vcmo"], s["bits"])
    return [("settle_cycles", n0 + late),
            ("cm_error_mv", m.cm_error_mv(s["cm1"], s["cm2"], s["vcmo"]))]


def main():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        print("startup_post.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        out = figures(os.path.join(d, "startup.dat"))
    except m.MeasureError as e:
        print(f"startup_post.py: {e}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
