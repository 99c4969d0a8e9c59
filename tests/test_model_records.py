"""Model record tests"""

import math
import shutil
import sys
from dataclasses import fields
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_records  # noqa: E402
from model_records import RecordError  # noqa: E402

from helquad import model  # noqa: E402

TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
COMMAND_NAMES = ["agreement_deg", "agreement_signed_deg", "model_phase_error_code8_deg"]


# Figures of a log

def test_figures_known():
    figures = model_records.read_figures(CASES / "model_records_command_known.log", COMMAND_NAMES)
    assert figures == {"agreement_deg": 0.4, "agreement_signed_deg": -0.4, "model_phase_error_code8_deg": -0.3}


@pytest.mark.parametrize("name", ["model_records_command_garbled.log", "model_records_command_missing.log",
                                  "model_records_command_twice.log", "model_records_no_such.log"])
def test_bad_figures_fail(name):
    with pytest.raises(RecordError):
        model_records.read_figures(CASES / name, COMMAND_NAMES)


def test_missing_parameters_fail(tmp_path):
    shutil.copy(CASES / "model_records_command_known.log", tmp_path / "command.log")
    with pytest.raises(model.ModelError):
        model_records.read_model(tmp_path, "tt")


# Pooling and worst-of

def test_pooled_sigma_known():
    assert model_records.pooled_sigma([3.0, 4.0]) == pytest.approx(math.sqrt(12.5))
    assert model_records.pooled_sigma([4.0, 3.0]) == pytest.approx(math.sqrt(12.5))


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [1.0, 0.0], [-2.0]])
def test_pooled_sigma_needs_positive_values(values):
    with pytest.raises(RecordError):
        model_records.pooled_sigma(values)


@pytest.mark.parametrize("points", [[(2.400e9, 1.5), (2.442e9, -2.0), (2.4835e9, 0.5)],
                                    [(2.4835e9, 0.5), (2.442e9, -2.0), (2.400e9, 1.5)]])
def test_worst_point_keeps_sign_and_frequency(points):
    assert model_records.worst_point(points) == (2.442e9, -2.0)


def test_worst_point_fails_on_nothing_or_nan():
    with pytest.raises(RecordError):
        model_records.worst_point([])
    with pytest.raises(RecordError):
        model_records.worst_point([(2.4e9, math.nan), (2.44e9, 1.0)])


def test_statistics_largest_in_both_orders():
    assert model_records.statistics([-3.0, 1.0, 2.0])["largest"] == 3.0
    assert model_records.statistics([2.0, 1.0, -3.0])["largest"] == 3.0
    stats = model_records.statistics([1.0, 2.0, 3.0, 4.0, 5.0])
    assert stats["high"] == pytest.approx(3.0 + 3 * math.sqrt(2.5))


def test_spans():
    spreads = [0.6, 0.7, 0.8, 0.9, 1.0, 1.1]
    assert model_records.spans(spreads, [False, True, True, False, True, False]) == "0.7 to 0.8, 1.0"
    assert model_records.spans(spreads, [False] * 6) == "nowhere"
    assert model_records.spans(spreads, [True] * 6) == "0.6 to 1.1"
    with pytest.raises(RecordError):
        model_records.spans(spreads, [True])


def test_nearest_code_in_both_orders():
    frequencies = {0: 2.721e9, 8: 2.499e9, 15: 2.335e9}
    forward = {code: SimpleNamespace(frequency=f) for code, f in frequencies.items()}
    backward = dict(reversed(list(forward.items())))
    for sources in (forward, backward):
        assert model_records.nearest_code(sources, 2.400e9) == 15
        assert model_records.nearest_code(sources, 2.442e9) == 8
        assert model_records.nearest_code(sources, 2.8e9) == 0
    with pytest.raises(RecordError):
        model_records.nearest_code({}, 2.4e9)


# Spread rows

def sweep_points(errors=None, imbalances=None):
    frequencies = sorted(set(model_records.BAND) | set(model_records.FINE))
    errors = errors or {}
    imbalances = imbalances or {}
    return [(f, errors.get(f, 0.5), imbalances.get(f, 0.1), 8) for f in frequencies]


def test_band_rows_split_band_and_grid():
    fine_only = model_records.FINE[1]
    sweep = {0.6: sweep_points({fine_only: -3.5, 2.400e9: 2.0}, {2.4835e9: -1.2}), 1.0: sweep_points()}
    rows = model_records.band_rows(sweep, 3, 1)
    assert rows[0]["band_error"] == (2.400e9, 2.0)
    assert rows[0]["fine_error"] == (fine_only, -3.5)
    assert rows[0]["band_imbalance"] == (2.4835e9, -1.2)
    assert not rows[0]["error_ok"] and not rows[0]["imbalance_ok"]
    assert rows[1]["error_ok"] and rows[1]["imbalance_ok"]


def test_band_rows_fail_on_a_missing_frequency():
    with pytest.raises(RecordError):
        model_records.band_rows({1.0: sweep_points()[1:]}, 3, 1)


# Filter draws

def small_filter():
    resistors = [model.Resistor("in_p", "m0", "r", 1000.0, 1e-15), model.Resistor("ref", "m90", "r", 3000.0, 1e-15)]
    capacitors = [model.Capacitor("m0", "ref", "c", 8e-15), model.Capacitor("m90", "in_n", "c", 2e-15)]
    return model.Filter(resistors, capacitors, [model.Capacitor("m0", None, "wiring", 1e-16)], {"ref": 1e-13})


def test_rc_product_known():
    network = small_filter()
    assert model_records.rc_product(network) == pytest.approx(2000.0 * 5e-15)
    assert model_records.rc_product(network.scaled(2.0, 1.0)) == pytest.approx(2 * 2000.0 * 5e-15)


def test_drawn_network_applies_each_factor_to_its_own_part():
    drawn = model_records.drawn_network(small_filter(), [1.1, 0.9], [0.5, 2.0])
    assert [part.ohms for part in drawn.resistors] == pytest.approx([1100.0, 2700.0])
    assert [part.farads for part in drawn.capacitors] == pytest.approx([4e-15, 4e-15])
    held = [field.name for field in fields(model.Filter) if field.name not in ("resistors", "capacitors")]
    assert all(getattr(drawn, name) == getattr(small_filter(), name) for name in held)
    with pytest.raises(RecordError):
        model_records.drawn_network(small_filter(), [1.0], [1.0, 1.0])


def test_draw_factors_have_the_asked_sigma():
    factors = model_records.draw_factors(np.random.default_rng(1), 0.01, 20000, 3)
    assert factors.shape == (20000, 3)
    assert np.mean(factors) == pytest.approx(1.0, abs=3e-4)
    assert np.std(factors) == pytest.approx(0.01, rel=0.03)
    with pytest.raises(RecordError):
        model_records.draw_factors(np.random.default_rng(1), -0.01, 10, 3)


def test_draws_refuse_parts_other_than_those_measured():
    parameters = {"network": small_filter(), "limiters": {8: None}, "sources": {8: None}, "ref": None}
    sigmas = {"resistor": 0.004, "capacitor": 0.002, "delay": 1e-13}
    with pytest.raises(RecordError, match="measured on"):
        model_records.mismatch_draws(parameters, sigmas, count=10)


# Measured sigmas from sample folders

def sample_folders(root, bench, logs, seeds=None, corner="tt"):
    for number, log in enumerate(logs, 1):
        folder = root / "spec" / bench / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        if log is not None:
            shutil.copy(CASES / log, folder / "run.log")
        seed = number if seeds is None else seeds[number - 1]
        (folder / "run.sp").write_text("* run\n" + (f".option seed={seed} \n" if seed is not None else ""))


def measured_folders(root, parts=None, limiters=None):
    parts = parts or ["model_records_parts_run.log", "model_records_parts_run_second.log"] * 5
    limiters = limiters or ["model_records_limiter_run.log"] * 20
    sample_folders(root / "parts", "parts_mismatch", parts)
    sample_folders(root / "limiter", "limiter_mismatch", limiters)
    drive = root / "drive" / "spec" / "limiter_drive" / "tt"
    drive.mkdir(parents=True)
    shutil.copy(CASES / "model_records_drive_run.log", drive / "run.log")
    return {"parts_mismatch": SimpleNamespace(folder=root / "parts"),
            "limiter_mismatch": SimpleNamespace(folder=root / "limiter"),
            "limiter_drive": SimpleNamespace(folder=root / "drive")}


def test_measured_sigmas_known(tmp_path):
    sigmas = model_records.measured_sigmas(measured_folders(tmp_path), TT)
    assert sigmas["resistor"] == pytest.approx(math.sqrt((0.3 ** 2 + 0.4 ** 2) / 2) / 100)
    assert sigmas["capacitor"] == pytest.approx(math.sqrt((0.25 ** 2 + 0.15 ** 2) / 2) / 100)
    assert sigmas["trip_mv"] == pytest.approx(6.0)
    assert sigmas["receiver_mv"] == pytest.approx(4.5)
    assert sigmas["delay"] == pytest.approx(6.0 * 0.08e-12)


def test_garbled_or_missing_sample_fails(tmp_path):
    parts = ["model_records_parts_run.log"] * 9 + ["model_records_parts_run_garbled.log"]
    with pytest.raises(RecordError):
        model_records.measured_sigmas(measured_folders(tmp_path / "garbled", parts=parts), TT)
    parts = ["model_records_parts_run.log"] * 9 + [None]
    with pytest.raises(RecordError):
        model_records.measured_sigmas(measured_folders(tmp_path / "missing", parts=parts), TT)


def test_sample_without_its_figure_fails(tmp_path):
    limiters = ["model_records_limiter_run.log"] * 19 + ["model_records_drive_run.log"]
    with pytest.raises(RecordError, match="drawn_sigma_mv"):
        model_records.measured_sigmas(measured_folders(tmp_path, limiters=limiters), TT)


def test_samples_need_their_count_and_own_seeds(tmp_path):
    sample_folders(tmp_path / "short", "parts_mismatch", ["model_records_parts_run.log"] * 3)
    with pytest.raises(RecordError, match="sample_4"):
        model_records.read_samples(tmp_path / "short", "parts_mismatch", 4, TT, ["resistor_sigma_pct"])
    sample_folders(tmp_path / "shared", "parts_mismatch", ["model_records_parts_run.log"] * 2, seeds=[3, 3])
    with pytest.raises(RecordError, match="seed"):
        model_records.read_samples(tmp_path / "shared", "parts_mismatch", 2, TT, ["resistor_sigma_pct"])


def test_sample_of_another_corner_fails(tmp_path):
    sample_folders(tmp_path, "parts_mismatch", ["model_records_parts_run.log"] * 2)
    cold = {"name": "tt", "process": "ss", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high"}
    with pytest.raises(RecordError, match="not run at"):
        model_records.read_samples(tmp_path, "parts_mismatch", 2, cold, ["resistor_sigma_pct"])


# Record

def test_record_of_failed_runs_lists_them(tmp_path):
    rows = {spec["name"]: spec for spec in model_records.read_toml(ROOT / model_records.LIMITS)["spec"]}
    corners = model_records.load_corners(ROOT / model_records.LIMITS)
    jobs = model_records.jobs_for(corners, "build/records")
    for job in jobs:
        job.status = 1
    record = {"command": "python3 scripts/model_records.py", "date": "today", "jobs": jobs, "rows": rows,
              "corners": corners, "models": {}, "rc": {}, "spreads": {}, "sigmas": None, "mismatch": None,
              "nominal": None, "failures": ["model at tt: no parameters"], "draws": 10, "minutes": 1.0}
    model_records.write_doc(tmp_path / "record.md", record)
    text = (tmp_path / "record.md").read_text()
    assert "- model at tt: no parameters" in text
    assert "None." not in text
    assert text.count("no sweep") == 2 * len(corners)


def test_record_marks_a_missed_agreement(tmp_path):
    rows = {spec["name"]: spec for spec in model_records.read_toml(ROOT / model_records.LIMITS)["spec"]}
    corners = model_records.load_corners(ROOT / model_records.LIMITS)
    jobs = model_records.jobs_for(corners, "build/records")
    for job in jobs:
        job.status = 0
    models = {}
    for name, agreement in (("tt", -0.2), ("ss_cold", 0.9)):
        figures = {"agreement_deg": abs(agreement), "agreement_signed_deg": agreement}
        for code in (0, 8, 15):
            figures[f"model_phase_error_code{code}_deg"] = 0.1
            figures[f"chain_phase_error_code{code}_deg"] = 0.1 - agreement
        sources = {code: SimpleNamespace(frequency=f) for code, f in ((0, 2.7e9), (8, 2.5e9), (15, 2.33e9))}
        models[name] = {"figures": figures, "codes": [0, 8, 15], "sources": sources}
    spreads = {name: model_records.band_rows({1.0: sweep_points()}, 3, 1) for name in models}
    sigmas = {"resistor": 0.004, "capacitor": 0.0025, "resistor_ohms": 1500.0, "capacitor_ff": 8.2, "trip_mv": 6.0,
              "receiver_mv": 4.5, "ps_per_mv": -0.08, "delay": 0.48e-12}
    mismatch = {cause: model_records.statistics([-1.0, 0.0, 1.0]) for cause in ("whole", "parts", "limiters")}
    record = {"command": "python3 scripts/model_records.py", "date": "today", "jobs": jobs, "rows": rows,
              "corners": corners, "models": models, "rc": {"tt": 1.0, "ss_cold": 1.35}, "spreads": spreads,
              "sigmas": sigmas, "mismatch": mismatch, "nominal": 0.0, "failures": [], "draws": 3, "minutes": 1.0}
    model_records.write_doc(tmp_path / "record.md", record)
    text = (tmp_path / "record.md").read_text()
    assert "The model misses the agreement limit at ss_cold." in text
    assert "| +0.900 | missed |" in text and "| -0.200 | met |" in text
    assert "| 1.0 | 1.35 | +0.500 at" in text
