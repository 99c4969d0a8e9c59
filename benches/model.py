"""Model of the phase error against the whole IP"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from helquad import measure, model, spicebench  # noqa: E402

ROOT = spicebench.ROOT
CODES = (0, 8, 15)
WINDOW_CYCLES = 10
CHAIN_RUN = "tran 1p 34n 26n 1p"
# Frequencies of the admittance tables, f0 to 5 f0 over every corner's band
TABLE = "lin 241 1.8e9 14.4e9"
TABLE_POINTS = np.linspace(1.8e9, 14.4e9, 241)
# Limiter delay at the model's mean input amplitude and 1.5 dB either side
LIMITER_STEPS_DB = (-1.5, 0.0, 1.5)
LIMITER_FROM = 12e-9
LIMITER_CYCLES = 12
# Harmonics put on the limiter's input, as a fraction of the fundamental, to measure their weight
HARMONIC_PROBES = ((2, 0.04), (3, 0.05), (5, 0.02))
LIMITER_SOURCE_OHMS = 50
TOP_LEVEL = ROOT / "cells" / "helquad.spice"
LIMITER_CELL = ROOT / "cells" / "helquad_limiter.spice"


# Filter parts at the corner

def filter_from_netlist(netlist):
    """The filter as the run simulates it: extracted when the core is drawn, else its schematic."""
    statements = model.subcircuit(netlist, "helquad_core")
    if any(words[-1] == "helquad_ppf" for _, words in statements):
        network = model.read_filter(netlist, "helquad_ppf", model.SCHEMATIC_NETS)
        view = "schematic"
    else:
        network = model.read_filter(netlist, "helquad_core", model.EXTRACTED_NETS)
        view = "extracted"

    # Add the top level's wire loads on the filter's inputs
    wires = {"buf_p": "in_p", "buf_n": "in_n", "ppf_ref": "ref"}
    for _, words in model.subcircuit(TOP_LEVEL, "helquad"):
        if words[0][0].lower() == "c" and words[1] in wires and words[2] == "vss":
            role = wires[words[1]]
            network.grounded[role] = network.grounded.get(role, 0.0) + model.extracted.parse_value(words[3])
    missing = [role for role in wires.values() if role not in network.grounded]
    if missing:
        raise spicebench.BenchError(f"no wire load on {missing} in {TOP_LEVEL.name}")
    return network, view


def part_values(env, network):
    """Each resistor's R and substrate capacitance and each capacitor's C, from the kit's models."""
    lines, names = [], {}
    for number, (kind, is_resistor) in enumerate(network.kinds()):
        base, *sizes = kind.split()
        names[kind] = number
        if is_resistor:
            lines += [f"vdrive{number} a{number} 0 dc 0.1 ac 1",
                      f"xpart{number} a{number} b{number} 0 sky130_fd_pr__{base} {' '.join(sizes)}",
                      f"vground{number} b{number} 0 dc 0"]
        else:
            lines += [f"vdrive{number} a{number} 0 dc 0 ac 1",
                      f"xpart{number} a{number} 0 sky130_fd_pr__{base} {' '.join(sizes)}"]
    deck = spicebench.preamble(env, "helquad filter parts") + "\n".join(lines + [".end", ""])
    session = spicebench.Session(env, "parts", deck)
    values = {}
    try:
        session.send(["op", "wrdata parts_op.txt " + " ".join(f"i(vdrive{n})" for n in names.values()),
                      "ac lin 1 1e9 1e9",
                      "wrdata parts_ac.txt " + " ".join(f"i(vdrive{n})" for n in names.values())])
        direct = _read_row(env["dir"] / "parts_op.txt", len(names))
        alternating = _read_row(env["dir"] / "parts_ac.txt", len(names), complex_values=True)
        omega = 2 * math.pi * 1e9
        for kind, is_resistor in network.kinds():
            number = names[kind]
            if is_resistor:
                ohms = 0.1 / -direct[number]
                # the drive sees G plus the near end's half of the substrate capacitance
                substrate = 2 * (-alternating[number]).imag / omega
                values[kind] = (ohms, substrate)
                print(f"  {kind}: {ohms:.1f} ohm, {substrate * 1e15:.2f} fF to substrate", flush=True)
            else:
                values[kind] = (-alternating[number]).imag / omega
                print(f"  {kind}: {values[kind] * 1e15:.3f} fF", flush=True)
    finally:
        session.close()
    return network.with_values(values)


def _read_row(path, count, complex_values=False):
    """The first row of a wrdata file of count vectors, real or complex."""
    if not path.is_file():
        raise spicebench.BenchError(f"{path.name}: not written")
    words = path.read_text().split("\n")[0].split()
    width = 3 if complex_values else 2
    if len(words) != width * count:
        raise spicebench.BenchError(f"{path.name}: {len(words)} columns, {width * count} expected")
    numbers = [float(word) for word in words]
    if complex_values:
        return [complex(numbers[3 * n + 1], numbers[3 * n + 2]) for n in range(count)]
    return [numbers[2 * n + 1] for n in range(count)]


def _read_table(path, names):
    """Complex columns of an AC wrdata file over TABLE_POINTS."""
    if not path.is_file():
        raise spicebench.BenchError(f"{path.name}: not written")
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != len(TABLE_POINTS) or {len(row) for row in rows} != {3 * len(names)}:
        raise spicebench.BenchError(f"{path.name}: {len(rows)} rows, {len(TABLE_POINTS)} of {3 * len(names)} columns "
                                    "expected")
    data = np.array(rows)
    if not np.allclose(data[:, 0], TABLE_POINTS, rtol=1e-6):
        raise spicebench.BenchError(f"{path.name}: frequencies are not the table's")
    return {name: data[:, 3 * n + 1] + 1j * data[:, 3 * n + 2] for n, name in enumerate(names)}


# Limiters

# Output of each limiter, by the filter output that drives it
OUTPUT_OF = {"p0": "in", "p90": "qn", "p180": "ip", "p270": "qp"}


def limiter_cell(netlist, view):
    """One limiter as the run simulates it, as subcircuit helquad_limiter_run (vdd vss in out).

    From an extracted core it is the 0 degree limiter: every device and wiring capacitor reached from
    the 0 degree filter output without passing through a supply or a filter part. The output's own
    wiring belongs to the filter's model and is left out; a wiring capacitor to another limiter is tied
    to vss. The four limiters are drawn alike.
    """
    if view == "schematic":
        try:
            model.subcircuit(netlist, "helquad_limiter")
            body = []
        except model.ModelError:
            body = [f'.include "{LIMITER_CELL}"']
        body += [".subckt helquad_limiter_run vdd vss in out", "xlimiter vdd vss in out helquad_limiter",
                 ".ends helquad_limiter_run", ""]
        return "\n".join(body), "xlimiter.xsecond.gate"

    filter_nets = set(model.EXTRACTED_NETS.values())
    supplies = {"vdd", "vss"}
    start, output = model.EXTRACTED_NETS["p0"], OUTPUT_OF["p0"]
    devices, capacitors = [], []
    for number, words in model.subcircuit(netlist, "helquad_core"):
        first = words[0][0].lower()
        if first == "c":
            capacitors.append(words)
        elif first == "x":
            name = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
            if name is None:
                raise spicebench.BenchError(f"{netlist}:{number}: instance of no kit device")
            devices.append((words, words[1:words.index(name)]))
        else:
            raise spicebench.BenchError(f"{netlist}:{number}: unexpected element {words[0]} in the extracted core")

    # Flood from the 0 degree output through devices, stopping at supplies and filter nets
    reached, kept = {start}, []
    grown = True
    while grown:
        grown = False
        for index, (words, pins) in enumerate(devices):
            if index in kept or reached.isdisjoint(pins):
                continue
            if len({pin for pin in pins if pin in filter_nets}) > 1:
                continue
            kept.append(index)
            fresh = {pin for pin in pins if pin not in supplies and pin not in filter_nets} - reached
            reached |= fresh
            grown = grown or bool(fresh)
    if output not in reached or not any(pin.startswith("xlim0_") for pin in reached):
        raise spicebench.BenchError(f"{netlist}: the 0 degree limiter does not reach its output {output}")

    body = [".subckt helquad_limiter_run vdd vss in out"]
    rename = {start: "in", output: "out"}
    for index in sorted(kept):
        words, pins = devices[index]
        body.append(" ".join([words[0]] + [rename.get(pin, pin) for pin in pins] + words[1 + len(pins):]))
    for words in capacitors:
        nodes = [node if node in reached or node in supplies else "vss" for node in words[1:3]]
        if start in words[1:3]:
            continue
        if any(node in reached for node in words[1:3]) and nodes[0] != nodes[1]:
            body.append(" ".join([words[0]] + [rename.get(node, node) for node in nodes] + words[3:]))
    return "\n".join(body + [".ends helquad_limiter_run", ""]), "xlim0_xsecond_gate"


def limiter_tables(env, cell, gate):
    """Input admittance of the limiter and its transfer to inverter 2's gate, small signal at the
    self-biased point."""
    deck = spicebench.preamble(env, "helquad limiter front end") + "\n".join([
        cell,
        "vsupply vdd 0 {vdd}",
        "vdrive pin 0 dc 0 ac 1",
        "xlimiter vdd 0 pin out helquad_limiter_run",
        "cload out 0 30f",
        ".end", ""])
    session = spicebench.Session(env, "limiter_ac", deck)
    try:
        session.send([f"ac {TABLE}", f"wrdata limiter_ac.txt i(vdrive) v(xlimiter.{gate})"])
    finally:
        session.close()
    columns = _read_table(env["dir"] / "limiter_ac.txt", ["current", "gate"])
    return model.table(TABLE_POINTS, -columns["current"]), model.table(TABLE_POINTS, columns["gate"])


def limiter_cases(frequency, amplitude):
    """Drives of one code: three pure amplitudes, then the 3rd and 5th harmonics at two turns."""
    cases = [(frequency, amplitude * 10 ** (step / 20), None) for step in LIMITER_STEPS_DB]
    for order, fraction in HARMONIC_PROBES:
        for turn in (0, 90):
            cases.append((frequency, amplitude, (order, fraction, turn)))
    return cases


def limiter_decisions(env, cell, frequencies, amplitudes, admittance, transfer):
    """The limiter's model at each code's frequency and input amplitude.

    Each case is its own short transient of one limiter in one ngspice session, because many
    limiters switching at different times in one run hold its time step down at every edge.
    """
    orders = [order for order, _ in HARMONIC_PROBES]
    lines = ["vsupply vdd 0 {vdd}", "vtone1 source tone1 sin(0 0 1e9)"]
    for previous, order in zip([1] + orders, orders):
        lines.append(f"vtone{order} tone{previous} tone{order} sin(0 0 {order}e9)")
    lines += [f"vreturn tone{orders[-1]} 0 dc 0",
              f"rsource source pin {LIMITER_SOURCE_OHMS}",
              "xlimiter vdd 0 pin out helquad_limiter_run",
              "cload out 0 30f"]
    deck = spicebench.preamble(env, "helquad limiter decisions") + "\n".join(
        [cell] + lines + [".options method=gear reltol=1e-4", ".end", ""])
    session = spicebench.Session(env, "limiter_delay", deck)
    cases = [case for frequency, amplitude in zip(frequencies, amplitudes)
             for case in limiter_cases(frequency, amplitude)]
    waves = []
    try:
        for number, (frequency, amplitude, probe) in enumerate(cases):
            # a harmonic turned against the fundamental, in series with it
            tones = {order: (0.0, 0.0) for order in orders}
            if probe:
                order, fraction, turn = probe
                tones[order] = (fraction * amplitude, turn - 90 * order + 90)
            commands = [f"alter @vtone1[sin] = [ 0 {amplitude:.6g} {frequency:.8g} 0 0 0 ]"]
            commands += [f"alter @vtone{order}[sin] = [ 0 {peak:.6g} {order * frequency:.8g} 0 0 {phase:.3f} ]"
                         for order, (peak, phase) in tones.items()]
            name = f"limiter_{number:02d}.txt"
            session.send(commands + [limiter_run(frequency), f"wrdata {name} v(source) v(pin) v(out)", "destroy all"])
            waves.append(measure.read_wrdata(env["dir"] / name, ["source", "pin", "out"]))
    finally:
        session.close()
    half = env["vdd"] / 2

    found = []
    count = len(cases) // len(frequencies)
    for index, frequency in enumerate(frequencies):
        numbers = range(index * count, (index + 1) * count)
        tones, measured = {}, {}
        for number in numbers:
            time, pin = waves[number]["pin"]
            tones[number] = measure.harmonics(time, pin, frequency, LIMITER_FROM, LIMITER_CYCLES, model.HARMONICS)
            measured[number] = measure.edge_delays(time, waves[number]["out"][1], half, frequency,
                                                   tones[number][1], LIMITER_FROM, LIMITER_CYCLES)
        pure = [number for number in numbers if cases[number][2] is None]
        centre = pure[LIMITER_STEPS_DB.index(0.0)]

        # A delay near one period can read a period short in one case, so put every case's delay
        # within half a period of the centre case's
        period = 1 / frequency
        for number in numbers:
            for edge in model.EDGES:
                reference = measured[centre][0][edge]
                delay = measured[number][0][edge]
                measured[number][0][edge] = delay - period * round((delay - reference) / period)
        ratios = {}
        for order in orders:
            for edge in model.EDGES:
                fits = [(model.relative_harmonic(tones[number][1], tones[number][order], order),
                         measured[number][0][edge] - measured[centre][0][edge])
                        for number in numbers if cases[number][2] and cases[number][2][0] == order]
                ratios[(order, edge)] = model.fit_ratio(order, frequency, edge, fits)

        # the centre drive's current through the source resistor gives the large-signal input admittance
        time, source = waves[centre]["source"]
        drive = measure.harmonics(time, source, frequency, LIMITER_FROM, LIMITER_CYCLES, (1,))[1]
        large = (drive - tones[centre][1]) / LIMITER_SOURCE_OHMS / tones[centre][1]
        rising, falling = measured[centre][1]
        found.append(model.Limiter(admittance, transfer, tuple(abs(tones[number][1]) for number in pure),
                                   {edge: tuple(measured[number][0][edge] for number in pure)
                                    for edge in model.EDGES},
                                   ratios, rising, falling, large))
    return found


def limiter_run(frequency):
    """A limiter transient that holds LIMITER_CYCLES whole cycles from LIMITER_FROM, with half a cycle to spare."""
    stop = LIMITER_FROM + (LIMITER_CYCLES + 0.5) / frequency
    return f"tran 1p {stop * 1e9:.4f}n 11.5n 1p"


# Oscillator and buffer

OSCILLATOR = """
* oscillator and buffer as in the top level, without helquad_core
xbias vdd 0 iref vco_tail buf_tail buf_vg ppf_ref helquad_bias
xcoil tank_p tank_n 0 helquad_coil
xvco vdd 0 vco_tail tank_p tank_n vtune helquad_vco
xbank vdd 0 tank_p tank_n trim3 trim2 trim1 trim0 helquad_capbank
xbuffer vdd 0 tank_p tank_n buf_tail buf_vg buf_p buf_n helquad_buffer
cwire_tank_p tank_p 0 15f
cwire_tank_n tank_n 0 15f
cwire_tail vco_tail 0 10f
"""


def oscillator_deck(env, title, tail):
    """The oscillator and buffer at code 8 and mid tune until altered; the filter's wire loads are the model's."""
    return spicebench.preamble(env, title) + "\n".join([
        ".param bit3=1 bit2=0 bit1=0 bit0=0 tune={vdd/2}",
        spicebench.fixture_sources({bit: f"bit{bit}" for bit in range(4)}), OSCILLATOR, tail, ".end", ""])


def source_tables(env):
    """Admittance of buf_p and of ppf_ref to ground, small signal with the tank at rest.

    The buffer is symmetric, so buf_p's admittance stands for buf_n's too.
    """
    tail = "\n".join(["iprobe_p 0 buf_p dc 0 ac 1", "iprobe_ref 0 ppf_ref dc 0 ac 0"])
    session = spicebench.Session(env, "source_ac", oscillator_deck(env, "helquad buffer output", tail))
    try:
        session.send([f"ac {TABLE}", "wrdata output_ac.txt v(buf_p)",
                      "alter @iprobe_p[acmag] = 0", "alter @iprobe_ref[acmag] = 1",
                      f"ac {TABLE}", "wrdata ref_ac.txt v(ppf_ref)"])
    finally:
        session.close()
    output = _read_table(env["dir"] / "output_ac.txt", ["output"])["output"]
    reference = _read_table(env["dir"] / "ref_ac.txt", ["ref"])["ref"]
    return model.table(TABLE_POINTS, 1 / output), model.table(TABLE_POINTS, 1 / reference)


def buffer_currents(env, session, code):
    """Frequency, tank fundamental and the buffer's short-circuit currents at harmonics 1 to 5."""
    name = f"buffer_{code:02d}.txt"
    session.send(spicebench.setting(code, env["vdd"] / 2) + [
        CHAIN_RUN, f"wrdata {name} v(tank_p)-v(tank_n) i(vhold_p) i(vhold_n)", "destroy all"])
    wave = measure.read_wrdata(env["dir"] / name, ["tank", "current_p", "current_n"])
    time, tank = wave["tank"]
    start = time[-1] - (WINDOW_CYCLES + 2) / measure.frequency(time, tank, start=time[-1] / 2)
    frequency = measure.frequency(time, tank, start=start, cycles=WINDOW_CYCLES)
    orders = model.HARMONICS
    tank_first = measure.harmonics(time, tank, frequency, start, WINDOW_CYCLES, (1,))[1]
    current_p = measure.harmonics(time, wave["current_p"][1], frequency, start, WINDOW_CYCLES, orders)
    current_n = measure.harmonics(time, wave["current_n"][1], frequency, start, WINDOW_CYCLES, orders)
    return frequency, tank_first, {order: (current_p[order], current_n[order]) for order in orders}


# Whole IP

def whole_ip(env, session, code):
    """Frequency, phase error, input quadrature error and imbalance of the whole IP at a code and mid tune."""
    name = f"chain_{code:02d}.txt"
    session.send(spicebench.setting(code, env["vdd"] / 2) + [CHAIN_RUN, (
        f"wrdata {name} v(ip)-v(in) v(qp)-v(qn) v(xdut.xcore.p0)-v(xdut.xcore.p180) "
        "v(xdut.xcore.p90)-v(xdut.xcore.p270)"), "destroy all"])
    wave = measure.read_wrdata(env["dir"] / name, ["i_out", "q_out", "i_lim", "q_lim"])
    time, i_out = wave["i_out"]
    start = time[-1] - (WINDOW_CYCLES + 2) / measure.frequency(time, i_out, start=time[-1] / 2)
    frequency = measure.frequency(time, i_out, start=start, cycles=WINDOW_CYCLES)
    error = measure.phase_error(time, i_out, wave["q_out"][1], start=start, cycles=WINDOW_CYCLES)
    first_i = measure.harmonics(time, wave["i_lim"][1], frequency, start, WINDOW_CYCLES, (1,))[1]
    first_q = measure.harmonics(time, wave["q_lim"][1], frequency, start, WINDOW_CYCLES, (1,))[1]
    input_error = model.wrap_degrees(math.degrees(np.angle(first_i) - np.angle(first_q)) - 90)
    imbalance = measure.imbalance_db(time, wave["i_lim"][1], wave["q_lim"][1], frequency, start, WINDOW_CYCLES)
    return frequency, error, input_error, imbalance


def main():
    env = spicebench.environment()
    try:
        print("reading the filter from the netlist", flush=True)
        network, view = filter_from_netlist(env["netlist"])
        print(f"  {view} filter: {len(network.resistors)} resistors, {len(network.capacitors)} capacitor units, "
              f"{len(network.parasitics)} wiring capacitors", flush=True)
        network = part_values(env, network)
        cell, gate = limiter_cell(env["netlist"], view)

        print(f"limiter ({view}) and source admittances", flush=True)
        limiter_admittance, limiter_transfer = limiter_tables(env, cell, gate)
        output_admittance, ref_admittance = source_tables(env)

        print("oscillator and buffer at codes 0, 8 and 15, outputs held", flush=True)
        hold = "\n".join(["vhold_p buf_p hold_p dc 0", "chold_p hold_p 0 1n",
                          "vhold_n buf_n hold_n dc 0", "chold_n hold_n 0 1n",
                          spicebench.TANK_START.replace("xdut.", "")])
        session = spicebench.Session(env, "buffer", oscillator_deck(env, "helquad oscillator and buffer", hold))
        try:
            drives = {code: buffer_currents(env, session, code) for code in CODES}
        finally:
            session.close()

        # Solve with the small-signal limiter for each code's limiter input amplitude
        front = model.Limiter(limiter_admittance, limiter_transfer)
        sources, levels = {}, {}
        for code, (frequency, tank, currents) in drives.items():
            sources[code] = model.Source(frequency, currents, output_admittance)
            first = model.predict(network, sources[code], front, {"ref": ref_admittance})
            levels[code] = float(np.mean(list(first.amplitudes.values())))
            print(f"  code {code:2d}: {frequency / 1e9:.5f} GHz, tank {abs(tank):.3f} V peak, "
                  f"limiter inputs {1e3 * levels[code]:.1f} mV peak", flush=True)

        print("limiter delays and harmonic weights at each code's amplitude", flush=True)
        limiters = dict(zip(CODES, limiter_decisions(env, cell, [drives[code][0] for code in CODES],
                                                     [levels[code] for code in CODES], limiter_admittance,
                                                     limiter_transfer)))
        for code, limiter in limiters.items():
            frequency = drives[code][0]
            large = limiter.fundamental_admittance
            print(f"  code {code:2d}: output slopes {1e-9 * limiter.rise_slope:.2f} and {1e-9 * limiter.fall_slope:.2f} "
                  f"V/ns, input admittance at f0 {1e3 * large.real:.4f} + j{1e3 * large.imag:.4f} mS (small signal "
                  f"{1e3 * limiter_admittance(frequency).real:.4f} + j{1e3 * limiter_admittance(frequency).imag:.4f})",
                  flush=True)
            for edge in model.EDGES:
                print(f"    {edge}: " + ", ".join(f"{1e12 * delay:.3f} ps at {1e3 * peak:.1f} mV" for peak, delay
                                              in zip(limiter.amplitudes, limiter.delays[edge])), flush=True)
            for (order, edge), value in limiter.ratios.items():
                small = front.ratio(order, frequency, edge)
                print(f"    harmonic {order}, {edge}: weight {abs(value):.3f} at {math.degrees(np.angle(value)):+.1f} "
                      f"deg, small signal {abs(small):.3f} at {math.degrees(np.angle(small)):+.1f} deg", flush=True)
        model.dump(env["dir"] / "model_parameters.json", network, TABLE_POINTS, output_admittance, ref_admittance,
                   sources, {code: {role: limiter for role in model.OUTPUTS} for code, limiter in limiters.items()})

        print("whole IP at codes 0, 8 and 15, mid tune", flush=True)
        chain = spicebench.Session(env, "chain", spicebench.chain_deck(env, "helquad model check", [
            "v(ip)", "v(in)", "v(qp)", "v(qn)", "v(xdut.xcore.p0)", "v(xdut.xcore.p90)", "v(xdut.xcore.p180)",
            "v(xdut.xcore.p270)"]))
        try:
            transistors = {code: whole_ip(env, chain, code) for code in CODES}
        finally:
            chain.close()

        # Compare
        differences = []
        for code in CODES:
            frequency, tank, currents = drives[code]
            predicted = model.predict(network, sources[code], limiters[code], {"ref": ref_admittance})
            steady = model.predict(network, sources[code], limiters[code].without_ampm(levels[code]),
                                   {"ref": ref_admittance})
            carrier = model.Source(frequency, {order: pair if order == 1 else (0j, 0j)
                                               for order, pair in currents.items()}, output_admittance)
            clean = model.predict(network, carrier, limiters[code], {"ref": ref_admittance})
            chain_frequency, error, input_error, imbalance = transistors[code]
            first = abs(currents[1][0] - currents[1][1])
            gain = first * abs(1 / output_admittance(frequency)) / abs(tank)
            third = 100 * abs(currents[3][0] - currents[3][1]) / first
            fifth = 100 * abs(currents[5][0] - currents[5][1]) / first
            ampm = limiters[code].ampm_deg_per_db(levels[code], frequency)
            differences.append(predicted.phase_error_deg - error)
            print(f"code {code:2d}: model {predicted.phase_error_deg:+.3f} deg at {frequency / 1e9:.5f} GHz "
                  f"({steady.phase_error_deg:+.3f} without AM-to-PM, {clean.phase_error_deg:+.3f} without "
                  f"harmonics), whole IP {error:+.3f} deg at "
                  f"{chain_frequency / 1e9:.5f} GHz; at the limiter inputs model {predicted.input_error_deg:+.3f} deg, "
                  f"whole IP {input_error:+.3f} deg; imbalance model {predicted.imbalance_db:+.3f} dB, whole IP "
                  f"{imbalance:+.3f} dB; buffer gain {gain:.3f}, 3rd {third:.2f} %, 5th {fifth:.2f} %; "
                  f"limiter AM-to-PM {ampm:.2f} deg/dB", flush=True)
            print(f"model_phase_error_code{code}_deg = {predicted.phase_error_deg:.4f}")
            print(f"model_input_error_code{code}_deg = {predicted.input_error_deg:.4f}")
            print(f"model_ampm_term_code{code}_deg = {predicted.phase_error_deg - steady.phase_error_deg:.4f}")
            print(f"model_harmonic_term_code{code}_deg = {predicted.phase_error_deg - clean.phase_error_deg:.4f}")
            print(f"chain_phase_error_code{code}_deg = {error:.4f}")
            print(f"model_imbalance_code{code}_db = {predicted.imbalance_db:.4f}")
            print(f"chain_imbalance_code{code}_db = {imbalance:.4f}")
            print(f"buffer_hd3_code{code}_pct = {third:.3f}")
            print(f"buffer_gain_code{code} = {gain:.4f}")
            print(f"limiter_ampm_code{code}_deg_per_db = {ampm:.4f}")
    except (spicebench.BenchError, measure.MeasureError, model.ModelError, ValueError) as error:
        spicebench.fail(str(error))

    worst = measure.worst(differences)
    print("the model's figures are a model, with parameters from block runs at this corner", flush=True)
    print(f"agreement_signed_deg = {worst:.4f}")
    print(f"agreement_deg = {abs(worst):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
