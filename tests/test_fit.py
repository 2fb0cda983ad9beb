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
    assert matches.rppd_ohm(260, 4, 5.04) == pytest.approx(345.1, rel=1e-9)
    assert matches.coil(2 * math.pi * 60e9, 40e-12).real == pytest.approx(1.508, rel=1e-3)


def test_netlist_topology_is_checked(tmp_path):
    text = (ROOT / "circuit" / "match_in.sp").read_text()
    assert "lbaseb base_upper baseb_q" in text
    (tmp_path / "match_in.sp").write_text(text.replace("lbaseb base_upper baseb_q", "lbaseb base_lower baseb_q"))
    (tmp_path / "match_out.sp").write_text((ROOT / "circuit" / "match_out.sp").read_text())
    with pytest.raises(ValueError, match="lbaseb"):
        matches.Matches.read(tmp_path)


def test_coil_resistor_follows_q(tmp_path):
    text = (ROOT / "circuit" / "match_out.sp").read_text()
    (tmp_path / "match_in.sp").write_text((ROOT / "circuit" / "match_in.sp").read_text())
    (tmp_path / "match_out.sp").write_text(re.sub(r"(?m)^rfeed feed_q vcc \S+", "rfeed feed_q vcc 15.2", text))
    with pytest.raises(ValueError, match="rfeed"):
        matches.Matches.read(tmp_path)


# the output network of the netlists, with no core data
def output_model():
    model = matches.Model.__new__(matches.Model)
    model.matches = matches.Matches.read()
    pad = model.matches.match_out["xrpad"]
    return model, matches.rppd_ohm(matches.SHEET["typ"], pad["w"], pad["l"])


def test_output_network_reduces_to_the_pad_resistor_and_the_load():
    # coils and caps pushed to opens and shorts, so 50 Ohm, the 1.5 kOhm pad resistor and the series
    # cap's own 55 mOhm remain
    model, pad_ohm = output_model()
    x = [0, 0, 0, 1e9, 1e9, 1e4, 1e9, 1e-4, 1e-9]
    shunt = 1 / (1 / 50 + 1 / pad_ohm)
    assert model.presented_ohm(x) == pytest.approx(shunt + matches.CAP_SERIES, rel=1e-4)
    assert model.efficiency(x) == pytest.approx(pad_ohm / (pad_ohm + 50) * shunt / (shunt + matches.CAP_SERIES), rel=1e-4)


def test_shares_of_the_collector_power():
    # the same reduced network: the pad resistor and the load split the power that passes the series
    # cap's 55 mOhm, and a 40 pH feed coil at Q = 10 takes its own share at the collector
    model, pad_ohm = output_model()
    x = [0, 0, 0, 40.0, 1e9, 1e4, 1e9, 1e-4, 1e-9]
    shares = model.shares(x)
    assert sum(shares.values()) == pytest.approx(1.0, abs=1e-9)
    assert shares["load"] == pytest.approx(model.efficiency(x), rel=1e-9)
    assert shares["xrpad"] / shares["load"] == pytest.approx(50 / pad_ohm, rel=1e-6)

    omega = 2 * math.pi * matches.F0
    feed = 1 / (1j * omega * 40e-12 + omega * 40e-12 / matches.Q)
    arm = 1 / (matches.CAP_SERIES + 1 / (1 / 50 + 1 / pad_ohm))
    assert shares["lfeed"] == pytest.approx(feed.real / (feed.real + arm.real), rel=1e-3)
    assert shares["lser"] == pytest.approx(0.0, abs=1e-9)
