#!/usr/bin/env python3
"""Tone bench"""
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches"), os.path.join(ROOT, "tools"),
                os.path.join(ROOT, "model")]
import deck  # noqa: E402
import measure as m  # noqa: E402
import model_run  # noqa: E402
import params  # noqa: E402
import tone_post  # noqa: E402


def tone(work, temp):
    folder = os.path.join(work, "tone")

    # Run the transistor tone beside the model's block decks
    with ThreadPoolExecutor(max_workers=2) as pool:
        tone = pool.submit(deck.run, "benches/tone.sp", folder, timeout_s=3 * 3600)
        blocks = pool.submit(model_run.block_figures, os.path.join(work, "blocks"),
                             with_transfer=False, with_samples=False)
        fig, caps = blocks.result()
        tone.result()

    # Take the model's errors at this corner
    # The comparator's offset is this circuit's own (the ramp deck, no mismatch), as the
    # transistors run without mismatch; noise stays in, as the sndr row has it.
    e = params.errors(fig, caps, temp, with_cubic=False, with_mismatch=False)
    with open(os.path.join(folder, "errors.json"), "w") as f:
        json.dump(asdict(e), f, indent=1)
    return tone_post.figures(os.path.join(folder, "tone.dat"), e)


if __name__ == "__main__":
    sys.exit(deck.command_bench("tone_run.py", tone, (params.ParamError, m.MeasureError)))
