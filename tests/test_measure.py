"""Measurement tests"""

import math

import numpy as np
import pytest

from helquad import measure
from helquad.measure import MeasureError

F0 = 2.442e9


def quadrature(lag_degrees, cycles=20, amplitude_i=1.0, amplitude_q=1.0, points=400):
    time = np.linspace(0, cycles / F0, cycles * points + 1)
    i_diff = amplitude_i * np.sin(2 * np.pi * F0 * time)
    q_diff = amplitude_q * np.sin(2 * np.pi * F0 * time - math.radians(lag_degrees))
    return time, i_diff, q_diff


# Crossings and frequency

def test_frequency_of_known_sine():
    time, i_diff, _ = quadrature(90)
    assert measure.frequency(time, i_diff) == pytest.approx(F0, rel=1e-4)


def test_frequency_catches_factor_of_two():
    time = np.linspace(0, 10e-9, 20001)
    value = np.sin(2 * np.pi * 2 * F0 * time)
    assert measure.frequency(time, value) == pytest.approx(2 * F0, rel=1e-4)


def test_rise_and_fall_differ_by_half_period():
    time, i_diff, _ = quadrature(90)
    rise = measure.crossings(time, i_diff, "rise")
    fall = measure.crossings(time, i_diff, "fall")
    later = fall[fall > rise[0]]
    assert later[0] - rise[0] == pytest.approx(0.5 / F0, rel=1e-3)


def test_frequency_needs_cycles():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasureError):
        measure.frequency(time, np.sin(2 * np.pi * F0 * time), cycles=5)


# Phase error

@pytest.mark.parametrize("lag, error", [(90, 0.0), (92.5, 2.5), (87.0, -3.0), (84.0, -6.0)])
def test_phase_error_signed(lag, error):
    time, i_diff, q_diff = quadrature(lag)
    assert measure.phase_error(time, i_diff, q_diff) == pytest.approx(error, abs=0.02)


def test_q_leading_reads_180_not_small():
    time, i_diff, q_diff = quadrature(-90)
    assert abs(measure.phase_error(time, i_diff, q_diff)) == pytest.approx(180, abs=0.05)


def test_swapped_i_and_q_is_caught():
    time, i_diff, q_diff = quadrature(91)
    assert measure.phase_error(time, q_diff, i_diff) == pytest.approx(179, abs=0.05)


def test_inverted_q_is_caught():
    time, i_diff, q_diff = quadrature(90)
    assert abs(measure.phase_error(time, i_diff, -q_diff)) == pytest.approx(180, abs=0.05)


def test_phase_error_needs_ten_cycles():
    time, i_diff, q_diff = quadrature(90, cycles=6)
    with pytest.raises(MeasureError):
        measure.phase_error(time, i_diff, q_diff)


def test_wrap():
    assert measure.wrap_degrees(270) == pytest.approx(-90)
    assert measure.wrap_degrees(-190) == pytest.approx(170)
    assert measure.wrap_degrees(180) == pytest.approx(180)


# Harmonics and imbalance

def test_known_third_harmonic():
    time = np.linspace(0, 20 / F0, 8001)
    value = 0.35 * np.sin(2 * np.pi * F0 * time) + 0.35 * 0.01 * np.sin(2 * np.pi * 3 * F0 * time + 0.3)
    spectrum = measure.harmonics(time, value, F0)
    assert abs(spectrum[1]) == pytest.approx(0.35, rel=1e-3)
    assert abs(spectrum[3]) / abs(spectrum[1]) == pytest.approx(0.01, rel=2e-2)
    assert abs(spectrum[5]) < 1e-5


def test_imbalance_sign_and_size():
    time, i_diff, q_diff = quadrature(90, amplitude_i=1.0, amplitude_q=2.0)
    assert measure.imbalance_db(time, i_diff, q_diff, F0) == pytest.approx(-6.02, abs=0.01)
    assert measure.imbalance_db(time, q_diff, i_diff, F0) == pytest.approx(6.02, abs=0.01)


def test_swing_is_half_peak_to_peak():
    time, i_diff, _ = quadrature(90, amplitude_i=0.8)
    assert measure.swing(time, i_diff + 0.3) == pytest.approx(0.8, rel=1e-3)


# Start-up envelope

def growing(time_constant=5e-9, delay=20e-9, final=0.8, length=320e-9, decay=0.0):
    time = np.linspace(0, length, int(length * F0 * 40))
    amplitude = final / (1 + np.exp(-(time - delay) / time_constant)) * np.exp(-decay * time)
    return time, amplitude * np.sin(2 * np.pi * F0 * time)


def test_settle_of_known_growth():
    time, value = growing()
    # Logistic envelope reaches 90 % at delay + tau ln 9
    assert measure.settle_time(time, value) == pytest.approx(20e-9 + 5e-9 * math.log(9), abs=0.5e-9)


def test_settle_refuses_dead_tank():
    time = np.linspace(0, 320e-9, 40000)
    value = 1e-3 * np.sin(2 * np.pi * F0 * time)
    with pytest.raises(MeasureError):
        measure.settle_time(time, value)


def test_settle_refuses_decaying_tank():
    time, value = growing(decay=2e6)
    with pytest.raises(MeasureError):
        measure.settle_time(time, value)


def test_settle_refuses_short_run():
    time, value = growing(length=150e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(time, value)


def test_settle_refuses_slow_start_cut_off():
    time, value = growing(delay=290e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(time, value)


# Worst of several, both orders

def test_worst_takes_magnitude_in_both_orders():
    assert measure.worst([-4.0, 2.0]) == -4.0
    assert measure.worst([2.0, -4.0]) == -4.0
    assert measure.worst([1.0, 3.0]) == 3.0
    assert measure.worst([3.0, 1.0]) == 3.0


def test_least_in_both_orders():
    assert measure.least([600.0, 900.0]) == 600.0
    assert measure.least([900.0, 600.0]) == 600.0


def test_worst_refuses_empty_and_nan():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")])


# Missing and garbled input

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n1e-12 2\n2e-12 x\n3e-12 4\n4e-12 5\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a"])


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("".join(f"{k}e-12 {k}\n" for k in range(10)))
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a", "b"])


def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("".join(f" {k}e-12  {k * 0.5}  {k}e-12  {-k}\n" for k in range(10)))
    data = measure.read_wrdata(path, ["a", "b"])
    assert data["b"][1][3] == pytest.approx(-3)
    assert data["a"][0][2] == pytest.approx(2e-12)


def test_unequal_arrays_fail():
    with pytest.raises(MeasureError):
        measure.crossings(np.arange(5.0), np.arange(4.0))


# Tuning overlap

def test_overlap_of_known_ranges():
    ranges = [(0, 2.70, 2.66), (1, 2.665, 2.63), (2, 2.64, 2.60)]
    assert measure.overlap_min(ranges) == pytest.approx(0.005)


def test_overlap_gap_is_negative_in_both_orders():
    ranges = [(0, 2.70, 2.66), (1, 2.65, 2.62), (2, 2.63, 2.59)]
    assert measure.overlap_min(ranges) == pytest.approx(-0.01)
    assert measure.overlap_min(list(reversed(ranges))) == pytest.approx(-0.01)


def test_overlap_needs_consecutive_codes():
    with pytest.raises(MeasureError):
        measure.overlap_min([(0, 2.7, 2.6), (2, 2.6, 2.5)])


# Power-up ready time

def test_ready_of_known_growth():
    time, value = growing(time_constant=5e-9, delay=100e-9, final=0.9, length=400e-9)
    # Logistic envelope reaches 0.6 of 0.9 at delay + tau ln 2
    assert measure.ready_time(time, value, 0.6) == pytest.approx(100e-9 + 5e-9 * math.log(2), abs=0.5e-9)


def test_ready_refuses_small_swing():
    time, value = growing(final=0.5, length=400e-9)
    with pytest.raises(MeasureError):
        measure.ready_time(time, value, 0.6)


def test_ready_refuses_late_swing():
    time, value = growing(delay=380e-9, length=400e-9)
    with pytest.raises(MeasureError):
        measure.ready_time(time, value, 0.6)


# Edge delays of an inverting stage

EDGE_F = 2.5e9
EDGE_T = 1 / EDGE_F


def inverted_stage(delay, offset, duration=12e-9, step=0.5e-12):
    """Input sin(wt) and an inverting output that switches where sin(w(t - delay)) crosses -offset."""
    time = np.arange(0, duration, step)
    drive = np.sin(2 * np.pi * EDGE_F * time)
    output = 0.9 - 0.9 * np.tanh(40 * (np.sin(2 * np.pi * EDGE_F * (time - delay)) + offset))
    return time, drive, output


@pytest.mark.parametrize("offset", [0.0, 0.2, -0.2])
def test_edge_delays_known(offset):
    delay = 60e-12
    time, drive, output = inverted_stage(delay, offset)
    first = measure.harmonics(time, drive, EDGE_F, 4e-9, 12, (1,))[1]
    found, _ = measure.edge_delays(time, output, 0.9, EDGE_F, first, 4e-9, 12)
    shift = np.arcsin(offset) / (2 * np.pi * EDGE_F)
    print(f"offset {offset}: rise {found['rise'] * 1e12:.3f} ps, fall {found['fall'] * 1e12:.3f} ps")
    # a positive offset makes the output fall early after a rising input and rise late after a falling one
    assert found["rise"] == pytest.approx(delay - shift, abs=0.3e-12)
    assert found["fall"] == pytest.approx(delay + shift, abs=0.3e-12)


def test_edge_delay_near_one_period_keeps_one_branch():
    delay = 0.995 * EDGE_T
    time, drive, output = inverted_stage(delay, 0.0)
    first = measure.harmonics(time, drive, EDGE_F, 4e-9, 12, (1,))[1]
    found, _ = measure.edge_delays(time, output, 0.9, EDGE_F, first, 4e-9, 12)
    for value in found.values():
        assert value == pytest.approx(delay, abs=0.5e-12) or value == pytest.approx(delay - EDGE_T, abs=0.5e-12)


def test_edge_slopes_in_order_rising_then_falling():
    # a trapezoid that rises over 40 ps and falls over 10 ps, falling as its input rises
    corners = []
    for cycle in range(30):
        start = cycle * EDGE_T
        corners += [(start - 5e-12, 1.8), (start + 5e-12, 0.0), (start + EDGE_T / 2 - 20e-12, 0.0),
                    (start + EDGE_T / 2 + 20e-12, 1.8)]
    time = np.arange(0, 12e-9, 0.5e-12)
    output = np.interp(time, [c[0] for c in corners], [c[1] for c in corners])
    drive = np.sin(2 * np.pi * EDGE_F * time)
    first = measure.harmonics(time, drive, EDGE_F, 4e-9, 12, (1,))[1]
    _, (rising, falling) = measure.edge_delays(time, output, 0.9, EDGE_F, first, 4e-9, 12)
    print(f"rising {rising * 1e-9:.1f} V/ns, falling {falling * 1e-9:.1f} V/ns")
    assert rising == pytest.approx(1.8 / 40e-12, rel=0.05)
    assert falling == pytest.approx(1.8 / 10e-12, rel=0.05)


def test_edge_delays_need_edges_and_a_fundamental():
    time = np.arange(0, 12e-9, 0.5e-12)
    flat = np.full_like(time, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.edge_delays(time, flat, 0.9, EDGE_F, 1j, 4e-9, 12)
    _, drive, output = inverted_stage(60e-12, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.edge_delays(time, output, 0.9, EDGE_F, 0j, 4e-9, 12)
    with pytest.raises(measure.MeasureError):
        measure.edge_delays(time[:3], output[:3], 0.9, EDGE_F, 1j, 4e-9, 12)
