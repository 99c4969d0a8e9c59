"""Wiring capacitance of extracted nets"""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path


class ExtractedError(RuntimeError):
    """An extracted netlist that cannot give the figure asked for."""


SUFFIXES = [("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
            ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]


def parse_value(word):
    """A SPICE number such as 3.9e-14, 2.5f or 1.2fF, in base units."""
    text = word.lower()
    value = None
    try:
        value = float(text)
    except ValueError:
        for suffix, scale in SUFFIXES:
            head, found, unit = text.partition(suffix)
            if found and unit in ("", "f"):
                try:
                    value = float(head) * scale
                except ValueError:
                    pass
                break
    if value is None or not math.isfinite(value):
        raise ExtractedError(f"unparsed value {word!r}")
    return value


# Read the netlist

def logical_lines(path):
    """(line number, text) of each statement, with + continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"{path}: no such netlist")
    statements = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise ExtractedError(f"{path}:{number}: continuation with nothing to continue")
            start, text = statements[-1]
            statements[-1] = (start, text + " " + line[1:].strip())
            continue
        statements.append((number, line))
    return statements


def capacitors(path):
    """Every capacitor element as (node, node, farads).

    Designed capacitors (the MIM units, which are subcircuit instances) are not
    elements and so are left out. Any statement that is neither a dot command
    nor an element is an error.
    """
    found = []
    for number, line in logical_lines(path):
        words = line.split()
        first = words[0][0]
        if first == ".":
            continue
        if not first.isalpha():
            raise ExtractedError(f"{path}:{number}: unparsed line {line[:60]!r}")
        if first.lower() != "c":
            continue
        if len(words) < 4:
            raise ExtractedError(f"{path}:{number}: capacitor without two nodes and a value: {line[:60]!r}")
        try:
            farads = parse_value(words[3])
        except ExtractedError as error:
            raise ExtractedError(f"{path}:{number}: {error}") from None
        if farads < 0:
            raise ExtractedError(f"{path}:{number}: negative capacitance {line[:60]!r}")
        found.append((words[1], words[2], farads))
    return found


# Sum per net

def net_capacitance(path, nets):
    """Total capacitance in farads on each named net.

    A capacitor between two named nets counts on both, and one with both ends
    on the same net counts on neither. A named net with no capacitor is an error.
    """
    totals = {net: 0.0 for net in nets}
    touched = set()
    for first, second, farads in capacitors(path):
        if first == second:
            continue
        for node in (first, second):
            if node in totals:
                totals[node] += farads
                touched.add(node)
    missing = [net for net in nets if net not in touched]
    if missing:
        raise ExtractedError(f"{path}: no capacitance on {', '.join(missing)}")
    return totals


# Split per net and per pair

RAILS = ("vdd", "vss")


def pair_wiring(path):
    """Capacitance in farads between each unordered pair of different nets."""
    pairs = {}
    for first, second, farads in capacitors(path):
        if first == second:
            continue
        pair = tuple(sorted((first, second)))
        pairs[pair] = pairs.get(pair, 0.0) + farads
    return pairs


def _wiring_by_net(path, to_rails):
    """Wiring capacitance of each signal net, in farads, to the rails or to the other signal nets."""
    totals = {}
    for (first, second), farads in pair_wiring(path).items():
        for net, other in ((first, second), (second, first)):
            if net not in RAILS:
                totals.setdefault(net, 0.0)
                if (other in RAILS) == to_rails:
                    totals[net] += farads
    return totals


def ground_wiring(path):
    """Wiring capacitance of each signal net to vss and vdd, both AC ground, in farads."""
    return _wiring_by_net(path, to_rails=True)


def signal_wiring(path):
    """Wiring capacitance of each signal net to every other signal net, in farads."""
    return _wiring_by_net(path, to_rails=False)


# Designed capacitors

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
KIT_MIM_PARAMETERS = {
    "camimc": "r+c/res_typical__cap_typical__lin.spice",
    "cpmimc": "r+c/res_typical__cap_typical__lin.spice",
    "m3_dw": "sky130_fd_pr__model__r+c.model.spice",
    "tol_m3": "r+c/res_typical__cap_typical.spice",
}

# Metal3 to substrate as Magic extracts it on sky130A, in F/um2 and F/um
PLATE_AREA = 12.37e-18
PLATE_EDGE = 40.99e-18

# Met3 bottom plate, 0.14 um beyond the MIM on every side
PLATE_MARGIN = 0.28


@dataclass
class Mim:
    """One cap_mim_m3_1 instance: met4 top plate net, met3 bottom plate net, size in um."""

    name: str
    top: str
    bottom: str
    width: float
    length: float
    count: int = 1

    @property
    def nets(self):
        return tuple(sorted((self.top, self.bottom)))


def mims(path):
    """Every cap_mim_m3_1 instance of the netlist, top plate first as Magic writes it."""
    found = []
    for number, line in logical_lines(path):
        words = line.split()
        if MIM_MODEL not in words:
            continue
        if words[0][0].lower() != "x" or words.index(MIM_MODEL) != 3:
            raise ExtractedError(f"{path}:{number}: MIM without exactly two terminals: {line[:60]!r}")
        sizes = {}
        for word in words[4:]:
            key, found_equals, value = word.partition("=")
            if not found_equals or key.lower() not in ("w", "l", "m"):
                raise ExtractedError(f"{path}:{number}: unknown MIM parameter {word!r}")
            try:
                sizes[key.lower()] = float(value)
            except ValueError:
                raise ExtractedError(f"{path}:{number}: unparsed MIM size {word!r}") from None
        if "w" not in sizes or "l" not in sizes:
            raise ExtractedError(f"{path}:{number}: MIM without w and l: {line[:60]!r}")
        if min(sizes.values()) <= 0 or not all(math.isfinite(value) for value in sizes.values()):
            raise ExtractedError(f"{path}:{number}: MIM size out of range: {line[:60]!r}")
        count = sizes.get("m", 1.0)
        if count != int(count):
            raise ExtractedError(f"{path}:{number}: MIM multiplier not a whole number: {line[:60]!r}")
        found.append(Mim(words[0], words[1], words[2], sizes["w"], sizes["l"], int(count)))
    return found


def kit_mim_model(pdk_root=None, variant="sky130A"):
    """Typical-corner cap_mim_m3_1 parameters read from the kit's ngspice models.

    camimc is in F/um2 and cpmimc in F/um; m3_dw and tol_m3, the drawn-to-effective
    width change, are returned in um.
    """
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ExtractedError("PDK_ROOT is not set, so the MIM model can't be read")
    folder = Path(pdk_root) / variant / "libs.tech" / "ngspice"
    model = {}
    for name, file in KIT_MIM_PARAMETERS.items():
        path = folder / file
        if not path.is_file():
            raise ExtractedError(f"{path}: no such kit file")
        match = re.search(rf"^\+?\s*{name}\s*=\s*([^\s;]+)", path.read_text(), re.MULTILINE | re.IGNORECASE)
        if not match:
            raise ExtractedError(f"{path}: no {name}")
        try:
            model[name] = parse_value(match.group(1))
        except ExtractedError as error:
            raise ExtractedError(f"{path}: {name}: {error}") from None
    model["m3_dw"] *= 1e6
    model["tol_m3"] *= 1e6
    return model


def mim_capacitance(mim, model):
    """Designed capacitance in farads, as the kit's model computes it at the typical corner."""

    # Narrow each side as the kit's model does, as the schematic's unit sizes assume
    shrink = model["m3_dw"] + model["tol_m3"]
    width = mim.width + shrink
    length = mim.length + shrink
    return mim.count * (model["camimc"] * width * length + model["cpmimc"] * 2 * (width + length))


def bottom_plate(mim):
    """Estimated capacitance of the met3 bottom plate to substrate, in farads.

    The plate is taken as PLATE_MARGIN wider and longer than the drawn MIM. Magic
    already counts this plate in the net's extracted wiring.
    """
    width = mim.width + PLATE_MARGIN
    length = mim.length + PLATE_MARGIN
    return mim.count * (PLATE_AREA * width * length + PLATE_EDGE * 2 * (width + length))


def bottom_plates(path):
    """Estimated bottom-plate capacitance on each net, in farads."""
    totals = {}
    for mim in mims(path):
        totals[mim.bottom] = totals.get(mim.bottom, 0.0) + bottom_plate(mim)
    return totals


def parallel_wiring(path):
    """Wiring capacitance between the two nets of each MIM, one entry a net pair, in farads.

    Each pair is counted once however many units it has, and MIMs with both
    plates on one net (dummies) are left out.
    """
    pairs = pair_wiring(path)
    return {mim.nets: pairs.get(mim.nets, 0.0) for mim in mims(path) if mim.top != mim.bottom}
