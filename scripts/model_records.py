#!/usr/bin/env python3
"""Model records"""

import argparse
import math
import multiprocessing
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

# Hold numpy's linear algebra to one thread a process, so that the draws' workers use one core each
os.environ.update(OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from crossings import CrossingError, load_corners, parse_view, read_run, read_toml, shell, table  # noqa: E402
from mismatch_slow import CIRCUIT, SEED, corner_words, summarize  # noqa: E402

from helquad import model  # noqa: E402

CONFIG = "signoff/helquad.toml"
LIMITS = "signoff/helquad.limits.toml"
PARTS_CONFIG = "benches/blocks/parts_mismatch.toml"
LIMITER_CONFIG = "benches/blocks/limiter_mismatch.toml"
CORE_CONFIG = "benches/blocks/core.toml"
OUT = "build/records"
DOC = "doc/model_records.md"
JOBS = 2
TYPICAL = "tt"

BAND = (2.400e9, 2.442e9, 2.4835e9)
FINE = tuple(np.linspace(2.400e9, 2.4835e9, 9))
SPREADS = tuple(round(0.6 + 0.1 * step, 1) for step in range(10))

DRAWS = 10000
DRAW_SEED = 20261224
MISMATCH_CODE = 8
PARTS_SAMPLES = 10
LIMITER_SAMPLES = 20
# The part geometries that parts_mismatch.sp holds
MEASURED_KINDS = {("cap_mim_m3_1 w=1.81 l=1.81", False), ("res_high_po w=2.85 l=11.96", True)}

# The mismatch bench's figures at tt with the extracted core, 30 samples, from the CI run of commit
# bdc4d41 on 2026-12-24 (mean -/+ 3 sigma of -2.3826 and +1.6728 deg), typed in because this record
# runs no whole-IP mismatch of its own
WHOLE_IP = {"mean": -0.36, "sigma": 0.68, "samples": 30}

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


class RecordError(RuntimeError):
    """A run or a file that gives no figure for the record."""


@dataclass
class Job:
    name: str
    command: list
    folder: Path
    status: int | None = None
    minutes: float = 0.0
    output: str = ""


# Small helpers

def read_figures(path, names):
    """Figures printed as 'name = number' in a log, each of the names exactly once."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise RecordError(f"{path}: {name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{path}: {name} reads {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return found


def pooled_sigma(sigmas):
    """One sigma from the sample sigmas of equal-sized runs, as the root of their mean variance."""
    values = np.asarray(list(sigmas), dtype=float)
    if values.size == 0:
        raise RecordError("no sigma to pool")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise RecordError("a sigma is not finite and positive")
    return float(np.sqrt(np.mean(values ** 2)))


def worst_point(points):
    """The (frequency, value) pair of largest magnitude, whichever order the pairs come in."""
    points = list(points)
    if not points:
        raise RecordError("no values to choose from")
    if any(not math.isfinite(value) for _, value in points):
        raise RecordError("a non-finite value")
    return max(points, key=lambda point: (abs(point[1]), -point[0]))


def spans(spreads, passing):
    """Runs of consecutive passing spreads as text, for example '0.7 to 1.2'."""
    if len(spreads) != len(passing):
        raise RecordError("one verdict is needed for each spread")
    runs, current = [], []
    for spread, good in zip(spreads, passing):
        if good:
            current.append(spread)
        elif current:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    if not runs:
        return "nowhere"
    return ", ".join(f"{run[0]:.1f}" if len(run) == 1 else f"{run[0]:.1f} to {run[-1]:.1f}" for run in runs)


def nearest_code(sources, frequency):
    """The trim code whose oscillator frequency lies nearest, the lower code on a tie."""
    if not sources:
        raise RecordError("no trim code to choose from")
    return min(sorted(sources), key=lambda code: abs(sources[code].frequency - frequency))


def rc_product(network):
    """Mean filter resistance times mean capacitor unit, in seconds."""
    if not network.resistors or not network.capacitors:
        raise RecordError("the filter has no resistor or no capacitor")
    return float(np.mean([part.ohms for part in network.resistors]) * np.mean([part.farads for part in network.capacitors]))


def draw_factors(rng, sigma, count, parts):
    """A (count, parts) array of independent factors 1 + sigma z."""
    if not math.isfinite(sigma) or sigma < 0:
        raise RecordError(f"sigma {sigma!r} must be finite and not negative")
    return 1 + sigma * rng.standard_normal((count, parts))


def drawn_network(network, resistor_factors, capacitor_factors):
    """The filter with each resistor and each capacitor unit multiplied by its own factor."""
    if len(resistor_factors) != len(network.resistors) or len(capacitor_factors) != len(network.capacitors):
        raise RecordError("one factor is needed for each resistor and each capacitor unit")
    return replace(network,
                   resistors=[replace(part, ohms=part.ohms * float(factor))
                              for part, factor in zip(network.resistors, resistor_factors)],
                   capacitors=[replace(part, farads=part.farads * float(factor))
                               for part, factor in zip(network.capacitors, capacitor_factors)],
                   parasitics=list(network.parasitics), grounded=dict(network.grounded))


def statistics(values):
    try:
        stats = summarize(values)
    except CrossingError as error:
        raise RecordError(str(error)) from None
    stats["largest"] = max(abs(stats["least"]), abs(stats["greatest"]))
    return stats


# Runs

def run_job(job):
    print(f"records: start {' '.join(job.command)}", flush=True)
    if job.folder.exists():
        shutil.rmtree(job.folder)
    start = time.monotonic()
    try:
        result = subprocess.run(job.command, cwd=ROOT, capture_output=True, text=True)
        job.status, job.output = result.returncode, result.stdout + result.stderr
    except OSError as error:
        job.output = f"signoff could not start: {error}"
    job.minutes = (time.monotonic() - start) / 60
    job.folder.mkdir(parents=True, exist_ok=True)
    (job.folder / "signoff.log").write_text(job.output)
    print(f"records: {job.name} exited with {job.status} after {job.minutes:.1f} minutes", flush=True)
    return job


def jobs_for(corners, out):
    jobs = [Job(f"model_{name}", ["signoff", "sim", CONFIG, "model", "--corner", name, "-j", "1", "--out",
                                  f"{out}/model_{name}"], ROOT / out / f"model_{name}") for name in corners]
    jobs.append(Job("parts_mismatch", ["signoff", "sim", PARTS_CONFIG, "parts_mismatch", "--corner", TYPICAL,
                                       "--samples", str(PARTS_SAMPLES), "-j", "1", "--out", f"{out}/parts_mismatch"],
                    ROOT / out / "parts_mismatch"))
    jobs.append(Job("limiter_mismatch", ["signoff", "sim", LIMITER_CONFIG, "limiter_mismatch", "--corner", TYPICAL,
                                         "--samples", str(LIMITER_SAMPLES), "-j", "1", "--out",
                                         f"{out}/limiter_mismatch"], ROOT / out / "limiter_mismatch"))
    jobs.append(Job("limiter_drive", ["signoff", "sim", CORE_CONFIG, "limiter_drive", "--corner", TYPICAL, "-j", "1",
                                      "--out", f"{out}/limiter_drive"], ROOT / out / "limiter_drive"))
    return jobs


# Read the runs

def read_model(folder, corner):
    """Parameters and the model bench's own figures at one corner."""
    run = folder / "spec" / "model" / corner
    network, limiters, sources, ref_admittance = model.load(run / "model_parameters.json")
    log = run / "command.log"
    codes = sorted(sources)
    names = ["agreement_deg", "agreement_signed_deg"]
    names += [f"{kind}_phase_error_code{code}_deg" for code in codes for kind in ("model", "chain")]
    figures = read_figures(log, names)
    if "extracted filter" not in log.read_text(errors="replace"):
        raise RecordError(f"{log}: the model bench did not read an extracted filter")
    return {"network": network, "limiters": limiters, "sources": sources, "ref": ref_admittance,
            "figures": figures, "codes": codes}


def read_samples(folder, bench, samples, corner, names):
    """Figures of every sample of a run of one corner, checked for seed and conditions."""
    found, seeds = [], []
    for number in range(1, samples + 1):
        run = folder / "spec" / bench / f"{corner['name']}_sample_{number}"
        figures = read_run_figures(run, names)
        deck = run / "run.sp"
        seed = SEED.search(deck.read_text(errors="replace")) if deck.is_file() else None
        if not seed:
            raise RecordError(f"{deck}: no seed")
        title = CIRCUIT.search((run / "run.log").read_text(errors="replace"))
        if not title or title.group(1).lower() != corner_words(corner):
            raise RecordError(f"{run}: not run at {corner_words(corner)}")
        seeds.append(int(seed.group(1)))
        found.append(figures)
    folders = len(list((folder / "spec" / bench).glob(f"{corner['name']}_sample_*")))
    if folders != samples:
        raise RecordError(f"{folder}: {folders} sample folders, {samples} expected")
    if len(set(seeds)) != len(seeds):
        raise RecordError(f"{folder}: two samples share a seed")
    return found


def read_run_figures(run, names):
    """The named figures of one run folder, each of them required."""
    try:
        figures = read_run(run, False)
    except CrossingError as error:
        raise RecordError(str(error)) from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"{run}: no {', '.join(missing)}")
    return {name: figures[name].low for name in names}


def read_single(folder, bench, corner, names):
    return read_run_figures(folder / "spec" / bench / corner, names)


def measured_sigmas(jobs, corner):
    """Relative sigmas of the filter's parts and the limiter's delay sigma, from their runs."""
    parts = read_samples(jobs["parts_mismatch"].folder, "parts_mismatch", PARTS_SAMPLES, corner,
                         ["resistor_sigma_pct", "capacitor_sigma_pct", "resistor_ohms", "capacitor_ff"])
    trips = read_samples(jobs["limiter_mismatch"].folder, "limiter_mismatch", LIMITER_SAMPLES, corner,
                         ["drawn_sigma_mv", "drawn_receiver_sigma_mv"])
    drive = read_single(jobs["limiter_drive"].folder, "limiter_drive", corner["name"], ["offset_ps_per_mv"])
    trip_mv = pooled_sigma(sample["drawn_sigma_mv"] for sample in trips)
    return {"resistor": pooled_sigma(sample["resistor_sigma_pct"] for sample in parts) / 100,
            "capacitor": pooled_sigma(sample["capacitor_sigma_pct"] for sample in parts) / 100,
            "resistor_ohms": float(np.mean([sample["resistor_ohms"] for sample in parts])),
            "capacitor_ff": float(np.mean([sample["capacitor_ff"] for sample in parts])),
            "trip_mv": trip_mv,
            "receiver_mv": pooled_sigma(sample["drawn_receiver_sigma_mv"] for sample in trips),
            "ps_per_mv": drive["offset_ps_per_mv"],
            "delay": trip_mv * abs(drive["offset_ps_per_mv"]) * 1e-12}


# Model sweeps

def band_sweep(parameters, spreads=SPREADS, frequencies=None):
    """Phase error and imbalance at each spread and frequency, as {spread: [(f, error, imbalance, code)]}."""
    frequencies = sorted(set(BAND) | set(FINE)) if frequencies is None else frequencies
    sources, limiters = parameters["sources"], parameters["limiters"]
    found = {}
    for spread in spreads:
        network = parameters["network"].scaled(spread, 1.0)
        found[spread] = []
        for frequency in frequencies:
            code = nearest_code(sources, frequency)
            source = model.Source(frequency, sources[code].currents, sources[code].admittance)
            prediction = model.predict(network, source, limiters[code], {"ref": parameters["ref"]})
            found[spread].append((frequency, prediction.phase_error_deg, prediction.imbalance_db, code))
    return found


def band_rows(sweep, phase_limit, imbalance_limit):
    """Worst phase error and imbalance at each spread, over the band's three points and the fine grid."""
    rows = []
    for spread, points in sweep.items():
        band = [point for point in points if any(math.isclose(point[0], f, rel_tol=1e-9) for f in BAND)]
        fine = [point for point in points if any(math.isclose(point[0], f, rel_tol=1e-9) for f in FINE)]
        if len(band) != len(BAND) or len(fine) != len(FINE):
            raise RecordError(f"spread {spread}: the sweep misses a band or grid frequency")
        row = {"spread": spread, "codes": sorted({code for _, _, _, code in points})}
        for grid, chosen in (("band", band), ("fine", fine)):
            row[f"{grid}_error"] = worst_point((f, error) for f, error, _, _ in chosen)
            row[f"{grid}_imbalance"] = worst_point((f, imbalance) for f, _, imbalance, _ in chosen)
        row["error_ok"] = all(abs(row[f"{grid}_error"][1]) <= phase_limit for grid in ("band", "fine"))
        row["imbalance_ok"] = all(abs(row[f"{grid}_imbalance"][1]) <= imbalance_limit for grid in ("band", "fine"))
        rows.append(row)
    return rows


# Draws are shared with the worker processes through fork, because the model's tables are closures
# that do not pickle
DRAWN = {}
CHUNK = 250


def draw_chunk(bounds):
    """Phase errors of draws first to last - 1, as (first, whole, parts only, limiters only)."""
    first, last = bounds
    state = DRAWN
    network, limiter, source = state["network"], state["limiter"], state["source"]
    found = np.empty((3, last - first))
    for index, draw in enumerate(range(first, last)):
        offsets = dict(zip(model.OUTPUTS, map(float, state["delays"][draw])))
        drawn = drawn_network(network, state["resistors"][draw], state["capacitors"][draw])
        for row, (case, shifts) in enumerate(((drawn, offsets), (drawn, None), (network, offsets))):
            found[row, index] = model.predict(case, source, limiter, state["shunts"], offsets=shifts).phase_error_deg
    return first, found


def mismatch_draws(parameters, sigmas, count=DRAWS, seed=DRAW_SEED, code=MISMATCH_CODE, workers=JOBS):
    """Phase error of each draw with parts and limiters drawn, parts alone and limiters alone."""
    network, limiter = parameters["network"], parameters["limiters"][code]
    drawn = {(part.kind, True) for part in network.resistors} | {(part.kind, False) for part in network.capacitors}
    if drawn != MEASURED_KINDS:
        raise RecordError(f"the filter holds {sorted(drawn)}, the sigmas are measured on {sorted(MEASURED_KINDS)}")
    source = parameters["sources"][code]
    shunts = {"ref": parameters["ref"]}

    # Draw every factor up front, so the result does not depend on the workers
    rng = np.random.default_rng(seed)
    resistors = draw_factors(rng, sigmas["resistor"], count, len(network.resistors))
    capacitors = draw_factors(rng, sigmas["capacitor"], count, len(network.capacitors))
    delays = sigmas["delay"] * rng.standard_normal((count, len(model.OUTPUTS)))
    nominal = model.predict(network, source, limiter, shunts)
    DRAWN.update(network=network, limiter=limiter, source=source, shunts=shunts,
                 resistors=resistors, capacitors=capacitors, delays=delays)

    # Evaluate the model in chunks
    errors = np.empty((3, count))
    chunks = [(first, min(first + CHUNK, count)) for first in range(0, count, CHUNK)]
    start, done = time.monotonic(), 0
    try:
        with multiprocessing.get_context("fork").Pool(workers) as pool:
            for first, found in pool.imap_unordered(draw_chunk, chunks):
                errors[:, first:first + found.shape[1]] = found
                done += found.shape[1]
                if done % 1000 < CHUNK or done == count:
                    print(f"records: {done}/{count} draws, {time.monotonic() - start:.0f} s", flush=True)
    finally:
        DRAWN.clear()
    causes = ("whole", "parts", "limiters")
    return nominal.phase_error_deg, {cause: statistics(values) for cause, values in zip(causes, errors)}


# Write the record

def conditions(corner):
    words = f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C"
    if "res" in corner:
        words += f", res {corner['res']}, cap {corner.get('cap', 'nominal')}"
    return words


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def write_doc(path, record):
    rows, corners = record["rows"], record["corners"]
    lines = [
        f"<!-- Generated by scripts/model_records.py (make model-records), run as `{record['command']}` on "
        f"{record['date']}. Edit the script, not this file. -->",
        f"<!-- Every figure below is a model figure: helquad/model.py with parameters from the model bench at the "
        f"named corner, helquad_core extracted. -->",
        "",
        "# Model records",
        "",
        "These records hold sweeps that are too long for CI. The error model carries each harmonic of the buffer's "
        "drive through the loaded poly-phase filter and the limiters' front ends, and takes the limiters' decisions "
        "from their delay against input amplitude. Its parameters come from the model bench (signoff/helquad.toml, "
        "bench model) at each corner, which reads helquad_core from its extracted layout and keeps the oscillator, "
        "bias and buffer schematic with estimated wire loads. Every phase error and imbalance below is therefore a "
        "model figure, not a transistor simulation, and holds only as far as the model agrees with the whole IP "
        "at that corner.",
        "",
        f"To renew the record, run `make model-records` from the project root. The last run took "
        f"{record['minutes']:.0f} minutes on two cores.",
        "",
        "## Runs",
        "",
        f"The figures below come from `{record['command']}`, run on {record['date']}.",
        "",
    ]
    body = [[f"`{' '.join(job.command)}`", str(job.status), f"{job.minutes:.1f}", parse_view(job.output) or "not named"]
            for job in record["jobs"]]
    lines += table(["Command", "Exit", "Minutes", "Netlists"], body) + [""]
    lines += ["A non-zero exit can mean a missed row of the configuration rather than a failed run. The record "
              "reads each run's figures from its own log and fails where one is missing.", "", "## Failures", ""]
    lines += [f"- {failure}" for failure in record["failures"]] or ["None."]

    # Agreement
    agreement = rows["model_agreement"]
    lines += ["", "## Model against the whole IP", "",
              f"The model bench compares the model with the whole IP at codes 0, 8 and 15 and mid tune. Its "
              f"agreement_deg is the largest difference, which the specification holds to {limit_text(agreement)}. "
              "The spread and mismatch figures at a corner can be trusted no closer than that.", ""]
    body, missed = [], []
    for name in corners:
        parameters = record["models"].get(name)
        if parameters is None:
            body.append([name, conditions(corners[name]), "", "", "", "no parameters", ""])
            continue
        figures = parameters["figures"]
        within = abs(figures["agreement_signed_deg"]) <= agreement["max"]
        if not within:
            missed.append(name)
        codes = ", ".join(f"{code}: {parameters['sources'][code].frequency / 1e9:.4f}" for code in parameters["codes"])
        pairs = ", ".join(f"{figures[f'model_phase_error_code{code}_deg']:+.2f} / "
                          f"{figures[f'chain_phase_error_code{code}_deg']:+.2f}" for code in parameters["codes"])
        rc = record["rc"].get(name)
        body.append([name, conditions(corners[name]), "" if rc is None else f"{rc:.3f}", codes, pairs,
                     f"{figures['agreement_signed_deg']:+.3f}", "met" if within else "missed"])
    lines += table(["Corner", "Conditions", "RC against tt", "Code: GHz", "Model / whole IP (deg)",
                    "Agreement (deg)", "Limit"], body) + [""]
    if missed:
        lines += [f"The model misses the agreement limit at {', '.join(missed)}. Its sweeps there are shown below, "
                  "but they do not stand for the transistors, and the codes that each sweep uses should be checked "
                  "against the table above.", ""]
    elif record["models"]:
        lines += ["The model meets the agreement limit at every corner that gave parameters.", ""]

    # Spread
    error_row, imbalance_row = rows["phase_error"], rows["amplitude_imbalance"]
    lines += ["## Band and RC spread", "",
              "Each corner's filter resistors are multiplied by the spread, with the capacitors kept, so a spread "
              "of 1.0 is that corner's own RC as the model bench read it (the table above gives it against tt). "
              "At each frequency the oscillator's drive is that of the trim code whose mid-tune frequency lies "
              "nearest, with that code's limiter delay curve. The worst is taken by magnitude over 2.400, 2.442 "
              f"and 2.4835 GHz (band) and over {len(FINE)} evenly spaced points from 2.400 to 2.4835 GHz (grid). "
              f"The specification holds phase error to {limit_text(error_row)} and imbalance to "
              f"{limit_text(imbalance_row)}.", ""]
    body = []
    for name in corners:
        spread_rows = record["spreads"].get(name)
        if spread_rows is None:
            body.append([name, "no sweep", "no sweep", ""])
            continue
        spreads = [row["spread"] for row in spread_rows]
        codes = sorted({code for row in spread_rows for code in row["codes"]})
        body.append([name, spans(spreads, [row["error_ok"] for row in spread_rows]),
                     spans(spreads, [row["imbalance_ok"] for row in spread_rows]), ", ".join(map(str, codes))])
    lines += table(["Corner", f"Phase error within {error_row['max']:g} deg at spreads",
                    f"Imbalance within {imbalance_row['max']:g} dB at spreads", "Codes used"], body) + [""]
    for name in corners:
        lines += [f"### {name}", ""]
        spread_rows = record["spreads"].get(name)
        if spread_rows is None:
            lines += ["No sweep, because the corner gave no parameters.", ""]
            continue
        rc = record["rc"].get(name)
        body = [[f"{row['spread']:.1f}", "" if rc is None else f"{rc * row['spread']:.2f}"]
                + [f"{row[key][1]:+.3f} at {row[key][0] / 1e9:.4f}"
                   for key in ("band_error", "fine_error", "band_imbalance", "fine_imbalance")] for row in spread_rows]
        lines += table(["Spread", "RC against tt", "Phase error, band (deg at GHz)", "Phase error, grid",
                        "Imbalance, band (dB at GHz)", "Imbalance, grid"], body) + [""]

    # Mismatch
    mismatch_row = rows["phase_error_mismatch"]
    lines += ["## Mismatch at tt", ""]
    sigmas = record["sigmas"]
    if sigmas is not None and TYPICAL in record["models"]:
        lines += [f"Each of {record['draws']:,} draws gives every filter resistor and every MIM unit of the network its own "
                  "factor, and every limiter its own delay offset, from numpy's default generator with seed "
                  f"{DRAW_SEED}. The phase error is the model's at code {MISMATCH_CODE} and mid tune, where the "
                  "oscillator runs at "
                  f"{record['models'][TYPICAL]['sources'][MISMATCH_CODE].frequency / 1e9:.4f} GHz. The sigmas "
                  "are measured from the kit's mismatch models at tt.", ""]
        body = [["Filter resistor (res_high_po w=2.85 l=11.96)", f"{100 * sigmas['resistor']:.3f} % of "
                 f"{sigmas['resistor_ohms']:.1f} ohm", f"parts_mismatch, {PARTS_SAMPLES} samples of 30 units, "
                 "sigmas pooled"],
                ["MIM unit (cap_mim_m3_1 w=1.81 l=1.81)", f"{100 * sigmas['capacitor']:.3f} % of "
                 f"{sigmas['capacitor_ff']:.3f} fF", "the same runs"],
                ["Limiter trip offset at inverter 2 to 3", f"{sigmas['trip_mv']:.3f} mV",
                 f"drawn_sigma_mv of limiter_mismatch, {LIMITER_SAMPLES} samples of 30 pairs, pooled"],
                ["Limiter delay for 1 mV of that offset", f"{sigmas['ps_per_mv']:+.4f} ps",
                 "offset_ps_per_mv of limiter_drive"],
                ["Limiter delay offset", f"{1e12 * sigmas['delay']:.4f} ps", "the product of the two"]]
        lines += table(["Sigma", "Value", "Run"], body) + [""]
        lines += [f"The trip offset is drawn_sigma_mv, the driver's self-biased level against the receiver's "
                  f"trip point, because that difference is what shifts the edges. The receiver alone "
                  f"(drawn_receiver_sigma_mv) reads {sigmas['receiver_mv']:.3f} mV. Both limiter runs use the "
                  "schematic limiter.", ""]
    stats = record["mismatch"]
    if stats is not None:
        body = [[title, f"{stats[cause]['mean']:+.4f}", f"{stats[cause]['sigma']:.4f}",
                 f"{stats[cause]['low']:+.4f}", f"{stats[cause]['high']:+.4f}", f"{stats[cause]['largest']:.4f}"]
                for cause, title in (("whole", "Parts and limiters"), ("parts", "Filter parts only"),
                                     ("limiters", "Limiters only"))]
        lines += table(["Drawn", "Mean (deg)", "Sigma (deg)", "Mean - 3 sigma", "Mean + 3 sigma", "Largest magnitude"],
                       body) + [""]
        whole = stats["whole"]
        inside = whole["low"] >= mismatch_row["min"] and whole["high"] <= mismatch_row["max"]
        ip_low = WHOLE_IP["mean"] - 3 * WHOLE_IP["sigma"]
        ip_high = WHOLE_IP["mean"] + 3 * WHOLE_IP["sigma"]
        within_ip = whole["low"] >= ip_low and whole["high"] <= ip_high
        missing = math.sqrt(max(WHOLE_IP["sigma"] ** 2 - whole["sigma"] ** 2, 0.0))
        agreement_tt = record["models"][TYPICAL]["figures"]["agreement_deg"]
        lines += [f"Without mismatch the model gives {record['nominal']:+.4f} deg at this point. The specification "
                  f"holds mean -/+ 3 sigma to {limit_text(mismatch_row)} at typical, which the model's "
                  f"{whole['low']:+.2f} to {whole['high']:+.2f} deg {'meets' if inside else 'misses'}.",
                  "",
                  f"The whole-IP mismatch bench (row {mismatch_row['name']}, {WHOLE_IP['samples']} samples, extracted "
                  f"core) read a mean of {WHOLE_IP['mean']:+.2f} deg and a sigma of {WHOLE_IP['sigma']:.2f} deg in "
                  f"the CI run of commit bdc4d41, so its mean -/+ 3 sigma is {ip_low:+.2f} to {ip_high:+.2f} deg. The model's "
                  f"range lies {'inside' if within_ip else 'partly outside'} that one. Its sigma is "
                  f"{whole['sigma'] / WHOLE_IP['sigma']:.2f} of the whole IP's, and its mean lies "
                  f"{whole['mean'] - WHOLE_IP['mean']:+.2f} deg from the whole IP's, against an agreement of "
                  f"{agreement_tt:.2f} deg at tt.",
                  "",
                  "The model draws only the filter's resistors and MIM units and one trip offset a limiter. It "
                  "leaves out device mismatch in the oscillator, bias and buffer (the buffer's pair and loads set "
                  "the balance of the filter's drive), the limiters' delay mismatch other than their trip points, "
                  "and mismatch of the limiters' coupling capacitors. The filter's wiring is held at its extracted "
                  "values. " + (f"If the causes are independent, these account for about {missing:.2f} deg of "
                                f"sigma." if missing > 0 else "The model's sigma nonetheless exceeds the whole IP's."),
                  ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the model's long records: band, RC spread and mismatch.")
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--draws", type=int, default=DRAWS)
    args = parser.parse_args(argv)
    if args.draws < 2:
        parser.error("--draws must be 2 or more")
    os.chdir(ROOT)

    # Read the rows and the corners
    try:
        rows = {spec["name"]: spec for spec in read_toml(LIMITS).get("spec", [])}
        for name in ("phase_error", "amplitude_imbalance", "phase_error_mismatch", "model_agreement"):
            if name not in rows:
                raise CrossingError(f"{LIMITS}: no row {name}")
        corners = load_corners(LIMITS)
        if TYPICAL not in corners:
            raise CrossingError(f"{LIMITS}: no corner {TYPICAL}")
        date = shell(["date", "-u", "+%Y-%m-%d %H:%M UTC"])
    except CrossingError as error:
        print(f"records: {error}", file=sys.stderr)
        return 2

    # Run the benches, two at a time
    start = time.monotonic()
    jobs = jobs_for(corners, args.out)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = list(pool.map(run_job, jobs))
    by_name = {job.name: job for job in jobs}
    failures = [f"{job.name}: signoff could not start" for job in jobs if job.status is None]

    # Load each corner's parameters
    models, rc = {}, {}
    for name in corners:
        try:
            models[name] = read_model(by_name[f"model_{name}"].folder, name)
            print(f"records: {name} agreement {models[name]['figures']['agreement_signed_deg']:+.3f} deg", flush=True)
        except (RecordError, model.ModelError) as error:
            failures.append(f"model at {name}: {error}")
    if TYPICAL in models:
        for name, parameters in models.items():
            rc[name] = rc_product(parameters["network"]) / rc_product(models[TYPICAL]["network"])

    # Sweep band and spread
    spreads = {}
    for name, parameters in models.items():
        print(f"records: band and spread at {name}", flush=True)
        try:
            spreads[name] = band_rows(band_sweep(parameters), rows["phase_error"]["max"],
                                      rows["amplitude_imbalance"]["max"])
        except (RecordError, model.ModelError) as error:
            failures.append(f"sweep at {name}: {error}")

    # Draw mismatch at tt
    sigmas, mismatch, nominal = None, None, None
    try:
        sigmas = measured_sigmas(by_name, corners[TYPICAL])
        print(f"records: sigma R {100 * sigmas['resistor']:.3f} %, C {100 * sigmas['capacitor']:.3f} %, limiter "
              f"{1e12 * sigmas['delay']:.3f} ps", flush=True)
        if TYPICAL not in models:
            raise RecordError(f"no parameters at {TYPICAL}")
        nominal, mismatch = mismatch_draws(models[TYPICAL], sigmas, args.draws)
    except (RecordError, model.ModelError) as error:
        failures.append(f"mismatch: {error}")

    # Write the record
    command = ["python3", "scripts/model_records.py"] + (sys.argv[1:] if argv is None else argv)
    record = {"command": " ".join(command), "date": date, "jobs": jobs, "rows": rows, "corners": corners,
              "models": models, "rc": rc, "spreads": spreads, "sigmas": sigmas, "mismatch": mismatch,
              "nominal": nominal, "failures": failures, "draws": args.draws,
              "minutes": (time.monotonic() - start) / 60}
    write_doc(args.doc, record)
    print(f"records: wrote {args.doc}", flush=True)
    if mismatch is not None:
        whole = mismatch["whole"]
        print(f"records: mismatch mean {whole['mean']:+.3f}, sigma {whole['sigma']:.3f}, mean -/+ 3 sigma "
              f"{whole['low']:+.3f} to {whole['high']:+.3f} deg", flush=True)
    for failure in failures:
        print(f"  {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
