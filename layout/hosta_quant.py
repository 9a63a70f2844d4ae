#!/usr/bin/env python3
"""Hosta quantizer layout"""

import os

import draw
from draw import (DIFF, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY,
                  PSDM, TAP, VIA1, VIA2, VIA3)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_PATH = os.path.join(ROOT, "build", "gds", "hosta_quant.gds")
PNG_PATH = os.path.join(ROOT, "build", "plots", "hosta_quant_layout.png")

# Device sizes from cells/hosta_quant.sp
# name, kind, drain, gate, source, W, L, fingers
# The shorting switches have an odd number of fingers, so that each plate has as many strips
# beside a gate as its twin.
DEVICES = [
    ("XSXPN", "nlvt", "BXP", "P1D", "INP", 1, 0.15, 1),
    ("XS1PN", "nlvt", "B1P", "P1D", "V1P", 2, 0.15, 2),
    ("XS2PN", "nlvt", "B2P", "P1D", "V2P", 2, 0.15, 2),
    ("XSXNN", "nlvt", "BXN", "P1D", "INN", 1, 0.15, 1),
    ("XS1NN", "nlvt", "B1N", "P1D", "V1N", 2, 0.15, 2),
    ("XS2NN", "nlvt", "B2N", "P1D", "V2N", 2, 0.15, 2),
    ("XSHXN", "nlvt", "BXP", "P2D", "BXN", 1, 0.15, 1),
    ("XSH1N", "nlvt", "B1P", "P2D", "B1N", 2, 0.15, 3),
    ("XSH2N", "nlvt", "B2P", "P2D", "B2N", 2, 0.15, 3),
    ("XSXPP", "plvt", "BXP", "P1DB", "INP", 2, 0.35, 1),
    ("XS1PP", "plvt", "B1P", "P1DB", "V1P", 4, 0.35, 2),
    ("XS2PP", "plvt", "B2P", "P1DB", "V2P", 4, 0.35, 2),
    ("XSXNP", "plvt", "BXN", "P1DB", "INN", 2, 0.35, 1),
    ("XS1NP", "plvt", "B1N", "P1DB", "V1N", 4, 0.35, 2),
    ("XS2NP", "plvt", "B2N", "P1DB", "V2N", 4, 0.35, 2),
    ("XSHXP", "plvt", "BXP", "P2DB", "BXN", 2, 0.35, 1),
    ("XSH1P", "plvt", "B1P", "P2DB", "B1N", 4, 0.35, 3),
    ("XSH2P", "plvt", "B2P", "P2DB", "B2N", 4, 0.35, 3),
    ("XSTPN", "nlvt", "SP", "P2", "VCMO", 2, 0.15, 2),
    ("XSTNN", "nlvt", "SN", "P2", "VCMO", 2, 0.15, 2),
    ("XSTPP", "plvt", "SP", "P2B", "VCMO", 4, 0.35, 2),
    ("XSTNP", "plvt", "SN", "P2B", "VCMO", 4, 0.35, 2),
    ("XMT", "n", "T", "PC", "VSS", 4, 0.15, 4),
    ("XM1P", "nlvt", "XP", "SP", "T", 4, 0.15, 4),
    ("XM1N", "nlvt", "XN", "SN", "T", 4, 0.15, 4),
    ("XM3P", "n", "OP", "ON", "XP", 1, 0.15, 2),
    ("XM3N", "n", "ON", "OP", "XN", 1, 0.15, 2),
    ("XM5P", "p", "OP", "ON", "VDD", 2, 0.15, 2),
    ("XM5N", "p", "ON", "OP", "VDD", 2, 0.15, 2),
    ("XMRP", "p", "OP", "PC", "VDD", 1, 0.15, 2),
    ("XMRN", "p", "ON", "PC", "VDD", 1, 0.15, 2),
    ("XMRXP", "p", "XP", "PC", "VDD", 1, 0.15, 2),
    ("XMRXN", "p", "XN", "PC", "VDD", 1, 0.15, 2),
    ("XBP1N", "n", "OPI", "OP", "VSS", 0.5, 0.15, 1),
    ("XBP1P", "p", "OPI", "OP", "VDD", 1, 0.15, 1),
    ("XBP2N", "n", "OPD", "OPI", "VSS", 1, 0.15, 1),
    ("XBP2P", "p", "OPD", "OPI", "VDD", 2, 0.15, 2),
    ("XBN1N", "n", "ONI", "ON", "VSS", 0.5, 0.15, 1),
    ("XBN1P", "p", "ONI", "ON", "VDD", 1, 0.15, 1),
    ("XBN2N", "n", "OND", "ONI", "VSS", 1, 0.15, 1),
    ("XBN2P", "p", "OND", "ONI", "VDD", 2, 0.15, 2),
    ("XLQN1", "n", "Y", "OPD", "LQS", 1, 0.15, 1),
    ("XLQN2", "n", "LQS", "YB", "VSS", 1, 0.15, 1),
    ("XLQP1", "p", "Y", "OPD", "VDD", 1, 0.15, 1),
    ("XLQP2", "p", "Y", "YB", "VDD", 1, 0.15, 1),
    ("XLBN1", "n", "YB", "OND", "LBS", 1, 0.15, 1),
    ("XLBN2", "n", "LBS", "Y", "VSS", 1, 0.15, 1),
    ("XLBP1", "p", "YB", "OND", "VDD", 1, 0.15, 1),
    ("XLBP2", "p", "YB", "Y", "VDD", 1, 0.15, 1),
    ("XYO1N", "n", "YO", "Y", "VSS", 1, 0.15, 1),
    ("XYO1P", "p", "YO", "Y", "VDD", 2, 0.15, 2),
    ("XYO2N", "n", "YOUT", "YO", "VSS", 2, 0.15, 2),
    ("XYO2P", "p", "YOUT", "YO", "VDD", 4, 0.15, 4),
    ("XGPN1", "n", "GP", "Y", "GPS", 1, 0.15, 1),
    ("XGPN2", "n", "GPS", "P2D", "VSS", 1, 0.15, 1),
    ("XGPP1", "p", "GP", "Y", "VDD", 1, 0.15, 1),
    ("XGPP2", "p", "GP", "P2D", "VDD", 1, 0.15, 1),
    ("XGIPN", "n", "GPB", "GP", "VSS", 1, 0.15, 1),
    ("XGIPP", "p", "GPB", "GP", "VDD", 2, 0.15, 2),
    ("XDPN", "n", "DP", "GP", "VSS", 2, 0.15, 2),
    ("XDPP", "p", "DP", "GP", "VDD", 4, 0.15, 4),
    ("XDPBN", "n", "DPB", "GPB", "VSS", 2, 0.15, 2),
    ("XDPBP", "p", "DPB", "GPB", "VDD", 4, 0.15, 4),
    ("XGNN1", "n", "GN", "YB", "GNS", 1, 0.15, 1),
    ("XGNN2", "n", "GNS", "P2D", "VSS", 1, 0.15, 1),
    ("XGNP1", "p", "GN", "YB", "VDD", 1, 0.15, 1),
    ("XGNP2", "p", "GN", "P2D", "VDD", 1, 0.15, 1),
    ("XGINN", "n", "GNB", "GN", "VSS", 1, 0.15, 1),
    ("XGINP", "p", "GNB", "GN", "VDD", 2, 0.15, 2),
    ("XDNN", "n", "DN", "GN", "VSS", 2, 0.15, 2),
    ("XDNP", "p", "DN", "GN", "VDD", 4, 0.15, 4),
    ("XDNBN", "n", "DNB", "GNB", "VSS", 2, 0.15, 2),
    ("XDNBP", "p", "DNB", "GNB", "VDD", 4, 0.15, 4),
]

# Every net but the summing nodes leaves on the left, to the bus field
SENSITIVE = ["SP", "SN"]

# Device rows, bottom to top: name, devices
LOGIC_ROWS = [
    ("nout", ["XYO1N", "XYO2N", "XGPN2", "XGPN1", "XGIPN", "XDPN", "XDPBN",
              "XDNBN", "XDNN", "XGINN", "XGNN1", "XGNN2"]),
    ("pout", ["XYO1P", "XYO2P", "XGPP2", "XGPP1", "XGIPP", "XDPP", "XDPBP",
              "XDNBP", "XDNP", "XGINP", "XGNP1", "XGNP2"]),
    ("nlatch", ["XLQN1", "XLQN2", "XLBN2", "XLBN1"]),
    ("platch", ["XLQP1", "XLQP2", "XLBP2", "XLBP1"]),
]
# Bottom-plate switches, on the array's centre column: the sampling switches mirrored about
# it, the shorting switches centred on it with every plate's track across the block. Rows
# bottom to top; the sampling rows as mirror_row takes them. The shorting rows go on top, so
# that no P1D or P1DB line runs beside their plate tracks, which are not mirrored.
SAMPLE_TRACKS = ["INP", "V1P", "V2P", "BXP", "B1P", "B2P"]
SWITCH_ROWS = [
    ("nsw", "nlvt", ["XSXPN", "XS1PN", "XS2PN"], ["P1D"], ["VSS"] + SAMPLE_TRACKS),
    ("psw", "plvt", ["XSXPP", "XS1PP", "XS2PP"], ["P1DB"], ["VDD"] + SAMPLE_TRACKS),
    ("nsh", "nlvt", ["XSH2N", "XSH1N", "XSHXN"], None, None),
    ("psh", "plvt", ["XSH2P", "XSH1P", "XSHXP"], None, None),
]
# Plate tracks of the shorting rows in mirror order
PLATES = ["B2P", "B1P", "BXP", "BXN", "B1N", "B2N"]
# met4 lines from the switches up to the channel, x from the axis on the P side
SWITCH_X = {"BXP": -1.4, "B1P": -2.8, "B2P": -4.2, "INP": -5.6, "V1P": -7.0, "V2P": -8.4}

# Comparator block: the P half is drawn left of the axis and mirrored onto the N half, so every
# P net and its N twin see the same neighbours. The comparator's offset at X is about 40 mV a
# femtofarad of imbalance between XP and XN, and about 6 mV a femtofarad between OP and ON.
# Rows bottom to top: name, P-half devices from the outside in, the device centred on the axis,
# gate lines from the diffusion down and tracks from the tap up, both as the P half sees them.
# The pair is two plain halves rather than a common centroid: its random mismatch, several mV,
# outweighs any gradient over its 5 um, while its drains' wiring must match to a tenth of a fF.
BLOCK_ROWS = [
    ("pcore", "p", ["XBP2P", "XBP1P", "XMRP", "XM5P", "XMRXP"], None,
     ["ON", "PC", "OP", "OPI"], ["VDD", "OPD", "OPI", "OP", "XP"]),
    ("ncore", "n", ["XBP2N", "XBP1N", "XM3P"], None,
     ["ON", "OP", "OPI"], ["VSS", "OPD", "OPI", "OP", "XP"]),
    ("tail", "n", [], "XMT", ["PC"], ["VSS", "T"]),
    ("pair", "nlvt", ["XM1P"], None, ["SP"], ["VSS", "T", "XP"]),
    ("ntop", "nlvt", ["XSTPN"], None, ["P2"], ["VSS", "VCMO", "SP"]),
    ("ptop", "plvt", ["XSTPP"], None, ["P2B"], ["VDD", "VCMO", "SP"]),
]
# Nets shared by both halves: their lines run across the axis
SHARED = ["VDD", "VSS", "T", "PC", "P2", "P2B", "VCMO", "P1D", "P1DB"]
# Lines above the PMOS row, bottom to top, where the cross-coupled gates and the buffer outputs
# change sides; each twin has the other twin's neighbours
BAND = ["VDD", "OPD", "OP", "ON", "OND", "VDD"]
# met3 lines joining the rows, x from the axis on the P side
RISER_X = {"XP": -0.45, "ON": -1.3, "OP": -2.2, "T": -2.8, "OPI": -3.1, "OPD": -4.0}
# met4 summing-node lines from the channel, x from the axis
SUMMING_X = -1.3
# Half width of the block, over which the exiting shared lines run
BLOCK_SPAN = 11.0

# Summer units: kind -> (top plate, bottom plate); capitals are the P side
UNIT = 4.32
GAP = 3.5
UNIT_NETS = {"X": ("SP", "BXP"), "A": ("SP", "B1P"), "B": ("SP", "B2P"),
             "x": ("SN", "BXN"), "a": ("SN", "B1N"), "b": ("SN", "B2N")}
UNIT_COUNTS = {"X": 1, "A": 10, "B": 10, "x": 1, "a": 10, "b": 10}
# Cx (X), C1 (A) and C2 (B) a side; rows top to bottom. Turned half a turn about the centre
# the pattern maps every capacitor onto itself, and Cx of one side onto the other's, so all
# six share the array's centroid but Cx, which sits half a unit off it.
ARRAY = [
    "BAaAAab",
    "baAaaAB",
    "BBbXBbb",
    "bbBxbBB",
    "BAaaAab",
    "baAAaAB",
]
# Channel lines under the array, nearest first: each summing node between VSS lines, then the
# bottom plates and the inputs, each in mirror order
CHANNEL = ["VSS", "SP", "VSS", "SN", "VSS", "B2P", "B1P", "BXP", "BXN", "B1N", "B2N", "VSS",
           "V2P", "V1P", "INP", "INN", "V1N", "V2N", "VSS"]
# Bottom-plate lines under a column, left to right
BOTTOM_ORDER = ["BXP", "B1P", "B2P", "B2N", "B1N", "BXN"]

# Bus lines nearest the rows, in this order; the rest follow in port order
BUS_FIRST = ["VSS", "VDD", "VCMO"]

PORTS = ("VDD VSS INP INN V1P V1N V2P V2N VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB PC "
         "YOUT DP DPB DN DNB").split()


class Mirror:
    """Drawing about a vertical axis: x is taken from the axis, and every shape drawn with rect
    or square on the P side (x < 0) is drawn again mirrored onto the N side. With sides (1,)
    or (-1,) only the shape or only its mirror is drawn."""

    def __init__(self, d, axis, sides=(1, -1)):
        self.d = d
        self.axis = axis
        self.sides = sides

    def rect(self, layer, x0, y0, x1, y1):
        for s in self.sides:
            self.d.rect(layer, self.axis + s * x0, y0, self.axis + s * x1, y1)

    def square(self, layer, cx, cy, size):
        self.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def once(self, layer, x0, y0, x1, y1):
        self.d.rect(layer, self.axis + x0, y0, self.axis + x1, y1)

    def once_square(self, layer, cx, cy, size):
        self.once(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def fingers(d, name):
    """Strip nets (source outside), gate nets, L and finger width of one device."""
    name, kind, drain, gate, source, width, length, count = d.device(name)
    strips = [source if i % 2 == 0 else drain for i in range(count + 1)]
    return strips, [gate] * count, length, width / count


def device_width(plan):
    strips, gates, length, wf = plan
    return len(strips) * draw.SD + len(gates) * length


def land(m, x, layer, y, on_gate):
    """A vertical line on met3 or met4 at x down to a met2 track, or to a met1 gate line, at y.
    Each step down sits 0.45 um further from the axis. Returns the x that the track or gate
    line must reach."""
    if layer == MET4:
        m.square(VIA3, x, y, 0.2)
        m.rect(MET3, x - 0.65, y - 0.25, x + 0.25, y + 0.25)
        x -= 0.45
    m.square(VIA2, x, y, 0.2)
    if not on_gate:
        return x
    m.rect(MET2, x - 0.65, y - 0.2, x + 0.2, y + 0.2)
    m.square(VIA1, x - 0.45, y, 0.15)
    return x - 0.45


def mirror_row(m, y_base, kind, items, centre, gate_nets, track_nets, risers, span, extra=0):
    """One mirrored row; returns its top y, its lines' y and its left edge.

    risers: net -> (x, layer) of the vertical lines that land on the net's track or gate line.
    span: half width of the block. A shared line that leaves for the bus field runs across it,
    so that its exit starts clear of both halves.
    extra: how many met2 lines the caller draws above the tracks. Each P-half line runs from
    its first pin to its last, and each shared line to the axis, so the mirror closes it.
    """
    d = m.d
    plans = [fingers(d, n) for n in items]
    centre_plan = fingers(d, centre) if centre else None
    half = device_width(centre_plan) / 2 if centre else -0.5
    x = -half - 1.0 if centre else -0.5
    places = []
    for plan in reversed(plans):
        x -= device_width(plan)
        places.insert(0, (x, plan))
        x -= 1.0
    if centre:
        strips, gates, length, wf = centre_plan
        k = len(gates) // 2
        places.append((-half, (strips[:k + 1], gates[:k], length, wf)))
    x_left = places[0][0]

    # Place the gate lines, the diffusion, the tap and the tracks
    y = y_base + 0.42 + draw.GATE_PITCH * (len(gate_nets) - 1) + 0.5
    gate_y = {g: y + draw.GATE_Y0 - draw.GATE_PITCH * k for k, g in enumerate(gate_nets)}
    wf_max = max(p[1][3] for p in places)
    tap_y0 = y + wf_max + 0.45
    tap_y1 = tap_y0 + 0.41
    tap_c = (tap_y0 + tap_y1) / 2
    track_y = {n: tap_y1 + 0.55 + draw.TRACK_PITCH * t for t, n in enumerate(track_nets)}
    extra_y = [max(track_y.values()) + draw.TRACK_PITCH * (t + 1) for t in range(extra)]
    supply = "VDD" if kind.startswith("p") else "VSS"

    # Draw the devices
    strip_x, gate_x = {}, {}
    for x, (strips, gates, length, wf) in places:
        pitch = draw.SD + length
        x1 = x + len(strips) * draw.SD + len(gates) * length
        on_axis = abs(x1 - draw.SD / 2) < 1e-6
        m.rect(DIFF, x, y, min(x1, 0.0), y + wf)
        for i, net in enumerate(strips):
            cx = draw.snap(x + i * pitch + draw.SD / 2)
            strip_x.setdefault(net, []).append(cx)
            cuts = draw.contacts_along(y, y + wf, 0.17, 0.34, 0.06)
            for cy in cuts:
                m.square(LICON, cx, cy, 0.17)
            m.rect(LI, cx - 0.085, cuts[0] - 0.165, cx + 0.085, cuts[-1] + 0.165)
            mcons = draw.contacts_along(cuts[0] - 0.085, cuts[-1] + 0.085, 0.17, 0.36, 0.0)
            for cy in mcons:
                m.square(MCON, cx, cy, 0.17)
            m.rect(MET1, cx - 0.13, mcons[0] - 0.145, cx + 0.13, track_y[net] + 0.2)
            m.square(VIA1, cx, track_y[net], 0.15)
        pad = max(length, 0.27)
        for i, net in enumerate(gates):
            gx = draw.snap(x + draw.SD + i * pitch + length / 2)
            gy = gate_y[net]
            gate_x.setdefault(net, []).append(gx)
            m.rect(POLY, gx - length / 2, gy - 0.165, gx + length / 2, y + wf + 0.13)
            m.rect(POLY, gx - pad / 2, gy - 0.165, gx + pad / 2, gy + 0.165)
            m.square(LICON, gx, gy, 0.17)
            m.square(MCON, gx, gy, 0.17)
            # bridge to the next finger of the net, or across the axis to its mirror
            last = i + 1 == len(gates)
            if not last and gates[i + 1] == net:
                m.rect(POLY, gx, gy - 0.165, gx + pitch, gy + 0.165)
                m.rect(LI, gx, gy - 0.085, gx + pitch, gy + 0.085)
            elif last and on_axis:
                m.rect(POLY, gx, gy - 0.165, 0.0, gy + 0.165)
                m.rect(LI, gx, gy - 0.085, 0.0, gy + 0.085)
            m.rect(LI, gx - 0.165, gy - 0.085, gx + 0.165, gy + 0.085)
        if kind.endswith("lvt"):
            m.rect(LVTN, x, y - 0.18, min(x1, 0.0), y + wf + 0.18)

    # Run the gate lines
    low = min(gate_y.values())
    m.rect(NPC, x_left, low - 0.185, 0.0, y + draw.GATE_Y0 + 0.185)
    for net, gy in gate_y.items():
        landing = [land(m, *risers[net], gy, True)] if net in risers else []
        xs = gate_x[net] + landing
        if net in SHARED:
            m.rect(MET1, -span, gy - 0.17, 0.0, gy + 0.17)
            d.exit_to_bus(net, MET1, gy, m.axis - span)
        else:
            m.rect(MET1, min(xs) - 0.3, gy - 0.17, max(xs) + 0.3, gy + 0.17)

    # Tap the body at both ends
    m.rect(TAP, x_left - 1.2, tap_y0, 0.0, tap_y1)
    for cx in draw.contacts_along(x_left - 1.2, 0.0, 0.17, 0.51, 0.12):
        m.square(LICON, cx, tap_c, 0.17)
    m.rect(LI, x_left - 1.2, tap_c - 0.085, 0.0, tap_c + 0.085)
    m.square(MCON, x_left - 0.7, tap_c, 0.17)
    m.rect(MET1, x_left - 0.83, tap_c - 0.145, x_left - 0.57, track_y[supply] + 0.2)
    m.square(VIA1, x_left - 0.7, track_y[supply], 0.15)

    # Add implants and wells
    body, tap_implant = (PSDM, NSDM) if kind.startswith("p") else (NSDM, PSDM)
    split = y + wf_max + 0.225
    m.rect(body, x_left - 0.125, y - 0.125, 0.0, split)
    m.rect(tap_implant, x_left - 1.325, split, 0.0, tap_y1 + 0.125)
    if kind.startswith("p"):
        m.rect(NWELL, x_left - 1.5, y - 0.4, 0.0, tap_y1 + 0.4)

    # Run the tracks
    for net, ty in track_y.items():
        landing = [land(m, *risers[net], ty, False)] if net in risers else []
        xs = strip_x.get(net, []) + landing
        if net in SHARED:
            x0 = min([x_left - 1.0] + [x - 0.2 for x in xs])
            if net != "T":
                x0 = min(x0, -span)
                d.exit_to_bus(net, MET2, ty, m.axis + x0)
            m.rect(MET2, x0, ty - 0.2, 0.0, ty + 0.2)
        else:
            m.rect(MET2, min(xs) - 0.2, ty - 0.2, max(xs) + 0.2, ty + 0.2)
    lines = {("gate", n): gy for n, gy in gate_y.items()}
    lines.update({("track", n): ty for n, ty in track_y.items()})
    lines.update({("extra", k): ey for k, ey in enumerate(extra_y)})
    top = max(list(track_y.values()) + extra_y) + 1.5
    return top, lines, x_left


def comparator_block(d, axis, y_base):
    """StrongARM comparator, its output buffers and the summing nodes' resets, mirrored about
    the axis. Returns the block's top y and the y of the pair's gate line, where the summing
    nodes' lines end."""
    m = Mirror(d, axis)
    y = y_base
    rows = {}
    left = {}
    risers = {net: (x, MET3) for net, x in RISER_X.items()}
    risers["SP"] = (SUMMING_X, MET4)
    span = BLOCK_SPAN
    for name, kind, items, centre, gate_nets, track_nets in BLOCK_ROWS:
        extra = len(BAND) if name == "pcore" else 0
        y_row = y
        y, rows[name], left[name] = mirror_row(m, y, kind, items, centre, gate_nets,
                                               track_nets, risers, span, extra)
        print(f"row {name}: {axis + left[name]:.2f} .. {axis - left[name]:.2f} um, "
              f"{y_row:.2f} .. {y:.2f} um")

    # Join each net's lines in the P half with a met3 line
    landings = {}
    for name, lines in rows.items():
        for (what, net), ly in lines.items():
            if net in RISER_X and what != "extra":
                landings.setdefault(net, []).append(ly)
    for net, ys in landings.items():
        x = RISER_X[net]
        m.rect(MET3, x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)

    # Cross OP and ON to the far half's gates, and bring the buffer outputs out on the left
    band = {net: rows["pcore"][("extra", k)] for k, net in enumerate(BAND)}
    band["VDD"] = [rows["pcore"][("extra", k)] for k, net in enumerate(BAND) if net == "VDD"]
    outer = -span
    for ly in band["VDD"]:
        m.rect(MET2, outer, ly - 0.2, 0.0, ly + 0.2)
        d.exit_to_bus("VDD", MET2, ly, m.axis + outer)
    for net, start, end in (("OP", RISER_X["OP"], -RISER_X["ON"]),
                            ("ON", RISER_X["ON"], -RISER_X["OP"])):
        ly = band[net]
        m.once(MET2, start - 0.2, ly - 0.2, end + 0.2, ly + 0.2)
        m.once_square(VIA2, start, ly, 0.2)
        m.once_square(VIA2, end, ly, 0.2)
    for net, x in (("OPD", RISER_X["OPD"]), ("OND", -RISER_X["OPD"])):
        ly = band[net]
        m.once(MET2, outer, ly - 0.2, -outer, ly + 0.2)
        m.once_square(VIA2, x, ly, 0.2)
        d.exit_to_bus(net, MET2, ly, axis + outer)

    return y, rows["pair"][("gate", "SP")]


def switch_block(d, axis, y_base):
    """Bottom-plate switches about the axis; returns the top y and, for each P net of
    SWITCH_X, the lowest y its met4 line lands on."""
    m = Mirror(d, axis)
    risers = {net: (x, MET4) for net, x in SWITCH_X.items()}
    edge = min(SWITCH_X.values()) - 1.5
    lowest = {}
    y = y_base
    for name, kind, items, gate_nets, track_nets in SWITCH_ROWS:
        y_row = y
        if gate_nets:
            y, lines, x_left = mirror_row(m, y, kind, items, None, gate_nets, track_nets, risers,
                                          -edge)
            for (what, net), ly in lines.items():
                if net in SWITCH_X:
                    lowest[net] = min(lowest.get(net, ly), ly)
            print(f"row {name}: {axis + x_left:.2f} .. {axis - x_left:.2f} um, "
                  f"{y_row:.2f} .. {y:.2f} um")
            continue

        # Centre the shorting row and run its supply and plate tracks across the block. A
        # supply line above the plates keeps the next row's clock line off the top one: the
        # offset at X moves about 1 mV a hundredth of a fF between a clock and a plate.
        supply = "VDD" if kind.startswith("p") else "VSS"
        x0 = draw.snap(axis - draw.row_width(d, items) / 2)
        first = len(d.exits)
        y, x1 = draw.mos_row(d, x0, y, items, kind, [supply] + PLATES)
        plates = [e for e in d.exits[first:] if e[0] in PLATES]
        d.exits[first:] = [e for e in d.exits[first:] if e[0] not in PLATES]
        shield_y = max(e[2] for e in plates) + draw.TRACK_PITCH
        supply_y = [e[2] for e in d.exits[first:] if e[0] == supply and e[1] == MET2][0]
        for ty in (supply_y, shield_y):
            d.rect(MET2, axis + edge, ty - 0.2, axis - edge, ty + 0.2)
        d.exit_to_bus(supply, MET2, shield_y, axis + edge)
        d.rect(MET1, axis + edge, shield_y - 0.17, axis - edge, shield_y + 0.17)
        for x in (axis + edge + 0.3, axis - edge - 0.3):
            d.square(VIA1, x, shield_y, 0.15)
        for net, layer, ty, x in plates:
            d.rect(MET2, axis + edge, ty - 0.2, axis - edge, ty + 0.2)
            side = 1 if net in SWITCH_X else -1
            twin = net if side == 1 else [p for p in PLATES if p[:2] == net[:2]][0]
            land(Mirror(d, axis, (side,)), SWITCH_X[twin], MET4, ty, False)
        print(f"row {name}: {x0:.2f} .. {x1:.2f} um, {y_row:.2f} .. {y:.2f} um")
    return y, lowest


def summer_width():
    return (len(ARRAY[0]) + 2) * (UNIT + GAP) - GAP + 2.0


def summer_array(d, x0, y_base, axis, switch_axis):
    """Summer units in a ring of dummies, wired down to a met3 channel below.

    The top-plate lines run in the gaps between columns, SP and SN in turn, so each unit
    reaches its own on one side or the other; up to four bottom-plate lines run under a
    column on met2. draw.cap_array places three bottom lines for 11 um units, which do
    not fit under these. Every column line runs down to the last line of its kind, so that
    twins cross the same lines. Returns the top y, the right edge and the channel lines' y.
    """
    for kind, count in UNIT_COUNTS.items():
        assert sum(row.count(kind) for row in ARRAY) == count, kind
    pitch = UNIT + GAP
    rows, cols = len(ARRAY), len(ARRAY[0])
    lines = [(n, y_base + 0.5 + 1.3 * t) for t, n in enumerate(reversed(CHANNEL))]
    channel_y = {n: cy for n, cy in lines if n != "VSS"}

    # Draw the dummy ring
    ring_y0 = max(cy for n, cy in lines) + 2.2
    ax, ay, ring_top, x1 = draw.dummy_ring(d, x0, ring_y0, rows, cols, UNIT, GAP)

    # Place the column lines
    gap_x = [ax(k) - GAP / 2 for k in range(cols + 1)]
    gap_net = [SENSITIVE[k % 2] for k in range(cols + 1)]
    bottom_x = {}
    for c in range(cols):
        nets = [n for n in BOTTOM_ORDER if any(UNIT_NETS[row[c]][1] == n for row in ARRAY)]
        assert len(nets) <= 4, f"column {c}: {nets}"
        step = (UNIT - 1.2) / max(1, len(nets) - 1)
        for k, net in enumerate(nets):
            offset = 0.6 + k * step if len(nets) > 1 else UNIT / 2
            bottom_x[(c, net)] = draw.snap(ax(c) + offset)

    # Draw the active units, each on its own bottom plate
    top_reach = {}
    bottom_reach = {}
    for r in range(rows):
        for c in range(cols):
            top, bottom = UNIT_NETS[ARRAY[r][c]]
            ux, uy = ax(c), ay(r)
            d.rect(MET3, ux - 0.2, uy - 1.2, ux + UNIT + 0.2, uy + UNIT + 0.2)
            draw.mim(d, ux, uy, UNIT, UNIT)
            k = c if gap_net[c] == top else c + 1
            tx = gap_x[k]
            d.rect(MET4, min(tx, ux + 1) - 0.4, uy + UNIT / 2 - 1.0,
                   max(tx, ux + UNIT - 1) + 0.4, uy + UNIT / 2 + 1.0)
            top_reach[k] = max(top_reach.get(k, 0.0), uy + UNIT / 2 + 1.0)
            bx = bottom_x[(c, bottom)]
            d.square(VIA2, bx - 0.2, uy - 0.7, 0.2)
            d.square(VIA2, bx + 0.2, uy - 0.7, 0.2)
            bottom_reach[(c, bottom)] = max(bottom_reach.get((c, bottom), 0.0), uy - 0.4)

    # Drop the column lines to the channel
    span = {}
    top_low = min(channel_y[n] for n in SENSITIVE) - 0.4
    bottom_low = min(channel_y[n] for n in PLATES) - 0.4
    for k, high in top_reach.items():
        lx, net = gap_x[k], gap_net[k]
        cy = channel_y[net]
        d.rect(MET4, lx - 0.4, top_low, lx + 0.4, high)
        d.square(VIA3, lx, cy - 0.2, 0.2)
        d.square(VIA3, lx, cy + 0.2, 0.2)
        first, last = span.get(net, (lx, lx))
        span[net] = (min(first, lx), max(last, lx))
    for (c, net), high in bottom_reach.items():
        lx = bottom_x[(c, net)]
        cy = channel_y[net]
        d.rect(MET2, lx - 0.4, bottom_low, lx + 0.4, high)
        d.square(VIA2, lx - 0.2, cy, 0.2)
        d.square(VIA2, lx + 0.2, cy, 0.2)
        first, last = span.get(net, (lx, lx))
        span[net] = (min(first, lx), max(last, lx))

    # Run the channel. The summing nodes' lines run past both their drops to the comparator,
    # SN's as far beyond as it starts later, so the two are of one length and each crosses
    # the other's drop. Twin plates' lines share one extent over their columns and drops from
    # the switches, and the inputs' lines run from the bus field past their drops.
    reach = axis - SUMMING_X + 0.5
    ends = {net: reach + span[net][0] - span[SENSITIVE[0]][0] for net in SENSITIVE}
    inputs_end = switch_axis - min(SWITCH_X.values()) + 0.5
    for net, cy in lines:
        if net == "VSS":
            d.rect(MET3, x0, cy - 0.4, x1, cy + 0.4)
            d.exit_to_bus(net, MET3, cy, x0)
        elif net in SENSITIVE:
            d.rect(MET3, span[net][0] - 0.5, cy - 0.4, ends[net], cy + 0.4)
        elif net in PLATES:
            twins = [n for n in PLATES if n[:2] == net[:2]]
            drop = -abs(SWITCH_X[twins[0]])
            first = min([switch_axis + drop] + [span[n][0] for n in twins])
            last = max([switch_axis - drop] + [span[n][1] for n in twins])
            d.rect(MET3, first - 0.5, cy - 0.4, last + 0.5, cy + 0.4)
        else:
            d.rect(MET3, x0, cy - 0.4, inputs_end, cy + 0.4)
            d.exit_to_bus(net, MET3, cy, x0)
    assert max(ends.values()) < x1
    return ring_top, x1, lines


def summing_lines(d, axis, lines, y_low, y_block):
    """SP and SN from the channel down to the comparator, a VSS line between them."""
    m = Mirror(d, axis)
    channel_y = {n: cy for n, cy in lines if n != "VSS"}
    top = max(channel_y[n] for n in SENSITIVE) + 0.4
    m.rect(MET4, SUMMING_X - 0.3, y_low - 0.3, SUMMING_X + 0.3, top)
    m.once_square(VIA3, SUMMING_X, channel_y["SP"], 0.2)
    m.once_square(VIA3, -SUMMING_X, channel_y["SN"], 0.2)

    # Shield them from each other with a VSS line on the axis
    shields = [cy for n, cy in lines if n == "VSS" and cy > min(channel_y.values()) - 3.0]
    m.once(MET4, -0.3, y_block + 0.5, 0.3, max(shields) + 0.4)
    for cy in shields:
        m.once_square(VIA3, 0.0, cy, 0.2)


def switch_lines(d, axis, lines, lowest):
    """Plates and inputs from the switches up to the channel. An N net's line runs on to its
    P twin's channel line, so the two cross the same lines."""
    m = Mirror(d, axis)
    channel_y = {n: cy for n, cy in lines if n != "VSS"}
    for net, x in SWITCH_X.items():
        twin = net[:-1] + "N"
        m.rect(MET4, x - 0.3, lowest[net] - 0.3, x + 0.3,
               max(channel_y[net], channel_y[twin]) + 0.4)
        m.once_square(VIA3, x, channel_y[net], 0.2)
        m.once_square(VIA3, -x, channel_y[twin], 0.2)


def build():
    d = draw.Drawing("hosta_quant", DEVICES, {}, SENSITIVE)
    x_right = max([draw.row_width(d, items) for name, items in LOGIC_ROWS] + [summer_width()])
    width = summer_width()
    pitch = UNIT + GAP

    # Centre the comparator on the array's last column and the switches on its middle one
    axis = draw.snap(x_right - width + len(ARRAY[0]) * pitch + UNIT / 2)
    switch_axis = draw.snap(x_right - width + (len(ARRAY[0]) + 1) // 2 * pitch + UNIT / 2)
    y = 0.0

    # Place the groups bottom to top, each named on the plot
    notes = []
    for name, items in LOGIC_ROWS:
        kind = draw.row_kind(d, items)
        y_row = y
        y, x1 = draw.mos_row(d, 0.0, y, items, kind)
        print(f"row {name}: 0.00 .. {x1:.2f} um, {y_row:.2f} .. {y:.2f} um")
    notes.append(("latch and DAC drivers", 2.0, y / 2))
    y_start = y
    y, y_low = comparator_block(d, axis, y)
    notes.append(("comparator", axis - 32.0, (y_start + y) / 2))
    y_block = y
    y_start = y
    y, lowest = switch_block(d, switch_axis, y)
    notes.append(("input switches", switch_axis - 30.0, (y_start + y) / 2))
    y_start = y
    y, x1, lines = summer_array(d, x_right - width, y, axis, switch_axis)
    notes.append(("Cx, C1 and C2", x_right - width / 2 - 10.0, (y_start + y) / 2))
    print(f"array: top at {y:.2f} um")

    # Join the summing nodes, the plates and the inputs to the channel, and every other exit
    # to the bus field
    summing_lines(d, axis, lines, y_low, y_block)
    switch_lines(d, switch_axis, lines, lowest)
    draw.bus_field(d, -4.0, y - 4.0, PORTS, BUS_FIRST)
    (x_low, y_low), (x_high, y_high) = d.cell.bounding_box()
    print(f"cell {x_high - x_low:.1f} x {y_high - y_low:.1f} um")

    draw.write_gds(d, GDS_PATH)
    print(f"wrote {os.path.relpath(GDS_PATH, ROOT)}")
    draw.plot(d, PNG_PATH, notes, size=(5.0, 8.0))
    print(f"wrote {os.path.relpath(PNG_PATH, ROOT)}")


if __name__ == "__main__":
    build()
