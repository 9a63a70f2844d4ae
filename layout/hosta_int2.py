#!/usr/bin/env python3
"""Hosta second integrator layout"""

import os

import draw
from draw import SHIELD

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_PATH = os.path.join(ROOT, "build", "gds", "hosta_int2.gds")
PNG_PATH = os.path.join(ROOT, "build", "plots", "hosta_int2_layout.png")

# Device sizes from cells/hosta_int2.sp and cells/hosta_ota2.sp
# name, kind, drain, gate, source, W, L, fingers (OTA nets in hosta_int2's names)
DEVICES = [
    ("XMT", "plvt", "TAIL", "VBP", "VDD", 75, 2, 6),
    ("XM1", "plvt", "FN", "GN", "TAIL", 37.5, 1, 4),
    ("XM2", "plvt", "FP", "GP", "TAIL", 37.5, 1, 4),
    ("XM3", "plvt", "SP", "VBP", "VDD", 37.5, 2, 4),
    ("XM4", "plvt", "SN", "VBP", "VDD", 37.5, 2, 4),
    ("XM5", "plvt", "V2P", "VCP", "SP", 30, 1, 4),
    ("XM6", "plvt", "V2N", "VCP", "SN", 30, 1, 4),
    ("XM7", "n", "V2P", "VCN", "FP", 15, 1, 2),
    ("XM8", "n", "V2N", "VCN", "FN", 15, 1, 2),
    ("XM9", "n", "FP", "VBN", "VSS", 28.125, 4, 4),
    ("XM10", "n", "FN", "VBN", "VSS", 28.125, 4, 4),
    ("XM11", "n", "FP", "CMC", "VSS", 28.125, 4, 4),
    ("XM12", "n", "FN", "CMC", "VSS", 28.125, 4, 4),
    ("XRS", "plvt", "RS", "VBP", "VDD", 20, 2, 2),
    ("XRC", "plvt", "CMR", "VCP", "RS", 16, 1, 2),
    ("XRN", "n", "CMR", "VCN", "RF", 8, 1, 1),
    ("XRF", "n", "RF", "VBN", "VSS", 7.5, 4, 1),
    ("XRM", "n", "RF", "CMR", "VSS", 7.5, 4, 1),
    ("XSA1N", "nlvt", "CAP", "P1", "CMC", 2, 0.15, 1),
    ("XSA2N", "nlvt", "CAN", "P1", "CMC", 2, 0.15, 1),
    ("XSB1N", "nlvt", "CBP", "P1", "V2P", 2, 0.15, 1),
    ("XSB2N", "nlvt", "CBN", "P1", "V2N", 2, 0.15, 1),
    ("XSC1N", "nlvt", "CAP", "P2", "CMR", 2, 0.15, 1),
    ("XSC2N", "nlvt", "CAN", "P2", "CMR", 2, 0.15, 1),
    ("XSD1N", "nlvt", "CBP", "P2", "VCMO", 2, 0.15, 1),
    ("XSD2N", "nlvt", "CBN", "P2", "VCMO", 2, 0.15, 1),
    ("XSA1P", "plvt", "CAP", "P1B", "CMC", 4, 0.35, 1),
    ("XSA2P", "plvt", "CAN", "P1B", "CMC", 4, 0.35, 1),
    ("XSB1P", "plvt", "CBP", "P1B", "V2P", 4, 0.35, 1),
    ("XSB2P", "plvt", "CBN", "P1B", "V2N", 4, 0.35, 1),
    ("XSC1P", "plvt", "CAP", "P2B", "CMR", 4, 0.35, 1),
    ("XSC2P", "plvt", "CAN", "P2B", "CMR", 4, 0.35, 1),
    ("XSD1P", "plvt", "CBP", "P2B", "VCMO", 4, 0.35, 1),
    ("XSD2P", "plvt", "CBN", "P2B", "VCMO", 4, 0.35, 1),
    ("XSXPN", "nlvt", "BP", "P1D", "V1P", 4, 0.15, 1),
    ("XSXNN", "nlvt", "BN", "P1D", "V1N", 4, 0.15, 1),
    ("XSRPN", "nlvt", "BP", "P2D", "VCMO", 4, 0.15, 1),
    ("XSRNN", "nlvt", "BN", "P2D", "VCMO", 4, 0.15, 1),
    ("XSXPP", "plvt", "BP", "P1DB", "V1P", 8, 0.35, 2),
    ("XSXNP", "plvt", "BN", "P1DB", "V1N", 8, 0.35, 2),
    ("XSRPP", "plvt", "BP", "P2DB", "VCMO", 8, 0.35, 2),
    ("XSRNP", "plvt", "BN", "P2DB", "VCMO", 8, 0.35, 2),
    ("XSTP1N", "nlvt", "TP", "P1", "VCMI", 4, 0.15, 1),
    ("XSTN1N", "nlvt", "TN", "P1", "VCMI", 4, 0.15, 1),
    ("XSTP2N", "nlvt", "TP", "P2", "GP", 4, 0.15, 1),
    ("XSTN2N", "nlvt", "TN", "P2", "GN", 4, 0.15, 1),
    ("XSTP1P", "plvt", "TP", "P1B", "VCMI", 8, 0.35, 2),
    ("XSTN1P", "plvt", "TN", "P1B", "VCMI", 8, 0.35, 2),
    ("XSTP2P", "plvt", "TP", "P2B", "GP", 8, 0.35, 2),
    ("XSTN2P", "plvt", "TN", "P2B", "GN", 8, 0.35, 2),
]

# Interdigitated groups: each letter is a two-finger unit (S g D g S) of one device, and
# the pattern reads the same backwards, so every device's centroid is the group's centre.
# The sinks' 7.03125 um fingers are off the grid, so each is drawn 7.03 um wide (W = 28.12).
MATCHED = {
    "pair": (["XM1", "XM2"], "ABBA"),
    "sinks": (["XM9", "XM10", "XM11", "XM12"], "ABCDDCBA"),
}

# Nets that leave on the right, to the shielded spine; every other net leaves on the left
SENSITIVE = ["TP", "TN", "GP", "GN"]
SPINE = ["VSS", "TP", "VSS", "TN", "VSS", "GP", "VSS", "GN", "VSS"]

# Device rows, bottom to top: name, devices or matched groups, right-aligned to the spine.
# A switch row holds the bottom-plate and CMFB switches of one type.
SWITCH_ROWS = [
    ("nsw", ["XSXPN", "XSRPN", "XSRNN", "XSXNN", "XSA1N", "XSA2N", "XSB1N", "XSB2N", "XSC1N",
             "XSC2N", "XSD1N", "XSD2N"], False),
    ("psw", ["XSXPP", "XSRPP", "XSRNP", "XSXNP", "XSA1P", "XSA2P", "XSB1P", "XSB2P", "XSC1P",
             "XSC2P", "XSD1P", "XSD2P"], False),
]
OTA_ROWS = [
    ("sinks", ["sinks", "XRF", "XRM"], False),
    ("cascodes", ["XM7", "XM8", "XRN"], False),
    ("sources", ["XM5", "XM3", "XM4", "XM6", "XMT", "XRS", "XRC"], False),
    ("ntop", ["XSTP1N", "XSTN1N", "XSTP2N", "XSTN2N"], True),
    ("pair", ["XSTP1P", "XSTN1P", "XSTP2P", "XSTN2P", "pair"], True),
]

# Outermost bus lines, in this order: each differential pair between two VSS shield lines, so
# that both sides of a pair see the same neighbours over their whole length
BUS_LAST = [SHIELD, "V1P", "V1N", SHIELD, "V2P", "V2N", SHIELD, "BP", "BN", SHIELD, "CMC",
            "CMR"]

# CMFB capacitors, outside the matched array: name, top plate, bottom plate, W, L
CAPS = [
    ("XCCP", "CMC", "V2P", 11.03, 11.03),
    ("XCCN", "CMC", "V2N", 11.03, 11.03),
    ("XCSP", "CAP", "CBP", 6.92, 6.92),
    ("XCSN", "CAN", "CBN", 6.92, 6.92),
]

# Matched array of 11.03 um units: kind -> (top plate, bottom plate)
UNIT = 11.03
UNIT_NETS = {"A": ("GP", "V2P"), "B": ("GN", "V2N"), "S": ("TP", "BP"), "T": ("TN", "BN")}
# Ci2P (A), Ci2N (B), Cs2P (S), Cs2N (T); rows top to bottom. Ci2 sits in common centroid;
# the single Cs2 units of the two sides mirror each other about the centre.
ARRAY = [
    "ASB",
    "BTA",
]

# Channel lines under the array, nearest first, the top-plate nets shielded by VSS and each
# pair between two VSS lines
CHANNEL = ["GP", "VSS", "GN", "VSS", "TP", "VSS", "TN", "VSS", "V2P", "V2N", "VSS", "BP", "BN",
           "VSS"]

PORTS = ("VDD VSS V1P V1N VCMI VCMO P1 P1B P1D P1DB P2 P2B P2D P2DB "
         "V2P V2N VBP VCP VCN VBN").split()


def build():
    d = draw.Drawing("hosta_int2", DEVICES, MATCHED, SENSITIVE)
    ota_items = [items for name, items, right in OTA_ROWS]
    x_right = max([draw.row_width(d, items) for items in ota_items]
                  + [draw.array_width(ARRAY, UNIT)])
    y = 0.0

    def place_row(name, items, right):
        nonlocal y
        x0 = x_right - draw.row_width(d, items) if right else 0.0
        y, x1 = draw.mos_row(d, x0, y, items, draw.row_kind(d, items))
        y = draw.snap(y)
        print(f"row {name}: {x0:.2f} .. {x1:.2f} um, top at {y:.2f} um")

    # Place the groups bottom to top, each named on the plot
    notes = []
    for row in SWITCH_ROWS:
        place_row(*row)
    notes.append(("bottom-plate and CMFB switches", 35.0, y / 2))
    y_start = y
    y = draw.cap_row(d, 0.0, y, CAPS)
    notes.append(("CMFB capacitors", 50.0, (y_start + y) / 2))
    print(f"CMFB capacitors: top at {y:.2f} um")
    y_start = y
    for row in OTA_ROWS:
        place_row(*row)
    notes.append(("OTA2", 62.0, y_start + 30.0))
    notes.append(("top-plate switches and input pair", x_right - 50.0, y - 5.0))
    y_start = y
    width = draw.array_width(ARRAY, UNIT)
    y, x1 = draw.cap_array(d, x_right - width, y, ARRAY, UNIT_NETS, CHANNEL, UNIT)
    notes.append(("Cs2 and Ci2 array", x_right - width / 2 - 20.0, (y_start + y) / 2))
    print(f"array: top at {y:.2f} um")

    # Join every exit to the bus field and the spine
    x_left = draw.bus_field(d, -4.0, y - 4.0, PORTS, last=BUS_LAST)
    x_end = draw.spine(d, x_right + 3.0, SPINE)
    notes.append(("bus", x_left + 1.0, y / 2))
    notes.append(("spine", x_right + 4.0, y / 2))
    print(f"cell {x_end - x_left:.1f} x {y:.1f} um")

    draw.write_gds(d, GDS_PATH)
    print(f"wrote {os.path.relpath(GDS_PATH, ROOT)}")
    draw.plot(d, PNG_PATH, notes)
    print(f"wrote {os.path.relpath(PNG_PATH, ROOT)}")


if __name__ == "__main__":
    build()
