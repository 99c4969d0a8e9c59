"""helquad error-and-noise model"""

import cmath
import json
import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from helquad import extracted
# Leeson's phase noise from the tank's loaded Q, signal power and noise factor
from helquad.phase_noise import figure_of_merit, leeson_dbc  # noqa: F401


class ModelError(RuntimeError):
    """A parameter or netlist that the model cannot use."""


# The filter's nets by role, as the schematic names them and as the extracted core names them
ROLES = ["in_p", "in_n", "ref", "m0", "m90", "m180", "m270", "p0", "p90", "p180", "p270"]
OUTPUTS = ["p0", "p90", "p180", "p270"]
SCHEMATIC_NETS = {role: role for role in ROLES}
EXTRACTED_NETS = {"in_p": "buf_p", "in_n": "buf_n", "ref": "ppf_ref",
                  "m0": "xppf_m0", "m90": "xppf_m90", "m180": "xppf_m180", "m270": "xppf_m270",
                  "p0": "p0", "p90": "p90", "p180": "p180", "p270": "p270"}
HARMONICS = (1, 2, 3, 4, 5)
# A limiter's first and second gates in the extracted core, e.g. xlim90_xfront_gate
LIMITER_GATE = re.compile(r"^xlim(\d+)_x(front|second)_gate$")


# Filter parts

@dataclass(frozen=True)
class Resistor:
    """A poly resistor, R between its ends and half its substrate capacitance at each end."""
    a: str
    b: str
    kind: str
    ohms: float = 0.0
    substrate: float = 0.0


@dataclass(frozen=True)
class Capacitor:
    """A capacitor between two nets; b is None for one to ground."""
    a: str
    b: str | None
    kind: str
    farads: float = 0.0


@dataclass
class Filter:
    """The loaded filter's linear parts, on role names.

    crosstalk holds (victim, aggressor, farads): wiring from one limiter's first gate to another
    limiter's second gate, by the outputs that drive them. coupling is the limiters' input coupling
    capacitor, by kind and then in farads once valued.
    """
    resistors: list
    capacitors: list
    parasitics: list = field(default_factory=list)
    grounded: dict = field(default_factory=dict)
    crosstalk: list = field(default_factory=list)
    coupling: Capacitor | None = None

    def kinds(self):
        """Every device kind that needs a value, as (kind, is_resistor)."""
        found = {(part.kind, True) for part in self.resistors}
        found |= {(part.kind, False) for part in self.capacitors}
        if self.coupling is not None:
            found.add((self.coupling.kind, False))
        return sorted(found)

    def _like(self, resistors, capacitors, coupling):
        return Filter(resistors, capacitors, list(self.parasitics), dict(self.grounded), list(self.crosstalk), coupling)

    def with_values(self, values):
        """The filter with each device's value from {kind: value}; resistors take (ohms, substrate farads)."""
        missing = [kind for kind, _ in self.kinds() if kind not in values]
        if missing:
            raise ModelError(f"no value for {', '.join(missing)}")
        resistors = []
        for part in self.resistors:
            ohms, substrate = _resistor_value(part.kind, values[part.kind])
            resistors.append(replace(part, ohms=ohms, substrate=substrate))
        capacitors = [replace(part, farads=_positive(part.kind, values[part.kind])) for part in self.capacitors]
        coupling = self.coupling
        if coupling is not None:
            coupling = replace(coupling, farads=_positive(coupling.kind, values[coupling.kind]))
        return self._like(resistors, capacitors, coupling)

    def scaled(self, resistor_scale=1.0, capacitor_scale=1.0):
        """The filter with every designed R and C scaled, parasitics kept."""
        return self._like([replace(part, ohms=part.ohms * resistor_scale) for part in self.resistors],
                          [replace(part, farads=part.farads * capacitor_scale) for part in self.capacitors],
                          self.coupling)


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: value {value!r} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise ModelError(f"{name}: value {value!r} must be positive and finite")
    return number


def _resistor_value(kind, value):
    try:
        ohms, substrate = value
    except (TypeError, ValueError):
        raise ModelError(f"{kind}: a resistor needs (ohms, substrate farads), got {value!r}") from None
    substrate = float(substrate)
    if not math.isfinite(substrate) or substrate < 0:
        raise ModelError(f"{kind}: substrate capacitance {substrate!r} must be zero or more")
    return _positive(kind, ohms), substrate


# Read the filter from a netlist

def _parameters(words):
    found = {}
    for word in words:
        name, sign, value = word.partition("=")
        if sign:
            found[name.lower()] = extracted.parse_value(value)
    return found


def _device_kind(model, parameters):
    """A key naming the geometry, e.g. res_high_po w=2.85 l=11.96."""
    base = model.removeprefix("sky130_fd_pr__")
    width = parameters.get("w")
    if base.startswith("res_high_po_"):
        width = float(base.removeprefix("res_high_po_").replace("p", "."))
        base = "res_high_po"
    if width is None or "l" not in parameters:
        raise ModelError(f"{model}: no w and l")
    return f"{base} w={width:g} l={parameters['l']:g}"


def subcircuit(path, name):
    """Statements of one subcircuit as (line number, words)."""
    inside, found = False, []
    for number, line in extracted.logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and head == ".ends":
            return found
        if inside:
            found.append((number, words))
    raise ModelError(f"{path}: no complete subcircuit {name}")


def read_filter(path, name="helquad_core", nets=EXTRACTED_NETS):
    """The filter's resistors, capacitors and wiring capacitance from a netlist.

    A part between two filter nets belongs to the filter. A wiring capacitor from a filter net
    to any other net counts to ground. A designed capacitor from a filter output to another net
    is a limiter's coupling capacitor and is left to the limiter's admittance.
    """
    role_of = {net: role for role, net in nets.items()}
    resistors, capacitors, parasitics, crosstalk, couplings = [], [], [], [], set()
    for number, words in subcircuit(path, name):
        first = words[0][0].lower()
        where = f"{path}:{number}"
        if first == "c":
            if len(words) < 4:
                raise ModelError(f"{where}: capacitor without two nodes and a value")
            a, b = role_of.get(words[1]), role_of.get(words[2])
            if a is None and b is None:
                gates = sorted((LIMITER_GATE.match(node) for node in words[1:3]), key=lambda m: m is None)
                if all(gates) and gates[0].group(1) != gates[1].group(1) and \
                        {gates[0].group(2), gates[1].group(2)} == {"front", "second"}:
                    victim, aggressor = sorted(gates, key=lambda m: m.group(2) != "front")
                    crosstalk.append((f"p{victim.group(1)}", f"p{aggressor.group(1)}",
                                      extracted.parse_value(words[3])))
                continue
            farads = extracted.parse_value(words[3])
            if farads < 0:
                raise ModelError(f"{where}: negative capacitance")
            if a is None:
                a, b = b, None
            if a != b:
                parasitics.append(Capacitor(a, b, "wiring", farads))
            continue
        if first != "x":
            continue
        model = next((word for word in words[1:] if "=" not in word and word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        pins = words[1:words.index(model)]
        parameters = _parameters(words[words.index(model) + 1:])
        if "res_high_po" in model:
            ends = [role_of.get(net) for net in pins[:2]]
            if None in ends:
                if any(ends):
                    raise ModelError(f"{where}: resistor from a filter net to {pins}")
                continue
            if ends[0] == ends[1]:
                continue
            resistors.append(Resistor(ends[0], ends[1], _device_kind(model, parameters)))
        elif "cap_mim" in model:
            ends = [role_of.get(net) for net in pins[:2]]
            if ends.count(None) == 1 and any(LIMITER_GATE.match(net or "") for net in pins[:2]):
                couplings.add(_device_kind(model, parameters))
            if None in ends or ends[0] == ends[1]:
                continue
            capacitors.append(Capacitor(ends[0], ends[1], _device_kind(model, parameters)))
    if len(resistors) != 8:
        raise ModelError(f"{path}: {len(resistors)} filter resistors, 8 expected")
    legs = {frozenset((part.a, part.b)) for part in capacitors}
    if len(legs) != 8:
        raise ModelError(f"{path}: filter capacitors on {len(legs)} legs, 8 expected")
    if len(couplings) > 1:
        raise ModelError(f"{path}: limiter coupling capacitors of more than one kind: {sorted(couplings)}")
    coupling = Capacitor("limiter", None, couplings.pop()) if couplings else None
    if crosstalk and coupling is None:
        raise ModelError(f"{path}: wiring between limiters but no coupling capacitor found")
    return Filter(resistors, capacitors, parasitics, crosstalk=crosstalk, coupling=coupling)


# Linear network

@dataclass
class Source:
    """Norton drive at the filter inputs: currents by harmonic and the source's admittance."""
    frequency: float
    currents: dict
    admittance: object

    def __post_init__(self):
        _positive("frequency", self.frequency)
        for order in HARMONICS:
            pair = self.currents.get(order)
            if pair is None or len(pair) != 2:
                raise ModelError(f"source: no pair of currents at harmonic {order}")
            if not all(cmath.isfinite(complex(value)) for value in pair):
                raise ModelError(f"source: non-finite current at harmonic {order}")
        if abs(self.currents[1][0]) <= 0 or abs(self.currents[1][1]) <= 0:
            raise ModelError("source: no fundamental")


def node_voltages(network, frequency, injected, shunts, fixed=None, transfers=()):
    """Phasors of every role net, from nodal analysis at one frequency.

    injected: {role: current into the net}; shunts: {role: admittance to ground};
    fixed: {role: voltage} for nets held by ideal sources; transfers: (into, from, siemens),
    a current into one net set by the voltage of another.
    """
    fixed = fixed or {}
    omega = 2 * math.pi * frequency
    used = set(injected) | set(shunts) | set(fixed) | set(network.grounded)
    used |= {role for into, source, _ in transfers for role in (into, source)}
    for part in network.resistors + network.capacitors + network.parasitics:
        used |= {part.a, part.b} - {None}
    unknown = used - set(ROLES)
    if unknown:
        raise ModelError(f"unknown nets {sorted(unknown)}")
    nets = [role for role in ROLES if role in used]
    index = {role: number for number, role in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)), dtype=complex)

    def stamp(a, b, admittance):
        matrix[index[a], index[a]] += admittance
        if b is not None:
            matrix[index[b], index[b]] += admittance
            matrix[index[a], index[b]] -= admittance
            matrix[index[b], index[a]] -= admittance

    for part in network.resistors:
        stamp(part.a, part.b, 1 / part.ohms)
        stamp(part.a, None, 0.5j * omega * part.substrate)
        stamp(part.b, None, 0.5j * omega * part.substrate)
    for part in network.capacitors + network.parasitics:
        stamp(part.a, part.b, 1j * omega * part.farads)
    for role, farads in network.grounded.items():
        stamp(role, None, 1j * omega * farads)
    for role, admittance in shunts.items():
        stamp(role, None, admittance)
    for into, source, siemens in transfers:
        matrix[index[into], index[source]] -= siemens

    current = np.zeros(len(nets), dtype=complex)
    for role, value in injected.items():
        current[index[role]] += value
    free = [index[role] for role in nets if role not in fixed]
    held = [index[role] for role in nets if role in fixed]
    known = np.array([fixed[nets[number]] for number in held], dtype=complex)
    right = current[free] - (matrix[np.ix_(free, held)] @ known if held else 0)
    try:
        solved = np.linalg.solve(matrix[np.ix_(free, free)], right)
    except np.linalg.LinAlgError:
        raise ModelError("the filter network is singular (a floating net?)") from None
    if not np.all(np.isfinite(solved)):
        raise ModelError("the filter network gives non-finite voltages")
    voltages = dict(zip((nets[number] for number in free), solved))
    voltages.update(fixed)
    return voltages


# Limiter

EDGES = ("rise", "fall")


@dataclass
class Limiter:
    """The limiter's front end, its delay against input amplitude and the weight of its output edges.

    admittance(f) and transfer(f) are the small-signal input admittance and transfer to inverter 2's
    gate. delays[edge] holds the delay, at each of amplitudes, from the input fundamental's rising
    (or falling) zero crossing to the output's falling (or rising) crossing. ratios[(order, edge)] is
    a measured large-signal weight of a harmonic at the decision, which takes precedence over the
    small-signal transfer. rise_slope and fall_slope are the output's slopes at half the supply, which
    set where a differential output crosses between its two single-ended edges. fundamental_admittance,
    when given, replaces the small-signal input admittance at f0.
    """
    admittance: object
    transfer: object
    amplitudes: tuple = ()
    delays: dict = field(default_factory=dict)
    ratios: dict = field(default_factory=dict)
    rise_slope: float = 1.0
    fall_slope: float = 1.0
    fundamental_admittance: complex | None = None

    def __post_init__(self):
        _positive("rising output slope", self.rise_slope)
        _positive("falling output slope", self.fall_slope)
        if self.amplitudes and set(self.delays) != set(EDGES):
            raise ModelError("limiter delay curve needs a rising and a falling edge")

    def ratio(self, order, frequency, edge):
        """Weight of harmonic order at the decision against the fundamental's, input-referred."""
        if (order, edge) in self.ratios:
            value = complex(self.ratios[(order, edge)])
            if not cmath.isfinite(value):
                raise ModelError(f"limiter ratio at harmonic {order} is non-finite")
            return value
        first = complex(self.transfer(frequency))
        if abs(first) == 0 or not cmath.isfinite(first):
            raise ModelError("limiter transfer at f0 is zero or non-finite")
        return complex(self.transfer(order * frequency)) / abs(first) * cmath.exp(-1j * order * cmath.phase(first))

    def delay(self, amplitude, edge=None):
        """Delay of one edge (or the mean of both) at an input peak amplitude.

        The curve is linear in log amplitude through the two nearest points.
        """
        if len(self.amplitudes) == 0:
            return 0.0
        if edge is None:
            return 0.5 * (self.delay(amplitude, "rise") + self.delay(amplitude, "fall"))
        delays = self.delays[edge]
        if len(self.amplitudes) != len(delays) or len(self.amplitudes) < 2:
            raise ModelError("limiter delay curve needs two or more amplitudes, each with a delay")
        points = sorted((math.log(_positive("limiter amplitude", level)), float(delay))
                        for level, delay in zip(self.amplitudes, delays))
        levels = [level for level, _ in points]
        if any(b <= a for a, b in zip(levels, levels[1:])):
            raise ModelError("limiter delay curve repeats an amplitude")
        if not all(math.isfinite(delay) for _, delay in points):
            raise ModelError("limiter delay curve holds a non-finite delay")
        level = math.log(_positive("amplitude", amplitude))
        right = min(max(int(np.searchsorted(levels, level)), 1), len(points) - 1)
        (x0, y0), (x1, y1) = points[right - 1], points[right]
        return y0 + (y1 - y0) * (level - x0) / (x1 - x0)

    def without_ampm(self, amplitude):
        """The same limiter with each edge's delay held at its value at one amplitude."""
        if not self.amplitudes:
            return self
        held = {edge: tuple(self.delay(amplitude, edge) for _ in self.amplitudes) for edge in EDGES}
        return replace(self, delays=held)

    def ampm_deg_per_db(self, amplitude, frequency):
        """Phase advance for 1 dB more input, mean of both edges, from the delay curve."""
        louder = amplitude * 10 ** (1 / 40)
        quieter = amplitude / 10 ** (1 / 40)
        return 360 * frequency * (self.delay(quieter) - self.delay(louder))

    def load(self, harmonic, frequency):
        """Input admittance at harmonic order of f0."""
        if harmonic == 1 and self.fundamental_admittance is not None:
            return complex(self.fundamental_admittance)
        return complex(self.admittance(harmonic * frequency))


IDEAL_LIMITER = Limiter(admittance=lambda frequency: 0j, transfer=lambda frequency: 1 + 0j)


# Decision point

def input_referred(harmonics, limiter, frequency, edge):
    """Harmonics at the decision point, scaled and shifted so that the fundamental equals the input's.

    With the small-signal transfer H, dividing by |H1| and moving time by arg(H1)/w leaves harmonic k
    multiplied by H(k f) / |H1| / exp(j k arg H1), which is the same whichever branch of arg H1 is taken.
    """
    return {order: value * (1 if order == 1 else limiter.ratio(order, frequency, edge))
            for order, value in harmonics.items()}


def edge_shift(ratio, order, relative, frequency, edge):
    """Shift of one edge's decision for a harmonic of order.

    relative is the harmonic against a unit fundamental that rises through zero at time zero,
    and ratio weights it at the decision point.
    """
    first = -1j
    pure = crossing({1: first}, frequency, edge)
    return crossing({1: first, order: ratio * relative * first ** order}, frequency, edge) - pure


def relative_harmonic(first, harmonic, order):
    """A harmonic against a unit fundamental that rises through zero at time zero."""
    if abs(first) == 0:
        raise ModelError("no fundamental")
    return harmonic / abs(first) / (first / abs(first)) ** order


def fit_ratio(order, frequency, edge, cases):
    """The ratio that gives two measured shifts of one edge, each case as (relative harmonic, seconds).

    The shift is real-linear in the ratio for a small harmonic, so two harmonics about a
    quarter turn apart fix both its parts.
    """
    if len(cases) != 2:
        raise ModelError(f"harmonic {order}: two cases are needed, {len(cases)} given")
    basis = np.array([[edge_shift(1, order, relative, frequency, edge), edge_shift(1j, order, relative, frequency, edge)]
                      for relative, _ in cases])
    scale = np.max(np.abs(basis))
    if scale == 0 or abs(np.linalg.det(basis / scale)) < 1e-3:
        raise ModelError(f"harmonic {order}: the two cases do not fix the ratio")
    real, imaginary = np.linalg.solve(basis, [shift for _, shift in cases])
    return complex(real, imaginary)


def crossing(harmonics, frequency, edge):
    """Zero crossing of sum Re(X_k exp(j k w t)) next to the fundamental's crossing of that edge."""
    first = harmonics.get(1, 0)
    if abs(first) == 0:
        raise ModelError("no fundamental at the decision point")
    omega = 2 * math.pi * frequency
    period = 1 / frequency
    # Re(X1 exp(jwt)) rises through zero where wt + arg X1 = -pi/2
    target = -math.pi / 2 if edge == "rise" else math.pi / 2
    start = ((target - cmath.phase(first)) % (2 * math.pi)) / omega
    orders = np.array(list(harmonics))
    values = np.array([harmonics[order] for order in orders])

    def wave(time):
        return np.real(np.exp(1j * omega * np.outer(np.atleast_1d(time), orders)) @ values)

    grid = start + np.linspace(-period / 4, period / 4, 2001)
    samples = wave(grid)
    sign = 1 if edge == "rise" else -1
    found = [number for number in range(len(grid) - 1)
             if sign * samples[number] <= 0 < sign * samples[number + 1]]
    if not found:
        raise ModelError(f"no {edge} crossing within a quarter period of the fundamental's")
    number = min(found, key=lambda n: abs(grid[n] - start))
    low, high = grid[number], grid[number + 1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if sign * wave(middle)[0] <= 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def wrap_degrees(angle):
    folded = math.fmod(angle + 180.0, 360.0)
    if folded <= 0:
        folded += 360.0
    return folded - 180.0


def _near(time, reference, period):
    """time moved by whole periods to lie within half a period of reference."""
    return time - period * round((time - reference) / period)


@dataclass
class Prediction:
    frequency: float
    phase_error_deg: float
    imbalance_db: float
    amplitudes: dict
    harmonics: dict

    @property
    def input_error_deg(self):
        """Quadrature error of the differential fundamentals at the limiter inputs."""
        first_i = self.harmonics["p0"][1] - self.harmonics["p180"][1]
        first_q = self.harmonics["p90"][1] - self.harmonics["p270"][1]
        return wrap_degrees(math.degrees(cmath.phase(first_i) - cmath.phase(first_q)) - 90)

    @property
    def input_hd3_pct(self):
        """3rd harmonic of the differential I input, in percent of its fundamental."""
        first = self.harmonics["p0"][1] - self.harmonics["p180"][1]
        third = self.harmonics["p0"][3] - self.harmonics["p180"][3]
        return 100 * abs(third) / abs(first)


def predict(network, source, limiter, shunts=None, offsets=None):
    """Phase error and imbalance of the filter and limiters driven by a Norton source.

    Each harmonic is carried through the loaded filter and the limiter's front end. I rises where
    the 0 degree output rises and the 180 degree output falls, Q where 90 rises and 270 falls,
    each limiter adding its delay at its own input amplitude; the differential crossing lies
    between the two single-ended ones by the weight of the rising output edge.

    Wiring from a limiter's first gate to another's second gate both injects a current into the
    first limiter's input net and adds to what that limiter decides on.
    """
    frequency = source.frequency

    def each(role):
        return limiter[role] if isinstance(limiter, dict) else limiter

    by_role = {role: {} for role in OUTPUTS}
    decided = {role: {} for role in OUTPUTS}
    for order in HARMONICS:
        harmonic = order * frequency
        omega = 2 * math.pi * harmonic
        loads = {role: each(role).load(order, frequency) for role in OUTPUTS}
        loads["in_p"] = loads["in_n"] = complex(source.admittance(harmonic))
        for role, admittance in (shunts or {}).items():
            loads[role] = loads.get(role, 0) + complex(admittance(harmonic))

        # the coupling capacitor passes the share C_c / C_gate of a current into the first gate
        transfers, added = [], []
        for victim, aggressor, farads in network.crosstalk:
            coupling = _positive("limiter coupling capacitor", network.coupling.farads)
            gain = complex(each(aggressor).transfer(harmonic))
            share = 1 - loads[victim] / (1j * omega * coupling)
            transfers.append((victim, aggressor, 1j * omega * farads * share * gain))
            added.append((victim, aggressor, farads / coupling * gain))

        current_p, current_n = source.currents[order]
        voltages = node_voltages(network, harmonic, {"in_p": current_p, "in_n": current_n}, loads,
                                 transfers=transfers)
        for role in OUTPUTS:
            by_role[role][order] = voltages[role]
            decided[role][order] = voltages[role]
        for victim, aggressor, ratio in added:
            decided[victim][order] += ratio * voltages[aggressor]
    return decide(by_role, limiter, frequency, offsets, decided)


def decide(by_role, limiter, frequency, offsets=None, decided=None):
    """Phase error and imbalance from the harmonics at the four limiter inputs.

    limiter is one Limiter for all four paths or a dictionary of them by role. offsets: {role: seconds}
    added to a limiter's delay, for mismatch draws. decided holds what each limiter decides on,
    input-referred, where that differs from its input.
    """
    decided = decided or by_role
    for role in OUTPUTS:
        if role not in by_role or 1 not in by_role[role] or role not in decided or 1 not in decided[role]:
            raise ModelError(f"no fundamental at {role}")
    period = 1 / frequency
    amplitudes = {role: abs(decided[role][1]) for role in OUTPUTS}
    times = {}

    def each(role):
        return limiter[role] if isinstance(limiter, dict) else limiter

    for role, edge in (("p0", "rise"), ("p180", "fall"), ("p90", "rise"), ("p270", "fall")):
        referred = input_referred(decided[role], each(role), frequency, edge)
        times[role] = crossing(referred, frequency, edge) + each(role).delay(amplitudes[role], edge)
        times[role] += (offsets or {}).get(role, 0.0)

    # I rises as the 180 degree limiter's output rises and the 0 degree one's falls. Two straight
    # edges cross at their slope-weighted mean time.
    def differential(rising, falling):
        up, down = each(rising).rise_slope, each(falling).fall_slope
        return (up * _near(times[rising], times[falling], period) + down * times[falling]) / (up + down)

    time_i = differential("p180", "p0")
    time_q = differential("p270", "p90")
    error = wrap_degrees(360 * frequency * (time_q - time_i) - 90)
    first_i = by_role["p0"][1] - by_role["p180"][1]
    first_q = by_role["p90"][1] - by_role["p270"][1]
    if abs(first_i) == 0 or abs(first_q) == 0:
        raise ModelError("a differential fundamental of zero")
    imbalance = 20 * math.log10(abs(first_i) / abs(first_q))
    return Prediction(frequency, error, imbalance, {role: abs(by_role[role][1]) for role in OUTPUTS}, by_role)


# Tabulated admittances

def table(frequencies, values):
    """A function of frequency that interpolates complex values, real and imaginary parts apart."""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequencies.ndim != 1 or len(frequencies) < 2 or frequencies.shape != values.shape:
        raise ModelError("a table needs two or more frequencies, each with a value")
    if np.any(np.diff(frequencies) <= 0) or not np.all(np.isfinite(values)):
        raise ModelError("table frequencies must increase and values be finite")

    def look_up(frequency):
        if not frequencies[0] * (1 - 1e-9) <= frequency <= frequencies[-1] * (1 + 1e-9):
            raise ModelError(f"{frequency / 1e9:.3f} GHz is outside the table's "
                             f"{frequencies[0] / 1e9:.3f} to {frequencies[-1] / 1e9:.3f} GHz")
        return complex(np.interp(frequency, frequencies, values.real), np.interp(frequency, frequencies, values.imag))

    return look_up


def capacitive(farads, siemens=0.0):
    """Admittance G + jwC as a function of frequency."""
    return lambda frequency: siemens + 2j * math.pi * frequency * farads


def read_parameters(path):
    """name = number lines of a text file, as floats; anything else fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        name, sign, value = text.partition("=")
        try:
            found[name.strip()] = float(value) if sign else None
        except ValueError:
            found[name.strip()] = None
        if found[name.strip()] is None or not math.isfinite(found[name.strip()]):
            raise ModelError(f"{path}:{number}: unparsed line {text[:60]!r}")
    return found


# Parameters as written by the model bench

def _pairs(values):
    return [[float(np.real(value)), float(np.imag(value))] for value in values]


def _unpair(rows, name):
    try:
        return np.array([complex(float(re), float(im)) for re, im in rows])
    except (TypeError, ValueError):
        raise ModelError(f"parameters: {name} is not a list of [real, imaginary] pairs") from None


def _limiter_record(limiter):
    return {"amplitudes": list(limiter.amplitudes),
            "delays": {edge: list(values) for edge, values in limiter.delays.items()},
            "ratios": [[order, edge, *_pairs([value])[0]] for (order, edge), value in limiter.ratios.items()],
            "slopes": [limiter.rise_slope, limiter.fall_slope],
            "fundamental_admittance": _pairs([limiter.fundamental_admittance or 0j])[0]}


def _limiter_from(entry, admittance, transfer):
    ratios = {(int(order), str(edge)): complex(float(real), float(imaginary))
              for order, edge, real, imaginary in entry["ratios"]}
    delays = {str(edge): tuple(map(float, values)) for edge, values in entry["delays"].items()}
    large = complex(*map(float, entry["fundamental_admittance"]))
    rise_slope, fall_slope = map(float, entry["slopes"])
    return Limiter(admittance, transfer, tuple(map(float, entry["amplitudes"])), delays, ratios, rise_slope,
                   fall_slope, large if large else None)


def dump(path, network, frequencies, source_admittance, ref_admittance, sources, limiters):
    """Write every parameter of the model at one corner as JSON, tables sampled at frequencies.

    Sources are by trim code, limiters by trim code and then by role; every limiter shares one
    small-signal front end.
    """
    frequencies = [float(value) for value in frequencies]
    front = next(iter(next(iter(limiters.values())).values()))
    record = {
        "resistors": [[part.a, part.b, part.kind, part.ohms, part.substrate] for part in network.resistors],
        "capacitors": [[part.a, part.b, part.kind, part.farads] for part in network.capacitors],
        "parasitics": [[part.a, part.b, part.farads] for part in network.parasitics],
        "grounded": network.grounded,
        "crosstalk": [list(entry) for entry in network.crosstalk],
        "coupling": [network.coupling.kind, network.coupling.farads] if network.coupling else None,
        "table_hz": frequencies,
        "limiter_admittance": _pairs(front.admittance(f) for f in frequencies),
        "limiter_transfer": _pairs(front.transfer(f) for f in frequencies),
        "source_admittance": _pairs(source_admittance(f) for f in frequencies),
        "ref_admittance": _pairs(ref_admittance(f) for f in frequencies),
        "codes": {str(code): {
            "frequency": source.frequency,
            "currents": {str(order): _pairs(pair) for order, pair in source.currents.items()},
            "limiters": {role: _limiter_record(limiter) for role, limiter in limiters[code].items()},
        } for code, source in sources.items()},
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def load(path):
    """(network, limiters by code and role, sources by code, ref admittance) from a file that dump wrote."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        record = json.loads(path.read_text())
        network = Filter([Resistor(a, b, kind, float(ohms), float(substrate))
                          for a, b, kind, ohms, substrate in record["resistors"]],
                         [Capacitor(a, b, kind, float(farads)) for a, b, kind, farads in record["capacitors"]],
                         [Capacitor(a, b, "wiring", float(farads)) for a, b, farads in record["parasitics"]],
                         {role: float(farads) for role, farads in record["grounded"].items()},
                         [(str(victim), str(aggressor), float(farads)) for victim, aggressor, farads in
                          record["crosstalk"]],
                         Capacitor("limiter", None, str(record["coupling"][0]), float(record["coupling"][1]))
                         if record["coupling"] else None)
        frequencies = record["table_hz"]
        admittance = table(frequencies, _unpair(record["limiter_admittance"], "limiter_admittance"))
        transfer = table(frequencies, _unpair(record["limiter_transfer"], "limiter_transfer"))
        source_admittance = table(frequencies, _unpair(record["source_admittance"], "source_admittance"))
        ref_admittance = table(frequencies, _unpair(record["ref_admittance"], "ref_admittance"))
        sources, limiters = {}, {}
        for code, entry in record["codes"].items():
            currents = {int(order): tuple(_unpair(pair, f"currents {order}"))
                        for order, pair in entry["currents"].items()}
            sources[int(code)] = Source(float(entry["frequency"]), currents, source_admittance)
            limiters[int(code)] = {role: _limiter_from(limiter, admittance, transfer)
                                   for role, limiter in entry["limiters"].items()}
            if set(limiters[int(code)]) != set(OUTPUTS):
                raise ModelError(f"{path}: code {code} has limiters for {sorted(limiters[int(code)])}")
    except (KeyError, TypeError, ValueError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: garbled parameters ({error.__class__.__name__}: {error})") from None
    for part in network.resistors:
        _positive(part.kind, part.ohms)
    for part in network.capacitors:
        _positive(part.kind, part.farads)
    return network, limiters, sources, ref_admittance
