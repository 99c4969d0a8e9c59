"""Powerup bench figure tests"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from helquad.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
F0 = 2.442e9
SUPPLY = 1.8
END = 300e-9
STEP = 1.0 / (F0 * 24)

spec = importlib.util.spec_from_file_location("post_powerup", ROOT / "benches" / "post_powerup.py")
post_powerup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post_powerup)


def grid():
    return np.arange(0.0, END, STEP)


def settling_gate(time, tau, final=0.8, ripple=0.1):
    return final * (1 - np.exp(-time / tau)) + ripple * np.sin(2 * np.pi * F0 * time)


def output(time, start):
    envelope = np.clip((time - start) / 10e-9, 0.0, 1.0) * 1.2
    return envelope * np.sin(2 * np.pi * F0 * time)


def write_wrdata(path, time, columns):
    rows = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(path, rows, fmt="%.9e")


def gate_names(flat=False):
    names = []
    for stage in ("front", "second"):
        for angle in (0, 90, 180, 270):
            names.append(f"xdut.xcore.xlim{angle}_x{stage}_gate" if flat else f"xdut.xcore.xlim{angle}.x{stage}.gate")
    return names


def write_named(path, time, columns):
    header = " ".join(["time", "time"] + list(columns))
    rows = np.column_stack([time, time] + list(columns.values()))
    np.savetxt(path, rows, fmt="%.9e", header=header, comments="")


def write_run(folder, output_start, taus, flat=False):
    time = grid()
    write_wrdata(folder / "powerup.txt", time, [output(time, output_start), output(time - 0.25 / F0, output_start)])
    columns = {"ip": output(time, output_start), "vdd": np.full_like(time, SUPPLY)}
    for name, tau in zip(gate_names(flat), taus):
        columns[name] = settling_gate(time, tau)
    write_named(folder / "powerup_bias.txt", time, columns)


def expected_ns(tau, final=0.8):
    return 1e9 * tau * math.log(final / post_powerup.TOLERANCE)


# One self-biased node

def test_known_settling_time():
    time = grid()
    ready = post_powerup.bias_ready(time, settling_gate(time, 20e-9), SUPPLY, 1 / F0)
    assert ready * 1e9 == pytest.approx(expected_ns(20e-9), abs=1.5)


def test_slower_node_reads_twice_the_time():
    time = grid()
    ready = post_powerup.bias_ready(time, settling_gate(time, 40e-9), SUPPLY, 1 / F0)
    assert ready * 1e9 == pytest.approx(expected_ns(40e-9), abs=1.5)


def test_node_at_a_rail_fails():
    time = grid()
    with pytest.raises(MeasureError, match="trip point"):
        post_powerup.bias_ready(time, settling_gate(time, 20e-9, final=1.7), SUPPLY, 1 / F0)


def test_node_still_moving_fails():
    time = grid()
    drifting = 0.6 + 0.5 * time / END
    with pytest.raises(MeasureError):
        post_powerup.bias_ready(time, drifting, SUPPLY, 1 / F0)


def test_late_settling_fails():
    time = grid()
    with pytest.raises(MeasureError, match="not settled"):
        post_powerup.bias_ready(time, settling_gate(time, 70e-9), SUPPLY, 1 / F0)


def test_late_step_fails():
    time = grid()
    late = settling_gate(time, 10e-9) + np.where(time > 255e-9, 0.0, 0.1)
    with pytest.raises(MeasureError):
        post_powerup.bias_ready(time, late, SUPPLY, 1 / F0)


# Whole run

def test_latest_gate_wins_in_either_order(tmp_path):
    fast, slow = [10e-9] * 8, [10e-9] * 8
    fast[5] = 30e-9
    slow[2] = 30e-9
    results = []
    for taus in (fast, slow):
        write_run(tmp_path, 40e-9, taus)
        results.append(post_powerup.measure_folder(tmp_path))
    for figures in results:
        assert figures["bias_ready_ns"] == pytest.approx(expected_ns(30e-9), abs=1.5)
        assert figures["ready_ns"] == figures["bias_ready_ns"]
    assert results[0]["second_90_gate_ready_ns"] > results[0]["front_180_gate_ready_ns"]
    assert results[1]["front_180_gate_ready_ns"] > results[1]["second_90_gate_ready_ns"]


def test_ready_is_later_of_outputs_and_bias(tmp_path):
    write_run(tmp_path, 150e-9, [10e-9] * 8)
    figures = post_powerup.measure_folder(tmp_path)
    assert figures["output_ready_ns"] > figures["bias_ready_ns"]
    assert figures["ready_ns"] == figures["output_ready_ns"]
    assert figures["ready_ns"] == pytest.approx(155, abs=1.0)


def test_extracted_names_read_alike(tmp_path):
    taus = [10e-9] * 8
    taus[6] = 30e-9
    write_run(tmp_path, 40e-9, taus, flat=True)
    figures = post_powerup.measure_folder(tmp_path)
    assert figures["second_180_gate_ready_ns"] == pytest.approx(expected_ns(30e-9), abs=1.5)
    assert figures["bias_ready_ns"] == figures["second_180_gate_ready_ns"]


def test_missing_gate_fails(tmp_path):
    write_run(tmp_path, 40e-9, [10e-9] * 7)
    with pytest.raises(MeasureError, match="limiter 270"):
        post_powerup.measure_folder(tmp_path)


def test_gate_in_both_forms_fails(tmp_path):
    time = grid()
    write_wrdata(tmp_path / "powerup.txt", time, [output(time, 40e-9), output(time - 0.25 / F0, 40e-9)])
    columns = {"vdd": np.full_like(time, SUPPLY)}
    for name in gate_names() + gate_names(flat=True)[:1]:
        columns[name] = settling_gate(time, 10e-9)
    write_named(tmp_path / "powerup_bias.txt", time, columns)
    with pytest.raises(MeasureError, match="2 of the columns"):
        post_powerup.measure_folder(tmp_path)


def test_unequal_time_columns_fail(tmp_path):
    time = grid()
    write_named(tmp_path / "powerup_bias.txt", time, {"vdd": np.full_like(time, SUPPLY)})
    lines = (tmp_path / "powerup_bias.txt").read_text().splitlines()
    words = lines[3].split()
    words[1] = "5.0e-9"
    lines[3] = " ".join(words)
    (tmp_path / "powerup_bias.txt").write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="second time column"):
        post_powerup.read_named(tmp_path / "powerup_bias.txt")


def test_missing_bias_file_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 40e-9, [10e-9] * 8)
    (tmp_path / "powerup_bias.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_powerup.main() == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_garbled_bias_file_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 40e-9, [10e-9] * 8)
    (tmp_path / "powerup_bias.txt").write_text((CASES / "powerup_bias_garbled.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_powerup.main() == 1
    assert capsys.readouterr().out == ""
