#!/usr/bin/env python3
"""Post script of the dc bench: reads $SIGNOFF_DIR/dc.dat (ngspice wrdata, columns
time p1d inp inn v1p v1n v2p v2n yout vdd_i vdd) and the row's DC input xin (in FS) from
$SIGNOFF_XIN, and prints

    density_error_pct   100 |2 d - 1 - xin|, d = mean of the bits (0/1) over the 256 cycles
                        after 32 (Y read a quarter period after each P1D fall)
    dc_offset_mv        the loop's input-referred DC error in mV, from the same bits and the
                        sampled V1 (tools/measure.py dc_offset_mv; no row reads it)

Run by signoff from the project root (post = "python3 benches/dc_post.py"); exits non-zero
with a message when SIGNOFF_XIN is absent or not a number, or the file is missing, garbled
or too short.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "tools"))
import measure as m  # noqa: E402

K1 = 0.2
COLUMNS = ("time", "p1d", "inp", "inn", "v1p", "v1n", "v2p", "v2n", "yout", "vdd_i", "vdd")


def xin_from_env():
    raw = os.environ.get("SIGNOFF_XIN")
    if raw is None or not raw.strip():
        raise m.MeasureError("SIGNOFF_XIN is not set (the row's xin)")
    return m._num(raw.strip(), "SIGNOFF_XIN")


def figures(path, xin):
    rec = m.read_wrdata(path, COLUMNS)
    s = m.sample_cycles(rec)
    y = (2 * s["bits"] - 1) * m.VREF_V
    return [("density_error_pct", m.density_error_pct(s["bits"], xin)),
            ("dc_offset_mv", m.dc_offset_mv(s["x"], y, s["v1"], K1))]


def main():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        print("dc_post.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        out = figures(os.path.join(d, "dc.dat"), xin_from_env())
    except m.MeasureError as e:
        print(f"dc_post.py: {e}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
