#!/usr/bin/env python3
"""Decimator words' SNDR in each mode from the model"""
import json
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "tools"), os.path.join(ROOT, "model"),
                os.path.join(ROOT, "tb")]
import loop  # noqa: E402
import measure as m  # noqa: E402
import modulator  # noqa: E402
import sinc3_ref as ref  # noqa: E402

RECORD_BITS = 2 ** 18
SKIP_BITS = 1024
AMPLITUDE = 10 ** (-3 / 20)
TONES_HZ = (997.0, 2.4e3, 4e3, 6.25e3, 9.9e3, 14e3, 18.8e3)

# Tabulate each ratio in its band, and by 64 also up to its Nyquist frequency
COLUMNS = ((64, 20e3), (64, 40e3), (128, 20e3), (256, 10e3))


def log(message):
    print("words_sndr: " + message, file=sys.stderr, flush=True)


def errors(run):
    """The model's errors from a model run's model.json."""
    e = dict(run["errors"])
    for k in ("settle_sizes", "settle_residues"):
        e[k] = tuple(e[k])
    return modulator.Errors(**e)


def tone_bits(e, f_hz):
    """The model's 0/1 bitstream for a -3 dBFS tone at the odd coherent bin b of RECORD_BITS
    nearest f_hz, SKIP_BITS + RECORD_BITS long, and b.

    Every ratio divides both lengths, so the tone is coherent in the words of every mode."""
    b = int(round(f_hz / (loop.FS_HZ / RECORD_BITS)))
    b = b if b % 2 else b + 1
    n = SKIP_BITS + RECORD_BITS
    y = modulator.modulate(loop.tone(n, AMPLITUDE, b / RECORD_BITS), e)[0]
    return ((y + 1) // 2).astype(np.int64), b


def decimated(bits, ratio):
    """The words (FS) of the bit-exact reference by ratio, past the first SKIP_BITS."""
    words = ref.words(bits, ratio) / ref.FULL_SCALE
    skip = SKIP_BITS // ratio
    return words[skip:skip + RECORD_BITS // ratio]


def band_bins(ratio, band_hz):
    """Bins of the words' record below band_hz: band_hz / (fs / RECORD_BITS) - 1."""
    top = int(round(band_hz * RECORD_BITS / loop.FS_HZ)) - 1
    if top >= RECORD_BITS // ratio // 2:
        raise ValueError("words_sndr: %g Hz is past the Nyquist frequency of a ratio of %d"
                         % (band_hz, ratio))
    return top


def words_sndr(runs, tones_hz=TONES_HZ, columns=COLUMNS):
    """SNDR (dB) of the words for each tone, column and run: {(b, column): [dB a run]}.

    A tone whose bin lies outside a column's band (b > bins - 3) gets None."""
    table = {}
    for run in runs:
        e = errors(run)
        for f_hz in tones_hz:
            log("%s, %.0f Hz" % (run["corner"], f_hz))
            bits, b = tone_bits(e, f_hz)
            words = {ratio: decimated(bits, ratio) for ratio in {c[0] for c in columns}}
            for ratio, band_hz in columns:
                top = band_bins(ratio, band_hz)
                sndr = m.sndr_db(words[ratio], b, top) if b <= top - 3 else None
                table.setdefault((b, (ratio, band_hz)), []).append(sndr)
    return table


def markdown(table, columns=COLUMNS):
    """The table in Markdown: a row a tone, a column a ratio and band, the runs' corners in
    each cell in the order given."""
    heads = ["by %d, in %g kHz" % (ratio, band_hz / 1e3) for ratio, band_hz in columns]
    lines = ["| tone | " + " | ".join(heads) + " |", "|---|" + "---|" * len(columns)]
    for b in sorted({key[0] for key in table}):
        cells = []
        for column in columns:
            values = table[(b, column)]
            cells.append("-" if None in values else
                         " / ".join("%.1f" % v for v in values) + " dB")
        lines.append("| %.0f Hz | " % (b * loop.FS_HZ / RECORD_BITS) + " | ".join(cells) + " |")
    return lines


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: words_sndr.py RUN/model.json [RUN/model.json ...]")
    runs = []
    for path in argv[1:]:
        with open(path) as f:
            runs.append(json.load(f))
    table = words_sndr(runs)
    print("words' SNDR, -3 dBFS, %d modulator cycles, %s:" % (
        RECORD_BITS, " / ".join(r["corner"] for r in runs)))
    print("\n".join(markdown(table)))


if __name__ == "__main__":
    main(sys.argv)
