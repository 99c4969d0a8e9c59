"""Trim search and final runs of the quadrature bench"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import quadrature  # noqa: E402
from helquad import measure, spicebench  # noqa: E402

# Frequency against tuning voltage at code 13, ss_cold: flat at low tune, steep above 0.7 V
TUNE_V = [0.0, 0.1704, 0.3218, 0.4568, 0.5771, 0.6834, 0.775, 0.8488, 0.9017, 0.9338, 0.9498, 1.62]
FREQUENCY_GHZ = [2.40582, 2.40577, 2.40574, 2.40571, 2.40562, 2.40536, 2.40474, 2.40365, 2.40232,
                 2.40118, 2.40050, 2.3505]


class Curve(quadrature.Search):
    """A search that reads a fixed curve in place of ngspice."""

    def __init__(self, scale=1.0):
        self.runs = 0
        self.scale = scale

    def frequency(self, code, tune):
        self.runs += 1
        return float(np.interp(tune, TUNE_V, FREQUENCY_GHZ)) * self.scale


def test_flat_curve_reaches_target():
    search = Curve()
    tune = search.tune(13, 2.400, (0.0, FREQUENCY_GHZ[0]), (1.62, FREQUENCY_GHZ[-1]))
    found = search.frequency(13, tune)
    assert abs(found - 2.400) <= quadrature.TOLERANCE_GHZ / 4
    assert 0.94 < tune < 0.97
    assert search.runs <= quadrature.MAX_TUNE_STEPS + 1


def test_brackets_in_either_order():
    search = Curve()
    tune = search.tune(13, 2.400, (1.62, FREQUENCY_GHZ[-1]), (0.0, FREQUENCY_GHZ[0]))
    assert abs(search.frequency(13, tune) - 2.400) <= quadrature.TOLERANCE_GHZ / 4


def test_target_outside_bracket_fails():
    search = Curve()
    with pytest.raises(spicebench.BenchError):
        search.tune(13, 2.500, (0.0, FREQUENCY_GHZ[0]), (1.62, FREQUENCY_GHZ[-1]))


# Correction of the whole IP's offset from the search

def band(code, tune):
    """A band like tt's: 25 MHz a code and 54 MHz over the tuning pin at 1.8 V."""
    return 2.72 - 0.025 * code - 0.03 * tune


class Band(quadrature.Search):
    """A search on band() that counts its runs."""

    def __init__(self):
        self.env = {"vdd": 1.8}
        self.runs = 0

    def frequency(self, code, tune):
        self.runs += 1
        return band(code, tune)


class Chain:
    """A whole IP that runs offsets[n] GHz away from band() on its nth run."""

    def __init__(self, *offsets):
        self.offsets = list(offsets)
        self.runs = []

    def __call__(self, code, tune, target):
        frequency = band(code, tune) + self.offsets[len(self.runs)]
        self.runs.append((code, tune))
        return quadrature.Final(frequency, 0.5, 0.2, 0.9)


def test_whole_ip_within_tolerance_runs_once():
    chain = Chain(0.0008)
    code, tune, final = quadrature.trimmed(Band(), chain, 2.442)
    assert len(chain.runs) == 1
    assert abs(final.frequency - 2.442) <= quadrature.TOLERANCE_GHZ
    assert abs(band(code, tune) - 2.442) <= quadrature.TOLERANCE_GHZ / 4


@pytest.mark.parametrize("offset", [0.003, -0.003, 0.012])
def test_whole_ip_off_is_retrimmed_once(offset):
    chain = Chain(offset, offset + 0.0003)
    code, tune, final = quadrature.trimmed(Band(), chain, 2.442)
    assert len(chain.runs) == 2
    assert abs(final.frequency - 2.442) <= quadrature.TOLERANCE_GHZ
    assert abs(band(code, tune) - (2.442 - offset)) <= quadrature.TOLERANCE_GHZ / 4


def test_whole_ip_off_twice_fails():
    chain = Chain(0.003, 0.006)
    with pytest.raises(spicebench.BenchError):
        quadrature.trimmed(Band(), chain, 2.442)
    assert len(chain.runs) == 2


def test_unreachable_target_fails():
    with pytest.raises(spicebench.BenchError):
        quadrature.trimmed(Band(), Chain(0.0), 2.9)


# Search deck

def test_filter_wires_are_the_top_levels():
    lines = quadrature.filter_wires()
    assert sorted(line.split()[1] for line in lines) == ["buf_n", "buf_p", "ppf_ref"]
    assert all(line.split()[2] == "0" and line.split()[3] == "10f" for line in lines)


def test_filter_wire_missing_fails(tmp_path):
    text = (ROOT / "cells" / "helquad.spice").read_text()
    top_level = tmp_path / "helquad.spice"
    top_level.write_text("\n".join(line for line in text.splitlines() if not line.startswith("cwire_ref")))
    with pytest.raises(spicebench.BenchError):
        quadrature.filter_wires(top_level)


def test_filter_wires_without_top_level_fail(tmp_path):
    with pytest.raises(spicebench.BenchError):
        quadrature.filter_wires(tmp_path / "none.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt helquad vdd vss\ncwire_buf_p buf_p vss 10f\n")
    with pytest.raises(spicebench.BenchError):
        quadrature.filter_wires(garbled)


def deck_env(tmp_path, netlist_text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    return {"dir": tmp_path, "header": header, "netlist": netlist, "corner": "tt", "vdd": 1.8, "temp": 27.0}


def test_search_deck_loads_buffer_with_filter(tmp_path):
    deck = quadrature.search_deck(deck_env(tmp_path, ".subckt helquad_core vdd vss\n.ends helquad_core\n"))
    lines = deck.splitlines()
    assert f'.include "{quadrature.FILTER_CELL}"' in lines
    assert "xppf buf_p buf_n ppf_ref p0 p90 p180 p270 0 helquad_ppf" in lines
    assert "xbuffer vdd 0 tank_p tank_n buf_tail buf_vg buf_p buf_n helquad_buffer" in lines
    assert "ikick tank_n tank_p pwl(0 0 10p 15m 90p 15m 100p 0)" in lines
    assert "xdut." not in deck
    assert "xcore" not in deck and "helquad_limiter" not in deck


def test_search_deck_uses_filter_from_netlist(tmp_path):
    netlist = ".subckt helquad_ppf in_p in_n ref p0 p90 p180 p270 vss\n.ends helquad_ppf\n"
    deck = quadrature.search_deck(deck_env(tmp_path, netlist))
    assert str(quadrature.FILTER_CELL) not in deck
    assert "xppf buf_p buf_n ppf_ref p0 p90 p180 p270 0 helquad_ppf" in deck


def test_search_deck_without_netlist_fails(tmp_path):
    env = deck_env(tmp_path, "")
    env["netlist"] = tmp_path / "none.spice"
    with pytest.raises(spicebench.BenchError):
        quadrature.search_deck(env)


# Final run's reading

class Waves:
    """A session that writes known quadrature waves for each wrdata, or garbles them."""

    def __init__(self, folder, frequency, error_deg, limiter_mv, output_v, garble=None):
        self.folder = folder
        self.frequency = frequency
        self.error = math.radians(error_deg)
        self.limiter = [value / 1e3 for value in limiter_mv]
        self.output = output_v
        self.garble = garble

    def send(self, commands):
        name = next(command.split()[1] for command in commands if command.startswith("wrdata"))
        if self.garble == "missing":
            return []
        time = np.arange(26e-9, 34e-9 + 0.5e-12, 1e-12)
        angle = 2 * math.pi * self.frequency * time
        lag = angle - math.pi / 2 - self.error
        columns = [self.output[0] * np.tanh(4 * np.sin(angle)), self.output[1] * np.tanh(4 * np.sin(lag)),
                   self.limiter[0] * np.sin(angle), self.limiter[1] * np.sin(lag)]
        rows = [" ".join(f"{moment:.6e} {value[index]:.9e}" for value in columns)
                for index, moment in enumerate(time)]
        if self.garble == "text":
            rows[len(rows) // 2] = "nan nan"
        (self.folder / name).write_text("\n".join(rows) + "\n")
        return []


@pytest.mark.parametrize("outputs", [(0.95, 0.90), (0.90, 0.95)])
def test_final_run_reads_known_waves(tmp_path, outputs):
    session = Waves(tmp_path, 2.4431e9, 1.5, (50.0, 45.0), outputs)
    final = quadrature.WholeIP(session, {"dir": tmp_path})(10, 0.9, 2.442)
    assert final.frequency == pytest.approx(2.4431, abs=2e-5)
    assert final.error == pytest.approx(1.5, abs=0.02)
    assert final.imbalance == pytest.approx(20 * math.log10(50 / 45), abs=0.01)
    assert final.swing == pytest.approx(0.90, abs=0.005)


def test_final_run_reads_q_leading_as_large(tmp_path):
    session = Waves(tmp_path, 2.442e9, 180.0, (45.0, 50.0), (0.9, 0.9))
    final = quadrature.WholeIP(session, {"dir": tmp_path})(10, 0.9, 2.442)
    assert abs(final.error) > 170
    assert final.imbalance == pytest.approx(-20 * math.log10(50 / 45), abs=0.01)


@pytest.mark.parametrize("garble", ["missing", "text"])
def test_final_run_without_waves_fails(tmp_path, garble):
    session = Waves(tmp_path, 2.442e9, 1.5, (50.0, 45.0), (0.9, 0.9), garble)
    with pytest.raises(measure.MeasureError):
        quadrature.WholeIP(session, {"dir": tmp_path})(10, 0.9, 2.442)
