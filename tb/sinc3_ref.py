"""Bit-exact reference of the sinc3 decimator by direct convolution.

    h[k]   = coefficients of (1 + z^-1 + ... + z^-(R-1))^3,   k = 0 .. 3R - 3
    raw[m] = sum_k h[k] b[n_m - LAG - k],   b[j] = 0 before reset (j < 0)
    word   = raw (256 / R)^3 - 2^23

R is 64, 128 or 256, chosen by the mode (MODES). The bit b is 0 or 1. The word is latched
at the strobe cycles n_m = R m + R - 1 after reset; LAG = 3 because the three integrators
are registers, so the word latched at cycle n covers the bits up to n - 3. Scaling by
(256 / R)^3 aligns the 3 log2(R) + 1 bits of raw to the top of the 25-bit word, so full
scale is +-2^23 in every mode. An edge that samples a mode of another ratio restarts the
decimator as a reset does. No integrator or comb appears here: the convolution is the
independent side of the comparison with rtl/hosta_sinc3.sv.
"""
import numpy as np

MODES = {0: 128, 1: 64, 2: 256, 3: 128}
RATIOS = (64, 128, 256)
RATIO = 128
ORDER = 3
LAG = 3
WIDTH = 25
FULL_SCALE = 1 << 23
OFFSET = FULL_SCALE


def ratio_of(mode):
    """Decimation ratio selected by a mode code (0 .. 3); the unused code 3 reads as 0."""
    if mode not in MODES:
        raise ValueError("sinc3_ref: mode must be 0, 1, 2 or 3, not %r" % (mode,))
    return MODES[mode]


def significant_bits(ratio):
    """Bits of the raw result of a sinc3 by ratio: 3 log2(ratio) + 1."""
    return ORDER * (int(ratio).bit_length() - 1) + 1


def impulse_response(ratio=RATIO, order=ORDER):
    """Integer taps of (1 + z^-1 + ... + z^-(ratio-1))^order, length order (ratio - 1) + 1."""
    taps = np.ones(1, dtype=np.int64)
    box = np.ones(ratio, dtype=np.int64)
    for _ in range(order):
        taps = np.convolve(taps, box)
    return taps


def check_bits(bits):
    """Return bits as an int64 array, or raise ValueError unless a non-empty 1-D 0/1 sequence."""
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("sinc3_ref: bits must be a non-empty 1-D sequence")
    if array.dtype.kind not in "biuf":
        raise ValueError("sinc3_ref: bits must be numbers")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError("sinc3_ref: bits must be 0 or 1")
    return array.astype(np.int64)


def check_ratio(ratio):
    """Return ratio as an int, or raise ValueError unless 64, 128 or 256."""
    if ratio not in RATIOS:
        raise ValueError("sinc3_ref: ratio must be 64, 128 or 256, not %r" % (ratio,))
    return int(ratio)


def strobes(cycles, ratio=RATIO):
    """Cycles after reset at which a word is latched: n = ratio m + ratio - 1 < cycles."""
    return np.arange(ratio - 1, cycles, ratio)


def raw_results(bits, ratio=RATIO, order=ORDER, lag=LAG):
    """The filter's results before alignment, one per strobe, for bits from reset."""
    b = check_bits(bits)
    r = check_ratio(ratio)
    full = np.convolve(b, impulse_response(r, order))
    return full[strobes(b.size, r) - lag]


def words(bits, ratio=RATIO, order=ORDER, lag=LAG, offset=OFFSET):
    """Output words for a bitstream that starts at reset or at a change of ratio, one per
    strobe: raw (256 / ratio)^3 - offset.

    The first bit is the one sampled at the first clock edge after the restart."""
    raw = raw_results(bits, ratio, order, lag)
    return raw * (max(RATIOS) // ratio) ** order - offset


def stream_words(reset_n, mode, bits):
    """Words of a whole stimulus, one entry a clock edge: reset_n, mode and bit as sampled.

    An edge restarts the decimator when reset_n is 0 or when its mode's ratio differs from
    the previous edge's. The bits after a restart, up to the next, give words(bits, ratio)
    of their ratio; the bit at a restart edge is lost. The first edge must be a reset."""
    reset_n = np.asarray(reset_n, dtype=np.int64)
    mode = np.asarray(mode, dtype=np.int64)
    b = np.asarray(bits)
    if not reset_n.size == mode.size == b.size or reset_n.ndim != 1:
        raise ValueError("sinc3_ref: reset_n, mode and bits must be 1-D and of one length")
    if reset_n.size == 0 or reset_n[0] != 0:
        raise ValueError("sinc3_ref: the stimulus must begin with a reset")
    ratio = np.array([ratio_of(int(c)) for c in mode])
    restart = (reset_n == 0) | np.concatenate([[True], ratio[1:] != ratio[:-1]])
    edges = np.flatnonzero(restart)
    out = []
    for first, end in zip(edges, np.append(edges[1:], reset_n.size)):
        if end - first > 1:
            out.append(words(b[first + 1:end], ratio[first]))
    return np.concatenate(out) if out else np.zeros(0, dtype=np.int64)


def to_hex(word, width=WIDTH):
    """Two's-complement hex of a signed word, width bits."""
    return format(int(word) & ((1 << width) - 1), "0%dx" % ((width + 3) // 4))
