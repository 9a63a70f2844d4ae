"""Measurement code of the Hosta benches: read a waveform, sample it once a clock cycle, and
reduce the samples to the figures that the post scripts print.

Every function checks its input and raises MeasureError (a ValueError) with a clear message
on missing, empty, truncated, NaN or non-numeric data; none returns 0 for want of data.

Sampling (architecture, "Timing" and "Benches and rows"): the n-th cycle is marked by the
n-th falling edge of P1D through VDD/2. V1 = V1P - V1N and the output common modes are read
1 ns before that edge (the values the summer and Cs2 take); X = INP - INN at the edge; Y =
(YOUT > VDD/2) a quarter period after it, in P2, while the latch holds the decision.
"""
import math
import os

import numpy as np

VREF_V = 1.0          # VREFP - VREFN: full scale
SKIP = 32             # settling cycles before the window
WINDOW = 256          # cycles in the window: one period of 20 kHz at 5.12 MHz
V_BEFORE_S = 1e-9     # V1 and the common modes are sampled 1 ns before the P1D fall
PHASE_LIMIT_DEG = 10.0
GAIN_FAIL_DB = 99.0   # printed when the loop is inverted or stuck
CM_TOL_V = 0.05       # start-up: common mode within 50 mV of its target
CM_LAST = 64          # cm_error over the last 64 sampled cycles


class MeasureError(ValueError):
    """Input that a measurement can't use."""


# ---- input checks -------------------------------------------------------------------

def _vec(x, name, min_len=1):
    """x as a finite 1-D float array of at least min_len values, or MeasureError."""
    if x is None:
        raise MeasureError(f"{name}: missing (None)")
    if isinstance(x, (str, bytes)):
        raise MeasureError(f"{name}: not numeric ({x!r:.40})")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as e:
        raise MeasureError(f"{name}: not numeric ({e})") from None
    if a.ndim == 0:
        a = a.reshape(1)
    if a.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D sequence, got shape {a.shape}")
    if a.size < min_len:
        raise MeasureError(f"{name}: {a.size} values, at least {min_len} needed")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: holds NaN or inf")
    return a


def _num(x, name):
    """x as one finite float, or MeasureError."""
    if x is None:
        raise MeasureError(f"{name}: missing (None)")
    if isinstance(x, bool):
        raise MeasureError(f"{name}: a bool is not a number")
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({x!r:.40})") from None
    if not math.isfinite(v):
        raise MeasureError(f"{name}: {v} is not finite")
    return v


# ---- sine fit and gain ----------------------------------------------------------------

def hann_weights(n_samples):
    """Hann weights w[k] = sin^2(pi (k + 1/2) / N), k = 0 .. N-1 (symmetric, none zero)."""
    k = np.arange(n_samples)
    return np.sin(math.pi * (k + 0.5) / n_samples) ** 2


def hann_sine_fit(n, x, f_over_fs):
    """Least-squares fit of a sine of known frequency with Hann weights.

    Model: x[k] ~ a cos(w n[k]) + b sin(w n[k]) + c,  w = 2 pi f/fs, n[k] the sample index
    (cycle number) of x[k]. Minimises sum_k h[k] (x[k] - model)^2 with Hann weights
    h[k] = sin^2(pi (k + 1/2) / N) over the N samples given. Returns the complex phasor
    P = a - j b, so that the fitted sine is Re(P e^{j w n}) = |P| cos(w n + arg P):
    |P| is the amplitude and arg P the phase (radians)."""
    nn = _vec(n, "n", 8)
    xx = _vec(x, "x", 8)
    if nn.size != xx.size:
        raise MeasureError(f"n and x differ in length ({nn.size} against {xx.size})")
    f = _num(f_over_fs, "f_over_fs")
    if not 0 < f < 0.5:
        raise MeasureError(f"f_over_fs = {f} is outside (0, 0.5)")
    if np.any(np.diff(nn) <= 0):
        raise MeasureError("n must increase strictly")
    w = 2 * math.pi * f
    basis = np.column_stack([np.cos(w * nn), np.sin(w * nn), np.ones_like(nn)])
    s = np.sqrt(hann_weights(nn.size))
    coef, _, rank, _ = np.linalg.lstsq(basis * s[:, None], xx * s, rcond=None)
    if rank < 3:
        raise MeasureError("sine fit is singular (too few cycles of the tone in the window)")
    return complex(coef[0], -coef[1])


def gain_error_db(y_samples, x_samples, f_over_fs):
    """Gain error of the loop at a known tone.

    H = P_Y / P_X, with P_Y and P_X the Hann-weighted phasors (hann_sine_fit) of the
    output Y and the input X over the same samples (n = 0 .. N-1, equal units: Y = +-VREF
    in volts when X is in volts). Returns |20 log10 |H|| in dB, or 99 when |arg H| > 10
    degrees or |H| < 1e-6 (an inverted or stuck loop)."""
    y = _vec(y_samples, "y_samples", 8)
    x = _vec(x_samples, "x_samples", 8)
    if y.size != x.size:
        raise MeasureError(f"y and x differ in length ({y.size} against {x.size})")
    n = np.arange(y.size, dtype=float)
    px = hann_sine_fit(n, x, f_over_fs)
    if abs(px) < 1e-9 * max(1.0, float(np.max(np.abs(x)))):
        raise MeasureError("input holds no tone at f_over_fs (fitted amplitude is zero)")
    h = hann_sine_fit(n, y, f_over_fs) / px
    if abs(h) < 1e-6 or abs(math.degrees(np.angle(h))) > PHASE_LIMIT_DEG:
        return GAIN_FAIL_DB  # no tone in Y (stuck), or inverted or delayed
    return abs(20 * math.log10(abs(h)))


# ---- swing, density, power --------------------------------------------------------------

def swing_pct(v1_samples, vref=VREF_V):
    """Sampled first-integrator swing: 100 max_n |V1[n]| / vref, in % of the reference."""
    v = _vec(v1_samples, "v1_samples")
    r = _num(vref, "vref")
    if r <= 0:
        raise MeasureError(f"vref = {r} must be positive")
    return 100.0 * float(np.max(np.abs(v))) / r


def rms_v(samples):
    """Root mean square of the samples: sqrt(sum v[n]^2 / N), in their unit."""
    v = _vec(samples, "samples")
    return float(np.sqrt(np.mean(v * v)))


def agreement_pct(model, reference):
    """Agreement of a model's figure with the reference's: 100 |model - reference| / |reference|."""
    a = _num(model, "model")
    b = _num(reference, "reference")
    if b == 0:
        raise MeasureError("reference is zero: no agreement can be formed")
    return 100 * abs(a - b) / abs(b)


def peak_v(*waveforms):
    """Highest value over all waveforms given (continuous peak of the outputs)."""
    if not waveforms:
        raise MeasureError("peak_v: no waveform given")
    return max(float(np.max(_vec(w, f"waveform {i}"))) for i, w in enumerate(waveforms))


def low_v(*waveforms):
    """Lowest value over all waveforms given (continuous trough of the outputs)."""
    if not waveforms:
        raise MeasureError("low_v: no waveform given")
    return min(float(np.min(_vec(w, f"waveform {i}"))) for i, w in enumerate(waveforms))


def density_error_pct(bits, xin):
    """Density error of the bitstream against a DC input, in % of FS.

    d = (1/N) sum_n b[n], bits b[n] in {0, 1} (1 = Y high = +1); the density maps to
    2 d - 1 in FS; error = 100 |2 d - 1 - xin|. xin in FS (-1 .. 1)."""
    b = _vec(bits, "bits")
    if not np.all((b == 0) | (b == 1)):
        raise MeasureError("bits must be 0 or 1")
    x = _num(xin, "xin")
    if not -1.0 <= x <= 1.0:
        raise MeasureError(f"xin = {x} is outside -1 .. 1 FS")
    d = float(np.mean(b))
    return 100.0 * abs(2 * d - 1 - x)


def dc_offset_mv(x_samples, y_samples, v1_samples, k1):
    """Input-referred DC error of the loop over the record, in mV.

    The first integrator sums V1[N-1] - V1[0] = k1 sum_{n<N-1} (X[n] - Y[n] + e), so
    e = (V1[N-1] - V1[0]) / (k1 (N - 1)) - mean(X - Y) over the first N - 1 cycles: the
    circuit's own offset, free of the window's error. X, Y and V1 in volts."""
    x = _vec(x_samples, "x_samples", 8)
    y = _vec(y_samples, "y_samples", 8)
    v1 = _vec(v1_samples, "v1_samples", 8)
    if not x.size == y.size == v1.size:
        raise MeasureError(f"x, y and v1 differ in length ({x.size}, {y.size}, {v1.size})")
    k = _num(k1, "k1")
    if k <= 0:
        raise MeasureError(f"k1 = {k} must be positive")
    n = x.size - 1
    return 1e3 * ((v1[n] - v1[0]) / (k * n) - float(np.mean(x[:n] - y[:n])))


def power_mw(vdd, mean_i_vdd):
    """Modulator power P = vdd mean I(VDD), in mW (vdd in V, I(VDD) in A, the current
    delivered by the supply, positive). The bench's bias current hangs from the same
    supply source, so I(VDD) already holds it."""
    v = _num(vdd, "vdd")
    i = _num(mean_i_vdd, "mean_i_vdd")
    if v <= 0:
        raise MeasureError(f"vdd = {v} V must be positive")
    if i < 0:
        raise MeasureError(f"mean supply current {i} A is negative: the supply takes current "
                           "(swapped sign of the current column?)")
    return v * i * 1e3


def time_mean(t, v, t0, t1):
    """Time-weighted mean of v(t) over [t0, t1]: (1/(t1 - t0)) integral v dt, trapezoids on
    the (non-uniform) time points, linear interpolation at both ends."""
    tt = _vec(t, "t", 2)
    vv = _vec(v, "v", 2)
    if tt.size != vv.size:
        raise MeasureError(f"t and v differ in length ({tt.size} against {vv.size})")
    a, b = _num(t0, "t0"), _num(t1, "t1")
    if not b > a:
        raise MeasureError(f"empty interval [{a}, {b}]")
    if a < tt[0] or b > tt[-1]:
        raise MeasureError(f"interval [{a:.4g}, {b:.4g}] s is outside the record "
                           f"[{tt[0]:.4g}, {tt[-1]:.4g}] s (truncated?)")
    inside = (tt > a) & (tt < b)
    ts = np.concatenate([[a], tt[inside], [b]])
    vs = np.concatenate([[np.interp(a, tt, vv)], vv[inside], [np.interp(b, tt, vv)]])
    return float(np.sum((vs[1:] + vs[:-1]) * np.diff(ts)) / 2 / (b - a))


# ---- spectrum ----------------------------------------------------------------------------

def blackman_harris(n_samples):
    """Four-term Blackman-Harris window, w[k] = sum_j (-1)^j a_j cos(2 pi j k / N)."""
    k = np.arange(n_samples)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    return sum((-1) ** j * a[j] * np.cos(2 * math.pi * j * k / n_samples) for j in range(4))


# Window and the bins each side of a coherent tone that its main lobe fills. Hann keeps a
# coherent tone in three bins, so a short record can hold a tone and its third harmonic.
WINDOWS = {"blackman-harris": (blackman_harris, 3), "hann": (hann_weights, 1)}


def _band_power(samples, signal_bin, band_bins, window):
    if window not in WINDOWS:
        raise MeasureError(f"unknown window {window!r}")
    weights, h = WINDOWS[window]
    y = _vec(samples, "samples", 64)
    n = y.size
    b = int(_num(signal_bin, "signal_bin"))
    top = int(_num(band_bins, "band_bins"))
    if not h < top <= n // 2:
        raise MeasureError(f"band of {top} bins does not fit a record of {n}")
    if not 2 * h < b <= top - h:
        raise MeasureError(f"signal bin {b} is not inside the band (bins {2 * h + 1} .. {top - h})")
    # Remove DC
    # The window-weighted mean goes first, so an offset of the bitstream lands in no bin;
    # the noise starts past the window's DC lobe in any case.
    w = weights(n)
    power = np.abs(np.fft.rfft((y - np.sum(w * y) / np.sum(w)) * w)) ** 2
    return power, b, top, h


def sndr_db(samples, signal_bin, band_bins, window="blackman-harris"):
    """SNDR of a record with a coherent tone in bin signal_bin, in dB.

    P = |FFT(w (y - ym))|^2 with the window w and ym the w-weighted mean of y (DC
    removed); the signal is the bins b +- h of its main lobe
    (h = 3 for Blackman-Harris, 1 for Hann), the noise and distortion every other bin from
    2 h + 1 (past the window's DC lobe) up to band_bins: SNDR = 10 log10(P_signal / P_rest)."""
    power, b, top, h = _band_power(samples, signal_bin, band_bins, window)
    band = power[2 * h + 1:top + 1].sum()
    signal = power[b - h:b + h + 1].sum()
    rest = band - signal
    if signal <= 0:
        raise MeasureError("no tone in the signal bin")
    if rest <= 0:
        return float("inf")
    return 10 * math.log10(signal / rest)


def bin_dbc(samples, signal_bin, band_bins, at_bin, window="blackman-harris"):
    """A coherent spur in bin at_bin against the tone, in dBc; None out of band.

    The spur is read from its centre bin alone, scaled by the window's main lobe against
    its centre (1.5 for Hann), so that it may sit next to the tone's lobe: a coherent tone
    leaves nothing outside its own 2 h + 1 bins. at_bin must lie outside the tone's and
    the DC lobe."""
    power, b, top, h = _band_power(samples, signal_bin, band_bins, window)
    a = int(_num(at_bin, "at_bin"))
    if a <= h or abs(a - b) <= h:
        raise MeasureError(f"bin {a} lies in the tone's or the DC lobe")
    if a > top:
        return None
    signal = power[b - h:b + h + 1].sum()
    if signal <= 0:
        raise MeasureError("no tone in the signal bin")
    w = np.abs(np.fft.fft(WINDOWS[window][0](np.asarray(samples).size))) ** 2
    lobe = (w[0] + 2 * w[1:h + 1].sum()) / w[0]
    if power[a] <= 0:
        return float("-inf")
    return 10 * math.log10(lobe * power[a] / signal)


def harmonic_dbc(samples, signal_bin, band_bins, order, window="blackman-harris"):
    """Power of harmonic order k (bins k b +- h) against the tone, in dBc; None where the
    harmonic falls out of band."""
    power, b, top, h = _band_power(samples, signal_bin, band_bins, window)
    k = int(_num(order, "order"))
    if k < 2:
        raise MeasureError(f"harmonic order {k} must be 2 or more")
    if k * b + h > top:
        return None
    signal = power[b - h:b + h + 1].sum()
    if signal <= 0:
        raise MeasureError("no tone in the signal bin")
    return 10 * math.log10(power[k * b - h:k * b + h + 1].sum() / signal)


# ---- start-up ----------------------------------------------------------------------------

def _cm_checks(cm1, cm2, target, min_len):
    c1 = _vec(cm1, "cm1", min_len)
    c2 = _vec(cm2, "cm2", min_len)
    tg = _vec(target, "target", min_len)
    if not c1.size == c2.size == tg.size:
        raise MeasureError(f"cm1, cm2, target differ in length ({c1.size}, {c2.size}, "
                           f"{tg.size})")
    return c1, c2, tg


def settle_cycles(cm1, cm2, target, bits, tol=CM_TOL_V):
    """Start-up time in cycles: the first sampled cycle n0 from which
    |cm1[n] - target[n]| <= tol and |cm2[n] - target[n]| <= tol for every n >= n0 to the
    end of the record, and the bitstream toggles (b[m] != b[m-1] for some m > n0).

    cm1, cm2: sampled output common modes of OTA1 and OTA2; target: VCMO sampled at the
    same instants; bits: Y as 0/1, one a cycle (cycle 0 = the first P1D fall of the record).
    Raises MeasureError when the record never settles that way (no figure to print)."""
    c1, c2, tg = _cm_checks(cm1, cm2, target, 2)
    b = _vec(bits, "bits", 2)
    if b.size != c1.size:
        raise MeasureError(f"bits and cm differ in length ({b.size} against {c1.size})")
    if not np.all((b == 0) | (b == 1)):
        raise MeasureError("bits must be 0 or 1")
    ok = (np.abs(c1 - tg) <= tol) & (np.abs(c2 - tg) <= tol)
    if not ok[-1]:
        raise MeasureError(f"common modes are off target at the end of the record "
                           f"(OTA1 {1e3 * (c1[-1] - tg[-1]):+.1f} mV, "
                           f"OTA2 {1e3 * (c2[-1] - tg[-1]):+.1f} mV): never settled in "
                           f"{c1.size} cycles")
    bad = np.nonzero(~ok)[0]
    n0 = int(bad[-1]) + 1 if bad.size else 0
    toggles = np.nonzero(b[1:] != b[:-1])[0] + 1  # m with b[m] != b[m-1]
    if not np.any(toggles > n0):
        raise MeasureError(f"the bitstream does not toggle after cycle {n0} (stuck at "
                           f"{int(b[-1])}): never settled in {c1.size} cycles")
    return n0


def cm_error_mv(cm1, cm2, target, last=CM_LAST):
    """Worst common-mode error over the last `last` sampled cycles, in mV:
    1000 max_n max(|cm1[n] - target[n]|, |cm2[n] - target[n]|)."""
    c1, c2, tg = _cm_checks(cm1, cm2, target, int(last))
    s = slice(c1.size - int(last), None)
    return 1e3 * float(max(np.max(np.abs(c1[s] - tg[s])), np.max(np.abs(c2[s] - tg[s]))))


# ---- waveform files and sampling ------------------------------------------------------------

def read_wrdata(path, columns):
    """Read an ngspice wrdata file (set wr_singlescale, set wr_vecnames): one header line of
    vector names, then one row a time point, whitespace separated. A name v(x) is taken as x.
    Returns {name: array} for the columns asked (time first). Raises MeasureError on a
    missing or empty file, a missing column, a row of the wrong length (truncated or garbled),
    a non-numeric or NaN value, or a time that goes back. Where ngspice writes one time point
    twice (it does at a breakpoint), the later row is kept."""
    if not path or not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = []
    for n in lines[0].split():
        n = n.lower()
        if n.startswith("v(") and n.endswith(")"):
            n = n[2:-1]
        names.append(n)
    try:
        float(names[0])
        numeric_header = True
    except ValueError:
        numeric_header = False
    if numeric_header:
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")
    missing = [c for c in columns if c not in names]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}; "
                           f"has {' '.join(names)}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines) - 1} data row(s)")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        f = ln.split()
        if len(f) != len(names):
            raise MeasureError(f"{path} line {k}: {len(f)} fields, {len(names)} names "
                               "(truncated or garbled)")
        try:
            rows.append([float(v) for v in f])
        except ValueError:
            raise MeasureError(f"{path} line {k}: non-numeric value") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or inf in the data")
    if names[0] == "time":
        dt = np.diff(data[:, 0])
        if np.any(dt < 0):
            raise MeasureError(f"{path}: time does not increase")
        data = data[np.append(dt > 0, True)]  # keep the last row of each repeated time
        if data.shape[0] < 2:
            raise MeasureError(f"{path}: fewer than two distinct time points")
    out = {c: data[:, names.index(c)] for c in columns}
    return out


def falling_edges(t, clk, vdd):
    """Times where clk falls through vdd/2 (vdd per time point, so that a supply ramp is
    followed). Hysteresis: an edge counts only after clk was above 0.7 vdd and before it
    reaches 0.3 vdd; its time is the linear interpolation of the vdd/2 crossing."""
    tt = _vec(t, "time", 2)
    c = _vec(clk, "clock", 2)
    vd = _vec(vdd, "vdd", 2)
    if not tt.size == c.size == vd.size:
        raise MeasureError("time, clock and vdd differ in length")
    r = c / np.where(vd > 0.2, vd, np.inf)  # no edges while the supply is under 0.2 V
    edges = []
    armed = bool(r[0] > 0.7)
    for i in range(1, tt.size):
        if armed and r[i - 1] > 0.5 >= r[i]:
            edges.append(tt[i - 1] + (0.5 - r[i - 1]) * (tt[i] - tt[i - 1]) / (r[i] - r[i - 1]))
            armed = False
        if r[i] > 0.7:
            armed = True
    return np.array(edges)


def at_times(t, v, times, name="v"):
    """v interpolated linearly at the given times; raises if a time is outside the record."""
    tt = _vec(t, "time", 2)
    vv = _vec(v, name, 2)
    ts = _vec(times, "sample times")
    if ts[0] < tt[0] or ts[-1] > tt[-1]:
        raise MeasureError(f"{name}: sample time outside the record [{tt[0]:.4g}, "
                           f"{tt[-1]:.4g}] s (truncated?)")
    return np.interp(ts, tt, vv)


def sample_cycles(rec, skip=SKIP, count=WINDOW, regular=True):
    """Sample a waveform record once a cycle (see the module docstring).

    rec: {name: array} with at least time, p1d, vdd; the other columns present among
    inp inn v1p v1n v2p v2n yout vcmo are sampled. Takes the P1D falls skip .. skip+count-1
    (count=None: every fall from skip on whose Y sample is inside the record). Returns a dict:
      fall   P1D fall times of the window          period  median cycle time, s
      t0 t1  the window in time: N periods ending at the last fall (for means and peaks)
      v1 = V1P - V1N, cm1 = (V1P + V1N)/2, cm2 = (V2P + V2N)/2, vcmo  at fall - 1 ns
      x = INP - INN at the fall;  bits = (YOUT > vdd/2) at fall + period/4 (0/1)
    Raises MeasureError when fewer than skip + count falls (with their Y sample) are in the
    record, or (regular=True) when the cycle time in the window varies by more than 10%."""
    for c in ("time", "p1d", "vdd"):
        if c not in rec:
            raise MeasureError(f"record has no column {c}")
    t = _vec(rec["time"], "time", 2)
    falls = falling_edges(t, rec["p1d"], rec["vdd"])
    if falls.size < 2:
        raise MeasureError(f"{falls.size} P1D fall(s) in the record: no clock")
    period = float(np.median(np.diff(falls)))
    usable = falls[falls + period / 4 <= t[-1]]
    if count is None:
        if usable.size <= skip + 1:
            raise MeasureError(f"{usable.size} complete cycles in the record, more than "
                               f"{skip + 1} needed")
        win = usable[skip:]
    else:
        if usable.size < skip + count:
            raise MeasureError(f"{usable.size} complete cycles in the record, {skip + count} "
                               f"needed ({skip} to settle, {count} in the window): truncated")
        win = usable[skip:skip + count]
    if regular:
        d = np.diff(win)
        if np.any(np.abs(d - period) > 0.1 * period):
            raise MeasureError("the P1D cycle time varies by more than 10% in the window")
    if win[0] - V_BEFORE_S < t[0]:
        raise MeasureError("the first sample falls before the record")
    out = {"fall": win, "period": period, "t0": float(win[-1] - win.size * period),
           "t1": float(win[-1])}
    before = win - V_BEFORE_S
    has = lambda *cs: all(c in rec for c in cs)  # noqa: E731
    if has("v1p", "v1n"):
        p = at_times(t, rec["v1p"], before, "v1p")
        n = at_times(t, rec["v1n"], before, "v1n")
        out["v1"], out["cm1"] = p - n, (p + n) / 2
    if has("v2p", "v2n"):
        p = at_times(t, rec["v2p"], before, "v2p")
        n = at_times(t, rec["v2n"], before, "v2n")
        out["v2"], out["cm2"] = p - n, (p + n) / 2
    if has("vcmo"):
        out["vcmo"] = at_times(t, rec["vcmo"], before, "vcmo")
    if has("inp", "inn"):
        out["x"] = at_times(t, rec["inp"], win, "inp") - at_times(t, rec["inn"], win, "inn")
    if has("yout"):
        ty = win + period / 4
        out["bits"] = (at_times(t, rec["yout"], ty, "yout")
                       > at_times(t, rec["vdd"], ty, "vdd") / 2).astype(float)
    return out


def window_slice(rec, t0, t1, column):
    """The continuous values of a column at the time points inside [t0, t1]."""
    t = _vec(rec["time"], "time", 2)
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"{column}: window [{t0:.4g}, {t1:.4g}] s is outside the record")
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise MeasureError(f"{column}: fewer than 2 time points in the window")
    return _vec(rec[column], column, 2)[sel]
