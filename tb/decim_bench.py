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

R = ref.RATIO
SEED = 20240
RESET_CYCLES = 4
FS_HZ = loop.FS_HZ


def log(message):
    print("decim_bench: " + message, file=sys.stderr, flush=True)


def modulator_bits(x):
    """0/1 bitstream of the ideal loop for the input sequence x (FS)."""
    y = loop.loop(x)[0]
    return ((y + 1) // 2).astype(np.int64)


def segments(rng):
    """Bitstreams, each applied from reset, with their names."""
    held = np.concatenate([
        np.ones(6 * R + 50, dtype=np.int64),
        np.zeros(6 * R + 77, dtype=np.int64),
        np.ones(5 * R, dtype=np.int64),
        np.zeros(4 * R, dtype=np.int64),
    ])
    alternating = np.tile(np.array([0, 1], dtype=np.int64), 20 * R)
    random = rng.integers(0, 2, 400 * R)
    dc = np.concatenate([modulator_bits(np.full(100 * R, level))
                         for level in (0.95, -0.95, 0.5, -0.5, 0.0)])
    sine_1k = modulator_bits(loop.tone(240 * R, 0.95, 1e3 / FS_HZ))
    sine_4k = modulator_bits(loop.tone(160 * R, -0.95, 4.4e3 / FS_HZ, 0.7))
    short = rng.integers(0, 2, 7 * R + 61)
    return [
        ("random", random),
        ("held ones and zeros", held),
        ("alternating", alternating),
        ("model dc at +-0.95, +-0.5, 0 FS", dc),
        ("model sine 0.95 FS at 1 kHz", sine_1k),
        ("model sine 0.95 FS at 4.4 kHz", sine_4k),
        ("random, reset mid-frame", short),
    ]


def main():
    out = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "decim_bench")
    os.makedirs(out, exist_ok=True)
    stimulus_path = os.path.join(out, "stimulus.hex")
    expected_path = os.path.join(out, "expected.hex")
    vvp_path = os.path.join(out, "bench.vvp")
    rng = np.random.default_rng(SEED)

    # Write the stimulus and the reference words
    total = 0
    with open(stimulus_path, "w") as stimulus, open(expected_path, "w") as expected:
        for name, bits in segments(rng):
            reset = rng.integers(0, 2, RESET_CYCLES)
            stimulus.writelines("%x\n" % b for b in reset)
            stimulus.writelines("%x\n" % (2 | b) for b in bits)
            reference = ref.words(bits)
            expected.writelines(ref.to_hex(w) + "\n" for w in reference)
            total += reference.size
            log("%-32s %7d bits %5d words, %+8d .. %+8d" % (
                name, bits.size, reference.size, reference.min(), reference.max()))
        stimulus.write("0\n")
    log("%d words expected" % total)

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
