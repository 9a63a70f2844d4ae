"""Tests of tools/words_sndr.py, the words' SNDR in each decimator mode."""
import dataclasses
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "tools"), os.path.join(ROOT, "model"),
                os.path.join(ROOT, "tb")]
import modulator  # noqa: E402
import words_sndr as ws  # noqa: E402


def ideal_run(corner="tt"):
    fields = dataclasses.asdict(modulator.IDEAL)
    return {"corner": corner, "errors": {k: list(v) if isinstance(v, tuple) else v
                                         for k, v in fields.items()}}


def test_errors_read_back_from_a_run():
    assert ws.errors(ideal_run()) == modulator.IDEAL


@pytest.mark.parametrize("ratio", [64, 128, 256])
def test_decimated_full_scale_and_length(ratio):
    n = ws.SKIP_BITS + ws.RECORD_BITS
    ones = ws.decimated(np.ones(n, dtype=np.int64), ratio)
    zeros = ws.decimated(np.zeros(n, dtype=np.int64), ratio)
    assert ones.size == zeros.size == ws.RECORD_BITS // ratio
    assert np.all(ones == 1.0) and np.all(zeros == -1.0)


@pytest.mark.parametrize("ratio, band_hz, bins", [(64, 20e3, 1023), (64, 40e3, 2047),
                                                  (128, 20e3, 1023), (256, 10e3, 511)])
def test_band_bins(ratio, band_hz, bins):
    assert ws.band_bins(ratio, band_hz) == bins


@pytest.mark.parametrize("ratio, band_hz", [(128, 40e3), (256, 20e3), (256, 10.1e3)])
def test_band_past_nyquist_fails(ratio, band_hz):
    with pytest.raises(ValueError):
        ws.band_bins(ratio, band_hz)


def test_tone_bits_are_coherent_and_odd():
    bits, b = ws.tone_bits(modulator.IDEAL, 997.0)
    assert b == 51 and bits.size == ws.SKIP_BITS + ws.RECORD_BITS
    assert set(np.unique(bits)) == {0, 1}


def test_ideal_loop_by_64_loses_its_nyquist_band_and_by_256_its_high_tones():
    table = ws.words_sndr([ideal_run()], tones_hz=(4e3, 14e3))
    b4, b14 = sorted({key[0] for key in table})
    in_band = table[(b4, (64, 20e3))][0]
    nyquist = table[(b4, (64, 40e3))][0]
    assert in_band > 80 and nyquist < in_band - 5
    assert table[(b14, (256, 10e3))] == [None]
    assert table[(b14, (128, 20e3))][0] < table[(b14, (64, 20e3))][0]


def test_markdown_rows_and_missing_cells():
    columns = ((64, 20e3), (256, 10e3))
    table = {(51, columns[0]): [84.94, 82.0], (51, columns[1]): [87.3, 84.54],
             (717, columns[0]): [85.8, 85.5], (717, columns[1]): [None, None]}
    lines = ws.markdown(table, columns)
    assert lines[0] == "| tone | by 64, in 20 kHz | by 256, in 10 kHz |"
    assert lines[2] == "| 996 Hz | 84.9 / 82.0 dB | 87.3 / 84.5 dB |"
    assert lines[3] == "| 14004 Hz | 85.8 / 85.5 dB | - |"
