"""Model parameters from block runs"""
import math
import re

import numpy as np

import modulator

MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT_A_UM, UNIT_B_UM = 11.03, 4.32           # the MIM units that the decks print
MIM_PRINT = re.compile(r"^@c\.xmim([ab])\.c1\[capacitance\]\s*=\s*(\S+)", re.I | re.M)
SI = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Comparator offset: |mean| + 3 sigma of fixed-seed mismatch samples at the corner
OFFSET_SAMPLES = 10
OFFSET_SIGMAS = 3.0
STEP_SIZES_V = (0.3, 1.0, 1.7)               # the step bench's X - Y
STEP_TAGS = ("03", "10", "17")


class ParamError(ValueError):
    """A parameter that the runs did not give."""


def mim_units(text):
    """(Ca, dW) of the MIM model, C = Ca (W + dW)(L + dW), from the two printed units."""
    got = {k.lower(): float(v) for k, v in MIM_PRINT.findall(text)}
    if set(got) != {"a", "b"}:
        raise ParamError("the run printed no MIM unit values (@c.xmima, @c.xmimb)")
    root = (math.sqrt(got["a"]) - math.sqrt(got["b"])) / (UNIT_A_UM - UNIT_B_UM)
    if root <= 0:
        raise ParamError(f"MIM units out of order: {got}")
    return root ** 2, math.sqrt(got["a"]) / root - UNIT_A_UM


def _value(token):
    """A capacitor's value in farads: a number with an optional SPICE scale (f, p, n, u, m)
    and an F after it; any other suffix is refused."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnum]?)f?", token.lower())
    if not m or m.group(2) == "meg":
        raise ParamError(f"not a capacitor value: {token}")
    return float(m.group(1)) * SI[m.group(2)]


def subcircuit_caps(text, mim):
    """{subckt: {(node, node): farads}} summed over MIM instances and plain capacitors;
    nodes in lower case, each pair sorted. mim = (Ca, dW) of mim_units."""
    ca, dw = mim
    lines, out, cur = [], {}, None
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt":
            cur = out.setdefault(tok[1].lower(), {})
            continue
        if head == ".ends":
            cur = None
            continue
        if cur is None:
            continue
        if head.startswith("x") and MIM in (t.lower() for t in tok):
            kv = dict(t.lower().split("=", 1) for t in tok if "=" in t)
            w, ln = float(kv["w"]), float(kv["l"])
            c = ca * (w + dw) * (ln + dw) * float(kv.get("m", 1))
        elif head.startswith("c") and len(tok) >= 4:
            c = _value(tok[3])
        else:
            continue
        pair = tuple(sorted((tok[1].lower(), tok[2].lower())))
        cur[pair] = cur.get(pair, 0.0) + c
    return out


def between(caps, cell, a, b):
    """Capacitance between nodes a and b of cell, or ParamError when there is none."""
    c = caps.get(cell, {}).get(tuple(sorted((a.lower(), b.lower()))), 0.0)
    if c <= 0:
        raise ParamError(f"{cell}: no capacitor between {a} and {b}")
    return c


def at_node(caps, cell, node, exclude):
    """Every capacitance from node to a node not in exclude."""
    node = node.lower()
    ex = {e.lower() for e in exclude}
    return sum(c for pair, c in caps.get(cell, {}).items()
               if node in pair and (set(pair) - {node}) - ex)


def loop_caps(caps):
    """Loop coefficients and the sampling capacitors from the netlist's capacitors (the
    drawn first integrator's extraction, parasitic capacitors included).

    k1 = Cs1/Ci1, k2 = Cs2/Ci2, c1 = C1/Cx, c2 = C2/Cx (each the mean of the two sides);
    g = k2 Cin Cout / (Cin + Cout + Cmid) / Ci1 for the resonator's T network, Cmid with
    every other capacitor at its middle node."""
    side = lambda cell, a, b: (between(caps, cell, a + "p", b + "p")  # noqa: E731
                               + between(caps, cell, a + "n", b + "n")) / 2
    cs1 = side("hosta_int1", "t", "b")
    ci1 = (between(caps, "hosta_int1", "gp", "v1p") + between(caps, "hosta_int1", "gn", "v1n")) / 2
    cs2 = side("hosta_int2", "t", "b")
    ci2 = (between(caps, "hosta_int2", "gp", "v2p") + between(caps, "hosta_int2", "gn", "v2n")) / 2
    cx = side("hosta_quant", "s", "bx")
    cc1 = side("hosta_quant", "s", "b1")
    cc2 = side("hosta_quant", "s", "b2")
    c_in = side("hosta_int1", "rm", "rf")
    c_out = side("hosta_int1", "t", "rm")
    c_mid = (at_node(caps, "hosta_int1", "rmp", ("rfp", "tp"))
             + at_node(caps, "hosta_int1", "rmn", ("rfn", "tn"))) / 2
    k2 = cs2 / ci2
    return {"k1": cs1 / ci1, "k2": k2, "c1": cc1 / cx, "c2": cc2 / cx,
            "g": k2 * c_in * c_out / (c_in + c_out + c_mid) / ci1,
            "cs1_f": cs1, "cs2_f": cs2, "csum_f": cx + cc1 + cc2, "cx_f": cx}


def residues(fig):
    """The step bench's residues at its three sizes, as fractions of the step."""
    r = [fig[f"residue{t}_ppm"] * 1e-6 for t in STEP_TAGS]
    if not all(math.isfinite(v) and 0 <= v < 0.5 for v in r):
        raise ParamError(f"step residues unusable: {r}")
    return tuple(r)


TRANSFER_TERMS = (("transfer_cubic_x", "_ppm", 1e-6), ("transfer_cubic_u", "_ppm", 1e-6),
                  ("transfer_delay1", "_ns", 1e-9), ("transfer_delay2", "_ns", 1e-9))


def transfer_cubic(fig, sigmas=2.0):
    """(a3x, a3u, d1, d2) of the charge-transfer bench's fit (per V^2, and s per V and s per
    V^2 for the input branch's delay against |X| and X^2), each moved away from zero by
    `sigmas` of its standard errors: the upper bound of what the bench resolves."""
    names = [f"{name}{s}{unit}" for name, unit, _ in TRANSFER_TERMS for s in ("", "_se")]
    missing = [k for k in names if k not in fig]
    if missing:
        raise ParamError(f"no figure for {', '.join(missing)}")
    out = []
    for name, unit, scale in TRANSFER_TERMS:
        value, se = fig[f"{name}{unit}"], fig[f"{name}_se{unit}"]
        if not (math.isfinite(value) and math.isfinite(se) and se >= 0):
            raise ParamError(f"charge-transfer term {name} unusable: {value} +- {se}")
        out.append(scale * (abs(value) + sigmas * se) * (-1.0 if value < 0 else 1.0))
    return tuple(out)


def clip_levels(dat_rows, frac=0.1):
    """Differential clip levels (lowest, highest) of an OTA from its DC transfer sweep:
    the outputs where the incremental gain has fallen to frac of its peak.

    dat_rows: array of (vin, outp, outn)."""
    d = np.asarray(dat_rows, dtype=float)
    if d.ndim != 2 or d.shape[0] < 20 or d.shape[1] != 3 or not np.all(np.isfinite(d)):
        raise ParamError("clip sweep: expected at least 20 rows of vin, outp, outn")
    x, vd = d[:, 0], d[:, 1] - d[:, 2]
    if np.any(np.diff(x) <= 0):
        raise ParamError("clip sweep: the input is not rising")
    gain = np.gradient(vd, x)
    top = gain.max()
    if top <= 0:
        raise ParamError("clip sweep: no positive gain (an inverted or dead OTA)")
    ok = np.where(gain >= frac * top)[0]
    if ok[0] == 0 or ok[-1] == x.size - 1:
        raise ParamError("clip sweep: the output does not clip inside the sweep")
    return float(vd[ok[0]]), float(vd[ok[-1]])


def offset_spread(offsets_mv):
    """Mean and sample standard deviation (n - 1) of the comparator's offsets over its
    mismatch samples, mV."""
    v = np.asarray(offsets_mv, dtype=float)
    if v.ndim != 1 or v.size < OFFSET_SAMPLES or not np.all(np.isfinite(v)):
        raise ParamError(f"comparator offset: {OFFSET_SAMPLES} or more finite samples needed, "
                         f"got {v.tolist()}")

    # Refuse equal samples: they mean the runs had no mismatch
    if np.ptp(v) == 0:
        raise ParamError(f"comparator offset: every sample reads {v[0]} mV, no mismatch")
    return float(np.mean(v)), float(np.std(v, ddof=1))


def comparator_offset(fig):
    """The model's comparator offset in volts: |mean| + OFFSET_SIGMAS sigma of the samples,
    with the mean's sign."""
    mean, sigma = fig["comparator_mean_mv"], fig["comparator_sigma_mv"]
    if not (math.isfinite(mean) and math.isfinite(sigma) and sigma > 0):
        raise ParamError(f"comparator offset unusable: mean {mean} mV, sigma {sigma} mV")
    return 1e-3 * (abs(mean) + OFFSET_SIGMAS * sigma) * (-1.0 if mean < 0 else 1.0)


def errors(fig, caps, temp_c, seed=1, with_cubic=True, with_mismatch=True):
    """modulator.Errors from the block decks' figures and the loop's capacitors.

    fig keys: ota1_gain_db, ota2_gain_db, residue03/10/17_ppm, tau03_ns, vn_flicker_v2,
    vn_thermal_v2, hysteresis_mv, clip1_v, clip2_v (largest |V| differential); with_mismatch
    comparator_mean_mv and comparator_sigma_mv (else offset_mv, the nominal circuit's own);
    with_cubic the charge-transfer bench's transfer_cubic_x/u(_se)_ppm and
    transfer_delay1/2(_se)_ns."""
    offset_keys = (("comparator_mean_mv", "comparator_sigma_mv") if with_mismatch
                   else ("offset_mv",))
    missing = [k for k in ("ota1_gain_db", "ota2_gain_db", "tau03_ns", "vn_flicker_v2",
                           "vn_thermal_v2", "hysteresis_mv", "clip1_v", "clip2_v")
               + offset_keys + tuple(f"residue{t}_ppm" for t in STEP_TAGS) if k not in fig]
    if missing:
        raise ParamError(f"no figure for {', '.join(missing)}")
    cubic = transfer_cubic(fig) if with_cubic else (0.0, 0.0, 0.0, 0.0)
    white_density = fig["vn_thermal_v2"] / (modulator.loop.BAND_HZ - 78.125)
    bandwidth = 1 / (4 * fig["tau03_ns"] * 1e-9)
    return modulator.Errors(
        k1=caps["k1"], k2=caps["k2"], c1=caps["c1"], c2=caps["c2"], g=caps["g"],
        gain1=10 ** (fig["ota1_gain_db"] / 20), gain2=10 ** (fig["ota2_gain_db"] / 20),
        settle_sizes=STEP_SIZES_V, settle_residues=residues(fig),
        a3x=cubic[0], a3u=cubic[1], delay1=cubic[2], delay2=cubic[3],
        ktc1_v2=modulator.ktc_v2(caps["cs1_f"], temp_c),
        ktc2_v2=modulator.ktc_v2(caps["cs2_f"], temp_c),
        ktc_sum_v2=modulator.ktc_v2(caps["cx_f"] ** 2 / caps["csum_f"], temp_c, 2.0),
        ota_white_v2=white_density * bandwidth,
        ota_flicker_v2=fig["vn_flicker_v2"],
        offset=comparator_offset(fig) if with_mismatch else fig["offset_mv"] * 1e-3,
        hysteresis=abs(fig["hysteresis_mv"]) * 1e-3,
        clip1=fig["clip1_v"], clip2=fig["clip2_v"], seed=seed)
