"""Core wiring record tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import core_wiring  # noqa: E402
from helquad import extracted  # noqa: E402
from helquad.extracted import ExtractedError, Mim  # noqa: E402

KNOWN = CASES / "core_wiring_known.spice"
FF = 1e-15
AF = 1e-18
TYPICAL = {"camimc": 2.0e-15, "cpmimc": 0.19e-15, "m3_dw": -0.025, "tol_m3": 0.0}

# Hand figures for one unit, 8.6 um and 8.2 um plates
UNIT_MIM = 2.0e-15 * 1.85 ** 2 + 0.19e-15 * 2 * (1.85 + 1.85)
UNIT_PLATE = 12.37 * AF * 2.155 ** 2 + 40.99 * AF * 4 * 2.155
FRONT_PLATE = 12.37 * AF * 8.88 ** 2 + 40.99 * AF * 4 * 8.88
SECOND_PLATE = 12.37 * AF * 8.48 ** 2 + 40.99 * AF * 4 * 8.48


@pytest.fixture(scope="module")
def record():
    return core_wiring.build_record(KNOWN, TYPICAL)


def net_row(record, net):
    return next(row for row in record["nets"] if row["net"] == net)


# Per-net sums

def test_ground_and_signal_totals():
    ground = extracted.ground_wiring(KNOWN)
    signal = extracted.signal_wiring(KNOWN)
    expected = {"xppf_m0": (7.5, 3.75), "xppf_m90": (7.0, 4.5), "p0": (6.0, 1.75), "p270": (6.5, 1.5),
                "ppf_ref": (8.0, 5.5), "buf_p": (4.0, 3.5), "xlim0_xsecond_gate": (3.5, 0.5),
                "xlim90_xsecond_gate": (3.5, 0.4), "net_1_2": (1.5, 0.1)}
    for net, (to_ground, to_signal) in expected.items():
        print(f"{net}: {ground[net] / FF:.4f} fF to ground, {signal[net] / FF:.4f} fF to signal nets")
        assert ground[net] == pytest.approx(to_ground * FF, rel=1e-6)
        assert signal[net] == pytest.approx(to_signal * FF, rel=1e-6)
    assert "vss" not in ground and "vdd" not in signal


def test_cap_between_two_signal_nets_counts_on_both():
    pairs = extracted.pair_wiring(KNOWN)
    assert pairs[("xppf_m0", "xppf_m90")] == pytest.approx(0.25 * FF, rel=1e-6)
    signal = extracted.signal_wiring(KNOWN)
    assert signal["xppf_m0"] - 3.5 * FF == pytest.approx(0.25 * FF, rel=1e-6)
    assert signal["xppf_m90"] - 4.25 * FF == pytest.approx(0.25 * FF, rel=1e-6)


def test_cap_on_one_net_is_left_out():
    assert ("p0", "p0") not in extracted.pair_wiring(KNOWN)
    assert extracted.ground_wiring(KNOWN)["p0"] + extracted.signal_wiring(KNOWN)["p0"] == pytest.approx(
        7.75 * FF, rel=1e-6)


def test_parallel_wiring_per_mim_pair():
    parallel = extracted.parallel_wiring(KNOWN)
    print("parallel in fF:", {pair: round(value / FF, 4) for pair, value in parallel.items()})
    assert parallel[("ppf_ref", "xppf_m0")] == pytest.approx(2.5 * FF, rel=1e-6)
    assert parallel[("buf_n", "xppf_m90")] == pytest.approx(3.0 * FF, rel=1e-6)
    assert parallel[("p270", "xppf_m0")] == pytest.approx(1.0 * FF, rel=1e-6)
    assert parallel[("p0", "xlim0_xfront_gate")] == pytest.approx(0.5 * FF, rel=1e-6)
    assert parallel[("xlim0_d", "xlim0_xsecond_gate")] == pytest.approx(0.4 * FF, rel=1e-6)
    assert ("vss", "vss") not in parallel
    assert len(parallel) == 16


# MIMs and their plates

def test_mims_read_with_top_plate_first():
    mims = extracted.mims(KNOWN)
    assert len(mims) == 18
    front = next(mim for mim in mims if mim.name == "X10")
    assert (front.top, front.bottom, front.width, front.length) == ("p0", "xlim0_xfront_gate", 8.6, 8.6)


def test_mim_formula_against_hand_figures():
    unit = Mim("X1", "a", "b", 1.875, 1.875)
    second = Mim("X2", "a", "b", 8.2, 8.2)
    print(f"unit {extracted.mim_capacitance(unit, TYPICAL) / FF:.4f} fF, "
          f"second {extracted.mim_capacitance(second, TYPICAL) / FF:.4f} fF")
    assert extracted.mim_capacitance(unit, TYPICAL) == pytest.approx(8.251 * FF, rel=1e-6)
    assert extracted.mim_capacitance(second, TYPICAL) == pytest.approx(139.87425 * FF, rel=1e-6)
    assert extracted.mim_capacitance(Mim("X3", "a", "b", 1.875, 1.875, 3), TYPICAL) == pytest.approx(
        3 * UNIT_MIM, rel=1e-6)


def test_kit_mim_model():
    model = extracted.kit_mim_model()
    print("kit model:", model)
    for name, value in TYPICAL.items():
        assert model[name] == pytest.approx(value, rel=1e-6, abs=1e-12)


def test_kit_mim_model_without_kit_fails(monkeypatch, tmp_path):
    with pytest.raises(ExtractedError, match="no such kit file"):
        extracted.kit_mim_model(variant="nokit")
    with pytest.raises(ExtractedError, match="no such kit file"):
        extracted.kit_mim_model(pdk_root=str(tmp_path))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ExtractedError, match="PDK_ROOT"):
        extracted.kit_mim_model()


def test_bottom_plates_on_their_nets():
    plates = extracted.bottom_plates(KNOWN)
    print("plates in fF:", {net: round(value / FF, 4) for net, value in plates.items()})
    assert extracted.bottom_plate(Mim("X1", "a", "b", 1.875, 1.875)) == pytest.approx(0.41078039 * FF, rel=1e-6)
    assert plates["ppf_ref"] == pytest.approx(3 * UNIT_PLATE, rel=1e-6)
    assert plates["xppf_m0"] == pytest.approx(UNIT_PLATE, rel=1e-6)
    assert plates["xlim0_xfront_gate"] == pytest.approx(FRONT_PLATE, rel=1e-6)
    assert plates["xlim0_xsecond_gate"] == pytest.approx(SECOND_PLATE, rel=1e-6)
    assert "p0" not in plates and "xlim0_d" not in plates


def test_swapped_mim_moves_its_plate():
    plates = extracted.bottom_plates(CASES / "core_wiring_swapped.spice")
    assert plates["p0"] == pytest.approx(FRONT_PLATE, rel=1e-6)
    assert "xlim0_xfront_gate" not in plates
    assert plates["xlim90_xfront_gate"] == pytest.approx(FRONT_PLATE, rel=1e-6)
    parallel = extracted.parallel_wiring(CASES / "core_wiring_swapped.spice")
    assert parallel[("p0", "xlim0_xfront_gate")] == pytest.approx(0.5 * FF, rel=1e-6)


# The record

def test_record_nets_and_budgets(record):
    assert [row["net"] for row in record["nets"][:3]] == ["buf_p", "buf_n", "ppf_ref"]
    assert len(record["nets"]) == 39
    middle = net_row(record, "xppf_m0")
    assert (middle["ground"], middle["signal"], middle["total"]) == pytest.approx((7.5, 3.75, 11.25), rel=1e-6)
    assert middle["plates"] == pytest.approx(UNIT_PLATE / FF, rel=1e-6)
    assert (middle["budget"], middle["met"]) == (9.0, True)
    assert (net_row(record, "p0")["budget"], net_row(record, "p0")["met"]) == (6.0, True)
    assert net_row(record, "p270")["met"] is False
    assert net_row(record, "xlim0_xfront_gate")["met"] is True
    assert net_row(record, "xlim0_xsecond_gate")["met"] is False
    assert net_row(record, "ppf_ref")["budget"] is None and net_row(record, "ip")["met"] is None
    assert record["internal"]["count"] == 1
    assert record["internal"]["ground"] == pytest.approx(1.5, rel=1e-6)
    assert record["internal"]["signal"] == pytest.approx(0.1, rel=1e-6)
    assert record["capacitors"] == 63 and record["dummies"] == 1


def test_record_matching(record):
    rows = {row["what"]: row for row in record["matching"]}
    assert rows["buf_p against buf_n"]["values"] == pytest.approx([7.5, 7.5], rel=1e-6)
    assert rows["Filter outputs"]["spread"] == pytest.approx(0.25, rel=1e-6)
    assert rows["Filter middle nodes"]["spread"] == pytest.approx(11.5 - 11.25, rel=1e-6)
    assert rows["g2 of the four limiters"]["spread"] == pytest.approx(0.1, rel=1e-6)


def test_record_mims(record):
    legs = {(entry["stage"], entry["phase"]): entry for entry in record["mims"]}
    leg = legs[("stage1", 0)]
    assert leg["units"] == 2
    assert leg["designed"] == pytest.approx(2 * 8.251, rel=1e-6)
    assert leg["parallel"] == pytest.approx(2.5, rel=1e-6)
    assert leg["percent"] == pytest.approx(100 * 2.5 / 16.502, rel=1e-6)
    assert legs[("stage2", 270)]["parallel"] == pytest.approx(1.0, rel=1e-6)
    assert legs[("coupling2", 90)]["designed"] == pytest.approx(139.87425, rel=1e-6)
    stages = {row["stage"]: row for row in record["stages"]}
    assert stages["stage1"]["spread"] == pytest.approx(0.5, rel=1e-6)
    assert stages["stage2"]["spread"] == pytest.approx(0.25, rel=1e-6)
    assert stages["coupling1"]["limit"] is None


def test_record_largest_couplings(record):
    first = record["couplings"][0]
    assert first[0] == pytest.approx(3.0, rel=1e-6)
    assert all(net not in extracted.RAILS for _, *nets in record["couplings"] for net in nets)
    assert len(record["couplings"]) == core_wiring.TOP_PAIRS


def test_written_record(record, tmp_path):
    doc = tmp_path / "core_wiring.md"
    core_wiring.write_doc(doc, record, {"layout": True, "date": "today", "commit": "0000000", "changed": False})
    lines = doc.read_text().splitlines()
    assert lines[0] == ("<!-- Generated by scripts/core_wiring.py (make core-wiring). "
                        "Edit the script, not this file. -->")
    assert "| middle node | xppf_m0 | 7.500 | 3.750 | 11.250 | 0.411 | 9 | yes |" in lines
    assert "| Stage 1, leg 0 | xppf_m0 / ppf_ref | 2 | 1.875 x 1.875 | 16.50 | 2.500 | 15.15 |" in lines


# Nets sorted by name

@pytest.mark.parametrize("net, group", [("xppf_m90", ("middle", 90)), ("p270", ("output", 270)),
                                        ("xlim180_xfront_gate", ("g1", 180)), ("xlim0_d", ("d", 0)),
                                        ("xlim90_xsecond_gate", ("g2", 90)), ("xlim270_xchain_o3", ("o3", 270)),
                                        ("xlim0_xinput_first_gate", ("g1", 0)), ("net_n8_6_n143_56", ("internal", None)),
                                        ("vdd", ("rail", None)), ("qn", ("port", None))])
def test_net_groups(net, group):
    assert core_wiring.net_group(net) == group


@pytest.mark.parametrize("net", ["xlim0_xfront_rfb", "xppf_m45", "p45", "tank_p", "xlim0_gate"])
def test_net_outside_every_group_fails(net):
    with pytest.raises(ExtractedError, match="fits no group"):
        core_wiring.net_group(net)


# Inputs that must fail

def test_stray_net_fails():
    with pytest.raises(ExtractedError, match="xlim0_xfront_rfb fits no group"):
        core_wiring.build_record(CASES / "core_wiring_stray.spice", TYPICAL)


def test_missing_net_fails():
    with pytest.raises(ExtractedError, match="o4 90"):
        core_wiring.build_record(CASES / "core_wiring_missing.spice", TYPICAL)


def test_misrouted_mim_fails():
    with pytest.raises(ExtractedError, match="X9 between p270 and xppf_m180"):
        core_wiring.build_record(CASES / "core_wiring_misrouted.spice", TYPICAL)


def test_garbled_value_line_fails():
    with pytest.raises(ExtractedError, match="core_wiring_garbled.spice:30"):
        core_wiring.build_record(CASES / "core_wiring_garbled.spice", TYPICAL)


def test_garbled_mim_size_fails():
    with pytest.raises(ExtractedError, match="core_wiring_garbled_mim.spice:8: unparsed MIM size"):
        extracted.mims(CASES / "core_wiring_garbled_mim.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ExtractedError, match="no such netlist"):
        core_wiring.build_record(tmp_path / "none.spice", TYPICAL)


# Limiter gates for the coupling ratios

def test_limiter_gates_split():
    record = core_wiring.build_record(CASES / "core_wiring_gates.spice", TYPICAL)
    gates = {(row["gate"], row["phase"]): row for row in record["gates"]}
    first = gates[("g1", 0)]
    print(f"g1 of limiter 0: {first}")
    assert (first["ground"], first["miller"], first["parallel"]) == pytest.approx((2.5, 0.3, 0.5), rel=1e-6)
    assert first["other"] == pytest.approx(0.0, abs=1e-9)
    second = gates[("g2", 0)]
    assert (second["ground"], second["miller"], second["parallel"]) == pytest.approx((3.5, 0.6, 0.4), rel=1e-6)
    other = gates[("g2", 90)]
    assert (other["miller"], other["parallel"], other["other"]) == pytest.approx((0.2, 0.4, 0.05), rel=1e-6)
    assert gates[("g1", 90)]["miller"] == 0.0


def test_limiter_gates_in_written_record(tmp_path):
    record = core_wiring.build_record(CASES / "core_wiring_gates.spice", TYPICAL)
    doc = tmp_path / "core_wiring.md"
    core_wiring.write_doc(doc, record, {"layout": True, "date": "today", "commit": "0000000", "changed": False})
    lines = doc.read_text().splitlines()
    assert "| limiter 0, g2 | xlim0_xsecond_gate | 3.500 | 0.600 | 0.400 | 0.100 |" in lines
    assert "| limiter 0, g1 | xlim0_xfront_gate | 2.500 | 0.300 | 0.500 | 0.000 |" in lines
    assert "| limiter 90, g2 | xlim90_xsecond_gate | 3.500 | 0.200 | 0.400 | 0.050 |" in lines
