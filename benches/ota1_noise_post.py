#!/usr/bin/env python3
"""Split of OTA1's input-referred noise by device group, from the ota1_noise.txt that
benches/blocks/ota1_noise.sp wrote in $SIGNOFF_DIR, else the cwd (ngspice's integrated-noise plot, 78 Hz..20 kHz).

Each line is "name = value", value an integrated rms voltage referred to the input:
  inoise_total                         all generators
  inoise_total.m.xota.<dev>.<model>    one device, all its generators
  ... .1overf / .id                    its flicker / channel-thermal part
Powers add: group power = sum of its devices' value^2. Prints, in V^2:
  vn_total_v2, vn_flicker_v2, vn_thermal_v2 (sums over all devices of the two parts),
  vn_<group>_v2 and vn_<group>_flicker_v2 for each group, vn_other_v2 (switches, the rest),
  and the share of each group in the total as a comment.
Exits 1 when the file is missing, holds no total, or a group finds no device.
"""
import re
import os
import sys

GROUPS = {
    "pair": ("xm1", "xm2"), "tail": ("xmt",), "psrc": ("xm3", "xm4"), "pcas": ("xm5", "xm6"),
    "ncas": ("xm7", "xm8"), "sink": ("xm9", "xm10"), "sinkcm": ("xm11", "xm12"),
}
LINE = re.compile(r"^\s*(inoise_total\S*)\s*=\s*([-+0-9.eE]+)\s*$")
DEV = re.compile(r"^inoise_total\.m\.xota\.(x\w+)\.msky130_fd_pr__\w+?(?:\.(\w+))?$")


def parse(path):
    tot, dev, part = None, {}, {}
    with open(path) as f:
        for line in f:
            m = LINE.match(line)
            if not m:
                continue
            name, val = m.group(1), float(m.group(2))
            if name == "inoise_total":
                tot = val
                continue
            d = DEV.match(name)
            if not d:
                continue
            if d.group(2) is None:
                dev[d.group(1)] = val
            else:
                part[(d.group(1), d.group(2))] = val
    if tot is None or not dev:
        raise SystemExit(f"ota1_noise_post: {path}: no integrated noise found")
    return tot, dev, part


def main(path=None):
    if path is None:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ota1_noise.txt")
    tot, dev, part = parse(path)
    out = {"vn_total_v2": tot ** 2,
           "vn_flicker_v2": sum(v ** 2 for (d, p), v in part.items() if p == "1overf"),
           "vn_thermal_v2": sum(v ** 2 for (d, p), v in part.items() if p == "id")}
    used = 0.0
    for g, devs in GROUPS.items():
        missing = [d for d in devs if d not in dev]
        if missing:
            raise SystemExit(f"ota1_noise_post: no noise entry for {', '.join(missing)}")
        p = sum(dev[d] ** 2 for d in devs)
        used += p
        out[f"vn_{g}_v2"] = p
        out[f"vn_{g}_flicker_v2"] = sum(part.get((d, "1overf"), 0.0) ** 2 for d in devs)
    out["vn_other_v2"] = max(tot ** 2 - used, 0.0)
    for g in list(GROUPS) + ["other"]:
        print(f"# {g:7s} {100 * out[f'vn_{g}_v2'] / tot ** 2:5.1f} % of the total")
    for k, v in out.items():
        print(f"{k} = {v:.4g}")


if __name__ == "__main__":
    main(*sys.argv[1:])
