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


def five_port(ycc, ycb_each, ybase_each):
    f = np.array([50e9, 60e9, 70e9])
    y = np.zeros((len(f), 5, 5), dtype=complex)
    for k in range(len(f)):
        y[k] = np.eye(5) * 0.02
        y[k, 0, 0] = y[k, 1, 1] = ybase_each
        y[k, 2, 2] = ycc
        y[k, 2, 0] = y[k, 2, 1] = ycb_each
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=skrf.network.y2s(y, 50), z0=50)


def test_collector_as_a_lossy_capacitance():
    found = views.figures(five_port(1 / 800 + 1j * W * 170e-15, 0.2, 0.05 + 0.1j))
    assert found["c_ff"] == pytest.approx(170, rel=1e-6)
    assert found["r_par_ohm"] == pytest.approx(800, rel=1e-6)
    assert found["l_res_ph"] == pytest.approx(1e12 / (W ** 2 * 170e-15), rel=1e-6)
    assert found["ycb_ms"] == pytest.approx(400, rel=1e-6)
    assert found["ybb_ms"] == pytest.approx(100 + 200j, rel=1e-6)


def test_inductive_collector_fails():
    with pytest.raises(ValueError, match="not a lossy capacitance"):
        views.figures(five_port(1 / 800 - 1j * 0.05, 0.2, 0.05))


def test_frequency_outside_the_data_fails():
    with pytest.raises(ValueError, match="outside the data"):
        views.figures(five_port(1 / 800 + 1j * 0.06, 0.2, 0.05), f0=90e9)


def test_runs_described_from_their_command():
    assert views.described("python3 bench/core_sparam.py") == "extracted view"
    assert views.described("python3 bench/core_sparam.py --wired") == "wired view"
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
