"""Waveform measurements"""

import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A waveform that cannot give the figure asked for."""


# Read wrdata files

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: (time, value)}.

    wrdata writes a time column before every vector, so a file of n vectors has 2n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
    if len(rows) < 4:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    widths = {len(row) for row in rows}
    if widths != {2 * len(names)}:
        raise MeasureError(f"{path}: rows of {sorted(widths)} columns, expected {2 * len(names)} for {names}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: (time, data[:, 2 * index + 1]) for index, name in enumerate(names)}


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 4:
        raise MeasureError("time and value must be 1-D arrays of equal length, 4 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


# Zero crossings

def crossings(time, value, edge="rise", level=0.0):
    """Times where value crosses level, linearly interpolated; edge is 'rise' or 'fall'."""
    time, value = _check(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    shifted = value - level
    below, above = shifted[:-1], shifted[1:]
    if edge == "rise":
        index = np.nonzero((below < 0) & (above >= 0))[0]
    else:
        index = np.nonzero((below > 0) & (above <= 0))[0]
    fraction = below[index] / (below[index] - above[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, start=None, cycles=5):
    """Mean frequency from the rising zero crossings after start, over at least the given cycles."""
    edges = crossings(time, value, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if len(edges) < cycles + 1:
        raise MeasureError(f"{len(edges) - 1 if len(edges) else 0} whole cycles after {start}, {cycles} needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# Quadrature phase

def wrap_degrees(angle):
    """An angle folded into (-180, 180]."""
    folded = math.fmod(angle + 180.0, 360.0)
    if folded <= 0:
        folded += 360.0
    return folded - 180.0


def phase_error(time, i_diff, q_diff, start=None, cycles=10):
    """Signed quadrature error in degrees, 360 f (tQ - tI) - 90, with Q meant to lag I.

    Each rising crossing of I is paired with the first rising crossing of Q after it, and the
    error is averaged over the given whole cycles after start. Q leading I by 90 degrees reads
    +180, never a small number.
    """
    rise_i = crossings(time, i_diff, "rise")
    rise_q = crossings(time, q_diff, "rise")
    if start is not None:
        rise_i = rise_i[rise_i >= start]
    pairs = []
    for index in range(len(rise_i) - 1):
        later = rise_q[(rise_q > rise_i[index]) & (rise_q <= rise_i[index + 1])]
        if len(later):
            period = rise_i[index + 1] - rise_i[index]
            pairs.append(360.0 * (later[0] - rise_i[index]) / period - 90.0)
    if len(pairs) < cycles:
        raise MeasureError(f"{len(pairs)} paired cycles of I and Q, {cycles} needed")
    errors = np.array(pairs[-cycles:])
    return wrap_degrees(float(np.mean(errors)))


# Spectra over whole cycles

def harmonics(time, value, fundamental, start=None, cycles=10, orders=(1, 3, 5), points_per_cycle=256):
    """Complex peak amplitudes at the given harmonic orders, by a DFT over whole cycles.

    The last `cycles` whole cycles of the run (after start) are resampled on a uniform grid.
    """
    time, value = _check(time, value)
    if fundamental <= 0:
        raise MeasureError("fundamental must be positive")
    period = 1.0 / fundamental
    end = time[-1]
    begin = end - cycles * period
    if begin < time[0] or (start is not None and begin < start):
        raise MeasureError(f"{cycles} whole cycles at {fundamental / 1e9:.4f} GHz do not fit after the start")
    count = cycles * points_per_cycle
    grid = begin + np.arange(count) * (period / points_per_cycle)
    samples = np.interp(grid, time, value)
    phase = 2j * np.pi * fundamental * (grid - begin)
    return {order: 2.0 * np.mean(samples * np.exp(-order * phase)) for order in orders}


def edge_delays(time, output, level, frequency, first, start, cycles):
    """Delays from an inverting stage's input fundamental to its output, and the output's slopes.

    first is the input's fundamental as harmonics() gives it over the last `cycles` whole cycles.
    Each rising (falling) zero crossing of that fundamental after start is paired with the next
    falling (rising) crossing of output through level, so a delay is taken modulo one period and
    then put within half a period of the median. Returns ({"rise": s, "fall": s}, (rising slope,
    falling slope)), the slopes being mean magnitudes in V/s at the crossings.
    """
    time, output = _check(time, output)
    if frequency <= 0 or cycles < 3 or abs(first) == 0:
        raise MeasureError("edge delays need a positive frequency, 3 cycles or more and a fundamental")
    period = 1.0 / frequency
    begin = time[-1] - cycles * period
    steps = np.gradient(output, time)
    delays, slopes = {}, {}
    for edge, edge_out, phase in (("rise", "fall", -math.pi / 2), ("fall", "rise", math.pi / 2)):
        # Re(X1 exp(jw(t - begin))) crosses zero where its phase is -pi/2 rising and +pi/2 falling
        offset = ((phase - np.angle(first)) % (2 * math.pi)) / (2 * math.pi * frequency)
        outputs = crossings(time, output, edge_out, level)
        found = []
        for cycle in range(-1, cycles):
            moment = begin + offset + cycle * period
            later = outputs[outputs > moment]
            if moment >= start and len(later):
                found.append(later[0] - moment)
        if len(found) < cycles - 2:
            raise MeasureError(f"{len(found)} output edges after {edge} input crossings, {cycles - 2} needed")
        found = np.array(found)
        found = found - period * np.round((found - np.median(found)) / period)
        delays[edge] = float(np.mean(found))
        late = outputs[outputs >= start]
        slopes[edge_out] = float(np.mean(np.abs(np.interp(late, time, steps))))
    return delays, (slopes["rise"], slopes["fall"])


def imbalance_db(time, i_diff, q_diff, fundamental, start=None, cycles=10):
    """Signed amplitude imbalance, 20 log10 of the I fundamental over the Q fundamental."""
    first_i = abs(harmonics(time, i_diff, fundamental, start, cycles, (1,))[1])
    first_q = abs(harmonics(time, q_diff, fundamental, start, cycles, (1,))[1])
    if first_i <= 0 or first_q <= 0:
        raise MeasureError("a fundamental of zero")
    return 20.0 * math.log10(first_i / first_q)


def swing(time, value, start=None):
    """Half the peak-to-peak after start."""
    time, value = _check(time, value)
    if start is not None:
        value = value[time >= start]
    if len(value) < 4:
        raise MeasureError("too few samples after the start")
    return 0.5 * float(np.max(value) - np.min(value))


# Start-up envelope

def envelope(time, value):
    """Peak magnitude of each half cycle, placed at the time of that peak."""
    time, value = _check(time, value)
    edges = np.sort(np.concatenate([crossings(time, value, "rise"), crossings(time, value, "fall")]))
    if len(edges) < 3:
        raise MeasureError("fewer than two half cycles: no oscillation")
    peaks_t, peaks_v = [], []
    for left, right in zip(edges[:-1], edges[1:]):
        inside = (time >= left) & (time < right)
        if not np.any(inside):
            continue
        magnitude = np.abs(value[inside])
        where = int(np.argmax(magnitude))
        peaks_t.append(time[inside][where])
        peaks_v.append(magnitude[where])
    return np.array(peaks_t), np.array(peaks_v)


def settle_time(time, value, minimum_run=300e-9, final_window=20e-9, steady_window=50e-9,
                least_final=0.5, steady_tolerance=0.02, share=0.9):
    """Time of the last upward crossing of share x the final envelope.

    The final envelope is the mean over the last final_window. No figure is given for a run
    shorter than minimum_run, a final envelope below least_final, or an envelope that moved by
    steady_tolerance or more over the last steady_window (a dead, decaying or unfinished start).
    """
    time, value = _check(time, value)
    if time[-1] - time[0] < minimum_run:
        raise MeasureError(f"run of {(time[-1] - time[0]) * 1e9:.1f} ns, {minimum_run * 1e9:.0f} ns needed")
    peak_t, peak_v = envelope(time, value)
    end = time[-1]
    last = peak_v[peak_t >= end - final_window]
    if len(last) < 2:
        raise MeasureError("no envelope in the final window")
    final = float(np.mean(last))
    if final < least_final:
        raise MeasureError(f"final envelope {final:.3f} V, below {least_final} V: no real start")
    steady = peak_v[peak_t >= end - steady_window]
    halves = np.array_split(steady, 2)
    drift = abs(float(np.mean(halves[1]) - np.mean(halves[0]))) / final
    spread = float(np.max(steady) - np.min(steady)) / final
    if max(drift, spread) >= steady_tolerance:
        raise MeasureError(f"envelope moved {100 * max(drift, spread):.1f} % over the last "
                           f"{steady_window * 1e9:.0f} ns: not settled")
    threshold = share * final
    below = np.nonzero(peak_v < threshold)[0]
    if len(below) == 0:
        raise MeasureError("envelope never below its threshold: the start was not seen")
    last_below = below[-1]
    if last_below + 1 >= len(peak_v):
        raise MeasureError("envelope ends below its threshold")
    t0, t1 = peak_t[last_below], peak_t[last_below + 1]
    v0, v1 = peak_v[last_below], peak_v[last_below + 1]
    return float(t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)) - float(time[0])


# Worst of several

def worst(values, magnitude=True):
    """The value of largest magnitude (or largest value), whichever order the values come in."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a non-finite value")
    return max(values, key=abs) if magnitude else max(values)


def least(values):
    """The smallest value, whichever order the values come in."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a non-finite value")
    return min(values)


# Tuning ranges

def overlap_min(ranges):
    """Least overlap of adjacent codes' ranges, given as (code, low, high); negative for a gap."""
    ranges = sorted(ranges)
    if len(ranges) < 2:
        raise MeasureError("two codes or more are needed")
    codes = [code for code, _, _ in ranges]
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError(f"codes {codes} are not consecutive")
    overlaps = []
    for (_, low_a, high_a), (_, low_b, high_b) in zip(ranges[:-1], ranges[1:]):
        low_a, high_a = sorted((low_a, high_a))
        low_b, high_b = sorted((low_b, high_b))
        overlaps.append(min(high_a, high_b) - max(low_a, low_b))
    return least(overlaps)


# Power-up

def ready_time(time, value, level, hold=50e-9):
    """Time from which every half-cycle peak of value is at least level, held to the end of the run.

    The run must go on for hold after that time, or no figure is given.
    """
    time, value = _check(time, value)
    peak_t, peak_v = envelope(time, value)
    below = np.nonzero(peak_v < level)[0]
    if len(below) == 0:
        ready = float(peak_t[0])
    elif below[-1] + 1 < len(peak_v):
        ready = float(peak_t[below[-1] + 1])
    else:
        raise MeasureError(f"swing still below {level} V at the end of the run")
    if time[-1] - ready < hold:
        raise MeasureError(f"swing reached {level} V only {(time[-1] - ready) * 1e9:.1f} ns before the end, "
                           f"{hold * 1e9:.0f} ns needed")
    return ready - float(time[0])
