#!/usr/bin/env python3
"""Model bench"""
import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, replace
import math
import os
import re
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "tools"), os.path.join(ROOT, "model")]
import deck  # noqa: E402
import loop  # noqa: E402
import measure as m  # noqa: E402
import modulator  # noqa: E402
import params  # noqa: E402

AMPLITUDE = 10 ** (-3 / 20)
SAMPLES = loop.SWEEP_SAMPLES
BAND_BINS = int(loop.BAND_HZ / loop.FS_HZ * SAMPLES)
AUDIO_HZ = 997.0


def log(text):
    print(f"# {text}", flush=True)


def step_figures(work):
    """The step bench's settling at its three sizes."""
    d = os.path.join(work, "ota1_step")
    deck.run("benches/blocks/ota1_step.sp", d)
    found = deck.post("benches/ota1_step_post.py", os.path.join(d, "ota1_step.dat"))
    names = [f"{k}{t}_{u}" for t in params.STEP_TAGS
             for k, u in (("residue", "ppm"), ("tau", "ns"), ("slew", "ns"))]
    names += ["v1_max_v", "v1_min_v"]
    return dict(zip(names, deck.need(found, names, "ota1_step")))


def mismatch_header(header, seed, out_path):
    """Write signoff's nominal header with the kit's mismatch switched on and the seed set,
    as signoff's own sample runs have them."""
    with open(header) as f:
        text = f.read()
    text, switched = re.subn(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)\S+", r"\g<1>1", text,
                             flags=re.I | re.M)
    text, seeded = re.subn(r"^(\.option\b.*\bseed\s*=\s*)\d+", rf"\g<1>{seed}", text,
                           flags=re.I | re.M)
    if switched != 1 or seeded != 1:
        raise deck.DeckError(f"{header}: no single MC_MM_SWITCH parameter and seed option")
    with open(out_path, "w") as f:
        f.write(text)
    return out_path


def comparator_figures(work, samples=True):
    """Offset and hysteresis of the nominal ramp deck, and with samples the mean and sigma of
    the offset at X over the search deck's mismatch samples (seeds 1 to OFFSET_SAMPLES, one
    after another)."""
    fig = {}

    # Ramp the nominal comparator
    d = os.path.join(work, "quant_ramp")
    deck.run("benches/blocks/quant_ramp.sp", d)
    found = deck.post("benches/quant_ramp_post.py", os.path.join(d, "quant_ramp.dat"))
    names = ["offset_mv", "hysteresis_mv"]
    fig.update(zip(names, deck.need(found, names, "quant_ramp")))

    if not samples:
        return fig

    # Search each mismatch sample's offset
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise deck.DeckError("SIGNOFF_HEADER must be set")
    offsets = []
    for seed in range(1, params.OFFSET_SAMPLES + 1):
        d = os.path.abspath(os.path.join(work, f"quant_search_{seed}"))
        os.makedirs(d, exist_ok=True)
        deck.run("benches/blocks/quant_search.sp", d,
                 header=mismatch_header(header, seed, os.path.join(d, "header.spice")))
        found = deck.post("benches/quant_search_post.py", os.path.join(d, "quant_search.dat"))
        offsets += deck.need(found, ["offset_mv"], f"quant_search, seed {seed}")
        log(f"comparator seed {seed}: offset {offsets[-1]:+.1f} mV at X")

    # Take the samples' spread
    fig["comparator_mean_mv"], fig["comparator_sigma_mv"] = params.offset_spread(offsets)
    return fig


def other_figures(work, samples=True):
    """Both OTA gains in place, OTA1's noise, the comparator and both OTAs' clip levels."""
    fig = {}

    # Measure both OTA gains in place
    found, _ = deck.run("benches/ota1.sp", os.path.join(work, "ota1"))
    fig["ota1_gain_db"], = deck.need(found, ["dc_gain_db"], "ota1")
    found, _ = deck.run("benches/ota2.sp", os.path.join(work, "ota2"))
    fig["ota2_gain_db"], = deck.need(found, ["dc_gain_db"], "ota2")

    # Integrate OTA1's noise
    d = os.path.join(work, "ota1_noise")
    deck.run("benches/blocks/ota1_noise.sp", d)
    found = deck.post("benches/ota1_noise_post.py", os.path.join(d, "ota1_noise.txt"))
    names = ["vn_flicker_v2", "vn_thermal_v2"]
    fig.update(zip(names, deck.need(found, names, "ota1_noise")))

    # Ramp the comparator and search its mismatch samples
    fig.update(comparator_figures(work, samples))

    # Sweep both OTAs for their clip levels
    d = os.path.join(work, "ota_clip")
    deck.run("benches/blocks/ota_clip.sp", d)
    rows = np.loadtxt(os.path.join(d, "ota_clip.dat"), skiprows=1)
    for i, cols in ((1, (0, 1, 2)), (2, (0, 3, 4))):
        low, high = params.clip_levels(rows[:, cols])
        fig[f"clip{i}_low_v"], fig[f"clip{i}_high_v"] = low, high
        fig[f"clip{i}_v"] = min(-low, high)
    return fig


def transfer_figures(work):
    """The charge-transfer bench's fit: its cubic terms in X and in X - Y."""
    d = os.path.join(work, "int1_transfer")
    deck.run("benches/blocks/int1_transfer.sp", d)
    found = deck.post("benches/int1_transfer_post.py", os.path.join(d, "int1_transfer.dat"))
    names = [f"{name}{s}{unit}" for name, unit, _ in params.TRANSFER_TERMS
             for s in ("", "_se")]
    names += ["transfer_cubic_ppm", "transfer_cubic_se_ppm"]
    return dict(zip(names, deck.need(found, names, "int1_transfer")))


def block_figures(work, with_transfer=True, with_samples=True):
    """Run the block decks at the corner; returns (figures, netlist capacitors).

    The charge-transfer bench and the step bench, the longest decks, each run beside the
    others: three ngspice runs at a time, each on one thread in a folder of its own. Without
    samples the comparator's mismatch samples are left out (a model of the nominal circuit)."""

    # Read the capacitors
    deck.run("benches/blocks/mim.sp", os.path.join(work, "mim"))
    with open(os.path.join(work, "mim", "mim.txt")) as f:
        mim = params.mim_units(f.read())
    with open(os.environ["SIGNOFF_NETLIST"]) as f:
        caps = params.loop_caps(params.subcircuit_caps(f.read(), mim))

    # Run the decks, three at a time
    with ThreadPoolExecutor(max_workers=3) as pool:
        transfer = pool.submit(transfer_figures, work) if with_transfer else None
        step = pool.submit(step_figures, work)
        fig = pool.submit(other_figures, work, with_samples).result()
        fig.update(step.result())
        if transfer is not None:
            fig.update(transfer.result())
    return fig, caps


def as_simulated(e):
    """The model without noise, since ngspice's devices are silent in a transient."""
    return replace(e, ktc1_v2=0.0, ktc2_v2=0.0, ktc_sum_v2=0.0, ota_white_v2=0.0,
                   ota_flicker_v2=0.0)


def in_band_nd_v2(sndr):
    """In-band noise and distortion power of a -3 dBFS tone at the given SNDR, V^2."""
    return AMPLITUDE ** 2 / 2 * 10 ** (-sndr / 10)


def sweep(e):
    """Model and ideal loop over the tone set; rows of (f, phase, sndr, sqnr, h3)."""
    rows = []
    for f in loop.SWEEP_TONES_HZ:
        b = loop.coherent_bin(f, SAMPLES)
        for phase in loop.SWEEP_PHASES:
            x = loop.tone(SAMPLES, AMPLITUDE, b / SAMPLES, phase)
            y = modulator.modulate(x, e)[0]
            ideal = loop.loop(x, g=loop.G_BUILT)[0]
            rows.append((b * loop.FS_HZ / SAMPLES, phase, m.sndr_db(y, b, BAND_BINS),
                         m.sndr_db(ideal, b, BAND_BINS), m.harmonic_dbc(y, b, BAND_BINS, 3)))
    return rows


def tone_sndr(e, f_hz, phases=loop.SWEEP_PHASES):
    """Mean in-band noise and distortion (V^2) of the model at one tone over the phases, and
    the lowest SNDR."""
    b = loop.coherent_bin(f_hz, SAMPLES)
    s = [m.sndr_db(modulator.modulate(loop.tone(SAMPLES, AMPLITUDE, b / SAMPLES, p), e)[0],
                   b, BAND_BINS) for p in phases]
    return float(np.mean([in_band_nd_v2(v) for v in s])), min(s)


def shares(e, f_hz):
    """Each error group's added in-band power at one tone, as % of the full model's: the
    model with that group alone against the loop with every error off, over eight phases.
    A share can be negative where an error dithers the loop's own tones."""
    phases = tuple(0.7 * k for k in range(8))
    full, _ = tone_sndr(e, f_hz, phases)
    base, _ = tone_sndr(modulator.only(e), f_hz, phases)
    out = {"quantization": 100 * base / full}
    for name, fields in modulator.GROUPS.items():
        alone, _ = tone_sndr(modulator.only(e, *fields), f_hz, phases)
        out[name] = 100 * (alone - base) / full
    return out


def swing_shift_pct(e):
    """How far the errors move the rms of V1 at the tone bench's input (-3 dBFS, 20 kHz)
    from the loop with the same capacitors and no error, in %."""
    x = loop.tone(SAMPLES, AMPLITUDE, 20e3 / loop.FS_HZ)
    full = m.rms_v(modulator.modulate(x, e)[1])
    return m.agreement_pct(full, m.rms_v(modulator.modulate(x, modulator.only(e))[1]))


def main():
    work = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not work or temp is None:
        print("model_run.py: SIGNOFF_DIR and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 2
    start = time.time()
    try:
        fig, caps = block_figures(work)
        e = params.errors(fig, caps, float(temp))
    except (deck.DeckError, params.ParamError, m.MeasureError, OSError) as err:
        print(f"model_run.py: {err}", file=sys.stderr)
        return 1
    log(f"block decks done in {time.time() - start:.0f} s")
    for k, v in caps.items():
        log(f"{k} = {v:.6g}")
    for k, v in fig.items():
        log(f"{k} = {v:.6g}")
    for k, v in asdict(e).items():
        log(f"model {k} = {v}")

    rows = sweep(e)
    log("tone/Hz  phase  SNDR/dB  ideal SQNR/dB  H3/dBc")
    for f, p, s, q, h in rows:
        log(f"{f:8.1f}  {p:.1f}  {s:6.2f}  {q:6.2f}  {'' if h is None else f'{h:7.2f}'}")
    worst = min(rows, key=lambda r: r[2])
    _, audio = tone_sndr(e, AUDIO_HZ)
    share = shares(e, worst[0])
    swing = modulator.modulate(loop.tone(SAMPLES, AMPLITUDE, 20e3 / loop.FS_HZ), e)[1]

    out = {"sndr_db": worst[2], "worst_tone_hz": worst[0],
           "sqnr_ideal_db": min(r[3] for r in rows), "sndr_997hz_db": audio,
           "int1_swing_pct": 100 * np.max(np.abs(swing[1024:])),
           "ota1_gain_db": fig["ota1_gain_db"], "ota2_gain_db": fig["ota2_gain_db"],
           "settle_residue17_ppm": fig["residue17_ppm"], "settle_tau_ns": fig["tau03_ns"],
           "ota1_noise_inband_v2": e.ota_flicker_v2 + e.ota_white_v2 * 2 * BAND_BINS / SAMPLES,
           "ktc1_inband_v2": e.ktc1_v2 * 2 * BAND_BINS / SAMPLES,
           "offset_mv": 1e3 * e.offset, "comparator_sigma_mv": fig["comparator_sigma_mv"],
           "hysteresis_mv": 1e3 * e.hysteresis,
           "transfer_cubic_ppm": 1e6 * (e.a3x - 2 * e.a3u),
           "int1_transfer_cubic_ppm": fig["transfer_cubic_ppm"],
           "int1_transfer_cubic_se_ppm": fig["transfer_cubic_se_ppm"],
           "step_v1_max_v": fig["v1_max_v"], "step_v1_min_v": fig["v1_min_v"],
           "transfer_delay1_ns": 1e9 * e.delay1, "transfer_delay2_ns": 1e9 * e.delay2,
           "clip1_v": e.clip1, "clip2_v": e.clip2, "k1": e.k1, "g_ppm": 1e6 * e.g,
           "int1_rms_shift_pct": swing_shift_pct(e)}
    out.update({f"share_{k}_pct": v for k, v in share.items()})
    with open(os.path.join(work, "model.json"), "w") as f:
        json.dump({"figures": out, "errors": asdict(e), "blocks": fig, "caps": caps,
                   "sweep": rows, "corner": os.environ.get("SIGNOFF_CORNER")}, f, indent=1)
    log(f"model done in {time.time() - start:.0f} s")
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    return 0 if all(math.isfinite(v) for v in out.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
