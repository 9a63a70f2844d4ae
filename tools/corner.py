#!/usr/bin/env python3
"""Model header for the project's own ngspice runs outside signoff (tables, block decks,
sweeps): the same sky130A 'combined' model files that signoff loads for a corner, written
out file by file so that a run skips the 12 s cost of the kit's .lib call.

    python3 tools/corner.py tt            > build/x/header.spice
    python3 tools/corner.py ss_cold --mm  (mismatch switch on, for a seeded sample)

Corners come from the locked limits file (signoff/hosta.limits.toml); the extra corners
below are the crossings that the specification's simulation rules ask for outside CI.
"""
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Crossings of the ranges, run outside CI (specification, "Simulation rules").
EXTRA = {
    "ss_hot_lowv": dict(process="ss", vdd=1.62, temp=85, res="high", cap="high"),
    "ff_cold_highv": dict(process="ff", vdd=1.98, temp=-40, res="low", cap="low"),
    "ff_hot_lowv": dict(process="ff", vdd=1.62, temp=85, res="low", cap="low"),
    "tt_cold": dict(process="tt", vdd=1.8, temp=-40),
    "tt_hot": dict(process="tt", vdd=1.8, temp=85),
}


def corners():
    """All corners by name: the locked ones first, then the crossings."""
    with open(os.path.join(ROOT, "signoff", "hosta.limits.toml"), "rb") as f:
        lim = tomllib.load(f)
    out = {c["name"]: c for c in lim["corner"]}
    for k, v in EXTRA.items():
        out.setdefault(k, dict(name=k, **v))
    return out


def header(name, mm=False, seed=1):
    """The .include lines, .temp and .param vdd of one corner."""
    table = corners()
    if name not in table:
        raise SystemExit(f"corner.py: unknown corner {name!r}; known: {', '.join(table)}")
    c = table[name]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("corner.py: PDK_ROOT is not set")
    base = os.path.join(pdk, "sky130A", "libs.tech", "combined")
    if not os.path.isdir(base):
        raise SystemExit(f"corner.py: no sky130A combined models under {base}")
    proc = c["process"]
    res = c.get("res", "typical") if c.get("res") else "typical"
    cap = c.get("cap", "typical") if c.get("cap") else "typical"
    rnames = {"typical": "nom", "high": "high", "low": "low"}
    sw = 1 if mm else 0
    lines = [f"* {name}: {proc}, {c['vdd']} V, {c['temp']} C, res {res}, cap {cap}"
             + (", mismatch on" if mm else ""),
             f".param MC_MM_SWITCH={sw}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{proc}.spice",
             f"continuous/parameters_res_{rnames[res]}.spice",
             f"continuous/parameters_cap_{rnames[cap]}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{proc}.spice", f"corners/{proc}/specialized_cells.spice",
             f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    for f in files:
        p = os.path.join(base, f)
        if not os.path.exists(p):
            raise SystemExit(f"corner.py: model file missing: {p}")
        lines.append(f".include {p}")
    lines += [f".option seed={seed}", f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    if len(args) != 1:
        raise SystemExit("usage: corner.py CORNER [--mm] [--seed=N] | corner.py --list")
    if "--list" in sys.argv:
        print("\n".join(corners()))
        raise SystemExit(0)
    seed = 1
    for a in sys.argv[1:]:
        if a.startswith("--seed="):
            seed = int(a.split("=", 1)[1])
    sys.stdout.write(header(args[0], mm="--mm" in sys.argv, seed=seed))
