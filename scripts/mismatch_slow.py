#!/usr/bin/env python3
"""Mismatch at the slow corners"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from crossings import CrossingError, load_corners, parse_log, parse_view, read_toml, shell, table, views

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/helquad.toml"
LIMITS = "signoff/helquad.limits.toml"
BENCH = "mismatch"
CORNERS = ("ss_cold", "ss_hot")
ROW = "phase_error_mismatch"
FIGURE = "phase_error_deg"
SAMPLES = 30
JOBS = 4
OUT = "build/crossings/mismatch_slow"
DOC = "doc/mismatch_slow.md"
SIDE_FIGURES = [("frequency_ghz", "Frequency (GHz)"), ("imbalance_db", "Imbalance (dB)"),
                ("ppf_out_peak_mv", "Filter output (mV)"), ("swing_min_mv", "Swing (mV)")]
SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)
CIRCUIT = re.compile(r"^Circuit:\s*\*\s*run at (.*?)\s*$", re.MULTILINE)


def summarize(values):
    """Mean, sample sigma and mean -/+ 3 sigma of the samples."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise CrossingError(f"{values.size} samples, at least 2 needed")
    if not np.all(np.isfinite(values)):
        raise CrossingError("a sample is not finite")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma,
            "least": float(values.min()), "greatest": float(values.max())}


def corner_words(corner):
    """The conditions as signoff writes them on the title of a run's deck."""
    words = f"{corner['process']}, {corner['vdd']:g} v, {corner['temp']:g} c"
    if "res" in corner:
        words += f", res {corner['res']}, cap {corner['cap']}"
    return words


def read_sample(folder, corner=None, figure=FIGURE):
    """Figures and seed of one sample's run folder."""
    post = folder / "post.log"
    deck = folder / "run.sp"
    log = folder / "run.log"
    for path in (post, deck):
        if not path.is_file():
            raise CrossingError(f"{path}: no such file")
    figures = parse_log(post.read_text(errors="replace"), str(post))
    if figure not in figures:
        raise CrossingError(f"{post}: no {figure}")
    if figures[figure].low != figures[figure].high:
        raise CrossingError(f"{post}: {figure} printed twice with different values")
    match = SEED.search(deck.read_text(errors="replace"))
    if not match:
        raise CrossingError(f"{deck}: no seed")
    if corner is not None:
        title = CIRCUIT.search(log.read_text(errors="replace")) if log.is_file() else None
        if not title or title.group(1).lower() != corner_words(corner):
            raise CrossingError(f"{log}: not run at {corner_words(corner)}")
    return figures, int(match.group(1))


def collect(spec_folder, samples, corner=None, bench=BENCH, name=None):
    """Every sample's figures and seed, and the failures of those that gave none."""
    name = name or (corner["name"] if corner else "ss_cold")
    results, failures = {}, []
    for number in range(1, samples + 1):
        folder = spec_folder / bench / f"{name}_sample_{number}"
        try:
            results[number] = read_sample(folder, corner)
        except CrossingError as error:
            failures.append(f"sample {number} gave no figure: {error}")
    found = len(list(spec_folder.glob(f"{bench}/{name}_sample_*")))
    if found != samples:
        failures.append(f"{found} sample folders, {samples} expected")
    seeds = [seed for _, seed in results.values()]
    if len(set(seeds)) != len(seeds):
        failures.append("two samples share a seed")
    return results, failures


def run_samples(command, spec_folder, samples, corner):
    """Run signoff and report the samples as their post logs appear."""
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    reported = -1
    while True:
        try:
            output, _ = process.communicate(timeout=30)
            break
        except subprocess.TimeoutExpired:
            finished = len(list(spec_folder.glob(f"{BENCH}/{corner}_sample_*/post.log")))
            if finished != reported:
                print(f"mismatch: {corner} {finished}/{samples} samples done", flush=True)
                reported = finished
    return process.returncode, output


def verdict_of(row, stats, failures):
    if stats is None:
        return "could not be judged, because no two samples gave a figure"
    if failures:
        return "could not be judged, because not every sample gave a figure"
    inside = stats["low"] >= row["min"] and stats["high"] <= row["max"]
    return "is met" if inside else "is missed"


def corner_section(record, run):
    """Statistics and samples of one corner."""
    row, corner, stats, results = record["row"], run["corner"], run["stats"], run["results"]
    limits = f"{row['min']:g} to {row['max']:g} {row.get('unit', '')}".strip()
    passives = f"res {corner.get('res', 'nominal')}, cap {corner.get('cap', 'nominal')}"
    lines = [f"## {corner['name']}", "",
             f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {passives}. "
             f"`{' '.join(run['signoff'])}` exited with {run['status']} after {run['minutes']:.1f} minutes. "
             f"Netlists: {run['view'] or 'not named by signoff'}.", "", "### Failures", ""]
    lines += [f"- {failure}" for failure in run["failures"]] or ["None."]
    lines += ["", "### Statistics", ""]
    if stats is not None:
        body = [["Samples with a figure", str(len(results))],
                ["Mean", f"{stats['mean']:.4f}"],
                ["Sigma (n - 1)", f"{stats['sigma']:.4f}"],
                ["Mean - 3 sigma", f"{stats['low']:.4f}"],
                ["Mean + 3 sigma", f"{stats['high']:.4f}"],
                ["Least sample", f"{stats['least']:.4f}"],
                ["Greatest sample", f"{stats['greatest']:.4f}"]]
        lines += table(["Signed phase error", "deg"], body) + [""]
    lines += [f"The goal of {limits} on mean -/+ 3 sigma {verdict_of(row, stats, run['failures'])} "
              f"at {corner['name']}.", "", "### Samples", ""]
    body = []
    for number in range(1, record["samples"] + 1):
        if number not in results:
            body.append([str(number), "", "no figure"] + [""] * len(SIDE_FIGURES))
            continue
        figures, seed = results[number]
        side = [figures[name].text if name in figures else "" for name, _ in SIDE_FIGURES]
        body.append([str(number), str(seed), figures[FIGURE].text] + side)
    lines += table(["Sample", "Seed", "Phase error (deg)"] + [title for _, title in SIDE_FIGURES], body)
    return lines + [""]


def write_doc(path, record):
    layouts = record["layouts"]
    origin = ("Every figure comes from the schematic with estimated wire loads, because the configuration "
              "lists no layout." if not layouts else
              f"Figures of {', '.join(layouts)} come from its extracted layout, as the configuration lists it. "
              "The rest come from the schematic with estimated wire loads.")
    lines = [
        "<!-- Generated by scripts/mismatch_slow.py (make mismatch-slow). Edit the script, not this file. -->",
        "",
        "# Mismatch at the slow corners",
        "",
        f"This record holds {record['samples']} fixed-seed mismatch samples of the whole IP at each slow corner, "
        f"untrimmed at code 8 and vtune = vdd/2, from the {BENCH} bench of {CONFIG}. Mismatch alone is drawn, "
        f"with the process held at its corner. CI samples row {ROW} at tt only, and the same limits are the "
        f"project's own goal at {' and '.join(CORNERS)}, so these runs are outside CI. {origin}",
        "",
        "To renew the record, run `make mismatch-slow` from the project root.",
        "",
        f"The figures below come from `{record['command']}`, run on {record['date']}. The signed phase error "
        f"is the {FIGURE} that the bench prints with its sign.",
        "",
    ]
    for run in record["runs"]:
        lines += corner_section(record, run)
    Path(path).write_text("\n".join(lines))


def run_corner(name, corner, samples, jobs, out):
    """One corner's samples, gathered and summarized."""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", name, "--samples", str(samples),
               "-j", str(jobs), "--out", f"{out}/{name}"]
    print(f"mismatch: {' '.join(command)}", flush=True)
    start = time.monotonic()
    try:
        status, output = run_samples(command, ROOT / out / name / "spec", samples, name)
    except OSError as error:
        status, output = f"no start ({error})", ""
    minutes = (time.monotonic() - start) / 60
    print(f"mismatch: {name} signoff exited with {status} after {minutes:.1f} minutes", flush=True)
    (ROOT / out / name).mkdir(parents=True, exist_ok=True)
    (ROOT / out / name / "signoff.log").write_text(output)
    results, failures = collect(ROOT / out / name / "spec", samples, corner)
    stats = None
    if len(results) >= 2:
        stats = summarize([results[number][0][FIGURE].low for number in sorted(results)])
    else:
        failures.append(f"{len(results)} samples gave a figure, at least 2 needed")
    return {"corner": corner, "signoff": command, "status": status, "minutes": minutes, "results": results,
            "failures": failures, "stats": stats, "view": parse_view(output)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run fixed-seed mismatch samples of the whole IP at the slow corners.")
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be 2 or more")
    os.chdir(ROOT)

    # Read the row and the corners
    try:
        rows = {spec["name"]: spec for spec in read_toml(LIMITS).get("spec", [])}
        row = rows[ROW]
        if row["figure"] != f"{BENCH}.{FIGURE}":
            raise CrossingError(f"row {ROW} judges {row['figure']}, not {BENCH}.{FIGURE}")
        corners = load_corners(LIMITS)
        missing = [name for name in CORNERS if name not in corners]
        if missing:
            raise CrossingError(f"no corner {', '.join(missing)} in {LIMITS}")
        layouts = views(read_toml(CONFIG))
        date = shell(["date", "-u", "+%Y-%m-%d %H:%M UTC"])
    except (CrossingError, KeyError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2

    # Run and summarize each corner
    runs = [run_corner(name, dict(corners[name], name=name), args.samples, args.jobs, args.out) for name in CORNERS]
    command_words = ["python3", "scripts/mismatch_slow.py"] + (sys.argv[1:] if argv is None else argv)
    record = {"command": " ".join(command_words), "date": date, "row": row, "runs": runs, "layouts": layouts,
              "samples": args.samples}
    write_doc(args.doc, record)
    print(f"mismatch: wrote {args.doc}", flush=True)
    verdicts = []
    for run in runs:
        stats = run["stats"]
        if stats is not None:
            print(f"mismatch: {run['corner']['name']} mean {stats['mean']:.3f}, sigma {stats['sigma']:.3f}, "
                  f"mean - 3 sigma {stats['low']:.3f}, mean + 3 sigma {stats['high']:.3f} deg", flush=True)
        for failure in run["failures"]:
            print(f"  {run['corner']['name']}: {failure}")
        verdicts.append(verdict_of(row, stats, run["failures"]))
    return 0 if all(verdict == "is met" for verdict in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
