"""Run lengths of the model bench"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402
from helquad import measure  # noqa: E402

RUN = re.compile(r"^tran 1p ([0-9.]+)n 11\.5n 1p$")


def stop_ns(frequency):
    match = RUN.match(model_bench.limiter_run(frequency))
    assert match
    return float(match.group(1))


@pytest.mark.parametrize("frequency", [1.8e9, 2.1415e9, 2.6e9, 2.9e9])
def test_limiter_run_holds_its_cycles(frequency):
    """A sine saved as the run saves it gives LIMITER_CYCLES whole cycles from LIMITER_FROM."""
    time = np.arange(11.5e-9, stop_ns(frequency) * 1e-9, 1e-12)
    wave = np.sin(2 * np.pi * frequency * time)
    tones = measure.harmonics(time, wave, frequency, model_bench.LIMITER_FROM, model_bench.LIMITER_CYCLES, (1,))
    assert abs(abs(tones[1]) - 1) < 1e-3


def test_limiter_run_follows_the_period():
    spare = 0.5
    for frequency in (2.0e9, 4.0e9):
        span = stop_ns(frequency) * 1e-9 - model_bench.LIMITER_FROM
        assert span == pytest.approx((model_bench.LIMITER_CYCLES + spare) / frequency, rel=1e-3)
    assert stop_ns(2.0e9) > stop_ns(4.0e9) + 2.5


def test_short_run_does_not_fit():
    time = np.arange(11.5e-9, 17.5e-9, 1e-12)
    wave = np.sin(2 * np.pi * 2.1415e9 * time)
    with pytest.raises(measure.MeasureError):
        measure.harmonics(time, wave, 2.1415e9, model_bench.LIMITER_FROM, model_bench.LIMITER_CYCLES, (1,))
