import csv
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "layout" / "wiring.csv"

MU0_PH_PER_UM = 0.4 * math.pi


def rows():
    with TABLE.open(newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def test_base_bus_segment_by_hand():
    # Metal2 to Metal4 in parallel, 0.088 Ohm a square each, 11.3 um long and 4.6 um wide,
    # 3.275 um over the silicon at the stack's middle
    row = next(row for row in rows() if row["name"] == "base_bus1")
    assert row["net"] == "base_lower"
    assert float(row["resistance_ohm"]) == pytest.approx(11.3 / 4.6 * 0.088 / 3, rel=2e-3)
    assert float(row["inductance_ph"]) == pytest.approx(MU0_PH_PER_UM * 3.275 / (4.6 + 2 * 3.275) * 11.3, rel=2e-3)


def farthest(table, port, prefix):
    graph = {}
    for row in table:
        ohm = float(row["resistance_ohm"])
        graph.setdefault(row["from"], []).append((row["to"], ohm))
        graph.setdefault(row["to"], []).append((row["from"], ohm))
    distance = {port: 0.0}
    frontier = [port]
    while frontier:
        node = frontier.pop()
        for other, ohm in graph[node]:
            if distance[node] + ohm < distance.get(other, math.inf):
                distance[other] = distance[node] + ohm
                frontier.append(other)
    reached = [value for node, value in distance.items() if node.startswith(prefix)]
    assert reached, f"no node {prefix}* reached from {port}"
    return max(reached)


def test_buses_under_one_ohm_to_the_farthest_cell():
    table = rows()
    for port in ("base_lower", "base_upper"):
        assert farthest(table, port, "base_tap") < 1.0
    # each collector section's strap is under an Ohm, and its risers, each with its own cut stacks, under 6
    for port in ("coll1", "coll2", "coll3"):
        assert farthest(table, port, "coll_tap") < 1.0
        assert farthest(table, port, "xcb") < 6.0


def test_farthest_walk_reads_a_chain():
    chain = [{"from": "p", "to": "a", "resistance_ohm": "0.5"}, {"from": "a", "to": "tap2", "resistance_ohm": "0.25"},
             {"from": "p", "to": "tap1", "resistance_ohm": "0.1"}]
    assert farthest(chain, "p", "tap") == pytest.approx(0.75)


def test_every_cascode_cell_is_wired():
    schematic = (ROOT / "circuit" / "pa_core.sp").read_text()
    script = (ROOT / "layout" / "pa_core.py").read_text()
    cells = len(re.findall(r"(?m)^xce\d+ ", schematic))
    assert cells == len(re.findall(r"(?m)^xcb\d+ ", schematic))
    assert f"CASCODES = {cells}\n" in script
    ends = {row["to"] for row in rows()} | {row["from"] for row in rows()}
    for number in range(1, cells + 1):
        assert {f"xce{number}.b", f"xce{number}.e", f"xcb{number}.b", f"xcb{number}.c"} <= ends
