"""Quadrature of the whole IP trimmed to the band edges and centre"""

import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model as model_bench  # noqa: E402
from helquad import measure, spicebench  # noqa: E402
from helquad.extracted import ExtractedError  # noqa: E402
from helquad.model import ModelError, subcircuit  # noqa: E402

TARGETS_GHZ = (2.400, 2.442, 2.4835)
TOLERANCE_GHZ = 0.002
# The search runs the oscillator and buffer alone. It reads frequency from 26 ns, within 0.8 MHz of its
# value at 34 ns at every corner, with a 2 ps step that reads about 0.5 MHz low, so it stops within
# 0.5 MHz of the target. Phase error settles with a time constant near 7 ns at ss_cold, so the final
# run of the whole IP reads the last cycles of 34 ns.
SEARCH_RUN = "tran 2p 30n 26n 2p"
SEARCH_SETTLED = 26e-9
FINAL_RUN = "tran 1p 34n 26n 1p"
WINDOW_CYCLES = 10
MAX_CODE_MOVES = 4
MAX_TUNE_STEPS = 10

FILTER_CELL = spicebench.ROOT / "cells" / "helquad_ppf.spice"
FILTER_INPUTS = ("buf_p", "buf_n", "ppf_ref")
SAVES = ["v(ip)", "v(in)", "v(qp)", "v(qn)",
         "v(xdut.xcore.p0)", "v(xdut.xcore.p90)", "v(xdut.xcore.p180)", "v(xdut.xcore.p270)"]

Final = namedtuple("Final", "frequency error imbalance swing")


# Search deck

def filter_wires(top_level=model_bench.TOP_LEVEL):
    """The top level's estimated wire loads on the filter's inputs, with vss as node 0."""
    lines = []
    try:
        statements = subcircuit(top_level, "helquad")
    except (ModelError, ExtractedError) as error:
        raise spicebench.BenchError(str(error)) from None
    for _, words in statements:
        if words[0][0].lower() == "c" and len(words) >= 4 and words[1] in FILTER_INPUTS and words[2] == "vss":
            lines.append(" ".join([words[0], words[1], "0"] + words[3:]))
    missing = [net for net in FILTER_INPUTS if not any(line.split()[1] == net for line in lines)]
    if missing:
        raise spicebench.BenchError(f"{top_level}: no wire load on {', '.join(missing)}")
    return lines


def search_deck(env, top_level=model_bench.TOP_LEVEL):
    """The model bench's oscillator and buffer, with the buffer driving the filter."""
    try:
        subcircuit(env["netlist"], "helquad_ppf")
        cells = []
    except ModelError:
        cells = [f'.include "{FILTER_CELL}"']
    except ExtractedError as error:
        raise spicebench.BenchError(str(error)) from None

    # Load the buffer with its real next stage, the filter's schematic with ppf_ref from the bias, so that
    # the buffer's Miller load on the tank is the IP's. The limiters and the core's wiring load only the
    # filter's outputs, which are left open. They move the frequency far less than the tolerance, and the
    # whole IP's final runs check it.
    tail = cells + ["* filter as the buffer's load, with the top level's wire loads on its inputs",
                    "xppf buf_p buf_n ppf_ref p0 p90 p180 p270 0 helquad_ppf"] + filter_wires(top_level) + [
        spicebench.TANK_START.replace("xdut.", ""), ".save v(tank_p) v(tank_n)"]
    return model_bench.oscillator_deck(env, "helquad quadrature search", "\n".join(tail))


# Trim search

class Search:
    """Frequency of the oscillator and buffer at a code and a tuning voltage, each setting run once."""

    def __init__(self, session, env):
        self.session = session
        self.env = env
        self.seen = {}

    def frequency(self, code, tune):
        key = (code, round(tune, 6))
        if key not in self.seen:
            name = f"search_{len(self.seen):03d}.txt"
            self.session.send(spicebench.setting(code, tune)
                              + [SEARCH_RUN, f"wrdata {name} v(tank_p)-v(tank_n)", "destroy all"])
            time, tank = measure.read_wrdata(self.env["dir"] / name, ["tank"])["tank"]
            self.seen[key] = measure.frequency(time, tank, start=SEARCH_SETTLED) / 1e9
            print(f"  code {code:2d} tune {tune:.4f} V: {self.seen[key]:.5f} GHz", flush=True)
        return self.seen[key]

    def trim(self, target):
        """Code and tuning voltage within TOLERANCE_GHZ of target; frequency falls as code and tune rise."""
        vdd = self.env["vdd"]
        top, bottom = self.frequency(0, vdd / 2), self.frequency(15, vdd / 2)
        # Start from 1/f^2, which is close to linear in code
        share = (target ** -2 - top ** -2) / (bottom ** -2 - top ** -2)
        code = min(15, max(0, round(15 * share)))
        for _ in range(MAX_CODE_MOVES + 1):
            high, low = self.frequency(code, 0.0), self.frequency(code, vdd)
            if target > high and code > 0:
                code -= 1
            elif target < low and code < 15:
                code += 1
            elif low <= target <= high:
                return code, self.tune(code, target, (0.0, high), (vdd, low))
            else:
                break
        raise spicebench.BenchError(f"no code reaches {target} GHz (code {code}: {low:.4f} to {high:.4f} GHz)")

    def tune(self, code, target, left, right):
        """Tuning voltage by the Illinois form of regula falsi between two bracketing points."""
        (tune_a, freq_a), (tune_b, freq_b) = left, right
        error_a, error_b = freq_a - target, freq_b - target
        kept = None
        for _ in range(MAX_TUNE_STEPS):
            tune = tune_a - error_a * (tune_b - tune_a) / (error_b - error_a)
            tune = min(max(tune, min(tune_a, tune_b) + 1e-3), max(tune_a, tune_b) - 1e-3)
            found = self.frequency(code, tune)
            error = found - target
            if abs(error) <= TOLERANCE_GHZ / 4:
                return tune

            # Halve the error of an end kept twice, because the curve is flat at low tune
            if error * error_a > 0:
                tune_a, error_a = tune, error
                if kept == "b":
                    error_b /= 2
                kept = "b"
            else:
                tune_b, error_b = tune, error
                if kept == "a":
                    error_a /= 2
                kept = "a"
        raise spicebench.BenchError(f"tuning search at code {code} did not reach {target} GHz in {MAX_TUNE_STEPS} steps")


# Whole IP

class WholeIP:
    """Final runs of the whole IP, each read over the last cycles of its run."""

    def __init__(self, session, env):
        self.session = session
        self.env = env
        self.runs = 0

    def __call__(self, code, tune, target):
        self.runs += 1
        name = f"final_{target:.4f}_{self.runs}.txt"
        self.session.send(spicebench.setting(code, tune) + [FINAL_RUN, (
            f"wrdata {name} v(ip)-v(in) v(qp)-v(qn) v(xdut.xcore.p0)-v(xdut.xcore.p180) "
            "v(xdut.xcore.p90)-v(xdut.xcore.p270)"), "destroy all"])
        wave = measure.read_wrdata(self.env["dir"] / name, ["i_out", "q_out", "i_lim", "q_lim"])
        time, i_out = wave["i_out"]
        q_out = wave["q_out"][1]
        start = time[-1] - (WINDOW_CYCLES + 2) / (target * 1e9)
        found = measure.frequency(time, i_out, start=start, cycles=WINDOW_CYCLES) / 1e9
        error = measure.phase_error(time, i_out, q_out, start=start, cycles=WINDOW_CYCLES)
        imbalance = measure.imbalance_db(time, wave["i_lim"][1], wave["q_lim"][1], found * 1e9, start,
                                         WINDOW_CYCLES)
        swing = min(measure.swing(time, i_out, start), measure.swing(time, q_out, start))
        return Final(found, error, imbalance, swing)


def trimmed(search, whole_ip, target):
    """Code, tuning voltage and the whole IP's figures within TOLERANCE_GHZ of target.

    A whole IP that runs further off than the tolerance is trimmed once more, to the target less its
    offset from the search at the same setting, and a second miss fails the bench.
    """
    code, tune = search.trim(target)
    final = whole_ip(code, tune, target)
    offset = final.frequency - search.frequency(code, tune)
    print(f"  whole IP at code {code}, {tune:.4f} V: {final.frequency:.5f} GHz, {1e3 * offset:+.2f} MHz from the "
          "search", flush=True)
    if abs(final.frequency - target) <= TOLERANCE_GHZ:
        return code, tune, final

    # Aim the search off by the whole IP's offset
    print(f"  {1e3 * (final.frequency - target):+.2f} MHz off, searching again for {target - offset:.5f} GHz",
          flush=True)
    code, tune = search.trim(target - offset)
    final = whole_ip(code, tune, target)
    print(f"  whole IP at code {code}, {tune:.4f} V: {final.frequency:.5f} GHz", flush=True)
    if abs(final.frequency - target) > TOLERANCE_GHZ:
        raise spicebench.BenchError(f"whole IP at code {code}, {tune:.4f} V runs at {final.frequency:.5f} GHz, "
                                    f"not within {TOLERANCE_GHZ * 1e3:.0f} MHz of {target} GHz after one correction")
    return code, tune, final


def main():
    env = spicebench.environment()
    results = []
    sessions = []
    try:
        sessions.append(spicebench.Session(env, "search", search_deck(env)))
        sessions.append(spicebench.Session(env, "quadrature", spicebench.chain_deck(env, "helquad quadrature", SAVES)))
        search, whole_ip = Search(sessions[0], env), WholeIP(sessions[1], env)
        for target in TARGETS_GHZ:
            print(f"searching {target} GHz on the oscillator and buffer", flush=True)
            code, tune, final = trimmed(search, whole_ip, target)
            print(f"at {target} GHz: code {code}, tune {tune:.4f} V, {final.frequency:.5f} GHz, phase error "
                  f"{final.error:.3f} deg, imbalance {final.imbalance:.3f} dB, swing {1e3 * final.swing:.0f} mV",
                  flush=True)
            results.append(final)
    except (spicebench.BenchError, measure.MeasureError) as error:
        spicebench.fail(str(error))
    finally:
        for session in sessions:
            session.close()

    worst_error = measure.worst(final.error for final in results)
    worst_imbalance = measure.worst(final.imbalance for final in results)
    print(f"phase_error_max_deg = {abs(worst_error):.4f}")
    print(f"imbalance_max_db = {abs(worst_imbalance):.4f}")
    print(f"phase_error_worst_signed_deg = {worst_error:.4f}")
    print(f"imbalance_worst_signed_db = {worst_imbalance:.4f}")
    print(f"swing_min_mv = {1e3 * measure.least(final.swing for final in results):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
