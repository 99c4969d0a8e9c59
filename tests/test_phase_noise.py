"""Leeson estimate tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from helquad import phase_noise
from helquad.phase_noise import PhaseNoiseError

CASES = Path(__file__).resolve().parent / "cases"
GROUPS = [("nmos", "xvco.xmn_"), ("coil", "xcoil.")]


def parallel_tank(resistance, inductance=2e-9, capacitance=2.2e-12, negative=5e-3, points=401):
    """Differential impedance of a parallel RLC held by a negative conductance."""
    frequency = np.linspace(2.0e9, 3.0e9, points)
    omega = 2 * np.pi * frequency
    admittance = 1 / resistance - negative + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    return frequency, 1 / admittance


def summary(name):
    return (CASES / name).read_text().splitlines()


# Leeson's formula

def test_known_answer():
    # 2 F k T / P = 4 x 1.380649e-23 x 300 / 1e-3 = 1.6568e-17; f0 / (2 Q df) = 120, so x (1 + 14400)
    print("Leeson at F = 2, Q = 10, 1 mW, 2.4 GHz, 1 MHz, 300 K")
    level = phase_noise.leeson_dbc(2, 1e-3, 2.4e9, 10, 1e6, 300)
    assert level == pytest.approx(-126.2234, abs=1e-3)


def test_doubled_q_lowers_the_skirt_by_6_db():
    print("Q of 10 and 20 far from the carrier")
    low_q = phase_noise.leeson_dbc(2, 1e-3, 2.4e9, 10, 1e6, 300)
    high_q = phase_noise.leeson_dbc(2, 1e-3, 2.4e9, 20, 1e6, 300)
    assert low_q - high_q == pytest.approx(10 * math.log10(14401 / 3601), abs=1e-6)
    assert low_q - high_q == pytest.approx(6.02, abs=0.01)


def test_noise_factor_and_power_move_the_level_in_opposite_directions():
    print("F and signal power doubled in turn")
    base = phase_noise.leeson_dbc(2, 1e-3, 2.4e9, 10, 1e6, 300)
    assert phase_noise.leeson_dbc(4, 1e-3, 2.4e9, 10, 1e6, 300) - base == pytest.approx(3.0103, abs=1e-4)
    assert phase_noise.leeson_dbc(2, 2e-3, 2.4e9, 10, 1e6, 300) - base == pytest.approx(-3.0103, abs=1e-4)


def test_ten_times_the_offset_is_20_db_lower():
    print("offsets of 1 and 10 MHz")
    near = phase_noise.leeson_dbc(2, 1e-3, 2.4e9, 10, 1e6, 300)
    far = phase_noise.leeson_dbc(2, 1e-3, 2.4e9, 10, 10e6, 300)
    assert near - far == pytest.approx(10 * math.log10(14401 / 145), abs=1e-6)


def test_figure_of_merit_known_answer():
    # 120 + 20 log10(2400) - 10 log10(3.6) = 120 + 67.604 - 5.563
    print("figure of merit at -120 dBc/Hz, 2.4 GHz, 1 MHz, 3.6 mW")
    assert phase_noise.figure_of_merit(-120, 2.4e9, 1e6, 3.6e-3) == pytest.approx(182.0412, abs=1e-3)
    assert phase_noise.figure_of_merit(-110, 2.4e9, 1e6, 3.6e-3) == pytest.approx(172.0412, abs=1e-3)
    assert phase_noise.figure_of_merit(-120, 2.4e9, 1e6, 7.2e-3) == pytest.approx(179.0309, abs=1e-3)


def test_signal_power_and_noise_factor():
    print("signal power of 0.75 V on 240 Ohm and a noise factor of 4kT/R")
    assert phase_noise.signal_power(0.75, 240) == pytest.approx(1.171875e-3, rel=1e-9)
    assert phase_noise.signal_power(1.5, 240) == pytest.approx(4.6875e-3, rel=1e-9)
    thermal = 4 * phase_noise.BOLTZMANN * 300 / 250
    assert phase_noise.noise_factor(thermal, 250, 300) == pytest.approx(1.0, rel=1e-9)
    assert phase_noise.noise_factor(2 * thermal, 250, 300) == pytest.approx(2.0, rel=1e-9)
    assert phase_noise.noise_factor(thermal, 500, 300) == pytest.approx(2.0, rel=1e-9)


def test_kelvin():
    print("27 C and -40 C in kelvin")
    assert phase_noise.kelvin(27) == pytest.approx(300.15)
    assert phase_noise.kelvin(-40) == pytest.approx(233.15)
    for bad in (-300, float("nan"), None, "27"):
        with pytest.raises(PhaseNoiseError):
            phase_noise.kelvin(bad)


@pytest.mark.parametrize("position", range(6))
@pytest.mark.parametrize("bad", [None, 0, -1.0, float("nan"), float("inf"), "2", True])
def test_bad_leeson_inputs_raise(position, bad):
    inputs = [2, 1e-3, 2.4e9, 10, 1e6, 300]
    inputs[position] = bad
    with pytest.raises(PhaseNoiseError):
        phase_noise.leeson_dbc(*inputs)


@pytest.mark.parametrize("inputs", [
    (float("nan"), 2.4e9, 1e6, 3.6e-3), (None, 2.4e9, 1e6, 3.6e-3), (-120, 0, 1e6, 3.6e-3),
    (-120, 2.4e9, -1e6, 3.6e-3), (-120, 2.4e9, 1e6, 0), (-120, 2.4e9, 1e6, float("inf")),
])
def test_bad_merit_inputs_raise(inputs):
    with pytest.raises(PhaseNoiseError):
        phase_noise.figure_of_merit(*inputs)


@pytest.mark.parametrize("inputs", [(0, 240), (0.75, 0), (float("nan"), 240), (0.75, None), (-0.75, 240)])
def test_bad_power_inputs_raise(inputs):
    with pytest.raises(PhaseNoiseError):
        phase_noise.signal_power(*inputs)


# Tank

def test_tank_of_a_known_parallel_rlc():
    print("300 Ohm, 2 nH, 2.2 pF held by 5 mS")
    frequency, impedance = parallel_tank(300)
    found = phase_noise.tank(frequency, impedance, 5e-3)
    resonance = 1 / (2 * math.pi * math.sqrt(2e-9 * 2.2e-12))
    assert found["resonance_hz"] == pytest.approx(resonance, rel=1e-3)
    assert found["parallel_r"] == pytest.approx(300, rel=1e-3)
    assert found["loaded_q"] == pytest.approx(300 / (2 * math.pi * resonance * 2e-9), rel=1e-2)


def test_tank_q_follows_its_loss():
    print("150 and 300 Ohm tanks")
    low = phase_noise.tank(*parallel_tank(150), 5e-3)
    high = phase_noise.tank(*parallel_tank(300), 5e-3)
    assert high["loaded_q"] / low["loaded_q"] == pytest.approx(2.0, rel=1e-2)
    assert high["parallel_r"] / low["parallel_r"] == pytest.approx(2.0, rel=1e-3)


def test_tank_needs_the_negative_conductance_added_back():
    print("negative conductance left out or of the wrong sign")
    frequency, impedance = parallel_tank(300, negative=5e-3)
    with pytest.raises(PhaseNoiseError):
        phase_noise.tank(frequency, impedance, 1e-6)
    with pytest.raises(PhaseNoiseError):
        phase_noise.tank(frequency, impedance, -5e-3)


def test_tank_without_a_resonance_raises():
    print("a sweep below the resonance and a sweep with two")
    frequency, impedance = parallel_tank(300, capacitance=4e-12)
    with pytest.raises(PhaseNoiseError):
        phase_noise.tank(frequency[:100], impedance[:100], 5e-3)
    frequency, impedance = parallel_tank(300)
    twice = np.concatenate([impedance, impedance])
    with pytest.raises(PhaseNoiseError):
        phase_noise.tank(np.linspace(2e9, 4e9, len(twice)), twice, 5e-3)


def test_tank_with_bad_samples_raises():
    frequency, impedance = parallel_tank(300)
    impedance[10] = np.nan
    with pytest.raises(PhaseNoiseError):
        phase_noise.tank(frequency, impedance, 5e-3)
    with pytest.raises(PhaseNoiseError):
        phase_noise.tank(frequency[::-1], parallel_tank(300)[1], 5e-3)
    with pytest.raises(PhaseNoiseError):
        phase_noise.tank(frequency[:5], parallel_tank(300)[1], 5e-3)


# Noise summary

def test_noise_summary_known_answer():
    print("noise summary of 4 and 3 nA over 1 MHz")
    total, sources = phase_noise.noise_sources(summary("noise_summary_known.log"), 1e6)
    assert total == pytest.approx(25e-24, rel=1e-9)
    assert sorted(sources) == [
        "inoise_total.m.xvco.xmn_p.msky130_fd_pr__nfet_01v8_lvt.1overf",
        "inoise_total.m.xvco.xmn_p.msky130_fd_pr__nfet_01v8_lvt.id",
        "inoise_total_r.xcoil.r_p_1overf",
        "inoise_total_r.xcoil.r_p_thermal",
    ]
    assert sum(sources.values()) == pytest.approx(total, rel=1e-9)
    shares = phase_noise.group_shares(sources, GROUPS, "rest")
    assert shares == pytest.approx({"nmos": 0.64, "coil": 0.36, "rest": 0.0})


def test_noise_band_scales_the_density():
    total, _ = phase_noise.noise_sources(summary("noise_summary_known.log"), 2e6)
    assert total == pytest.approx(12.5e-24, rel=1e-9)


def test_group_shares_take_the_first_matching_group():
    sources = {"inoise_total.m.xvco.xmn_p.m.id": 3.0, "inoise_total_r.xvco.xrg_p.rbody_thermal": 1.0}
    groups = [("nmos", "xvco.xmn_"), ("varactor", "xvco.")]
    assert phase_noise.group_shares(sources, groups, "rest") == pytest.approx(
        {"nmos": 0.75, "varactor": 0.25, "rest": 0.0})
    assert phase_noise.group_shares(sources, groups[::-1], "rest") == pytest.approx(
        {"varactor": 1.0, "nmos": 0.0, "rest": 0.0})


@pytest.mark.parametrize("name", [
    "noise_summary_garbled.log", "noise_summary_short.log", "noise_summary_no_total.log",
    "noise_summary_totals_only.log", "noise_summary_nan.log",
])
def test_bad_noise_summaries_raise(name):
    print(f"reading {name}")
    with pytest.raises(PhaseNoiseError):
        phase_noise.noise_sources(summary(name), 1e6)


def test_empty_noise_summary_raises():
    with pytest.raises(PhaseNoiseError):
        phase_noise.noise_sources([], 1e6)
    with pytest.raises(PhaseNoiseError):
        phase_noise.noise_sources(summary("noise_summary_known.log"), 0)
