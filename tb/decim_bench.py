#!/usr/bin/env python3
"""Hosta sinc3 decimator bench: stimulus, reference words and the Icarus run."""
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "tb"), os.path.join(ROOT, "model")]
import loop  # noqa: E402
import sinc3_ref as ref  # noqa: E402

SEED = 20240
RESET_CYCLES = 4
FS_HZ = loop.FS_HZ
BY64, BY128, BY256, UNUSED = 1, 0, 2, 3


def log(message):
    print("decim_bench: " + message, file=sys.stderr, flush=True)


def modulator_bits(x):
    """0/1 bitstream of the ideal loop for the input sequence x (FS)."""
    y = loop.loop(x)[0]
    return ((y + 1) // 2).astype(np.int64)


def held(ratio):
    """Full-scale ones and zeros, each held past the filter's length, ending mid-frame."""
    return np.concatenate([
        np.ones(6 * ratio + 50, dtype=np.int64),
        np.zeros(6 * ratio + 77, dtype=np.int64),
        np.ones(5 * ratio, dtype=np.int64),
        np.zeros(4 * ratio + 19, dtype=np.int64),
    ])


def alternating(ratio, words):
    return np.tile(np.array([0, 1], dtype=np.int64), words * ratio // 2)


def dc_levels(ratio, words):
    return np.concatenate([modulator_bits(np.full(words * ratio, level))
                           for level in (0.95, -0.95, 0.5, -0.5, 0.0)])


def sine(ratio, words, amplitude, f_hz, phase=0.0):
    return modulator_bits(loop.tone(words * ratio, amplitude, f_hz / FS_HZ, phase))


def segments(rng):
    """Stimulus pieces, each with its name, how it starts ("reset" or "change"), its mode
    codes (one, or one a bit) and its bits.

    Every piece but the first after a reset starts with a mode of another ratio, so the
    six changes between the three ratios each appear, most of them mid-frame."""
    mixed = np.full(60 * 128 + 33, BY128)
    mixed[30 * 128 + 70:] = UNUSED
    return [
        ("by 128, random", "reset", BY128, rng.integers(0, 2, 150 * 128 + 40)),
        ("by 64, random", "change", BY64, rng.integers(0, 2, 150 * 64 + 21)),
        ("by 256, random", "change", BY256, rng.integers(0, 2, 100 * 256 + 130)),
        ("by 128, held ones and zeros", "change", BY128, held(128)),
        ("by 256, held ones and zeros", "change", BY256, held(256)),
        ("by 64, held ones and zeros", "change", BY64, held(64)),
        ("by 128 then the unused code", "change", mixed, rng.integers(0, 2, mixed.size)),
        ("by 64, alternating", "change", BY64, alternating(64, 40)),
        ("by 256, model dc", "reset", BY256, dc_levels(256, 20)),
        ("by 64, model dc", "change", BY64, dc_levels(64, 40)),
        ("by 128, model dc", "change", BY128, dc_levels(128, 40)),
        ("by 64, model sine 0.95 FS 1 kHz", "reset", BY64, sine(64, 240, 0.95, 1e3)),
        ("by 128, model sine 0.95 FS 4.4 kHz", "change", BY128,
         sine(128, 120, -0.95, 4.4e3, 0.7)),
        ("by 256, model sine 0.95 FS 4.4 kHz", "change", BY256,
         sine(256, 60, 0.95, 4.4e3, 1.9)),
        ("by 128, random, before its first word", "change", BY128, rng.integers(0, 2, 90)),
        ("by 64, random, short", "change", BY64, rng.integers(0, 2, 3 * 64 + 17)),
        ("by 256, random, short", "change", BY256, rng.integers(0, 2, 4 * 256 + 200)),
        ("by 128, random, reset mid-frame", "change", BY128, rng.integers(0, 2, 7 * 128 + 61)),
    ]


def stimulus(rng):
    """Whole stimulus (reset_n, mode, bit, one entry an edge) and each piece's own words.

    A reset holds reset_n low for RESET_CYCLES edges with random mode codes, the last of
    them the piece's. A change is one edge with the new mode, whose bit is lost."""
    reset_n, mode, bit, pieces = [], [], [], []
    ratio = None
    for name, start, codes, bits in segments(rng):
        codes = np.broadcast_to(codes, bits.shape)
        ratios = {ref.ratio_of(int(c)) for c in codes}
        if len(ratios) != 1:
            raise ValueError("%s: more than one ratio" % name)
        new_ratio = ratios.pop()
        if start == "reset":
            reset_n += [0] * RESET_CYCLES
            mode += list(rng.integers(0, 4, RESET_CYCLES - 1)) + [int(codes[0])]
            bit += list(rng.integers(0, 2, RESET_CYCLES))
        elif new_ratio != ratio:
            reset_n.append(1)
            mode.append(int(codes[0]))
            bit.append(int(rng.integers(0, 2)))
        else:
            raise ValueError("%s: a change to the ratio in use restarts nothing" % name)
        ratio = new_ratio
        reset_n += [1] * bits.size
        mode += [int(c) for c in codes]
        bit += [int(b) for b in bits]
        pieces.append((name, bits.size, ref.words(bits, ratio)))
    reset_n.append(0)
    mode.append(0)
    bit.append(0)
    return np.array(reset_n), np.array(mode), np.array(bit), pieces


def main():
    out = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "decim_bench")
    os.makedirs(out, exist_ok=True)
    stimulus_path = os.path.join(out, "stimulus.hex")
    expected_path = os.path.join(out, "expected.hex")
    vvp_path = os.path.join(out, "bench.vvp")
    rng = np.random.default_rng(SEED)

    # Build the stimulus and the reference words
    reset_n, mode, bit, pieces = stimulus(rng)
    expected = ref.stream_words(reset_n, mode, bit)
    for name, cycles, words in pieces:
        low, high = (words.min(), words.max()) if words.size else (0, 0)
        log("%-38s %6d bits %4d words, %+9d .. %+9d" % (name, cycles, words.size, low, high))
    if expected.size != sum(words.size for _, _, words in pieces):
        log("the pieces' words and the stream's differ in number")
        return 1
    total = expected.size
    log("%d words expected over %d cycles" % (total, reset_n.size))

    # Write them
    with open(stimulus_path, "w") as f:
        f.writelines("%x\n" % (8 * r + 2 * m + b) for r, m, b in zip(reset_n, mode, bit))
    with open(expected_path, "w") as f:
        f.writelines(ref.to_hex(w) + "\n" for w in expected)

    # Compile and run
    log("compiling")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", vvp_path,
                    "-s", "hosta_sinc3_tb", "rtl/hosta_sinc3.sv", "tb/hosta_sinc3_tb.sv"],
                   cwd=ROOT, check=True)
    log("running")
    run = subprocess.run(["vvp", "-n", vvp_path, "+stimulus=" + stimulus_path,
                          "+expected=" + expected_path, "+words=%d" % total],
                         stdout=subprocess.PIPE, text=True)
    sys.stdout.write(run.stdout)
    if run.returncode != 0:
        log("vvp exited with %d" % run.returncode)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
