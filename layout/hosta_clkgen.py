#!/usr/bin/env python3
"""Hosta clock generator layout"""

import os

import draw
from draw import (DIFF, LI, LICON, LVTN, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, SD,
                  TAP, VIA1)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_PATH = os.path.join(ROOT, "build", "gds", "hosta_clkgen.gds")
PNG_PATH = os.path.join(ROOT, "build", "plots", "hosta_clkgen_layout.png")

# Device sizes from cells/hosta_clkgen.sp
# name, kind, drain, gate, source, W, L, fingers
DEVICES = [
    ("XI0N", "n", "CKB", "CLK", "VSS", 1, 0.15, 1),
    ("XI0P", "p", "CKB", "CLK", "VDD", 2, 0.15, 1),
    ("XI1N", "n", "CK", "CKB", "VSS", 1, 0.15, 1),
    ("XI1P", "p", "CK", "CKB", "VDD", 2, 0.15, 1),
    ("XNAN1", "n", "A1", "CKB", "VSS", 1, 0.15, 1),
    ("XNAN2", "n", "A1", "P2D", "VSS", 1, 0.15, 1),
    ("XNAP1", "p", "NAS", "CKB", "VDD", 2, 0.15, 1),
    ("XNAP2", "p", "A1", "P2D", "NAS", 2, 0.15, 1),
    ("XNBN1", "n", "B1", "CK", "VSS", 1, 0.15, 1),
    ("XNBN2", "n", "B1", "P1D", "VSS", 1, 0.15, 1),
    ("XNBP1", "p", "NBS", "CK", "VDD", 2, 0.15, 1),
    ("XNBP2", "p", "B1", "P1D", "NBS", 2, 0.15, 1),
    ("XAG1N", "n", "A2B", "A1", "VSS", 0.5, 0.6, 1),
    ("XAG1P", "p", "A2B", "A1", "VDD", 1, 0.6, 1),
    ("XAG2N", "n", "A2", "A2B", "VSS", 0.5, 0.6, 1),
    ("XAG2P", "p", "A2", "A2B", "VDD", 1, 0.6, 1),
    ("XAE1N", "n", "A3B", "A2", "VSS", 1, 0.15, 1),
    ("XAE1P", "p", "A3B", "A2", "VDD", 2, 0.15, 1),
    ("XAE2N", "n", "P1", "A3B", "VSS", 3, 0.15, 2),
    ("XAE2P", "p", "P1", "A3B", "VDD", 6, 0.15, 2),
    ("XAE3N", "n", "A3", "VDD", "A2", 1, 0.15, 1),
    ("XAE3P", "p", "A3", "VSS", "A2", 2, 0.15, 1),
    ("XAE4N", "n", "P1B", "A3", "VSS", 3, 0.15, 2),
    ("XAE4P", "p", "P1B", "A3", "VDD", 6, 0.15, 2),
    ("XAD1N", "n", "A4B", "A2", "VSS", 0.5, 0.5, 1),
    ("XAD1P", "p", "A4B", "A2", "VDD", 1, 0.5, 1),
    ("XAD2N", "n", "A4", "A4B", "VSS", 0.5, 0.5, 1),
    ("XAD2P", "p", "A4", "A4B", "VDD", 1, 0.5, 1),
    ("XAD3N", "n", "A5B", "A4", "VSS", 1, 0.15, 1),
    ("XAD3P", "p", "A5B", "A4", "VDD", 2, 0.15, 1),
    ("XAD5N", "n", "A5", "VDD", "A4", 1, 0.15, 1),
    ("XAD5P", "p", "A5", "VSS", "A4", 2, 0.15, 1),
    ("XAD4N", "n", "P1D", "A5B", "VSS", 3, 0.15, 2),
    ("XAD4P", "p", "P1D", "A5B", "VDD", 6, 0.15, 2),
    ("XAD6N", "n", "P1DB", "A5", "VSS", 3, 0.15, 2),
    ("XAD6P", "p", "P1DB", "A5", "VDD", 6, 0.15, 2),
    ("XBG1N", "n", "B2B", "B1", "VSS", 0.5, 0.6, 1),
    ("XBG1P", "p", "B2B", "B1", "VDD", 1, 0.6, 1),
    ("XBG2N", "n", "B2", "B2B", "VSS", 0.5, 0.6, 1),
    ("XBG2P", "p", "B2", "B2B", "VDD", 1, 0.6, 1),
    ("XBE1N", "n", "B3B", "B2", "VSS", 1, 0.15, 1),
    ("XBE1P", "p", "B3B", "B2", "VDD", 2, 0.15, 1),
    ("XBE2N", "n", "P2", "B3B", "VSS", 3, 0.15, 2),
    ("XBE2P", "p", "P2", "B3B", "VDD", 6, 0.15, 2),
    ("XBE3N", "n", "B3", "VDD", "B2", 1, 0.15, 1),
    ("XBE3P", "p", "B3", "VSS", "B2", 2, 0.15, 1),
    ("XBE4N", "n", "P2B", "B3", "VSS", 3, 0.15, 2),
    ("XBE4P", "p", "P2B", "B3", "VDD", 6, 0.15, 2),
    ("XBD1N", "n", "B4B", "B2", "VSS", 0.5, 0.15, 1),
    ("XBD1P", "p", "B4B", "B2", "VDD", 1, 0.15, 1),
    ("XBD2N", "n", "B4", "B4B", "VSS", 0.5, 0.15, 1),
    ("XBD2P", "p", "B4", "B4B", "VDD", 1, 0.15, 1),
    ("XBD3N", "n", "B5B", "B4", "VSS", 1, 0.15, 1),
    ("XBD3P", "p", "B5B", "B4", "VDD", 2, 0.15, 1),
    ("XBD5N", "n", "B5", "VDD", "B4", 1, 0.15, 1),
    ("XBD5P", "p", "B5", "VSS", "B4", 2, 0.15, 1),
    ("XBD4N", "n", "P2D", "B5B", "VSS", 0.5, 1.6, 1),
    ("XBD4P", "plvt", "P2D", "B5B", "VDD", 1.7, 2, 1),
    ("XBD6N", "n", "P2DB", "B5", "VSS", 0.5, 1.7, 1),
    ("XBD6P", "plvt", "P2DB", "B5", "VDD", 1.4, 2, 1),
    ("XC1N", "n", "C1B", "P1D", "VSS", 0.5, 0.15, 1),
    ("XC1P", "p", "C1B", "P1D", "VDD", 1, 0.15, 1),
    ("XC2N", "n", "C2", "C1B", "VSS", 1, 0.15, 1),
    ("XC2P", "p", "C2", "C1B", "VDD", 2, 0.15, 1),
    ("XC3N", "n", "PC", "C2", "VSS", 2, 0.15, 2),
    ("XC3P", "p", "PC", "C2", "VDD", 4, 0.15, 2),
]


def path(side):
    """One phase path's columns: its NOR, gap delay, early drivers, bottom-plate delay."""
    nor = [(f"XN{side}N1", f"XN{side}P1", True), (f"XN{side}N2", f"XN{side}P2", False)]
    steps = ["G1", "G2", "E1", "E2", "E3", "E4", "D1", "D2", "D3", "D4", "D5", "D6"]
    return nor + [(f"X{side}{step}N", f"X{side}{step}P", False) for step in steps]


# Strips bottom to top: columns of an nfet under a pfet (True where the pfet is drawn
# drain first), and the nets that leave on the left. Both phase paths are drawn alike,
# column for column, with the input strip between them so that CK and CKB reach both NORs
# alike.
STRIPS = [
    ("P1 path", path("A"), ["CKB", "P2D", "P1", "P1B", "P1D", "P1DB"]),
    ("inputs, PC", [("XI0N", "XI0P", False), ("XI1N", "XI1P", False), ("XC1N", "XC1P", False),
                    ("XC2N", "XC2P", False), ("XC3N", "XC3P", False)],
     ["CLK", "CKB", "CK", "P1D", "PC"]),
    ("P2 path", path("B"), ["CK", "P1D", "P2", "P2B", "P2D", "P2DB"]),
]

# Column spacing: diffusion to diffusion, and after a column with a pad on its right
GAP = 1.1
GAP_RIGHT_PAD = 1.6
PAD_OFFSET = 0.45       # pad centre from the diffusion's edge
RAIL = 0.48
STRIP_GAP = 1.5

# Bus lines nearest the strips, in this order; the rest follow in port order
BUS_FIRST = ["VSS", "VDD", "CKB", "CK", "P1D", "P2D"]

PORTS = "VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB PC".split()


class Strip:
    """A row of columns between a VSS rail (below) and a VDD rail (above).

    Each column holds an nfet below the channel and a pfet above it, on one poly line
    where their gates are one net. Sources reach their rail on li, and every other net
    runs on a met2 track in the channel only as long as its pins. draw.mos_row runs each
    gate net across its whole row and every net out to the bus, which loaded the chains'
    inner nets with 25 to 45 fF.
    """

    def __init__(self, d, columns, exits):
        self.d = d
        self.columns = columns
        self.exits = exits
        self.devices = {entry[0]: entry for entry in d.devices}

    def strips(self, name, flip):
        name, kind, drain, gate, source, width, length, fingers = self.devices[name]
        nets = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
        return (nets[::-1] if flip else nets), gate, length, width / fingers, kind

    def plan(self, x0):
        """Right edge of every column from x0; returns the strip's right edge."""
        self.placed = []
        x = x0
        for n_name, p_name, flip_p in self.columns:
            n = self.strips(n_name, False)
            p = self.strips(p_name, flip_p)
            widths = [len(s) * SD + (len(s) - 1) * length for s, g, length, wf, k in (n, p)]
            right = x + max(widths)
            separate = n[1] != p[1]
            self.placed.append((n, p, right, widths, separate))
            x = right + (GAP_RIGHT_PAD if separate else GAP)
        return x - (GAP_RIGHT_PAD if self.placed[-1][4] else GAP)

    def draw(self, x0, yb):
        d = self.d
        x1 = self.plan(x0)
        wn = max(n[3] for n, p, r, w, s in self.placed)
        wp = max(p[3] for n, p, r, w, s in self.placed)
        tap_n = (yb + 0.035, yb + 0.445)
        yn1 = tap_n[1] + 0.45 + wn

        # Collect the pins of every net and pack the tracks
        pins = {}
        for n, p, right, widths, separate in self.placed:
            for (strips, gate, length, wf, kind), width, side in ((n, widths[0], "n"),
                                                                  (p, widths[1], "p")):
                left = right - width
                for i, net in enumerate(strips):
                    if net not in ("VSS", "VDD"):
                        pins.setdefault(net, []).append(left + i * (SD + length) + SD / 2)
                if gate not in ("VSS", "VDD"):
                    pad_x = (right - max(widths) - PAD_OFFSET if side == "n" or not separate
                             else right + PAD_OFFSET)
                    pins.setdefault(gate, []).append(pad_x)
        spans = {}
        for net, xs in pins.items():
            spans[net] = (x0 - 1.0 if net in self.exits else min(xs), max(xs))
        track_of = {}
        ends = []
        for net in self.exits + sorted((n for n in spans if n not in self.exits),
                                       key=lambda n: spans[n][0]):
            low, high = spans[net]
            for k, end in enumerate(ends):
                if end + 0.8 < low:
                    break
            else:
                k = len(ends)
                ends.append(0.0)
            ends[k] = high
            track_of[net] = k
        y_gn = yn1 + 0.45
        track_y = {net: y_gn + 0.65 + draw.TRACK_PITCH * k for net, k in track_of.items()}
        y_gp = y_gn + 0.65 + draw.TRACK_PITCH * (len(ends) - 1) + 0.65
        yp0 = y_gp + 0.45
        tap_p = (yp0 + wp + 0.45, yp0 + wp + 0.86)
        top = tap_p[1] + 0.035

        # Draw the columns
        for n, p, right, widths, separate in self.placed:
            self.column(n, p, right, widths, separate, yn1, yp0, y_gn, y_gp, track_y,
                        (yb + RAIL / 2, top - RAIL / 2))

        # Run the tracks, each from its first pin to its last
        for net, ty in track_y.items():
            low, high = spans[net]
            d.rect(MET2, low - (0 if net in self.exits else 0.2), ty - 0.2, high + 0.2, ty + 0.2)
            if net in self.exits:
                d.exit_to_bus(net, MET2, ty, x0 - 1.0)

        # Lay the rails on their taps
        for (t0, t1), net, implant in ((tap_n, "VSS", PSDM), (tap_p, "VDD", NSDM)):
            tc = (t0 + t1) / 2
            d.rect(TAP, x0 - 0.6, t0, x1 + 0.6, t1)
            for cx in draw.contacts_along(x0 - 0.6, x1 + 0.6, 0.17, 0.51, 0.12):
                d.square(LICON, cx, tc, 0.17)
                d.square(MCON, cx, tc, 0.17)
            d.rect(LI, x0 - 0.6, tc - 0.085, x1 + 0.6, tc + 0.085)
            d.rect(MET1, x0 - 1.0, tc - RAIL / 2, x1 + 0.6, tc + RAIL / 2)
            d.exit_to_bus(net, MET1, tc, x0 - 1.0)
            d.rect(implant, x0 - 0.725, t0 - 0.125, x1 + 0.725, t1 + 0.125)

        # Add the implants and the well
        d.rect(NSDM, x0 - 0.125, tap_n[1] + 0.125, x1 + 0.125, yn1 + 0.125)
        d.rect(PSDM, x0 - 0.125, yp0 - 0.125, x1 + 0.125, tap_p[0] - 0.125)
        d.rect(NWELL, x0 - 1.0, yp0 - 0.4, x1 + 1.0, tap_p[1] + 0.4)
        d.rect(NPC, x0 - 1.0, y_gn - 0.185, x1 + 1.0, y_gn + 0.185)
        d.rect(NPC, x0 - 1.0, y_gp - 0.185, x1 + 1.0, y_gp + 0.185)
        return top, x1

    def column(self, n, p, right, widths, separate, yn1, yp0, y_gn, y_gp, track_y, rails):
        d = self.d
        channel = {}
        for (strips, gate, length, wf, kind), width, side in ((n, widths[0], "n"),
                                                              (p, widths[1], "p")):
            left = right - width
            y0, y1 = (yn1 - wf, yn1) if side == "n" else (yp0, yp0 + wf)
            d.rect(DIFF, left, y0, right, y1)
            if kind.endswith("lvt"):
                d.rect(LVTN, left, y0 - 0.18, right, y1 + 0.18)
            rail_net = "VSS" if side == "n" else "VDD"
            rail_y = rails[0] if side == "n" else rails[1]

            # Contact the strips: sources to the rail on li, the rest to the channel on met1
            for i, net in enumerate(strips):
                cx = left + i * (SD + length) + SD / 2
                cuts = draw.contacts_along(y0, y1, 0.17, 0.34, 0.06)
                for cy in cuts:
                    d.square(LICON, cx, cy, 0.17)
                if net == rail_net:
                    d.rect(LI, cx - 0.085, min(rail_y, cuts[0] - 0.165), cx + 0.085,
                           max(rail_y, cuts[-1] + 0.165))
                    continue
                d.rect(LI, cx - 0.085, cuts[0] - 0.165, cx + 0.085, cuts[-1] + 0.165)
                mcons = draw.contacts_along(cuts[0] - 0.085, cuts[-1] + 0.085, 0.17, 0.36, 0.0)
                for cy in mcons:
                    d.square(MCON, cx, cy, 0.17)
                channel.setdefault((round(cx, 3), net), []).append(
                    (mcons[0] - 0.145, mcons[-1] + 0.145))

            # Draw the gates and take them to a pad beside the diffusion
            gate_y = y_gn if side == "n" or not separate else y_gp
            pad_x = (right - max(widths) - PAD_OFFSET if side == "n" or not separate
                     else right + PAD_OFFSET)
            gxs = [left + SD + i * (SD + length) for i in range(len(strips) - 1)]
            for gx in gxs:
                if side == "n":
                    d.rect(POLY, gx, y0 - 0.13, gx + length, gate_y + 0.165)
                else:
                    d.rect(POLY, gx, gate_y - 0.165, gx + length, y1 + 0.13)
            if side == "p" and not separate:
                continue
            reach = (min(gxs), max(gxs) + length)
            d.rect(POLY, min(pad_x - 0.135, reach[0]), gate_y - 0.165,
                   max(pad_x + 0.135, reach[1]), gate_y + 0.165)
            d.square(LICON, pad_x, gate_y, 0.17)
            d.rect(LI, pad_x - 0.165, gate_y - 0.085, pad_x + 0.165, gate_y + 0.085)
            d.square(MCON, pad_x, gate_y, 0.17)
            if gate in ("VSS", "VDD"):
                to = rails[0] if gate == "VSS" else rails[1]
                d.rect(MET1, pad_x - 0.13, min(to, gate_y - 0.145), pad_x + 0.13,
                       max(to, gate_y + 0.145))
            else:
                channel.setdefault((round(pad_x, 3), gate), []).append(
                    (gate_y - 0.145, gate_y + 0.145))

        # Join each pin to its track
        risers = []
        for (cx, net), spans in channel.items():
            ty = track_y[net]
            low = min([a for a, b in spans] + [ty - 0.16])
            high = max([b for a, b in spans] + [ty + 0.16])
            for other_x, other_low, other_high in risers:
                assert abs(other_x - cx) > 0.4 or other_high < low or other_low > high, \
                    f"risers cross at x = {cx}"
            risers.append((cx, low, high))
            d.rect(MET1, cx - 0.13, low, cx + 0.13, high)
            d.square(VIA1, cx, ty, 0.15)


def build():
    d = draw.Drawing("hosta_clkgen", DEVICES)
    placed = sorted(name for label, columns, exits in STRIPS for column in columns
                    for name in column[:2])
    assert placed == sorted(entry[0] for entry in DEVICES), "every device in one column"
    y = 0.0

    # Place the strips bottom to top, each named on the plot
    notes = []
    for label, columns, exits in STRIPS:
        y_start = y
        top, x1 = Strip(d, columns, exits).draw(0.0, y)
        print(f"strip {label}: 0.00 .. {x1:.2f} um, {y_start:.2f} .. {top:.2f} um")
        notes.append((label, x1 + 2.0, (y_start + top) / 2))
        y = draw.snap(top + STRIP_GAP)

    # Join every exit to the bus field
    x_left = draw.bus_field(d, -4.0, y - 4.0, PORTS, BUS_FIRST)
    notes.append(("bus", x_left + 1.0, y + 0.5))
    box = d.cell.bounding_box()
    print(f"cell {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um")

    draw.write_gds(d, GDS_PATH)
    print(f"wrote {os.path.relpath(GDS_PATH, ROOT)}")
    draw.plot(d, PNG_PATH, notes)
    print(f"wrote {os.path.relpath(PNG_PATH, ROOT)}")


if __name__ == "__main__":
    build()
