"""Ideal loop of the Hosta modulator (architecture, "Loop"): MOD2, input feedforward.

    V1[n+1] = V1[n] + k1 (X[n] - Y[n]) - g1 V2[n]    k1 = Cs1/Ci1 = 0.2, g1 = g/k2
    V2[n+1] = V2[n] + k2 V1[n]               k2 = Cs2/Ci2 = 0.5
    U[n]    = X[n] + c1 V1[n] + c2 V2[n]     c1 = c2 = 10
    Y[n]    = sign(U[n])                     +1 when U[n] > 0, else -1 (YOUT high = U > 0)

All quantities are in units of the reference (full scale, FS: +-1 = +-1.0 V differential).
With c1 k1 = 2 and c2 k1 k2 = 1 the noise transfer is (1 - z^-1)^2 and the signal transfer 1.
The resonator g (V2 fed back into integrator 1, NTF zeros at about sqrt(g) fs / 2 pi) moves
the two NTF zeros from DC into the band; g = 0 is plain MOD2.
"""
import math

import numpy as np

K1, K2, C1, C2 = 0.2, 0.5, 10.0, 10.0
G = 0.0
FS_HZ = 5.12e6
BAND_HZ = 20e3

# Resonator as built in hosta_int1: a T-network of Cin = Cout = 40 fF with Cm = 600 fF in
# the middle gives Cin Cout / (Cin + Cout + Cm) into Ci1 (MIM at 2 fF/um^2: 4.47, 16.61 and
# 20 units of 11.03 um squares).
C_IN_F, C_OUT_F, C_MID_F, C_I1_F = 40e-15, 40e-15, 551.8e-15, 20 * 0.2433e-12
G_BUILT = K2 * C_IN_F * C_OUT_F / (C_IN_F + C_OUT_F + C_MID_F) / C_I1_F

# Coherent tones across the band (Hz, before rounding to an odd bin), two phases each
SWEEP_TONES_HZ = (1e3, 2.4e3, 4e3, 4.8e3, 5.5e3, 6.25e3, 6.5e3, 7.1e3, 9.9e3, 14e3, 18.8e3)
SWEEP_PHASES = (0.0, 1.0)
SWEEP_SAMPLES = 2 ** 16


def loop(x, k1=K1, k2=K2, c1=C1, c2=C2, v1_0=0.0, v2_0=0.0, g=G):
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
    g1 = g / k2
    s1, s2 = float(v1_0), float(v2_0)
    for i in range(n):
        v1[i], v2[i] = s1, s2
        u = x[i] + c1 * s1 + c2 * s2
        y[i] = 1.0 if u > 0 else -1.0
        s1, s2 = s1 + k1 * (x[i] - y[i]) - g1 * s2, s2 + k2 * s1
    return y, v1, v2


def tone(n, amplitude, f_over_fs, phase=0.0):
    """Input sequence X[n] = amplitude sin(2 pi f/fs n + phase), n = 0 .. n-1."""
    k = np.arange(n)
    return amplitude * np.sin(2 * math.pi * f_over_fs * k + phase)


def coherent_bin(f_hz, n_samples, fs_hz=FS_HZ):
    """Odd FFT bin nearest to f_hz (odd, so the tone and its harmonics never share a bin
    with a sub-multiple of the record)."""
    b = int(round(f_hz / fs_hz * n_samples))
    return b if b % 2 else b + 1


def tone_sweep(amplitude, g=G, tones_hz=SWEEP_TONES_HZ, phases=SWEEP_PHASES,
               n_samples=SWEEP_SAMPLES):
    """SQNR of the ideal loop over coherent tones across the band, in dB.

    Returns a list of (f_hz, phase, sqnr_db, h3_dbc), h3_dbc None where the third harmonic
    is out of band; windowing and bins as tools/measure.py's sndr_db."""
    import measure
    band = int(BAND_HZ / FS_HZ * n_samples)
    rows = []
    for f in tones_hz:
        b = coherent_bin(f, n_samples)
        for phase in phases:
            y = loop(tone(n_samples, amplitude, b / n_samples, phase), g=g)[0]
            rows.append((b * FS_HZ / n_samples, phase, measure.sndr_db(y, b, band),
                         measure.harmonic_dbc(y, b, band, 3)))
    return rows
