"""Drawn gate wiring in the limiter's block bench"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "limiter_drive.sp"
RECORD = ROOT / "doc" / "core_wiring.md"


def deck_parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=([\d.]+)f\b", line):
                values[name] = float(value)
    return values


def record_gates(path):
    rows = {}
    pattern = re.compile(r"\| limiter (\d+), (g[12]) \| \S+ \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \| (-?[\d.]+) \|")
    for line in path.read_text().splitlines():
        match = pattern.fullmatch(line.strip())
        if match:
            phase, gate, *figures = match.groups()
            rows.setdefault(gate, []).append([float(value) for value in figures])
    return rows


def test_deck_follows_the_drawn_gates():
    print(f"reading {DECK.name} against {RECORD.name}")
    deck = deck_parameters(DECK)
    gates = record_gates(RECORD)
    assert sorted(gates) == ["g1", "g2"] and all(len(rows) == 4 for rows in gates.values())
    for gate, rows in gates.items():
        worst_ground = max(ground + other for ground, _, _, other in rows)
        worst_miller = max(miller for _, miller, _, _ in rows)
        least_parallel = min(parallel for _, _, parallel, _ in rows)
        print(f"{gate}: ground {worst_ground:.3f}, miller {worst_miller:.3f}, parallel {least_parallel:.3f} fF")
        assert deck[f"{gate}_ground"] == pytest.approx(worst_ground, abs=0.002)
        assert deck[f"{gate}_miller"] == pytest.approx(worst_miller, abs=0.002)
        assert deck[f"{gate}_parallel"] == pytest.approx(least_parallel, abs=0.002)
    assert deck["park"] == 0.5


def test_record_without_gates_fails(tmp_path):
    torn = tmp_path / "core_wiring.md"
    torn.write_text("\n".join(line for line in RECORD.read_text().splitlines() if "g2 |" not in line))
    assert "g2" not in record_gates(torn)
