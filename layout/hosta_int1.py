#!/usr/bin/env python3
"""Hosta first integrator layout"""

import os
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_PATH = os.path.join(ROOT, "build", "gds", "hosta_int1.gds")
PNG_PATH = os.path.join(ROOT, "build", "plots", "hosta_int1_layout.png")

# Device sizes from cells/hosta_int1.sp and cells/hosta_ota.sp
# name, kind, drain, gate, source, W, L, fingers (OTA nets in hosta_int1's names)
DEVICES = [
    ("XMT", "plvt", "TAIL", "VBP", "VDD", 400, 2, 32),
    ("XM1", "plvt", "FN", "GN", "TAIL", 200, 1, 20),
    ("XM2", "plvt", "FP", "GP", "TAIL", 200, 1, 20),
    ("XM3", "plvt", "SP", "VBP", "VDD", 200, 2, 16),
    ("XM4", "plvt", "SN", "VBP", "VDD", 200, 2, 16),
    ("XM5", "plvt", "V1P", "VCP", "SP", 160, 1, 16),
    ("XM6", "plvt", "V1N", "VCP", "SN", 160, 1, 16),
    ("XM7", "n", "V1P", "VCN", "FP", 80, 1, 8),
    ("XM8", "n", "V1N", "VCN", "FN", 80, 1, 8),
    ("XM9", "n", "FP", "VBN", "VSS", 150, 4, 16),
    ("XM10", "n", "FN", "VBN", "VSS", 150, 4, 16),
    ("XM11", "n", "FP", "CMC", "VSS", 150, 4, 16),
    ("XM12", "n", "FN", "CMC", "VSS", 150, 4, 16),
    ("XRS", "plvt", "RS", "VBP", "VDD", 40, 2, 4),
    ("XRC", "plvt", "CMR", "VCP", "RS", 32, 1, 4),
    ("XRN", "n", "CMR", "VCN", "RF", 16, 1, 2),
    ("XRF", "n", "RF", "VBN", "VSS", 15, 4, 2),
    ("XRM", "n", "RF", "CMR", "VSS", 15, 4, 2),
    ("XSA1N", "nlvt", "CAP", "P1", "CMC", 2, 0.15, 1),
    ("XSA2N", "nlvt", "CAN", "P1", "CMC", 2, 0.15, 1),
    ("XSB1N", "nlvt", "CBP", "P1", "V1P", 2, 0.15, 1),
    ("XSB2N", "nlvt", "CBN", "P1", "V1N", 2, 0.15, 1),
    ("XSC1N", "nlvt", "CAP", "P2", "CMR", 2, 0.15, 1),
    ("XSC2N", "nlvt", "CAN", "P2", "CMR", 2, 0.15, 1),
    ("XSD1N", "nlvt", "CBP", "P2", "VCMO", 2, 0.15, 1),
    ("XSD2N", "nlvt", "CBN", "P2", "VCMO", 2, 0.15, 1),
    ("XSA1P", "plvt", "CAP", "P1B", "CMC", 4, 0.35, 1),
    ("XSA2P", "plvt", "CAN", "P1B", "CMC", 4, 0.35, 1),
    ("XSB1P", "plvt", "CBP", "P1B", "V1P", 4, 0.35, 1),
    ("XSB2P", "plvt", "CBN", "P1B", "V1N", 4, 0.35, 1),
    ("XSC1P", "plvt", "CAP", "P2B", "CMR", 4, 0.35, 1),
    ("XSC2P", "plvt", "CAN", "P2B", "CMR", 4, 0.35, 1),
    ("XSD1P", "plvt", "CBP", "P2B", "VCMO", 4, 0.35, 1),
    ("XSD2P", "plvt", "CBN", "P2B", "VCMO", 4, 0.35, 1),
    ("XSXPN", "nlvt", "BP", "P1D", "INP", 16, 0.15, 4),
    ("XSXNN", "nlvt", "BN", "P1D", "INN", 16, 0.15, 4),
    ("XSTP1N", "nlvt", "TP", "P1", "VCMI", 4, 0.15, 1),
    ("XSTN1N", "nlvt", "TN", "P1", "VCMI", 4, 0.15, 1),
    ("XSTP2N", "nlvt", "TP", "P2", "GP", 8, 0.15, 2),
    ("XSTN2N", "nlvt", "TN", "P2", "GN", 8, 0.15, 2),
    ("XSDPPN", "nlvt", "BPR", "DP", "VREFP", 8, 0.15, 2),
    ("XSDPNN", "nlvt", "BNR", "DP", "VREFN", 8, 0.15, 2),
    ("XSDNPN", "nlvt", "BPR", "DN", "VREFN", 8, 0.15, 2),
    ("XSDNNN", "nlvt", "BNR", "DN", "VREFP", 8, 0.15, 2),
    ("XSRFPN", "nlvt", "RFP", "P1D", "V2N", 4, 0.15, 1),
    ("XSRFNN", "nlvt", "RFN", "P1D", "V2P", 4, 0.15, 1),
    ("XSRCPN", "nlvt", "RFP", "P2", "VCMO", 4, 0.15, 1),
    ("XSRCNN", "nlvt", "RFN", "P2", "VCMO", 4, 0.15, 1),
    ("XSRMPN", "nlvt", "RMP", "P1", "VCMI", 4, 0.15, 1),
    ("XSRMNN", "nlvt", "RMN", "P1", "VCMI", 4, 0.15, 1),
    ("XSXPP", "plvt", "BP", "P1DB", "INP", 32, 0.35, 8),
    ("XSXNP", "plvt", "BN", "P1DB", "INN", 32, 0.35, 8),
    ("XSTP1P", "plvt", "TP", "P1B", "VCMI", 8, 0.35, 2),
    ("XSTN1P", "plvt", "TN", "P1B", "VCMI", 8, 0.35, 2),
    ("XSTP2P", "plvt", "TP", "P2B", "GP", 16, 0.35, 4),
    ("XSTN2P", "plvt", "TN", "P2B", "GN", 16, 0.35, 4),
    ("XSDPPP", "plvt", "BPR", "DPB", "VREFP", 16, 0.35, 4),
    ("XSDPNP", "plvt", "BNR", "DPB", "VREFN", 16, 0.35, 4),
    ("XSDNPP", "plvt", "BPR", "DNB", "VREFN", 16, 0.35, 4),
    ("XSDNNP", "plvt", "BNR", "DNB", "VREFP", 16, 0.35, 4),
    ("XSRFPP", "plvt", "RFP", "P1DB", "V2N", 8, 0.35, 2),
    ("XSRFNP", "plvt", "RFN", "P1DB", "V2P", 8, 0.35, 2),
    ("XSRCPP", "plvt", "RFP", "P2B", "VCMO", 8, 0.35, 2),
    ("XSRCNP", "plvt", "RFN", "P2B", "VCMO", 8, 0.35, 2),
    ("XSRMPP", "plvt", "RMP", "P1B", "VCMI", 8, 0.35, 2),
    ("XSRMNP", "plvt", "RMN", "P1B", "VCMI", 8, 0.35, 2),
]

# Interdigitated groups: each letter is a two-finger unit (S g D g S) of one device, and
# the pattern reads the same backwards, so every device's centroid is the group's centre.
MATCHED = {
    "pair": (["XM1", "XM2"], "ABBAABBAABBAABBAABBA"),
    "sinks": (["XM9", "XM10", "XM11", "XM12"], "ABCDDCBAABCDDCBA"),
    "sinks2": (["XM9", "XM10", "XM11", "XM12"], "ABCDDCBAABCDDCBA"),
}

# Nets that leave on the right, to the shielded spine; every other net leaves on the left
SENSITIVE = ["TP", "TN", "GP", "GN"]
SPINE = ["VSS", "TP", "VSS", "TN", "VSS", "GP", "VSS", "GN", "VSS"]

# Device rows, bottom to top: name, devices or matched groups, right-aligned to the spine
INPUT_ROWS = [
    ("nsw", ["XSXPN", "XSXNN", "XSDPPN", "XSDPNN", "XSDNPN", "XSDNNN"], False),
    ("psw", ["XSXPP", "XSXNP", "XSDPPP", "XSDPNP", "XSDNPP", "XSDNNP"], False),
]
CMFB_ROWS = [
    ("ncmfb", ["XSA1N", "XSA2N", "XSB1N", "XSB2N", "XSC1N", "XSC2N", "XSD1N", "XSD2N"], False),
    ("pcmfb", ["XSA1P", "XSA2P", "XSB1P", "XSB2P", "XSC1P", "XSC2P", "XSD1P", "XSD2P"], False),
]
RESONATOR_ROWS = [
    ("nres", ["XSRFPN", "XSRCPN", "XSRMPN", "XSRMNN", "XSRCNN", "XSRFNN"], False),
    ("pres", ["XSRFPP", "XSRCPP", "XSRMPP", "XSRMNP", "XSRCNP", "XSRFNP"], False),
]
# Track order where neighbours matter: quiet lines between the two middle nodes and
# between the two input nodes
TRACK_ORDER = {
    "nres": ["VSS", "RMP", "VCMI", "RMN", "V2N", "RFP", "VCMO", "RFN", "V2P"],
    "pres": ["VDD", "RMP", "VCMI", "RMN", "V2N", "RFP", "VCMO", "RFN", "V2P"],
}
# Bus lines nearest the rows, in this order; the rest follow in port order
BUS_FIRST = ["RMP", "VCMI", "RMN", "VSS", "RFP", "VCMO", "RFN", "VDD", "V2N", "P1", "V2P",
             "CAP", "CBP", "CBN", "CAN"]
# Outermost bus lines, in this order: each differential pair between two VSS shield lines, so
# that both sides of a pair see the same neighbours over their whole length
SHIELD = "VSS shield"
BUS_LAST = [SHIELD, "V1P", "V1N", SHIELD, "BP", "BN", SHIELD, "CMC", "CMR"]

OTA_ROWS = [
    ("sinks", ["sinks", "XRF", "XRM"], False),
    ("sinks2", ["sinks2"], False),
    ("cascodes", ["XM7", "XM8", "XRN"], False),
    ("sources", ["XM5", "XM3", "XM4", "XM6"], False),
    ("tail", ["XMT", "XRS", "XRC"], False),
    ("pair", ["pair"], True),
    ("ntop", ["XSTP1N", "XSTN1N", "XSTP2N", "XSTN2N"], True),
    ("ptop", ["XSTP1P", "XSTN1P", "XSTP2P", "XSTN2P"], True),
]

# DAC resistors (res_high_po): name, first terminal, second terminal, W, L
RESISTORS = [
    ("XRDP", "BPR", "BP", 2.85, 52.4),
    ("XRDN", "BNR", "BN", 2.85, 52.4),
]

# Capacitors outside the matched array: name, top plate, bottom plate, W, L
CAPS = [
    ("XCCP", "CMC", "V1P", 11.03, 11.03),
    ("XCCN", "CMC", "V1N", 11.03, 11.03),
    ("XCSP", "CAP", "CBP", 6.92, 6.92),
    ("XCSN", "CAN", "CBN", 6.92, 6.92),
]

# Resonator T-networks, one row a side: input, middle and output capacitors
RESONATOR_CAPS = [
    [("XRINN", "RMN", "RFN", 4.47, 4.47), ("XRMN", "RMN", "VCMI", 16.61, 16.61),
     ("XROUTN", "TN", "RMN", 4.47, 4.47)],
    [("XRINP", "RMP", "RFP", 4.47, 4.47), ("XRMP", "RMP", "VCMI", 16.61, 16.61),
     ("XROUTP", "TP", "RMP", 4.47, 4.47)],
]

# Matched array of 11.03 um units: kind -> (top plate, bottom plate)
UNIT = 11.03
UNIT_NETS = {"A": ("GP", "V1P"), "B": ("GN", "V1N"), "S": ("TP", "BP"), "T": ("TN", "BN")}
# Ci1P (A), Ci1N (B), Cs1P (S), Cs1N (T); rows top to bottom. A column may hold units of two
# top-plate nets and three bottom-plate nets; both patterns are common centroid.
ARRAY = [
    "ABABBABA",
    "ABABBABA",
    "SBTBSATA",
    "ATASBTBS",
    "ABABBABA",
    "ABABBABA",
]

# Channel lines under the array, nearest first, the top-plate nets shielded by VSS and each
# pair between two VSS lines
CHANNEL = ["GP", "VSS", "GN", "VSS", "TP", "VSS", "TN", "VSS", "V1P", "V1N", "VSS", "BP", "BN",
           "VSS"]

PORTS = ("VDD VSS INP INN VREFP VREFN VCMI VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB "
         "DP DPB DN DNB V1P V1N V2P V2N VBP VCP VCN VBN").split()

# GDS layers
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4 = (70, 20), (70, 44), (71, 20)
NSDM, PSDM, NPC, RPM = (93, 44), (94, 20), (95, 20), (86, 20)
LVTN, CAPM, RESMARK = (125, 44), (89, 44), (66, 13)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

cell = gdstk.Cell("hosta_int1")


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, cx, cy, size):
    rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


# Exits: horizontal wires that the bus field or the spine picks up (net, layer, y, x where
# they start); shields: met3 VSS lines (y, x where they start) that end on the spine's first line
exits = []
shields = []


def exit_to_bus(net, layer, y, x_start):
    exits.append((net, layer, y, x_start))


# MOS rows

def device(name):
    for entry in DEVICES:
        if entry[0] == name:
            return entry
    sys.exit("no device " + name)


def finger_plan(item):
    """Strip nets, gate nets, L and finger width of one diffusion group."""
    if item in MATCHED:
        names, pattern = MATCHED[item]
        entries = [device(n) for n in names]
        source = entries[0][4]
        length = entries[0][6]
        widths = set()
        for index, entry in enumerate(entries):
            letter = "ABCD"[index]
            units = pattern.count(letter)
            groups = sum(names == m[0] for m in MATCHED.values())
            assert entry[7] == 2 * units * groups, \
                f"{entry[0]}: {entry[7]} fingers, {groups} pattern(s) of {2 * units}"
            assert entry[4] == source and entry[6] == length
            widths.add(entry[5] / entry[7])
        assert len(widths) == 1, f"{item}: unequal finger widths"
        strips, gates = [source], []
        for letter in pattern:
            entry = entries["ABCD".index(letter)]
            strips += [entry[2], source]
            gates += [entry[3], entry[3]]
        return strips, gates, length, widths.pop()
    name, kind, drain, gate, source, width, length, fingers = device(item)
    strips = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    return strips, [gate] * fingers, length, width / fingers


SD = 0.29          # source/drain strip between gates
GATE_Y0 = -0.42    # first gate contact row below the diffusion
GATE_PITCH = 0.54
TRACK_PITCH = 0.7


def contacts_along(start, stop, size, pitch, margin):
    """Centres of cuts of one size evenly spread over [start, stop]."""
    room = stop - start - 2 * margin
    count = max(1, int((room - size) / pitch + 1e-9) + 1)
    span = (count - 1) * pitch
    first = snap(start + (stop - start - span) / 2)
    return [snap(first + i * pitch) for i in range(count)]


def mos_row(x0, y_base, items, kind, order=()):
    """One row of diffusion groups of a kind; returns the row's top y."""
    plans = [finger_plan(item) for item in items]
    gate_nets = []
    for strips, gates, length, wf in plans:
        for g in gates:
            if g not in gate_nets:
                gate_nets.append(g)
    supply = "VDD" if kind.startswith("p") else "VSS"
    track_nets = list(order) or [supply]
    for strips, gates, length, wf in plans:
        for s in strips:
            if s not in track_nets:
                track_nets.append(s)
    wf_max = max(p[3] for p in plans)
    y = y_base + 0.42 + GATE_PITCH * (len(gate_nets) - 1) + 0.5
    gate_y = {g: y + GATE_Y0 - GATE_PITCH * k for k, g in enumerate(gate_nets)}
    tap_y0 = y + wf_max + 0.45
    tap_y1 = tap_y0 + 0.41
    tap_c = (tap_y0 + tap_y1) / 2
    track_y = {n: tap_y1 + 0.55 + TRACK_PITCH * t for t, n in enumerate(track_nets)}

    x = x0
    strip_x = {}
    for (strips, gates, length, wf), item in zip(plans, items):
        fingers = len(gates)
        pitch = SD + length
        gx1 = x + len(strips) * SD + fingers * length
        rect(DIFF, x, y, gx1, y + wf)
        # source and drain strips
        for i, net in enumerate(strips):
            cx = x + i * pitch + SD / 2
            strip_x.setdefault(net, []).append(cx)
            cuts = contacts_along(y, y + wf, 0.17, 0.34, 0.06)
            for cy in cuts:
                square(LICON, cx, cy, 0.17)
            rect(LI, cx - 0.085, cuts[0] - 0.165, cx + 0.085, cuts[-1] + 0.165)
            mcons = contacts_along(cuts[0] - 0.085, cuts[-1] + 0.085, 0.17, 0.36, 0.0)
            for cy in mcons:
                square(MCON, cx, cy, 0.17)
            rect(MET1, cx - 0.13, mcons[0] - 0.145, cx + 0.13, track_y[net] + 0.2)
            square(VIA1, cx, track_y[net], 0.15)
        # gates, each to its own contact row below the diffusion
        pad = max(length, 0.27)
        for i, net in enumerate(gates):
            gx = x + SD + i * pitch + length / 2
            gy = gate_y[net]
            rect(POLY, gx - length / 2, gy - 0.165, gx + length / 2, y + wf + 0.13)
            rect(POLY, gx - pad / 2, gy - 0.165, gx + pad / 2, gy + 0.165)
            square(LICON, gx, gy, 0.17)
            square(MCON, gx, gy, 0.17)
            if i + 1 < fingers and gates[i + 1] == net:
                rect(POLY, gx, gy - 0.165, gx + pitch, gy + 0.165)
                rect(LI, gx, gy - 0.085, gx + pitch, gy + 0.085)
            rect(LI, gx - 0.165, gy - 0.085, gx + 0.165, gy + 0.085)
        if kind.endswith("lvt"):
            rect(LVTN, x - 0.0, y - 0.18, gx1, y + wf + 0.18)
        x = gx1 + 1.0
    x1 = x - 1.0

    # gate contact rows
    low = min(gate_y.values())
    rect(NPC, x0, low - 0.185, x1, y + GATE_Y0 + 0.185)
    for net, gy in gate_y.items():
        rect(MET1, x0, gy - 0.17, x1, gy + 0.17)
        exit_to_bus(net, MET1, gy, x1 if net in SENSITIVE else x0)

    # body tap along the row
    rect(TAP, x0 - 1.2, tap_y0, x1, tap_y1)
    for cx in contacts_along(x0 - 1.2, x1, 0.17, 0.51, 0.12):
        square(LICON, cx, tap_c, 0.17)
    rect(LI, x0 - 1.2, tap_c - 0.085, x1, tap_c + 0.085)
    square(MCON, x0 - 0.7, tap_c, 0.17)
    rect(MET1, x0 - 0.83, tap_c - 0.145, x0 - 0.57, track_y[supply] + 0.2)
    square(VIA1, x0 - 0.7, track_y[supply], 0.15)

    # implants and wells
    body, tap_implant = (PSDM, NSDM) if kind.startswith("p") else (NSDM, PSDM)
    split = y + wf_max + 0.225
    rect(body, x0 - 0.125, y - 0.125, x1 + 0.125, split)
    rect(tap_implant, x0 - 1.325, split, x1 + 0.125, tap_y1 + 0.125)
    if kind.startswith("p"):
        rect(NWELL, x0 - 1.5, y - 0.4, x1 + 0.4, tap_y1 + 0.4)

    # source and drain tracks, each only as long as its way out
    for net, ty in track_y.items():
        if net == supply:
            rect(MET2, x0 - 1.0, ty - 0.2, x1, ty + 0.2)
            exit_to_bus(net, MET2, ty, x0 - 1.0)
        elif net in SENSITIVE:
            rect(MET2, min(strip_x[net]) - 0.2, ty - 0.2, x1, ty + 0.2)
            exit_to_bus(net, MET2, ty, x1)
        else:
            rect(MET2, x0 - 1.0, ty - 0.2, max(strip_x[net]) + 0.2, ty + 0.2)
            exit_to_bus(net, MET2, ty, x0 - 1.0)
    return max(track_y.values()) + 1.5, x1


def row_width(items):
    width = -1.0
    for strips, gates, length, wf in (finger_plan(item) for item in items):
        width += len(strips) * SD + len(gates) * length + 1.0
    return width


# DAC resistors

def resistor_row(x0, y_base, resistors):
    """Straight res_high_po bodies side by side, heads up to met2 tracks above."""
    y = y_base + 0.5
    w_max = max(r[3] for r in resistors)
    tap_y0 = y + w_max + 0.8
    tap_y1 = tap_y0 + 0.41
    tap_c = (tap_y0 + tap_y1) / 2
    # the second resistor's tracks mirror the first's, so each bottom plate has its own
    # switch node and the other bottom plate for neighbours
    nets = ["VSS", resistors[0][1], resistors[0][2], resistors[1][2], resistors[1][1]]
    track_y = {n: tap_y1 + 0.55 + TRACK_PITCH * t for t, n in enumerate(nets)}
    x = x0
    for name, first, second, width, length in resistors:
        head = 2.08
        x_end = x + 2 * head + length
        rect(POLY, x, y, x_end, y + width)
        rect(RESMARK, x + head, y, x + head + length, y + width)
        rect(RPM, x - 0.2, y - 0.2, x_end + 0.2, y + width + 0.2)
        rect(PSDM, x - 0.2, y - 0.2, x_end + 0.2, y + width + 0.2)
        rect(NPC, x - 0.095, y - 0.095, x_end + 0.095, y + width + 0.095)
        slots = contacts_along(y, y + width, 0.19, 0.71, 0.265 - 0.19 / 2 + 0.095)
        for end, net, inner in ((x, first, x + head), (x_end - head, second, x + head + length)):
            slot_x0 = inner - 2.0 if end == x else inner
            for sy in slots:
                rect(LICON, slot_x0, sy - 0.095, slot_x0 + 2.0, sy + 0.095)
            hx0, hx1 = (x, x + head + 0.08) if end == x else (inner - 0.08, x_end)
            rect(LI, hx0, y, hx1, y + width)
            mx = contacts_along(hx0, hx1, 0.17, 0.36, 0.1)
            my = contacts_along(y, y + width, 0.17, 0.36, 0.1)
            for cx in mx:
                for cy in my:
                    square(MCON, cx, cy, 0.17)
            rect(MET1, mx[0] - 0.145, my[0] - 0.145, mx[-1] + 0.145, my[-1] + 0.145)
            cx = (mx[0] + mx[-1]) / 2
            rect(MET1, cx - 0.3, my[-1], cx + 0.3, track_y[net] + 0.2)
            square(VIA1, cx - 0.17, track_y[net], 0.15)
            square(VIA1, cx + 0.17, track_y[net], 0.15)
        x = x_end + 6.0
    x1 = x - 6.0
    # substrate tap for the resistors' third terminal
    rect(TAP, x0 - 1.2, tap_y0, x1, tap_y1)
    rect(PSDM, x0 - 1.325, tap_y0 - 0.125, x1 + 0.125, tap_y1 + 0.125)
    for cx in contacts_along(x0 - 1.2, x1, 0.17, 0.51, 0.12):
        square(LICON, cx, tap_c, 0.17)
    rect(LI, x0 - 1.2, tap_c - 0.085, x1, tap_c + 0.085)
    square(MCON, x0 - 0.7, tap_c, 0.17)
    rect(MET1, x0 - 0.83, tap_c - 0.145, x0 - 0.57, track_y["VSS"] + 0.2)
    square(VIA1, x0 - 0.7, track_y["VSS"], 0.15)
    for net, ty in track_y.items():
        rect(MET2, x0 - 1.0, ty - 0.2, x1, ty + 0.2)
        exit_to_bus(net, MET2, ty, x0 - 1.0)
    return max(track_y.values()) + 1.5, x1


# MIM capacitors

def mim(x, y, w, l):
    """capm box from (x, y); via3 field and met4 top plate inside it."""
    rect(CAPM, x, y, x + w, y + l)
    for cx in contacts_along(x, x + w, 0.2, 0.8, 0.4):
        for cy in contacts_along(y, y + l, 0.2, 0.8, 0.4):
            square(VIA3, cx, cy, 0.2)
    rect(MET4, x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)


def cap_row(x0, y_base, caps, order=None):
    """Capacitors side by side; each plate rises on met3 to a met2 track above.

    A top plate on a sensitive net leaves on met3 to the right at mid-height instead, and
    every other track runs from the left edge only as far as its last riser.
    """
    y = y_base + 0.5
    l_max = max(c[4] for c in caps)
    nets = list(order or [])
    for c in caps:
        for n in (c[1], c[2]):
            if n not in nets and n not in SENSITIVE:
                nets.append(n)
    track_y = {n: y + l_max + 2.5 + TRACK_PITCH * t for t, n in enumerate(nets)}
    reach = {}
    x = x0
    for name, top, bottom, w, l in caps:
        # bottom plate and its riser
        rect(MET3, x, y, x + w + 0.4, y + l + 0.4)
        mim(x + 0.2, y + 0.2, w, l)
        rect(MET3, x, y + l + 0.4, x + 0.6, track_y[bottom] + 0.3)
        square(VIA2, x + 0.3, track_y[bottom], 0.2)
        reach[bottom] = x + 0.6
        # top plate out to its own riser, clear of the capm edge
        riser = x + 0.2 + w + 1.5
        rect(MET4, x + w, y + l / 2 - 0.6, riser + 0.6, y + l / 2 + 0.6)
        square(VIA3, riser + 0.3, y + l / 2 - 0.2, 0.2)
        square(VIA3, riser + 0.3, y + l / 2 + 0.2, 0.2)
        if top in SENSITIVE:
            rect(MET3, riser, y + l / 2 - 0.6, riser + 0.6, y + l / 2 + 0.6)
            exit_to_bus(top, MET3, y + l / 2, riser + 0.6)
        else:
            rect(MET3, riser, y + l / 2 - 0.6, riser + 0.6, track_y[top] + 0.3)
            square(VIA2, riser + 0.3, track_y[top], 0.2)
            reach[top] = riser + 0.6
        x = riser + 0.6 + 1.6
    for net, ty in track_y.items():
        rect(MET2, x0 - 0.5, ty - 0.2, reach[net], ty + 0.2)
        exit_to_bus(net, MET2, ty, x0 - 0.5)
    return max(track_y.values()) + 1.5


def cap_array(x0, y_base):
    """Matched Cs1/Ci1 array with a ring of dummies; wires drop to a met3 channel below."""
    gap = 3.5
    pitch = UNIT + gap
    rows, cols = len(ARRAY), len(ARRAY[0])
    # each column carries at most two top-plate lines (its gaps) and three bottom-plate lines
    tops, bottoms = {}, {}
    for c in range(cols):
        kinds = sorted({ARRAY[r][c] for r in range(rows)})
        tops[c] = list(dict.fromkeys(UNIT_NETS[k][0] for k in kinds))
        bottoms[c] = list(dict.fromkeys(UNIT_NETS[k][1] for k in kinds))
        assert len(tops[c]) <= 2 and len(bottoms[c]) <= 3, f"column {c}: {kinds}"
    channel = [(n, y_base + 0.5 + 1.3 * t) for t, n in enumerate(reversed(CHANNEL))]
    channel_y = {n: cy for n, cy in channel if n != "VSS"}
    # dummy ring: one met3 plate tied to VSS
    ring_y0 = max(cy for n, cy in channel) + 2.2
    dummy_y = ring_y0 + 2.0
    ax = lambda c: x0 + (c + 1) * pitch
    ay = lambda r: dummy_y + (rows - r) * pitch
    width = (cols + 2) * pitch - gap
    height = (rows + 2) * pitch - gap
    rect(MET3, x0 - 2.0, ring_y0, x0 + width + 2.0, dummy_y + UNIT + 0.2)
    rect(MET3, x0 - 2.0, dummy_y + height - UNIT - 0.2, x0 + width + 2.0, dummy_y + height + 2.0)
    rect(MET3, x0 - 2.0, ring_y0, x0 + UNIT + 0.2, dummy_y + height + 2.0)
    rect(MET3, x0 + width - UNIT - 0.2, ring_y0, x0 + width + 2.0, dummy_y + height + 2.0)
    exit_to_bus("VSS", MET3, ring_y0 + 0.5, x0 - 2.0)
    for r in range(-1, rows + 1):
        for c in range(-1, cols + 1):
            if 0 <= r < rows and 0 <= c < cols:
                continue
            ux, uy = ax(c), ay(r)
            mim(ux, uy, UNIT, UNIT)
            # top plate shorted to the ring plate outside the capm
            if r == rows:
                sx, sy = ux + UNIT / 2, uy - 1.2
            elif r == -1:
                sx, sy = ux + UNIT / 2, uy + UNIT + 1.2
            elif c == -1:
                sx, sy = ux - 1.2, uy + UNIT / 2
            else:
                sx, sy = ux + UNIT + 1.2, uy + UNIT / 2
            rect(MET4, min(sx, ux + UNIT / 2) - 0.5, min(sy, uy + UNIT / 2) - 0.5,
                 max(sx, ux + UNIT / 2) + 0.5, max(sy, uy + UNIT / 2) + 0.5)
            square(VIA3, sx, sy, 0.2)
    # active units
    line_x = {}
    for c in range(cols):
        ux = ax(c)
        for slot, net in enumerate(tops[c]):
            line_x[("top", c, net)] = (ux - 0.9, ux + UNIT + 0.9)[slot]
        for slot, net in enumerate(bottoms[c]):
            line_x[("bottom", c, net)] = ux + 2.5 + 6.0 * slot / max(1, len(bottoms[c]) - 1)
    for r in range(rows):
        for c in range(cols):
            top, bottom = UNIT_NETS[ARRAY[r][c]]
            ux, uy = ax(c), ay(r)
            rect(MET3, ux - 0.2, uy - 1.2, ux + UNIT + 0.2, uy + UNIT + 0.2)
            mim(ux, uy, UNIT, UNIT)
            tx = line_x[("top", c, top)]
            rect(MET4, min(tx, ux + 1) - 0.4, uy + UNIT / 2 - 1.0, max(tx, ux + UNIT - 1) + 0.4,
                 uy + UNIT / 2 + 1.0)
            bx = line_x[("bottom", c, bottom)]
            square(VIA2, bx - 0.2, uy - 0.7, 0.2)
            square(VIA2, bx + 0.2, uy - 0.7, 0.2)
    top_row = ay(0) + UNIT / 2 + 1.0
    for (end, c, net), lx in line_x.items():
        cy = channel_y[net]
        if end == "top":
            rect(MET4, lx - 0.4, cy - 0.4, lx + 0.4, top_row)
            square(VIA3, lx, cy - 0.2, 0.2)
            square(VIA3, lx, cy + 0.2, 0.2)
        else:
            rect(MET2, lx - 0.5, cy - 0.4, lx + 0.5, ay(0) - 0.4)
            square(VIA2, lx - 0.2, cy, 0.2)
            square(VIA2, lx + 0.2, cy, 0.2)
    x1 = x0 + width + 2.0
    for net, cy in channel:
        rect(MET3, x0, cy - 0.4, x1, cy + 0.4)
        if net == "VSS":
            exit_to_bus(net, MET3, cy, x0)
            shields.append((cy, x1))
        else:
            exit_to_bus(net, MET3, cy, x1 if net in SENSITIVE else x0)
    return dummy_y + height + 2.0, x1


def array_width():
    return (len(ARRAY[0]) + 2) * (UNIT + 3.5) - 3.5 + 2.0


# Bus lines: one met4 line a net, every exit joined to it through a via stack

def join(net, layer, y, x, bx):
    """Exit wire from x to the met4 line at bx, rising through a via stack beside it."""
    d = 1 if bx > x else -1
    if layer == MET1:
        rect(MET1, x, y - 0.17, bx - d * 0.5, y + 0.17)
        square(VIA1, bx - d * 0.7, y, 0.15)
        rect(MET2, bx - d * 0.86, y - 0.2, bx - d * 0.1, y + 0.2)
        square(VIA2, bx - d * 0.25, y, 0.2)
    elif layer == MET2:
        rect(MET2, x, y - 0.2, bx - d * 0.1, y + 0.2)
        square(VIA2, bx - d * 0.25, y, 0.2)
    else:
        rect(MET3, x, y - 0.4, bx + d * 0.45, y + 0.4)
    rect(MET3, bx - 0.45, y - 0.25, bx + 0.45, y + 0.25)
    square(VIA3, bx + d * 0.2, y, 0.2)


def bus_field(x_start, y_label):
    """Lines for every net that leaves on the left; ports labelled on them.

    Each net takes the nearest slot whose lines do not overlap its own height, in the order
    of BUS_FIRST, the ports and BUS_LAST, so nets of different rows share a slot. A shield
    line runs the whole field and meets the VSS line on a met3 strap under every exit.
    """
    left = [e for e in exits if e[0] not in SENSITIVE]
    spans = {}
    for net, layer, y, x in left:
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))
    field = (min(low for low, high in spans.values()), max(high for low, high in spans.values()))
    strap_y = field[0] - 2.0
    low, high = spans["VSS"]
    spans["VSS"] = (strap_y, high)
    ordered = BUS_FIRST + [n for n in PORTS if n not in BUS_FIRST + BUS_LAST]
    counts = {}
    for net, layer, y, x in left:
        counts[net] = counts.get(net, 0) + 1
    ordered += sorted(n for n in spans if n not in ordered + BUS_LAST and counts[n] > 1)
    ordered += BUS_LAST
    slots = []
    bus_x = {}
    shield_x = []
    for net in ordered:
        low, high = (strap_y, field[1]) if net == SHIELD else spans.get(net, (y_label, y_label))
        low, high = low - 0.5, high + 0.5
        for k, used in enumerate(slots):
            if all(high + 1.0 < a or low - 1.0 > b for a, b in used):
                break
        else:
            k = len(slots)
            slots.append([])
        slots[k].append((low, high))
        x = x_start - 1.4 * k
        rect(MET4, x - 0.4, low, x + 0.4, high)
        if net == SHIELD:
            shield_x.append(x)
            continue
        bus_x[net] = x
        if net in PORTS:
            label = LABEL[MET4]
            cell.add(gdstk.Label(net, (snap(x), snap(low + 0.5)), layer=label[0],
                                 texttype=label[1]))
    for net, layer, y, x in left:
        if net in bus_x:
            join(net, layer, y, x, bus_x[net])

    # Tie the shields to VSS
    if shield_x:
        rect(MET3, min(shield_x) - 0.45, strap_y - 0.4, bus_x["VSS"] + 0.45, strap_y + 0.4)
        for x in shield_x + [bus_x["VSS"]]:
            square(VIA3, x, strap_y, 0.2)
    return x_start - 1.4 * (len(slots) - 1) - 0.4


def spine(x_start):
    """Shielded lines for the virtual grounds and top plates, VSS lines between them."""
    right = [e for e in exits if e[0] in SENSITIVE]
    spine_x = [x_start + 2.0 * k for k in range(len(SPINE))]
    line_of = {net: bx for net, bx in zip(SPINE, spine_x) if net != "VSS"}
    for net, layer, y, x in right:
        join(net, layer, y, x, line_of[net])
    ys = [e[2] for e in right] + [y for y, x in shields]
    y0, y1 = min(ys) - 1.5, max(ys) + 1.5
    for net, bx in zip(SPINE, spine_x):
        if net == "VSS":
            rect(MET4, bx - 0.4, y0 - 0.6, bx + 0.4, y1 + 0.6)
            square(VIA3, bx, y0, 0.2)
            square(VIA3, bx, y1, 0.2)
        else:
            span = [e[2] for e in right if e[0] == net]
            rect(MET4, bx - 0.4, min(span) - 0.5, bx + 0.4, max(span) + 0.5)
    # join the VSS lines below and above every exit
    for ys_strap in (y0, y1):
        rect(MET3, spine_x[0] - 0.45, ys_strap - 0.4, spine_x[-1] + 0.45, ys_strap + 0.4)
    for y, x in shields:
        rect(MET3, x, y - 0.4, spine_x[0] + 0.45, y + 0.4)
        square(VIA3, spine_x[0], y, 0.2)
    return spine_x[-1] + 0.4


def build():
    ota_items = [items for name, items, right in OTA_ROWS]
    x_right = max([row_width(items) for items in ota_items] + [array_width()])
    y = 0.0

    def place_row(name, items, right):
        nonlocal y
        first = MATCHED[items[0]][0][0] if items[0] in MATCHED else items[0]
        x0 = x_right - row_width(items) if right else 0.0
        y, x1 = mos_row(x0, y, items, device(first)[1], TRACK_ORDER.get(name, ()))
        print(f"row {name}: {x0:.2f} .. {x1:.2f} um, top at {y:.2f} um")

    # groups bottom to top, each named on the plot
    notes = []
    y_start = y
    for row in INPUT_ROWS:
        place_row(*row)
    notes.append(("input and DAC switches", 25.0, (y_start + y) / 2))
    y_start = y
    y, x1 = resistor_row(0.0, y, RESISTORS)
    notes.append(("DAC resistors", x1 + 3.0, (y_start + y) / 2))
    print(f"resistors: top at {y:.2f} um")
    y_start = y
    for row in CMFB_ROWS:
        place_row(*row)
    y = cap_row(0.0, y, CAPS)
    notes.append(("CMFB switches and capacitors", 45.0, (y_start + y) / 2))
    print(f"CMFB capacitors: top at {y:.2f} um")
    y_start = y
    for row in RESONATOR_ROWS:
        place_row(*row)
    for caps in RESONATOR_CAPS:
        y = cap_row(0.0, y, caps, order=[caps[0][2], "VCMI", caps[0][1]])
    notes.append(("resonator", 45.0, (y_start + y) / 2))
    print(f"resonator capacitors: top at {y:.2f} um")
    y_start = y
    for row in OTA_ROWS:
        place_row(*row)
    notes.append(("OTA1", 25.0, y_start + 24.0))
    notes.append(("top-plate switches", x_right - 55.0, y - 6.0))
    y_start = y
    y, x1 = cap_array(x_right - array_width(), y)
    notes.append(("Cs1 and Ci1 array", x_right - array_width() / 2 - 25.0, (y_start + y) / 2))
    print(f"array: top at {y:.2f} um")
    x_left = bus_field(-4.0, y - 4.0)
    x_end = spine(x_right + 3.0)
    notes.append(("bus", x_left + 2.0, 200.0))
    notes.append(("spine", x_right + 4.0, 200.0))
    print(f"cell {x_end - x_left:.1f} x {y:.1f} um")

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(cell)
    os.makedirs(os.path.dirname(GDS_PATH), exist_ok=True)
    library.write_gds(GDS_PATH)
    print(f"wrote {os.path.relpath(GDS_PATH, ROOT)}")
    plot(notes)


def plot(notes):
    """Small PNG of the drawing: wells, diffusion, poly, metals and MIM"""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    style = [
        (NWELL, "#d8d0a0", 1.0), (DIFF, "#3a9a3a", 1.0), (TAP, "#3a9a3a", 1.0),
        (POLY, "#c03030", 1.0), (MET1, "#4060d0", 0.5), (MET2, "#c040c0", 0.5),
        (MET3, "#30b0b0", 0.4), (CAPM, "#707070", 0.5), (MET4, "#e08020", 0.4),
    ]
    figure, axes = plt.subplots(figsize=(6, 6 * 300 / 245), dpi=110)
    for layer, colour, alpha in style:
        shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                           alpha=alpha, label=layer_name(layer)))
    for text, x, y in notes:
        axes.text(x, y, text, fontsize=7, va="center",
                  bbox=dict(facecolor="white", edgecolor="none", alpha=0.8, pad=1.0))
    box = cell.bounding_box()
    axes.set_xlim(box[0][0] - 2, box[1][0] + 2)
    axes.set_ylim(box[0][1] - 2, box[1][1] + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("hosta_int1")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    os.makedirs(os.path.dirname(PNG_PATH), exist_ok=True)
    figure.savefig(PNG_PATH)
    print(f"wrote {os.path.relpath(PNG_PATH, ROOT)}")


def layer_name(layer):
    names = {NWELL: "nwell", DIFF: "diff", TAP: "tap", POLY: "poly", MET1: "met1",
             MET2: "met2", MET3: "met3", CAPM: "capm", MET4: "met4"}
    return names[layer]


if __name__ == "__main__":
    build()
