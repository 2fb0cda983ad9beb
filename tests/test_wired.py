import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import wired  # noqa: E402

CORE = (CASES / "wired_core.sp").read_text()
EXTRACTED = (CASES / "wired_extracted.sp").read_text()
TERMINAL_NETS = {"xcd1.plus": "vb2", "xcd2.plus": "vb2", "xcb1.b": "vb2", "xcb2.b": "vb2", "xfol1.e": "vb2",
                 "xcd1.minus": "gnd", "xcd2.minus": "gnd", "xce1.e": "gnd", "xce2.e": "gnd"}


def rows():
    return wired.read_table(CASES / "wired_table.csv")


def build(table=None, extracted=EXTRACTED, scale=1.0):
    return wired.wired_core(CORE, rows() if table is None else table, extracted, scale)


# net of every node, found here from the names alone
def net_of(node):
    if node.startswith("w_"):
        instance, terminal = node[2:].split("_", 1)
        return TERMINAL_NETS[f"{instance}.{terminal}"]
    if node.startswith("emitter_pad"):
        return "gnd"
    if node.startswith("float_"):
        return node[len("float_"):]
    return node


def pair_totals(text):
    totals = defaultdict(float)
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("c"):
            totals[frozenset((net_of(tokens[1]), net_of(tokens[2])))] += float(tokens[3])
    return totals


def test_terminals_moved_and_paths_written():
    lines = build(scale=2.0).splitlines()
    assert lines[0] == ".subckt pa_core_wired base coll vcc gnd"
    assert lines[-1] == ".ends pa_core_wired"
    assert "xcb1 coll w_xcb1_b mid gnd npn13G2 Nx=1" in lines
    assert "xcd1 w_xcd1_plus w_xcd1_minus cap_cmim w=8.1e-6 l=8.1e-6" in lines
    assert "xce1 mid base w_xce1_e gnd npn13G2 Nx=1" in lines
    assert "xrtop1 vcc tap gnd rppd w=2e-6 l=3.81e-6" in lines
    assert "lw0 w_xcd1_plus lw0_r 1e-11" in lines
    assert "rw0 lw0_r w_xcb1_b 0.5" in lines
    assert "lw3 vb2 lw3_r 6e-12" in lines
    assert "rw3 lw3_r w_xcb1_b 0.75" in lines


def test_resistance_floored_and_not_scaled():
    lines = build(scale=3.0).splitlines()
    assert "lw7 emitter_pad1 lw7_r 1.2e-12" in lines
    assert "rw7 lw7_r gnd 0.001" in lines
    assert "rw2 lw2_r w_xcb2_b 2" in lines


def test_end_not_in_the_core_fails():
    table = rows()
    table[0]["to"] = "xcb3.b"
    with pytest.raises(ValueError, match="xcb3.b"):
        build(table)


def test_unknown_terminal_fails():
    table = rows()
    table[0]["to"] = "xcb1.s"
    with pytest.raises(ValueError, match="xcb1.s"):
        build(table)


def test_row_on_the_wrong_net_fails():
    table = rows()
    table[0]["net"] = "gnd"
    with pytest.raises(ValueError, match="unit1"):
        build(table)


def test_inner_node_on_two_nets_fails():
    table = rows()
    table[4]["from"] = "emitter_pad1"
    with pytest.raises(ValueError, match="emitter_pad1"):
        build(table)


def test_negative_area_fails(tmp_path):
    text = (CASES / "wired_table.csv").read_text().replace("unit1,vb2,xcd1.plus,xcb1.b,topmetal1 metal1,10,2,20,",
                                                          "unit1,vb2,xcd1.plus,xcb1.b,topmetal1 metal1,10,2,-20,")
    path = tmp_path / "wiring.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match="area_um2"):
        wired.read_table(path)


def test_old_columns_fail(tmp_path):
    path = tmp_path / "wiring.csv"
    path.write_text("name,from,to,length_um,width_um,inductance_ph\nunit1,xcd1.plus,xcb1.b,1,1,5\n")
    with pytest.raises(ValueError, match="columns"):
        wired.read_table(path)


def test_capacitance_of_every_net_pair_kept():
    text = build()
    expected = {frozenset(("base", "coll")): 1e-16, frozenset(("base", "gnd")): 4e-14,
                frozenset(("coll", "vb2")): 1.2e-14, frozenset(("gnd", "vb2")): 2.5e-13,
                frozenset(("gnd", "mid")): 6e-14, frozenset(("mid", "vb2")): 2e-14,
                frozenset(("tap", "vcc")): 3e-16, frozenset(("gnd", "net_1_4_15_7")): 9e-16,
                frozenset(("net_1_4_15_7", "vb2")): 1.2e-17}
    totals = pair_totals(text)
    assert set(totals) == set(expected)
    for pair, farad in expected.items():
        assert totals[pair] == pytest.approx(farad, rel=1e-9, abs=0)


def test_capacitor_split_by_area():
    # coll has one node, and vb2's six nodes weigh 10, 23, 10, 20, 5 and 2 um2 (70 in all)
    share = {}
    for line in build().splitlines():
        tokens = line.split()
        if tokens[0].startswith("c") and "coll" in tokens[1:3]:
            share[tokens[2] if tokens[1] == "coll" else tokens[1]] = float(tokens[3]) / 1.2e-14
    weights = {"w_xcd1_plus": 10, "w_xcb1_b": 23, "w_xcd2_plus": 10, "w_xcb2_b": 20, "vb2": 5, "w_xfol1_e": 2}
    assert set(share) - {"base"} == set(weights)
    for node, weight in weights.items():
        assert share[node] == pytest.approx(weight / 70, rel=1e-9)


def test_floating_piece_kept():
    lines = build().splitlines()
    assert "rfloat0 float_net_1_4_15_7 0 1e15" in lines
    assert not any(line.split()[1:3] == ["net_1_4_15_7", "0"] for line in lines if line.startswith("c"))


def test_unknown_extracted_net_fails():
    with pytest.raises(ValueError, match="net_9_9_1_1"):
        build(extracted=EXTRACTED.replace("Cw6 tap vcc 3e-16", "Cw6 tap net_9_9_1_1 3e-16"))


def test_unlabelled_net_without_rfloat_fails():
    with pytest.raises(ValueError, match="net_1_4_15_7"):
        build(extracted=EXTRACTED.replace("Rfloat0 net_1_4_15_7 0 1e15\n", ""))


def test_transport_pairs_a_known_split():
    assert wired.transport([0.5, 0.5], [0.25, 0.75]) == [(0, 0, 0.25), (0, 1, 0.25), (1, 1, 0.5)]


def test_transport_skips_empty_nodes_and_keeps_totals():
    pieces = wired.transport([1, 0, 3], [2, 2])
    assert pieces == [(0, 0, 0.25), (2, 0, 0.25), (2, 1, 0.5)]
    assert len(wired.transport([0.3, 0.3, 0.4], [0.1, 0.2, 0.3, 0.4])) <= 3 + 4 - 1


def test_top_swaps_the_core_and_scales_the_return():
    text = wired.wired_top((ROOT / "circuit" / "pa60.sp").read_text(), 2)
    assert ".param wire_scale=2" in text
    assert ".subckt pa60_wired " in text and ".ends pa60_wired" in text
    assert any(line.startswith("xcore ") and line.endswith(" pa_core_wired") for line in text.splitlines())


def test_changed_capacitor_is_caught():
    lines = build().splitlines()
    expected = pair_totals("\n".join(lines))
    nodes = {node for line in lines if line.startswith("c") for node in line.split()[1:3]}
    k = next(k for k, line in enumerate(lines) if line.startswith("cw"))
    tokens = lines[k].split()
    lines[k] = " ".join([*tokens[:3], f"{float(tokens[3]) * 1.001:.12g}"])
    with pytest.raises(ValueError, match="extracted"):
        wired.check_caps("\n".join(lines), {node: net_of(node) for node in nodes}, expected)


def test_drawn_table_matches_the_schematic():
    schematic = (ROOT / "circuit" / "pa_core.sp").read_text()
    devices = [line for line in schematic.splitlines() if line.startswith("x")]
    extracted = "\n".join([".subckt pa_core base_lower base_upper coll1 coll2 coll3 vcc core_gnd", *devices,
                           "Cw0 base_lower coll2 1e-16", ".ends pa_core"])
    rows = wired.read_table(ROOT / "layout" / "wiring.csv")
    text = wired.wired_core(schematic, rows, extracted, 1.0)
    assert sum(line.startswith("lw") for line in text.splitlines()) == len(rows)
