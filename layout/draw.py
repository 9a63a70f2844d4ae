"""Hosta drawing primitives"""

import os
import sys

import gdstk

# GDS layers
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4 = (70, 20), (70, 44), (71, 20)
NSDM, PSDM, NPC, RPM = (93, 44), (94, 20), (95, 20), (86, 20)
LVTN, CAPM, RESMARK = (125, 44), (89, 44), (66, 13)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
LAYER_NAMES = {NWELL: "nwell", DIFF: "diff", TAP: "tap", POLY: "poly", MET1: "met1",
               MET2: "met2", MET3: "met3", CAPM: "capm", MET4: "met4"}

SD = 0.29          # source/drain strip between gates
GATE_Y0 = -0.42    # first gate contact row below the diffusion
GATE_PITCH = 0.54
TRACK_PITCH = 0.7

# Bus entry of a VSS line that runs the whole bus field beside differential pairs
SHIELD = "VSS shield"


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def contacts_along(start, stop, size, pitch, margin):
    """Centres of cuts of one size evenly spread over [start, stop]."""
    room = stop - start - 2 * margin
    count = max(1, int((room - size) / pitch + 1e-9) + 1)
    span = (count - 1) * pitch
    first = snap(start + (stop - start - span) / 2)
    return [snap(first + i * pitch) for i in range(count)]


class Drawing:
    """One cell being drawn, with its device table and the exits its rows leave.

    devices: (name, kind, drain, gate, source, W, L, fingers) rows
    matched: group name -> (device names, pattern of two-finger units A, B, C, D)
    sensitive: nets that leave on the right, to the spine, instead of the bus field
    Exits are (net, layer, y, x where they start); shields are met3 VSS lines
    (y, x where they start) that end on the spine's first line.
    """

    def __init__(self, name, devices=(), matched=None, sensitive=()):
        self.cell = gdstk.Cell(name)
        self.devices = list(devices)
        self.matched = dict(matched or {})
        self.sensitive = list(sensitive)
        self.exits = []
        self.shields = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, cx, cy, size):
        self.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def label(self, net, layer, x, y):
        text = LABEL[layer]
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=text[0], texttype=text[1]))

    def exit_to_bus(self, net, layer, y, x_start):
        self.exits.append((net, layer, y, x_start))

    def device(self, name):
        for entry in self.devices:
            if entry[0] == name:
                return entry
        sys.exit("no device " + name)


# MOS rows

def finger_plan(d, item):
    """Strip nets, gate nets, L and finger width of one diffusion group."""
    if item in d.matched:
        names, pattern = d.matched[item]
        entries = [d.device(n) for n in names]
        source = entries[0][4]
        length = entries[0][6]
        widths = set()
        for index, entry in enumerate(entries):
            letter = "ABCD"[index]
            units = pattern.count(letter)
            groups = sum(names == m[0] for m in d.matched.values())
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
    name, kind, drain, gate, source, width, length, fingers = d.device(item)
    strips = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    return strips, [gate] * fingers, length, width / fingers


def row_width(d, items):
    width = -1.0
    for strips, gates, length, wf in (finger_plan(d, item) for item in items):
        width += len(strips) * SD + len(gates) * length + 1.0
    return width


def row_kind(d, items):
    first = d.matched[items[0]][0][0] if items[0] in d.matched else items[0]
    return d.device(first)[1]


def mos_row(d, x0, y_base, items, kind, order=()):
    """One row of diffusion groups of a kind; returns the row's top y and right edge."""
    plans = [finger_plan(d, item) for item in items]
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
        d.rect(DIFF, x, y, gx1, y + wf)

        # Contact the source and drain strips
        for i, net in enumerate(strips):
            cx = x + i * pitch + SD / 2
            strip_x.setdefault(net, []).append(cx)
            cuts = contacts_along(y, y + wf, 0.17, 0.34, 0.06)
            for cy in cuts:
                d.square(LICON, cx, cy, 0.17)
            d.rect(LI, cx - 0.085, cuts[0] - 0.165, cx + 0.085, cuts[-1] + 0.165)
            mcons = contacts_along(cuts[0] - 0.085, cuts[-1] + 0.085, 0.17, 0.36, 0.0)
            for cy in mcons:
                d.square(MCON, cx, cy, 0.17)
            d.rect(MET1, cx - 0.13, mcons[0] - 0.145, cx + 0.13, track_y[net] + 0.2)
            d.square(VIA1, cx, track_y[net], 0.15)

        # Take each gate to its own contact row below the diffusion
        pad = max(length, 0.27)
        for i, net in enumerate(gates):
            gx = x + SD + i * pitch + length / 2
            gy = gate_y[net]
            d.rect(POLY, gx - length / 2, gy - 0.165, gx + length / 2, y + wf + 0.13)
            d.rect(POLY, gx - pad / 2, gy - 0.165, gx + pad / 2, gy + 0.165)
            d.square(LICON, gx, gy, 0.17)
            d.square(MCON, gx, gy, 0.17)
            if i + 1 < fingers and gates[i + 1] == net:
                d.rect(POLY, gx, gy - 0.165, gx + pitch, gy + 0.165)
                d.rect(LI, gx, gy - 0.085, gx + pitch, gy + 0.085)
            d.rect(LI, gx - 0.165, gy - 0.085, gx + 0.165, gy + 0.085)
        if kind.endswith("lvt"):
            d.rect(LVTN, x - 0.0, y - 0.18, gx1, y + wf + 0.18)
        x = gx1 + 1.0
    x1 = x - 1.0

    # Run the gate contact rows
    low = min(gate_y.values())
    d.rect(NPC, x0, low - 0.185, x1, y + GATE_Y0 + 0.185)
    for net, gy in gate_y.items():
        d.rect(MET1, x0, gy - 0.17, x1, gy + 0.17)
        d.exit_to_bus(net, MET1, gy, x1 if net in d.sensitive else x0)

    # Tap the body along the row
    d.rect(TAP, x0 - 1.2, tap_y0, x1, tap_y1)
    for cx in contacts_along(x0 - 1.2, x1, 0.17, 0.51, 0.12):
        d.square(LICON, cx, tap_c, 0.17)
    d.rect(LI, x0 - 1.2, tap_c - 0.085, x1, tap_c + 0.085)
    d.square(MCON, x0 - 0.7, tap_c, 0.17)
    d.rect(MET1, x0 - 0.83, tap_c - 0.145, x0 - 0.57, track_y[supply] + 0.2)
    d.square(VIA1, x0 - 0.7, track_y[supply], 0.15)

    # Add implants and wells
    body, tap_implant = (PSDM, NSDM) if kind.startswith("p") else (NSDM, PSDM)
    split = y + wf_max + 0.225
    d.rect(body, x0 - 0.125, y - 0.125, x1 + 0.125, split)
    d.rect(tap_implant, x0 - 1.325, split, x1 + 0.125, tap_y1 + 0.125)
    if kind.startswith("p"):
        d.rect(NWELL, x0 - 1.5, y - 0.4, x1 + 0.4, tap_y1 + 0.4)

    # Run source and drain tracks, each only as long as its way out
    for net, ty in track_y.items():
        if net == supply:
            d.rect(MET2, x0 - 1.0, ty - 0.2, x1, ty + 0.2)
            d.exit_to_bus(net, MET2, ty, x0 - 1.0)
        elif net in d.sensitive:
            d.rect(MET2, min(strip_x[net]) - 0.2, ty - 0.2, x1, ty + 0.2)
            d.exit_to_bus(net, MET2, ty, x1)
        else:
            d.rect(MET2, x0 - 1.0, ty - 0.2, max(strip_x[net]) + 0.2, ty + 0.2)
            d.exit_to_bus(net, MET2, ty, x0 - 1.0)
    return max(track_y.values()) + 1.5, x1


# Poly resistors

def resistor_row(d, x0, y_base, resistors, order=None):
    """Straight res_high_po bodies side by side, heads up to met2 tracks above.

    resistors: (name, first terminal, second terminal, W, L) rows. Without an order of
    tracks, a pair's second resistor mirrors the first's, so each end has the other
    resistor's matching end for a neighbour.
    """
    y = y_base + 0.5
    w_max = max(r[3] for r in resistors)
    tap_y0 = y + w_max + 0.8
    tap_y1 = tap_y0 + 0.41
    tap_c = (tap_y0 + tap_y1) / 2
    if order is None:
        order = ["VSS", resistors[0][1], resistors[0][2], resistors[1][2], resistors[1][1]]
    nets = list(order)
    track_y = {n: tap_y1 + 0.55 + TRACK_PITCH * t for t, n in enumerate(nets)}
    x = x0
    for name, first, second, width, length in resistors:
        head = 2.08
        x_end = x + 2 * head + length
        d.rect(POLY, x, y, x_end, y + width)
        d.rect(RESMARK, x + head, y, x + head + length, y + width)
        d.rect(RPM, x - 0.2, y - 0.2, x_end + 0.2, y + width + 0.2)
        d.rect(PSDM, x - 0.2, y - 0.2, x_end + 0.2, y + width + 0.2)
        d.rect(NPC, x - 0.095, y - 0.095, x_end + 0.095, y + width + 0.095)
        slots = contacts_along(y, y + width, 0.19, 0.71, 0.265 - 0.19 / 2 + 0.095)
        for end, net, inner in ((x, first, x + head), (x_end - head, second, x + head + length)):
            slot_x0 = inner - 2.0 if end == x else inner
            for sy in slots:
                d.rect(LICON, slot_x0, sy - 0.095, slot_x0 + 2.0, sy + 0.095)
            hx0, hx1 = (x, x + head + 0.08) if end == x else (inner - 0.08, x_end)
            d.rect(LI, hx0, y, hx1, y + width)
            mx = contacts_along(hx0, hx1, 0.17, 0.36, 0.1)
            my = contacts_along(y, y + width, 0.17, 0.36, 0.1)
            for cx in mx:
                for cy in my:
                    d.square(MCON, cx, cy, 0.17)
            d.rect(MET1, mx[0] - 0.145, my[0] - 0.145, mx[-1] + 0.145, my[-1] + 0.145)
            cx = (mx[0] + mx[-1]) / 2
            d.rect(MET1, cx - 0.3, my[-1], cx + 0.3, track_y[net] + 0.2)
            d.square(VIA1, cx - 0.17, track_y[net], 0.15)
            d.square(VIA1, cx + 0.17, track_y[net], 0.15)
        x = x_end + 6.0
    x1 = x - 6.0

    # Tap the substrate, the resistors' third terminal
    d.rect(TAP, x0 - 1.2, tap_y0, x1, tap_y1)
    d.rect(PSDM, x0 - 1.325, tap_y0 - 0.125, x1 + 0.125, tap_y1 + 0.125)
    for cx in contacts_along(x0 - 1.2, x1, 0.17, 0.51, 0.12):
        d.square(LICON, cx, tap_c, 0.17)
    d.rect(LI, x0 - 1.2, tap_c - 0.085, x1, tap_c + 0.085)
    d.square(MCON, x0 - 0.7, tap_c, 0.17)
    d.rect(MET1, x0 - 0.83, tap_c - 0.145, x0 - 0.57, track_y["VSS"] + 0.2)
    d.square(VIA1, x0 - 0.7, track_y["VSS"], 0.15)
    for net, ty in track_y.items():
        d.rect(MET2, x0 - 1.0, ty - 0.2, x1, ty + 0.2)
        d.exit_to_bus(net, MET2, ty, x0 - 1.0)
    return max(track_y.values()) + 1.5, x1


# MIM capacitors

def mim(d, x, y, w, l):
    """capm box from (x, y); via3 field and met4 top plate inside it."""
    d.rect(CAPM, x, y, x + w, y + l)
    for cx in contacts_along(x, x + w, 0.2, 0.8, 0.4):
        for cy in contacts_along(y, y + l, 0.2, 0.8, 0.4):
            d.square(VIA3, cx, cy, 0.2)
    d.rect(MET4, x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)


def cap_row(d, x0, y_base, caps, order=None):
    """Capacitors side by side; each plate rises on met3 to a met2 track above.

    caps: (name, top plate, bottom plate, W, L) rows. A top plate on a sensitive net
    leaves on met3 to the right at mid-height instead, and every other track runs from the
    left edge only as far as its last riser.
    """
    y = y_base + 0.5
    l_max = max(c[4] for c in caps)
    nets = list(order or [])
    for c in caps:
        for n in (c[1], c[2]):
            if n not in nets and n not in d.sensitive:
                nets.append(n)
    track_y = {n: y + l_max + 2.5 + TRACK_PITCH * t for t, n in enumerate(nets)}
    reach = {}
    x = x0
    for name, top, bottom, w, l in caps:
        # Raise the bottom plate
        d.rect(MET3, x, y, x + w + 0.4, y + l + 0.4)
        mim(d, x + 0.2, y + 0.2, w, l)
        d.rect(MET3, x, y + l + 0.4, x + 0.6, track_y[bottom] + 0.3)
        d.square(VIA2, x + 0.3, track_y[bottom], 0.2)
        reach[bottom] = x + 0.6

        # Take the top plate to its own riser, clear of the capm edge
        riser = x + 0.2 + w + 1.5
        d.rect(MET4, x + w, y + l / 2 - 0.6, riser + 0.6, y + l / 2 + 0.6)
        d.square(VIA3, riser + 0.3, y + l / 2 - 0.2, 0.2)
        d.square(VIA3, riser + 0.3, y + l / 2 + 0.2, 0.2)
        if top in d.sensitive:
            d.rect(MET3, riser, y + l / 2 - 0.6, riser + 0.6, y + l / 2 + 0.6)
            d.exit_to_bus(top, MET3, y + l / 2, riser + 0.6)
        else:
            d.rect(MET3, riser, y + l / 2 - 0.6, riser + 0.6, track_y[top] + 0.3)
            d.square(VIA2, riser + 0.3, track_y[top], 0.2)
            reach[top] = riser + 0.6
        x = riser + 0.6 + 1.6
    for net, ty in track_y.items():
        d.rect(MET2, x0 - 0.5, ty - 0.2, reach[net], ty + 0.2)
        d.exit_to_bus(net, MET2, ty, x0 - 0.5)
    return max(track_y.values()) + 1.5


def array_width(array, unit, gap=3.5):
    return (len(array[0]) + 2) * (unit + gap) - gap + 2.0


def dummy_ring(d, x0, ring_y0, rows, cols, unit, gap):
    """A ring of dummy MIM units around a rows x cols array, on one met3 plate tied to VSS,
    each top plate shorted to the plate outside its capm. Returns the array's unit corners
    (ax(column), ay(row)), its top y and its right edge."""
    pitch = unit + gap
    dummy_y = ring_y0 + 2.0
    ax = lambda c: x0 + (c + 1) * pitch  # noqa: E731
    ay = lambda r: dummy_y + (rows - r) * pitch  # noqa: E731
    width = (cols + 2) * pitch - gap
    height = (rows + 2) * pitch - gap
    d.rect(MET3, x0 - 2.0, ring_y0, x0 + width + 2.0, dummy_y + unit + 0.2)
    d.rect(MET3, x0 - 2.0, dummy_y + height - unit - 0.2, x0 + width + 2.0, dummy_y + height + 2.0)
    d.rect(MET3, x0 - 2.0, ring_y0, x0 + unit + 0.2, dummy_y + height + 2.0)
    d.rect(MET3, x0 + width - unit - 0.2, ring_y0, x0 + width + 2.0, dummy_y + height + 2.0)
    d.exit_to_bus("VSS", MET3, ring_y0 + 0.5, x0 - 2.0)
    for r in range(-1, rows + 1):
        for c in range(-1, cols + 1):
            if 0 <= r < rows and 0 <= c < cols:
                continue
            ux, uy = ax(c), ay(r)
            mim(d, ux, uy, unit, unit)
            # short the top plate to the ring plate outside the capm
            if r == rows:
                sx, sy = ux + unit / 2, uy - 1.2
            elif r == -1:
                sx, sy = ux + unit / 2, uy + unit + 1.2
            elif c == -1:
                sx, sy = ux - 1.2, uy + unit / 2
            else:
                sx, sy = ux + unit + 1.2, uy + unit / 2
            d.rect(MET4, min(sx, ux + unit / 2) - 0.5, min(sy, uy + unit / 2) - 0.5,
                   max(sx, ux + unit / 2) + 0.5, max(sy, uy + unit / 2) + 0.5)
            d.square(VIA3, sx, sy, 0.2)
    return ax, ay, dummy_y + height + 2.0, x0 + width + 2.0


def cap_array(d, x0, y_base, array, unit_nets, channel, unit, gap=3.5):
    """Matched array of square units with a ring of dummies; wires drop to a met3 channel.

    array: rows of unit kinds, top to bottom; unit_nets: kind -> (top plate, bottom plate);
    channel: met3 lines under the array, nearest first. A column may hold units of two
    top-plate nets and three bottom-plate nets. Returns the top y and the right edge.
    """
    pitch = unit + gap
    rows, cols = len(array), len(array[0])
    tops, bottoms = {}, {}
    for c in range(cols):
        kinds = sorted({array[r][c] for r in range(rows)})
        tops[c] = list(dict.fromkeys(unit_nets[k][0] for k in kinds))
        bottoms[c] = list(dict.fromkeys(unit_nets[k][1] for k in kinds))
        assert len(tops[c]) <= 2 and len(bottoms[c]) <= 3, f"column {c}: {kinds}"
    lines = [(n, y_base + 0.5 + 1.3 * t) for t, n in enumerate(reversed(channel))]
    channel_y = {n: cy for n, cy in lines if n != "VSS"}

    # Draw the dummy ring
    ring_y0 = max(cy for n, cy in lines) + 2.2
    ax, ay, ring_top, x1 = dummy_ring(d, x0, ring_y0, rows, cols, unit, gap)

    # Draw the active units
    line_x = {}
    for c in range(cols):
        ux = ax(c)
        for slot, net in enumerate(tops[c]):
            line_x[("top", c, net)] = (ux - 0.9, ux + unit + 0.9)[slot]
        for slot, net in enumerate(bottoms[c]):
            line_x[("bottom", c, net)] = ux + 2.5 + 6.0 * slot / max(1, len(bottoms[c]) - 1)
    for r in range(rows):
        for c in range(cols):
            top, bottom = unit_nets[array[r][c]]
            ux, uy = ax(c), ay(r)
            d.rect(MET3, ux - 0.2, uy - 1.2, ux + unit + 0.2, uy + unit + 0.2)
            mim(d, ux, uy, unit, unit)
            tx = line_x[("top", c, top)]
            d.rect(MET4, min(tx, ux + 1) - 0.4, uy + unit / 2 - 1.0, max(tx, ux + unit - 1) + 0.4,
                   uy + unit / 2 + 1.0)
            bx = line_x[("bottom", c, bottom)]
            d.square(VIA2, bx - 0.2, uy - 0.7, 0.2)
            d.square(VIA2, bx + 0.2, uy - 0.7, 0.2)

    # Drop the column lines to the channel
    top_row = ay(0) + unit / 2 + 1.0
    for (end, c, net), lx in line_x.items():
        cy = channel_y[net]
        if end == "top":
            d.rect(MET4, lx - 0.4, cy - 0.4, lx + 0.4, top_row)
            d.square(VIA3, lx, cy - 0.2, 0.2)
            d.square(VIA3, lx, cy + 0.2, 0.2)
        else:
            d.rect(MET2, lx - 0.5, cy - 0.4, lx + 0.5, ay(0) - 0.4)
            d.square(VIA2, lx - 0.2, cy, 0.2)
            d.square(VIA2, lx + 0.2, cy, 0.2)
    for net, cy in lines:
        d.rect(MET3, x0, cy - 0.4, x1, cy + 0.4)
        if net == "VSS":
            d.exit_to_bus(net, MET3, cy, x0)
            d.shields.append((cy, x1))
        else:
            d.exit_to_bus(net, MET3, cy, x1 if net in d.sensitive else x0)
    return ring_top, x1


# Bus lines: one met4 line a net, every exit joined to it through a via stack

def join(d, net, layer, y, x, bx):
    """Exit wire from x to the met4 line at bx, rising through a via stack beside it."""
    s = 1 if bx > x else -1
    if layer == MET1:
        d.rect(MET1, x, y - 0.17, bx - s * 0.5, y + 0.17)
        d.square(VIA1, bx - s * 0.7, y, 0.15)
        d.rect(MET2, bx - s * 0.86, y - 0.2, bx - s * 0.1, y + 0.2)
        d.square(VIA2, bx - s * 0.25, y, 0.2)
    elif layer == MET2:
        d.rect(MET2, x, y - 0.2, bx - s * 0.1, y + 0.2)
        d.square(VIA2, bx - s * 0.25, y, 0.2)
    else:
        d.rect(MET3, x, y - 0.4, bx + s * 0.45, y + 0.4)
    d.rect(MET3, bx - 0.45, y - 0.25, bx + 0.45, y + 0.25)
    d.square(VIA3, bx + s * 0.2, y, 0.2)


def bus_field(d, x_start, y_label, ports, first=(), last=()):
    """Lines for every net that leaves on the left; ports labelled on them.

    Each net takes the nearest slot whose lines do not overlap its own height, in the order
    of first, the ports and last, so nets of different rows share a slot. A SHIELD entry
    runs the whole field and meets the VSS line on a met3 strap under every exit. Returns
    the field's left edge.
    """
    first, last = list(first), list(last)
    left = [e for e in d.exits if e[0] not in d.sensitive]
    spans = {}
    for net, layer, y, x in left:
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))
    field = (min(low for low, high in spans.values()), max(high for low, high in spans.values()))
    strap_y = field[0] - 2.0
    low, high = spans["VSS"]
    spans["VSS"] = (strap_y, high)
    ordered = first + [n for n in ports if n not in first + last]
    counts = {}
    for net, layer, y, x in left:
        counts[net] = counts.get(net, 0) + 1
    ordered += sorted(n for n in spans if n not in ordered + last and counts[n] > 1)
    ordered += last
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
        d.rect(MET4, x - 0.4, low, x + 0.4, high)
        if net == SHIELD:
            shield_x.append(x)
            continue
        bus_x[net] = x
        if net in ports:
            d.label(net, MET4, x, low + 0.5)
    for net, layer, y, x in left:
        if net in bus_x:
            join(d, net, layer, y, x, bus_x[net])

    # Tie the shields to VSS
    if shield_x:
        d.rect(MET3, min(shield_x) - 0.45, strap_y - 0.4, bus_x["VSS"] + 0.45, strap_y + 0.4)
        for x in shield_x + [bus_x["VSS"]]:
            d.square(VIA3, x, strap_y, 0.2)
    return x_start - 1.4 * (len(slots) - 1) - 0.4


def spine(d, x_start, lines):
    """Shielded lines on the right for the sensitive nets, VSS lines between them.

    lines: nets left to right, VSS for a shield. Returns the spine's right edge.
    """
    right = [e for e in d.exits if e[0] in d.sensitive]
    spine_x = [x_start + 2.0 * k for k in range(len(lines))]
    line_of = {net: bx for net, bx in zip(lines, spine_x) if net != "VSS"}
    for net, layer, y, x in right:
        join(d, net, layer, y, x, line_of[net])
    ys = [e[2] for e in right] + [y for y, x in d.shields]
    y0, y1 = min(ys) - 1.5, max(ys) + 1.5
    for net, bx in zip(lines, spine_x):
        if net == "VSS":
            d.rect(MET4, bx - 0.4, y0 - 0.6, bx + 0.4, y1 + 0.6)
            d.square(VIA3, bx, y0, 0.2)
            d.square(VIA3, bx, y1, 0.2)
        else:
            span = [e[2] for e in right if e[0] == net]
            d.rect(MET4, bx - 0.4, min(span) - 0.5, bx + 0.4, max(span) + 0.5)

    # Join the VSS lines below and above every exit
    for ys_strap in (y0, y1):
        d.rect(MET3, spine_x[0] - 0.45, ys_strap - 0.4, spine_x[-1] + 0.45, ys_strap + 0.4)
    for y, x in d.shields:
        d.rect(MET3, x, y - 0.4, spine_x[0] + 0.45, y + 0.4)
        d.square(VIA3, spine_x[0], y, 0.2)
    return spine_x[-1] + 0.4


# Output

def write_gds(d, path):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(d.cell)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path)


def plot(d, path, notes, title=None, size=None):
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
    box = d.cell.bounding_box()
    if size is None:
        size = (6.0, 6.0 * (box[1][1] - box[0][1]) / (box[1][0] - box[0][0]))
    figure, axes = plt.subplots(figsize=size, dpi=110)
    for layer, colour, alpha in style:
        shapes = [p.points for p in d.cell.polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                           alpha=alpha, label=LAYER_NAMES[layer]))
    for text, x, y in notes:
        axes.text(x, y, text, fontsize=7, va="center",
                  bbox=dict(facecolor="white", edgecolor="none", alpha=0.8, pad=1.0))
    axes.set_xlim(box[0][0] - 2, box[1][0] + 2)
    axes.set_ylim(box[0][1] - 2, box[1][1] + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title or d.cell.name)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    figure.savefig(path)
