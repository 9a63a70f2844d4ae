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
    ("XMT", "plvt", "TAIL", "VBP", "VDD", 200, 2, 20),
    ("XM1", "plvt", "FN", "GN", "TAIL", 100, 1, 20),
    ("XM2", "plvt", "FP", "GP", "TAIL", 100, 1, 20),
    ("XM3", "plvt", "SP", "VBP", "VDD", 100, 2, 10),
    ("XM4", "plvt", "SN", "VBP", "VDD", 100, 2, 10),
    ("XM5", "plvt", "V1P", "VCP", "SP", 80, 1, 8),
    ("XM6", "plvt", "V1N", "VCP", "SN", 80, 1, 8),
    ("XM7", "n", "V1P", "VCN", "FP", 40, 1, 4),
    ("XM8", "n", "V1N", "VCN", "FN", 40, 1, 4),
    ("XM9", "n", "FP", "VBN", "VSS", 120, 4, 16),
    ("XM10", "n", "FN", "VBN", "VSS", 120, 4, 16),
    ("XM11", "n", "FP", "CMC", "VSS", 30, 4, 4),
    ("XM12", "n", "FN", "CMC", "VSS", 30, 4, 4),
    ("XSA1N", "n", "CAP", "P1", "CMC", 1, 0.15, 1),
    ("XSA2N", "n", "CAN", "P1", "CMC", 1, 0.15, 1),
    ("XSB1N", "n", "CBP", "P1", "V1P", 1, 0.15, 1),
    ("XSB2N", "n", "CBN", "P1", "V1N", 1, 0.15, 1),
    ("XSC1N", "n", "CAP", "P2", "VBN", 1, 0.15, 1),
    ("XSC2N", "n", "CAN", "P2", "VBN", 1, 0.15, 1),
    ("XSD1N", "n", "CBP", "P2", "VCMO", 1, 0.15, 1),
    ("XSD2N", "n", "CBN", "P2", "VCMO", 1, 0.15, 1),
    ("XSA1P", "p", "CAP", "P1B", "CMC", 1, 0.15, 1),
    ("XSA2P", "p", "CAN", "P1B", "CMC", 1, 0.15, 1),
    ("XSB1P", "p", "CBP", "P1B", "V1P", 1, 0.15, 1),
    ("XSB2P", "p", "CBN", "P1B", "V1N", 1, 0.15, 1),
    ("XSC1P", "p", "CAP", "P2B", "VBN", 1, 0.15, 1),
    ("XSC2P", "p", "CAN", "P2B", "VBN", 1, 0.15, 1),
    ("XSD1P", "p", "CBP", "P2B", "VCMO", 1, 0.15, 1),
    ("XSD2P", "p", "CBN", "P2B", "VCMO", 1, 0.15, 1),
    ("XSXPN", "nlvt", "BP", "P1D", "INP", 8, 0.15, 2),
    ("XSXNN", "nlvt", "BN", "P1D", "INN", 8, 0.15, 2),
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
    ("XSXPP", "plvt", "BP", "P1DB", "INP", 16, 0.35, 4),
    ("XSXNP", "plvt", "BN", "P1DB", "INN", 16, 0.35, 4),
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
    "sinks": (["XM9", "XM10", "XM11", "XM12"], "ABBACDABBAABBADCABBA"),
}

# Device rows, bottom to top: a name is a device or a matched group
ROWS = [
    ("nsw", ["XSXPN", "XSXNN", "XSDPPN", "XSDPNN", "XSDNPN", "XSDNNN", "XSTP1N", "XSTN1N",
             "XSTP2N", "XSTN2N", "XSRFPN", "XSRFNN", "XSRCPN", "XSRCNN", "XSRMPN", "XSRMNN"]),
    ("psw", ["XSXPP", "XSXNP", "XSDPPP", "XSDPNP", "XSDNPP", "XSDNNP", "XSTP1P", "XSTN1P",
             "XSTP2P", "XSTN2P", "XSRFPP", "XSRFNP", "XSRCPP", "XSRCNP", "XSRMPP", "XSRMNP"]),
    ("ncmfb", ["XSA1N", "XSA2N", "XSB1N", "XSB2N", "XSC1N", "XSC2N", "XSD1N", "XSD2N"]),
    ("pcmfb", ["XSA1P", "XSA2P", "XSB1P", "XSB2P", "XSC1P", "XSC2P", "XSD1P", "XSD2P"]),
    ("sinks", ["sinks"]),
    ("cascodes", ["XM7", "XM8"]),
    ("pair", ["pair"]),
    ("sources", ["XM5", "XM3", "XMT", "XM4", "XM6"]),
]

# DAC resistors (res_high_po): name, first terminal, second terminal, W, L
RESISTORS = [
    ("XRDP", "BPR", "BP", 2, 61.3),
    ("XRDN", "BNR", "BN", 2, 61.3),
]

# Capacitors outside the matched array: name, top plate, bottom plate, W, L
CAPS = [
    ("XCCP", "CMC", "V1P", 11.03, 11.03),
    ("XCCN", "CMC", "V1N", 11.03, 11.03),
    ("XCSP", "CAP", "CBP", 6.92, 6.92),
    ("XCSN", "CAN", "CBN", 6.92, 6.92),
    ("XRINP", "RMP", "RFP", 4.47, 4.47),
    ("XRMP", "RMP", "VCMI", 16.61, 16.61),
    ("XROUTP", "TP", "RMP", 4.47, 4.47),
    ("XRINN", "RMN", "RFN", 4.47, 4.47),
    ("XRMN", "RMN", "VCMI", 16.61, 16.61),
    ("XROUTN", "TN", "RMN", 4.47, 4.47),
]

# Matched array of 11.03 um units: kind -> (top plate, bottom plate)
UNIT = 11.03
UNIT_NETS = {"A": ("GP", "V1P"), "B": ("GN", "V1N"), "S": ("TP", "BP"), "T": ("TN", "BN")}
# Ci1P (A), Ci1N (B), Cs1P (S), Cs1N (T); rows top to bottom. Each column holds one Ci1
# kind and one Cs1 kind, and both patterns are common centroid about the array's centre.
ARRAY = [
    "ABABBABA",
    "ABABBABA",
    "SBTBSATA",
    "ATASBTBS",
    "ABABBABA",
    "ABABBABA",
]

PORTS = ("VDD VSS INP INN VREFP VREFN VCMI VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB "
         "DP DPB DN DNB V1P V1N V2P V2N VBP VCP VCN VBN").split()

# GDS layers
NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, NPC, RPM, LVTN, CAPM, RESMARK = (93, 44), (94, 20), (95, 20), (86, 20), (125, 44), (89, 44), (66, 13)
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


# Exits: horizontal wires that the bus field picks up (net, layer, y, x where they start)
exits = []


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
            assert entry[7] == 2 * units, f"{entry[0]}: {entry[7]} fingers, pattern has {2 * units}"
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
    first = start + (stop - start - span) / 2
    return [snap(first + i * pitch) for i in range(count)]


def mos_row(x0, y_base, items, kind):
    """One row of diffusion groups of a kind; returns the row's top y."""
    plans = [finger_plan(item) for item in items]
    gate_nets = []
    for strips, gates, length, wf in plans:
        for g in gates:
            if g not in gate_nets:
                gate_nets.append(g)
    supply = "VDD" if kind.startswith("p") else "VSS"
    track_nets = [supply]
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
    for (strips, gates, length, wf), item in zip(plans, items):
        fingers = len(gates)
        pitch = SD + length
        gx1 = x + len(strips) * SD + fingers * length
        rect(DIFF, x, y, gx1, y + wf)
        # source and drain strips
        for i, net in enumerate(strips):
            cx = x + i * pitch + SD / 2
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
        exit_to_bus(net, MET1, gy, x1)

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

    # source and drain tracks
    for net, ty in track_y.items():
        rect(MET2, x0 - 1.0, ty - 0.2, x1, ty + 0.2)
        exit_to_bus(net, MET2, ty, x1)
    return max(track_y.values()) + 1.5, x1


# DAC resistors

def resistor_row(x0, y_base, resistors):
    """Straight res_high_po bodies side by side, heads up to met2 tracks above."""
    y = y_base + 0.5
    w_max = max(r[3] for r in resistors)
    tap_y0 = y + w_max + 0.8
    tap_y1 = tap_y0 + 0.41
    tap_c = (tap_y0 + tap_y1) / 2
    nets = ["VSS"]
    for r in resistors:
        nets += [r[1], r[2]]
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
        exit_to_bus(net, MET2, ty, x1)
    return max(track_y.values()) + 1.5, x1


# MIM capacitors

def mim(x, y, w, l):
    """capm box from (x, y); via3 field and met4 top plate inside it."""
    rect(CAPM, x, y, x + w, y + l)
    for cx in contacts_along(x, x + w, 0.2, 0.8, 0.4):
        for cy in contacts_along(y, y + l, 0.2, 0.8, 0.4):
            square(VIA3, cx, cy, 0.2)
    rect(MET4, x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)


def cap_row(x0, y_base, caps):
    """Capacitors side by side; each plate rises on met3 to a met2 track above."""
    y = y_base + 0.5
    l_max = max(c[4] for c in caps)
    nets = []
    for c in caps:
        for n in (c[1], c[2]):
            if n not in nets:
                nets.append(n)
    track_y = {n: y + l_max + 2.5 + TRACK_PITCH * t for t, n in enumerate(nets)}
    x = x0
    for name, top, bottom, w, l in caps:
        # bottom plate and its riser
        rect(MET3, x, y, x + w + 0.4, y + l + 0.4)
        mim(x + 0.2, y + 0.2, w, l)
        rect(MET3, x, y + l + 0.4, x + 0.6, track_y[bottom] + 0.3)
        square(VIA2, x + 0.3, track_y[bottom], 0.2)
        # top plate out to its own riser, clear of the capm edge
        riser = x + 0.2 + w + 1.5
        rect(MET4, x + w, y + l / 2 - 0.6, riser + 0.6, y + l / 2 + 0.6)
        square(VIA3, riser + 0.3, y + l / 2 - 0.2, 0.2)
        square(VIA3, riser + 0.3, y + l / 2 + 0.2, 0.2)
        rect(MET3, riser, y + l / 2 - 0.6, riser + 0.6, track_y[top] + 0.3)
        square(VIA2, riser + 0.3, track_y[top], 0.2)
        x = riser + 0.6 + 1.6
    x1 = x - 1.6
    for net, ty in track_y.items():
        rect(MET2, x0 - 0.5, ty - 0.2, x1, ty + 0.2)
        exit_to_bus(net, MET2, ty, x1)
    return max(track_y.values()) + 1.5, x1


def cap_array(x0, y_base):
    """Matched Cs1/Ci1 array with a ring of dummies; wires drop to a met3 channel below."""
    gap = 3.5
    pitch = UNIT + gap
    rows, cols = len(ARRAY), len(ARRAY[0])
    top_of = {}
    bottom_of = {}
    for c in range(cols):
        kinds = {ARRAY[r][c] for r in range(rows)}
        ci = [k for k in kinds if k in "AB"]
        cs = [k for k in kinds if k in "ST"]
        assert len(ci) == 1 and len(cs) == 1, f"column {c}: {kinds}"
        top_of[c] = (UNIT_NETS[ci[0]][0], UNIT_NETS[cs[0]][0])
        bottom_of[c] = (UNIT_NETS[ci[0]][1], UNIT_NETS[cs[0]][1])
    channel_nets = ["GP", "GN", "TP", "TN", "V1P", "V1N", "BP", "BN"]
    channel_y = {n: y_base + 0.5 + 1.3 * t for t, n in enumerate(reversed(channel_nets))}
    # dummy ring: one met3 plate tied to VSS
    ring_y0 = max(channel_y.values()) + 2.2
    dummy_y = ring_y0 + 2.0
    ax = lambda c: x0 + (c + 1) * pitch
    ay = lambda r: dummy_y + (rows - r) * pitch
    width = (cols + 2) * pitch - gap
    height = (rows + 2) * pitch - gap
    rect(MET3, x0 - 2.0, ring_y0, x0 + width + 2.0, dummy_y + UNIT + 0.2)
    rect(MET3, x0 - 2.0, dummy_y + height - UNIT - 0.2, x0 + width + 2.0, dummy_y + height + 2.0)
    rect(MET3, x0 - 2.0, ring_y0, x0 + UNIT + 0.2, dummy_y + height + 2.0)
    rect(MET3, x0 + width - UNIT - 0.2, ring_y0, x0 + width + 2.0, dummy_y + height + 2.0)
    exit_to_bus("VSS", MET3, ring_y0 + 0.5, x0 + width + 2.0)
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
        line_x[("top", c, 0)] = ux - 0.5 - 0.4            # Ci1 top plate line, left gap
        line_x[("top", c, 1)] = ux + UNIT + 0.5 + 0.4     # Cs1 top plate line, right gap
        line_x[("bottom", c, 0)] = ux + 2.5               # Ci1 bottom plate, met2 below
        line_x[("bottom", c, 1)] = ux + 8.5               # Cs1 bottom plate, met2 below
    for r in range(rows):
        for c in range(cols):
            kind = ARRAY[r][c]
            side = 0 if kind in "AB" else 1
            ux, uy = ax(c), ay(r)
            rect(MET3, ux - 0.2, uy - 1.2, ux + UNIT + 0.2, uy + UNIT + 0.2)
            mim(ux, uy, UNIT, UNIT)
            tx = line_x[("top", c, side)]
            rect(MET4, min(tx, ux + 1) - 0.4, uy + UNIT / 2 - 1.0, max(tx, ux + UNIT - 1) + 0.4,
                 uy + UNIT / 2 + 1.0)
            bx = line_x[("bottom", c, side)]
            square(VIA2, bx - 0.2, uy - 0.7, 0.2)
            square(VIA2, bx + 0.2, uy - 0.7, 0.2)
    top_row = ay(0) + UNIT / 2 + 1.0
    for c in range(cols):
        for side in (0, 1):
            net = top_of[c][side]
            tx = line_x[("top", c, side)]
            ty = channel_y[net]
            rect(MET4, tx - 0.4, ty - 0.4, tx + 0.4, top_row)
            square(VIA3, tx, ty - 0.2, 0.2)
            square(VIA3, tx, ty + 0.2, 0.2)
            net = bottom_of[c][side]
            bx = line_x[("bottom", c, side)]
            by = channel_y[net]
            rect(MET2, bx - 0.5, by - 0.4, bx + 0.5, ay(0) - 0.4)
            square(VIA2, bx - 0.2, by, 0.2)
            square(VIA2, bx + 0.2, by, 0.2)
    x1 = x0 + width + 2.0
    for net, cy in channel_y.items():
        rect(MET3, x0, cy - 0.4, x1, cy + 0.4)
        exit_to_bus(net, MET3, cy, x1)
    return dummy_y + height + 2.0, x1


# Bus field: one met4 line a net, every exit joined to it through a via stack

def bus_field(x_start, y_low, y_high):
    nets = []
    for net, layer, y, x in exits:
        if net not in nets:
            nets.append(net)
    ordered = [n for n in PORTS] + sorted(n for n in nets if n not in PORTS)
    counts = {}
    for net, layer, y, x in exits:
        counts[net] = counts.get(net, 0) + 1
    bus_x = {}
    k = 0
    for net in ordered:
        if net in PORTS or counts.get(net, 0) > 1:
            bus_x[net] = x_start + 1.4 * k
            k += 1
    for net, layer, y, x in exits:
        if net not in bus_x:
            continue
        bx = bus_x[net]
        if layer == MET1:
            rect(MET1, x, y - 0.17, bx - 0.5, y + 0.17)
            square(VIA1, bx - 0.7, y, 0.15)
            rect(MET2, bx - 0.86, y - 0.2, bx - 0.1, y + 0.2)
            square(VIA2, bx - 0.25, y, 0.2)
        elif layer == MET2:
            rect(MET2, x, y - 0.2, bx - 0.1, y + 0.2)
            square(VIA2, bx - 0.25, y, 0.2)
        else:
            rect(MET3, x, y - 0.4, bx + 0.45, y + 0.4)
        rect(MET3, bx - 0.45, y - 0.25, bx + 0.45, y + 0.25)
        square(VIA3, bx + 0.2, y, 0.2)
    for net, bx in bus_x.items():
        ys = [y for n, layer, y, x in exits if n == net]
        y0 = min(ys + [y_high - 4.0]) - 0.5
        y1 = y_high
        rect(MET4, bx - 0.4, y0, bx + 0.4, y1)
        if net in PORTS:
            label = LABEL[MET4]
            cell.add(gdstk.Label(net, (snap(bx), snap(y1 - 1.0)), layer=label[0], texttype=label[1]))
    return x_start + 1.4 * k


def build():
    y = 0.0
    x_right = 0.0
    for name, items in ROWS:
        kind = device(items[0])[1] if items[0] not in MATCHED else device(MATCHED[items[0]][0][0])[1]
        y, x1 = mos_row(0.0, y, items, kind)
        x_right = max(x_right, x1)
        print(f"row {name}: top at {y:.2f} um, right end {x1:.2f} um")
    y, x1 = resistor_row(0.0, y, RESISTORS)
    x_right = max(x_right, x1)
    print(f"resistors: top at {y:.2f} um")
    y, x1 = cap_row(0.0, y, CAPS)
    x_right = max(x_right, x1)
    print(f"capacitors: top at {y:.2f} um")
    y, x1 = cap_array(0.0, y)
    x_right = max(x_right, x1)
    print(f"array: top at {y:.2f} um")
    x_end = bus_field(x_right + 3.0, 0.0, y)
    print(f"bus field ends at {x_end:.2f} um; cell {x_end + 1.5:.1f} x {y + 2.0:.1f} um")

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(cell)
    os.makedirs(os.path.dirname(GDS_PATH), exist_ok=True)
    library.write_gds(GDS_PATH)
    print(f"wrote {GDS_PATH}")


if __name__ == "__main__":
    build()
