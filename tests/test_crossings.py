"""Corner crossing record tests"""

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402
from crossings import CrossingError, Figure  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def value(number):
    return Figure(number, number)


# Read signoff's result line and logs

def run_folder(root, run_log, post_log=None):
    folder = root / "spec" / "vco_startup" / "ss_cold_nom"
    folder.mkdir(parents=True)
    if run_log is not None:
        (folder / "run.log").write_text(case(run_log))
    if post_log is not None:
        (folder / "post.log").write_text(case(post_log))
    return folder


def test_known_summary():
    shown, more = crossings.parse_summary(crossings.result_line(case("crossings_known.out"), "vco_startup",
                                                                 "ss_cold_nom"))
    assert more == 2
    assert list(shown)[:3] == ["mhi", "mlo", "mc1"]
    assert shown["mc1"] == ("4.0214e-09", "4.4089e-09")
    assert shown["amp_drift_pct"] == ("0.031006", "0.031006")


def test_known_log_reads_every_figure(tmp_path):
    folder = run_folder(tmp_path, "crossings_known_run.log")
    figures = crossings.read_run(folder, post=False)
    assert len(figures) == 10
    assert figures["tank_cm_dc_v"].low == pytest.approx(0.975957)
    assert figures["start_ns"].high == pytest.approx(3.69114)
    assert figures["mlo"].low == pytest.approx(-0.7979715)
    assert (figures["mc1"].low, figures["mc1"].high) == (pytest.approx(4.0214e-9), pytest.approx(4.4089e-9))
    assert figures["mc1"].text == "4.0214e-09..4.4089e-09"
    shown, more = crossings.parse_summary(crossings.result_line(case("crossings_known.out"), "vco_startup",
                                                                 "ss_cold_nom"))
    crossings.agree(figures, shown, more)


def test_known_post_log(tmp_path):
    folder = run_folder(tmp_path, "crossings_known_run.log", "crossings_known_post.log")
    figures = crossings.read_run(folder, post=True)
    assert figures["settle_ns"].low == pytest.approx(2.834)
    assert figures["tail_mirror_vds_min_v"].low == pytest.approx(0.1448)
    assert len(figures) == 14


def test_known_view():
    view = crossings.parse_view(case("crossings_known.out"))
    assert view == "Schematic of helquad_coil, helquad_vco, helquad_capbank"


def test_known_run_outcome(tmp_path):
    run = crossings.Run("vco_startup", "ss_cold_nom", status=0, output=case("crossings_known.out"))
    run_folder(tmp_path, "crossings_known_run.log")
    crossings.read_outcome(run, tmp_path, post=False)
    assert run.failures == []
    assert len(run.figures) == 10


def command_folder(root, log="crossings_tuning_command.log"):
    folder = root / "spec" / "tuning" / "ss_lowrc_cold"
    folder.mkdir(parents=True)
    if log is not None:
        (folder / "command.log").write_text(case(log))
    return folder


def test_command_bench_outcome_reads_its_command_log(tmp_path):
    run = crossings.Run("tuning", "ss_lowrc_cold", status=0, output=case("crossings_tuning.out"))
    command_folder(tmp_path)
    crossings.read_outcome(run, tmp_path, post=False, command=True)
    assert run.failures == []
    assert run.figures["f_low_ghz"].low == pytest.approx(2.38382)
    assert run.figures["f_high_ghz"].low == pytest.approx(2.91241)
    assert run.figures["overlap_min_mhz"].low == pytest.approx(27.65)
    assert len(run.figures) == 3


def test_command_bench_read_as_a_deck_fails(tmp_path):
    run = crossings.Run("tuning", "ss_lowrc_cold", status=0, output=case("crossings_tuning.out"))
    command_folder(tmp_path)
    crossings.read_outcome(run, tmp_path, post=False)
    assert not run.figures and "no figure" in run.failures[0].text


def test_command_bench_without_command_log_fails(tmp_path):
    run = crossings.Run("tuning", "ss_lowrc_cold", status=0, output=case("crossings_tuning.out"))
    command_folder(tmp_path, log=None)
    crossings.read_outcome(run, tmp_path, post=False, command=True)
    assert not run.figures and "command.log: no such file" in run.failures[0].text


@pytest.mark.parametrize("name", ["crossings_garbled.out", "crossings_none.out"])
def test_garbled_summary_fails(name):
    body = crossings.result_line(case(name), "vco_startup", "ss_cold_nom")
    with pytest.raises(CrossingError, match="unparsed"):
        crossings.parse_summary(body)


def test_garbled_log_fails(tmp_path):
    folder = run_folder(tmp_path, "crossings_garbled_run.log")
    with pytest.raises(CrossingError, match="unreadable"):
        crossings.read_run(folder, post=False)


@pytest.mark.parametrize("line", ["x = nan", "x = inf", "x =", "x = 3 volts", "x = 5..2"])
def test_bad_log_value_fails(line):
    with pytest.raises(CrossingError):
        crossings.parse_log(line)


@pytest.mark.parametrize("first, second", [("4.4089e-09", "4.0214e-09"), ("4.0214e-09", "4.4089e-09")])
def test_repeated_figure_is_a_range_in_either_order(first, second):
    figures = crossings.parse_log(f"mc1 = {first} targ= 1e-9 trig= 0\nmc1 = {second}\n")
    assert (figures["mc1"].low, figures["mc1"].high) == (pytest.approx(4.0214e-9), pytest.approx(4.4089e-9))


def test_log_noise_is_skipped():
    assert crossings.parse_log("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
                               "No. of Data Rows : 12005\n") == {}


def test_missing_run_log_fails(tmp_path):
    folder = run_folder(tmp_path, None)
    with pytest.raises(CrossingError, match="no such file"):
        crossings.read_run(folder, post=False)


def test_missing_post_log_fails(tmp_path):
    folder = run_folder(tmp_path, "crossings_known_run.log")
    with pytest.raises(CrossingError, match="post.log"):
        crossings.read_run(folder, post=True)


def test_log_short_of_summary_fails(tmp_path):
    run = crossings.Run("vco_startup", "ss_cold_nom", status=0, output=case("crossings_known.out"))
    run_folder(tmp_path, "crossings_short_run.log")
    crossings.read_outcome(run, tmp_path, post=False)
    assert run.figures == {}
    assert len(run.failures) == 1 and "signoff counted 10" in run.failures[0].text


def test_log_value_unlike_summary_fails():
    figures = {"a": Figure(1.0, 1.0), "b": Figure(2.0, 2.0)}
    with pytest.raises(CrossingError, match="signoff shows"):
        crossings.agree(figures, {"a": ("1", "1"), "b": ("2.5", "2.5")}, 0)
    with pytest.raises(CrossingError, match="other figures"):
        crossings.agree(figures, {"b": ("2", "2"), "a": ("1", "1")}, 0)


def test_failed_run_is_a_failure(tmp_path):
    run = crossings.Run("startup", "ff_hot_lv", status=1, output=case("crossings_error.out"))
    crossings.read_outcome(run, tmp_path, post=True)
    assert run.figures == {}
    assert len(run.failures) == 1 and "ngspice: Error" in run.failures[0].text


def test_quiet_run_fails(tmp_path):
    run = crossings.Run("limiter_loop", "ss_cold_nom", status=0, output=case("crossings_quiet.out"))
    crossings.read_outcome(run, tmp_path, post=False)
    assert run.figures == {} and "gave no figure" in run.failures[0].text


def test_result_of_another_corner_fails():
    with pytest.raises(CrossingError, match="0 result lines"):
        crossings.result_line(case("crossings_known.out"), "vco_startup", "ff_hot_lv")


# Judge one run

@pytest.fixture
def limits():
    path = CASES / "crossings_limits.toml"
    return crossings.load_rows([path]), crossings.load_corners(path)


SS_COLD_NOM = {"name": "ss_cold_nom", "process": "ss", "vdd": 1.62, "temp": -40}
SS_LOWRC_HOT = {"name": "ss_lowrc_hot", "process": "ss", "vdd": 1.62, "temp": 125, "res": "low", "cap": "low"}
FF_HOT_LV = {"name": "ff_hot_lv", "process": "ff", "vdd": 1.62, "temp": 125}


def test_sampled_and_stretch_rows_are_left_out(limits):
    rows, _ = limits
    assert "phase_error_mismatch" not in rows and "phase_noise" not in rows
    assert rows["startup"].high == 100


def test_figures_without_rows_pass(limits):
    rows, corners = limits
    figures = {"amp_final_v": value(0.01), "start_ns": value(500.0)}
    assert crossings.judge("vco_startup", "ff_hot_lv", figures, list(figures), rows, FF_HOT_LV, corners) == []


def test_missing_figure_fails(limits):
    rows, corners = limits
    figures = {"crossover_mhz": value(245.7)}
    expected = crossings.expected_figures([figures, {"phase_margin_deg": value(80.0)}])
    failures = crossings.judge("limiter_loop", "ss_cold_nom", figures, expected, rows, SS_COLD_NOM, corners)
    assert [failure.figure for failure in failures] == ["phase_margin_deg"]
    assert "printed no phase_margin_deg" in failures[0].text


def test_figure_of_a_row_must_be_printed(limits):
    rows, corners = limits
    failures = crossings.judge("startup", "ss_cold_nom", {"final_tank_peak_v": value(0.8)}, [], rows,
                               SS_COLD_NOM, corners)
    assert [failure.figure for failure in failures] == ["settle_ns"]


@pytest.mark.parametrize("margin, missed", [(44.0, True), (46.0, False)])
def test_row_minimum(limits, margin, missed):
    rows, corners = limits
    figures = {"phase_margin_deg": value(margin)}
    failures = crossings.judge("limiter_loop", "ff_hot_lv", figures, [], rows, FF_HOT_LV, corners)
    assert bool(failures) == missed


@pytest.mark.parametrize("figure, missed", [
    (Figure(-2.0, 3.5), True),
    (Figure(-3.5, 2.0), True),
    (Figure(-2.9, 2.9), False),
    (value(-3.2), True),
    (value(3.2), True),
])
def test_two_sided_row_judges_both_ends(limits, figure, missed):
    rows, corners = limits
    failures = crossings.judge("function", "ff_hot_lv", {"phase_error_signed_deg": figure}, [], rows, FF_HOT_LV,
                               corners)
    assert bool(failures) == missed


def test_row_with_corners_holds_only_there(limits):
    rows, corners = limits
    late = {"settle_ns": value(150.0)}
    cold = crossings.judge("startup", "ss_cold_nom", late, [], rows, SS_COLD_NOM, corners)
    hot = crossings.judge("startup", "ff_hot_lv", late, [], rows, FF_HOT_LV, corners)
    assert len(cold) == 1 and "misses row startup" in cold[0].text and hot == []


def test_row_with_at_holds_at_its_setting(limits):
    rows, corners = limits
    row = rows["startup_hot_low_supply"]
    assert crossings.row_applies(row, SS_LOWRC_HOT, corners)
    assert not crossings.row_applies(row, SS_COLD_NOM, corners)
    assert not crossings.row_applies(row, FF_HOT_LV, corners)
    low = {"settle_ns": value(5.0), "final_tank_peak_v": value(0.46)}
    failures = crossings.judge("startup", "ss_lowrc_hot", low, [], rows, SS_LOWRC_HOT, corners)
    assert [failure.figure for failure in failures] == ["final_tank_peak_v"]


def test_row_with_other_setting_is_not_judged():
    row = crossings.Row("r", "b.f", 0.0, None, at=(("cload", ("1p",)),))
    assert not crossings.row_applies(row, FF_HOT_LV, {})


def test_row_naming_unknown_corner_fails(limits):
    _, corners = limits
    row = crossings.Row("r", "b.f", 0.0, None, corners=("nokit_corner",))
    with pytest.raises(CrossingError):
        crossings.row_applies(row, FF_HOT_LV, corners)


# Pick the worst

@pytest.mark.parametrize("low, high, entries, where", [
    (45, None, [("a", value(60.0)), ("b", value(50.0))], "b"),
    (45, None, [("b", value(50.0)), ("a", value(60.0))], "b"),
    (None, 100, [("a", value(3.0)), ("b", value(7.0))], "b"),
    (None, 100, [("b", value(7.0)), ("a", value(3.0))], "b"),
    (-3, 3, [("a", value(1.0)), ("b", value(-2.5))], "b"),
    (-3, 3, [("b", value(-2.5)), ("a", value(1.0))], "b"),
    (-3, 3, [("a", Figure(-1.0, 2.8)), ("b", value(-2.5))], "a"),
    (-3, 3, [("b", value(-2.5)), ("a", Figure(-1.0, 2.8))], "a"),
])
def test_worst_in_either_order(low, high, entries, where):
    assert crossings.worst(entries, low, high)[0] == where


def test_worst_of_nothing_fails():
    with pytest.raises(CrossingError):
        crossings.worst([], 0, 1)


# Configuration

def test_configuration_holds_only_crossings():
    config = crossings.load_corners(ROOT / crossings.CONFIG)
    signoff = crossings.load_corners(ROOT / crossings.LIMITS)
    keys = ("process", "vdd", "temp", "res", "cap")
    taken = {tuple(corner.get(key) for key in keys) for corner in signoff.values()}
    assert len(config) == 11
    assert not set(config) & set(signoff)
    assert not {tuple(corner.get(key) for key in keys) for corner in config.values()} & taken
    assert all(1.62 <= corner["vdd"] <= 1.98 and corner["temp"] in (-40, 125) for corner in config.values())


def test_configuration_benches_exist():
    with (ROOT / crossings.CONFIG).open("rb") as handle:
        config = tomllib.load(handle)
    assert "include" not in config and "library" not in config
    for bench in config["bench"]:
        path = bench.get("deck") or bench["command"].split()[-1]
        assert (ROOT / path).is_file()


def test_crossings_held_in_ci_are_crossings_of_the_record():
    record = crossings.load_corners(ROOT / crossings.CONFIG)
    held = crossings.load_corners(ROOT / crossings.CROSSINGS_CONFIG)
    assert held and all(record[name] == corner for name, corner in held.items())


def test_crossings_held_in_ci_are_named_in_the_record():
    config = {"bench": [{"name": "tuning"}], "corner": [{"name": "ss_lowrc_cold"}, {"name": "ff_highrc_hot_lv"}]}
    words = crossings.in_ci(config)
    assert "tuning bench at ss_lowrc_cold and ff_highrc_hot_lv" in words
    assert crossings.in_ci({}) == ""


def test_run_configuration_takes_the_owner_cells():
    config = crossings.read_toml(ROOT / crossings.CONFIG)
    owner = {"library": {"cells": ["a", "b"], "schematic": "cells/{cell}.spice"},
             "cell": [{"name": "b", "layout": "b.gds", "parasitics": "c"}],
             "bench": [{"name": "x", "deck": "benches/x.sp", "post": "python3 benches/x.py"}]}
    written = tomllib.loads(crossings.run_config(config, owner, owner["bench"]))
    assert written["library"] == owner["library"] and written["cell"] == owner["cell"]
    assert [corner["name"] for corner in written["corner"]] == [corner["name"] for corner in config["corner"]]
    assert written["bench"] == owner["bench"]


def test_every_bench_has_one_owner():
    config = crossings.read_toml(ROOT / crossings.CONFIG)
    paths = [ROOT / crossings.SIGNOFF_CONFIG] + sorted(ROOT.glob(crossings.BLOCK_CONFIGS))
    found = crossings.owners(config["bench"], paths)
    assert set(found) == {bench["name"] for bench in config["bench"]}
    for bench in config["bench"]:
        assert found[bench["name"]][1].get("deck") == bench.get("deck")
        assert found[bench["name"]][1].get("command") == bench.get("command")


def test_bench_without_owner_fails():
    with pytest.raises(CrossingError, match="one expected"):
        crossings.owners([{"name": "x", "deck": "benches/nokit.sp"}], [ROOT / crossings.SIGNOFF_CONFIG])
