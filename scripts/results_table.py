#!/usr/bin/env python3
"""Datasheet results by corner"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
START = "<!-- results: begin -->"
END = "<!-- results: end -->"
CROSSINGS_START = "<!-- crossings: begin -->"
CROSSINGS_END = "<!-- crossings: end -->"
CROSSINGS_CONFIG = "signoff/helquad_crossings.toml"

# What each bench simulates, for the table's source column
SOURCES = {
    "function": "transistors, core extracted",
    "tuning": "transistors, core extracted",
    "quadrature": "transistors, core extracted",
    "mismatch": "transistors, core extracted",
    "startup": "transistors, core extracted",
    "powerup": "transistors, core extracted",
    "supply": "transistors, core extracted",
    "limiter_loop": "limiter schematic",
    "model": "model against transistors, core extracted",
    "phase_noise": "Leeson estimate from .noise, oscillator schematic",
    "core_alone": "extracted core alone",
}


class TableError(RuntimeError):
    """A figure file or limits file that gives no table."""


def read_rows(limits_paths):
    """Rows in the order of the limits files: (name, bench, about, limit words, unit, stretch)."""
    rows = []
    for path in limits_paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        for spec in data.get("spec", []):
            try:
                bench = spec["figure"].split(".")[0]
                limit = " and ".join(f"{word} {spec[key]:g}" for key, word in (("min", "at least"), ("max", "at most"))
                                     if key in spec)
                rows.append((spec["name"], bench, spec["about"], limit, spec.get("unit", ""),
                             bool(spec.get("stretch"))))
            except (KeyError, AttributeError) as error:
                raise TableError(f"{path}: row without {error}") from None
    return rows


def read_corners(path):
    """Corner names of a configuration, in its order."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    corners = [corner.get("name") for corner in data.get("corner", [])]
    if not corners or None in corners:
        raise TableError(f"{path}: no named corner")
    return corners


def read_values(paths, corners=CORNERS):
    """{row: {corner: [values]}} from signoff's values.csv files; a missing or garbled file fails."""
    values = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such figure file")
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: no row, where and value columns")
            for number, entry in enumerate(reader, 2):
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}:{number}: unparsed value {entry.get('value')!r}") from None
                corner = re.split(r"[ ,]", entry["where"] or "", maxsplit=1)[0]
                if corner not in corners:
                    raise TableError(f"{path}:{number}: unknown corner in {entry['where']!r}")
                values.setdefault(entry["row"], {}).setdefault(corner, []).append(value)
    return values


def cell(found):
    if not found:
        return ""
    if len(found) == 1:
        return f"{found[0]:.4g}"
    return " to ".join(f"{value:.4g}" for value in (min(found), max(found)))


def table(rows, values, corners=CORNERS):
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " | Source |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    for name, bench, about, limit, unit, stretch in rows:
        found = values.get(name, {})
        about = about + (" (stretch)" if stretch else "")
        cells = [cell(found.get(corner, [])) or "not run" for corner in corners]
        lines.append(f"| {about} | {limit} | {unit} | " + " | ".join(cells) + f" | {SOURCES.get(bench, bench)} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="words naming the run, put in the table's heading note")
    parser.add_argument("--build", default="build/signoff", help="signoff's build folder of that run")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    arguments = parser.parse_args()

    build = Path(arguments.build)
    print(f"reading figures under {build}", flush=True)
    try:
        rows = read_rows([ROOT / "signoff/helquad.limits.toml", ROOT / "signoff/helquad.toml",
                          ROOT / "signoff/helquad_core.toml"])
        values = read_values([build / "helquad/spec/values.csv", build / "helquad_core/spec/values.csv"])
        crossing_rows = read_rows([ROOT / CROSSINGS_CONFIG])
        crossing_corners = read_corners(ROOT / CROSSINGS_CONFIG)
        crossing_values = read_values([build / f"{Path(CROSSINGS_CONFIG).stem}/spec/values.csv"], crossing_corners)
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    for held, found in ((rows, values), (crossing_rows, crossing_values)):
        unknown = sorted(set(found) - {name for name, *_ in held})
        if unknown:
            print(f"results_table: figures of rows that no configuration holds: {unknown}", file=sys.stderr)
            return 1

    path = ROOT / arguments.datasheet
    named = "/".join(Path(arguments.build).parts[-2:])
    note = (f"<!-- Generated by scripts/results_table.py from {named}/*/spec/values.csv "
            f"of {arguments.run}. Edit the script, not this table. -->")
    try:
        text = path.read_text()
        text = between(text, START, END, note + "\n\n" + table(rows, values))
        text = between(text, CROSSINGS_START, CROSSINGS_END,
                       note + "\n\n" + table(crossing_rows, crossing_values, crossing_corners))
    except (OSError, TableError) as error:
        print(f"results_table: {path}: {error}", file=sys.stderr)
        return 1
    path.write_text(text)
    print(f"wrote the results tables of {len(rows)} and {len(crossing_rows)} rows into {path}", flush=True)
    return 0


def between(text, start, end, body):
    """Text with what lies between the two markers replaced by body."""
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise TableError(f"no single pair of markers {start} and {end}")
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    return head + start + "\n" + body + "\n\n" + end + tail


if __name__ == "__main__":
    sys.exit(main())
