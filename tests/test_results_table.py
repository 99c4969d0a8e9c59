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
