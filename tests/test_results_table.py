"""Datasheet results by corner"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("results_table", ROOT / "scripts" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


def test_values_by_corner():
    values = results_table.read_values([CASES / "results_values_known.csv"])
    assert values["function_corners"] == {"tt": [0.2977], "ss_hot": [1.1193]}
    assert values["phase_error_mismatch"]["tt"] == [-2.3826, 1.6728]
    assert values["startup_fast_hot"] == {"ff_cold": [5.626]}


def test_table_puts_each_value_under_its_corner():
    rows = [("function_corners", "function", "Phase error", "at most 3", "deg", False),
            ("phase_error_mismatch", "mismatch", "Mismatch", "at least -5 and at most 5", "deg", False)]
    text = results_table.table(rows, results_table.read_values([CASES / "results_values_known.csv"]))
    print(text)
    lines = text.splitlines()
    assert lines[2].split(" | ")[3:7] == ["0.2977", "not run", "1.119", "not run"]
    assert "-2.383 to 1.673" in lines[3]


@pytest.mark.parametrize("name", ["results_values_garbled.csv", "results_values_corner.csv", "no_such_values.csv"])
def test_bad_figure_files_fail(name):
    with pytest.raises(results_table.TableError):
        results_table.read_values([CASES / name])


def test_rows_come_from_the_limits():
    rows = results_table.read_rows([ROOT / "signoff" / "helquad.limits.toml"])
    names = [name for name, *_ in rows]
    assert names[0] == "function_typical"
    assert "model_agreement" in names
    assert dict((name, stretch) for name, *_, stretch in rows)["phase_noise"] is True


def test_crossings_table_takes_its_own_corners():
    corners = results_table.read_corners(ROOT / "signoff" / "helquad_crossings.toml")
    assert "ss_lowrc_cold" in corners and "tt" not in corners
    rows = [("tuning_low_crossing", "tuning", "Lowest", "at most 2.4", "GHz", False),
            ("tuning_high_crossing", "tuning", "Highest", "at least 2.4835", "GHz", False)]
    values = results_table.read_values([CASES / "results_values_crossings.csv"], ["ss_lowrc_cold", "ff_highrc_hot_lv"])
    lines = results_table.table(rows, values, ["ff_highrc_hot_lv", "ss_lowrc_cold"]).splitlines()
    assert lines[0].split(" | ")[3:5] == ["ff_highrc_hot_lv", "ss_lowrc_cold"]
    assert lines[2].split(" | ")[3:5] == ["2.058", "2.371"]
    assert lines[3].split(" | ")[3:5] == ["2.536", "not run"]


def test_crossing_values_at_a_signoff_corner_fail():
    with pytest.raises(results_table.TableError):
        results_table.read_values([CASES / "results_values_known.csv"], ["ss_lowrc_cold", "ff_highrc_hot_lv"])


def test_configuration_without_corners_fails(tmp_path):
    path = tmp_path / "none.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(results_table.TableError):
        results_table.read_corners(path)


@pytest.mark.parametrize("text", ["no markers", "<!-- b --> one <!-- b --> two <!-- e -->", "<!-- e --> <!-- b -->"])
def test_text_without_one_pair_of_markers_fails(text):
    with pytest.raises(results_table.TableError):
        results_table.between(text, "<!-- b -->", "<!-- e -->", "body")


def test_text_between_markers_is_replaced():
    text = results_table.between("head <!-- b -->old<!-- e --> tail", "<!-- b -->", "<!-- e -->", "new")
    assert text == "head <!-- b -->\nnew\n\n<!-- e --> tail"
