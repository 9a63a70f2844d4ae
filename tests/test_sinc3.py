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

FULL = 1 << 23
RATIOS = (64, 128, 256)
CODES = {64: 1, 128: 0, 256: 2}


def cic(bits, ratio=128, width=25):
    """Integrators and combs in modular arithmetic, as the RTL does them (other algorithm)."""
    mask = (1 << width) - 1
    shift = 3 * (8 - (ratio.bit_length() - 1))
    i1 = i2 = i3 = 0
    d1 = d2 = d3 = 0
    out = []
    for n, b in enumerate(bits):
        if n % ratio == ratio - 1:
            c1 = (i3 - d1) & mask
            c2 = (c1 - d2) & mask
            c3 = (c2 - d3) & mask
            d1, d2, d3 = i3, c1, c2
            out.append(((c3 << shift) & mask) - FULL)
        i1, i2, i3 = (i1 + int(b)) & mask, (i2 + i1) & mask, (i3 + i2) & mask
    return np.array(out, dtype=np.int64)


def clocked(reset_n, mode, bits, width=25):
    """The decimator edge by edge with its restart on reset or a new ratio (other algorithm)."""
    mask = (1 << width) - 1
    held = None
    out = []
    for r, c, b in zip(reset_n, mode, bits):
        ratio = {1: 64, 2: 256}.get(int(c), 128)
        if not r or ratio != held:
            i1 = i2 = i3 = d1 = d2 = d3 = phase = 0
        else:
            if phase == ratio - 1:
                c1 = (i3 - d1) & mask
                c2 = (c1 - d2) & mask
                c3 = (c2 - d3) & mask
                d1, d2, d3 = i3, c1, c2
                out.append(((c3 * (256 // ratio) ** 3) & mask) - FULL)
                phase = 0
            else:
                phase += 1
            i1, i2, i3 = (i1 + int(b)) & mask, (i2 + i1) & mask, (i3 + i2) & mask
        held = ratio
    return np.array(out, dtype=np.int64)


@pytest.mark.parametrize("ratio", RATIOS)
def test_impulse_response_length_sum_and_shape(ratio):
    h = ref.impulse_response(ratio)
    assert h.size == 3 * ratio - 2
    assert h.sum() == ratio ** 3
    assert list(h[:4]) == [1, 3, 6, 10]
    assert np.array_equal(h, h[::-1])
    assert h.argmax() in (h.size // 2 - 1, h.size // 2)


def test_impulse_response_small_case_by_hand():
    # (1 + z^-1)^3 = 1 + 3 z^-1 + 3 z^-2 + z^-3
    assert list(ref.impulse_response(2)) == [1, 3, 3, 1]


def test_mode_codes_and_word_widths():
    assert [ref.ratio_of(c) for c in range(4)] == [128, 64, 256, 128]
    assert [ref.significant_bits(r) for r in RATIOS] == [19, 22, 25]
    assert ref.significant_bits(256) == ref.WIDTH


@pytest.mark.parametrize("code", [-1, 4, 1.5, None, "1"])
def test_unknown_mode_code_fails(code):
    with pytest.raises(ValueError):
        ref.ratio_of(code)


@pytest.mark.parametrize("ratio", [0, 32, 100, 512])
def test_unknown_ratio_fails(ratio):
    with pytest.raises(ValueError):
        ref.words(np.ones(1024, dtype=int), ratio)


@pytest.mark.parametrize("ratio", RATIOS)
def test_all_ones_settles_to_plus_full_scale(ratio):
    w = ref.words(np.ones(10 * ratio, dtype=int), ratio)
    assert np.all(w[3:] == FULL)
    assert np.all(w[:3] < FULL)


@pytest.mark.parametrize("ratio", RATIOS)
def test_all_zeros_reads_minus_full_scale(ratio):
    w = ref.words(np.zeros(10 * ratio, dtype=int), ratio)
    assert np.all(w == -FULL)


@pytest.mark.parametrize("ratio", RATIOS)
def test_alternating_reads_zero(ratio):
    w = ref.words(np.tile([0, 1], 5 * ratio), ratio)
    assert np.all(w[3:] == 0)


@pytest.mark.parametrize("ratio", RATIOS)
def test_word_is_aligned_to_the_top(ratio):
    bits = np.random.default_rng(ratio).integers(0, 2, 20 * ratio)
    w = ref.words(bits, ratio) + FULL
    step = (256 // ratio) ** 3
    assert np.all(w % step == 0)
    assert np.array_equal(w // step, ref.raw_results(bits, ratio))
    assert np.all(ref.raw_results(bits, ratio) < 2 ** ref.significant_bits(ratio))


def test_full_scale_fits_the_word_but_not_raw():
    # The aligned full scale 2^24 reads -2^24 as 25-bit two's complement; the word does not wrap
    assert ref.to_hex(FULL) == "0800000" and ref.to_hex(-FULL) == "1800000"
    assert ref.to_hex(2 * FULL) == "1000000"


@pytest.mark.parametrize("ratio", RATIOS)
@pytest.mark.parametrize("frames, offset", [(0, 0), (0, 1), (0.5, 0), (1, -4), (1, -3),
                                            (1, -1), (2, 44), (5, 1)])
def test_one_impulse_reproduces_the_impulse_response(ratio, frames, offset):
    position = int(frames * ratio) + offset
    h = ref.impulse_response(ratio)
    bits = np.zeros(8 * ratio, dtype=int)
    bits[position] = 1
    w = (ref.words(bits, ratio) + FULL) // (256 // ratio) ** 3
    for m, last in enumerate(ref.strobes(bits.size, ratio) - ref.LAG):
        k = last - position
        assert w[m] == (h[k] if 0 <= k < h.size else 0)


@pytest.mark.parametrize("ratio", RATIOS)
def test_first_word_covers_bits_up_to_ratio_less_4(ratio):
    late = np.zeros(3 * ratio, dtype=int)
    late[ratio - 3] = 1
    assert ref.words(late, ratio)[0] == -FULL
    early = np.zeros(3 * ratio, dtype=int)
    early[ratio - 4] = 1
    assert ref.words(early, ratio)[0] == (256 // ratio) ** 3 - FULL


def test_strobes():
    assert list(ref.strobes(127)) == []
    assert list(ref.strobes(128)) == [127]
    assert list(ref.strobes(3 * 128 + 5)) == [127, 255, 383]
    assert list(ref.strobes(3 * 64, 64)) == [63, 127, 191]
    assert list(ref.strobes(600, 256)) == [255, 511]


@pytest.mark.parametrize("ratio", RATIOS)
def test_convolution_matches_modular_cic_on_random_bits(ratio):
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 30 * ratio + 17)
    assert np.array_equal(ref.words(bits, ratio), cic(bits, ratio))


@pytest.mark.parametrize("ratio", RATIOS)
def test_convolution_matches_modular_cic_at_full_scale(ratio):
    bits = np.concatenate([np.ones(7 * ratio + 5, dtype=int), np.zeros(5 * ratio, dtype=int)])
    assert np.array_equal(ref.words(bits, ratio), cic(bits, ratio))


@pytest.mark.parametrize("bad", [[], [[0, 1], [1, 0]], [0, 2], [0, -1], [0.5, 1],
                                 [0, float("nan")], ["0", "1"], [None, 1]])
def test_garbled_or_empty_bits_fail(bad):
    with pytest.raises(ValueError):
        ref.words(bad)


def stream(*pieces):
    """reset_n, mode and bit arrays from (reset_n, mode, bits) pieces."""
    reset_n = np.concatenate([np.full(len(b), r) for r, _, b in pieces])
    mode = np.concatenate([np.full(len(b), c) for _, c, b in pieces])
    bits = np.concatenate([np.asarray(b) for _, _, b in pieces])
    return reset_n, mode, bits


def test_stream_restarts_at_a_new_ratio_and_loses_that_bit():
    rng = np.random.default_rng(5)
    first, second = rng.integers(0, 2, 5 * 128 + 40), rng.integers(0, 2, 9 * 64 + 3)
    lost = [1]
    w = ref.stream_words(*stream((0, 0, [0, 1]), (1, 0, first), (1, 1, lost), (1, 1, second)))
    expected = np.concatenate([ref.words(first, 128), ref.words(second, 64)])
    assert np.array_equal(w, expected)


def test_stream_unused_code_reads_as_by_128_without_a_restart():
    bits = np.random.default_rng(6).integers(0, 2, 12 * 128)
    w = ref.stream_words(*stream((0, 3, [1]), (1, 0, bits[:700]), (1, 3, bits[700:])))
    assert np.array_equal(w, ref.words(bits, 128))


def test_stream_change_before_the_first_word_gives_none():
    bits = np.random.default_rng(7).integers(0, 2, 4 * 256)
    w = ref.stream_words(*stream((0, 2, [0]), (1, 2, bits[:200]), (1, 1, bits[200:260]),
                                 (1, 2, bits[260:])))
    assert np.array_equal(w, ref.words(bits[261:], 256))


def test_stream_matches_the_clocked_model_over_random_changes():
    rng = np.random.default_rng(8)
    pieces = [(0, 0, [0, 0])]
    for _ in range(12):
        pieces.append((int(rng.random() > 0.1), int(rng.integers(0, 4)),
                       rng.integers(0, 2, int(rng.integers(50, 1500)))))
    reset_n, mode, bits = stream(*pieces)
    w = ref.stream_words(reset_n, mode, bits)
    assert w.size > 20
    assert np.array_equal(w, clocked(reset_n, mode, bits))


@pytest.mark.parametrize("reset_n, mode, bits", [
    ([1, 1], [0, 0], [0, 1]),
    ([], [], []),
    ([0, 1], [0], [0, 1]),
    ([0, 1, 1], [0, 4, 4], [0, 1, 0]),
    ([0, 1, 1], [0, 0, 0], [0, 1, 2]),
])
def test_garbled_stream_fails(reset_n, mode, bits):
    with pytest.raises(ValueError):
        ref.stream_words(reset_n, mode, bits)


def bench_stimulus():
    return decim_bench.stimulus(np.random.default_rng(decim_bench.SEED))


def test_bench_stimulus_covers_every_ratio_and_change():
    reset_n, mode, bits, pieces = bench_stimulus()
    words = ref.stream_words(reset_n, mode, bits)
    assert words.size >= 1000
    assert words.size == sum(w.size for _, _, w in pieces)
    ratio = np.array([ref.ratio_of(int(c)) for c in mode])
    running = reset_n[1:] == 1
    changes = {(a, b) for a, b in zip(ratio[:-1][running], ratio[1:][running]) if a != b}
    assert changes == {(a, b) for a in RATIOS for b in RATIOS if a != b}
    assert np.any((mode[1:] == 3) & (mode[:-1] == 0) & running)
    for r in RATIOS:
        named = [w for name, _, w in pieces if name.startswith("by %d," % r)]
        assert sum(w.size for w in named) >= 250
        assert max(w.max() for w in named if w.size) == FULL
        assert min(w.min() for w in named if w.size) == -FULL


def test_bench_stimulus_holds_full_scale_past_the_filter():
    for name, start, codes, bits in decim_bench.segments(np.random.default_rng(1)):
        if "held" in name:
            ratio = ref.ratio_of(int(np.atleast_1d(codes)[0]))
            runs = np.diff(np.flatnonzero(np.diff(np.concatenate([[-1], bits, [-1]])) != 0))
            assert np.sum(runs > 3 * ratio) == 4


def test_bench_stimulus_is_fixed():
    first, second = bench_stimulus(), bench_stimulus()
    assert all(np.array_equal(a, b) for a, b in zip(first[:3], second[:3]))
