import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import views

ROOT = Path(__file__).parent.parent
W = 2 * math.pi * views.F0


# three collector sections whose self and mutual admittances add up to ycc when driven together
def seven_port(ycc, ycb_each, ybase_each):
    f = np.array([50e9, 60e9, 70e9])
    y = np.zeros((len(f), 7, 7), dtype=complex)
    for k in range(len(f)):
        y[k] = np.eye(7) * 0.02
        y[k, 0, 0] = y[k, 1, 1] = ybase_each
        for i in views.COLLECTORS:
            for j in views.COLLECTORS:
                y[k, i, j] = ycc * (0.5 if i == j else -1 / 12) + (0.01j if i != j else 0)
        y[k, 2, 2] += 0.02j
        y[k, 4, 4] -= 0.02j
        for i, share in zip(views.COLLECTORS, (0.5, 0.3, 0.2)):
            y[k, i, 0] = y[k, i, 1] = ycb_each * share
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=skrf.network.y2s(y, 50), z0=50)


def test_collector_as_a_lossy_capacitance():
    ycc = 1 / 800 + 1j * W * 170e-15
    found = views.figures(seven_port(ycc, 0.2, 0.05 + 0.1j))
    assert found["c_ff"] == pytest.approx(170 + 0.06 / W * 1e15, rel=1e-6)
    assert found["r_par_ohm"] == pytest.approx(800, rel=1e-6)
    assert found["l_res_ph"] == pytest.approx(1e12 / (W * (W * 170e-15 + 0.06)), rel=1e-6)
    assert found["ycb_ms"] == pytest.approx(400, rel=1e-6)
    assert found["ybb_ms"] == pytest.approx(100 + 200j, rel=1e-6)
    own = found["section_c_ff"]
    assert own[0] == pytest.approx((0.5 * ycc.imag + 0.02) / W * 1e15, rel=1e-6)
    assert own[2] == pytest.approx((0.5 * ycc.imag - 0.02) / W * 1e15, rel=1e-6)


def test_inductive_collector_fails():
    with pytest.raises(ValueError, match="not a lossy capacitance"):
        views.figures(seven_port(1 / 800 - 1j * 0.1, 0.2, 0.05))


def test_five_port_data_fails():
    f = skrf.Frequency.from_f([50e9, 60e9, 70e9], unit="Hz")
    with pytest.raises(ValueError, match="7 ports"):
        views.figures(skrf.Network(frequency=f, s=np.zeros((3, 5, 5)), z0=50))


def test_frequency_outside_the_data_fails():
    with pytest.raises(ValueError, match="outside the data"):
        views.figures(seven_port(1 / 800 + 1j * 0.06, 0.2, 0.05), f0=90e9)


def test_runs_described_from_their_command():
    assert views.described("python3 bench/core_sparam.py") == "extracted view"
    assert views.described("python3 bench/core_sparam.py --wired") == "wired view"
    assert views.described("python3 bench/core_sparam.py --core-ground --wired") == "wired view"
    assert views.described("python3 bench/core_sparam.py --wired --drop riser,strap:l") == \
        "wired view, L of riser, strap rows scaled by 1e-6"
    with pytest.raises(ValueError, match="unread --drop"):
        views.described("python3 bench/core_sparam.py --wired --drop riser")
    with pytest.raises(ValueError, match="not a run"):
        views.described("python3 bench/wired.py sparam")


@pytest.fixture(scope="module")
def core_sparam():
    sys.path.insert(0, str(ROOT / "bench"))
    spec = importlib.util.spec_from_file_location("core_sparam_bench", ROOT / "bench" / "core_sparam.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ROWS = [{"name": "riser1", "resistance_ohm": "12.0", "inductance_ph": "10.0"},
        {"name": "strap1a", "resistance_ohm": "0.5", "inductance_ph": "4.0"},
        {"name": "neck1", "resistance_ohm": "2.0", "inductance_ph": "3.0"}]


def test_named_rows_quieted(core_sparam):
    out = core_sparam.quieted(ROWS, "riser,strap:l")
    assert [float(row["inductance_ph"]) for row in out] == pytest.approx([1e-5, 4e-6, 3.0])
    assert [float(row["resistance_ohm"]) for row in out] == pytest.approx([12.0, 0.5, 2.0])
    both = core_sparam.quieted(ROWS, "neck:rl")
    assert float(both[2]["resistance_ohm"]) == pytest.approx(2e-6)
    assert float(both[2]["inductance_ph"]) == pytest.approx(3e-6)
    assert ROWS[0]["inductance_ph"] == "10.0"
    assert core_sparam.quieted(ROWS, None) is ROWS


@pytest.mark.parametrize("drop, message", [("riser", "expected"), ("riser:x", "expected"),
                                           ("exit:rl", "no wiring row is named exit")])
def test_bad_drop_fails(core_sparam, drop, message):
    with pytest.raises(ValueError, match=message):
        core_sparam.quieted(ROWS, drop)


def test_agreement_table_read(tmp_path):
    path = tmp_path / "README.md"
    path.write_text("text\n\n| corner | extracted C (fF) | wired C (fF) | gap | extracted parallel R (Ohm) | "
                    "wired parallel R (Ohm) |\n|---|---|---|---|---|---|\n| tt | 178.0 | 179.2 | +0.7 % | 1409 | 1116 |\n"
                    "| slow_hot | 188.0 | 176.0 | -6.4 % | 920 | 1010 |\n\nmore\n")
    assert views.read_agreement(path) == {"tt": 0.7, "slow_hot": -6.4}
    path.write_text(path.read_text().replace("-6.4 %", "n/a"))
    with pytest.raises(ValueError, match="unread gap"):
        views.read_agreement(path)
    path.write_text("no table\n")
    with pytest.raises(ValueError, match="no agreement table"):
        views.read_agreement(path)


# the recorded views of the landed core: one collector within the agreement at every corner
def test_recorded_views_agree_at_every_corner():
    gaps = views.read_agreement(ROOT / "runs" / "views" / "README.md")
    assert sorted(gaps) == sorted(["tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold"])
    assert max(abs(gap) for gap in gaps.values()) <= 100 * views.AGREEMENT
