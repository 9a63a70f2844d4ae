"""Tests of tb/sinc3_ref.py (the decimator's bit-exact reference) and of the bench's
stimulus in tb/decim_bench.py."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "tb"), os.path.join(ROOT, "model")]
import decim_bench  # noqa: E402
import sinc3_ref as ref  # noqa: E402

R = ref.RATIO
FULL = 1 << 20


def cic(bits, ratio=R, width=22):
    """Integrators and combs in modular arithmetic, as the RTL does them (other algorithm)."""
    mask = (1 << width) - 1
    i1 = i2 = i3 = 0
    d1 = d2 = d3 = 0
    out = []
    for n, b in enumerate(bits):
        if n % ratio == ratio - 1:
            c1 = (i3 - d1) & mask
            c2 = (c1 - d2) & mask
            c3 = (c2 - d3) & mask
            d1, d2, d3 = i3, c1, c2
            out.append(c3 - FULL)
        i1, i2, i3 = (i1 + int(b)) & mask, (i2 + i1) & mask, (i3 + i2) & mask
    return np.array(out)


def test_impulse_response_length_sum_and_shape():
    h = ref.impulse_response()
    assert h.size == 3 * R - 2
    assert h.sum() == R ** 3 == 2 ** 21
    assert list(h[:4]) == [1, 3, 6, 10]
    assert np.array_equal(h, h[::-1])
    assert h.argmax() in (h.size // 2 - 1, h.size // 2)


def test_impulse_response_small_case_by_hand():
    # (1 + z^-1)^3 = 1 + 3 z^-1 + 3 z^-2 + z^-3
    assert list(ref.impulse_response(2)) == [1, 3, 3, 1]


def test_all_ones_settles_to_plus_full_scale():
    w = ref.words(np.ones(10 * R, dtype=int))
    assert np.all(w[3:] == FULL)
    assert np.all(w[:3] < FULL)


def test_all_zeros_reads_minus_full_scale():
    w = ref.words(np.zeros(10 * R, dtype=int))
    assert np.all(w == -FULL)


def test_alternating_reads_zero():
    w = ref.words(np.tile([0, 1], 5 * R))
    assert np.all(w[3:] == 0)


def test_full_scale_fits_the_word_but_not_raw():
    # R9: raw 2^21 reads -2^21 as 22-bit two's complement; the word minus 2^20 does not wrap
    assert ref.to_hex(FULL) == "100000" and ref.to_hex(-FULL) == "300000"
    assert ref.to_hex(2 * FULL) == "200000"


@pytest.mark.parametrize("position", [0, 1, 57, 124, 125, 127, 300, 641])
def test_one_impulse_reproduces_the_impulse_response(position):
    h = ref.impulse_response()
    bits = np.zeros(8 * R, dtype=int)
    bits[position] = 1
    w = ref.words(bits) + FULL
    for m, last in enumerate(ref.strobes(bits.size) - ref.LAG):
        k = last - position
        assert w[m] == (h[k] if 0 <= k < h.size else 0)


def test_first_word_covers_bits_up_to_124():
    late = np.zeros(3 * R, dtype=int)
    late[125] = 1
    assert ref.words(late)[0] == -FULL
    early = np.zeros(3 * R, dtype=int)
    early[124] = 1
    assert ref.words(early)[0] == 1 - FULL


def test_strobes():
    assert list(ref.strobes(127)) == []
    assert list(ref.strobes(128)) == [127]
    assert list(ref.strobes(3 * R + 5)) == [127, 255, 383]


def test_convolution_matches_modular_cic_on_random_bits():
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 40 * R)
    assert np.array_equal(ref.words(bits), cic(bits))


def test_convolution_matches_modular_cic_at_full_scale():
    bits = np.concatenate([np.ones(7 * R + 5, dtype=int), np.zeros(5 * R, dtype=int)])
    assert np.array_equal(ref.words(bits), cic(bits))


@pytest.mark.parametrize("bad", [[], [[0, 1], [1, 0]], [0, 2], [0, -1], [0.5, 1],
                                 [0, float("nan")], ["0", "1"], [None, 1]])
def test_garbled_or_empty_bits_fail(bad):
    with pytest.raises(ValueError):
        ref.words(bad)


def test_bench_stimulus_covers_the_cases():
    named = dict(decim_bench.segments(np.random.default_rng(decim_bench.SEED)))
    total = sum(ref.strobes(b.size).size for b in named.values())
    assert total >= 1000
    held = named["held ones and zeros"]
    runs = np.diff(np.flatnonzero(np.diff(np.concatenate([[-1], held, [-1]])) != 0))
    assert np.sum(runs > 3 * R) == 4
    dc = ref.words(named["model dc at +-0.95, +-0.5, 0 FS"])
    assert dc.max() > 0.94 * FULL and dc.min() < -0.94 * FULL


def test_bench_stimulus_is_fixed():
    first = decim_bench.segments(np.random.default_rng(decim_bench.SEED))
    second = decim_bench.segments(np.random.default_rng(decim_bench.SEED))
    assert all(np.array_equal(a[1], b[1]) for a, b in zip(first, second))
