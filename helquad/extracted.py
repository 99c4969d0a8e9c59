"""Wiring capacitance of extracted nets"""

import math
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
