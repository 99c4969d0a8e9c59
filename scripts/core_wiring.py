#!/usr/bin/env python3
"""Core wiring record"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from helquad import extracted  # noqa: E402
from helquad.extracted import ExtractedError  # noqa: E402

CONFIG = "signoff/helquad_core.toml"
NETLIST = "build/extracted/helquad_core.spice"
DOC = "doc/core_wiring.md"
FF = 1e-15
PHASES = (0, 90, 180, 270)
INPUTS = ("buf_p", "buf_n", "ppf_ref")
OUTPUTS = ("ip", "in", "qp", "qn")
LIMITER_NODES = ("g1", "d", "g2", "o2", "o3", "o4")
BUDGETS_FF = {"middle": 9.0, "output": 6.0, **{node: 3.0 for node in LIMITER_NODES}}
MATCH_FF = 0.1
PARALLEL_MATCH_FF = 0.2
TOP_PAIRS = 15

# Net names, matched loosely so that a renamed subcircuit still sorts
MIDDLE = re.compile(r"x?ppf\w*_m(0|90|180|270)")
FILTER_OUTPUT = re.compile(r"p(0|90|180|270)")
LIMITER = re.compile(r"x?lim(0|90|180|270)_(\w+)")
LIMITER_NODE_NAMES = {
    "g1": re.compile(r"\w*(front|first)\w*_gate|g1"),
    "d": re.compile(r"(x\w+_)?d"),
    "g2": re.compile(r"\w*second\w*_gate|g2"),
    "o2": re.compile(r"(x\w+_)?o2"),
    "o3": re.compile(r"(x\w+_)?o3"),
    "o4": re.compile(r"(x\w+_)?o4"),
}
INTERNAL = re.compile(r"net_\w+")

GROUP_TITLES = {"input": "filter input", "middle": "middle node", "output": "filter output", "port": "IP output"}
STAGES = {
    "stage1": "Filter stage 1",
    "stage2": "Filter stage 2",
    "coupling1": "Limiter input couplings",
    "coupling2": "Limiter second couplings",
}
LEG_TITLES = {
    "stage1": "Stage 1, leg {phase}",
    "stage2": "Stage 2, leg {phase}",
    "coupling1": "Limiter {phase}, input coupling",
    "coupling2": "Limiter {phase}, second coupling",
}


# Sort nets into groups

def net_group(net):
    """(group, phase) of one extracted net; phase is None where it has none."""
    if net in extracted.RAILS:
        return "rail", None
    if net in INPUTS:
        return "input", None
    if net in OUTPUTS:
        return "port", None
    if INTERNAL.fullmatch(net):
        return "internal", None
    match = MIDDLE.fullmatch(net)
    if match:
        return "middle", int(match.group(1))
    match = FILTER_OUTPUT.fullmatch(net)
    if match:
        return "output", int(match.group(1))
    match = LIMITER.fullmatch(net)
    if match:
        nodes = [node for node, pattern in LIMITER_NODE_NAMES.items() if pattern.fullmatch(match.group(2))]
        if len(nodes) == 1:
            return nodes[0], int(match.group(1))
        if len(nodes) > 1:
            raise ExtractedError(f"net {net} fits limiter nodes {', '.join(nodes)}")
    raise ExtractedError(f"net {net} fits no group of the core")


def expected_keys():
    """Every named signal net of the core as (group, phase), in the record's order."""
    keys = [("input", name) for name in INPUTS]
    keys += [("middle", phase) for phase in PHASES]
    keys += [("output", phase) for phase in PHASES]
    keys += [(node, phase) for phase in PHASES for node in LIMITER_NODES]
    keys += [("port", name) for name in OUTPUTS]
    return keys


def name_nets(nets):
    """Map (group, phase) to the net's name, and list the unnamed internal nets."""
    named = {}
    internal = []
    for net in sorted(nets):
        group, phase = net_group(net)
        if group == "rail":
            continue
        if group == "internal":
            internal.append(net)
            continue
        key = (group, phase if phase is not None else net)
        if key in named:
            raise ExtractedError(f"nets {named[key]} and {net} both fit {group} {key[1]}")
        named[key] = net
    missing = [f"{group} {phase}" for group, phase in expected_keys() if (group, phase) not in named]
    if missing:
        raise ExtractedError(f"no wiring found on {', '.join(missing)}")
    return named, internal


def mim_leg(mim):
    """(stage, phase) of one MIM from the groups of its nets, or None for a dummy."""
    groups = dict(net_group(net) for net in (mim.top, mim.bottom))
    if set(groups) == {"rail"}:
        return None
    if set(groups) == {"middle", "input"}:
        return "stage1", groups["middle"]
    if set(groups) == {"output", "middle"} and groups["middle"] == (groups["output"] + 90) % 360:
        return "stage2", groups["output"]
    if set(groups) == {"output", "g1"} and groups["output"] == groups["g1"]:
        return "coupling1", groups["output"]
    if set(groups) == {"d", "g2"} and groups["d"] == groups["g2"]:
        return "coupling2", groups["d"]
    raise ExtractedError(f"MIM {mim.name} between {mim.top} and {mim.bottom} belongs to no filter leg or coupling")


# Gather the figures

def spread(values):
    return max(values) - min(values)


def within(value, limit):
    """Judge a figure as the record prints it, so that 6.000 fF meets a 6 fF budget."""
    return None if limit is None else round(value, 3) <= limit


def build_record(netlist, model):
    """Every table of the record, in fF, from one extracted netlist."""
    ground = extracted.ground_wiring(netlist)
    signal = extracted.signal_wiring(netlist)
    pairs = extracted.pair_wiring(netlist)
    mims = extracted.mims(netlist)
    plates = extracted.bottom_plates(netlist)
    parallel = extracted.parallel_wiring(netlist)
    named, internal = name_nets(set(ground) | {net for mim in mims for net in (mim.top, mim.bottom)})

    # Check that every signal net has wiring
    for net in named.values():
        if net not in ground:
            raise ExtractedError(f"no wiring capacitor on {net}")

    # Tabulate each named net
    nets = []
    for key in expected_keys():
        group, phase = key
        net = named[key]
        budget = BUDGETS_FF.get(group)
        title = GROUP_TITLES.get(group) or f"limiter {phase}, {group}"
        nets.append({"group": group, "phase": phase, "title": title, "net": net, "ground": ground[net] / FF,
                     "signal": signal[net] / FF, "total": (ground[net] + signal[net]) / FF,
                     "plates": plates.get(net, 0.0) / FF, "budget": budget,
                     "met": within(ground[net] / FF, budget)})
    by_key = {(row["group"], row["phase"]): row for row in nets}

    # Compare nets that must match
    matching = []
    pair = [by_key[("input", "buf_p")]["total"], by_key[("input", "buf_n")]["total"]]
    matching.append({"what": "buf_p against buf_n", "values": pair, "spread": spread(pair), "limit": MATCH_FF})
    for group, what, limit in [("middle", "Filter middle nodes", None), ("output", "Filter outputs", MATCH_FF)]:
        values = [by_key[(group, phase)]["total"] for phase in PHASES]
        matching.append({"what": what, "values": values, "spread": spread(values), "limit": limit})
    for node in LIMITER_NODES:
        values = [by_key[(node, phase)]["total"] for phase in PHASES]
        matching.append({"what": f"{node} of the four limiters", "values": values, "spread": spread(values),
                         "limit": None})

    # Gather each leg's MIM units
    legs = {}
    dummies = 0
    for mim in mims:
        leg = mim_leg(mim)
        if leg is None:
            dummies += mim.count
            continue
        entry = legs.setdefault(leg, {"stage": leg[0], "phase": leg[1], "top": set(), "bottom": set(),
                                      "units": 0, "sizes": set(), "designed": 0.0, "nets": mim.nets})
        if entry["nets"] != mim.nets:
            raise ExtractedError(f"{LEG_TITLES[leg[0]].format(phase=leg[1])} has MIMs on {entry['nets']} and {mim.nets}")
        entry["top"].add(mim.top)
        entry["bottom"].add(mim.bottom)
        entry["units"] += mim.count
        entry["sizes"].add((mim.width, mim.length))
        entry["designed"] += extracted.mim_capacitance(mim, model) / FF
    missing = [LEG_TITLES[stage].format(phase=phase) for stage in STAGES for phase in PHASES if (stage, phase) not in legs]
    if missing:
        raise ExtractedError(f"no MIM on {', '.join(missing)}")
    mim_rows = []
    for stage in STAGES:
        for phase in PHASES:
            entry = legs[(stage, phase)]
            entry["parallel"] = parallel[entry["nets"]] / FF
            entry["percent"] = 100 * entry["parallel"] / entry["designed"]
            mim_rows.append(entry)
    stage_rows = []
    for stage in STAGES:
        values = [legs[(stage, phase)]["parallel"] for phase in PHASES]
        limit = PARALLEL_MATCH_FF if stage.startswith("stage") else None
        stage_rows.append({"stage": stage, "values": values, "spread": spread(values), "limit": limit})

    # Rank the couplings between signal nets
    couplings = sorted(((farads / FF, first, second) for (first, second), farads in pairs.items()
                        if first not in extracted.RAILS and second not in extracted.RAILS), reverse=True)

    # Split each limiter gate's wiring for the coupling ratios
    gates = limiter_gates(pairs, by_key)

    return {"nets": nets, "matching": matching, "mims": mim_rows, "stages": stage_rows, "gates": gates,
            "couplings": couplings[:TOP_PAIRS], "dummies": dummies,
            "internal": {"count": len(internal), "ground": sum(ground.get(net, 0.0) for net in internal) / FF,
                         "signal": sum(signal.get(net, 0.0) for net in internal) / FF},
            "capacitors": len(extracted.capacitors(netlist)),
            "wiring": sum(pairs.values()) / FF,
            "model": model}


def limiter_gates(pairs, by_key):
    """Each limiter gate's wiring split into ground, its own inverter's output (Miller),
    the coupling MIM's driving plate (parallel) and other signal nets, in fF."""
    rows = []
    for gate, output, driver in (("g1", "d", "output"), ("g2", "o2", "d")):
        for phase in PHASES:
            net = by_key[(gate, phase)]
            miller = pairs.get(tuple(sorted((net["net"], by_key[(output, phase)]["net"]))), 0.0) / FF
            parallel = pairs.get(tuple(sorted((net["net"], by_key[(driver, phase)]["net"]))), 0.0) / FF
            rows.append({"gate": gate, "phase": phase, "net": net["net"], "ground": net["ground"],
                         "miller": miller, "parallel": parallel,
                         "other": round(net["signal"] - miller - parallel, 9) + 0.0})
    return rows


# Write the record

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def figure(value):
    return f"{value:.3f}"


def verdict(met):
    return "-" if met is None else ("yes" if met else "no")


def leg_nets(entry):
    top = ", ".join(sorted(entry["top"]))
    bottom = ", ".join(sorted(entry["bottom"]))
    return f"{top} / {bottom}"


def write_doc(path, record, run):
    model = record["model"]
    internal = record["internal"]
    shrink = model["m3_dw"] + model["tol_m3"]
    drawn = ("`make layout` drew the core and `signoff extract " + CONFIG + "` extracted it" if run["layout"]
             else "`signoff extract " + CONFIG + "` extracted the GDS already in build/gds")
    lines = [
        "<!-- Generated by scripts/core_wiring.py (make core-wiring). Edit the script, not this file. -->",
        "",
        "# Core wiring",
        "",
        "This record lists the wiring capacitance of the drawn helquad_core (the filter and the four limiters) "
        "as Magic extracts it, with capacitance only, beside the project's first-cut wiring budgets. "
        f"{drawn} into {NETLIST} on {run['date']}, at commit {run['commit']}"
        + (", with uncommitted changes in the tree." if run["changed"] else ", with a clean tree.")
        + " To renew it, run `make core-wiring` from the project root.",
        "",
        f"The netlist holds {record['capacitors']} wiring capacitors, {figure(record['wiring'])} fF in all. "
        "Wiring to ground is wiring to vss and vdd, which are both AC ground. Wiring to signal nets is every "
        "other wiring capacitor on the net, and the total is the sum of the two, so a capacitor between two "
        "signal nets counts on both. The bottom-plate column is an estimate of each MIM's met3 plate to "
        f"substrate from the plate's geometry ({extracted.PLATE_AREA / 1e-18:.2f} aF/um2 and "
        f"{extracted.PLATE_EDGE / 1e-18:.2f} aF/um of edge on a plate {extracted.PLATE_MARGIN:.2f} um wider "
        "and longer than the MIM). It is already inside the extracted wiring to ground, and is shown to say "
        "how much of that wiring the plates make.",
        "",
        "## Signal nets",
        "",
        "The budgets hold the wiring to ground. A filter output's budget takes in its route to the limiter.",
        "",
    ]
    rows = []
    for row in record["nets"]:
        rows.append([row["title"], row["net"], figure(row["ground"]), figure(row["signal"]), figure(row["total"]),
                     figure(row["plates"]) if row["plates"] else "-",
                     "-" if row["budget"] is None else f"{row['budget']:g}", verdict(row["met"])])
    lines += table(["Node", "Net", "To ground (fF)", "To signal nets (fF)", "Total (fF)",
                    "Bottom plates, estimate (fF)", "Budget (fF)", "Within budget"], rows)
    lines += [
        "",
        f"The {internal['count']} unnamed nets, the joints of the limiters' two-segment bias resistors, carry "
        f"{figure(internal['ground'])} fF to ground and {figure(internal['signal'])} fF to signal nets in all.",
        "",
        "## Matching",
        "",
        "Each row compares the total wiring of nets that must match.",
        "",
    ]
    rows = [[row["what"], ", ".join(figure(value) for value in row["values"]), figure(row["spread"]),
             "-" if row["limit"] is None else f"{row['limit']:g}",
             verdict(within(row["spread"], row["limit"]))] for row in record["matching"]]
    lines += table(["Nets", "Total (fF)", "Spread (fF)", "Limit (fF)", "Met"], rows)
    lines += [
        "",
        "## Wiring in parallel with the MIMs",
        "",
        "Stage 1 joins each middle node to its filter input, stage 2 joins output p_k to middle node "
        "m_(k+90), and each limiter has two coupling MIMs. The designed capacitance follows the kit's "
        f"cap_mim_m3_1 model at the typical corner (camimc {model['camimc'] / FF:g} fF/um2, cpmimc "
        f"{model['cpmimc'] / FF:g} fF/um, each side {shrink:+g} um from drawn), and the parallel wiring is "
        "every wiring capacitor between the MIM's two nets. The nets are given top plate (met4) first. "
        f"{record['dummies']} dummy units with both plates on one net are left out.",
        "",
    ]
    rows = []
    for entry in record["mims"]:
        sizes = ", ".join(f"{width:g} x {length:g}" for width, length in sorted(entry["sizes"]))
        rows.append([LEG_TITLES[entry["stage"]].format(phase=entry["phase"]), leg_nets(entry), entry["units"], sizes,
                     f"{entry['designed']:.2f}", figure(entry["parallel"]), f"{entry['percent']:.2f}"])
    lines += table(["MIM", "Nets (top / bottom)", "Units", "Unit size (um)", "Designed (fF)",
                    "Parallel wiring (fF)", "Of the MIM (%)"], rows)
    lines += [""]
    rows = [[STAGES[row["stage"]], figure(min(row["values"])), figure(max(row["values"])), figure(row["spread"]),
             "-" if row["limit"] is None else f"{row['limit']:g}",
             verdict(within(row["spread"], row["limit"]))] for row in record["stages"]]
    lines += table(["Stage", "Least (fF)", "Greatest (fF)", "Spread (fF)", "Limit (fF)", "Met"], rows)
    lines += [
        "",
        "## Limiter gates",
        "",
        "The coupling ratios of the limiter's block bench (benches/blocks/limiter_drive.sp) take each gate's "
        "drawn wiring from this table: wiring to ground and to other signal nets as a load to ground, wiring "
        "to the inverter's own output between gate and output, where the inverter's gain multiplies it, and "
        "wiring to the coupling MIM's driving plate beside the MIM.",
        "",
    ]
    rows = [[f"limiter {row['phase']}, {row['gate']}", row["net"], figure(row["ground"]), figure(row["miller"]),
             figure(row["parallel"]), figure(row["other"])] for row in record["gates"]]
    lines += table(["Gate", "Net", "To ground (fF)", "To own output (fF)", "Beside the MIM (fF)",
                    "To other signal nets (fF)"], rows)
    lines += [
        "",
        "## Largest couplings between signal nets",
        "",
        "These are the largest wiring capacitances between two signal nets, summed over every capacitor "
        "between the pair.",
        "",
    ]
    rows = [[first, second, figure(value)] for value, first, second in record["couplings"]]
    lines += table(["Net", "Net", "Capacitance (fF)"], rows)
    lines += [""]
    Path(path).write_text("\n".join(lines))


# Run the tools

def shell(command):
    print(f"core wiring: {' '.join(command)}", flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise ExtractedError(f"{' '.join(command)} did not start: {error}") from None
    if result.returncode != 0:
        raise ExtractedError(f"{' '.join(command)} exited with {result.returncode}:\n"
                             f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout.strip()


def tree_state():
    commit = shell(["git", "rev-parse", "--short", "HEAD"])
    changed = bool(shell(["git", "status", "--porcelain"]))
    date = shell(["date", "-u", "+%Y-%m-%d %H:%M UTC"])
    return {"commit": commit, "changed": changed, "date": date}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract the drawn core and record its wiring.")
    parser.add_argument("--no-layout", action="store_true", help="extract the GDS in build/gds without drawing it")
    parser.add_argument("--doc", default=DOC)
    args = parser.parse_args(argv)

    try:
        run = tree_state()
        run["layout"] = not args.no_layout
        if run["layout"]:
            shell(["make", "layout"])

        # Extract afresh, so that a stale netlist is never read
        netlist = ROOT / NETLIST
        netlist.unlink(missing_ok=True)
        shell(["signoff", "extract", CONFIG])
        model = extracted.kit_mim_model()
        record = build_record(netlist, model)
    except ExtractedError as error:
        print(f"core wiring: {error}", file=sys.stderr)
        return 1

    print(f"core wiring: {record['capacitors']} wiring capacitors, {record['wiring']:.1f} fF in all", flush=True)
    over = [row["net"] for row in record["nets"] if row["met"] is False]
    print(f"core wiring: {len(over)} nets over budget", flush=True)
    write_doc(ROOT / args.doc, record, run)
    print(f"core wiring: wrote {args.doc}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
