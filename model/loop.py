"""Ideal loop of the Hosta modulator (architecture, "Loop"): MOD2, input feedforward.

    V1[n+1] = V1[n] + k1 (X[n] - Y[n])       k1 = Cs1/Ci1 = 0.2
    V2[n+1] = V2[n] + k2 V1[n]               k2 = Cs2/Ci2 = 0.5
    U[n]    = X[n] + c1 V1[n] + c2 V2[n]     c1 = c2 = 10
    Y[n]    = sign(U[n])                     +1 when U[n] > 0, else -1 (YOUT high = U > 0)

All quantities are in units of the reference (full scale, FS: +-1 = +-1.0 V differential).
With c1 k1 = 2 and c2 k1 k2 = 1 the noise transfer is (1 - z^-1)^2 and the signal transfer 1.
This is the seed of the model of the modulator's errors; it holds no error yet.
"""
import math

import numpy as np

K1, K2, C1, C2 = 0.2, 0.5, 10.0, 10.0
FS_HZ = 5.12e6


def loop(x, k1=K1, k2=K2, c1=C1, c2=C2, v1_0=0.0, v2_0=0.0):
    """Run the difference equations over the input sequence x (in FS).

    Returns (y, v1, v2), arrays of len(x): y[n] in {-1, +1}; v1[n], v2[n] are the states
    that U[n] uses (before the update of cycle n), i.e. the sampled integrator outputs."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size == 0:
        raise ValueError("loop: x must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(x)):
        raise ValueError("loop: x holds NaN or inf")
    n = x.size
    y = np.empty(n)
    v1 = np.empty(n)
    v2 = np.empty(n)
    s1, s2 = float(v1_0), float(v2_0)
    for i in range(n):
        v1[i], v2[i] = s1, s2
        u = x[i] + c1 * s1 + c2 * s2
        y[i] = 1.0 if u > 0 else -1.0
        s1, s2 = s1 + k1 * (x[i] - y[i]), s2 + k2 * s1
    return y, v1, v2


def tone(n, amplitude, f_over_fs, phase=0.0):
    """Input sequence X[n] = amplitude sin(2 pi f/fs n + phase), n = 0 .. n-1."""
    k = np.arange(n)
    return amplitude * np.sin(2 * math.pi * f_over_fs * k + phase)
