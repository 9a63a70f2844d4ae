#!/usr/bin/env python3
"""Plot of the tone bench's run: the input X sampled once a cycle, the bitstream after a
sinc^2 moving-average filter of 32 taps (a look at the signal the decimator will recover,
not the decimator itself), and the first integrator's output V1 sampled as the summer takes
it, over the 256-cycle window.

    python3 tools/plot_tone.py RUN/tone.dat OUT.png
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

COLUMNS = ("time", "p1d", "inp", "inn", "v1p", "v1n", "v2p", "v2n", "yout", "vdd_i", "vdd")
TAPS = 32


def sinc2(bits, taps=TAPS):
    """Bitstream as +-1 through two moving averages of `taps` samples (a sinc^2 filter),
    centred ('same' convolution, so no group delay to remove); the edges taper off."""
    y = 2.0 * np.asarray(bits) - 1.0
    box = np.ones(taps) / taps
    return np.convolve(np.convolve(y, box, mode="same"), box, mode="same")


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: plot_tone.py RUN/tone.dat OUT.png")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rec = m.read_wrdata(argv[1], COLUMNS)
    s = m.sample_cycles(rec)
    n = np.arange(s["x"].size)
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    ax[0].plot(n, s["x"], label="input X (V)")
    ax[0].plot(n, sinc2(s["bits"]) * m.VREF_V, label=f"bitstream, sinc$^2$ {TAPS} taps (V)")
    ax[0].set_ylabel("differential (V)")
    ax[0].legend(loc="upper right", fontsize=7)
    ax[0].set_title("Hosta tone bench, -3 dBFS 20 kHz, one period (transistors)", fontsize=9)
    ax[1].step(n, s["v1"], where="post", label="V1 sampled before P1D falls")
    ax[1].axhline(0.5 * m.VREF_V, ls="--", lw=0.8, color="grey")
    ax[1].axhline(-0.5 * m.VREF_V, ls="--", lw=0.8, color="grey", label="swing limit, 50% of VREF")
    ax[1].set_ylabel("V1 (V)")
    ax[1].set_xlabel("cycle in the window (5.12 MHz)")
    ax[1].legend(loc="upper right", fontsize=7)
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(argv[2])), exist_ok=True)
    fig.savefig(argv[2], dpi=80)
    print(f"wrote {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
