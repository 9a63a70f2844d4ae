#!/usr/bin/env python3
"""Hosta bias layout"""

import os

import draw
from draw import (LI, LICON, MCON, MET1, MET2, MET3, MET4, NPC, POLY, PSDM, RESMARK, RPM, TAP,
                  VIA1, VIA3)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_PATH = os.path.join(ROOT, "build", "gds", "hosta_bias.gds")
PNG_PATH = os.path.join(ROOT, "build", "plots", "hosta_bias_layout.png")

# Device sizes from cells/hosta_bias.sp
# name, kind, drain, gate, source, W, L, islands
DEVICES = [
    ("XMN0", "n", "IBIAS", "IBIAS", "VSS", 15, 4, 2),
    ("XMN1", "n", "VCP", "IBIAS", "VSS", 15, 4, 2),
    ("XMN2", "n", "VBP", "IBIAS", "VSS", 15, 4, 2),
    ("XMN3", "n", "VCN", "VCN", "VSS", 1, 2, 1),
    ("XMP1", "plvt", "VCP", "VCP", "VDD", 1.2, 1, 1),
    ("XMP2", "plvt", "NP2", "VBP", "VDD", 20, 2, 2),
    ("XMP3", "plvt", "VBP", "VCP", "NP2", 16, 1, 2),
    ("XMP4", "plvt", "NP4", "VBP", "VDD", 20, 2, 2),
    ("XMP5", "plvt", "VCN", "VCP", "NP4", 16, 1, 2),
]

# Each device is drawn as islands of one finger, NAME.1, NAME.2, at least 7 um wide: the
# kit bins its models by finger width, and the OTAs' fingers (7 to 12.5 um) sit in the bin
# from 7 um, so narrower fingers would set other bias levels (3.75 um fingers gave VBN
# 7 mV high and the OTA sink replica 9.5% more current). Single fingers can then be placed
# in common centroid: the diode and its two mirrors, the two replica sources, and their
# cascodes.
ROWS = [
    ("nmos", ["XMN0.1", "XMN1.1", "XMN2.1", "XMN2.2", "XMN1.2", "XMN0.2", "XMN3.1"]),
    ("pmos", ["XMP3.1", "XMP2.1", "XMP4.1", "XMP5.1", "XMP5.2", "XMP4.2", "XMP2.2", "XMP3.2",
              "XMP1.1"]),
]


def islands():
    """The device table as single-finger islands."""
    rows = []
    for name, kind, drain, gate, source, width, length, count in DEVICES:
        for k in range(count):
            rows.append((f"{name}.{k + 1}", kind, drain, gate, source, width / count, length, 1))
    return rows


# Divider units (res_high_po, W 1.41 um): the string's 120, 50 and 30 kohm as 12, 5 and 3
# equal units in series, so its taps divide by exactly 12 : 5 : 3 whatever the sheet and end
# resistance. Each string resistor's summed L is within 0.4% of its schematic L. XRBN, which
# carries no current, is two shorter units beside the string.
RES_W = 1.41
UNIT_L = 43.17
RBN_L = 42.825
STRING = [("XRS1", "VREFP", "VCMO", 12), ("XRS2", "VCMO", "VCMI", 5),
          ("XRS3", "VCMI", "VREFN", 3)]
HEAD = 2.08
RES_GAP = 1.2

# Decoupling units (cap_mim_m3_1, 25 um): VCMO on the upper two rows, VCMI on the lower two
CAP_UNIT = 25.0
CAP_GAP = 2.0
CAP_ROWS = ["VCMO", "VCMO", "VCMI", "VCMI"]
CAP_COLUMNS = 4

# Bus lines nearest the rows, in this order; the rest follow in port order
BUS_FIRST = ["VSS", "VDD", "NP2", "NP4"]

PORTS = "VDD VSS IBIAS VREFP VREFN VCMO VCMI VBP VCP VCN VBN".split()


def resistor_unit(d, x, y, length):
    """One vertical res_high_po body of RES_W from y; returns its head pads' y spans.

    draw.resistor_row lays bodies end to end; an array of units side by side needs them
    upright, with the same heads turned a quarter turn.
    """
    top = y + 2 * HEAD + length
    d.rect(POLY, x, y, x + RES_W, top)
    d.rect(RESMARK, x, y + HEAD, x + RES_W, y + HEAD + length)
    slots = draw.contacts_along(x, x + RES_W, 0.19, 0.71, 0.265)
    pads = []
    for inner, outer in ((y + HEAD, y), (y + HEAD + length, top)):
        s = 1 if outer > inner else -1
        for sx in slots:
            d.rect(LICON, sx - 0.095, inner, sx + 0.095, inner + s * 2.0)
        hy0, hy1 = sorted((outer, inner - s * 0.08))
        d.rect(LI, x, hy0, x + RES_W, hy1)
        my = draw.contacts_along(hy0, hy1, 0.17, 0.36, 0.1)
        mx = draw.contacts_along(x, x + RES_W, 0.17, 0.36, 0.1)
        for cx in mx:
            for cy in my:
                d.square(MCON, cx, cy, 0.17)
        d.rect(MET1, mx[0] - 0.145, my[0] - 0.145, mx[-1] + 0.145, my[-1] + 0.145)
        pads.append((my[0] - 0.145, my[-1] + 0.145))
    return pads


def divider_units():
    """Units left to right: (net at the bottom, net at the top, L), dummies on VSS."""
    units = [("VSS", "VSS", UNIT_L)]
    node = "VREFP"
    count = 0
    for name, first, second, n in STRING:
        assert first == node
        for k in range(n):
            last = k == n - 1
            far = second if last else f"{name}_{k}"
            # Turn the chain at the top after an even unit, at the bottom after an odd one
            units.append((node, far, UNIT_L) if count % 2 == 0 else (far, node, UNIT_L))
            node = far
            count += 1
    units.append(("VSS", "VSS", UNIT_L))
    units += [("IBIAS", "RBN", RBN_L), ("VBN", "RBN", RBN_L)]
    units.append(("VSS", "VSS", UNIT_L))
    return units


def divider(d, x0, y_base):
    """The string and XRBN as one array of upright units, with dummies at both ends.

    Neighbours on one net are strapped on met1 across their heads; a net that leaves the
    array rises to a met2 track below (or above) it, which runs left to the bus field.
    Returns the top y and the right edge.
    """
    units = divider_units()
    pitch = RES_W + RES_GAP
    nets_bottom = [n for n in PORTS if any(unit[0] == n for unit in units)]
    nets_top = [n for n in PORTS if any(unit[1] == n for unit in units)]
    track_bottom = {n: y_base + 0.5 + draw.TRACK_PITCH * t
                    for t, n in enumerate(reversed(nets_bottom))}
    tap_y0 = max(track_bottom.values()) + 1.0
    tap_y1 = tap_y0 + 0.41
    y = tap_y1 + 1.0
    y_top = y + 2 * HEAD + UNIT_L
    track_top = {n: y_top + 1.5 + draw.TRACK_PITCH * t for t, n in enumerate(nets_top)}

    # Draw the bodies
    pads = []
    for k, (bottom, top, length) in enumerate(units):
        pads.append(resistor_unit(d, x0 + k * pitch, y, length))
    x1 = x0 + len(units) * pitch - RES_GAP
    d.rect(RPM, x0 - 0.2, y - 0.2, x1 + 0.2, y_top + 0.2)
    d.rect(PSDM, x0 - 0.2, y - 0.2, x1 + 0.2, y_top + 0.2)
    d.rect(NPC, x0 - 0.095, y - 0.095, x1 + 0.095, y_top + 0.095)

    # Strap neighbours on one net, and raise every net that leaves
    reach = {}
    for end, tracks in ((0, track_bottom), (1, track_top)):
        for k, unit in enumerate(units):
            net = unit[end]
            ux = x0 + k * pitch
            low, high = pads[k][end]
            if k + 1 < len(units) and units[k + 1][end] == net and net != "VSS":
                d.rect(MET1, ux + 0.2, low, ux + pitch + RES_W - 0.2, high)
            if net in tracks:
                cx = ux + RES_W / 2
                ty = tracks[net]
                d.rect(MET1, cx - 0.3, min(ty - 0.2, low), cx + 0.3, max(ty + 0.2, high))
                d.square(VIA1, cx - 0.17, ty, 0.15)
                d.square(VIA1, cx + 0.17, ty, 0.15)
                reach[(end, net)] = cx + 0.3

    # Tap the substrate, the resistors' third terminal
    d.rect(TAP, x0 - 1.2, tap_y0, x1, tap_y1)
    d.rect(PSDM, x0 - 1.325, tap_y0 - 0.125, x1 + 0.125, tap_y1 + 0.125)
    tap_c = (tap_y0 + tap_y1) / 2
    for cx in draw.contacts_along(x0 - 1.2, x1, 0.17, 0.51, 0.12):
        d.square(LICON, cx, tap_c, 0.17)
    d.rect(LI, x0 - 1.2, tap_c - 0.085, x1, tap_c + 0.085)
    d.square(MCON, x0 - 0.7, tap_c, 0.17)
    d.rect(MET1, x0 - 0.83, track_bottom["VSS"] - 0.2, x0 - 0.57, tap_c + 0.145)
    d.square(VIA1, x0 - 0.7, track_bottom["VSS"], 0.15)

    # Run the tracks left to the bus field
    for end, tracks in ((0, track_bottom), (1, track_top)):
        for net, ty in tracks.items():
            d.rect(MET2, x0 - 1.0, ty - 0.2, reach[(end, net)], ty + 0.2)
            d.exit_to_bus(net, MET2, ty, x0 - 1.0)
    return max(track_top.values()) + 1.5, x1


def decoupling(d, x0, y_base):
    """MIM units on one VSS bottom plate; each level's top plates strapped on met4.

    The top plate of each level leaves on the left through via3 to a met3 stub, clear of
    the plate by more than capm.11 asks. Returns the top y and the right edge.
    """
    pitch = CAP_UNIT + CAP_GAP
    px0 = x0 + 3.0
    py0 = y_base + 0.5
    width = CAP_COLUMNS * pitch - CAP_GAP + 1.0
    height = len(CAP_ROWS) * pitch - CAP_GAP + 1.0
    d.rect(MET3, px0, py0, px0 + width, py0 + height)
    ux = lambda c: px0 + 0.5 + c * pitch
    uy = lambda r: py0 + 0.5 + (len(CAP_ROWS) - 1 - r) * pitch
    for r, net in enumerate(CAP_ROWS):
        for c in range(CAP_COLUMNS):
            draw.mim(d, ux(c), uy(r), CAP_UNIT, CAP_UNIT)
            mid_y = uy(r) + CAP_UNIT / 2
            if c + 1 < CAP_COLUMNS:
                d.rect(MET4, ux(c) + CAP_UNIT - 1.0, mid_y - 1.0, ux(c + 1) + 1.0, mid_y + 1.0)
            if r + 1 < len(CAP_ROWS) and CAP_ROWS[r + 1] == net:
                mid_x = ux(c) + CAP_UNIT / 2
                d.rect(MET4, mid_x - 1.0, uy(r + 1) + CAP_UNIT - 1.0, mid_x + 1.0, uy(r) + 1.0)

    # Take each level out on the left, and the plate below its units
    levels = [net for k, net in enumerate(CAP_ROWS) if CAP_ROWS.index(net) == k]
    for net in levels:
        r = CAP_ROWS.index(net)
        mid_y = uy(r) + CAP_UNIT / 2
        d.rect(MET4, x0 - 0.2, mid_y - 1.0, ux(0) + 1.0, mid_y + 1.0)
        d.rect(MET3, x0 - 0.5, mid_y - 0.6, x0 + 0.6, mid_y + 0.6)
        d.square(VIA3, x0, mid_y - 0.3, 0.2)
        d.square(VIA3, x0, mid_y + 0.3, 0.2)
        d.exit_to_bus(net, MET3, mid_y, x0 - 0.5)
    d.rect(MET3, x0 - 0.5, py0, px0, py0 + 1.0)
    d.exit_to_bus("VSS", MET3, py0 + 0.5, x0 - 0.5)
    return py0 + height + 1.5, px0 + width


def build():
    d = draw.Drawing("hosta_bias", islands())
    placed = sorted(item for name, items in ROWS for item in items)
    assert placed == sorted(entry[0] for entry in d.devices), "every island in one row"
    y = 0.0

    # Place the groups bottom to top, each named on the plot
    notes = []
    for name, items in ROWS:
        y_start = y
        y, x1 = draw.mos_row(d, 0.0, y, items, draw.row_kind(d, items))
        y = draw.snap(y)
        print(f"row {name}: 0.00 .. {x1:.2f} um, top at {y:.2f} um")
        label = {"nmos": "IBIAS mirror, VCN diode", "pmos": "VBP replica, VCN source"}[name]
        notes.append((label, x1 + 2.0, (y_start + y) / 2))
    y_start = y
    y, x1 = divider(d, 0.0, y)
    y = draw.snap(y)
    notes.append(("VCM divider, XRBN", x1 + 2.0, (y_start + y) / 2))
    print(f"divider: 0.00 .. {x1:.2f} um, top at {y:.2f} um")
    y_start = y
    y, x1 = decoupling(d, 0.0, y)
    y = draw.snap(y)
    notes.append(("VCMO and VCMI decoupling", 10.0, (y_start + y) / 2))
    print(f"decoupling: top at {y:.2f} um")

    # Join every exit to the bus field
    x_left = draw.bus_field(d, -4.0, y - 4.0, PORTS, BUS_FIRST)
    notes.append(("bus", x_left + 1.0, y + 2.0))
    box = d.cell.bounding_box()
    print(f"cell {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um")

    draw.write_gds(d, GDS_PATH)
    print(f"wrote {os.path.relpath(GDS_PATH, ROOT)}")
    draw.plot(d, PNG_PATH, notes)
    print(f"wrote {os.path.relpath(PNG_PATH, ROOT)}")


if __name__ == "__main__":
    build()
