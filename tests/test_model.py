"""Tests of the model with its errors (model/modulator.py) and of its parameters
(model/params.py)."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "tools"), os.path.join(ROOT, "model")]
import loop  # noqa: E402
import measure as m  # noqa: E402
import modulator as mod  # noqa: E402
import params  # noqa: E402

N = 2 ** 14
A = 10 ** (-3 / 20)
BAND = int(loop.BAND_HZ / loop.FS_HZ * N)


def tone(f_hz=6.25e3, n=N, phase=0.0):
    b = loop.coherent_bin(f_hz, n)
    return loop.tone(n, A, b / n, phase), b


def test_every_error_off_is_the_ideal_loop():
    # the same equations in another order of rounding: equal until the chaotic loop lets
    # the last bits grow, and equal in SQNR over the record
    x, b = tone()
    got, want = mod.modulate(x), loop.loop(x, g=loop.G_BUILT)
    np.testing.assert_array_equal(got[0][:1000], want[0][:1000])
    np.testing.assert_allclose(got[1][:1000], want[1][:1000], atol=1e-12)
    np.testing.assert_allclose(got[2][:1000], want[2][:1000], atol=1e-12)
    assert m.sndr_db(got[0], b, BAND) == pytest.approx(m.sndr_db(want[0], b, BAND), abs=1.0)
    x = np.full(500, -0.37)
    np.testing.assert_array_equal(mod.modulate(x, mod.Errors(g=0.0))[0], loop.loop(x)[0])


def test_leak_by_hand():
    assert mod.leak(math.inf, 0.2) == (1.0, 1.0)
    p, q = mod.leak(1000.0, 0.2)
    assert p == pytest.approx(1.001 / 1.0012)
    assert q == pytest.approx(1 / 1.0012)
    assert 1 - p == pytest.approx(0.2 / 1000, rel=5e-3)


def test_finite_gain_shows_its_leakage():
    # each state follows V[n+1] = p V[n] + q (input), p < 1
    x, b = tone()
    e = mod.Errors(gain1=10.0, gain2=12.0, g=0.0)
    y, v1, v2 = mod.modulate(x, e)
    p1, q1 = mod.leak(10.0, e.k1)
    p2, q2 = mod.leak(12.0, e.k2)
    assert p1 < 1 and p2 < 1
    np.testing.assert_allclose(v1[1:], p1 * v1[:-1] + q1 * e.k1 * (x - y)[:-1], atol=1e-12)
    np.testing.assert_allclose(v2[1:], p2 * v2[:-1] + q2 * e.k2 * v1[:-1], atol=1e-12)
    # the leaky integrators lift the NTF's zeros off DC: the in-band noise rises
    ideal = m.sndr_db(mod.modulate(x, mod.Errors(g=0.0))[0], b, BAND)
    assert m.sndr_db(y, b, BAND) < ideal - 3


def test_comparator_offset_moves_v2_not_density():
    x = np.full(2 ** 15, 0.2)
    for offset in (0.3, -0.5):
        y0, _, v20 = mod.modulate(x)
        y1, _, v21 = mod.modulate(x, mod.Errors(offset=offset))
        assert np.mean(v21) - np.mean(v20) == pytest.approx(offset / loop.C2, rel=0.1)
        assert abs(np.mean(y1) - np.mean(y0)) < 1e-3


def test_constant_residue_is_a_gain_error():
    # (k1 d - g1 V2)(1 - r) is the loop with k1 and g scaled by 1 - r
    x, _ = tone()
    r = 0.01
    a = mod.modulate(x, mod.Errors(settle_residues=(r, r, r)))
    b = mod.modulate(x, mod.Errors(k1=loop.K1 * (1 - r), g=loop.G_BUILT * (1 - r)))
    np.testing.assert_array_equal(a[0][:300], b[0][:300])
    np.testing.assert_allclose(a[1][:300], b[1][:300], atol=1e-12)


def test_residue_that_falls_with_step_size_adds_third_harmonic():
    x, b = tone(1e3, 2 ** 16)
    flat = mod.modulate(x, mod.Errors(settle_residues=(4e-3, 4e-3, 4e-3)))[0]
    bent = mod.modulate(x, mod.Errors(settle_residues=(6e-3, 4e-3, 4e-3)))[0]
    band = int(loop.BAND_HZ / loop.FS_HZ * 2 ** 16)
    h_flat = m.harmonic_dbc(flat, b, band, 3)
    h_bent = m.harmonic_dbc(bent, b, band, 3)
    assert h_bent > h_flat + 6


def test_ktc_noise_adds_its_in_band_power():
    # 4 kT/C a sample at X is white: in band it is 4 kT/(C OSR); C = 20 fF makes it dominate
    x, b = tone(4e3, 2 ** 16, 0.5)
    band = int(loop.BAND_HZ / loop.FS_HZ * 2 ** 16)
    v2 = mod.ktc_v2(20e-15, 27.0)
    assert v2 == pytest.approx(4 * 1.380649e-23 * 300.15 / 20e-15)
    quiet = mod.modulate(x)[0]
    noisy = mod.modulate(x, mod.Errors(ktc1_v2=v2))[0]
    nd = lambda y: A ** 2 / 2 * 10 ** (-m.sndr_db(y, b, band) / 10)  # noqa: E731
    assert nd(noisy) - nd(quiet) == pytest.approx(v2 / 128, rel=0.25)


def test_flicker_has_its_power_and_slope():
    rng = np.random.default_rng(3)
    seq = mod.flicker(2 ** 16, 4e-11, 256, rng)
    p = np.abs(np.fft.rfft(seq)) ** 2 * 2 / seq.size ** 2
    assert p[1:257].sum() == pytest.approx(4e-11, rel=1e-9)
    # 1/f: equal power in each octave
    low, high = p[16:32].sum(), p[128:256].sum()
    assert high / low == pytest.approx(1.0, rel=0.35)
    assert np.all(mod.flicker(64, 0.0, 8, rng) == 0)


def test_clipping_holds_the_states():
    x, _ = tone()
    _, v1, v2 = mod.modulate(x, mod.Errors(clip1=0.2, clip2=0.05))
    assert np.max(np.abs(v1)) <= 0.2 and np.max(np.abs(v1)) == pytest.approx(0.2)
    assert np.max(np.abs(v2)) <= 0.05


def test_noise_repeats_with_its_seed():
    x, _ = tone()
    e = mod.Errors(ktc1_v2=1e-7, ota_flicker_v2=1e-10)
    a = mod.modulate(x, e)
    np.testing.assert_array_equal(a[1], mod.modulate(x, e)[1])
    assert not np.array_equal(a[1], mod.modulate(x, mod.Errors(ktc1_v2=1e-7, seed=2))[1])


def test_only_keeps_named_errors():
    e = mod.Errors(k1=0.19, gain1=1e3, offset=0.2, ktc1_v2=1e-9)
    o = mod.only(e, "offset")
    assert o.k1 == 0.19 and o.offset == 0.2
    assert math.isinf(o.gain1) and o.ktc1_v2 == 0.0


def test_modulate_refuses_bad_input():
    for bad in ([], [[0.1, 0.2]], [0.1, float("nan")]):
        with pytest.raises(ValueError):
            mod.modulate(bad)


# ---- parameters ------------------------------------------------------------------------

def mim_text(ca=2e-15, dw=0.15):
    c = lambda w: ca * (w + dw) ** 2 * 1e-12 * 1e12  # noqa: E731
    return (f"@c.xmima.c1[capacitance] = {c(11.03):.8e}\n"
            f"@c.xmimb.c1[capacitance] = {c(4.32):.8e}\n")


def test_mim_units_recover_the_model():
    ca, dw = params.mim_units(mim_text(2.23e-15, 0.245))
    assert ca == pytest.approx(2.23e-15, rel=1e-6)
    assert dw == pytest.approx(0.245, abs=1e-6)
    for bad in ("", "@c.xmima.c1[capacitance] = 2e-13\n", mim_text().replace("xmimb", "xmimc")):
        with pytest.raises(params.ParamError):
            params.mim_units(bad)
    # units in the wrong order
    swapped = mim_text().replace("xmima", "tmp").replace("xmimb", "xmima").replace("tmp", "xmimb")
    with pytest.raises(params.ParamError):
        params.mim_units(swapped)


NETLIST = """* test cells
.subckt hosta_int1 VDD VSS TP BP TN BN GP GN V1P V1N RMP RMN RFP RFN VCMI
XCS1P TP BP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=4
XCS1N TN BN sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=4
C1 tp bp 4f
C2 tn bn 4f
XCI1P GP V1P sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=20
XCI1N GN V1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
+ m=20
XRIP RMP RFP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XRIN RMN RFN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XROP TP RMP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XRON TN RMN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XRMP RMP VCMI sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XRMN RMN VCMI sky130_fd_pr__cap_mim_m3_1 W=15 L=15
CP RMP VSS 0.05p
CN RMN VSS 50e-15
.ends
.subckt hosta_int2 TP BP TN BN GP GN V2P V2N
XCS2P TP BP sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCS2N TN BN sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCI2P GP V2P sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=2
XCI2N GN V2N sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=2
.ends
.subckt hosta_quant SP SN BXP BXN B1P B1N B2P B2N
XCXP SP BXP sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCXN SN BXN sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC1P SP B1P sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=10
XC1N SN B1N sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=10
XC2P SP B2P sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=10
XC2N SN B2N sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=10
.ends
"""


def test_loop_caps_from_a_netlist():
    caps = params.loop_caps(params.subcircuit_caps(NETLIST, (2e-15, 0.0)))
    unit = 200e-15
    assert caps["cs1_f"] == pytest.approx(4 * unit + 4e-15)
    assert caps["k1"] == pytest.approx((4 * unit + 4e-15) / (20 * unit))
    assert caps["k2"] == pytest.approx(0.5)
    assert caps["c1"] == pytest.approx(10) and caps["c2"] == pytest.approx(10)
    c_in = c_out = 50e-15
    c_mid = 450e-15 + 50e-15
    assert caps["g"] == pytest.approx(0.5 * c_in * c_out / (c_in + c_out + c_mid) / (20 * unit))
    # a dW widens every unit: k2 (equal units) holds, k1 moves with the 4 fF
    wide = params.loop_caps(params.subcircuit_caps(NETLIST, (2e-15, 0.2)))
    assert wide["k2"] == pytest.approx(0.5)


def test_capacitor_values_and_their_scales():
    for token, want in (("4f", 4e-15), ("0.05p", 5e-14), ("50e-15", 5e-14), ("1.2pF", 1.2e-12),
                        ("2.3E-13", 2.3e-13), ("3n", 3e-9)):
        assert params._value(token) == pytest.approx(want)
    for bad in ("1meg", "x", "", "4g"):
        with pytest.raises(params.ParamError):
            params._value(bad)


def test_loop_caps_fail_on_a_missing_capacitor():
    cut = NETLIST.replace("XCS2N TN BN", "XCS2N TN XX")
    with pytest.raises(params.ParamError):
        params.loop_caps(params.subcircuit_caps(cut, (2e-15, 0.0)))
    with pytest.raises(params.ParamError):
        params.loop_caps(params.subcircuit_caps("", (2e-15, 0.0)))


def transfer(low=-0.9, high=1.1, gain=800.0):
    vin = np.linspace(-0.01, 0.01, 401)
    mid, half = (high + low) / 2, (high - low) / 2
    vd = mid + half * np.tanh(gain * vin / half)
    return np.column_stack([vin, 0.8 + vd / 2, 0.8 - vd / 2])


def test_clip_levels_both_signs():
    low, high = params.clip_levels(transfer(-0.9, 1.1))
    # tanh falls to 10% of its slope at 0.949 of its limit
    assert high == pytest.approx(0.1 + 1.0 * 0.9487, abs=0.01)
    assert low == pytest.approx(0.1 - 1.0 * 0.9487, abs=0.01)
    low, high = params.clip_levels(transfer(-1.2, 0.7))
    assert high < -low


def test_clip_levels_refuse_bad_sweeps():
    rows = transfer()
    for bad in (rows[:10], rows[::-1], rows[:, :2], np.where(rows == rows[5, 1], np.nan, rows),
                transfer(gain=0.5)):
        with pytest.raises(params.ParamError):
            params.clip_levels(bad)
    inverted = rows.copy()
    inverted[:, 1], inverted[:, 2] = rows[:, 2], rows[:, 1]
    with pytest.raises(params.ParamError):
        params.clip_levels(inverted)


def test_errors_from_figures():
    fig = {"ota1_gain_db": 66.0, "ota2_gain_db": 60.0, "tau03_ns": 15.0,
           "residue03_ppm": 4000, "residue10_ppm": 3800, "residue17_ppm": 3700,
           "vn_flicker_v2": 4e-11, "vn_thermal_v2": 2e-12, "offset_mv": 3.0,
           "comparator_mean_mv": -20.0, "comparator_sigma_mv": 149.0,
           "hysteresis_mv": 2.0, "clip1_v": 0.99, "clip2_v": 1.03,
           "transfer_cubic_x_ppm": -20.0, "transfer_cubic_x_se_ppm": 5.0,
           "transfer_cubic_u_ppm": 3.0, "transfer_cubic_u_se_ppm": 1.5,
           "transfer_delay1_ns": 4.0, "transfer_delay1_se_ns": 0.25,
           "transfer_delay2_ns": -2.0, "transfer_delay2_se_ns": 0.5}
    caps = {"k1": 0.2, "k2": 0.5, "c1": 10.0, "c2": 10.0, "g": 2.6e-4, "cs1_f": 1e-12,
            "cs2_f": 0.25e-12, "csum_f": 0.84e-12, "cx_f": 40e-15}
    e = params.errors(fig, caps, 85.0)
    # the cubic terms at their upper bound, two standard errors out
    assert (e.a3x, e.a3u, e.delay1, e.delay2) == pytest.approx((-30e-6, 6e-6, 4.5e-9, -3e-9))
    assert params.errors(fig, caps, 85.0, with_cubic=False).a3x == 0.0
    assert e.gain1 == pytest.approx(10 ** 3.3)
    assert e.settle_residues == pytest.approx((4e-3, 3.8e-3, 3.7e-3))
    assert e.ktc1_v2 == pytest.approx(4 * 1.380649e-23 * 358.15 / 1e-12)
    # white density times the settling noise bandwidth 1/(4 tau)
    assert e.ota_white_v2 == pytest.approx(2e-12 / (20e3 - 78.125) / (4 * 15e-9))
    assert e.offset == pytest.approx(-(0.020 + 3 * 0.149))
    # the nominal circuit's own offset, without the mismatch samples
    assert params.errors(fig, caps, 85.0, with_mismatch=False).offset == pytest.approx(3e-3)
    del fig["residue10_ppm"]
    with pytest.raises(params.ParamError):
        params.errors(fig, caps, 85.0)
    fig["residue10_ppm"] = float("nan")
    with pytest.raises(params.ParamError):
        params.errors(fig, caps, 85.0)


@pytest.mark.parametrize("value, se, bound", [(40.0, 10.0, 60e-6), (-40.0, 10.0, -60e-6),
                                              (0.0, 7.0, 14e-6), (-3.0, 0.0, -3e-6)])
def test_transfer_cubic_upper_bound(value, se, bound):
    fig = {"transfer_cubic_x_ppm": value, "transfer_cubic_x_se_ppm": se,
           "transfer_cubic_u_ppm": -value, "transfer_cubic_u_se_ppm": se,
           "transfer_delay1_ns": -value, "transfer_delay1_se_ns": se,
           "transfer_delay2_ns": value, "transfer_delay2_se_ns": se}
    a3x, a3u, d1, d2 = params.transfer_cubic(fig)
    assert a3x == pytest.approx(bound)
    assert a3u == pytest.approx(-bound if value else bound)
    assert d2 == pytest.approx(1e-3 * bound)
    assert d1 == pytest.approx(-1e-3 * bound if value else 1e-3 * bound)


@pytest.mark.parametrize("bad", [{"transfer_cubic_x_se_ppm": float("nan")},
                                 {"transfer_cubic_u_se_ppm": -1.0},
                                 {"transfer_cubic_u_ppm": float("inf")}])
def test_transfer_cubic_refuses(bad):
    fig = {"transfer_cubic_x_ppm": 1.0, "transfer_cubic_x_se_ppm": 1.0,
           "transfer_cubic_u_ppm": 1.0, "transfer_cubic_u_se_ppm": 1.0,
           "transfer_delay1_ns": 1.0, "transfer_delay1_se_ns": 1.0,
           "transfer_delay2_ns": 1.0, "transfer_delay2_se_ns": 1.0}
    fig.update(bad)
    with pytest.raises(params.ParamError):
        params.transfer_cubic(fig)
    del fig["transfer_cubic_u_ppm"]
    with pytest.raises(params.ParamError, match="no figure"):
        params.transfer_cubic(fig)


def test_cubic_in_the_loop_raises_the_third_harmonic():
    # an in-band cubic a3 = a3x - 2 a3u gives a third harmonic near a3 A^2 / 4 at 6 kHz
    n = 2 ** 14
    b = loop.coherent_bin(6e3, n)
    x = loop.tone(n, 0.7071, b / n)
    band = int(loop.BAND_HZ / loop.FS_HZ * n)
    for a3x, a3u in ((-2e-3, 0.0), (0.0, 1e-3)):
        e = mod.Errors(a3x=a3x, a3u=a3u)
        h3 = m.harmonic_dbc(mod.modulate(x, e)[0], b, band, 3)
        expected = 20 * np.log10(2e-3 * 0.5 / 4)
        assert h3 == pytest.approx(expected, abs=3.0)


def test_tracking_delay_in_the_loop_raises_the_third_harmonic():
    # a delay of the input branch that falls by d2 X^2 turns a tone's slope into a third
    # harmonic of about d2 A^2 w / 4 of the fundamental
    n = 2 ** 14
    b = loop.coherent_bin(6e3, n)
    x = loop.tone(n, 0.7071, b / n)
    band = int(loop.BAND_HZ / loop.FS_HZ * n)
    w = 2 * math.pi * b / n * loop.FS_HZ
    for d2 in (-50e-9, 50e-9):
        h3 = m.harmonic_dbc(mod.modulate(x, mod.Errors(delay2=d2))[0], b, band, 3)
        assert h3 == pytest.approx(20 * np.log10(50e-9 * 0.5 * w / 4), abs=3.0)
    # a delay against |X| gives a third harmonic of 4 / (5 pi) d1 A w
    h3 = m.harmonic_dbc(mod.modulate(x, mod.Errors(delay1=-60e-9))[0], b, band, 3)
    assert h3 == pytest.approx(20 * np.log10(60e-9 * 0.7071 * w * 4 / (5 * math.pi)), abs=3.0)
