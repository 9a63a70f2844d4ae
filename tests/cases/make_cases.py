#!/usr/bin/env python3
"""Generates the synthetic waveform files under tests/cases/ for the post scripts' tests,
and tests/cases/expected.json with their known answers.

    python3 tests/cases/make_cases.py        (from the project root; rewrites every case)

Every .dat file here was written by this script; none comes from a simulation. Each is in
the form ngspice's wrdata writes (set wr_singlescale, set wr_vecnames): a header of vector
names, then one row a time point. The waveforms are piecewise linear with five rows a
clock cycle T = 1/5.12 MHz (a non-uniform step):

    k T            P1D low      (a value of cycle k - 1 still held)
    k T + 1 ns     P1D high     V1, V2, X, VCMO of cycle k held from here to ...
    k T + T/4      P1D high     (an extra row, so that a plain row mean differs from the
                                 time-weighted mean)
    k T + T/2      P1D high     ... here; P1D falls through VDD/2 at k T + T/2 + 0.5 ns
    k T + T/2 + 1 ns  P1D low   YOUT takes Y[k]; the integrators move to cycle k + 1

so a sampler that follows the bench's rules (V1 1 ns before the P1D fall, X at the fall,
Y a quarter period after it) reads back exactly the sequences written here.

Cases (directory/file):
    tone_ok/tone.dat         ideal loop (model/loop.py with the built resonator) on the tone
                             bench's source, 0.70711 V at 20 kHz read at each P1D fall,
                             288 cycles; a kick on V1P at cycle 100 and on V1N at cycle 150
                             (inside the window) and larger ones at cycle 10 (before it);
                             supply current 0.3 mA + 0.2 mA while P1D is high, 3 mA in
                             cycles 0 .. 29
    tone_ok/errors.json      the model's errors of the ideal loop as built (every error off,
                             the built resonator), as benches/tone_run.py writes them
    tone_*/errors.json       beside each tone case, so that only its tone.dat is at fault
    tone_short/tone.dat      the same cut to its first 100 cycles (too short)
    tone_garbled/tone.dat    20 rows, one value replaced by text
    tone_cut/tone.dat        20 rows, the last one cut in the middle
    dc_ok/dc.dat             xin = 0.5: 190 ones in the 256-cycle window, ones elsewhere
    startup_ok/startup.dat   128 cycles: OTA1 CM settles at cycle 20, OTA2 at 30, the bits
                             toggle from cycle 40; +12 mV on OTA1 at cycle 100, -17 mV on
                             OTA2 at cycle 110
    startup_stuck/startup.dat  the same with the bits stuck at 0 to the end
"""
from dataclasses import asdict
import json
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(HERE)), "model"))
import loop  # noqa: E402
import modulator  # noqa: E402

T = 1 / 5.12e6
NS = 1e-9
VDD = 1.8
VCM = 0.9
TONE_COLS = ("time", "p1d", "inp", "inn", "v1p", "v1n", "v2p", "v2n", "yout", "vdd_i", "vdd")
START_COLS = ("time", "p1d", "v1p", "v1n", "v2p", "v2n", "yout", "vcmo", "vdd")


def rows_of(cycles, cols, value):
    """Five rows a cycle; value(col, k, slot) gives each entry (slot 0..4 as in the
    docstring). A last row at cycles * T closes the record."""
    offs = (0.0, 1 * NS, T / 4, T / 2, T / 2 + 1 * NS)
    p1d = (0.0, VDD, VDD, VDD, 0.0)
    out = []
    for k in range(cycles + 1):
        for slot, o in enumerate(offs):
            if k == cycles and slot > 0:
                break
            row = []
            for c in cols:
                if c == "time":
                    row.append(k * T + o)
                elif c == "p1d":
                    row.append(p1d[slot])
                elif c == "vdd":
                    row.append(VDD)
                else:
                    row.append(value(c, k, slot))
            out.append(row)
    return out


def write(path, cols, rows):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(" ".join(f"{c:<16}" for c in cols).rstrip() + "\n")
        for r in rows:
            f.write(" ".join(f"{r[0]:.10e}" if i == 0 else f"{v:.7g}"
                             for i, v in enumerate(r)) + "\n")


def tone_case():
    n = 288
    fall = np.arange(n) * T + T / 2 + 0.5 * NS
    x = 0.70711 * np.sin(2 * math.pi * 20e3 * fall)
    y, v1, v2 = loop.loop(x, g=loop.G_BUILT)

    def held(seq, k, slot):
        """The value of cycle k from slot 1 to 4 (slot 4 is the start of P2 of cycle k)."""
        return seq[k] if slot >= 1 else seq[max(k - 1, 0)]

    def value(c, k, slot):
        kk = min(k, n - 1)
        if c in ("inp", "inn"):
            s = 0.5 if c == "inp" else -0.5
            return VCM + s * x[kk]
        if c in ("v1p", "v1n", "v2p", "v2n"):
            seq = v1 if c[1] == "1" else v2
            s = 0.5 if c[2] == "p" else -0.5
            v = VCM + s * (held(seq, kk, slot) if k < n else seq[-1])
            if slot == 4 and c == "v1p" and k == 100:
                v = 1.31
            if slot == 4 and c == "v1n" and k == 150:
                v = 0.29
            if slot == 4 and k == 10:
                v = 1.6 if c == "v1p" else (0.05 if c == "v1n" else v)
            return v
        if c == "yout":
            yy = y[kk] if slot == 4 else y[min(max(k - 1, 0), n - 1)]
            return VDD if yy > 0 else 0.0
        if c == "vdd_i":
            i0 = 3e-3 if k < 30 else 0.3e-3
            return i0 + (0.2e-3 if slot in (1, 2, 3) else 0.0)
        raise KeyError(c)

    rows = rows_of(n, TONE_COLS, value)
    write(os.path.join(HERE, "tone_ok", "tone.dat"), TONE_COLS, rows)
    for case in ("tone_ok", "tone_short", "tone_garbled", "tone_cut"):
        os.makedirs(os.path.join(HERE, case), exist_ok=True)
        with open(os.path.join(HERE, case, "errors.json"), "w") as f:
            json.dump(asdict(modulator.IDEAL), f, indent=1)
    write(os.path.join(HERE, "tone_short", "tone.dat"), TONE_COLS, rows[:5 * 100 + 1])
    bad = [list(r) for r in rows[:20]]
    write(os.path.join(HERE, "tone_garbled", "tone.dat"), TONE_COLS, bad)
    path = os.path.join(HERE, "tone_garbled", "tone.dat")
    lines = open(path).read().splitlines()
    f = lines[12].split()
    f[5] = "0.9x1"
    lines[12] = " ".join(f)
    open(path, "w").write("\n".join(lines) + "\n")
    write(os.path.join(HERE, "tone_cut", "tone.dat"), TONE_COLS, bad)
    path = os.path.join(HERE, "tone_cut", "tone.dat")
    text = open(path).read().rstrip("\n")
    open(path, "w").write(text[:len(text) - 40])  # the last row loses its last fields
    w = slice(32, 288)
    v1w = v1[w]
    return {
        "tone_ok": {
            "int1_swing_pct": 100 * float(np.max(np.abs(v1w))) / 1.0,
            "int1_rms_v": float(np.sqrt(np.mean(v1w ** 2))),
            "int1_peak_v": 1.31, "int1_low_v": 0.29,
            # time-weighted: 0.3 mA + 0.2 mA x (T/2)/T; a plain row mean would take 3/5
            "power_mw": VDD * (0.3e-3 + 0.1e-3) * 1e3,
            "gain_error_db_max": 0.03,
            "x": [float(v) for v in x[w]], "y": [float(v) for v in y[w]],
        }}


def dc_case():
    n = 288
    bits = np.ones(n)
    zeros = np.linspace(32, 287, 256 - 190).round().astype(int)  # 66 zeros in the window
    bits[zeros] = 0
    assert int(bits[32:288].sum()) == 190

    def value(c, k, slot):
        kk = min(k, n - 1)
        if c in ("inp", "inn"):
            return VCM + (0.25 if c == "inp" else -0.25)
        if c in ("v1p", "v1n", "v2p", "v2n"):
            return VCM
        if c == "yout":
            b = bits[kk] if slot == 4 else bits[min(max(k - 1, 0), n - 1)]
            return VDD * b
        if c == "vdd_i":
            return 0.4e-3
        raise KeyError(c)

    write(os.path.join(HERE, "dc_ok", "dc.dat"), TONE_COLS, rows_of(n, TONE_COLS, value))
    return {"dc_ok": {"xin": 0.5, "density_error_pct": 100 * abs(2 * 190 / 256 - 1 - 0.5)}}


def startup_case(stuck):
    n = 128

    def cm(k, settle):
        """0 V at cycle 0; within 50 mV of 0.9 V from cycle `settle` on, not before."""
        tau = (settle - 0.5) / math.log(VCM / 0.05)
        return VCM * (1 - math.exp(-k / tau))

    def value(c, k, slot):
        kk = min(k, n - 1)
        kh = kk if slot >= 1 else min(max(k - 1, 0), n - 1)
        if c in ("v1p", "v1n"):
            return cm(kh, 20) + (0.012 if kh == 100 else 0.0)
        if c in ("v2p", "v2n"):
            return cm(kh, 30) - (0.017 if kh == 110 else 0.0)
        if c == "vcmo":
            return VCM
        if c == "yout":
            kb = kk if slot == 4 else min(max(k - 1, 0), n - 1)
            return 0.0 if (stuck or kb < 40) else VDD * (kb % 2)
        raise KeyError(c)

    name = "startup_stuck" if stuck else "startup_ok"
    write(os.path.join(HERE, name, "startup.dat"), START_COLS, rows_of(n, START_COLS, value))
    # settle: cycle 30 is the first from which both CMs stay within 50 mV (OTA2 is the later)
    err = max(max(abs(cm(k, 20) + (0.012 if k == 100 else 0.0) - VCM),
                  abs(cm(k, 30) - (0.017 if k == 110 else 0.0) - VCM)) for k in range(64, 128))
    if stuck:
        return {name: {"error": "does not toggle", "cm_error_mv": 1e3 * err}}
    return {name: {"settle_cycles": 30, "cm_error_mv": 1e3 * err}}


def main():
    exp = {"generated_by": "tests/cases/make_cases.py"}
    exp.update(tone_case())
    exp.update(dc_case())
    exp.update(startup_case(False))
    exp.update(startup_case(True))
    with open(os.path.join(HERE, "expected.json"), "w") as f:
        json.dump(exp, f, indent=1)
        f.write("\n")


if __name__ == "__main__":
    main()
