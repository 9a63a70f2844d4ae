#!/usr/bin/env python3
"""Datasheet curves from bench runs"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

STARTUP_COLUMNS = ("time", "p1d", "v1p", "v1n", "v2p", "v2n", "yout", "vcmo", "vdd")


def read_ac(path, column):
    """Frequency and one magnitude column of an ngspice wrdata file of an AC run."""
    rec = m.read_wrdata(path, ("frequency", column))
    return rec["frequency"], rec[column]


def psrr(run_dir, out_png, plt):
    f, h_vdd = read_ac(os.path.join(run_dir, "psrr_vdd.dat"), "hs")
    f_in, h_in = read_ac(os.path.join(run_dir, "psrr_in.dat"), "hr")
    if f.size != f_in.size or not np.allclose(f, f_in):
        raise m.MeasureError("the two AC runs differ in frequency points")
    db = 20 * np.log10(h_in / np.maximum(h_vdd, 1e-12))
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    ax.semilogx(f, db)
    ax.axhline(40, color="r", lw=0.8)
    ax.set_xlabel("supply ripple frequency (Hz)")
    ax.set_ylabel("OTA1 PSRR, differential (dB)")
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(out_png, dpi=90)


def startup(run_dir, out_png, plt):
    rec = m.read_wrdata(os.path.join(run_dir, "startup.dat"), STARTUP_COLUMNS)
    s = m.sample_cycles(rec, skip=0, count=None, regular=False)
    t_us = s["fall"] * 1e6
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    ax[0].plot(rec["time"] * 1e6, rec["vdd"], lw=0.8, label="VDD")
    ax[0].plot(t_us, s["cm1"], ".", ms=3, label="OTA1 output CM")
    ax[0].plot(t_us, s["cm2"], ".", ms=3, label="OTA2 output CM")
    ax[0].plot(t_us, s["vcmo"], lw=0.8, label="VCMO")
    ax[0].set_ylabel("V")
    ax[0].legend(fontsize=8)
    ax[1].step(t_us, s["bits"], where="post", lw=0.6)
    ax[1].set_ylabel("Y")
    ax[1].set_xlabel("time from the supply ramp (us)")
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out_png, dpi=90)


def main(argv):
    if len(argv) != 4 or argv[1] not in ("psrr", "startup"):
        raise SystemExit("usage: plot_curves.py psrr|startup RUN_DIR OUT.png")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    {"psrr": psrr, "startup": startup}[argv[1]](argv[2], argv[3], plt)
    print(f"plot_curves: wrote {argv[3]}", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv)
