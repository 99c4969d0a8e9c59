#!/usr/bin/env python3
# helquad_core layout
import os
import sys

import klayout.db as kdb

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5),
    "met3_label": (70, 5), "met4_label": (71, 5),
}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(kdb.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + "_label"]).insert(
            kdb.DText(text, kdb.DTrans(snap(x), snap(y))))

    def place(self, child, x, y):
        self.cell.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(snap(x), snap(y))))


# Contacts and vias

def cut_row(canvas, layer, size, space, x1, y1, x2, y2, margin):
    """Cuts of one size, centred in a box, as many as fit with the given margin."""
    nx = max(1, int((x2 - x1 - 2 * margin + space) // (size + space) + 1e-9))
    ny = max(1, int((y2 - y1 - 2 * margin + space) // (size + space) + 1e-9))
    x0 = (x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2
    y0 = (y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            cx = x0 + i * (size + space)
            cy = y0 + j * (size + space)
            canvas.box(layer, cx, cy, cx + size, cy + size)


def via1(canvas, x, y):
    """via between met1 and met2, centred on x, y."""
    canvas.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    canvas.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    canvas.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(canvas, x, y):
    canvas.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    canvas.box("met3", x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def via3(canvas, x, y):
    canvas.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.box("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    canvas.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def mcon(canvas, x, y):
    """li to met1 contact, centred on x, y."""
    canvas.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    canvas.box("li", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    canvas.box("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)


# Poly resistor (res_high_po), drawn upright

HEAD = 2.16


def res_high_po(canvas, x, y, width, length, implants=True):
    """Body from y + HEAD; returns the met1 boxes of the bottom and top heads.

    Magic reports the length as the body plus 0.16 um, so the body is drawn
    0.16 um short to extract the schematic's l.
    """
    body = snap(length - 0.16)
    top = y + 2 * HEAD + body
    canvas.box("poly", x, y, x + width, top)
    canvas.box("polyres", x, y + HEAD - 0.08, x + width, y + HEAD + body + 0.08)
    if implants:
        grow = max(0.2, (1.27 - width) / 2)
        canvas.box("rpm", x - grow, y - 0.2, x + width + grow, top + 0.2)
        canvas.box("psdm", x - 0.11, y - 0.11, x + width + 0.11, top + 0.11)
        canvas.box("npc", x - 0.095, y - 0.095, x + width + 0.095, top + 0.095)
    heads = []
    for y1 in (y, y + HEAD + body):
        y2 = y1 + HEAD
        if width > 2.0 + 0.16:
            # 2.0 um slots across the head, three along it
            sx = x + (width - 2.0) / 2
            slots = [(sx, y1 + 0.275 + k * 0.71, sx + 2.0, y1 + 0.465 + k * 0.71) for k in range(3)]
            canvas.box("li", sx - 0.08, y1 + 0.195, sx + 2.08, y2 - 0.195)
            metal = canvas.box("met1", sx - 0.03, y1 + 0.165, sx + 2.03, y2 - 0.165)
            for i in range(5):
                for j in range(5):
                    cx = sx + 0.2 + i * 0.4
                    cy = y1 + 0.37 + j * 0.36
                    canvas.box("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        else:
            # one 2.0 um slot along a narrow head
            sx = x + (width - 0.19) / 2
            slots = [(sx, y1 + 0.08, sx + 0.19, y1 + 2.08)]
            canvas.box("li", sx, y1, sx + 0.19, y2)
            metal = canvas.box("met1", sx - 0.03, y1 + 0.02, sx + 0.22, y2 - 0.02)
            for k in range(5):
                cy = y1 + 0.245 + k * 0.42
                canvas.box("mcon", sx + 0.01, cy - 0.085, sx + 0.18, cy + 0.085)
        for slot in slots:
            canvas.box("licon", *slot)
        heads.append(metal)
    return heads


# MIM capacitor unit (cap_mim_m3_1): capm on a met3 bottom plate, via3 to the met4 top plate

def mim(canvas, x, y, side):
    canvas.box("capm", x, y, x + side, y + side)
    plate = canvas.box("met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    inner = side - 2 * 0.14
    count = max(1, int((inner + 0.2) // 0.4))
    span = count * 0.2 + (count - 1) * 0.2
    x0 = snap(x + (side - span) / 2)
    y0 = snap(y + (side - span) / 2)
    for i in range(count):
        for j in range(count):
            vx = x0 + i * 0.4
            vy = y0 + j * 0.4
            canvas.box("via3", vx, vy, vx + 0.2, vy + 0.2)
    top = canvas.box("met4", x0 - 0.065, y0 - 0.065, x0 + span + 0.065, y0 + span + 0.065)
    return plate, top


# MOS transistor, fingers upright, source columns first and last

SD = 0.29


def mos(canvas, x, y, kind, width, length, fingers, strap_y=None):
    """Returns source, drain and gate met1/li boxes plus the diffusion box.

    Columns alternate source, drain, source, ...; sources reach down to a met1
    strap below the diffusion, drains carry a via up to a met2 strap, and the
    gates join on a poly bar above the diffusion with li over it.
    """
    finger = width / fingers
    pitch = length + SD
    if strap_y is None:
        strap_y = y + finger / 2
    diff_w = SD + fingers * pitch
    diff = canvas.box("diff", x, y, x + diff_w, y + finger)
    implant = "nsdm" if kind == "n" else "psdm"
    canvas.box(implant, x - 0.125, y - 0.125, x + diff_w + 0.125, y + finger + 0.125)
    canvas.box("lvtn", x - 0.18, y - 0.18 - 0.13, x + diff_w + 0.18, y + finger + 0.75)
    if kind == "p":
        canvas.box("nwell", x - 0.2, y - 0.2, x + diff_w + 0.2, y + finger + 0.2)

    # gates and the poly bar above
    bar_y = y + finger + 0.22
    for k in range(fingers):
        gx = x + SD + k * pitch
        canvas.box("poly", gx, y - 0.13, gx + length, bar_y)
    canvas.box("poly", x + SD - 0.1, bar_y, x + fingers * pitch + 0.1, bar_y + 0.33)
    for k in range(fingers):
        cx = x + SD + k * pitch + length / 2
        canvas.box("licon", cx - 0.085, bar_y + 0.08, cx + 0.085, bar_y + 0.25)
    canvas.box("npc", x + SD - 0.2, bar_y - 0.02, x + fingers * pitch + 0.2, bar_y + 0.35)
    gate = canvas.box("li", x + SD - 0.1, bar_y + 0.08, x + fingers * pitch + 0.1, bar_y + 0.25)

    # source and drain columns
    count = max(1, int((finger - 0.12 + 0.17) // 0.34))
    columns = []
    for k in range(fingers + 1):
        cx = x + SD / 2 + k * pitch
        y0 = y + finger / 2 - (count * 0.34 - 0.17) / 2
        for j in range(count):
            canvas.box("licon", cx - 0.085, y0 + j * 0.34, cx + 0.085, y0 + j * 0.34 + 0.17)
        canvas.box("li", cx - 0.085, y0 - 0.08, cx + 0.085, y0 + count * 0.34 - 0.17 + 0.08)
        mcount = max(1, int((finger - 0.12 + 0.19) // 0.36))
        m0 = y + finger / 2 - (mcount * 0.36 - 0.19) / 2
        for j in range(mcount):
            canvas.box("mcon", cx - 0.085, m0 + j * 0.36, cx + 0.085, m0 + j * 0.36 + 0.17)
        if k % 2 == 0:
            metal = canvas.box("met1", cx - 0.13, y - 0.6, cx + 0.13, m0 + mcount * 0.36 - 0.19 + 0.06)
        else:
            metal = canvas.box("met1", cx - 0.13, m0 - 0.06, cx + 0.13, m0 + mcount * 0.36 - 0.19 + 0.06)
            via1(canvas, cx, strap_y)
        columns.append(metal)
    source = canvas.box("met1", x + SD / 2 - 0.13, y - 0.86, x + SD / 2 + fingers * pitch + 0.13, y - 0.6)
    drain = canvas.box("met2", x + SD / 2 + pitch - 0.13, strap_y - 0.13,
                       x + SD / 2 + (fingers - 1 + fingers % 2) * pitch + 0.13, strap_y + 0.13)
    return {"source": source, "drain": drain, "gate": gate, "diff": diff}


def tap(canvas, x1, y1, x2, y2, kind):
    """Substrate (p) or well (n) tap strip with li and met1 over it."""
    canvas.box("tap", x1, y1, x2, y2)
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if kind == "n":
        canvas.box("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    cut_row(canvas, "licon", 0.17, 0.17, x1, y1, x2, y2, 0.12)
    canvas.box("li", x1, y1, x2, y2)
    cut_row(canvas, "mcon", 0.17, 0.19, x1, y1, x2, y2, 0.12)
    return canvas.box("met1", x1, y1, x2, y2)


# Wiring

def wire(canvas, layer, points, width):
    """Manhattan path through the points, square ends grown by half the width."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        canvas.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def m1(canvas, *points):
    wire(canvas, "met1", points, 0.26)


def m2(canvas, *points):
    wire(canvas, "met2", points, 0.26)


def m3(canvas, *points):
    wire(canvas, "met3", points, 0.4)


def center(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


# Limiter, one cell placed four times

def draw_limiter(layout):
    """Returns the limiter cell and its port points (in on met2, out on met2, rails)."""
    # Devices, as in the limiter schematic: (name, input, output, nfet w/l/nf, pfet w/l/nf)
    inverters = [
        ("1", "g1", "d1", (6, 0.15, 3), (9, 0.35, 6)),
        ("2", "g2", "o2", (6, 0.15, 3), (9, 0.35, 6)),
        ("3", "o2", "o3", (4, 0.15, 2), (6, 0.35, 4)),
        ("4", "o3", "o4", (4, 0.15, 2), (6, 0.35, 4)),
        ("5", "o4", "out", (6, 0.15, 3), (9, 0.35, 6)),
    ]
    # Coupling capacitors (side of the square unit) and self-bias resistors (w, l, two in series)
    coupling = {"cc1": 8.6, "cc2": 8.2}
    bias = (0.35, 24.5)

    cell = layout.create_cell("helquad_limiter")
    canvas = Canvas(layout, cell)
    gap_x = 3.08
    nfet_right = 2.81
    pfet_left = 3.4

    # Inverter rows, inverter 1 on top
    finger_max = max(max(n[0] / n[2], p[0] / p[2]) for _, _, _, n, p in inverters)
    pitch = finger_max + 2.0
    top_row5 = 2.22 + finger_max + 0.86 + 0.5
    rows = {}
    for k, (name, gate_net, out_net, nsize, psize) in enumerate(inverters):
        y_top = top_row5 + (len(inverters) - 1 - k) * pitch
        fn = nsize[0] / nsize[2]
        fp = psize[0] / psize[2]
        strap_y = y_top - 0.22 - min(fn, fp) / 2
        n_width = SD + nsize[2] * (nsize[1] + SD)
        n = mos(canvas, nfet_right - n_width, y_top - 0.22 - fn, "n", *nsize, strap_y=strap_y)
        p = mos(canvas, pfet_left, y_top - 0.22 - fp, "p", *psize, strap_y=strap_y)
        canvas.box("li", n["gate"][2] - 0.1, n["gate"][1], p["gate"][0] + 0.1, n["gate"][3])
        mcon(canvas, gap_x, (n["gate"][1] + n["gate"][3]) / 2)
        canvas.box("met2", n["drain"][0], strap_y - 0.13, p["drain"][2], strap_y + 0.13)
        canvas.box("met1", 0.55, n["source"][1], n["source"][0] + 0.1, n["source"][3])
        canvas.box("met1", p["source"][2] - 0.1, p["source"][1], 8.25, p["source"][3])
        canvas.box("lvtn", n["diff"][2], y_top - 0.53 - max(fn, fp), p["diff"][0], y_top + 0.53)
        rows[name] = {"gate_y": (n["gate"][1] + n["gate"][3]) / 2, "strap_y": strap_y,
                      "strap_x": (n["drain"][0] + 0.13, p["drain"][2] - 0.13),
                      "bottom": min(n["source"][1], p["source"][1]), "top": y_top + 0.35}

    # Direct links, drain of one row to the gate of the next
    for (name, _, out_net, _, _), (next_name, gate_net, _, _, _) in zip(inverters, inverters[1:]):
        if out_net == gate_net:
            via1(canvas, gap_x, rows[name]["strap_y"])
            m1(canvas, (gap_x, rows[name]["strap_y"]), (gap_x, rows[next_name]["gate_y"]))

    # Rails: substrate taps under vss on the left, well taps under vdd on the right
    rail_bottom = rows["5"]["bottom"] - 0.4
    rail_top = rows["1"]["top"]
    tap(canvas, 0.3, rail_bottom, 0.8, rail_top, "p")
    tap(canvas, 8.0, rail_bottom, 8.5, rail_top, "n")
    canvas.box("nwell", pfet_left - 0.2, rail_bottom - 0.2, 8.7, rail_top + 0.2)

    # Coupling capacitors: cc1 right above inverter 1, cc2 left of inverters 1 and 2.
    # Each top plate is reached through a small via3 cluster at the plate's edge, because
    # met4 spread over the bottom plate extracts as 84 aF/um2 more on the gate node.
    side1, side2 = coupling["cc1"], coupling["cc2"]
    c1_x, c1_y = 0.5, rows["1"]["top"] + 0.77
    island1 = (c1_x + side1 / 2, c1_y + side1 + 1.64)
    vias1 = [(island1[0] + dx, c1_y + side1 - 0.3) for dx in (-0.4, 0.0, 0.4)]
    plate1, top1 = limiter_mim(canvas, c1_x, c1_y, side1, vias1)
    c2_x, c2_y = -2.24 - side2, rows["2"]["gate_y"] + 0.9
    island2 = (0.0, rows["1"]["strap_y"])
    vias2 = [(c2_x + side2 - 0.3 - dx, island2[1] + dy) for dx in (0.0, 0.4) for dy in (-0.4, 0.0, 0.4)]
    plate2, top2 = limiter_mim(canvas, c2_x, c2_y, side2, vias2)
    for (ix, iy), top in ((island1, top1), (island2, top2)):
        canvas.box("met3", ix - 0.25, iy - 0.3, ix + 0.25, iy + 0.3)
        via2(canvas, ix, iy)
        via3(canvas, ix, iy)
    vbar(canvas, "met4", island1[0], island1[1], top1[3] - 0.165, 0.4)
    hbar(canvas, "met4", island2[1], top2[2] - 0.165, island2[0], 0.33)

    # Bias resistors, upright, each pair joined below the inverters. The gate resistors sit
    # beside their capacitors and the drain resistors on the far side, so no gate route
    # crosses a drain head.
    head1 = c1_y + 0.34 - HEAD
    head2 = rows["2"]["strap_y"] - 0.61
    d_x, d_join = bias_resistor(canvas, -1.5, head1, bias)
    gate1_x, gate1_join = bias_resistor(canvas, 9.4, head1, bias)
    gate2_x, gate2_join = bias_resistor(canvas, -2.5, head2, bias)
    o2_x, o2_join = bias_resistor(canvas, 10.4, head2, bias)
    m1(canvas, d_join, gate1_join)
    m1(canvas, gate2_join, o2_join)

    # g1: cc1 bottom plate down to inverter 1 and right to its bias resistor
    g1_y = plate1[1] - 0.2
    canvas.box("met3", gap_x - 0.185, g1_y - 0.185, gap_x + 0.185, plate1[1] + 0.1)
    via2(canvas, gap_x, g1_y)
    via1(canvas, gap_x, g1_y)
    m1(canvas, (gap_x, rows["1"]["gate_y"]), (gap_x, g1_y))
    tab1_y = plate1[1] + 0.3
    canvas.box("met3", plate1[2] - 0.1, plate1[1], gate1_x + 0.185, tab1_y + 0.3)
    via2(canvas, gate1_x, tab1_y)
    via1(canvas, gate1_x, tab1_y)

    # d: inverter 1 left to the cc2 top plate and on to its bias resistor
    strap1 = rows["1"]["strap_y"]
    m2(canvas, (d_x, head1 + 0.2), (d_x, strap1), (rows["1"]["strap_x"][0], strap1))
    via1(canvas, d_x, head1 + 0.2)

    # g2: cc2 bottom plate down to its bias resistor and across to inverter 2
    g2_y = rows["2"]["gate_y"]
    canvas.box("met3", gate2_x - 0.2, g2_y - 0.185, gate2_x + 0.2, plate2[1] + 0.1)
    via2(canvas, gate2_x, g2_y)
    via1(canvas, gate2_x, g2_y)
    m2(canvas, (gate2_x, g2_y), (gap_x, g2_y))
    via1(canvas, gap_x, g2_y)

    # o2: inverter 2 right to its bias resistor
    strap2 = rows["2"]["strap_y"]
    m2(canvas, (rows["2"]["strap_x"][1], strap2), (o2_x, strap2))
    via1(canvas, o2_x, strap2)

    # Output, down to the bottom edge
    out_x = 5.5
    m2(canvas, (out_x, rows["5"]["strap_y"]), (out_x, -1.5))

    ports = {"in": island1, "out": (out_x, -1.5), "vss": (0.55, rail_bottom), "vdd": (8.25, rail_bottom)}
    return cell, ports


def limiter_mim(canvas, x, y, side, vias):
    """cap_mim_m3_1 with its top plate reached only at the given via3 centres."""
    canvas.box("capm", x, y, x + side, y + side)
    plate = canvas.box("met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    for vx, vy in vias:
        canvas.box("via3", vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)
    xs = [vx for vx, _ in vias]
    ys = [vy for _, vy in vias]
    top = canvas.box("met4", min(xs) - 0.165, min(ys) - 0.165, max(xs) + 0.165, max(ys) + 0.165)
    return plate, top


def bias_resistor(canvas, x, head_y, bias):
    """Bias resistor whose top head starts at head_y; returns the top head's centre x
    and the bottom head's centre."""
    width, length = bias
    y = head_y - HEAD - snap(length - 0.16)
    bottom, top = res_high_po(canvas, x, y, width, length)
    return center(top)[0], center(bottom)


# Straight wires on one layer

def hbar(canvas, layer, y, x1, x2, width):
    """Horizontal wire, ends grown by half the width."""
    half = width / 2
    canvas.box(layer, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)


def vbar(canvas, layer, x, y1, y2, width):
    half = width / 2
    canvas.box(layer, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)


def stack(canvas, x, y, bottom="met1"):
    """met1 (or met2) up to met4 at one point, with met3 grown to its minimum area."""
    if bottom == "met1":
        via1(canvas, x, y)
    via2(canvas, x, y)
    via3(canvas, x, y)
    canvas.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# Filter: four slices side by side, one for each phase, with a dummy slice at each end.
# A slice holds its stage 1 capacitor as a column of units, its stage 1 and stage 2
# resistors stacked, and its stage 2 capacitor as a column of units. Keep the 0 and 180
# degree slices outside and the 90 and 270 degree slices inside: each pair is then
# symmetric about the centre, so a linear gradient moves the pair's halves in
# opposite directions and the quadrature only in second order.
PHASES = ["0", "90", "270", "180"]
INPUTS = ["in_p", "ref", "in_n"]
SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "helquad_ppf.spice")


def read_filter(path=SCHEMATIC):
    """Nets of each leg and units of each stage, from the filter's schematic.

    The drawing follows the schematic, so LVS compares the drawing against itself only
    where the drawing code places or wires something wrongly. Returns the stage 1
    capacitor nets, the stage 2 capacitor nets, the stage 1 resistors' input nets and
    the unit counts of both stages.
    """
    legs = {"xc1": {}, "xc2": {}, "xr1": {}, "xr2": {}}
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if not words or words[0].startswith(("*", ".")):
                continue
            group, _, rest = words[0].partition("_")
            phase = rest.split("_")[0]
            if group not in legs or phase not in PHASES:
                raise SystemExit(f"{path}: unexpected element {words[0]}")
            legs[group].setdefault(phase, []).append((words[1], words[2]))
    stage1, stage2, inputs, counts = {}, {}, {}, {}
    for group, table in (("xc1", stage1), ("xc2", stage2)):
        counts[group] = {len(legs[group].get(phase, [])) for phase in PHASES}
        if len(counts[group]) != 1 or 0 in counts[group]:
            raise SystemExit(f"{path}: {group} legs of unequal size, which the columns can't draw")
        for phase in PHASES:
            nets = set(legs[group][phase])
            if len(nets) != 1:
                raise SystemExit(f"{path}: the units of {group}_{phase} sit on different nets")
            top, bottom = nets.pop()
            table[phase] = (top, bottom)
    for phase in PHASES:
        (first, second), = legs["xr1"][phase]
        if second != f"m{phase}" or legs["xr2"][phase] != [(f"m{phase}", f"p{phase}")]:
            raise SystemExit(f"{path}: the resistors of phase {phase} are not wired as the drawing places them")
        if stage1[phase][0] != f"m{phase}" or stage2[phase][0] != f"p{phase}":
            raise SystemExit(f"{path}: a capacitor of phase {phase} does not start at its own node")
        inputs[phase] = first
    return stage1, stage2, inputs, (counts["xc1"].pop(), counts["xc2"].pop())


STAGE1, STAGE2, RES1_INPUT, (UNITS1, UNITS2) = read_filter()

# Slice pitch leaves room for a shield between one slice's spine and the next column;
# at 4.2 um without shields the 90 and 270 degree outputs coupled by 0.8 fF
PITCH = 5.0
UNIT = 1.875
ROW = 2.75  # capm spacing 0.875, the kit's minimum is 0.84
PLATE = 0.14
RING_GAP = 1.2  # between bottom plates of different nets
SHORT = 1.0
TAB = 0.75
RES_W = 2.85
RES_L = 11.96  # one 1473 ohm segment a leg, so the legs have no inner nodes

# Offsets in a slice: the middle node's route and the output's spine run in the gap
# right of the slice's devices, the capacitor plate drops just left of them, and a
# vss shield in the capacitor arrays parts each spine from the next slice's column
M_X = 3.3
P_X = 2.9
SHIELD_X = 4.75
DROP_X = 2.75
STUB_X = 1.0


def mim_columns(canvas, xs, y_top, rows, tab):
    """Unit columns at slice positions 0 to 3 inside a ring of shorted dummies.

    Each active column's bottom plates are one met3 sheet with a tab (top or bottom)
    for the via2 of its drop, and its top plates share a met4 strap. Returns the
    columns (tab point, pad heights) and the ring's bottom edge.
    """
    # Column centres sit on the grid, so each capm runs from 0.94 left of it to 0.935 right
    cx = {pos: x + 1.43 for pos, x in xs.items()}
    ring_top = y_top - SHORT - PLATE - UNIT
    plate_top = ring_top - PLATE - RING_GAP - (TAB if tab == "top" else 0.0)
    active = [plate_top - PLATE - UNIT - r * ROW for r in range(rows)]
    plate_bottom = active[-1] - PLATE
    ring_bottom = plate_bottom - RING_GAP - (TAB if tab == "bottom" else 0.0) - PLATE - UNIT
    edge_bottom = ring_bottom - PLATE - SHORT
    left = cx[-1] - 0.94 - PLATE - SHORT
    right = cx[4] + 0.935 + PLATE + SHORT

    # Ring of dummies, plates merged, each top plate shorted to the ring outside its capm
    canvas.box("met3", left, ring_top - PLATE, right, y_top)
    canvas.box("met3", left, edge_bottom, right, ring_bottom + UNIT + PLATE)
    canvas.box("met3", left, edge_bottom, cx[-1] + 0.935 + PLATE, y_top)
    canvas.box("met3", cx[4] - 0.94 - PLATE, edge_bottom, right, y_top)
    for pos in xs:
        for y, side in ((ring_top, 1), (ring_bottom, -1)):
            mim(canvas, cx[pos] - 0.94, y, UNIT)
            vy = y + UNIT + 0.7 if side > 0 else y - 0.7
            via3(canvas, cx[pos], vy)
            vbar(canvas, "met4", cx[pos], snap(y + UNIT / 2), vy, 0.4)
    for pos, side in ((-1, -1), (4, 1)):
        for y in active:
            mim(canvas, cx[pos] - 0.94, y, UNIT)
            vx = cx[pos] + side * 1.64
            via3(canvas, vx, snap(y + UNIT / 2))
            hbar(canvas, "met4", snap(y + UNIT / 2), cx[pos], vx, 0.4)

    # Shields between a slice's spine and the next column, tied to the ring at both ends
    for pos in range(-1, 4):
        sx = xs[pos] + SHIELD_X
        vbar(canvas, "met4", sx, y_top - 0.5, edge_bottom + 0.5, 0.3)
        via3(canvas, sx, y_top - 0.5)
        via3(canvas, sx, edge_bottom + 0.5)

    # Active columns
    columns = {}
    for pos in range(4):
        for y in active:
            mim(canvas, cx[pos] - 0.94, y, UNIT)
        canvas.box("met3", cx[pos] - 0.94 - PLATE, plate_bottom, cx[pos] + 0.935 + PLATE, plate_top)
        pads = [snap(y + UNIT / 2) for y in active]
        vbar(canvas, "met4", cx[pos], pads[0], pads[-1], 0.6)
        edge = plate_top if tab == "top" else plate_bottom
        step = 1 if tab == "top" else -1
        canvas.box("met3", xs[pos] + 2.2, edge, xs[pos] + 3.0, edge + step * TAB)
        point = (xs[pos] + DROP_X, edge + step * 0.4)
        via2(canvas, *point)
        columns[pos] = {"tab": point, "pads": pads, "cx": cx[pos]}
    return columns, edge_bottom, (left, right)


def tie_ring(canvas, spine_x, ring_x, y):
    """met3 from the ring's side to a vss spine, via2 at the spine."""
    hbar(canvas, "met3", y, spine_x, ring_x, 0.4)
    via2(canvas, spine_x, y)


def draw_filter(canvas, x0, y_top, x_left, spines):
    """Returns the output spines (x, top y) by slice position, the bottom edge and the
    input tracks' heights."""
    xs = {pos: x0 + pos * PITCH for pos in range(-1, 5)}
    where = {phase: pos for pos, phase in enumerate(PHASES)}
    vss_left, vss_right = spines

    # Stage 1 capacitors, tabs below for the drops to the inputs
    columns, y, (ring_left, ring_right) = mim_columns(canvas, xs, y_top, UNITS1, "bottom")
    stage1_pads = columns[0]["pads"]
    ring1_y = y + 0.5
    tie_ring(canvas, vss_left, ring_left, ring1_y)
    tie_ring(canvas, vss_right, ring_right, ring1_y)
    stack_y = y - 0.8
    for pos, phase in enumerate(PHASES):
        column = columns[pos]
        mx = xs[pos] + M_X
        stack(canvas, mx, stack_y, "met2")
        vbar(canvas, "met4", mx, stack_y, column["pads"][-1], 0.4)
        hbar(canvas, "met4", column["pads"][-1], column["cx"], mx, 0.4)

    # Input tracks
    track_y = {net: stack_y - 0.7 - k * 0.6 for k, net in enumerate(INPUTS)}
    reach = {net: x_left for net in INPUTS}
    for pos, phase in enumerate(PHASES):
        tx, ty = columns[pos]["tab"]
        net = STAGE1[phase][1]
        vbar(canvas, "met2", tx, ty, track_y[net], 0.3)
        via1(canvas, tx, track_y[net])
        reach[net] = max(reach[net], tx + 0.3)
    res_top = min(track_y.values()) - 0.7
    height = 2 * HEAD + snap(RES_L - 0.16)
    res1_y = res_top - height
    res2_y = res1_y - 0.6 - height

    # Resistors: one segment a leg, stage 1 above stage 2, dummies at both ends
    canvas.box("rpm", xs[-1] - 0.2, res2_y - 0.2, xs[4] + RES_W + 0.2, res_top + 0.2)
    canvas.box("psdm", xs[-1] - 0.11, res2_y - 0.11, xs[4] + RES_W + 0.11, res_top + 0.11)
    canvas.box("npc", xs[-1] - 0.095, res2_y - 0.095, xs[4] + RES_W + 0.095, res_top + 0.095)
    heads = {}
    for pos, x in xs.items():
        heads[pos] = (res_high_po(canvas, x, res1_y, RES_W, RES_L, implants=False),
                      res_high_po(canvas, x, res2_y, RES_W, RES_L, implants=False))
    for pos, spine in ((-1, vss_left), (4, vss_right)):
        for pair in heads[pos]:
            for head in pair:
                hy = center(head)[1]
                hbar(canvas, "met1", hy, spine, center(head)[0], 0.3)
                via1(canvas, spine, hy)

    # Stage 1 inputs up to their tracks; middle nodes joined between the rows
    junction = {}
    for pos, phase in enumerate(PHASES):
        upper, lower = heads[pos]
        x = xs[pos]
        net = RES1_INPUT[phase]
        top_y = center(upper[1])[1]
        via1(canvas, x + STUB_X, top_y)
        vbar(canvas, "met2", x + STUB_X, top_y, track_y[net], 0.3)
        via1(canvas, x + STUB_X, track_y[net])
        reach[net] = max(reach[net], x + STUB_X + 0.3)
        joint_y = center(upper[0])[1]
        canvas.box("met1", x + 0.9, center(lower[1])[1], x + 1.9, joint_y)
        hbar(canvas, "met1", joint_y, x + 1.9, x + M_X, 0.3)
        via1(canvas, x + M_X, joint_y)
        junction[STAGE1[phase][0]] = (x + M_X, joint_y)
    for net, y in track_y.items():
        hbar(canvas, "met1", y, x_left, reach[net], 0.3)
    for pos, phase in enumerate(PHASES):
        vbar(canvas, "met2", xs[pos] + M_X, stack_y, center(heads[pos][0][0])[1], 0.3)

    # Outputs: stack up from each stage 2 resistor's bottom head to a met4 spine
    spine_top = {}
    for pos in range(4):
        head = heads[pos][1][0]
        hy = center(head)[1]
        stack(canvas, xs[pos] + 2.0, hy)
        hbar(canvas, "met4", hy, xs[pos] + 2.0, xs[pos] + P_X, 0.4)
        spine_top[pos] = hy

    # Links from the middle nodes to the stage 2 bottom plates, one level each between
    # met1 vss shields. Draw every link as long as the longest, so that the ring
    # closure and the other three load their middle nodes alike (a route down to a
    # link and the drop from it add up to the same length at every level)
    link_y = {pos: res2_y - 1.4 - pos * 1.2 for pos in range(4)}
    for k in range(5):
        shield_y = res2_y - 0.8 - k * 1.2
        hbar(canvas, "met1", shield_y, vss_left, xs[4] + 1.0, 0.3)
        via1(canvas, vss_left, shield_y)
    links = []
    for pos, phase in enumerate(PHASES):
        net = STAGE2[phase][1]
        source = where[net[1:]]
        links.append((pos, net, xs[source] + M_X, xs[pos] + DROP_X))
    longest = max(abs(a - b) for _, _, a, b in links)
    middle = (xs[0] + xs[3] + RES_W) / 2
    for pos, net, source_x, drop_x in links:
        low, high = sorted((source_x, drop_x))
        if (low + high) / 2 < middle:
            high = low + longest
        else:
            low = high - longest
        hbar(canvas, "met1", link_y[pos], low, high, 0.3)
        via1(canvas, source_x, link_y[pos])
        via1(canvas, drop_x, link_y[pos])
        jx, jy = junction[net]
        vbar(canvas, "met2", jx, jy, link_y[pos], 0.3)

    # Stage 2 capacitors, tabs above for the drops from the links
    y = min(link_y.values()) - 1.1
    columns, y_bottom, (ring_left, ring_right) = mim_columns(canvas, xs, y, UNITS2, "top")
    ring2_y = y_bottom + 0.5
    tie_ring(canvas, vss_left, ring_left, ring2_y)
    tie_ring(canvas, vss_right, ring_right, ring2_y)
    outputs = {}
    for pos in range(4):
        column = columns[pos]
        tx, ty = column["tab"]
        vbar(canvas, "met2", tx, link_y[pos], ty, 0.3)
        px = xs[pos] + P_X
        hbar(canvas, "met4", column["pads"][0], column["cx"], px, 0.4)
        outputs[pos] = (px, spine_top[pos])

    # Dummy slice on the left, routed like a slice and tied to vss, so that slice 0
    # has the same neighbours as the other three
    x = xs[-1]
    mx, px = x + M_X, x + P_X
    upper, lower = heads[-1]
    joint_y = center(upper[0])[1]
    stack(canvas, mx, stack_y, "met2")
    vbar(canvas, "met4", mx, stack_y, stage1_pads[-1], 0.4)
    hbar(canvas, "met4", stage1_pads[-1], x + 1.43, mx, 0.4)
    vbar(canvas, "met2", mx, stack_y, joint_y, 0.3)
    canvas.box("met1", x + 0.9, center(lower[1])[1], x + 1.9, joint_y)
    hbar(canvas, "met1", joint_y, x + 1.9, mx, 0.3)
    via1(canvas, mx, joint_y)
    hy = center(lower[0])[1]
    stack(canvas, x + 2.0, hy)
    hbar(canvas, "met4", hy, x + 2.0, px, 0.4)
    vbar(canvas, "met4", px, hy, y_bottom + 0.3, 0.3)
    hbar(canvas, "met4", columns[0]["pads"][0], x + 1.43, px, 0.4)
    return outputs, y_bottom, track_y


# Core: filter above the four limiters, vss spines either side of the filter

LIMITER_PITCH = 23.4
LIMITERS = {"0": "in", "90": "qn", "180": "ip", "270": "qp"}


def draw_core(layout):
    core = layout.create_cell("helquad_core")
    canvas = Canvas(layout, core)
    limiter, ports = draw_limiter(layout)
    x0 = 0.0
    vss_left = x0 - PITCH - 1.2
    vss_right = x0 + 5 * PITCH
    x_left = vss_left - 1.0
    outputs, y, track_y = draw_filter(canvas, x0, 0.0, x_left, (vss_left, vss_right))

    # Output tracks on met3 between full-width vss shields. The outer slices take the
    # upper level and the inner ones the lower, so no route crosses another; the inner
    # tracks run on past their limiter to the outer tracks' length
    centre = (outputs[1][0] + outputs[2][0]) / 2
    drops = {pos: centre + (pos - 1.5) * LIMITER_PITCH for pos in range(4)}
    longest = max(abs(drops[pos] - outputs[pos][0]) for pos in range(4))
    levels = [y - 0.8 - k * 1.8 for k in range(5)]
    level = {0: levels[1], 3: levels[1], 1: levels[3], 2: levels[3]}
    box = limiter.dbbox()
    # Gap lines sit 0.4 um off centre, away from the next limiter's second capacitor
    gap_x = (drops[0] + box.right + drops[1] + box.left) / 2 - ports["in"][0] - 0.4
    gaps = [gap_x + k * LIMITER_PITCH for k in range(-1, 4)]
    x_start = gaps[0] - 0.5
    x_end = gaps[-1] + 0.5
    for k in (0, 2, 4):
        hbar(canvas, "met3", levels[k], x_start, x_end, 0.4)
        via2(canvas, vss_left, levels[k])
        via2(canvas, vss_right, levels[k])
    for pos in range(4):
        px, top = outputs[pos]
        side = 1 if drops[pos] > px else -1
        far = px + side * longest
        hbar(canvas, "met3", level[pos], px, far, 0.3)
        vbar(canvas, "met4", px, top, level[pos], 0.3)
        via3(canvas, px, level[pos])
        via3(canvas, drops[pos], level[pos])

    # Limiters, identical and in one orientation
    lim_y = levels[-1] - 1.5 - ports["in"][1] - 0.3
    rail_y = lim_y - 1.2
    vdd_y = lim_y + ports["vdd"][1] + 0.4
    hbar(canvas, "met1", rail_y, x_start, x_end, 0.29)
    canvas.box("met3", x_start, vdd_y - 0.25, x_end, vdd_y + 0.25)

    # Step the left spine over to the gap between the first two limiters. Every other
    # gap and both outer sides get the same vss line, because the spine alone put
    # 0.2 fF more on one limiter's second gate.
    step_y = levels[-1] - 0.6
    vbar(canvas, "met2", vss_left, step_y, 0.5, 0.3)
    hbar(canvas, "met2", step_y, vss_left, gap_x, 0.3)
    vbar(canvas, "met2", vss_right, levels[-1], 0.5, 0.3)
    for x in gaps:
        vbar(canvas, "met2", x, rail_y, step_y, 0.3)
        via1(canvas, x, rail_y)
    for pos, phase in enumerate(PHASES):
        x = drops[pos] - ports["in"][0]
        canvas.place(limiter, x, lim_y)
        ix, iy = ports["in"]
        vbar(canvas, "met4", drops[pos], level[pos], lim_y + iy, 0.4)
        vx, vy = ports["vss"]
        canvas.box("met1", x + vx - 0.25, rail_y, x + vx + 0.25, lim_y + vy + 0.2)
        dx, dy = ports["vdd"]
        via1(canvas, x + dx, vdd_y)
        via2(canvas, x + dx, vdd_y)
        ox, oy = ports["out"]
        vbar(canvas, "met2", x + ox, lim_y + oy, rail_y - 0.8, 0.29)
        canvas.label("met2", LIMITERS[phase], x + ox, rail_y - 0.6)

    # Port labels
    canvas.label("met1", "vss", x_start + 0.5, rail_y)
    canvas.label("met3", "vdd", x_start + 0.5, vdd_y)
    for net, port in (("in_p", "buf_p"), ("in_n", "buf_n"), ("ref", "ppf_ref")):
        canvas.label("met1", port, x_left + 0.2, track_y[net])
    return core


def main():
    layout = kdb.Layout()
    layout.dbu = 0.001
    draw_core(layout)
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/helquad_core.gds"
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout.write(target)
    print("wrote", target)


if __name__ == "__main__":
    main()
