import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["pa_core", "ce_bias", "match_in", "match_out", "feedback"]
KIT_DEVICES = {"npn13g2", "rppd", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos"}
COIL_Q = 10
COIL_FREQUENCY = 60e9
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1}


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk]?)\w*", text.lower())
    if not match:
        raise ValueError(f"not a value: {text}")
    return float(match[1]) * SCALE[match[2]]


def elements(text):
    lines = [line.split(";")[0].strip() for line in text.replace("\n+", " ").split("\n")]
    return [line.split() for line in lines if line and not line.startswith("*") and not line.startswith(".")]


def subcircuits(text):
    return re.findall(r"(?im)^\.subckt\s+(\S+)", text)


@pytest.mark.parametrize("block", BLOCKS)
def test_block_is_one_subcircuit_of_its_name(block):
    text = (ROOT / "circuit" / f"{block}.sp").read_text()
    assert subcircuits(text) == [block]
    assert re.search(r"(?im)^\.ends\b", text)
    assert not re.search(r"(?im)^\.(include|lib)\b", text)


@pytest.mark.parametrize("block", BLOCKS)
def test_block_holds_kit_devices_coils_and_wire_loads_only(block):
    for words in elements((ROOT / "circuit" / f"{block}.sp").read_text()):
        kind = words[0][0].lower()
        if kind == "x":
            model = [word for word in words if "=" not in word][-1]
            assert model.lower() in KIT_DEVICES, f"{block}: {words[0]} is a {model}"
        elif kind == "c":
            assert words[0].lower().startswith("cw"), f"{block}: {words[0]} is a plain capacitor but no wire load"
            assert value(words[3]) <= 20e-15
        elif kind in "lr":
            assert block.startswith("match_"), f"{block}: {words[0]} is an ideal {kind}"
        else:
            pytest.fail(f"{block}: {words[0]} is neither a kit device nor a coil nor a wire load")


@pytest.mark.parametrize("block", ["match_in", "match_out"])
def test_every_coil_has_the_resistor_for_q_of_ten(block):
    words = elements((ROOT / "circuit" / f"{block}.sp").read_text())
    resistors = {tuple(sorted(line[1:3])): value(line[3]) for line in words if line[0][0].lower() == "r"}
    coils = [line for line in words if line[0][0].lower() == "l" and "wire_scale" not in line[3]]
    assert coils
    for coil in coils:
        tail = coil[2]
        series = [r for nodes, r in resistors.items() if tail in nodes]
        assert len(series) == 1, f"{coil[0]} needs exactly one series resistor at {tail}"
        expected = 2 * math.pi * COIL_FREQUENCY * value(coil[3]) / COIL_Q
        assert series[0] == pytest.approx(expected, rel=0.02), coil[0]


def test_no_multiplier_on_own_subcircuits():
    own = {block.lower() for block in BLOCKS} | {"pa60"}
    for path in (ROOT / "circuit").glob("*.sp"):
        for words in elements(path.read_text()):
            if words[0][0].lower() == "x":
                plain = [word for word in words if "=" not in word]
                if plain[-1].lower() in own:
                    assert not any(word.lower().startswith("m=") for word in words), f"{path.name}: {words[0]}"


def test_top_connects_the_five_blocks():
    words = elements((ROOT / "circuit" / "pa60.sp").read_text())
    used = sorted(line[-1] for line in words if line[0].startswith("x"))
    assert used == sorted(BLOCKS)
    assert re.search(r"(?im)^\.subckt pa60 rfin rfout vcc gnd iref range\s*$", (ROOT / "circuit" / "pa60.sp").read_text())


@pytest.mark.parametrize("deck", ["sparam.sp", "dc.sp", "power.sp", "bias_loop.sp"])
def test_benches_feed_the_supply_through_the_package(deck):
    text = (ROOT / "bench" / deck).read_text()
    assert re.search(r"(?m)^lsup sup sup_l 0\.5n$", text)
    assert re.search(r"(?m)^rsup sup_l \S+ 0\.1$", text)
    assert re.search(r"(?m)^iref sup iref 100u$", text)
    assert not re.search(r"(?im)^\.temp\b", text)


def test_top_holds_the_ground_return_scaled_by_wire_scale():
    text = (ROOT / "circuit" / "pa60.sp").read_text()
    assert re.search(r"(?m)^\.param wire_scale=1$", text)
    coils = [line for line in elements(text) if line[0].startswith("l")]
    assert len(coils) == 1 and "*wire_scale}" in coils[0][3]
    assert coils[0][1] == "core_gnd"
    assert any(line[0].startswith("r") and line[2] == "gnd" and line[1] == coils[0][2] for line in elements(text))


# ngspice takes a node named gnd as node 0 inside a subcircuit too, so a block's port of that name may
# only meet the top's own gnd; the core's ground reaches it through the return
@pytest.mark.parametrize("path", ["circuit/pa60.sp", "bench/bias_loop.sp", "loadpull/point.sp"])
def test_no_port_named_gnd_meets_another_net(path):
    ports = {}
    for block in BLOCKS:
        header = re.search(rf"(?im)^\.subckt {block} (.*)$", (ROOT / "circuit" / f"{block}.sp").read_text())
        ports[block] = header[1].split()
    assert "gnd" not in ports["pa_core"]
    instances = [line for line in elements((ROOT / path).read_text()) if line[0].startswith("x") and line[-1] in ports]
    assert {line[-1] for line in instances} >= {"pa_core", "match_in", "match_out"} or path.startswith("loadpull")
    for line in instances:
        nets = line[1:-1]
        assert len(nets) == len(ports[line[-1]]), line[0]
        for port, net in zip(ports[line[-1]], nets):
            if port.lower() == "gnd":
                assert net in ("gnd", "0"), f"{path}: {line[0]} ties {net} to its port gnd"


# an estimated line in the output match carries its own sheet resistance and scales with wire_scale
def test_output_lines_are_wiring_estimates():
    words = elements((ROOT / "circuit" / "match_out.sp").read_text())
    lines = [line for line in words if line[0][0].lower() == "l" and "wire_scale" in line[3]]
    assert len(lines) == 8
    resistors = {line[1]: value(line[3]) for line in words if line[0][0].lower() == "r"}
    for line in lines:
        assert re.fullmatch(r"\{[\d.]+p\*wire_scale\}", line[3]), line[0]
        assert 0 < resistors[line[2]] < 0.5, line[0]


# the feedback must leave the CE bases' dc level alone: no dc path from the output to a base row
def test_feedback_blocks_dc():
    words = elements((ROOT / "circuit" / "feedback.sp").read_text())
    ports = re.search(r"(?im)^\.subckt feedback (.*)$", (ROOT / "circuit" / "feedback.sp").read_text())[1].split()
    assert ports[:3] == ["rfout", "base_lower", "base_upper"]
    reached, frontier = {"rfout"}, ["rfout"]
    while frontier:
        node = frontier.pop()
        for line in words:
            model = [word for word in line if "=" not in word][-1].lower()
            if model == "cap_cmim" or node not in line[1:3]:
                continue
            for other in line[1:3]:
                if other not in reached:
                    reached.add(other)
                    frontier.append(other)
    assert not reached & {"base_lower", "base_upper"}
    assert sum(1 for line in words if "cap_cmim" in line) == 2
