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


def read_values(paths):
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
                if corner not in CORNERS:
                    raise TableError(f"{path}:{number}: unknown corner in {entry['where']!r}")
                values.setdefault(entry["row"], {}).setdefault(corner, []).append(value)
    return values


def cell(found):
    if not found:
        return ""
    if len(found) == 1:
        return f"{found[0]:.4g}"
    return " to ".join(f"{value:.4g}" for value in (min(found), max(found)))


def table(rows, values):
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Source |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, bench, about, limit, unit, stretch in rows:
        found = values.get(name, {})
        about = about + (" (stretch)" if stretch else "")
        cells = [cell(found.get(corner, [])) or "not run" for corner in CORNERS]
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
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    unknown = sorted(set(values) - {name for name, *_ in rows})
    if unknown:
        print(f"results_table: figures of rows that no configuration holds: {unknown}", file=sys.stderr)
        return 1

    path = ROOT / arguments.datasheet
    text = path.read_text()
    if START not in text or END not in text:
        print(f"results_table: {path} has no results markers", file=sys.stderr)
        return 1
    named = "/".join(Path(arguments.build).parts[-2:])
    note = (f"<!-- Generated by scripts/results_table.py from {named}/*/spec/values.csv "
            f"of {arguments.run}. Edit the script, not this table. -->")
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    path.write_text(head + START + "\n" + note + "\n\n" + table(rows, values) + "\n\n" + END + tail)
    print(f"wrote the results table of {len(rows)} rows into {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
