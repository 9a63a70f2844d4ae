"""Modulator with its circuit errors.

The ideal loop of loop.py, with the errors that the block decks measure. All quantities are
in units of the reference (FS, 1.0 V differential), noise powers in V^2 differential.

    U[n]    = X[n] + c1 V1[n] + c2 V2[n] + nU[n]
    Y[n]    = +1 if U[n] > t[n] else -1,      t[n] = offset - Y[n-1] hysteresis / 2
    D[n]    = k1 (X[n] + nX[n] - Y[n] + a3x X[n]^3 + a3u (X[n] - Y[n])^3
                  - (d1 |X[n]| + d2 X[n]^2) X'[n]) - g1 V2[n]            g1 = g / k2
    V1[n+1] = clip1( p1 V1[n] + q1 D[n] (1 - e(|X[n] - Y[n]|)) )
    V2[n+1] = clip2( p2 V2[n] + q2 k2 (V1[n] + n2[n]) )

    finite gain A:   p = (1 + 1/A) / (1 + (1 + k)/A),   q = 1 / (1 + (1 + k)/A)
    settling:        e(d), the step's share still missing at the end of P2: the step
                     bench's residues at three step sizes (slewing included), linear
                     between them and held outside
    charge transfer: a3x, a3u, the cubic terms of the first integrator's charge transfer
                     in X and in X - Y (the charge-transfer bench's fit), per V^2, and d1,
                     d2, the part of the input branch's tracking delay that moves with the
                     input's level (s per V, s per V^2), with X' the input's slope from its
                     samples
    nX = kT/C of Cs1 (4 kT/Cs1 a sample) + OTA1 white noise sampled through the settling
         bandwidth 1/(4 tau) + OTA1 1/f noise (in-band power from .noise, 1/f shaped)
    n2 = kT/C of Cs2 (4 kT/Cs2),  nU = kT/C of the summer (2 kT Csum / Cx^2, in X units)

ngspice has no periodic noise analysis: the OTA noise here is an estimate from .noise.
"""
import math
from dataclasses import dataclass, replace

import numpy as np

import loop

K_BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Errors:
    """Loop coefficients and circuit errors; the defaults are the ideal loop as built."""
    k1: float = loop.K1
    k2: float = loop.K2
    c1: float = loop.C1
    c2: float = loop.C2
    g: float = loop.G_BUILT
    gain1: float = math.inf          # OTA1 DC gain, V/V
    gain2: float = math.inf
    settle_sizes: tuple = (0.3, 1.0, 1.7)        # |X - Y|
    settle_residues: tuple = (0.0, 0.0, 0.0)     # e(d) at those sizes
    a3x: float = 0.0                 # charge transfer's cubic in X, per V^2
    a3u: float = 0.0                 # and in X - Y
    delay1: float = 0.0              # input branch's delay against |X|, s per V
    delay2: float = 0.0              # and against X^2, s per V^2
    ktc1_v2: float = 0.0             # a sample, at X
    ktc2_v2: float = 0.0             # a sample, at V1 into integrator 2
    ktc_sum_v2: float = 0.0          # a sample, at U
    ota_white_v2: float = 0.0        # a sample, at X
    ota_flicker_v2: float = 0.0      # in band (bin 1 to the band edge), at X
    offset: float = 0.0              # comparator, at X
    hysteresis: float = 0.0
    clip1: float = math.inf          # largest |V1|
    clip2: float = math.inf
    seed: int = 1


IDEAL = Errors()


def leak(gain, k):
    """(p, q) of a delaying integrator of ratio k with an OTA of DC gain A."""
    if math.isinf(gain):
        return 1.0, 1.0
    d = 1.0 + (1.0 + k) / gain
    return (1.0 + 1.0 / gain) / d, 1.0 / d


def flicker(n, power, band_bins, rng):
    """A 1/f sequence of n samples whose power from bin 1 to band_bins is `power`."""
    if power <= 0:
        return np.zeros(n)
    spec = np.zeros(n // 2 + 1, dtype=complex)
    k = np.arange(1, n // 2 + 1)
    spec[1:] = (rng.standard_normal(k.size) + 1j * rng.standard_normal(k.size)) / np.sqrt(k)
    seq = np.fft.irfft(spec, n)
    inband = 2 * np.sum(np.abs(np.fft.rfft(seq)[1:band_bins + 1]) ** 2) / n ** 2
    return seq * math.sqrt(power / inband)


def modulate(x, e=IDEAL, band_bins=None):
    """Run the loop with errors e over the input x (FS). Returns (y, v1, v2) as loop.loop.

    band_bins: the band edge in bins of len(x), for the 1/f noise (default 20 kHz)."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size == 0 or not np.all(np.isfinite(x)):
        raise ValueError("modulate: x must be a non-empty finite 1-D sequence")
    n = x.size
    if band_bins is None:
        band_bins = max(1, int(loop.BAND_HZ / loop.FS_HZ * n))
    rng = np.random.default_rng(e.seed)

    # Draw the noise
    nx = rng.standard_normal(n) * math.sqrt(e.ktc1_v2 + e.ota_white_v2)
    nx += flicker(n, e.ota_flicker_v2, band_bins, rng)
    n2 = rng.standard_normal(n) * math.sqrt(e.ktc2_v2)
    nu = rng.standard_normal(n) * math.sqrt(e.ktc_sum_v2)

    p1, q1 = leak(e.gain1, e.k1)
    p2, q2 = leak(e.gain2, e.k2)
    k1, k2, c1, c2 = e.k1, e.k2, e.c1, e.c2
    g1 = e.g / e.k2
    (a0, a1, a2), (r0, r1, r2) = e.settle_sizes, e.settle_residues
    m01, m12 = (r1 - r0) / (a1 - a0), (r2 - r1) / (a2 - a1)
    a3x, a3u = e.a3x, e.a3u

    # Take the input's slope from its samples
    tracking = np.zeros(n)
    if (e.delay1 or e.delay2) and n > 2:
        slope = np.gradient(x) * loop.FS_HZ
        tracking = (e.delay1 * np.abs(x) + e.delay2 * x * x) * slope
    trl = tracking.tolist()
    off, half = e.offset, e.hysteresis / 2
    lim1, lim2 = e.clip1, e.clip2

    y = np.empty(n)
    v1 = np.empty(n)
    v2 = np.empty(n)
    s1 = s2 = 0.0
    prev = -1.0
    xl, nxl, n2l, nul = x.tolist(), nx.tolist(), n2.tolist(), nu.tolist()
    for i in range(n):
        v1[i] = s1
        v2[i] = s2
        xi = xl[i]
        u = xi + c1 * s1 + c2 * s2 + nul[i]
        yi = 1.0 if u > off - prev * half else -1.0
        d = xi - yi
        a = d if d > 0 else -d
        if a <= a0:
            r = r0
        elif a <= a1:
            r = r0 + (a - a0) * m01
        elif a <= a2:
            r = r1 + (a - a1) * m12
        else:
            r = r2
        step = (k1 * (d + nxl[i] + a3x * xi * xi * xi + a3u * d * d * d - trl[i]) - g1 * s2) \
            * (1.0 - r)
        t1 = p1 * s1 + q1 * step
        t2 = p2 * s2 + q2 * k2 * (s1 + n2l[i])
        s1 = lim1 if t1 > lim1 else (-lim1 if t1 < -lim1 else t1)
        s2 = lim2 if t2 > lim2 else (-lim2 if t2 < -lim2 else t2)
        y[i] = yi
        prev = yi
    return y, v1, v2


def ktc_v2(cap_f, temp_c, factor=4.0):
    """factor k T / C in V^2 (4 kT/C: both sides, sampled in both phases)."""
    return factor * K_BOLTZMANN * (temp_c + 273.15) / cap_f


def only(e, *names):
    """e with every error off except the named fields (loop coefficients kept)."""
    keep = {f: getattr(e, f) for f in ("k1", "k2", "c1", "c2", "g", "seed")}
    keep.update({f: getattr(e, f) for f in names})
    return replace(IDEAL, **keep)


# Error groups and their fields, for each error's share
GROUPS = {
    "gain": ("gain1", "gain2"),
    "settling": ("settle_residues",),
    "transfer": ("a3x", "a3u", "delay1", "delay2"),
    "ktc": ("ktc1_v2", "ktc2_v2", "ktc_sum_v2"),
    "ota_noise": ("ota_white_v2", "ota_flicker_v2"),
    "comparator": ("offset", "hysteresis"),
    "clipping": ("clip1", "clip2"),
}
