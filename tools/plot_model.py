#!/usr/bin/env python3
"""Datasheet curves from the model"""
import json
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "tools"), os.path.join(ROOT, "model"),
                os.path.join(ROOT, "tb")]
import loop  # noqa: E402
import measure as m  # noqa: E402
import modulator  # noqa: E402
import words_sndr  # noqa: E402
from words_sndr import errors  # noqa: E402

N = loop.SWEEP_SAMPLES
BAND = int(loop.BAND_HZ / loop.FS_HZ * N)
AMPLITUDE = 10 ** (-3 / 20)
LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1)


def spectrum_db(y):
    """Blackman-Harris spectrum in dB against the tone (0 dBFS = full-scale sine)."""
    w = m.blackman_harris(y.size)
    p = np.abs(np.fft.rfft(y * w)) ** 2 / (np.sum(w) ** 2 / 4)
    return 10 * np.log10(np.maximum(p, 1e-30))


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: plot_model.py OUT_DIR RUN/model.json [RUN/model.json ...]")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out = argv[1]
    os.makedirs(out, exist_ok=True)
    runs = []
    for path in argv[2:]:
        with open(path) as f:
            runs.append(json.load(f))
    worst = min(runs, key=lambda r: r["figures"]["sndr_db"])

    # Plot SNDR against tone frequency
    print("plot_model: SNDR against frequency", file=sys.stderr, flush=True)
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for r in runs:
        rows = np.array([row[:4] for row in r["sweep"]], dtype=float)
        ax.plot(rows[:, 0] / 1e3, rows[:, 2], "o", ms=4, label=f"model, {r['corner']}")
    ax.plot(rows[:, 0] / 1e3, rows[:, 3], "k+", label="ideal loop")
    ax.axhline(80, color="r", lw=0.8)
    ax.set_xlabel("tone (kHz), -3 dBFS")
    ax.set_ylabel("SNDR in 20 kHz (dB)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "sndr_tone.png"), dpi=90)

    # Plot SNDR against amplitude at the audio tone
    print("plot_model: SNDR against amplitude", file=sys.stderr, flush=True)
    b = loop.coherent_bin(997.0, N)
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for r in runs:
        e = errors(r)
        s = [m.sndr_db(modulator.modulate(loop.tone(N, 10 ** (a / 20), b / N), e)[0], b, BAND)
             for a in LEVELS_DBFS]
        ax.plot(LEVELS_DBFS, s, "o-", ms=3, label=f"model, {r['corner']}")
    ax.set_xlabel(f"input (dBFS), {b * loop.FS_HZ / N:.0f} Hz")
    ax.set_ylabel("SNDR in 20 kHz (dB)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "sndr_amplitude.png"), dpi=90)

    # Plot the spectra at the audio tone and at the worst tone
    print("plot_model: spectra", file=sys.stderr, flush=True)
    e = errors(worst)
    f_worst = worst["figures"]["worst_tone_hz"]
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for ax, f_hz in zip(axes, (997.0, f_worst)):
        bb = loop.coherent_bin(f_hz, N)
        y = modulator.modulate(loop.tone(N, AMPLITUDE, bb / N), e)[0]
        freq = np.arange(N // 2 + 1) * loop.FS_HZ / N
        ax.semilogx(freq[1:], spectrum_db(y)[1:], lw=0.6)
        ax.axvline(loop.BAND_HZ, color="k", lw=0.6, ls="--")
        ax.set_ylim(-160, 5)
        ax.set_ylabel("dBFS")
        ax.set_title(f"model, {worst['corner']}: -3 dBFS at {bb * loop.FS_HZ / N:.0f} Hz, "
                     f"SNDR {m.sndr_db(y, bb, BAND):.1f} dB", fontsize=9)
        ax.grid(alpha=0.3)
    axes[-1].set_xlabel("frequency (Hz)")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "spectrum.png"), dpi=90)

    # Plot overload and recovery
    print("plot_model: overload", file=sys.stderr, flush=True)
    n = 3 * 2 ** 12
    t = np.arange(n)
    x = 0.5 * np.sin(2 * math.pi * 1e3 / loop.FS_HZ * t)
    x[n // 3:2 * n // 3] = 1.2
    y, v1, _ = modulator.modulate(x, e)
    # Count the cycles until V1 stays within 1.25 times its largest swing before the overload
    normal = 1.25 * np.max(np.abs(v1[:n // 3]))
    out_of_range = np.nonzero(np.abs(v1[2 * n // 3:]) > normal)[0]
    recovery = int(out_of_range[-1]) + 1 if out_of_range.size else 0
    print(f"recovery_cycles = {recovery} (|V1| under {normal:.3f} FS from then on)")
    box = np.ones(128) / 128
    avg = np.convolve(np.convolve(np.convolve(y, box, "same"), box, "same"), box, "same")
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    ms = t / loop.FS_HZ * 1e3
    ax[0].set_title(f"model, {worst['corner']}: 0.5 FS at 1 kHz, 1.2 FS held for "
                    f"{n // 3 / loop.FS_HZ * 1e3:.1f} ms", fontsize=9)
    ax[0].plot(ms, x, lw=0.8, label="input X (FS)")
    ax[0].plot(ms, avg, lw=0.8, label="bitstream, sinc$^3$ 128")
    ax[0].legend(fontsize=8)
    ax[1].plot(ms, v1, lw=0.5, label="V1 (FS)")
    ax[1].axhline(e.clip1, color="r", lw=0.6)
    ax[1].axhline(-e.clip1, color="r", lw=0.6)
    ax[1].set_xlabel("time (ms)")
    ax[1].legend(fontsize=8)
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "overload.png"), dpi=90)
    # Plot the decimator's words
    print("plot_model: decimated words", file=sys.stderr, flush=True)
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    bits, b = words_sndr.tone_bits(e, words_sndr.TONES_HZ[0])
    w = words_sndr.decimated(bits, 128)
    rate = loop.FS_HZ / 128
    freq = np.arange(w.size // 2 + 1) * rate / w.size
    sndr = m.sndr_db(w, b, words_sndr.band_bins(128, 20e3))
    ax.plot(freq[1:] / 1e3, spectrum_db(w)[1:], lw=0.6,
            label=f"{b * rate / w.size:.0f} Hz, SNDR {sndr:.1f} dB")

    # Tabulate the words' SNDR across the band in every mode at every corner
    table = words_sndr.words_sndr(runs)
    print("words' SNDR, -3 dBFS, %d modulator cycles, %s:" % (
        words_sndr.RECORD_BITS, " / ".join(r["corner"] for r in runs)))
    print("\n".join(words_sndr.markdown(table)))
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("dBFS")
    ax.set_title(f"decimator words, 40 kS/s, model {worst['corner']}, -3 dBFS", fontsize=9)
    ax.set_ylim(-160, 5)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "words.png"), dpi=90)
    print(f"plot_model: five plots in {out}", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv)
