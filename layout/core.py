#!/usr/bin/env python3
# helquad_core layout
import math
import os
import sys

import klayout.db as kdb

from devices import (GRID, HEAD, Canvas, center, hbar, m1, m2, mcon, mim, mos, mos_width, res_high_po,
                     snap, stack, tap, vbar, via1, via2, via3)

CELLS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells")


def read_subcircuits(path):
    """Elements of each subcircuit as name: (nets, parameters)."""
    circuits = {}
    current = None
    with open(path) as netlist:
        for line in netlist:
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                current = circuits.setdefault(words[1], {})
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                nets = [word for word in words[1:] if "=" not in word]
                parameters = dict(word.split("=") for word in words[1:] if "=" in word)
                current[words[0].lower()] = (nets, parameters)
    return circuits


# Limiter, one cell placed four times

def read_limiter(path=os.path.join(CELLS, "helquad_limiter.spice")):
    """Inverter sizes (w, l, nf) by row, coupling MIM sizes (w, l) and bias resistor sizes (w, l)
    of both self-biased stages."""
    circuits = read_subcircuits(path)
    owners = {"front": "helquad_limiter_front", "second": "helquad_limiter_second",
              "chain": "helquad_limiter_chain"}
    missing = [name for name in owners.values() if name not in circuits]
    if missing:
        raise SystemExit(f"{path}: no subcircuit {', '.join(missing)}")

    def size(owner, element, keys):
        try:
            parameters = circuits[owners[owner]][element][1]
            return tuple(float(parameters[key]) if key != "nf" else int(parameters[key]) for key in keys)
        except KeyError:
            raise SystemExit(f"{path}: {element} of {owners[owner]} lacks one of {', '.join(keys)}") from None

    rows = {}
    for row, owner in (("1", "front"), ("2", "second"), ("3", "chain"), ("4", "chain"), ("5", "chain")):
        rows[row] = tuple(size(owner, f"x{kind}{row}", ("w", "l", "nf")) for kind in "np")
    coupling = {owner: size(owner, "xcc", ("w", "l")) for owner in ("front", "second")}
    bias = {}
    for owner in ("front", "second"):
        first, second = (size(owner, element, ("w", "l")) for element in ("xrf1", "xrf2"))
        if first != second:
            raise SystemExit(f"{path}: the bias resistors of {owners[owner]} differ, which the pair can't draw")
        bias[owner] = first
    return rows, coupling, bias


ROWS, COUPLING, BIAS = read_limiter()

# Rows run nfet, gap, pfet from left to right. The gap column carries the gate contacts of
# rows 3 to 5 and the links from one drain to the next gate. Rows 1 and 2 take their gate
# contacts at the nfet's outer end, nearest their bias resistors.
NFET_RIGHT = 2.81
GAP_X = 3.08
PFET_LEFT = 3.4
RES_PITCH = 1.0

# From a gate contact up to the capm above it, past the met3 island on the contact:
# capm keeps 1.34 um from met3 of another net
CAPM_CLEAR = 0.3 + 1.34 + 0.01


def bias_pair(canvas, gate_x, out_x, centre_y, size, join):
    """Two bias resistors in series, top heads centred on centre_y and bottom heads joined
    on met1 or, where the join crosses the inverter rows, on met3. Returns the centre x of
    the gate's and the output's top heads and the pair's bottom edge."""
    width, length = size
    y = snap(centre_y - HEAD / 2) - HEAD - snap(length - 0.16)
    gate = res_high_po(canvas, gate_x, y, width, length)
    out = res_high_po(canvas, out_x, y, width, length)
    ends = (center(gate[0]), center(out[0]))
    if join == "met1":
        m1(canvas, *ends)
    else:
        for x, y_join in ends:
            via1(canvas, x, y_join)
            via2(canvas, x, y_join)
        hbar(canvas, "met3", ends[0][1], ends[0][0], ends[1][0], 0.3)
    return center(gate[1])[0], center(out[1])[0], y - 0.2


def top_plate_drop(canvas, capm_x, capm_y, x, y):
    """Three via3 on the capm's lower edge near x, met4 down to a stack at (x, y) on a gate contact.

    The top plate is reached only at its edge, because met4 spread over the bottom plate
    extracts as 84 aF/um2 more on the gate node.
    """
    cluster_x = max(x, snap(capm_x + 0.7))
    vias = [(cluster_x + dx, capm_y + 0.3) for dx in (-0.4, 0.0, 0.4)]
    vbar(canvas, "met4", x, y, capm_y + 0.3, 0.4)
    hbar(canvas, "met4", capm_y + 0.3, x, cluster_x, 0.4)
    canvas.box("met3", x - 0.25, y - 0.3, x + 0.25, y + 0.3)
    via3(canvas, x, y)
    via2(canvas, x, y)
    via1(canvas, x, y)
    return vias


def draw_limiter(layout):
    """Returns the limiter cell and its port points (in on met3/met4, out on met2, rails on met1)."""
    cell = layout.create_cell("helquad_limiter")
    canvas = Canvas(layout, cell)
    (w1, l1), (w2, l2) = COUPLING["front"], COUPLING["second"]

    # Columns: taps, resistor pairs outside them
    n_widest = max(mos_width(n[1], n[2]) for n, _ in ROWS.values())
    p_widest = max(mos_width(p[1], p[2]) for _, p in ROWS.values())
    vss_x2 = NFET_RIGHT - n_widest - 0.4
    vdd_x1 = PFET_LEFT + p_widest + 0.47
    vss_x, vdd_x = vss_x2 - 0.25, vdd_x1 + 0.25
    middle = (vss_x2 + vdd_x1) / 2
    gate_inner = vss_x2 - 0.5 - 1.0
    out_inner = vdd_x1 + 0.5 + 0.9

    # Inverter rows 5 to 2 from the bottom up, then the second coupling MIM, then row 1
    finger_max = max(max(n[0] / n[2], p[0] / p[2]) for n, p in ROWS.values())
    pitch = finger_max + 2.0
    tops = {}
    y_top = 2.22 + finger_max + 0.86 + 0.5
    for row in ("5", "4", "3", "2"):
        tops[row] = y_top
        y_top += pitch
    gate2_y = tops["2"] + 0.165
    capm2_y = snap(gate2_y + CAPM_CLEAR)
    row1_finger = max(ROWS["1"][0][0] / ROWS["1"][0][2], ROWS["1"][1][0] / ROWS["1"][1][2])
    tops["1"] = capm2_y + l2 + 0.14 + 0.3 + 0.86 + row1_finger + 0.22

    rows = {}
    for row, (nsize, psize) in ROWS.items():
        y_top = tops[row]
        fn = nsize[0] / nsize[2]
        fp = psize[0] / psize[2]
        strap_y = y_top - 0.22 - min(fn, fp) / 2
        n = mos(canvas, NFET_RIGHT - mos_width(nsize[1], nsize[2]), y_top - 0.22 - fn, "n", *nsize, strap_y=strap_y)
        p = mos(canvas, PFET_LEFT, y_top - 0.22 - fp, "p", *psize, strap_y=strap_y)
        canvas.box("li", n["gate"][2] - 0.1, n["gate"][1], p["gate"][0] + 0.1, n["gate"][3])
        contact_x = GAP_X if row not in ("1", "2") else snap(n["gate"][0] + 0.2)
        mcon(canvas, contact_x, (n["gate"][1] + n["gate"][3]) / 2)
        canvas.box("met2", n["drain"][0], strap_y - 0.13, p["drain"][2], strap_y + 0.13)
        canvas.box("met1", vss_x, n["source"][1], n["source"][0] + 0.1, n["source"][3])
        canvas.box("met1", p["source"][2] - 0.1, p["source"][1], vdd_x, p["source"][3])
        canvas.box("lvtn", n["diff"][2], y_top - 0.53 - max(fn, fp), p["diff"][0], y_top + 0.53)
        rows[row] = {"gate_y": (n["gate"][1] + n["gate"][3]) / 2, "gate_x": contact_x, "strap_y": strap_y,
                     "strap_x": (n["drain"][0] + 0.13, p["drain"][2] - 0.13),
                     "bottom": min(n["source"][1], p["source"][1]), "top": y_top + 0.35}

    # Direct links, drain of one row to the gate of the next
    for upper, lower in (("2", "3"), ("3", "4"), ("4", "5")):
        via1(canvas, GAP_X, rows[upper]["strap_y"])
        m1(canvas, (GAP_X, rows[upper]["strap_y"]), (GAP_X, rows[lower]["gate_y"]))

    # Rails: substrate taps under vss on the left, well taps under vdd on the right
    rail_bottom = rows["5"]["bottom"] - 0.4
    rail_top = rows["1"]["top"]
    # The strips stop beside the second coupling MIM and narrow met1 links carry the rails
    # past it, because full strips along its plate put 0.4 fF more on d
    for low, high in ((rail_bottom, rows["2"]["top"]), (rows["1"]["bottom"] - 0.4, rail_top)):
        tap(canvas, vss_x2 - 0.5, low, vss_x2, high, "p")
        tap(canvas, vdd_x1, low, vdd_x1 + 0.5, high, "n")
    canvas.box("met1", vss_x2 - 0.5, rows["2"]["top"] - 0.2, vss_x2 - 0.24, rows["1"]["bottom"])
    canvas.box("met1", vdd_x1 + 0.24, rows["2"]["top"] - 0.2, vdd_x1 + 0.5, rows["1"]["bottom"])
    canvas.box("nwell", PFET_LEFT - 0.2, rail_bottom - 0.2, vdd_x1 + 0.7, rail_top + 0.2)

    # Second coupling MIM between rows 1 and 2, inside the rails; bottom plate (d) up to the
    # drain strap of row 1, top plate (g2) down to the gate of row 2
    capm2_x = snap(middle - w2 / 2)
    vias = top_plate_drop(canvas, capm2_x, capm2_y, rows["2"]["gate_x"], rows["2"]["gate_y"])
    mim(canvas, capm2_x, capm2_y, w2, l2, vias)
    strap1 = rows["1"]["strap_y"]
    via2(canvas, GAP_X, strap1)
    vbar(canvas, "met3", GAP_X, strap1, capm2_y + l2, 0.4)

    # Input coupling MIM above row 1: bottom plate (in) up to a via3 tab, top plate (g1)
    # down to the gate of row 1
    capm1_x = snap(middle - w1 / 2)
    capm1_y = snap(rows["1"]["gate_y"] + CAPM_CLEAR)
    vias = top_plate_drop(canvas, capm1_x, capm1_y, rows["1"]["gate_x"], rows["1"]["gate_y"])
    plate1, _ = mim(canvas, capm1_x, capm1_y, w1, l1, vias)
    in_x, in_y = snap(middle), plate1[3] + 0.4
    vbar(canvas, "met3", in_x, plate1[3] - 0.1, in_y, 0.5)
    via3(canvas, in_x, in_y)

    # Bias pairs straddle the rows, gate resistors on the left and output resistors on the
    # right, so each gate's route crosses only its own nfet and no output resistor stands
    # beside a gate resistor. The second pair takes the inner columns and ends below the
    # rows, joined on met1; the first ends beside the rows and is joined on met3 over them.
    strap2 = rows["2"]["strap_y"]
    g2_x, o2_res_x, bottom2 = bias_pair(canvas, gate_inner, out_inner, (rows["2"]["gate_y"] + strap2) / 2,
                                        BIAS["second"], "met1")
    g1_x, d_res_x, bottom1 = bias_pair(canvas, gate_inner - RES_PITCH, out_inner + RES_PITCH,
                                       (rows["1"]["gate_y"] + strap1) / 2, BIAS["front"], "met3")
    for x, y, end in ((g1_x, rows["1"]["gate_y"], rows["1"]["gate_x"]), (g2_x, rows["2"]["gate_y"], rows["2"]["gate_x"]),
                      (d_res_x, strap1, rows["1"]["strap_x"][1]), (o2_res_x, strap2, rows["2"]["strap_x"][1])):
        hbar(canvas, "met2", y, x, end, 0.26)
        via1(canvas, x, y)

    # Output, down to the bottom edge
    out_x = 5.5
    out_y = min(bottom1, bottom2)
    m2(canvas, (out_x, rows["5"]["strap_y"]), (out_x, out_y))

    ports = {"in": (in_x, in_y), "out": (out_x, out_y), "vss": (vss_x, rail_bottom), "vdd": (vdd_x, rail_bottom)}
    return cell, ports


# Filter: four slices side by side, one for each phase, with a dummy slice at each end.
# A slice holds its stage 1 capacitor as a column of units, its stage 1 and stage 2
# resistors stacked, and its stage 2 capacitor as a column of units. Keep the 0 and 180
# degree slices outside and the 90 and 270 degree slices inside: each pair is then
# symmetric about the centre, so a linear gradient moves the pair's halves in
# opposite directions and the quadrature only in second order.
PHASES = ["0", "90", "270", "180"]
INPUTS = ["in_p", "ref", "in_n"]


def read_filter(path=os.path.join(CELLS, "helquad_ppf.spice")):
    """Nets, unit counts and sizes of each leg, from the filter's schematic.

    The drawing follows the schematic, so LVS compares the drawing against itself only
    where the drawing code places or wires something wrongly. Returns the stage 1
    capacitor nets, the stage 2 capacitor nets, the stage 1 resistors' input nets, the
    unit counts and unit sizes (w, l) of both stages and the resistor size (w, l).
    """
    circuits = read_subcircuits(path)
    if "helquad_ppf" not in circuits:
        raise SystemExit(f"{path}: no subcircuit helquad_ppf")
    legs = {"xc1": {}, "xc2": {}, "xr1": {}, "xr2": {}}
    sizes = {group: set() for group in legs}
    for name, (nets, parameters) in circuits["helquad_ppf"].items():
        group, _, rest = name.partition("_")
        phase = rest.split("_")[0]
        if group not in legs or phase not in PHASES or len(nets) < 2:
            raise SystemExit(f"{path}: unexpected element {name}")
        try:
            sizes[group].add((float(parameters["w"]), float(parameters["l"])))
        except KeyError:
            raise SystemExit(f"{path}: {name} has no w or l") from None
        legs[group].setdefault(phase, []).append((nets[0], nets[1]))
    for group, found in sizes.items():
        if len(found) != 1:
            raise SystemExit(f"{path}: {group} units of different sizes, which the drawing can't place")
    if sizes["xr1"] != sizes["xr2"]:
        raise SystemExit(f"{path}: stage 1 and stage 2 resistors differ, which the stacked rows can't draw")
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
    counts = (counts["xc1"].pop(), counts["xc2"].pop())
    units = (sizes["xc1"].pop(), sizes["xc2"].pop())
    return stage1, stage2, inputs, counts, units, sizes["xr1"].pop()


STAGE1, STAGE2, RES1_INPUT, (UNITS1, UNITS2), (UNIT1, UNIT2), (RES_W, RES_L) = read_filter()

# Slice pitch leaves room for a shield between one slice's spine and the next column;
# at 4.2 um without shields the 90 and 270 degree outputs coupled by 0.8 fF
PITCH = 5.0
ROW = 2.75  # unit pitch in a column, the capm spacing no less than the kit's 0.84
PLATE = 0.14
RING_GAP = 1.2  # between bottom plates of different nets
SHORT = 1.0
TAB = 0.75

# Offsets in a slice: the middle node's route and the output's spine run in the gap
# right of the slice's devices, the capacitor plate drops just left of them, and a
# vss shield in the capacitor arrays parts each spine from the next slice's column
M_X = 3.3
P_X = 2.9
SHIELD_X = 4.75
DROP_X = 2.75
STUB_X = 1.0


def mim_columns(canvas, xs, y_top, rows, unit, tab):
    """Unit columns at slice positions 0 to 3 inside a ring of shorted dummies.

    Each active column's bottom plates are one met3 sheet with a tab (top or bottom)
    for the via2 of its drop, and its top plates share a met4 strap. Returns the
    columns (tab point, pad heights) and the ring's bottom edge.
    """
    # Column centres sit on the grid, so an odd capm width puts the extra grid step on the left
    width, length = unit
    west = math.ceil(width / 2 / GRID - 1e-6) * GRID
    east = snap(width - west)
    cx = {pos: x + 1.43 for pos, x in xs.items()}
    ring_top = y_top - SHORT - PLATE - length
    plate_top = ring_top - PLATE - RING_GAP - (TAB if tab == "top" else 0.0)
    active = [plate_top - PLATE - length - r * ROW for r in range(rows)]
    plate_bottom = active[-1] - PLATE
    ring_bottom = plate_bottom - RING_GAP - (TAB if tab == "bottom" else 0.0) - PLATE - length
    edge_bottom = ring_bottom - PLATE - SHORT
    left = cx[-1] - west - PLATE - SHORT
    right = cx[4] + east + PLATE + SHORT

    # Ring of dummies, plates merged, each top plate shorted to the ring outside its capm
    canvas.box("met3", left, ring_top - PLATE, right, y_top)
    canvas.box("met3", left, edge_bottom, right, ring_bottom + length + PLATE)
    canvas.box("met3", left, edge_bottom, cx[-1] + east + PLATE, y_top)
    canvas.box("met3", cx[4] - west - PLATE, edge_bottom, right, y_top)
    for pos in xs:
        for y, side in ((ring_top, 1), (ring_bottom, -1)):
            mim(canvas, cx[pos] - west, y, width, length)
            vy = y + length + 0.7 if side > 0 else y - 0.7
            via3(canvas, cx[pos], vy)
            vbar(canvas, "met4", cx[pos], snap(y + length / 2), vy, 0.4)
    for pos, side in ((-1, -1), (4, 1)):
        for y in active:
            mim(canvas, cx[pos] - west, y, width, length)
            vx = cx[pos] + side * (west + 0.7)
            via3(canvas, vx, snap(y + length / 2))
            hbar(canvas, "met4", snap(y + length / 2), cx[pos], vx, 0.4)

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
            mim(canvas, cx[pos] - west, y, width, length)
        canvas.box("met3", cx[pos] - west - PLATE, plate_bottom, cx[pos] + east + PLATE, plate_top)
        pads = [snap(y + length / 2) for y in active]
        vbar(canvas, "met4", cx[pos], pads[0], pads[-1], 0.6)
        edge = plate_top if tab == "top" else plate_bottom
        step = 1 if tab == "top" else -1
        # Keep the tab's step onto the plate no narrower than met3's 0.3 um width
        tab_left = min(xs[pos] + 2.2, cx[pos] + east + PLATE - 0.3)
        canvas.box("met3", tab_left, edge, xs[pos] + 3.0, edge + step * TAB)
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
    columns, y, (ring_left, ring_right) = mim_columns(canvas, xs, y_top, UNITS1, UNIT1, "bottom")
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
    res2_y = res1_y - height + HEAD

    # Resistors: one segment a leg, stage 1 above stage 2 on one poly strip whose middle
    # head is the middle node, dummies at both ends
    canvas.box("rpm", xs[-1] - 0.2, res2_y - 0.2, xs[4] + RES_W + 0.2, res_top + 0.2)
    canvas.box("psdm", xs[-1] - 0.11, res2_y - 0.11, xs[4] + RES_W + 0.11, res_top + 0.11)
    canvas.box("npc", xs[-1] - 0.095, res2_y - 0.095, xs[4] + RES_W + 0.095, res_top + 0.095)
    heads = {}
    for pos, x in xs.items():
        heads[pos] = (res_high_po(canvas, x, res1_y, RES_W, RES_L, implants=False),
                      res_high_po(canvas, x, res2_y, RES_W, RES_L, implants=False))
    for pos, spine in ((-1, vss_left), (4, vss_right)):
        for hx, hy in sorted({center(head) for pair in heads[pos] for head in pair}):
            hbar(canvas, "met1", hy, spine, hx, 0.3)
            via1(canvas, spine, hy)

    # Stage 1 inputs up to their tracks; middle nodes from the shared heads
    junction = {}
    for pos, phase in enumerate(PHASES):
        upper = heads[pos][0]
        x = xs[pos]
        net = RES1_INPUT[phase]
        top_y = center(upper[1])[1]
        via1(canvas, x + STUB_X, top_y)
        vbar(canvas, "met2", x + STUB_X, top_y, track_y[net], 0.3)
        via1(canvas, x + STUB_X, track_y[net])
        reach[net] = max(reach[net], x + STUB_X + 0.3)

        joint_y = center(upper[0])[1]
        hbar(canvas, "met1", joint_y, x + 1.9, x + M_X, 0.3)
        via1(canvas, x + M_X, joint_y)
        junction[STAGE1[phase][0]] = (x + M_X, joint_y)

    # Draw both drive tracks as long as the longer, so in_p and in_n load alike
    reach["in_p"] = reach["in_n"] = max(reach["in_p"], reach["in_n"])
    for net, y in track_y.items():
        hbar(canvas, "met1", y, x_left, reach[net], 0.3)
    for pos, phase in enumerate(PHASES):
        vbar(canvas, "met2", xs[pos] + M_X, stack_y, center(heads[pos][0][0])[1], 0.3)

    # Outputs: stack up from each stage 2 resistor's bottom head to a met4 spine, which
    # leaves the column's top pad and resumes at its bottom pad, the strap carrying it between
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
    columns, y_bottom, (ring_left, ring_right) = mim_columns(canvas, xs, y, UNITS2, UNIT2, "top")
    ring2_y = y_bottom + 0.5
    tie_ring(canvas, vss_left, ring_left, ring2_y)
    tie_ring(canvas, vss_right, ring_right, ring2_y)
    outputs = {}
    for pos in range(4):
        column = columns[pos]
        tx, ty = column["tab"]
        vbar(canvas, "met2", tx, link_y[pos], ty, 0.3)
        px = xs[pos] + P_X
        first, last = column["pads"][0], column["pads"][-1]
        vbar(canvas, "met4", px, spine_top[pos], first, 0.3)
        hbar(canvas, "met4", first, column["cx"], px, 0.4)
        hbar(canvas, "met4", last, column["cx"], px, 0.4)
        outputs[pos] = (px, last)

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
    hbar(canvas, "met1", joint_y, x + 1.9, mx, 0.3)
    via1(canvas, mx, joint_y)
    hy = center(lower[0])[1]
    stack(canvas, x + 2.0, hy)
    hbar(canvas, "met4", hy, x + 2.0, px, 0.4)
    first, last = columns[0]["pads"][0], columns[0]["pads"][-1]
    vbar(canvas, "met4", px, hy, first, 0.3)
    vbar(canvas, "met4", px, last, y_bottom + 0.3, 0.3)
    hbar(canvas, "met4", first, x + 1.43, px, 0.4)
    hbar(canvas, "met4", last, x + 1.43, px, 0.4)
    return outputs, y_bottom, track_y


# Core: filter above the four limiters, vss spines either side of the filter

# Room between limiters for a vss line on met1 and met2, because one limiter's d resistor
# beside the next one's g1 resistor coupled 0.18 fF and moved the quadrature by a degree
LIMITER_GAP = 1.6

# The inner tracks run this much past the outer tracks' length, because at equal length
# the inner outputs extracted 0.08 fF less in all than the outer ones
INNER_TRIM = 0.8
LIMITERS = {"0": "in", "90": "qn", "180": "ip", "270": "qp"}


def draw_core(layout):
    core = layout.create_cell("helquad_core")
    canvas = Canvas(layout, core)
    limiter, ports = draw_limiter(layout)
    x0 = 0.0
    vss_left = x0 - PITCH - 1.2
    vss_right = 2 * (x0 + 1.5 * PITCH + P_X) - vss_left
    x_left = vss_left - 1.0
    outputs, y, track_y = draw_filter(canvas, x0, 0.0, x_left, (vss_left, vss_right))

    # Limiter row centred under the filter's outputs at the limiter's own width
    box = limiter.dbbox()
    pitch = snap(box.width() + LIMITER_GAP)
    centre = (outputs[1][0] + outputs[2][0]) / 2
    drops = {pos: centre + (pos - 1.5) * pitch for pos in range(4)}
    longest = max(abs(drops[pos] - outputs[pos][0]) for pos in range(4))

    # Output tracks on met3 above a full-width vss shield. The outer slices take the
    # upper level and the inner ones the lower, so no route crosses another; the inner
    # tracks run on past their limiter to the outer tracks' length
    levels = [y - 1.4 - k * 1.8 for k in range(3)]
    level = {0: levels[0], 3: levels[0], 1: levels[1], 2: levels[1]}
    span = {0: longest, 3: longest, 1: longest + INNER_TRIM, 2: longest + INNER_TRIM}
    gap_x = drops[0] - ports["in"][0] + (box.right + box.left + pitch) / 2
    gaps = [gap_x + k * pitch for k in range(-1, 4)]
    x_start = gaps[0] - 0.5
    x_end = gaps[-1] + 0.5
    for pos in range(4):
        px, top = outputs[pos]
        side = 1 if drops[pos] > px else -1
        hbar(canvas, "met3", level[pos], px, px + side * span[pos], 0.3)
        vbar(canvas, "met4", px, top, level[pos], 0.3)
        via3(canvas, px, level[pos])
        via3(canvas, drops[pos], level[pos])
    hbar(canvas, "met3", levels[-1], x_start, x_end, 0.4)
    via2(canvas, vss_left, levels[-1])
    via2(canvas, vss_right, levels[-1])

    # Shield between the levels along both tracks, tied down to the full-width shield
    # between the outer drop and the inner track's far end. Without it an outer output
    # coupled to its inner neighbour about twice as much as the two inner outputs do.
    shield_y = (levels[0] + levels[1]) / 2
    for outer, inner in ((0, 1), (3, 2)):
        side = 1 if drops[outer] > outputs[outer][0] else -1
        far = outputs[inner][0] + side * span[inner]
        hbar(canvas, "met3", shield_y, outputs[inner][0] - side * 0.4, drops[outer] + side * 0.4, 0.3)
        tie_x = (drops[outer] + far) / 2
        via3(canvas, tie_x, shield_y)
        vbar(canvas, "met4", tie_x, shield_y, levels[-1], 0.3)
        via3(canvas, tie_x, levels[-1])

    # Limiters, identical and in one orientation
    lim_y = levels[-1] - 1.2 - ports["in"][1]
    rail_y = lim_y - 1.2
    vdd_y = lim_y + ports["vdd"][1] + 0.4
    hbar(canvas, "met1", rail_y, x_start, x_end, 0.29)
    canvas.box("met3", x_start, vdd_y - 0.25, x_end, vdd_y + 0.25)

    # Step each spine over to the gap between the two limiters on its side. Every other
    # gap and both outer sides get the same vss line, because a spine alone put 0.2 fF
    # more on one limiter's second gate.
    step_y = levels[-1] - 0.6
    for spine, gap in ((vss_left, gaps[1]), (vss_right, gaps[3])):
        vbar(canvas, "met2", spine, step_y, 0.5, 0.3)
        hbar(canvas, "met2", step_y, spine, gap, 0.3)
    for x in gaps:
        vbar(canvas, "met2", x, rail_y, step_y, 0.3)
        vbar(canvas, "met1", x, rail_y, step_y - 0.3, 0.3)
        via1(canvas, x, step_y - 0.3)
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
