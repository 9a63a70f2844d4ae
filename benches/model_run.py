#!/usr/bin/env python3
"""Model bench"""
import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
import math
import os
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
    return dict(zip(names, deck.need(found, names, "ota1_step")))


def other_figures(work):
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

    # Ramp the comparator
    d = os.path.join(work, "quant_ramp")
    deck.run("benches/blocks/quant_ramp.sp", d)
    found = deck.post("benches/quant_ramp_post.py", os.path.join(d, "quant_ramp.dat"))
    names = ["offset_mv", "hysteresis_mv"]
    fig.update(zip(names, deck.need(found, names, "quant_ramp")))

    # Sweep both OTAs for their clip levels
    d = os.path.join(work, "ota_clip")
    deck.run("benches/blocks/ota_clip.sp", d)
    rows = np.loadtxt(os.path.join(d, "ota_clip.dat"), skiprows=1)
    for i, cols in ((1, (0, 1, 2)), (2, (0, 3, 4))):
        low, high = params.clip_levels(rows[:, cols])
        fig[f"clip{i}_low_v"], fig[f"clip{i}_high_v"] = low, high
        fig[f"clip{i}_v"] = min(-low, high)
    return fig


def block_figures(work):
    """Run the block decks at the corner; returns (figures, netlist capacitors).

    The step bench, the longest deck, runs beside the others: two ngspice runs at a time,
    each on one thread in a folder of its own."""

    # Read the capacitors
    deck.run("benches/blocks/mim.sp", os.path.join(work, "mim"))
    with open(os.path.join(work, "mim", "mim.txt")) as f:
        mim = params.mim_units(f.read())
    with open(os.environ["SIGNOFF_NETLIST"]) as f:
        caps = params.loop_caps(params.subcircuit_caps(f.read(), mim))

    # Run the decks, two at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        step = pool.submit(step_figures, work)
        other = pool.submit(other_figures, work)
        fig = other.result()
        fig.update(step.result())
    return fig, caps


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
           "offset_mv": 1e3 * e.offset, "hysteresis_mv": 1e3 * e.hysteresis,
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
