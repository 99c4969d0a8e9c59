#!/usr/bin/env python3
# helquad_core layout
import os
import sys

import klayout.db as kdb

from devices import (HEAD, SD, Canvas, bias_resistor, center, hbar, limiter_mim, m1, m2, mcon, mim, mos,
                     res_high_po, snap, stack, tap, vbar, via1, via2, via3)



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
