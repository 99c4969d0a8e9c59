"""Tuning search of the quadrature bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import quadrature  # noqa: E402
from helquad import spicebench  # noqa: E402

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
