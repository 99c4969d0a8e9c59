# Device kinds for the drawn blocks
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
    x0 = snap((x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2)
    y0 = snap((y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            cx = x0 + i * (size + space)
            cy = y0 + j * (size + space)
            canvas.box(layer, cx, cy, cx + size, cy + size)


def mcon(canvas, x, y):
    """li to met1 contact, centred on x, y."""
    canvas.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    canvas.box("li", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    canvas.box("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def via1(canvas, x, y):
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


def stack(canvas, x, y, bottom="met1"):
    """met1 (or met2) up to met4 at one point, with met3 grown to its minimum area."""
    if bottom == "met1":
        via1(canvas, x, y)
    via2(canvas, x, y)
    via3(canvas, x, y)
    canvas.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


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


# MIM capacitor (cap_mim_m3_1): capm on a met3 bottom plate, via3 to the met4 top plate

def mim(canvas, x, y, width, length=None, vias=None):
    """width along x, length along y; returns the met3 plate and met4 top boxes.

    Without vias the top plate is a full via3 array under met4 spanning the capm.
    With vias (centres) met4 covers only their cluster.
    """
    length = width if length is None else length
    canvas.box("capm", x, y, x + width, y + length)
    plate = canvas.box("met3", x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14)
    if vias is None:
        centres = []
        spans = []
        for extent, start in ((width, x), (length, y)):
            count = max(1, int((extent - 2 * 0.14 + 0.2) // 0.4))
            span = count * 0.2 + (count - 1) * 0.2
            spans.append((snap(start + (extent - span) / 2), count))
        (x0, nx), (y0, ny) = spans
        vias = [(x0 + 0.1 + i * 0.4, y0 + 0.1 + j * 0.4) for i in range(nx) for j in range(ny)]
    for vx, vy in vias:
        canvas.box("via3", vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)
    xs = [vx for vx, _ in vias]
    ys = [vy for _, vy in vias]
    top = canvas.box("met4", min(xs) - 0.165, min(ys) - 0.165, max(xs) + 0.165, max(ys) + 0.165)
    return plate, top


# MOS transistor, fingers upright, source columns first and last

SD = 0.29


def mos_width(length, fingers):
    """Diffusion width of a device drawn by mos()."""
    return SD + fingers * (length + SD)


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
    diff_w = mos_width(length, fingers)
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


# Substrate and well taps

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


# Straight wires

def wire(canvas, layer, points, width):
    """Manhattan path through the points, square ends grown by half the width."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        canvas.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def m1(canvas, *points):
    wire(canvas, "met1", points, 0.26)


def m2(canvas, *points):
    wire(canvas, "met2", points, 0.26)


def hbar(canvas, layer, y, x1, x2, width):
    """Horizontal wire, ends grown by half the width."""
    half = width / 2
    canvas.box(layer, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)


def vbar(canvas, layer, x, y1, y2, width):
    half = width / 2
    canvas.box(layer, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)


def center(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
