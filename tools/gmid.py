#!/usr/bin/env python3
"""gm/ID sizing tables of the kit's 1.8 V transistors at the project's corners.

    python3 tools/gmid.py            (from the project root; about 2 s, two ngspice runs at once)

For each corner in CORNERS (tt, ss_cold, ff_hot; model header from tools/corner.py) one
ngspice deck holds sky130_fd_pr__nfet_01v8, __nfet_01v8_lvt, __pfet_01v8 and
__pfet_01v8_lvt at W = 5 um, nf = 1, at each length in LENGTHS (the device's minimum, 0.5, 1,
2, 4 and 8 um), source and bulk at 0 V, VDS = VDD/2 of the corner (0.81, 0.90, 0.99 V;
PMOS mirrored: VSD = VDD/2, bulk at the source). It sweeps |VGS| from 0.10 V to VDD in 10 mV
steps (a DC sweep, bounded by its point count) and reads the BSIM4 operating point of each
device (id, gm, gds, cgg with the overlaps cgso, cgdo, cgbo, vth, vdsat).

Files written (build/ is never committed):

    build/gmid/<device>_<corner>.csv   device = nfet_01v8, nfet_01v8_lvt, pfet_01v8,
                                       pfet_01v8_lvt; corner = tt, ss_cold, ff_hot
    columns (header row, one row a length and gate voltage, sorted by l_um then vgs_v):
      l_um        drawn length, um
      vgs_v       |VGS|, V
      vds_v       |VDS|, V (VDD/2 of the corner)
      id_a        |ID|, A (W = 5 um)
      id_w_a_um   current density |ID| / W, A per um of width
      gm_id       gm / ID, 1/V: the inversion level (about 25 weak, 10 moderate, 5 strong)
      gm_gds      gm / gds: intrinsic gain, V/V
      ft_hz       gm / (2 pi Cgg), Cgg = cgg + cgso + cgdo + cgbo (intrinsic plus overlaps)
      vth_v       |vth| of the model at this bias, V
      vdsat_v     |vdsat| of the model, V
      gm_s, gds_s, cgg_f   the raw quantities (W = 5 um)
    build/gmid/README.txt              one paragraph of typical values (tt), from the tables

gm and gds are the model's intrinsic values at its internal nodes (the kit's nrd/nrs series
resistance is not folded in; it matters only above about 1 mA in a 5 um device). ID/W scales
with W for W >= 1 um; narrower devices differ (narrow-width effects) and need their own run.

A failed or short simulation (missing file, fewer rows than points, a non-numeric or NaN
value, non-zero exit) makes the tool exit non-zero with the deck's name.
"""
import concurrent.futures
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gmid")
WORK = os.path.join(OUT, "work")

CORNERS = ("tt", "ss_cold", "ff_hot")
DEVICES = {  # name: (polarity, minimum drawn L in um)
    "nfet_01v8": ("n", 0.15),
    "nfet_01v8_lvt": ("n", 0.15),  # the kit bins it from L = 0.15 um (its model file's lmin)
    "pfet_01v8": ("p", 0.15),
    "pfet_01v8_lvt": ("p", 0.35),
}
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)  # plus each device's minimum
W_UM = 5.0
VGS_START, VGS_STEP = 0.10, 0.01
PARAMS = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vth", "vdsat")
MAX_PROCS = 2  # at most two ngspice processes at once (shared machine)


class SimError(RuntimeError):
    """A simulation that failed or wrote too little."""


def corner_vdd(corner):
    """VDD of a corner, read from the header that tools/corner.py writes."""
    for line in header(corner).splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise SimError(f"no '.param vdd=' in the {corner} header")


_HEADERS = {}


def header(corner):
    """Model header text of a corner (tools/corner.py CORNER), cached."""
    if corner not in _HEADERS:
        r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "corner.py"), corner],
                           capture_output=True, text=True)
        if r.returncode != 0 or not r.stdout.strip():
            raise SimError(f"tools/corner.py {corner} failed: {r.stderr.strip()}")
        _HEADERS[corner] = r.stdout
    return _HEADERS[corner]


def mos_line(name, d, g, s, b, model, w, l):
    """One kit MOS instance with its junction areas (0.29 um source/drain extension)."""
    a = w * 0.29
    p = 2 * (w + 0.29)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} W={w:g} L={l:g} "
            f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}")


def run_deck(path, datafile, expect_rows):
    """Run one ngspice deck in batch mode; return (names, rows) of its wrdata file.

    Raises SimError when ngspice exits non-zero, the file is missing, or it has fewer
    than expect_rows rows or a non-numeric or NaN value."""
    if os.path.exists(datafile):
        os.remove(datafile)
    r = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                       cwd=os.path.dirname(path))
    log = path[:-3] + ".log"
    with open(log, "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise SimError(f"ngspice failed on {path} (exit {r.returncode}); log {log}")
    if not os.path.exists(datafile):
        raise SimError(f"{path} wrote no {datafile}; log {log}")
    with open(datafile) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if len(lines) < 2:
        raise SimError(f"{datafile} is empty")
    names = lines[0]
    rows = []
    for k, ln in enumerate(lines[1:]):
        if len(ln) != len(names):
            raise SimError(f"{datafile} row {k + 1}: {len(ln)} fields, {len(names)} names")
        try:
            vals = [float(v) for v in ln]
        except ValueError as e:
            raise SimError(f"{datafile} row {k + 1}: {e}") from None
        if any(math.isnan(v) or math.isinf(v) for v in vals):
            raise SimError(f"{datafile} row {k + 1}: NaN or inf")
        rows.append(vals)
    if len(rows) < expect_rows:
        raise SimError(f"{datafile}: {len(rows)} rows, expected {expect_rows}")
    return names, rows


def lengths(dev):
    return (DEVICES[dev][1],) + tuple(l for l in LENGTHS if l > DEVICES[dev][1])


def inst(dev, l):
    return f"x{dev}_{str(l).replace('.', 'p')}"


def gmid_deck(corner):
    """Write the sweep deck of one corner; return (deck, datafile, points, vdd)."""
    vdd = corner_vdd(corner)
    npts = int(round((vdd - VGS_START) / VGS_STEP)) + 1
    stop = VGS_START + (npts - 1) * VGS_STEP
    os.makedirs(WORK, exist_ok=True)
    hdr = os.path.join(WORK, f"header_{corner}.spice")
    with open(hdr, "w") as f:
        f.write(header(corner))
    deck = os.path.join(WORK, f"gmid_{corner}.sp")
    data = os.path.join(WORK, f"gmid_{corner}.dat")
    lines = [f"gm/ID sweep of the 1.8 V kit transistors at {corner} (generated by tools/gmid.py)",
             f".include {hdr}",
             # NMOS: gate gn at +VGS, drain dn at +VDD/2; PMOS mirrored below 0 V.
             "VGN gn 0 0.9", f"VDN dn 0 {vdd / 2:g}",
             "EGP gp 0 gn 0 -1", f"VDP dp 0 {-vdd / 2:g}"]
    saves = []
    for dev, (pol, _) in DEVICES.items():
        for l in lengths(dev):
            name = inst(dev, l)
            g, d = ("gn", "dn") if pol == "n" else ("gp", "dp")
            lines.append(mos_line(name, d, g, "0", "0", dev, W_UM, l))
            m = f"@m.{name}.msky130_fd_pr__{dev}"
            saves += [f"{m}[{p}]" for p in PARAMS]
    lines.append(".save " + " ".join(saves))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc VGN {VGS_START:g} {stop:.4g} {VGS_STEP:g}",
              f"wrdata {data} " + " ".join(saves), ".endc", ".end"]
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n")
    return deck, data, npts, vdd


def gmid_run(corner):
    """Run one corner and write its four device tables; return their paths."""
    deck, data, npts, vdd = gmid_deck(corner)
    names, rows = run_deck(deck, data, npts)
    col = {n.lower(): i for i, n in enumerate(names)}
    vgs = [r[0] for r in rows]
    written = []
    for dev, (pol, _) in DEVICES.items():
        out = os.path.join(OUT, f"{dev}_{corner}.csv")
        table = []
        for l in lengths(dev):
            m = f"@m.{inst(dev, l)}.msky130_fd_pr__{dev}".lower()

            def get(p, r):
                key = f"{m}[{p}]"
                if key not in col:
                    raise SimError(f"{data}: no column {key}")
                return r[col[key]]
            for k, r in enumerate(rows):
                idd = abs(get("id", r))
                gm, gds = get("gm", r), get("gds", r)
                cg = get("cgg", r) + get("cgso", r) + get("cgdo", r) + get("cgbo", r)
                if idd <= 0 or gds <= 0 or cg <= 0:
                    raise SimError(f"{dev} L={l} VGS={vgs[k]:.3f} at {corner}: "
                                   f"id {idd:g}, gds {gds:g}, cgg {cg:g} not positive")
                table.append((l, abs(vgs[k]), vdd / 2, idd, idd / W_UM, gm / idd, gm / gds,
                              gm / (2 * math.pi * cg), abs(get("vth", r)),
                              abs(get("vdsat", r)), gm, gds, cg))
        with open(out, "w") as f:
            f.write("l_um,vgs_v,vds_v,id_a,id_w_a_um,gm_id,gm_gds,ft_hz,vth_v,vdsat_v,"
                    "gm_s,gds_s,cgg_f\n")
            for t in table:
                f.write(",".join(f"{v:.6g}" for v in t) + "\n")
        written.append(out)
    return written


def read_table(path):
    """A table as a list of dicts of floats (for the summary and for other tools)."""
    with open(path) as f:
        head = f.readline().strip().split(",")
        rows = [dict(zip(head, map(float, ln.split(",")))) for ln in f if ln.strip()]
    if not rows:
        raise SimError(f"{path} has no rows")
    return rows


def read_table_text(path):
    """A CSV table as a list of dicts of strings; raises if it has no rows."""
    with open(path) as f:
        head = f.readline().strip().split(",")
        rows = [dict(zip(head, ln.strip().split(","))) for ln in f if ln.strip()]
    if not rows:
        raise SimError(f"{path} has no rows")
    return rows


def at_gmid(rows, l, target, key):
    """Value of column key where gm/ID falls through target, linear in gm/ID; the crossing
    at the highest |VGS| is taken, since pfet_01v8's gm/ID is not monotonic in moderate
    inversion (a kink of the model near |VGS| = 0.9 V). Raises if the length or the
    crossing is absent."""
    pts = [r for r in rows if abs(r["l_um"] - l) < 1e-9]
    if not pts:
        raise SimError(f"no rows at L = {l}")
    pts.sort(key=lambda r: -r["vgs_v"])
    for b, a in zip(pts, pts[1:]):
        if a["gm_id"] >= target >= b["gm_id"] and a["gm_id"] != b["gm_id"]:
            t = (a["gm_id"] - target) / (a["gm_id"] - b["gm_id"])
            return a[key] + t * (b[key] - a[key])
    raise SimError(f"gm/ID = {target} not reached at L = {l}")


def summary():
    """One paragraph of typical values at tt for build/gmid/README.txt."""
    parts = []
    for dev in DEVICES:
        rows = read_table(os.path.join(OUT, f"{dev}_tt.csv"))
        items = []
        for l in (DEVICES[dev][1], 0.5, 1.0, 4.0):
            if l < DEVICES[dev][1] or (l == 0.5 and DEVICES[dev][1] == 0.5):
                continue
            v = []
            for g in (10, 15):
                j = at_gmid(rows, l, g, "id_w_a_um") * 1e6
                a = at_gmid(rows, l, g, "gm_gds")
                ft = at_gmid(rows, l, g, "ft_hz") / 1e9
                v.append(f"gm/ID {g}: {j:.3g} uA/um, gm/gds {a:.0f}, fT {ft:.3g} GHz")
            items.append(f"L {l:g} um: " + "; ".join(v))
        parts.append(f"{dev}: " + " | ".join(items) + ".")
    return ("Typical values at tt (27 C, VDS = 0.9 V, W = 5 um), from build/gmid/<device>_tt.csv "
            "written by tools/gmid.py; other corners in <device>_ss_cold.csv and "
            "<device>_ff_hot.csv, columns in the tool's docstring. Delay of the clock "
            "generator's inverters: build/gmid/delay_<corner>.csv from tools/delay.py.\n\n"
            + "\n\n".join(parts) + "\n\nNote: pfet_01v8's gm/ID is not monotonic "
            "in |VGS| (a kink of the model near 0.9 V; at L = 0.15 um it never holds above "
            "about 15 in moderate inversion): values above are at the crossing nearest "
            "strong inversion. Read the table itself before sizing a pfet_01v8 near that "
            "kink.\n")


def run_all(fn, items):
    """Run fn over items with at most MAX_PROCS at once; raise the first failure."""
    out = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_PROCS) as ex:
        for r in ex.map(fn, items):
            out += r
    return out


OTHER_NOTES = ("Delay (tools", "On-resistance (tools")  # paragraphs of delay.py and ron.py


def put_note(prefix, text):
    """Put a paragraph (text, starting with prefix) into build/gmid/README.txt in place of
    the one that starts with the same prefix, keeping the others."""
    path = os.path.join(OUT, "README.txt")
    old = open(path).read() if os.path.exists(path) else ""
    keep = [p for p in old.split("\n\n") if p.strip() and not p.startswith(prefix)]
    with open(path, "w") as f:
        f.write("\n\n".join(p.rstrip("\n") for p in keep + [text]) + "\n")


def work_files(corner, stem):
    """Write the corner's model header in build/gmid/work/ and name a deck and its data file
    there: returns (vdd, header path, deck path, data path)."""
    vdd = corner_vdd(corner)
    os.makedirs(WORK, exist_ok=True)
    hdr = os.path.join(WORK, f"header_{corner}.spice")
    with open(hdr, "w") as f:
        f.write(header(corner))
    return (vdd, hdr, os.path.join(WORK, f"{stem}_{corner}.sp"),
            os.path.join(WORK, f"{stem}_{corner}.dat"))


def tool_main(tool, run, note):
    """Main of a table tool: run(corner) at every corner, then note(); prints the files
    written, or the first failure (exit 1)."""
    try:
        files = run_all(run, CORNERS)
        note()
    except SimError as e:
        print(f"{tool}: {e}", file=sys.stderr)
        return 1
    for p in files + [os.path.join(OUT, "README.txt")]:
        print(os.path.relpath(p, ROOT))
    return 0


def main():
    try:
        files = run_all(gmid_run, CORNERS)
        path = os.path.join(OUT, "README.txt")
        old = open(path).read() if os.path.exists(path) else ""
        other = [p for p in old.split("\n\n") if p.startswith(OTHER_NOTES)]
        with open(path, "w") as f:  # keeps the paragraphs that tools/delay.py and ron.py add
            f.write(summary() + "".join("\n" + p.rstrip("\n") + "\n" for p in other))
    except SimError as e:
        print(f"gmid.py: {e}", file=sys.stderr)
        return 1
    for p in files:
        print(os.path.relpath(p, ROOT))
    print(os.path.relpath(os.path.join(OUT, "README.txt"), ROOT))
    return 0


if __name__ == "__main__":
    sys.exit(main())
