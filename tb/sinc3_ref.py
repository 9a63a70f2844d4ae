"""Bit-exact reference of the sinc3 decimator by direct convolution.

    h[k]   = coefficients of (1 + z^-1 + ... + z^-(R-1))^3,   k = 0 .. 3R - 3   (R = 128)
    raw[m] = sum_k h[k] b[n_m - LAG - k],   b[j] = 0 before reset (j < 0)
    word   = raw - 2^20

The bit b is 0 or 1. The word is latched at the strobe cycles n_m = 128 m + 127 after
reset; LAG = 3 because the three integrators are registers, so the word latched at cycle n
covers the bits up to n - 3. No integrator or comb appears here: the convolution is the
independent side of the comparison with rtl/hosta_sinc3.sv.
"""
import numpy as np

RATIO = 128
ORDER = 3
LAG = 3
OFFSET = 1 << 20
WIDTH = 22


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


def strobes(cycles, ratio=RATIO):
    """Cycles after reset at which a word is latched: n = ratio m + ratio - 1 < cycles."""
    return np.arange(ratio - 1, cycles, ratio)


def words(bits, ratio=RATIO, order=ORDER, lag=LAG, offset=OFFSET):
    """Output words for a bitstream that starts at reset: raw[m] - offset, one per strobe.

    The first bit is the one sampled at the first clock edge with reset released."""
    b = check_bits(bits)
    full = np.convolve(b, impulse_response(ratio, order))
    return full[strobes(b.size, ratio) - lag] - offset


def to_hex(word, width=WIDTH):
    """Two's-complement hex of a signed word, width bits."""
    return format(int(word) & ((1 << width) - 1), "0%dx" % ((width + 3) // 4))
