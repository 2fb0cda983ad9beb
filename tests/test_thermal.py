import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thermal import array, figures, spice  # noqa: E402

SCHEMATIC = """* core
.subckt pa_core base coll vcc gnd
xce1 mid base gnd gnd npn13G2 Nx=1
xcb1 coll vb2 mid gnd npn13G2 Nx=1
xcd1 vb2 gnd cap_cmim w=8.1e-6 l=8.1e-6
xce2 mid base gnd gnd npn13G2 Nx=1
xcb2 coll vb2 mid gnd npn13G2 Nx=1
xfol1 vcc tap vb2 gnd npn13G2 Nx=1 ; follower
.ends pa_core
"""

EXTRACTED = """* pa_core, extracted
.subckt pa_core base coll vcc gnd
X0 vb2 gnd cap_cmim l=8.1u w=8.1u
X4 vcc tap vb2 gnd npn13g2 nx=1
X7 coll vb2 mid gnd npn13g2 nx=1
X8 coll vb2 mid gnd npn13g2
+ nx=1
X9 mid base gnd gnd npn13g2 nx=1
X10 mid base gnd gnd npn13g2 nx=1
Cw0 base gnd 9.1e-14
.ends pa_core

.subckt bias out gnd
xq1 out out gnd gnd npn13G2 Nx=2
.ends bias

.subckt top in out vcc gnd
xcore in out vcc gnd pa_core
xb out gnd bias
.ends top
"""


def test_devices_keep_nets_and_continuations():
    found = array.devices(EXTRACTED)
    assert [d.name for d in found] == ["x4", "x7", "x8", "x9", "x10"]
    assert found[2].nets == ("coll", "vb2", "mid", "gnd")
    assert found[2].parameters == ("nx=1",)


def test_pairing_follows_the_nets():
    pairing = array.pair(array.devices(SCHEMATIC), array.devices(EXTRACTED))
    assert pairing == {"xce1": "x9", "xce2": "x10", "xcb1": "x7", "xcb2": "x8", "xfol1": "x4"}


def test_pairing_fails_on_a_moved_device():
    moved = EXTRACTED.replace("X7 coll vb2 mid gnd", "X7 coll vb2 other gnd")
    with pytest.raises(ValueError, match="do not match"):
        array.pair(array.devices(SCHEMATIC), array.devices(moved))


def test_pairing_fails_on_a_missing_device():
    short = EXTRACTED.replace("X10 mid base gnd gnd npn13g2 nx=1\n", "")
    with pytest.raises(ValueError):
        array.pair(array.devices(SCHEMATIC), array.devices(short))


def test_paths_walk_the_hierarchy_with_nx():
    assert array.device_paths(EXTRACTED, "top", "xdut") == [
        ("xdut.xcore.x4", 1), ("xdut.xcore.x7", 1), ("xdut.xcore.x8", 1), ("xdut.xcore.x9", 1),
        ("xdut.xcore.x10", 1), ("xdut.xb.xq1", 2)]
    with pytest.raises(ValueError):
        array.device_paths(EXTRACTED, "absent", "xdut")


def test_card_rth():
    assert array.card_rth(1) == pytest.approx(11352, rel=1e-4)
    assert array.card_rth(4) == pytest.approx(3260)
    with pytest.raises(ValueError):
        array.emitters(("nx=12",))


def test_dtemp_goes_on_the_named_devices_only():
    text = array.with_dtemp(EXTRACTED, {"X7": 2.5, "x9": -1.25})
    lines = text.splitlines()
    assert "X7 coll vb2 mid gnd npn13g2 nx=1 dtemp=2.5000" in lines
    assert "X9 mid base gnd gnd npn13g2 nx=1 dtemp=-1.2500" in lines
    assert "X10 mid base gnd gnd npn13g2 nx=1" in lines
    assert "xq1 out out gnd gnd npn13G2 Nx=2" in lines
    with pytest.raises(ValueError):
        array.with_dtemp(EXTRACTED, {"xq1": 1.0})


def test_cells_and_mutual_resistance(tmp_path):
    path = tmp_path / "cells.csv"
    path.write_text("# generated\ninstance,x_um,y_um\nxcb1,0,0\nxcb2,10,0\nxce1,0,7.5\nxce2,10,7.5\n")
    cells = array.read_cells(path, ["xce1", "xcb1", "xce2", "xcb2"])
    assert [c.name for c in cells] == ["xce1", "xcb1", "xce2", "xcb2"]
    assert cells[1].role == "CB" and cells[0].role == "CE"

    r = array.mutual_resistance(cells, 300.0)
    assert np.all(np.diag(r) == 0)
    assert r[1, 3] == pytest.approx(1 / (2 * math.pi * 148.0 * 10e-6))
    assert r[0, 1] == pytest.approx(r[1, 3] * 10 / 7.5)
    assert array.mutual_resistance(cells, 400.0)[1, 3] > r[1, 3]


@pytest.mark.parametrize("text", ["instance,x_um\nxcb1,0\n", "instance,x_um,y_um\nxcb1,0,nan\n",
                                  "instance,x_um,y_um\nxcb1,0,0\nxcb1,1,0\n"])
def test_bad_cells_fail(tmp_path, text):
    path = tmp_path / "cells.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        array.read_cells(path, ["xcb1"])


def test_missing_cells_fail(tmp_path):
    with pytest.raises(ValueError):
        array.read_cells(tmp_path / "absent.csv", ["xcb1"])
    path = tmp_path / "cells.csv"
    path.write_text("instance,x_um,y_um\nxcb1,0,0\n")
    with pytest.raises(ValueError, match="lacks"):
        array.read_cells(path, ["xcb1", "xce1"])


def test_close_cells_fail():
    cells = [array.Cell("xcb1", "CB", 0, 0), array.Cell("xcb2", "CB", 0.5, 0)]
    with pytest.raises(ValueError):
        array.mutual_resistance(cells, 300.0)


# a node released 4 K above its settled 20 K, relaxing with 11 ns
def relaxing(tau_true):
    t = np.linspace(0, 5e-9, 5001)
    return t, 20.0 + 4.0 * np.exp(-t / tau_true) + 0.01 * np.sin(2 * np.pi * 60e9 * t)


def test_settled_value_of_a_relaxing_node():
    t, y = relaxing(11e-9)
    assert figures.settled(t, y, 2.5e-9, 5e-9, 11e-9, 0.25e-9) == pytest.approx(20.0, abs=0.01)
    assert figures.drift(t, y, 2.5e-9, 5e-9, 0.25e-9) == pytest.approx(-4.0 / 11e-9 * math.exp(-3.75 / 11), rel=0.01)


def test_settled_value_rising_and_with_a_wrong_tau():
    t = np.linspace(0, 5e-9, 5001)
    rising = 20.0 - 4.0 * np.exp(-t / 11e-9)
    assert figures.settled(t, rising, 2.5e-9, 5e-9, 11e-9, 0.25e-9) == pytest.approx(20.0, abs=0.01)
    # a tau half the true one leaves about half the distance
    t, y = relaxing(11e-9)
    short = figures.settled(t, y, 2.5e-9, 5e-9, 5.5e-9, 0.25e-9)
    assert 21.0 < short < 22.0


def test_settled_bad_input_fails():
    t, y = relaxing(11e-9)
    with pytest.raises(ValueError):
        figures.settled(t, y, 2.5e-9, 6e-9, 11e-9, 0.25e-9)
    with pytest.raises(ValueError):
        figures.settled(t, y, 2.5e-9, 5e-9, 0.0, 0.25e-9)
    with pytest.raises(ValueError):
        figures.drift(t, y, 2.5e-9, 5e-9, 2e-9)
    y = y.copy()
    y[100] = np.nan
    with pytest.raises(ValueError):
        figures.settled(t, y, 2.5e-9, 5e-9, 11e-9, 0.25e-9)


def test_peak_between_samples():
    t = np.arange(0, 1e-9, 0.4e-12)
    y = 1.5 + 2.0 * np.cos(2 * np.pi * 60e9 * (t - 0.1234e-9))
    assert np.max(y) < 3.5 - 1e-4
    assert figures.peak(t, y, 0, t[-1]) == pytest.approx(3.5, abs=2e-5)
    assert figures.peak(t, -y, 0, t[-1]) == pytest.approx(0.5, abs=2e-5)


def test_peak_at_the_window_edge_and_bad_window():
    t = np.linspace(0, 1, 11)
    assert figures.peak(t, t, 0, 1) == 1.0
    with pytest.raises(ValueError):
        figures.peak(t, t, 0.5, 1.5)
    with pytest.raises(ValueError):
        figures.peak(t, t, 0.51, 0.59)


@pytest.mark.parametrize("vswr, phase", [(1.0, 0), (1.5, 0), (2, 90), (3, 180), (4, 270), (4, 45), (2, 315)])
def test_lumped_load_presents_the_reflection(vswr, phase):
    resistance, kind, value = figures.lumped_load(vswr, phase, 60e9)
    z = figures.impedance(resistance, kind, value, 60e9)
    gamma = (z - 50) / (z + 50)
    assert abs(gamma) == pytest.approx((vswr - 1) / (vswr + 1), abs=1e-9)
    if vswr > 1:
        assert math.degrees(np.angle(gamma)) % 360 == pytest.approx(phase % 360, abs=1e-6)


def test_lumped_load_elements():
    assert figures.lumped_load(2, 0, 60e9) == (pytest.approx(100.0), None, 0.0)
    assert figures.lumped_load(2, 180, 60e9)[:2] == (pytest.approx(25.0), None)
    assert figures.lumped_load(3, 90, 60e9)[1] == "l"
    assert figures.lumped_load(3, 270, 60e9)[1] == "c"
    with pytest.raises(ValueError):
        figures.lumped_load(0.5, 0, 60e9)


def test_reverse_base_current_and_pulldown():
    total, worst, largest = figures.reverse_base([2e-6, -5e-6, -1e-6])
    assert total == pytest.approx(4e-6)
    assert (worst, largest) == (1, pytest.approx(5e-6))
    assert figures.reverse_base([-5e-6, 2e-6])[1] == 0
    assert figures.pulldown([1e-3, 2e-3], [10e-6, 20e-6], [-1e-6, 3e-6]) == pytest.approx(3.028e-3)
    with pytest.raises(ValueError):
        figures.reverse_base([])
    with pytest.raises(ValueError):
        figures.pulldown([1e-3], [1e-6, 1e-6], [0.0])


def grid(failing):
    points = [{"vswr": 1.0, "phase": 0.0, "offset": o, "ok": (1.0, 0.0, o) not in failing} for o in (0, 3, 6)]
    for offset in (0, 3, 6):
        for vswr in (1.5, 2, 3, 4):
            for phase in (0, 90, 180, 270):
                points.append({"vswr": vswr, "phase": phase, "offset": offset,
                               "ok": (vswr, phase, offset) not in failing})
    return points


def test_largest_vswr_and_overdrive():
    points = grid({(3, 90, 0), (2, 180, 3), (4, 0, 0), (1.0, 0.0, 6)})
    assert figures.largest_vswr(points, 0) == 2
    assert figures.largest_vswr(points, 0, [0]) == 3
    assert figures.largest_vswr(points, 0, [270]) == 4
    assert figures.largest_vswr(points, 3) == 1.5
    assert figures.largest_vswr(points, 6) is None
    assert figures.largest_overdrive(points, 1.0) == 3
    assert figures.largest_overdrive(points, 1.5) == 6
    assert figures.largest_overdrive(points, 2) == 0
    assert figures.largest_overdrive(points, 3) is None


def test_limits_do_not_depend_on_the_order():
    points = grid({(2, 90, 0)})
    assert figures.largest_vswr(points[::-1], 0) == figures.largest_vswr(points, 0) == 1.5
    assert figures.largest_overdrive(points[::-1], 2) is None


def test_limits_bad_input_fails():
    points = grid(set())
    with pytest.raises(ValueError):
        figures.largest_vswr(points + points[:1], 0)
    with pytest.raises(ValueError):
        figures.largest_vswr(points, 9)
    with pytest.raises(ValueError):
        figures.largest_overdrive([], 2)


def test_drive_and_holds():
    assert spice.amplitude(0.0) == pytest.approx(math.sqrt(0.4))
    pwl = spice.drive_pwl([0.0, 10.0], 1e-9, 2e-9).split()
    assert pwl[:4] == ["0", "0", "1.1e-09", f"{math.sqrt(0.4):.6g}"]
    assert float(pwl[-1]) == pytest.approx(2.0, rel=1e-5)
    line = spice.hold_lines(["xdut.xcore.x7"], [19.51234], 2e-9)
    assert line == "bhold0 0 xdut.xcore.x7.t i=(time < 2e-09 ? 1 : 0)*(19.5123 - v(xdut.xcore.x7.t))"
    assert spice.load_lines() == "rload rfout 0 50"
    assert spice.load_lines(3, 90).startswith("rload rfout load_x ")


def test_probe_sums_in_short_lines():
    probe = spice.Probe()
    probe.total("icb", [f"@q.x{k}[ic]" for k in range(8)], chunk=3)
    assert probe.lets == ["let icb = @q.x0[ic] + @q.x1[ic] + @q.x2[ic]", "let icb = icb + @q.x3[ic] + @q.x4[ic] + @q.x5[ic]",
                          "let icb = icb + @q.x6[ic] + @q.x7[ic]"]
    with pytest.raises(ValueError):
        probe.add("icb", "v(x)")


def test_table_reader(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time t0 p0\n0 1 2\n1e-12 1.5 2.5\n")
    data = spice.read_table(path)
    assert list(data) == ["time", "t0", "p0"]
    assert data["t0"][1] == 1.5

    path.write_text("time t0 p0\n0 1 2\n1e-12 1.5\n")
    with pytest.raises(ValueError):
        spice.read_table(path)
    path.write_text("time t0 t0\n0 1 2\n1e-12 1.5 2\n")
    with pytest.raises(ValueError):
        spice.read_table(path)
    path.write_text("time t0\n0 1\n1e-12 nan\n")
    with pytest.raises(ValueError):
        spice.read_table(path)
    with pytest.raises(ValueError):
        spice.read_table(tmp_path / "absent.txt")
