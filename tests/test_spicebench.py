"""ngspice driver tests"""

import pytest

from helquad import spicebench
from helquad.spicebench import BenchError


def test_setting_spells_the_code_bit_by_bit():
    commands = spicebench.setting(9, 0.75)
    assert "alterparam bit3=1" in commands
    assert "alterparam bit2=0" in commands
    assert "alterparam bit1=0" in commands
    assert "alterparam bit0=1" in commands
    assert "alterparam tune=0.75" in commands


def test_setting_refuses_codes_out_of_range():
    with pytest.raises(BenchError):
        spicebench.setting(16, 0.0)
    with pytest.raises(BenchError):
        spicebench.setting(-1, 0.0)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut",
    "ngspice 3 -> Error on line 12",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Warning: singular matrix:  check node x",
    "Error: no such vector xdut.iref",
    "Warning from checkvalid: vector v(tank) is not available",
])
def test_error_lines_fail(line):
    assert spicebench._is_error(line)


@pytest.mark.parametrize("line", ["No. of Data Rows : 5008", "vb = 1.000000e+00", "ngspice 2 -> tran 1p 5n"])
def test_ordinary_lines_pass(line):
    assert not spicebench._is_error(line)


def test_environment_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError):
        spicebench.environment()


def test_environment_needs_existing_files(monkeypatch, tmp_path):
    for name, value in [("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(tmp_path / "none.spice")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "none.spice")), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27")]:
        monkeypatch.setenv(name, value)
    with pytest.raises(BenchError):
        spicebench.environment()
