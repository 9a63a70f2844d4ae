#!/usr/bin/env python3
"""Reduce an extracted netlist's parasitic capacitors."""
import argparse
import re
import sys
from collections import OrderedDict

SUPPLIES = ("vss", "vdd")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ReduceError(Exception):
    pass


def farads(text):
    """A SPICE capacitance value (1.5e-15, 2.3f, 0.1p) in farads."""
    m = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)f?", text.strip().lower())
    if not m:
        raise ReduceError(f"unreadable capacitance: {text}")
    try:
        return float(m.group(1)) * SCALE.get(m.group(2), 1.0)
    except ValueError:
        raise ReduceError(f"unreadable capacitance: {text}") from None


def reduce_subckt(lines, ground, threshold):
    """Capacitor lines of one subcircuit, reduced: parallel capacitors summed, a coupling
    capacitor under the threshold split into one of the same value from each of its nets to
    ground, and every net's capacitors to ground summed. Returns (lines, couplings kept,
    couplings grounded)."""
    pairs = OrderedDict()
    for line in lines:
        f = line.split()
        if len(f) < 4:
            raise ReduceError(f"short capacitor line: {line}")
        a, b = f[1], f[2]
        if a == b:
            continue
        key = tuple(sorted((a, b), key=str.lower))
        pairs[key] = pairs.get(key, 0.0) + farads(f[3])

    # Ground the small couplings
    to_ground = OrderedDict()
    kept = OrderedDict()
    grounded = 0
    for (a, b), c in pairs.items():
        la, lb = a.lower(), b.lower()
        if la == ground.lower() or lb == ground.lower():
            net = b if la == ground.lower() else a
            to_ground[net] = to_ground.get(net, 0.0) + c
        elif la in SUPPLIES or lb in SUPPLIES or c >= threshold:
            kept[(a, b)] = c
        else:
            for net in (a, b):
                to_ground[net] = to_ground.get(net, 0.0) + c
            grounded += 1

    # Write one capacitor a pair
    out = [f"Cg{i} {net} {ground} {c:.6g}" for i, (net, c) in enumerate(to_ground.items())]
    out += [f"Cc{i} {a} {b} {c:.6g}" for i, ((a, b), c) in enumerate(kept.items())]
    return out, len(kept), grounded


def reduce_netlist(text, threshold):
    """The netlist with each subcircuit's capacitors reduced; other lines unchanged."""
    out, caps, summary = [], [], []
    ground = None
    last_cap = False
    for line in text.splitlines():
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            ground = next((p for p in line.split()[2:] if p.lower() == "vss"), None)
            if ground is None:
                raise ReduceError(f"no VSS port on: {line}")
            caps = []
            out.append(line)
        elif head.startswith("c") and ground is not None:
            caps.append(line)
        elif head == ".ends":
            reduced, kept, grounded = reduce_subckt(caps, ground, threshold)
            out += reduced
            summary.append((len(caps), len(reduced), kept, grounded))
            out.append(line)
            ground = None
        elif line.startswith("+") and last_cap:
            raise ReduceError(f"a continued capacitor line: {line}")
        else:
            out.append(line)
        last_cap = head.startswith("c") and ground is not None
    if ground is not None:
        raise ReduceError("a .subckt without .ends")
    return "\n".join(out) + "\n", summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--threshold-ff", type=float, required=True,
                        help="couplings under this many fF are moved to ground")
    args = parser.parse_args()
    try:
        with open(args.source) as f:
            text, summary = reduce_netlist(f.read(), args.threshold_ff * 1e-15)
    except (OSError, ReduceError) as err:
        print(f"reduce_caps: {err}", file=sys.stderr)
        return 1
    with open(args.target, "w") as f:
        f.write(text)
    for before, after, kept, grounded in summary:
        print(f"reduce_caps: {before} capacitors as {after} ({kept} couplings kept, "
              f"{grounded} under {args.threshold_ff:g} fF grounded) -> {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
