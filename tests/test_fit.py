import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "fit"))

import matches  # noqa: E402

F = 1e9
OMEGA = 2 * math.pi * F


def test_series_capacitor_into_50_ohm():
    z = 1 / (1j * OMEGA * 1e-12)
    s = matches.to_s(matches.series(np.array([z])))[0]
    assert abs(s[0, 0]) == pytest.approx(159.155 / math.hypot(100, 159.155), rel=1e-5)
    assert abs(s[1, 0]) == pytest.approx(100 / math.hypot(100, 159.155), rel=1e-5)

    media = skrf.media.DefinedGammaZ0(skrf.Frequency(1, 1, 1, unit="GHz"), z0=50)
    assert np.allclose(s, media.capacitor(1e-12).s[0], atol=1e-12)


def test_shunt_inductor_matches_skrf():
    y = 1 / (1j * OMEGA * 5e-9)
    s = matches.to_s(matches.shunt(np.array([y])))[0]
    media = skrf.media.DefinedGammaZ0(skrf.Frequency(1, 1, 1, unit="GHz"), z0=50)
    assert np.allclose(s, media.shunt_inductor(5e-9).s[0], atol=1e-12)


# a tee of three impedances, its middle node eliminated, against the cascade of its arms
def test_inner_node_eliminated():
    first, second, leg = 10 + 20j, 30 - 5j, 40 - 60j
    y = np.zeros((1, 3, 3), dtype=complex)
    y = matches.branch(y, 0, 2, 1 / first)
    y = matches.branch(y, 2, 1, 1 / second)
    y = matches.to_ground(y, 2, 1 / leg)

    tee = matches.series(first) @ matches.shunt(1 / leg) @ matches.series(second)
    assert np.allclose(matches.y_to_abcd(matches.reduce(y))[0], tee, rtol=1e-12)


def test_abcd_to_s_matches_skrf():
    abcd = matches.series(np.array([12 - 7j])) @ matches.shunt(np.array([0.01 + 0.03j]))
    assert np.allclose(matches.to_s(abcd), skrf.network.a2s(abcd, 50), atol=1e-12)


def test_kit_values():
    assert matches.cmim_farad(1.5e-15, 36) == pytest.approx(1.94976e-12, rel=1e-9)
    assert matches.rppd_ohm(260, 4, 5.04) == pytest.approx(344.120, rel=1e-5)
    assert matches.coil(2 * math.pi * 60e9, 40e-12).real == pytest.approx(1.508, rel=1e-3)


# operating-point resistance of the kit's rppd in ngspice at fast_hot (85 C, res_bcs) and slow_cold
# (-20 C, res_wcs)
def test_rppd_over_temperature():
    assert matches.rppd_ohm(234, 2, 2, 85) == pytest.approx(268.282, rel=1e-5)
    assert matches.rppd_ohm(234, 2, 11.5, 85) == pytest.approx(1385.534, rel=1e-5)
    assert matches.rppd_ohm(286, 2, 2, -20) == pytest.approx(318.837, rel=1e-5)


# one feedback branch between the output and its base row, its middle node eliminated
def test_feedback_branch_has_its_rppd_ends():
    found = matches.Matches.read()
    omega = 2 * math.pi * matches.F0
    x = found.values()
    branch = [element for element in matches.network_elements(found, x, omega, matches.TYPICAL)
              if element[0] in ("xcfba", "xrfba", "cfbenda")]
    nodes = [matches.INDEX[name] for name in ("rfout", "base_lower", "fba")]
    y = matches.assemble(np.zeros((len(matches.NODES), len(matches.NODES)), dtype=complex), branch)
    y = matches.reduce(y[np.ix_(nodes, nodes)])

    block = 1 / matches.cmim(omega, matches.cmim_farad(matches.CAP_AREA["typ"], x[-1]))
    resistor = 1 / matches.rppd_ohm(matches.SHEET["typ"], matches.FEEDBACK_WIDTH, x[-2])
    end = 1j * omega * matches.rppd_end(matches.FEEDBACK_WIDTH, x[-2])
    assert matches.rppd_end(2, 2) == pytest.approx(0.3794e-15, rel=1e-3)
    assert -y[0, 1] == pytest.approx(block * resistor / (block + resistor + end), rel=1e-12)


def copy_netlists(folder, **changed):
    for cell in ("match_in", "match_out", "feedback"):
        (folder / f"{cell}.sp").write_text(changed.get(cell, (ROOT / "circuit" / f"{cell}.sp").read_text()))


def test_netlist_topology_is_checked(tmp_path):
    text = (ROOT / "circuit" / "match_in.sp").read_text()
    assert "lbaseb base_upper baseb_q" in text
    copy_netlists(tmp_path, match_in=text.replace("lbaseb base_upper baseb_q", "lbaseb base_lower baseb_q"))
    with pytest.raises(ValueError, match="lbaseb"):
        matches.Matches.read(tmp_path)


def test_coil_resistor_follows_q(tmp_path):
    text = (ROOT / "circuit" / "match_out.sp").read_text()
    copy_netlists(tmp_path, match_out=re.sub(r"(?m)^rfeed2 feed2_q vcc \S+", "rfeed2 feed2_q vcc 33.9", text))
    with pytest.raises(ValueError, match="rfeed2"):
        matches.Matches.read(tmp_path)


def test_unequal_feed_coils_fail(tmp_path):
    text = (ROOT / "circuit" / "match_out.sp").read_text()
    found = re.search(r"(?m)^lfeed3 fline3 feed3_q (\S+)\nrfeed3 feed3_q vcc (\S+)", text)
    henry = matches.number(found[1]) * 1.1
    changed = text.replace(found[0], f"lfeed3 fline3 feed3_q {henry:.6g}\nrfeed3 feed3_q vcc "
                           f"{2 * math.pi * matches.F0 * henry / matches.Q:.6g}")
    copy_netlists(tmp_path, match_out=changed)
    with pytest.raises(ValueError, match="differ"):
        matches.Matches.read(tmp_path).values()


def test_wiring_estimate_read_at_unit_scale():
    assert matches.number("{18.3p*wire_scale}") == pytest.approx(18.3e-12)
    with pytest.raises(ValueError):
        matches.number("{18.3p*other}")


def test_centre_block_matches_the_outer_branch():
    found = matches.Matches.read()
    omega = 2 * math.pi * matches.F0
    centre = matches.centre_side(found, 12.0)
    outer = 1 / (omega * matches.cmim_farad(matches.CAP_AREA["typ"], 12.0)) + omega * found.match_out["lcomb1"]
    assert 1 / (omega * matches.cmim_farad(matches.CAP_AREA["typ"], centre)) == pytest.approx(outer, rel=1e-9)
    assert centre < 12.0


# the output network of the netlists, with no core data
def output_model():
    model = matches.Model.__new__(matches.Model)
    model.matches = matches.Matches.read()
    pad = model.matches.match_out["xrpad"]
    return model, matches.rppd_ohm(matches.SHEET["typ"], pad["w"], pad["l"])


# coils and feedback pushed to opens, the dc blocks to shorts
OPEN = [60, 6, 30, 1e9, 1e4, 1e4, 1e9, 1e-4]


def test_shares_of_the_collector_power():
    model, pad_ohm = output_model()
    shares = model.shares(OPEN)
    assert sum(shares.values()) == pytest.approx(1.0, abs=1e-9)
    assert shares["load"] == pytest.approx(model.efficiency(OPEN), rel=1e-12)
    assert shares["xrpad"] / shares["load"] == pytest.approx(50 / pad_ohm, rel=1e-6)
    assert shares["lfeed"] < 1e-6 and shares["xrfb"] < 1e-6


def test_presented_load_is_the_pad_in_parallel_with_50_ohm():
    # with the estimated lines taken out, the three blocks' own 55 mOhm stand in series with the pad
    # resistor in parallel with the load
    model, pad_ohm = output_model()
    match_out = model.matches.match_out
    for name in match_out:
        if re.fullmatch(r"[lr](fline|bline|comb)[0-9]", name):
            match_out[name] = 1e-18 if name[0] == "l" else 1e-9
        elif name.startswith("cw"):
            match_out[name] = 1e-21
    expected = 1 / (1 / 50 + 1 / pad_ohm) + matches.CAP_SERIES / 3
    assert model.presented_ohm(OPEN) == pytest.approx(expected, rel=1e-4)


def test_a_lossy_feed_coil_takes_its_share():
    model, _ = output_model()
    lossy = list(OPEN)
    lossy[3] = 60.0
    shares = model.shares(lossy)
    assert 0.05 < shares["lfeed"] < 0.95
    assert shares["load"] < model.shares(OPEN)["load"]
