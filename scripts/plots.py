#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import io
import os
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

# Hold numpy's BLAS to one thread before it loads, because its threads only slow the model's small solves
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import quadrature, tuning  # noqa: E402
from helquad import measure, model, spicebench  # noqa: E402

LIMITS = ROOT / "signoff" / "helquad.limits.toml"
BUILD = "build/signoff/helquad"
OUT = "doc/img"
WORK = "build/plots"
SCRIPT = "scripts/plots.py"
PLOTS = ("tuning", "phase", "mismatch", "startup")
MAX_JOBS = 2

TYPICAL = "tt"
# Typical, and the runs of CI where code 15 and code 0 sit highest and lowest
TUNING_CORNERS = ("tt", "ss_lowrc_cold", "ss_hot")
CODES = range(16)
TUNE_SHARES = (0.0, 0.25, 0.5, 0.75, 1.0)
MODEL_SPAN_GHZ = (2.30, 2.75)
MODEL_POINTS = 91
# The model bench prints its figures to 3 decimals and its frequency to 5
MODEL_TOLERANCES = (0.002, 0.002, 2e-5)
# Final envelope over the last 20 ns, as the startup bench takes it
FINAL_WINDOW = 20e-9
ZOOM_SETTLE_TIMES = 4
ZOOM_LEAST_NS = 10
# The sweep repeats the tuning bench's ends, so they must agree to within its own reading error
END_TOLERANCE_GHZ = 0.001

SIZE_INCHES = (8, 5)
DPI = 100
MAX_BYTES = 100_000

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
QUADRATURE_START = re.compile(r"^at \S+ GHz:")
QUADRATURE_LINE = re.compile(
    rf"^at ({NUMBER}) GHz: code (\d+), tune ({NUMBER}) V, ({NUMBER}) GHz, phase error ({NUMBER}) deg, "
    rf"imbalance ({NUMBER}) dB, swing ({NUMBER}) mV$")
MODEL_START = re.compile(r"^code\s+\d+: model\b")
MODEL_PARTS = [re.compile(rf"^code\s+(\d+): model ({NUMBER}) deg at ({NUMBER}) GHz\b"),
               re.compile(rf", whole IP ({NUMBER}) deg at ({NUMBER}) GHz(?:;|$)"),
               re.compile(rf"\bimbalance model ({NUMBER}) dB, whole IP ({NUMBER}) dB(?:;|$)")]
TUNING_START = re.compile(r"^code\s+\d+:")
TUNING_LINE = re.compile(rf"^code\s+(\d+): ({NUMBER}) GHz at 0 V, ({NUMBER}) GHz at ({NUMBER}) V$")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class PlotError(RuntimeError):
    """An input that gives no plot."""


@dataclass(frozen=True)
class QuadraturePoint:
    target_ghz: float
    code: int
    tune_v: float
    frequency_ghz: float
    phase_error_deg: float
    imbalance_db: float
    swing_mv: float


@dataclass(frozen=True)
class ModelPoint:
    code: int
    model_deg: float
    model_ghz: float
    chain_deg: float
    chain_ghz: float
    model_db: float
    chain_db: float


# Read logs

def _read(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path.read_text(errors="replace")


def _failed(text, source):
    for line in text.splitlines():
        if line.startswith("bench failed:"):
            raise PlotError(f"{source}: {line.strip()}")


def parse_quadrature(text, source="quadrature log", targets=quadrature.TARGETS_GHZ):
    """The quadrature bench's trimmed points, one for each target frequency."""
    _failed(text, source)
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        if not QUADRATURE_START.match(line):
            continue
        match = QUADRATURE_LINE.match(line.strip())
        if not match:
            raise PlotError(f"{source}:{number}: unparsed line {line[:80]!r}")
        target, code, tune, found, error, imbalance, swing = match.groups()
        points.append(QuadraturePoint(float(target), int(code), float(tune), float(found), float(error),
                                      float(imbalance), float(swing)))
    for target in targets:
        count = sum(1 for point in points if abs(point.target_ghz - target) < 1e-9)
        if count != 1:
            raise PlotError(f"{source}: {count} points at {target} GHz, 1 expected")
    if len(points) != len(targets):
        raise PlotError(f"{source}: {len(points)} points, {len(targets)} expected")
    return sorted(points, key=lambda point: point.frequency_ghz)


def parse_model(text, source="model log"):
    """The model bench's comparison of model and whole IP, one point for each code."""
    _failed(text, source)
    points = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not MODEL_START.match(line):
            continue
        # Take each part on its own, so that other figures may stand between them
        matches = [pattern.findall(line.strip()) for pattern in MODEL_PARTS]
        if any(len(found) != 1 for found in matches):
            raise PlotError(f"{source}:{number}: unparsed line {line[:80]!r}")
        code, *values = [value for found in matches for value in found[0]]
        if int(code) in points:
            raise PlotError(f"{source}:{number}: code {code} printed twice")
        points[int(code)] = ModelPoint(int(code), *map(float, values))
    if not points:
        raise PlotError(f"{source}: no comparison of model and whole IP")
    return [points[code] for code in sorted(points)]


def parse_tuning_ends(text, source="tuning log"):
    """{code: (GHz at 0 V, GHz at the top of the tuning pin)} from the tuning bench."""
    _failed(text, source)
    ends = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not TUNING_START.match(line):
            continue
        match = TUNING_LINE.match(line.strip())
        if not match:
            raise PlotError(f"{source}:{number}: unparsed line {line[:80]!r}")
        code, low, high, _ = match.groups()
        if int(code) in ends:
            raise PlotError(f"{source}:{number}: code {code} printed twice")
        ends[int(code)] = (float(low), float(high))
    if sorted(ends) != list(CODES):
        raise PlotError(f"{source}: codes {sorted(ends)}, {CODES.start} to {CODES.stop - 1} expected")
    return ends


def read_figure(text, name, source="post log"):
    """The one value printed as name = number."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) != name:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise PlotError(f"{source}:{number}: unparsed value {match.group(2)!r}") from None
        if not np.isfinite(value):
            raise PlotError(f"{source}:{number}: {name} is not finite")
        found.append(value)
    if len(found) != 1:
        raise PlotError(f"{source}: {name} printed {len(found)} times, once expected")
    return found[0]


def corner_settings(text, corner, source="header"):
    """Supply and temperature of a corner's model header, which must name that corner."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != f"* {corner}":
        raise PlotError(f"{source}: not the header of {corner}")
    vdd = re.findall(rf"^\.param\s+vdd\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    temp = re.findall(rf"^\.temp\s+({NUMBER})\s*$", text, re.MULTILINE)
    if len(vdd) != 1 or len(temp) != 1:
        raise PlotError(f"{source}: {len(vdd)} vdd and {len(temp)} temperature settings, one of each expected")
    return float(vdd[0]), float(temp[0])


def netlist_view(cells):
    """Whether a run simulated helquad_core from its schematic or its extracted layout."""
    if not Path(cells).is_file():
        raise PlotError(f"{cells}: no such file")
    try:
        statements = model.subcircuit(cells, "helquad_core")
    except (model.ModelError, model.extracted.ExtractedError) as error:
        raise PlotError(f"{cells}: {error}") from None
    if any(words[-1] == "helquad_ppf" for _, words in statements):
        return "schematic core"
    return "extracted core"


def nearest_code(sources, frequency):
    """The trim code whose oscillator frequency lies nearest, whatever order the codes come in."""
    if not sources:
        raise PlotError("no model sources")
    return min(sorted(sources), key=lambda code: abs(sources[code].frequency - frequency))


# Find run folders

class Runs:
    """Run folders under the spec folders of one or more signoff builds, the first build that has one winning."""

    def __init__(self, builds):
        self.builds = [Path(build) for build in builds]
        if not self.builds:
            raise PlotError("no build folder given")
        for build in self.builds:
            if not (build / "spec").is_dir():
                raise PlotError(f"{build}: no spec folder, so not a signoff build or sim folder")

    def folder(self, bench, corner):
        for build in self.builds:
            path = build / "spec" / bench / corner
            if path.is_dir():
                return path
        raise PlotError(f"no run folder spec/{bench}/{corner} in {', '.join(map(str, self.builds))}; "
                        f"run signoff sim signoff/helquad.toml {bench} --corner {corner}")

    def file(self, bench, corner, name):
        path = self.folder(bench, corner) / name
        if not path.is_file():
            raise PlotError(f"{path}: no such file")
        return path

    def samples(self, bench, corner, count):
        """The sample folders corner_sample_1 to count of the first build that has any."""
        for build in self.builds:
            found = sorted((build / "spec" / bench).glob(f"{corner}_sample_*"))
            if not found:
                continue
            expected = [build / "spec" / bench / f"{corner}_sample_{number}" for number in range(1, count + 1)]
            missing = [path.name for path in expected if not path.is_dir()]
            if missing or len(found) != count:
                raise PlotError(f"{build}/spec/{bench}: {len(found)} sample folders, {count} expected "
                                f"(missing {', '.join(missing) or 'none'})")
            return expected
        raise PlotError(f"no {corner} samples of {bench} in {', '.join(map(str, self.builds))}")


def shown(path):
    """A path relative to the project's root where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# Limits and corners

def read_limits(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: {error}") from None
    rows = {row["name"]: row for row in limits.get("spec", [])}
    corners = [corner["name"] for corner in limits.get("corner", [])]
    needed = ["tuning_low", "tuning_high", "phase_error", "amplitude_imbalance", "phase_error_mismatch", "startup"]
    missing = [name for name in needed if name not in rows]
    if missing or not corners:
        raise PlotError(f"{path}: no row {', '.join(missing)}" if missing else f"{path}: no corners")
    return rows, corners


# Gather the inputs

def tuning_inputs(runs, work):
    """Each tuning corner's header, netlist, settings and the tuning bench's own ends."""
    inputs = {}
    for corner in TUNING_CORNERS:
        header = runs.file("tuning", corner, "header.spice")
        cells = runs.file("tuning", corner, "cells.spice")
        vdd, temp = corner_settings(_read(header), corner, str(header))
        ends = parse_tuning_ends(_read(runs.file("tuning", corner, "command.log")), str(header.parent / "command.log"))
        inputs[corner] = {"header": header, "cells": cells, "vdd": vdd, "temp": temp, "ends": ends,
                          "work": Path(work) / f"tuning_{corner}", "view": netlist_view(cells)}
    return inputs


def phase_inputs(runs, corners):
    """Transistor points and the model's curve at every corner."""
    found = {}
    for corner in corners:
        log = runs.file("quadrature", corner, "command.log")
        points = parse_quadrature(_read(log), str(log))
        model_log = runs.file("model", corner, "command.log")
        compared = parse_model(_read(model_log), str(model_log))
        parameters = runs.file("model", corner, "model_parameters.json")
        try:
            network, limiters, sources, ref_admittance = model.load(parameters)
        except model.ModelError as error:
            raise PlotError(str(error)) from None
        if sorted(sources) != [point.code for point in compared]:
            raise PlotError(f"{model_log}: codes {[point.code for point in compared]}, but {parameters} holds "
                            f"{sorted(sources)}")
        curve = model_curve(network, limiters, sources, ref_admittance)
        check_model(compared, network, limiters, sources, ref_admittance, str(model_log))
        found[corner] = {"points": points, "compared": compared, "curve": curve,
                         "folders": [log.parent, parameters.parent],
                         "view": netlist_view(runs.file("quadrature", corner, "cells.spice"))}
        print(f"plots: {corner}: {len(points)} quadrature points, model codes "
              f"{', '.join(str(point.code) for point in compared)}", flush=True)
    return found


def model_curve(network, limiters, sources, ref_admittance):
    """Model phase error and imbalance over MODEL_SPAN_GHZ, each point with the code nearest in frequency."""
    rows = []
    for frequency in np.linspace(*MODEL_SPAN_GHZ, MODEL_POINTS) * 1e9:
        frequency = float(frequency)
        code = nearest_code(sources, frequency)
        source = model.Source(frequency, sources[code].currents, sources[code].admittance)
        try:
            predicted = model.predict(network, source, limiters[code], {"ref": ref_admittance})
        except model.ModelError as error:
            raise PlotError(f"model at {frequency / 1e9:.3f} GHz: {error}") from None
        rows.append((code, frequency / 1e9, predicted.phase_error_deg, predicted.imbalance_db))
    return rows


def check_model(compared, network, limiters, sources, ref_admittance, source):
    """The model as loaded here against the model bench's own figures at each code."""
    for point in compared:
        here = model.predict(network, sources[point.code], limiters[point.code], {"ref": ref_admittance})
        misses = [abs(here.phase_error_deg - point.model_deg), abs(here.imbalance_db - point.model_db),
                  abs(sources[point.code].frequency / 1e9 - point.model_ghz)]
        if any(miss > tolerance for miss, tolerance in zip(misses, MODEL_TOLERANCES)):
            raise PlotError(f"{source}: code {point.code}: the loaded model gives {here.phase_error_deg:+.3f} deg, "
                            f"{here.imbalance_db:+.3f} dB at {sources[point.code].frequency / 1e9:.5f} GHz, the "
                            f"bench printed {point.model_deg:+.3f} deg, {point.model_db:+.3f} dB at {point.model_ghz} GHz")


def mismatch_inputs(runs, rows):
    row = rows["phase_error_mismatch"]
    bench, figure = row["figure"].split(".")
    folders = runs.samples(bench, TYPICAL, int(row["samples"]))
    values = []
    for folder in folders:
        post = folder / "post.log"
        values.append(read_figure(_read(post), figure, str(post)))
    print(f"plots: {len(values)} mismatch samples at {TYPICAL}", flush=True)
    return {"values": np.array(values), "folder": folders[0].parent, "bench": bench, "figure": figure,
            "view": netlist_view(folders[0] / "cells.spice")}


def startup_inputs(runs, rows):
    row = rows["startup"]
    bench = row["figure"].split(".")[0]
    corner = row["corners"][0]
    wave = runs.file(bench, corner, "startup.txt")
    try:
        time, tank = measure.read_wrdata(wave, ["tank", "tail", "tail_mid"])["tank"]
        peak_time, peak = measure.envelope(time, tank)
        settle = measure.settle_time(time, tank)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    final = float(peak[peak_time >= time[-1] - FINAL_WINDOW].mean())
    print(f"plots: start-up at {corner} settles in {settle * 1e9:.3f} ns to {final:.3f} V", flush=True)
    return {"time": peak_time, "peak": peak, "settle": settle, "final": final, "corner": corner,
            "wave_time": time, "wave": tank,
            "folder": wave.parent, "view": netlist_view(runs.file(bench, corner, "cells.spice"))}


# Tuning sweep

def sweep_codes(corner, settings, codes):
    """Frequency at each of codes and each tuning voltage, run as the tuning bench runs its ends."""
    folder = settings["work"] / f"codes_{codes[0]:02d}_{codes[-1]:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("sweep_*.txt"):
        stale.unlink()
    os.environ.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(settings["header"]),
                       "SIGNOFF_NETLIST": str(settings["cells"]), "SIGNOFF_CORNER": corner,
                       "SIGNOFF_VDD": f"{settings['vdd']:g}", "SIGNOFF_TEMP": f"{settings['temp']:g}"})
    env = spicebench.environment()
    vdd = env["vdd"]
    deck = spicebench.chain_deck(env, "helquad tuning sweep", ["v(xdut.tank_p)", "v(xdut.tank_n)"])
    session = spicebench.Session(env, "sweep", deck)
    curves = {}
    try:
        for code in codes:
            points = []
            for share in TUNE_SHARES:
                name = f"sweep_{code:02d}_{round(100 * share):03d}.txt"
                session.send(spicebench.setting(code, share * vdd)
                             + [tuning.RUN, f"wrdata {name} v(xdut.tank_p)-v(xdut.tank_n)", "destroy all"])
                time, tank = measure.read_wrdata(folder / name, ["tank"])["tank"]
                points.append((share * vdd, measure.frequency(time, tank, start=tuning.SETTLED) / 1e9))
            curves[code] = points
            print(f"plots: {corner} code {code:2d}: " + ", ".join(f"{f:.4f}" for _, f in points) + " GHz", flush=True)
    finally:
        session.close()
    return curves


def write_sweep(path, curves):
    lines = ["code,tune_v,frequency_ghz"] + [f"{code},{tune:.4f},{found:.5f}" for code in sorted(curves)
                                             for tune, found in curves[code]]
    Path(path).write_text("\n".join(lines) + "\n")


def check_ends(corner, curves, ends):
    """The sweep's ends against the tuning bench's, which ran the same deck."""
    worst = 0.0
    for code in CODES:
        low, high = ends[code]
        worst = max(worst, abs(curves[code][0][1] - low), abs(curves[code][-1][1] - high))
    print(f"plots: {corner} sweep ends within {1e3 * worst:.2f} MHz of the tuning bench", flush=True)
    if worst > END_TOLERANCE_GHZ:
        raise PlotError(f"{corner}: the sweep's ends differ from the tuning bench's by {1e3 * worst:.2f} MHz")


def run_sweeps(inputs, jobs):
    """Every tuning corner's sweep, split into halves of the codes so that two workers stay busy."""
    halves = [list(CODES)[:len(CODES) // 2], list(CODES)[len(CODES) // 2:]]
    print(f"plots: tuning sweep of {len(CODES)} codes x {len(TUNE_SHARES)} voltages at "
          f"{_listed(inputs)}, {jobs} runs at a time", flush=True)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [(corner, pool.submit(sweep_codes, corner, settings, codes))
                   for corner, settings in inputs.items() for codes in halves]
        curves = {corner: {} for corner in inputs}
        for corner, future in futures:
            try:
                curves[corner].update(future.result())
            except (spicebench.BenchError, measure.MeasureError) as error:
                raise PlotError(f"tuning sweep at {corner}: {error}") from None
    for corner, settings in inputs.items():
        curves[corner] = dict(sorted(curves[corner].items()))
        write_sweep(settings["work"] / "sweep.csv", curves[corner])
        check_ends(corner, curves[corner], settings["ends"])
    return curves


# Draw

def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.style.use("default")
    return pyplot


def _save(pyplot, figure, path, sources):
    """Write a PNG with a comment naming this script and the run folders."""
    from PIL import Image, PngImagePlugin

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(figure)

    # Keep to 256 colours, which holds a line plot well under MAX_BYTES where full colour does not
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", f"Made by {SCRIPT} from " + "; ".join(sources))
    image.save(path, optimize=True, pnginfo=info)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, more than {MAX_BYTES}")
    print(f"plots: wrote {path}, {image.width} x {image.height} pixels, {size // 1000} kB", flush=True)


def _listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def _views(entries):
    views = sorted({entry["view"] for entry in entries})
    return ", ".join(views)


def draw_tuning(path, inputs, curves, band):
    pyplot = _pyplot()
    from matplotlib.colors import BoundaryNorm

    figure, axes = pyplot.subplots(1, len(curves), figsize=SIZE_INCHES, sharey=True, layout="constrained")
    colours = pyplot.get_cmap("viridis").resampled(len(CODES))
    for axis, (corner, by_code) in zip(axes, curves.items()):
        axis.axhspan(*band, color="0.85", zorder=0)
        for code, points in by_code.items():
            tune, found = zip(*points)
            axis.plot(tune, found, ".-", color=colours(code), linewidth=1.2, markersize=4)
        settings = inputs[corner]
        axis.set_title(f"{corner}, {settings['vdd']:g} V, {settings['temp']:g} C", fontsize=10)
        axis.set_xlabel("Tuning voltage (V)")
        axis.grid(True)
    axes[0].set_ylabel("Frequency (GHz)")
    norm = BoundaryNorm(np.arange(len(CODES) + 1) - 0.5, len(CODES))
    scale = pyplot.cm.ScalarMappable(cmap=colours, norm=norm)
    figure.colorbar(scale, ax=axes, label="Trim code", ticks=[0, 3, 6, 9, 12, 15])
    figure.suptitle(f"Tuning curves at {_listed(curves)} (transistors, {_views(inputs.values())}), "
                    "band shaded", fontsize=11)
    sources = [f"sweep in {shown(settings['work'])} with the header and cells of {shown(settings['header'].parent)}"
               for settings in inputs.values()]
    _save(pyplot, figure, path, sources)


def draw_phase(path, found, rows, band):
    pyplot = _pyplot()
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=SIZE_INCHES, sharex=True, layout="constrained")
    colours = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    limits = (rows["phase_error"]["max"], rows["amplitude_imbalance"]["max"])
    for axis, limit in zip((upper, lower), limits):
        axis.axvspan(*band, color="0.9", zorder=0)
        for level in (-limit, limit):
            axis.axhline(level, color="0.4", linestyle="--", linewidth=0.8)
        axis.grid(True)
    for number, (corner, entry) in enumerate(found.items()):
        colour = colours[number % len(colours)]

        # Model as one segment a code
        curve = entry["curve"]
        for code in sorted({row[0] for row in curve}):
            part = [row for row in curve if row[0] == code]
            label = corner if code == curve[0][0] else None
            upper.plot([row[1] for row in part], [row[2] for row in part], color=colour, linewidth=1.2, label=label)
            lower.plot([row[1] for row in part], [row[3] for row in part], color=colour, linewidth=1.2)

        # Transistor points
        points, compared = entry["points"], entry["compared"]
        upper.plot([p.frequency_ghz for p in points], [p.phase_error_deg for p in points], "o", color=colour)
        lower.plot([p.frequency_ghz for p in points], [p.imbalance_db for p in points], "o", color=colour)
        upper.plot([p.chain_ghz for p in compared], [p.chain_deg for p in compared], "s", color=colour,
                   markerfacecolor="none")
        lower.plot([p.chain_ghz for p in compared], [p.chain_db for p in compared], "s", color=colour,
                   markerfacecolor="none")
    upper.plot([], [], "o", color="0.3", label="quadrature bench")
    upper.plot([], [], "s", color="0.3", markerfacecolor="none", label="model bench, whole IP")
    upper.plot([], [], "-", color="0.3", label="model")
    upper.legend(fontsize=7, ncol=2, loc="best")
    upper.set_ylabel("Phase error (deg)")
    lower.set_ylabel("Imbalance (dB)")
    lower.set_xlabel("Frequency (GHz)")
    lower.set_xlim(*MODEL_SPAN_GHZ)
    figure.suptitle(f"Phase error and imbalance at {_listed(found)}\n"
                    f"transistors ({_views(found.values())}) as markers, model as lines", fontsize=10)
    sources = [shown(folder) for entry in found.values() for folder in entry["folders"]]
    _save(pyplot, figure, path, sources)


def draw_mismatch(path, entry, row):
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=SIZE_INCHES, layout="constrained")
    values = entry["values"]
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    axis.hist(values, bins=12, color="C0", edgecolor="white")
    axis.axvline(mean, color="black", linewidth=1.2, label=f"mean {mean:+.2f} deg")
    for level in (mean - 3 * sigma, mean + 3 * sigma):
        axis.axvline(level, color="black", linestyle="--", linewidth=1,
                     label=f"mean -/+ 3 sigma ({mean - 3 * sigma:+.2f}, {mean + 3 * sigma:+.2f} deg)"
                     if level < mean else None)
    for level in (row["min"], row["max"]):
        axis.axvline(level, color="C3", linestyle=":", linewidth=1.2,
                     label=f"limits {row['min']:g} and {row['max']:g} deg" if level == row["min"] else None)
    axis.set_xlabel("Signed phase error (deg)")
    axis.set_ylabel("Samples")
    axis.legend(fontsize=8)
    axis.grid(True)
    axis.set_title(f"Phase error under mismatch at {TYPICAL}, {len(values)} samples, code 8 and mid tune "
                   f"(transistors, {entry['view']})", fontsize=10)
    _save(pyplot, figure, path, [shown(entry["folder"])])


def draw_startup(path, entry):
    pyplot = _pyplot()
    figure, (near, whole) = pyplot.subplots(1, 2, figsize=SIZE_INCHES, sharey=True, layout="constrained")
    settle_ns = entry["settle"] * 1e9
    level = 0.9 * entry["final"]
    span_ns = max(ZOOM_SETTLE_TIMES * settle_ns, ZOOM_LEAST_NS)
    start = entry["wave_time"] <= span_ns * 1e-9
    near.plot(entry["wave_time"][start] * 1e9, np.abs(entry["wave"][start]), color="0.75", linewidth=0.6,
              label="|tank_p - tank_n|")
    for axis in (near, whole):
        axis.plot(entry["time"] * 1e9, entry["peak"], color="C0", linewidth=1.2, label="envelope")
        axis.axhline(level, color="0.3", linestyle="--", linewidth=1, label=f"90 % of final {entry['final']:.3f} V")
        axis.axvline(settle_ns, color="C3", linestyle=":", linewidth=1.2, label=f"settled at {settle_ns:.2f} ns")
        axis.set_xlabel("Time (ns)")
        axis.grid(True)
    near.set_xlim(0, span_ns)
    whole.set_xlim(0, entry["wave_time"][-1] * 1e9)
    near.set_title(f"First {span_ns:.0f} ns", fontsize=10)
    whole.set_title("Whole run", fontsize=10)
    near.set_ylabel("Differential tank peak (V)")
    near.legend(fontsize=8, loc="lower right")
    figure.suptitle(f"Start-up from a 1 mV imbalance at {entry['corner']} (transistors, {entry['view']})",
                    fontsize=11)
    _save(pyplot, figure, path, [shown(entry["folder"])])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from signoff run folders.")
    parser.add_argument("--build", action="append",
                        help=f"signoff build or sim folder, repeatable, searched in order (default {BUILD})")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--work", default=WORK, help="folder for the tuning sweep's runs")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS))
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= (os.cpu_count() or 1):
        parser.error(f"--jobs must be 1 to {os.cpu_count() or 1}")
    os.chdir(ROOT)
    out = Path(args.out)

    try:
        # Read every input before the sweep
        rows, corners = read_limits()
        band = (rows["tuning_low"]["max"], rows["tuning_high"]["min"])
        runs = Runs(args.build or [BUILD])
        print(f"plots: reading {', '.join(map(str, runs.builds))}", flush=True)
        tuning_found = tuning_inputs(runs, args.work) if "tuning" in args.only else None
        phase_found = phase_inputs(runs, corners) if "phase" in args.only else None
        mismatch_found = mismatch_inputs(runs, rows) if "mismatch" in args.only else None
        startup_found = startup_inputs(runs, rows) if "startup" in args.only else None

        # Draw
        if phase_found:
            draw_phase(out / "phase_error_band.png", phase_found, rows, band)
        if mismatch_found:
            draw_mismatch(out / f"mismatch_{TYPICAL}.png", mismatch_found, rows["phase_error_mismatch"])
        if startup_found:
            draw_startup(out / f"startup_{startup_found['corner']}.png", startup_found)
        if tuning_found:
            curves = run_sweeps(tuning_found, args.jobs)
            draw_tuning(out / "tuning.png", tuning_found, curves, band)
    except (PlotError, model.ModelError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print("plots: done", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
