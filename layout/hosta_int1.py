#!/usr/bin/env python3
"""Hosta first integrator layout"""

import os

import draw
from draw import SHIELD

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


def build():
    d = draw.Drawing("hosta_int1", DEVICES, MATCHED, SENSITIVE)
    ota_items = [items for name, items, right in OTA_ROWS]
    x_right = max([draw.row_width(d, items) for items in ota_items]
                  + [draw.array_width(ARRAY, UNIT)])
    y = 0.0

    def place_row(name, items, right):
        nonlocal y
        x0 = x_right - draw.row_width(d, items) if right else 0.0
        y, x1 = draw.mos_row(d, x0, y, items, draw.row_kind(d, items), TRACK_ORDER.get(name, ()))
        print(f"row {name}: {x0:.2f} .. {x1:.2f} um, top at {y:.2f} um")

    # Place the groups bottom to top, each named on the plot
    notes = []
    y_start = y
    for row in INPUT_ROWS:
        place_row(*row)
    notes.append(("input and DAC switches", 25.0, (y_start + y) / 2))
    y_start = y
    y, x1 = draw.resistor_row(d, 0.0, y, RESISTORS)
    notes.append(("DAC resistors", x1 + 3.0, (y_start + y) / 2))
    print(f"resistors: top at {y:.2f} um")
    y_start = y
    for row in CMFB_ROWS:
        place_row(*row)
    y = draw.cap_row(d, 0.0, y, CAPS)
    notes.append(("CMFB switches and capacitors", 45.0, (y_start + y) / 2))
    print(f"CMFB capacitors: top at {y:.2f} um")
    y_start = y
    for row in RESONATOR_ROWS:
        place_row(*row)
    for caps in RESONATOR_CAPS:
        y = draw.cap_row(d, 0.0, y, caps, order=[caps[0][2], "VCMI", caps[0][1]])
    notes.append(("resonator", 45.0, (y_start + y) / 2))
    print(f"resonator capacitors: top at {y:.2f} um")
    y_start = y
    for row in OTA_ROWS:
        place_row(*row)
    notes.append(("OTA1", 25.0, y_start + 24.0))
    notes.append(("top-plate switches", x_right - 55.0, y - 6.0))
    y_start = y
    width = draw.array_width(ARRAY, UNIT)
    y, x1 = draw.cap_array(d, x_right - width, y, ARRAY, UNIT_NETS, CHANNEL, UNIT)
    notes.append(("Cs1 and Ci1 array", x_right - width / 2 - 25.0, (y_start + y) / 2))
    print(f"array: top at {y:.2f} um")

    # Join every exit to the bus field and the spine
    x_left = draw.bus_field(d, -4.0, y - 4.0, PORTS, BUS_FIRST, BUS_LAST)
    x_end = draw.spine(d, x_right + 3.0, SPINE)
    notes.append(("bus", x_left + 2.0, 200.0))
    notes.append(("spine", x_right + 4.0, 200.0))
    print(f"cell {x_end - x_left:.1f} x {y:.1f} um")

    draw.write_gds(d, GDS_PATH)
    print(f"wrote {os.path.relpath(GDS_PATH, ROOT)}")
    draw.plot(d, PNG_PATH, notes, size=(6, 6 * 300 / 245))
    print(f"wrote {os.path.relpath(PNG_PATH, ROOT)}")


if __name__ == "__main__":
    build()
