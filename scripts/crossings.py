#!/usr/bin/env python3
"""Corner crossings"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings/crossings.toml"
SIGNOFF_CONFIG = "signoff/helquad.toml"
CROSSINGS_CONFIG = "signoff/helquad_crossings.toml"
LIMITS = "signoff/helquad.limits.toml"
BLOCK_CONFIGS = "benches/blocks/*.toml"
DOC = "doc/crossings.md"
OUT = "build/crossings"
MAX_JOBS = 2
SHOWN = 30

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TOKEN = re.compile(rf"([A-Za-z_]\w*)=({NUMBER})(?:\.\.({NUMBER}))?")
MORE = re.compile(r"^(.*) and (\d+) more$")
LOG_LINE = re.compile(r"^\s*(?:[A-Za-z]+\d+\.|const\.)?([A-Za-z_]\w*)\s*=(.*)$")
LOG_VALUE = re.compile(rf"^\s*({NUMBER})((?:\s+(?:at|from|to|targ|trig)\s*=\s*{NUMBER})*)\s*$")
VIEW = re.compile(r"^Not a sign-off\.\s*(.*?);\s*runs in")
SETTINGS = ("vdd", "temp")


class CrossingError(RuntimeError):
    """Output or input that gives no figure."""


@dataclass(frozen=True)
class Figure:
    low: float
    high: float

    @property
    def text(self):
        return f"{self.low:.5g}" if self.low == self.high else f"{self.low:.5g}..{self.high:.5g}"


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str = ""
    corners: tuple = ()
    at: tuple = ()


@dataclass(frozen=True)
class Failure:
    text: str
    figure: str | None = None


@dataclass
class Run:
    bench: str
    corner: str
    status: int | None = None
    output: str = ""
    seconds: float = 0.0
    figures: dict = field(default_factory=dict)
    view: str = ""
    failures: list = field(default_factory=list)


# Read signoff's output

def result_line(output, bench, corner):
    """The text after 'BENCH CORNER:' in the output of `signoff sim`."""
    prefix = f"{bench} {corner}:"
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise CrossingError(f"{len(lines)} result lines for {bench} at {corner}, one expected")
    body = lines[0][len(prefix):].strip()
    if not body:
        raise CrossingError(f"{bench} at {corner}: empty result line")
    return body


def parse_summary(body):
    """Figures that signoff shows on its result line, and how many it left off."""
    more = 0
    match = MORE.match(body)
    if match:
        body, more = match.group(1), int(match.group(2))
    shown = {}
    for token in body.split(", "):
        match = TOKEN.fullmatch(token.strip())
        if not match:
            raise CrossingError(f"unparsed figure {token.strip()[:80]!r}")
        name, first, second = match.groups()
        if name in shown:
            raise CrossingError(f"{name} shown twice")
        shown[name] = (first, second if second is not None else first)
    return shown, more


def parse_log(text, source="log"):
    """Figures of an ngspice log or a post's output, one 'name = value' a line; a name printed again widens its range."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LOG_LINE.match(line)
        if not match:
            continue
        value = LOG_VALUE.match(match.group(2))
        if not value:
            raise CrossingError(f"{source}:{number}: unreadable figure {line.strip()[:80]!r}")
        reading = float(value.group(1))
        if not math.isfinite(reading):
            raise CrossingError(f"{source}:{number}: {match.group(1)} is not finite")
        values.setdefault(match.group(1), []).append(reading)
    return {name: Figure(min(readings), max(readings)) for name, readings in values.items()}


def agree(figures, shown, more):
    """Check the figures read from the logs against those that signoff shows."""
    names = list(figures)
    if len(names) != len(shown) + more:
        raise CrossingError(f"the logs hold {len(names)} figures, signoff counted {len(shown) + more}")
    if names[:len(shown)] != list(shown):
        raise CrossingError("the logs name other figures than signoff shows")
    for name, (low, high) in shown.items():
        figure = figures[name]
        if (f"{figure.low:.5g}", f"{figure.high:.5g}") != (low, high):
            raise CrossingError(f"{name} reads {figure.text} in the logs, signoff shows {low}..{high}")


def read_run(folder, post, command=False):
    """Every figure of one run, from its run.log (command.log for a command bench) and, for a bench with a
    post, post.log."""
    log = folder / ("command.log" if command else "run.log")
    if not log.is_file():
        raise CrossingError(f"{log}: no such file")
    figures = parse_log(log.read_text(errors="replace"), str(log))
    if post:
        post_log = folder / "post.log"
        if not post_log.is_file():
            raise CrossingError(f"{post_log}: no such file")
        figures.update(parse_log(post_log.read_text(errors="replace"), str(post_log)))
    if not figures:
        raise CrossingError(f"{folder}: no figure")
    return figures


def parse_view(output):
    for line in output.splitlines():
        match = VIEW.match(line)
        if match:
            return match.group(1)
    return ""


# Read configurations

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no such file")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def load_rows(paths):
    """Single-run rows of the given configurations that gate something, by name."""
    rows = {}
    for path in paths:
        for spec in read_toml(path).get("spec", []):
            if "samples" in spec or spec.get("stretch", False):
                continue
            if "min" not in spec and "max" not in spec:
                raise CrossingError(f"{path}: row {spec.get('name')} has no limit")
            at = tuple(sorted((key, tuple(value) if isinstance(value, list) else (value,))
                              for key, value in spec.get("at", {}).items()))
            row = Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                      tuple(spec.get("corners", ())), at)
            if row.name in rows:
                raise CrossingError(f"{path}: row {row.name} given twice")
            rows[row.name] = row
    return rows


def load_corners(path):
    corners = {corner["name"]: corner for corner in read_toml(path).get("corner", [])}
    if not corners:
        raise CrossingError(f"{path}: no corner")
    return corners


def rows_for(bench, figure, rows):
    return [row for row in rows.values() if row.figure == f"{bench}.{figure}"]


def row_applies(row, crossing, signoff_corners):
    """A row holds at a crossing of the process, supply and temperature that it is judged at."""
    at = dict(row.at)
    if set(at) - set(SETTINGS):
        return False
    if any(crossing[key] not in values for key, values in at.items()):
        return False
    if not row.corners:
        return True
    for name in row.corners:
        corner = signoff_corners.get(name)
        if corner is None:
            raise CrossingError(f"row {row.name} names corner {name}, which the limits do not define")
        if corner["process"] == crossing["process"] and all(
                key in at or corner[key] == crossing[key] for key in SETTINGS):
            return True
    return False


def owners(entries, paths):
    """The configuration that defines each bench with the same deck and post, by the crossings' bench name."""
    keys = ("deck", "command", "post", "cell")
    found = {}
    for entry in entries:
        matches = [(path, other) for path in paths for other in read_toml(path).get("bench", [])
                   if all(other.get(key) == entry.get(key) for key in keys)]
        if len(matches) != 1:
            where = ", ".join(str(path) for path, _ in matches) or "no configuration"
            raise CrossingError(f"bench {entry['name']} ({entry.get('deck') or entry.get('command')}) is defined "
                                f"in {where}, one expected")
        path, other = matches[0]
        found[entry["name"]] = (path, {**other, "name": entry["name"]})
    return found


def run_config(crossings_config, owner_config, benches, source=SIGNOFF_CONFIG):
    """The crossings' corners with the cells, views and benches of the owning configuration, as TOML."""
    lines = [f"# Written by scripts/crossings.py from {CONFIG} and {source}", ""]
    for key in ("kind", "kit", "name"):
        lines.append(f"{key} = {toml_value(crossings_config[key])}")
    tables = [("models", crossings_config.get("models")), ("library", owner_config.get("library"))]
    for name, table in tables:
        if table:
            lines += ["", f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in table.items()]
    arrays = [("corner", crossings_config.get("corner", [])), ("cell", owner_config.get("cell", [])),
              ("bench", benches)]
    for name, entries in arrays:
        for entry in entries:
            lines += ["", f"[[{name}]]"] + [f"{key} = {toml_value(value)}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"cannot write {value!r} as TOML")


# Judge

def limit_words(low, high, unit=""):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    return f"at most {high:g}{unit}"


def misses(figure, low, high):
    return (low is not None and figure.low < low) or (high is not None and figure.high > high)


def margin(figure, low, high):
    """Least distance inside the limits, negative outside; a range is judged at both ends."""
    room = math.inf
    if low is not None:
        room = min(room, figure.low - low)
    if high is not None:
        room = min(room, high - figure.high)
    return room


def worst(entries, low, high):
    """(where, figure) of least margin; the first such entry wins a tie."""
    if not entries:
        raise CrossingError("no figure to pick a worst from")
    return min(entries, key=lambda entry: margin(entry[1], low, high))


def judge(bench, corner, figures, expected, rows, crossing, signoff_corners):
    """Failures of one run that printed figures, in plain words."""
    failures = []
    wanted = list(expected) + [row.figure.split(".", 1)[1] for row in rows.values()
                               if row.figure.startswith(f"{bench}.") and row_applies(row, crossing, signoff_corners)]
    for name in dict.fromkeys(wanted):
        if name not in figures:
            failures.append(Failure(f"{bench} printed no {name} at {corner}", name))
    for name, figure in figures.items():
        for row in rows_for(bench, name, rows):
            if row_applies(row, crossing, signoff_corners) and misses(figure, row.low, row.high):
                failures.append(Failure(f"{bench} misses row {row.name} at {corner}: {name} = {figure.text} "
                                        f"({limit_words(row.low, row.high, row.unit)})", name))
    return failures


def expected_figures(results):
    """Names printed at any crossing, in printed order."""
    return list(dict.fromkeys(name for figures in results for name in figures))


def read_outcome(run, folder, post, command=False):
    """Figures and failures of one finished run."""
    run.view = parse_view(run.output)
    try:
        body = result_line(run.output, run.bench, run.corner)
    except CrossingError as error:
        run.failures.append(Failure(f"{run.bench} failed at {run.corner} (signoff exit {run.status}): {error}"))
        return
    if run.status != 0:
        run.failures.append(Failure(f"{run.bench} failed at {run.corner}: {body}"))
        return
    try:
        shown, more = parse_summary(body)
        figures = read_run(folder / "spec" / run.bench / run.corner, post, command)
        agree(figures, shown, more)
    except CrossingError as error:
        run.failures.append(Failure(f"{run.bench} gave no figure at {run.corner}: {error}"))
        return
    run.figures = figures


# Run signoff

def simulate(run, config, out):
    folder = out / "runs" / run.bench / run.corner
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config), run.bench, "--corner", run.corner, "-j", "1", "--out", str(folder)]
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        run.output = f"signoff could not start: {error}"
        return run
    run.seconds = time.monotonic() - start
    run.status = result.returncode
    run.output = result.stdout + result.stderr
    (folder.parent / f"{run.corner}.log").write_text(run.output)
    return run


def shell(command):
    try:
        return subprocess.run(command, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CrossingError(f"{' '.join(command)} failed: {error}") from None


def views(config):
    layouts = []
    for entry in [config.get("library", {})] + list(config.get("cell", [])):
        if "layout" in entry or "parasitics" in entry or "extracted" in entry:
            layouts.append(entry.get("name", "library"))
    return layouts


# Write the record

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def crossing_words(corner):
    passives = "nominal"
    if corner.get("res") or corner.get("cap"):
        passives = f"res {corner.get('res', 'nominal')}, cap {corner.get('cap', 'nominal')}"
    return [corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives]


def row_words(row, corners, crossings, signoff_corners):
    applies = [c for c in corners if row_applies(row, crossings[c], signoff_corners)]
    if not applies:
        return None
    scope = "" if len(applies) == len(corners) else f" at {', '.join(applies)}"
    return f"{row.name}: {limit_words(row.low, row.high, row.unit)}{scope}"


def bench_section(bench, deck, source, corners, runs, rows, signoff_corners, crossings):
    lines = [f"### {bench}", ""]
    seen = sorted({run.view for run in runs.values() if run.view})
    lines += [f"Deck {deck}, from {source}. Netlists: {'; '.join(seen) or 'not named by signoff'}.", ""]
    names = expected_figures([run.figures for run in runs.values()])
    names += [row.figure.split(".", 1)[1] for row in rows.values() if row.figure.startswith(f"{bench}.")
              and row.figure.split(".", 1)[1] not in names]
    body = []
    for name in names:
        limits = [words for row in rows_for(bench, name, rows)
                  if (words := row_words(row, corners, crossings, signoff_corners))]
        cells = []
        for corner in corners:
            run = runs[corner]
            figure = run.figures.get(name)
            if figure is None:
                cells.append("missing" if run.figures else "failed")
                continue
            missed = any(failure.figure == name for failure in run.failures)
            cells.append(f"**{figure.text}**" if missed else figure.text)
        body.append([name] + cells + ["<br>".join(limits)])
    if not body:
        body.append(["(none)"] + ["failed"] * len(corners) + [""])
    lines += table(["Figure"] + corners + ["Row"], body)
    seconds = ", ".join(f"{runs[c].seconds:.0f}" for c in corners)
    lines += ["", f"Wall time of each run in seconds, in column order: {seconds}.", ""]
    return lines


def worst_section(benches, corners, runs, rows, signoff_corners, crossings):
    body = []
    for bench in benches:
        for name in expected_figures([runs[bench][c].figures for c in corners]):
            for row in rows_for(bench, name, rows):
                entries = [(c, runs[bench][c].figures[name]) for c in corners
                           if name in runs[bench][c].figures and row_applies(row, crossings[c], signoff_corners)]
                if not entries:
                    continue
                where, figure = worst(entries, row.low, row.high)
                status = "missed" if misses(figure, row.low, row.high) else "met"
                body.append([f"{bench}.{name}", row.name, limit_words(row.low, row.high, row.unit),
                             figure.text, where, status])
    return table(["Figure", "Row", "Limit", "Worst", "At", "Status"], body)


def in_ci(config):
    """Words on the crossings that a sign-off configuration holds in CI as well."""
    if not config:
        return ""
    benches = ", ".join(bench["name"] for bench in config.get("bench", []))
    corners = " and ".join(corner["name"] for corner in config.get("corner", []))
    return f", but for the {benches} bench at {corners}, which {CROSSINGS_CONFIG} holds in CI as well"


def write_doc(path, record):
    corners = list(record["crossings"])
    layouts = record["layouts"]
    origin = ("Every figure comes from the schematic with estimated wire loads." if not layouts else
              f"The benches of {SIGNOFF_CONFIG} simulate {', '.join(layouts)} from its extracted layout, as that "
              "configuration lists it. Every other figure comes from the schematic with estimated wire loads.")
    failures = record["failures"]
    lines = [
        "<!-- Generated by scripts/crossings.py (make crossings). Edit the script, not this file. -->",
        "",
        "# Corner crossings",
        "",
        "The four sign-off corners of helquad leave out some crossings of process, supply, temperature and "
        "passives that the specification allows. This record holds the shortest bench of each block, run once "
        "at each of those crossings. These runs are outside CI" + in_ci(record["in_ci"]) + ". " + origin,
        "",
        "To renew the record, run `make crossings` from the project root. It runs every bench as "
        f"`signoff sim build/crossings/run_NAME.toml BENCH --corner CROSSING -j 1`, at most {record['jobs']} at "
        f"once. Each run configuration holds the corners of {CONFIG} with the cells, views and bench entry of "
        "the configuration that defines the bench (NAME), so a block bench sees the same netlists as in its "
        "own configuration.",
        "",
        f"The figures below come from `{record['command']}`, run on {record['date']} "
        f"({record['total']} runs, {record['minutes']:.0f} minutes).",
        "",
        "## Failures",
        "",
    ]
    lines += [f"- {failure.text}" for failure in failures] or ["None."]
    lines += ["", "## Crossings", ""]
    lines += table(["Name", "Process", "vdd (V)", "Temperature (C)", "Passives"],
                   [crossing_words(record["crossings"][c]) for c in corners])
    lines += [
        "",
        "A figure is held to every row of the limits, the sign-off configuration and the block configurations "
        "that names its bench and figure. A row with corners holds at a crossing that has the process, supply "
        "and temperature of one of them, whatever its passives, and a row with `at` holds where the crossing "
        "has those settings. Stretch rows and rows on mismatch samples are not judged here. Any other figure "
        "is printed as a value. A run that fails, or leaves out a figure that a row needs or that it prints at "
        "another crossing, is a failure.",
        "",
        "## Rows",
        "",
    ]
    lines += worst_section(record["benches"], corners, record["runs"], record["rows"], record["signoff_corners"],
                           record["crossings"])
    lines += ["", "## Figures", "",
              "Missed figures are in bold. A cell reads failed where the run gave no figure.", ""]
    for bench in record["benches"]:
        lines += bench_section(bench, record["decks"][bench], record["sources"][bench], corners,
                               record["runs"][bench], record["rows"], record["signoff_corners"], record["crossings"])
    lines += ["## Not run", "",
              "These benches were not run at the crossings: " + (", ".join(record["not_run"]) or "none") +
              ". No mismatch was sampled.", ""]
    Path(path).write_text("\n".join(lines))


# Main

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block benches at the corner crossings.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--bench", action="append", help="run only this bench (repeat for more)")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= (os.cpu_count() or 1):
        parser.error(f"--jobs must be 1 to {os.cpu_count() or 1}")
    os.chdir(ROOT)

    # Read the configurations
    try:
        config = read_toml(args.config)
        crossings = load_corners(args.config)
        signoff_corners = load_corners(LIMITS)
        signoff = read_toml(SIGNOFF_CONFIG)
        held_in_ci = read_toml(CROSSINGS_CONFIG)
        block_configs = sorted(ROOT.glob(BLOCK_CONFIGS))
        rows = load_rows([LIMITS, SIGNOFF_CONFIG, args.config] + block_configs)
        date = shell(["date", "-u", "+%Y-%m-%d %H:%M UTC"])
        benches = [bench["name"] for bench in config.get("bench", [])]
        if not benches:
            raise CrossingError(f"{args.config} lists no bench")
        if args.bench:
            if unknown := set(args.bench) - set(benches):
                raise CrossingError(f"{args.config} has no bench {', '.join(sorted(unknown))}")
            benches = [bench for bench in benches if bench in args.bench]
        found = owners([bench for bench in config["bench"] if bench["name"] in benches],
                       [Path(SIGNOFF_CONFIG)] + [path.relative_to(ROOT) for path in block_configs])
        entries = {name: entry for name, (_, entry) in found.items()}
        decks = {name: entries[name].get("deck") or entries[name].get("command") for name in benches}
        out = ROOT / args.out
        out.mkdir(parents=True, exist_ok=True)

        # Write one run configuration for each owning configuration, with its own cells and views
        run_paths, sources = {}, {}
        for path in dict.fromkeys(path for path, _ in found.values()):
            owned = [entry for path_of, entry in found.values() if path_of == path]
            run_path = out / f"run_{Path(path).stem}.toml"
            run_path.write_text(run_config(config, read_toml(path), owned, path))
            for entry in owned:
                run_paths[entry["name"]] = run_path.relative_to(ROOT)
                sources[entry["name"]] = path
    except (CrossingError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    others = [signoff] + [read_toml(path) for path in block_configs]
    not_run = sorted({bench["name"] for other in others for bench in other.get("bench", [])} - set(benches))

    # Run every bench at every crossing, longest first
    order = {"tuning": 0, "startup": 1, "function": 2}
    runs = [Run(bench, corner) for bench in sorted(benches, key=lambda b: order.get(b, 3)) for corner in crossings]
    print(f"crossings: {len(benches)} benches at {len(crossings)} crossings, {len(runs)} runs, {args.jobs} at once",
          flush=True)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(simulate, run, run_paths[run.bench], out) for run in runs]
        for done, future in enumerate(futures, 1):
            run = future.result()
            print(f"[{done}/{len(runs)}] {run.bench} at {run.corner}: exit {run.status}, {run.seconds:.0f} s",
                  flush=True)
    minutes = (time.monotonic() - start) / 60

    # Read and judge every run
    by_bench = {bench: {} for bench in benches}
    for run in runs:
        by_bench[run.bench][run.corner] = run
        read_outcome(run, out / "runs" / run.bench / run.corner, "post" in entries[run.bench],
                     "command" in entries[run.bench])
    failures = []
    for bench in benches:
        expected = expected_figures([run.figures for run in by_bench[bench].values()])
        for corner in crossings:
            run = by_bench[bench][corner]
            if run.figures:
                run.failures += judge(bench, corner, run.figures, expected, rows, crossings[corner], signoff_corners)
            failures += run.failures

    # Write the record
    command = " ".join(["python3", "scripts/crossings.py"] + (sys.argv[1:] if argv is None else argv))
    record = {"command": command, "date": date, "jobs": args.jobs, "configs": run_paths,
              "crossings": crossings, "signoff_corners": signoff_corners, "benches": benches, "decks": decks,
              "runs": by_bench, "rows": rows, "failures": failures, "not_run": not_run, "total": len(runs),
              "minutes": minutes, "layouts": views(signoff), "sources": sources, "in_ci": held_in_ci}
    write_doc(args.doc, record)
    print(f"crossings: wrote {args.doc}, {len(failures)} failures", flush=True)
    for failure in failures:
        print(f"  {failure.text}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
