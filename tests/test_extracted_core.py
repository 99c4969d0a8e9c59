"""Extracted capacitance of the drawn core"""

import subprocess
from pathlib import Path

import pytest

from helquad import extracted
from helquad.extracted import ExtractedError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "extracted" / "helquad_core.spice"
OUTPUTS = ["p0", "p90", "p180", "p270"]
MATCH_FF = 0.1
FF = 1e-15


# Summing on small netlists

def test_known_totals():
    totals = extracted.net_capacitance(CASES / "extracted_known.spice", OUTPUTS)
    print("totals in fF:", {net: round(value / FF, 3) for net, value in totals.items()})
    assert totals["p0"] == pytest.approx(12.5 * FF, rel=1e-9)
    assert totals["p90"] == pytest.approx(14.5 * FF, rel=1e-9)
    assert totals["p180"] == pytest.approx(14.5 * FF, rel=1e-9)
    assert totals["p270"] == pytest.approx(19.5 * FF, rel=1e-9)


def test_cap_between_two_nets_counts_on_both():
    alone = extracted.net_capacitance(CASES / "extracted_known.spice", ["p0"])
    both = extracted.net_capacitance(CASES / "extracted_known.spice", ["p0", "p90"])
    assert alone["p0"] == pytest.approx(both["p0"], rel=1e-9)
    assert both["p0"] - 10 * FF == pytest.approx(2.5 * FF, rel=1e-6)
    assert both["p90"] - 12 * FF == pytest.approx(2.5 * FF, rel=1e-6)


@pytest.mark.parametrize("word, farads", [("3.9e-14", 3.9e-14), ("2.5f", 2.5e-15), ("1.2fF", 1.2e-15),
                                          ("0.5p", 0.5e-12), ("1meg", 1e6), ("4m", 4e-3)])
def test_value_forms(word, farads):
    assert extracted.parse_value(word) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("word", ["1.4e-1x4", "fF", "nan", "2.5ft", ""])
def test_garbled_value_fails(word):
    with pytest.raises(ExtractedError):
        extracted.parse_value(word)


def test_missing_net_fails():
    with pytest.raises(ExtractedError, match="p270"):
        extracted.net_capacitance(CASES / "extracted_missing.spice", OUTPUTS)


def test_garbled_value_line_fails():
    with pytest.raises(ExtractedError, match="extracted_garbled.spice:5"):
        extracted.net_capacitance(CASES / "extracted_garbled.spice", OUTPUTS)


def test_torn_line_fails():
    with pytest.raises(ExtractedError, match="unparsed line"):
        extracted.net_capacitance(CASES / "extracted_torn.spice", OUTPUTS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ExtractedError, match="no such netlist"):
        extracted.net_capacitance(tmp_path / "none.spice", OUTPUTS)


# The drawn core

@pytest.fixture(scope="module")
def netlist():
    # Draw and extract the core afresh, so a stale netlist is never read
    NETLIST.unlink(missing_ok=True)
    for command in (["make", "layout"], ["signoff", "extract", "signoff/helquad_core.toml"]):
        print("running", " ".join(command))
        try:
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            pytest.fail(f"{' '.join(command)}: {error}")
        if result.returncode != 0:
            pytest.fail(f"{' '.join(command)} exited {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing after the extraction")
    return NETLIST


def test_filter_outputs_match(netlist):
    totals = extracted.net_capacitance(netlist, OUTPUTS)
    femtofarads = {net: value * 1e15 for net, value in totals.items()}
    for net in OUTPUTS:
        print(f"{net}: {femtofarads[net]:.4f} fF")
    spread = max(femtofarads.values()) - min(femtofarads.values())
    print(f"spread: {spread:.4f} fF, limit {MATCH_FF} fF")
    assert spread <= MATCH_FF
