"""Error-and-noise model"""

import math
from dataclasses import replace
from pathlib import Path

import pytest

from helquad import model
from helquad.model import ModelError

CASES = Path(__file__).resolve().parent / "cases"
R = 1000.0
C = 100e-15
F = 2.4e9
X = 2 * math.pi * F * R * C
FF = 1e-15


def one_stage(capacitor_0=C):
    """Stage 1 of the filter alone, its outputs named as the limiter inputs."""
    resistors = [model.Resistor("in_p", "p0", "r", R), model.Resistor("ref", "p90", "r", R),
                 model.Resistor("in_n", "p180", "r", R), model.Resistor("ref", "p270", "r", R)]
    capacitors = [model.Capacitor("p0", "ref", "c", capacitor_0), model.Capacitor("p90", "in_n", "c", C),
                  model.Capacitor("p180", "ref", "c", C), model.Capacitor("p270", "in_p", "c", C)]
    return model.Filter(resistors, capacitors)


def outputs(network, limiter=model.IDEAL_LIMITER):
    voltages = model.node_voltages(network, F, {}, {}, fixed={"in_p": 0.5, "in_n": -0.5, "ref": 0.0})
    return model.decide({role: {1: voltages[role]} for role in model.OUTPUTS}, limiter, F)


# One stage, known answers

def test_one_stage_is_in_quadrature_with_ratio_wrc():
    found = outputs(one_stage())
    print(f"one stage: {found.phase_error_deg:.2e} deg, {found.imbalance_db:.4f} dB, w R C = {X:.4f}")
    assert found.phase_error_deg == pytest.approx(0.0, abs=1e-9)
    assert found.imbalance_db == pytest.approx(-20 * math.log10(X), abs=1e-9)


@pytest.mark.parametrize("weight", [0.5, 0.3])
def test_doubled_capacitor_moves_the_error_by_the_right_amount(weight):
    limiter = replace(model.IDEAL_LIMITER, rise_slope=weight, fall_slope=1 - weight)
    found = outputs(one_stage(2 * C), limiter)
    # p0 lags by atan(2x) instead of atan(x), and carries 1 - weight of the I crossing
    expected = (1 - weight) * math.degrees(math.atan(X) - math.atan(2 * X))
    print(f"weight {weight}: {found.phase_error_deg:.4f} deg, expected {expected:.4f}")
    assert found.phase_error_deg == pytest.approx(expected, abs=1e-6)


def test_swapped_sequence_reads_180():
    voltages = model.node_voltages(one_stage(), F, {}, {}, fixed={"in_p": 0.5, "in_n": -0.5, "ref": 0.0})
    swapped = {"p0": voltages["p0"], "p180": voltages["p180"], "p90": voltages["p270"], "p270": voltages["p90"]}
    found = model.decide({role: {1: value} for role, value in swapped.items()}, model.IDEAL_LIMITER, F)
    assert abs(found.phase_error_deg) == pytest.approx(180.0, abs=1e-6)


def test_norton_drive_matches_fixed_drive():
    network = one_stage()
    fixed = model.node_voltages(network, F, {}, {}, fixed={"in_p": 0.5, "in_n": -0.5, "ref": 0.0})
    siemens = 1e3
    norton = model.node_voltages(network, F, {"in_p": 0.5 * siemens, "in_n": -0.5 * siemens},
                                 {"in_p": siemens, "in_n": siemens, "ref": siemens})
    for role in model.OUTPUTS:
        assert norton[role] == pytest.approx(fixed[role], rel=1e-5)


def test_substrate_capacitance_halves_at_each_end():
    # R from a held 1 V to an open end: the open end sees R in series with Cp/2 to ground
    network = model.Filter([model.Resistor("in_p", "p0", "r", R, 2 * C)], [])
    found = model.node_voltages(network, F, {}, {}, fixed={"in_p": 1.0})
    assert found["p0"] == pytest.approx(1 / (1 + 1j * X), rel=1e-9)


def test_floating_net_fails():
    network = model.Filter([], [model.Capacitor("p0", "p90", "c", C)])
    with pytest.raises(ModelError):
        model.node_voltages(network, F, {}, {})


# Crossings with harmonics

def test_third_harmonic_moves_both_edges_by_its_size():
    fraction = 0.01
    omega = 2 * math.pi * F
    # sin(wt) + a cos(3wt): both zero crossings move earlier by about a / w
    for edge in model.EDGES:
        pure = model.crossing({1: -1j}, F, edge)
        moved = model.crossing({1: -1j, 3: fraction}, F, edge)
        print(f"{edge}: {(moved - pure) * omega:.5f} rad")
        assert (moved - pure) * omega == pytest.approx(-fraction, rel=0.02)


def test_crossing_direction():
    period = 1 / F
    assert model.crossing({1: -1j}, F, "rise") == pytest.approx(0.0, abs=1e-15)
    assert model.crossing({1: -1j}, F, "fall") == pytest.approx(period / 2, rel=1e-9)


@pytest.mark.parametrize("edge", model.EDGES)
@pytest.mark.parametrize("ratio", [0.15 * complex(math.cos(2.6), math.sin(2.6)), 0.4 - 0.1j])
def test_fit_recovers_a_ratio(ratio, edge):
    cases = []
    for relative in (0.01, 0.01j):
        cases.append((relative, model.edge_shift(ratio, 3, relative, F, edge)))
    found = model.fit_ratio(3, F, edge, cases)
    assert found == pytest.approx(ratio, rel=0.02, abs=2e-3)


def test_fit_needs_two_different_cases():
    shift = model.edge_shift(0.2, 3, 0.05, F, "rise")
    with pytest.raises(ModelError):
        model.fit_ratio(3, F, "rise", [(0.05, shift), (0.05, shift)])
    with pytest.raises(ModelError):
        model.fit_ratio(3, F, "rise", [(0.05, shift)])


def test_relative_harmonic_undoes_a_time_shift():
    # the same waveform moved in time gives the same relative harmonic
    turn = 0.7
    first, third = -1j, 0.03 + 0.01j
    moved = model.relative_harmonic(first * complex(math.cos(turn), math.sin(turn)),
                                    third * complex(math.cos(3 * turn), math.sin(3 * turn)), 3)
    assert moved == pytest.approx(model.relative_harmonic(first, third, 3), rel=1e-12)


# Limiter

def delay_curve():
    return model.Limiter(lambda frequency: 0j, lambda frequency: 1 + 0j, (0.04, 0.08),
                         {"rise": (200e-12, 190e-12), "fall": (210e-12, 196e-12)})


def test_delay_interpolates_in_log_amplitude():
    limiter = delay_curve()
    middle = math.sqrt(0.04 * 0.08)
    assert limiter.delay(middle, "rise") == pytest.approx(195e-12, rel=1e-9)
    assert limiter.delay(middle, "fall") == pytest.approx(203e-12, rel=1e-9)
    assert limiter.delay(middle) == pytest.approx(199e-12, rel=1e-9)


def test_delay_curve_order_does_not_matter():
    limiter = delay_curve()
    reversed_curve = model.Limiter(limiter.admittance, limiter.transfer, (0.08, 0.04),
                                   {"rise": (190e-12, 200e-12), "fall": (196e-12, 210e-12)})
    for amplitude in (0.03, 0.05, 0.1):
        assert reversed_curve.delay(amplitude) == pytest.approx(limiter.delay(amplitude), rel=1e-12)


def test_louder_input_switching_earlier_reads_positive_ampm():
    limiter = delay_curve()
    # 12 ps mean over 6.02 dB
    expected = 360 * F * 12e-12 / (20 * math.log10(2))
    assert limiter.ampm_deg_per_db(0.05, F) == pytest.approx(expected, rel=1e-6)


def test_ampm_turns_quadrature_error_with_imbalance():
    # the louder I pair switches earlier, so Q reads later: a negative imbalance in dB
    # (I quieter) must read a positive error when the larger amplitude is faster
    limiter = delay_curve()
    by_role = {"p0": {1: -0.05j}, "p180": {1: 0.05j}, "p90": {1: -0.06}, "p270": {1: 0.06}}
    found = model.decide(by_role, limiter, F)
    expected = limiter.ampm_deg_per_db(0.055, F) * 20 * math.log10(0.06 / 0.05)
    print(f"error {found.phase_error_deg:.4f} deg, expected about {expected:.4f}")
    assert found.imbalance_db < 0
    assert found.phase_error_deg == pytest.approx(-expected, rel=0.05)


def test_limiter_needs_both_edges_and_a_sane_weight():
    with pytest.raises(ModelError):
        model.Limiter(lambda f: 0j, lambda f: 1 + 0j, (0.04, 0.08), {"rise": (1e-10, 1e-10)})
    with pytest.raises(ModelError):
        model.Limiter(lambda f: 0j, lambda f: 1 + 0j, rise_slope=0.0)


# Netlist and parameters

def test_reads_the_filter_from_an_extracted_netlist():
    network = model.read_filter(CASES / "model_core.spice")
    assert len(network.resistors) == 8
    assert len(network.capacitors) == 9
    assert {part.kind for part in network.resistors} == {"res_high_po w=2.85 l=11.96"}
    wiring = {(part.a, part.b): part.farads for part in network.parasitics}
    # to vss and to a limiter net both count to ground; a net's own capacitor is dropped
    assert wiring[("p0", None)] == pytest.approx(1.5 * FF)
    assert sum(farads for (a, b), farads in wiring.items() if a == "p0" and b is None) == pytest.approx(2.0 * FF)
    assert wiring[("m0", "m90")] == pytest.approx(0.2 * FF)
    assert ("in_p", "in_p") not in wiring
    assert not any(part.a == "p0" and part.b is None for part in network.capacitors)
    # the first gate of the 0 degree limiter sees the second gate of the 90 degree one
    assert network.crosstalk == [("p0", "p90", pytest.approx(0.11 * FF))]
    assert network.coupling.kind == "cap_mim_m3_1 w=8.6 l=8.6"


def test_transfer_is_a_current_into_its_net():
    network = model.Filter([], [model.Capacitor("p0", None, "c", C)])
    siemens = 1e-3
    found = model.node_voltages(network, F, {}, {}, fixed={"p90": 1.0}, transfers=[("p0", "p90", siemens)])
    assert found["p0"] == pytest.approx(siemens / (2j * math.pi * F * C), rel=1e-9)


def test_crosstalk_needs_the_coupling_value():
    network = model.read_filter(CASES / "model_core.spice")
    values = {"res_high_po w=2.85 l=11.96": (1500.0, 4e-15), "cap_mim_m3_1 w=1.875 l=1.875": 8.2 * FF}
    with pytest.raises(ModelError):
        network.with_values(values)


@pytest.mark.parametrize("name", ["model_core_missing.spice", "model_core_garbled.spice", "no_such_netlist.spice"])
def test_bad_netlists_fail(name):
    with pytest.raises((ModelError, model.extracted.ExtractedError)):
        model.read_filter(CASES / name)


def test_values_must_be_there_and_positive():
    network = model.read_filter(CASES / "model_core.spice")
    good = {"res_high_po w=2.85 l=11.96": (1500.0, 4e-15), "cap_mim_m3_1 w=1.875 l=1.875": 8.2 * FF,
            "cap_mim_m3_1 w=8.6 l=8.6": 150 * FF}
    valued = network.with_values(good)
    assert valued.resistors[0].ohms == 1500.0
    assert sum(part.farads for part in valued.capacitors) == pytest.approx(9 * 8.2 * FF)
    for broken in ({"res_high_po w=2.85 l=11.96": (1500.0, 4e-15)},
                   {**good, "cap_mim_m3_1 w=1.875 l=1.875": -1e-15},
                   {**good, "res_high_po w=2.85 l=11.96": (float("nan"), 0.0)},
                   {**good, "res_high_po w=2.85 l=11.96": 1500.0}):
        with pytest.raises(ModelError):
            network.with_values(broken)


def test_source_needs_every_harmonic():
    currents = {order: (1e-3, -1e-3) for order in model.HARMONICS}
    model.Source(F, currents, lambda frequency: 1e-3)
    del currents[3]
    with pytest.raises(ModelError):
        model.Source(F, currents, lambda frequency: 1e-3)


def test_table_refuses_frequencies_outside_it():
    look_up = model.table([1e9, 2e9], [1 + 1j, 3 + 3j])
    assert look_up(1.5e9) == pytest.approx(2 + 2j)
    with pytest.raises(ModelError):
        look_up(2.5e9)


def test_parameters_round_trip(tmp_path):
    network = one_stage()
    network.resistors = [replace(part, substrate=1e-15) for part in network.resistors]
    frequencies = [1e9, 20e9]
    limiter = model.Limiter(model.capacitive(50e-15), lambda frequency: 3 + 1j, (0.04, 0.08),
                            {"rise": (2e-10, 1.9e-10), "fall": (2.1e-10, 2e-10)}, {(3, "rise"): 0.1 + 0.2j}, 40e9,
                            60e9, 0.1e-3 + 0.3e-3j)
    network.crosstalk = [("p0", "p90", 0.1 * FF)]
    network.coupling = model.Capacitor("limiter", None, "cap_mim_m3_1 w=8.6 l=8.6", 150 * FF)
    currents = {order: (1e-3 / order, -1e-3 / order) for order in model.HARMONICS}
    source = model.Source(F, currents, model.table(frequencies, [1e-3 + 0j, 1e-3 + 1e-3j]))
    path = tmp_path / "parameters.json"
    model.dump(path, network, frequencies, source.admittance, model.capacitive(1e-12), {8: source},
               {8: {role: limiter for role in model.OUTPUTS}})
    loaded, limiters, sources, ref = model.load(path)
    before = model.predict(network, source, limiter, {"ref": model.capacitive(1e-12)})
    after = model.predict(loaded, sources[8], limiters[8], {"ref": ref})
    assert after.phase_error_deg == pytest.approx(before.phase_error_deg, abs=1e-6)
    assert after.imbalance_db == pytest.approx(before.imbalance_db, abs=1e-9)


@pytest.mark.parametrize("name", ["model_parameters_garbled.json", "no_such_parameters.json"])
def test_bad_parameter_files_fail(name):
    with pytest.raises(ModelError):
        model.load(CASES / name)
