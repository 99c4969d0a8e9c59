#!/usr/bin/env python3
"""Mismatch split by block"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from crossings import CrossingError, parse_log, shell, table
from mismatch_slow import read_sample, summarize

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/helquad.toml"
BENCH = "mismatch"
POST = ["python3", "benches/post_function.py", "--signed"]
FIGURE = "phase_error_signed_deg"
CORNERS = ("tt", "ss_cold", "ss_hot")
SAMPLES = 16
JOBS = 3
OUT = "build/split"
DOC = "doc/mismatch_split.md"

# A kit device's own mismatch term divides by sqrt(w l mult), and mult enters nothing else,
# so a huge mult silences one instance while its random draw is still taken in order.
SILENT = "mult=1e12"
GROUPS = ("limiters", "filter", "buffer", "oscillator")
GROUP_TITLES = {"limiters": "Limiter chains", "filter": "Filter", "buffer": "Buffer",
                "oscillator": "VCO, capacitor bank and bias", "inverter1": "Inverter 1",
                "inverter2": "Inverter 2", "inverter3": "Inverter 3", "inverters45": "Inverters 4 and 5",
                "passives": "Limiter MIMs and resistors"}
STAGES = ("inverter1", "inverter2", "inverter3", "inverters45", "passives")
STAGE_GATES = {"xfront_gate": "inverter1", "xsecond_gate": "inverter2", "o2": "inverter3",
               "xchain_o3": "inverters45", "xchain_o4": "inverters45"}
LIMITER_GATE = re.compile(r"^xlim\d+_(\w+)$")
BLOCK_GROUPS = {"helquad_buffer": "buffer", "helquad_vco": "oscillator", "helquad_capbank": "oscillator",
                "helquad_bias": "oscillator", "helquad_coil": "oscillator"}
DEVICE = re.compile(r"^x\S*\s.*\b(sky130_fd_pr__\w+)", re.IGNORECASE)


def statements(text):
    """Netlist statements with their continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def stage_of(statement):
    """The limiter stage of one extracted device, from the net on its gate."""
    kind = DEVICE.match(statement).group(1)
    if "fet_" in kind:
        match = LIMITER_GATE.match(statement.split()[2])
        if not match or match.group(1) not in STAGE_GATES:
            raise CrossingError(f"limiter transistor with no known gate net: {statement}")
        return STAGE_GATES[match.group(1)]
    return "passives"


def group_of(block, statement, stages=False):
    """The group of one kit device inside a subcircuit."""
    if block == "helquad_core":
        kind = DEVICE.match(statement).group(1)
        if kind.startswith("sky130_fd_pr__res_high_po_2p85"):
            return "filter"
        # A MIM with no limiter net on either plate is a filter unit or one of its dummies
        if kind == "sky130_fd_pr__cap_mim_m3_1" and not any(net.startswith("xlim") for net in statement.split()[1:3]):
            return "filter"
        return stage_of(statement) if stages else "limiters"
    if block in BLOCK_GROUPS:
        return BLOCK_GROUPS[block]
    raise CrossingError(f"kit device in {block or 'the top level'}, which belongs to no group: {statement}")


def silence(text, keep, groups=GROUPS):
    """The cells with every kit device outside group keep silenced, and the count of each group."""
    if keep not in groups:
        raise CrossingError(f"no group {keep}")
    stages = groups != GROUPS
    block = None
    lines, counts = [], dict.fromkeys(groups, 0)
    for statement in statements(text):
        words = statement.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if block is not None:
                raise CrossingError(f"subcircuit {words[1]} opens inside {block}")
            block = words[1]
        elif head == ".ends":
            block = None
        elif DEVICE.match(statement):
            if re.search(r"\bmult\s*=", statement, re.IGNORECASE):
                raise CrossingError(f"device already carries mult: {statement}")
            group = group_of(block, statement, stages)
            if group in counts:
                counts[group] += 1
            if group != keep:
                statement += " " + SILENT
        lines.append(statement)
    if block is not None:
        raise CrossingError(f"subcircuit {block} never ends")
    missing = [group for group, count in counts.items() if count == 0]
    if missing:
        raise CrossingError(f"no kit device found for {', '.join(missing)}")
    return "\n".join(lines) + "\n", counts


def run_group(sample, keep, out, groups=GROUPS, reuse=False):
    """One sample rerun with mismatch on one group, and its signed phase error."""
    folder = out / keep / sample.name
    if reuse and (folder / "post.log").is_file():
        return read_figure(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cells, _ = silence((sample / "cells.spice").read_text(), keep, groups)
    (folder / "cells.spice").write_text(cells)
    shutil.copy(sample / "run.sp", folder / "run.sp")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(out / "spice"), SIGNOFF_DIR=str(folder))
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment).returncode
    if status != 0:
        raise CrossingError(f"{folder}: ngspice exited with {status}")
    post = subprocess.run(POST, cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise CrossingError(f"{folder}: post exited with {post.returncode}")
    return read_figure(folder)


def read_figure(folder):
    """The signed phase error of one rerun's post log."""
    figures = parse_log((folder / "post.log").read_text(errors="replace"), str(folder / "post.log"))
    if FIGURE not in figures:
        raise CrossingError(f"{folder}: no {FIGURE}")
    return figures[FIGURE].low


def whole_run(corner, samples, jobs, out, reuse=False):
    """Every sample of one corner with mismatch on all blocks."""
    corner_out = out / corner
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", str(corner_out)]
    if reuse and len(list((corner_out / "spec" / BENCH).glob(f"{corner}_sample_*/post.log"))) == samples:
        status = "not run, the earlier run's folders read again"
    else:
        print(f"split: {' '.join(command)}", flush=True)
        status = subprocess.run(command, cwd=ROOT, capture_output=True, text=True).returncode
    folders = sorted((corner_out / "spec" / BENCH).glob(f"{corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) != samples:
        raise CrossingError(f"{corner}: {len(folders)} sample folders, {samples} expected")
    full = {}
    for folder in folders:
        figures, _ = read_sample(folder, figure=FIGURE)
        full[folder.name] = figures[FIGURE].low
    print(f"split: {corner} whole run done (signoff exited with {status})", flush=True)
    return folders, full


def split_corner(corner, folders, jobs, out, groups=GROUPS, reuse=False):
    """Each sample rerun with the mismatch of each group alone."""
    samples = len(folders)
    results = {group: {} for group in groups}
    tasks = [(folder, group) for group in groups for folder in folders]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_group, folder, group, out / corner, groups, reuse): (folder.name, group)
                   for folder, group in tasks}
        for done, future in enumerate(futures, 1):
            name, group = futures[future]
            results[group][name] = future.result()
            if done % samples == 0:
                print(f"split: {corner} {done}/{len(tasks)} reruns done", flush=True)
    return results


def corner_rows(full, results, groups=GROUPS):
    """Sigma, mean and the share of the whole variance of each group."""
    whole = summarize(list(full.values()))
    nominal = whole["mean"]
    rows = []
    total = 0.0
    for group in groups:
        values = [results[group][name] for name in full]
        stats = summarize(values)
        total += stats["sigma"] ** 2
        rows.append([GROUP_TITLES[group], f"{stats['mean']:.3f}", f"{stats['sigma']:.3f}",
                     f"{100 * stats['sigma'] ** 2 / whole['sigma'] ** 2:.0f}"])
    rows.append(["Every device", f"{nominal:.3f}", f"{whole['sigma']:.3f}", "100"])
    rows.append(["Sum of the groups' variances", "", f"{total ** 0.5:.3f}",
                 f"{100 * total / whole['sigma'] ** 2:.0f}"])
    return rows


def write_doc(path, record):
    lines = [
        "<!-- Generated by scripts/mismatch_split.py (make mismatch-split). Edit the script, not this file. -->",
        "",
        "# Mismatch split by block",
        "",
        f"Each sample of the {BENCH} bench of {CONFIG} (whole IP, code 8, vtune = vdd/2, helquad_core extracted, "
        "the other blocks schematic) is run again with the mismatch of one group of devices alone. The other "
        "devices carry mult=1e12, which enters the kit's models only in the mismatch term, so their draws are "
        "still taken in order and silenced, and each group sees exactly the draws that it has in the whole run. "
        "The limiter chains are every device of the extracted core but the filter's 2.85 um resistors and "
        "its capacitor units and dummies, the MIMs with no limiter net. The split by limiter stage sorts each extracted transistor by the net on its "
        "gate.",
        "",
        f"The figures below come from `{record['command']}`, run on {record['date']} in "
        f"{record['minutes']:.0f} minutes on commit {record['commit']}."
        + (" With --reuse it read the runs that an earlier call of the same command left in its output folder, "
           "and simulated only what was missing." if record["reuse"] else "")
        + " Sigma is the sample sigma (n - 1) of the signed phase error over "
        f"{record['samples']} samples a corner, and the share is the group's variance over the whole run's.",
        "",
    ]
    for title, rows in record["tables"]:
        lines += [f"## {title}", ""]
        lines += table(["Mismatch on", "Mean (deg)", "Sigma (deg)", "Share of variance (%)"], rows)
        lines += [""]
    lines += ["## Failures", ""]
    lines += [f"- {failure}" for failure in record["failures"]] or ["None."]
    lines += [""]
    Path(path).write_text("\n".join(lines))


def commit_words():
    """The commit that the cells come from, and whether the tracked files differ from it."""
    commit = shell(["git", "rev-parse", "--short", "HEAD"])
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=ROOT).returncode != 0
    return f"{commit}, with changes to tracked files" if changed else f"{commit}, unchanged"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Split the whole IP's mismatch sigma by block.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--stages", nargs="*", default=["ss_hot"], help="corners also split by limiter stage")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--reuse", action="store_true", help="read the runs that an earlier call left in --out")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be 2 or more")
    os.chdir(ROOT)
    out = ROOT / args.out
    start = time.monotonic()
    record = {"command": " ".join(["python3", "scripts/mismatch_split.py"] + (sys.argv[1:] if argv is None else argv)),
              "date": shell(["date", "-u", "+%Y-%m-%d %H:%M UTC"]), "samples": args.samples, "tables": [],
              "failures": [], "commit": commit_words(), "reuse": args.reuse}
    for corner in args.corners:
        try:
            folders, full = whole_run(corner, args.samples, args.jobs, out, args.reuse)
            results = split_corner(corner, folders, args.jobs, out, reuse=args.reuse)
            record["tables"].append((f"{corner}, by block", corner_rows(full, results)))
            if corner in args.stages:
                results = split_corner(corner, folders, args.jobs, out, STAGES, args.reuse)
                record["tables"].append((f"{corner}, by limiter stage", corner_rows(full, results, STAGES)))
        except (CrossingError, OSError) as error:
            record["failures"].append(f"{corner}: {error}")
            print(f"split: {corner} failed: {error}", flush=True)
    record["minutes"] = (time.monotonic() - start) / 60
    write_doc(args.doc, record)
    print(f"split: wrote {args.doc}", flush=True)
    return 1 if record["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
