"""Figures of the powerup bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from helquad import measure  # noqa: E402

LEVEL = 0.6
LIMITERS = (0, 90, 180, 270)
STAGES = ("front", "second")
GATES = [f"{stage}_{angle}" for stage in STAGES for angle in LIMITERS]

# Self-biased gates
AVERAGE_CYCLES = 4
FINAL_WINDOW = 20e-9
HOLD = 50e-9
TOLERANCE = 0.02
DRIFT = 0.002
LOWEST_SHARE = 0.25
HIGHEST_SHARE = 0.75


def cycle_mean(time, value, period, cycles=AVERAGE_CYCLES):
    """Moving average over whole cycles, on a uniform grid of 64 points a period."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time and value must be 1-D, of equal length, with time increasing")
    if not period > 0:
        raise measure.MeasureError("period must be positive")
    step = period / 64
    grid = np.arange(time[0], time[-1], step)
    width = 64 * cycles
    if len(grid) < 2 * width:
        raise measure.MeasureError("run too short for a moving average over whole cycles")
    samples = np.interp(grid, time, value)
    total = np.concatenate([[0.0], np.cumsum(samples)])
    average = (total[width:] - total[:-width]) / width
    return grid[width - 1:], average


def bias_ready(time, value, supply, period):
    """Time from which a self-biased node's cycle mean stays within TOLERANCE of its final value.

    The final value is the mean over the last FINAL_WINDOW and must lie between LOWEST_SHARE and
    HIGHEST_SHARE of the supply, where a self-biased inverter's trip point sits. Its mean over the
    last HOLD may move by less than DRIFT from one half to the other, and the run must go on for
    HOLD after the returned time.
    """
    grid, average = cycle_mean(time, value, period)
    end = grid[-1]
    final = float(np.mean(average[grid >= end - FINAL_WINDOW]))
    earlier = average[(grid >= end - HOLD) & (grid < end - HOLD / 2)]
    later = average[grid >= end - HOLD / 2]
    drift = abs(float(np.mean(later) - np.mean(earlier)))
    if drift >= DRIFT:
        raise measure.MeasureError(f"bias moved {1000 * drift:.1f} mV over the last {HOLD * 1e9:.0f} ns: not settled")
    if not LOWEST_SHARE * supply < final < HIGHEST_SHARE * supply:
        raise measure.MeasureError(f"final bias {final:.3f} V is not near a trip point of a {supply:.2f} V supply")
    outside = np.nonzero(np.abs(average - final) > TOLERANCE)[0]
    if len(outside) == 0:
        raise measure.MeasureError("bias never away from its final value: the start was not seen")
    if outside[-1] + 1 >= len(grid):
        raise measure.MeasureError("bias still moving at the end of the run")
    ready = float(grid[outside[-1] + 1])
    if end - ready < HOLD:
        raise measure.MeasureError(f"bias settled only {(end - ready) * 1e9:.1f} ns before the end, "
                                   f"{HOLD * 1e9:.0f} ns needed")
    return ready - float(time[0])


def read_named(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, as {name: values}.

    Written with all, the file repeats the time vector as a column, which must equal the first.
    """
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise measure.MeasureError(f"{path}: empty")
    names = lines[0].split()
    others = [name for name in names[1:] if name != "time"]
    if names[0] != "time" or len(set(others)) != len(others):
        raise measure.MeasureError(f"{path}: header {lines[0][:60]!r} does not start with time or repeats a name")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
        if len(row) != len(names):
            raise measure.MeasureError(f"{path}:{number}: {len(row)} columns, {len(names)} names")
        rows.append(row)
    if len(rows) < 4:
        raise measure.MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise measure.MeasureError(f"{path}: time does not increase")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names[1:], 1):
        if name == "time":
            if not np.array_equal(data[:, index], data[:, 0]):
                raise measure.MeasureError(f"{path}: a second time column differs from the first")
        else:
            columns[name] = data[:, index]
    return columns


def gate_column(columns, stage, angle):
    """One gate's column, named as in the schematic or as in the extracted core, never both."""
    forms = [f"xdut.xcore.xlim{angle}.x{stage}.gate", f"xdut.xcore.xlim{angle}_x{stage}_gate"]
    found = [form for form in forms if form in columns]
    if len(found) != 1:
        raise measure.MeasureError(f"gate of inverter {STAGES.index(stage) + 1} in limiter {angle}: "
                                   f"{len(found)} of the columns {forms}")
    return columns[found[0]]


def measure_folder(folder):
    """Figures in ns from the powerup bench's two waveform files."""
    wave = measure.read_wrdata(folder / "powerup.txt", ["i_out", "q_out"])
    time, i_out = wave["i_out"]
    output_ready = max(measure.ready_time(time, i_out, LEVEL), measure.ready_time(time, wave["q_out"][1], LEVEL))
    period = 1.0 / measure.frequency(time, i_out, start=time[-1] - FINAL_WINDOW)

    columns = read_named(folder / "powerup_bias.txt")
    if "vdd" not in columns:
        raise measure.MeasureError("powerup_bias.txt has no vdd column")
    bias_time, supply = columns["time"], columns["vdd"]
    final_supply = float(np.mean(supply[bias_time >= bias_time[-1] - FINAL_WINDOW]))
    figures = {"output_ready_ns": 1e9 * output_ready}
    for stage in STAGES:
        for angle in LIMITERS:
            gate = gate_column(columns, stage, angle)
            figures[f"{stage}_{angle}_gate_ready_ns"] = 1e9 * bias_ready(bias_time, gate, final_supply, period)
    figures["bias_ready_ns"] = measure.worst([figures[f"{gate}_gate_ready_ns"] for gate in GATES], magnitude=False)
    figures["ready_ns"] = max(figures["output_ready_ns"], figures["bias_ready_ns"])
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure_folder(folder)
    except measure.MeasureError as error:
        print(f"post_powerup: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
