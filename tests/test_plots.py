"""Datasheet plot input tests"""

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402
from plots import PlotError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# Quadrature bench log

def test_known_quadrature_points():
    points = plots.parse_quadrature(case("plots_quadrature_known.log"))
    assert [point.target_ghz for point in points] == [2.4, 2.442, 2.4835]
    first, middle, last = points
    assert (first.code, first.tune_v, first.frequency_ghz) == (12, 0.9303, 2.39988)
    assert (first.phase_error_deg, first.imbalance_db, first.swing_mv) == (-0.398, -0.254, 1964)
    assert (middle.phase_error_deg, middle.imbalance_db) == (1.359, 0.244)
    assert (last.code, last.imbalance_db) == (8, -0.612)


def test_quadrature_points_sorted_by_frequency():
    lines = case("plots_quadrature_known.log").splitlines()
    shuffled = [line for line in lines if line.startswith("at 2.4835")] + [line for line in lines
                                                                           if not line.startswith("at 2.4835")]
    points = plots.parse_quadrature("\n".join(shuffled))
    assert [point.code for point in points] == [12, 10, 8]


def test_garbled_quadrature_line_fails():
    with pytest.raises(PlotError, match="unparsed line"):
        plots.parse_quadrature(case("plots_quadrature_garbled.log"))


def test_failed_quadrature_bench_fails():
    with pytest.raises(PlotError, match="bench failed"):
        plots.parse_quadrature(case("plots_quadrature_short.log"))


def test_missing_quadrature_target_fails():
    text = "\n".join(line for line in case("plots_quadrature_known.log").splitlines() if not line.startswith("at 2.442"))
    with pytest.raises(PlotError, match="0 points at 2.442"):
        plots.parse_quadrature(text)


def test_repeated_quadrature_target_fails():
    text = case("plots_quadrature_known.log")
    line = next(line for line in text.splitlines() if line.startswith("at 2.4 GHz"))
    with pytest.raises(PlotError, match="2 points at 2.4 GHz"):
        plots.parse_quadrature(text + line + "\n")


# Model bench log

def test_known_model_comparison():
    points = plots.parse_model(case("plots_model_known.log"))
    assert [point.code for point in points] == [0, 8, 15]
    top, middle, bottom = points
    assert (top.model_deg, top.model_ghz) == (-0.370, 2.72096)
    assert (top.chain_deg, top.chain_ghz) == (0.019, 2.72102)
    assert (middle.model_db, middle.chain_db) == (-0.221, 0.228)
    assert (bottom.chain_deg, bottom.chain_db) == (-0.436, -0.263)


def test_garbled_model_line_fails():
    with pytest.raises(PlotError, match="unparsed line"):
        plots.parse_model(case("plots_model_garbled.log"))


def test_model_log_without_comparison_fails():
    with pytest.raises(PlotError, match="no comparison"):
        plots.parse_model(case("plots_quadrature_known.log"))


def test_model_code_twice_fails():
    text = case("plots_model_known.log")
    line = next(line for line in text.splitlines() if line.startswith("code  8: model"))
    with pytest.raises(PlotError, match="twice"):
        plots.parse_model(text + line + "\n")


# Tuning bench log

def test_known_tuning_ends():
    ends = plots.parse_tuning_ends(case("plots_tuning_known.log"))
    assert sorted(ends) == list(range(16))
    assert ends[0] == (2.65, 2.59)
    assert ends[15] == pytest.approx((2.23, 2.17))


def test_garbled_tuning_line_fails():
    with pytest.raises(PlotError, match="unparsed line"):
        plots.parse_tuning_ends(case("plots_tuning_garbled.log"))


def test_missing_tuning_code_fails():
    text = "\n".join(line for line in case("plots_tuning_known.log").splitlines() if not line.startswith("code 15"))
    with pytest.raises(PlotError, match="codes"):
        plots.parse_tuning_ends(text)


# Sample figures

def test_known_sample_figure():
    assert plots.read_figure(case("mismatch_post_known.log"), "phase_error_deg") == -1.25
    assert plots.read_figure(case("mismatch_post_known.log"), "imbalance_db") == 0.098


@pytest.mark.parametrize("name, message", [("mismatch_post_garbled.log", "unparsed value"),
                                           ("mismatch_post_missing.log", "0 times")])
def test_bad_sample_figure_fails(name, message):
    with pytest.raises(PlotError, match=message):
        plots.read_figure(case(name), "phase_error_deg")


def test_sample_figure_twice_fails():
    with pytest.raises(PlotError, match="2 times"):
        plots.read_figure("phase_error_deg = 1.0\nphase_error_deg = 2.0\n", "phase_error_deg")


# Corner header and netlist

def test_known_corner_settings():
    assert plots.corner_settings(case("plots_header_ss_hot.spice"), "ss_hot") == (1.62, 125.0)


def test_header_of_another_corner_fails():
    with pytest.raises(PlotError, match="not the header of ff_cold"):
        plots.corner_settings(case("plots_header_ss_hot.spice"), "ff_cold")


def test_header_without_temperature_fails():
    text = "\n".join(line for line in case("plots_header_ss_hot.spice").splitlines() if not line.startswith(".temp"))
    with pytest.raises(PlotError, match="0 temperature"):
        plots.corner_settings(text, "ss_hot")


def test_netlist_views():
    assert plots.netlist_view(CASES / "plots_cells_schematic.spice") == "schematic core"
    assert plots.netlist_view(CASES / "plots_cells_extracted.spice") == "extracted core"


@pytest.mark.parametrize("name", ["plots_cells_torn.spice", "no_such_cells.spice"])
def test_torn_or_missing_netlist_fails(name):
    with pytest.raises(PlotError):
        plots.netlist_view(CASES / name)


# Model code nearest a frequency

@pytest.mark.parametrize("order", [(0, 8, 15), (15, 8, 0)])
def test_nearest_code_in_either_order(order):
    frequencies = {0: 2.72e9, 8: 2.50e9, 15: 2.33e9}
    sources = {code: SimpleNamespace(frequency=frequencies[code]) for code in order}
    assert plots.nearest_code(sources, 2.30e9) == 15
    assert plots.nearest_code(sources, 2.45e9) == 8
    assert plots.nearest_code(sources, 2.62e9) == 0


# Run folders

def make_run(build, bench, corner, files):
    folder = build / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder


def test_first_build_with_the_folder_wins(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    make_run(first, "startup", "ss_cold", {})
    make_run(second, "quadrature", "tt", {"command.log": "a"})
    make_run(second, "startup", "ss_cold", {})
    runs = plots.Runs([first, second])
    assert runs.folder("startup", "ss_cold") == first / "spec" / "startup" / "ss_cold"
    assert runs.file("quadrature", "tt", "command.log") == second / "spec" / "quadrature" / "tt" / "command.log"


def test_missing_run_folder_or_file_fails(tmp_path):
    make_run(tmp_path, "quadrature", "tt", {})
    runs = plots.Runs([tmp_path])
    with pytest.raises(PlotError, match="no run folder spec/model/tt"):
        runs.folder("model", "tt")
    with pytest.raises(PlotError, match="command.log: no such file"):
        runs.file("quadrature", "tt", "command.log")


def test_build_without_spec_fails(tmp_path):
    with pytest.raises(PlotError, match="no spec folder"):
        plots.Runs([tmp_path])


def test_samples_all_present(tmp_path):
    for number in (1, 2, 3):
        make_run(tmp_path, "mismatch", f"tt_sample_{number}", {})
    found = plots.Runs([tmp_path]).samples("mismatch", "tt", 3)
    assert [path.name for path in found] == ["tt_sample_1", "tt_sample_2", "tt_sample_3"]


def test_missing_sample_fails(tmp_path):
    for number in (1, 3):
        make_run(tmp_path, "mismatch", f"tt_sample_{number}", {})
    with pytest.raises(PlotError, match="missing tt_sample_2"):
        plots.Runs([tmp_path]).samples("mismatch", "tt", 3)


def test_missing_mismatch_post_log_fails(tmp_path):
    for number in (1, 2):
        make_run(tmp_path, "mismatch", f"tt_sample_{number}", {"post.log": case("mismatch_post_known.log")})
    (tmp_path / "spec" / "mismatch" / "tt_sample_2" / "post.log").unlink()
    rows = {"phase_error_mismatch": {"figure": "mismatch.phase_error_deg", "samples": 2}}
    with pytest.raises(PlotError, match="post.log: no such file"):
        plots.mismatch_inputs(plots.Runs([tmp_path]), rows)


def test_missing_quadrature_log_fails(tmp_path):
    make_run(tmp_path, "quadrature", "tt", {"cells.spice": case("plots_cells_extracted.spice")})
    with pytest.raises(PlotError, match="command.log: no such file"):
        plots.phase_inputs(plots.Runs([tmp_path]), ["tt"])


# Model as loaded against the model bench's figures

def check_with(monkeypatch, error, imbalance):
    monkeypatch.setattr(plots.model, "predict", lambda *args: SimpleNamespace(phase_error_deg=error,
                                                                                  imbalance_db=imbalance))
    sources = {8: SimpleNamespace(frequency=2.49879e9)}
    point = plots.ModelPoint(8, -0.253, 2.49879, -0.298, 2.4987, -0.228, -0.228)
    plots.check_model([point], None, {8: None}, sources, None, "model log")


def test_model_that_matches_the_bench(monkeypatch):
    check_with(monkeypatch, -0.2534, -0.2276)


@pytest.mark.parametrize("error, imbalance", [(0.253, -0.228), (-0.506, -0.228), (-0.253, 0.228)])
def test_model_that_misses_the_bench_fails(monkeypatch, error, imbalance):
    with pytest.raises(PlotError, match="bench printed"):
        check_with(monkeypatch, error, imbalance)
