import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thermal import array, ruggedness, sharing, spice  # noqa: E402


def setup_and_core(tmp_path):
    top = tmp_path / "pa60.sp"
    top.write_text(".subckt pa60 a b\nxcore a b pa_core\n.ends pa60\n")
    setup = spice.Setup(header=tmp_path / "header.spice", netlist=".subckt pa_core a b\nX3 a b 0 0 npn13g2\n.ends\n",
                        top=top, vcc=3.15, vlogic=1.32, ambient=85.0, corner="fast_hot")
    cells = [array.Cell("xcb1", "CB", 0, 0), array.Cell("xce1", "CE", 0, 7.5)]
    paths = ["xdut.xbias.xq1", "xdut.xcore.x3", "xdut.xcore.x4"]
    names = {"xdut.xbias.xq1": "xbias.xq1", "xdut.xcore.x3": "xcore.xcb1", "xdut.xcore.x4": "xcore.xce1"}
    core = sharing.Core(cells=cells, paths=paths, rth=np.full(3, 11352.0), core=[1, 2], names=names,
                        view="extracted", resistance=np.zeros((2, 2)))
    return setup, core


def write_record(folder, setup, digest=None, corner="fast_hot", rows=None):
    folder.mkdir(exist_ok=True)
    digest = digest or sharing.circuit_digest(setup)
    (folder / "fast_hot_figures.csv").write_text(
        f"# generated\nname,value\ncorner,{corner}\nview,extracted\ncircuit_digest,{digest}\npin_2db_dbm,0.321\n")
    rows = rows if rows is not None else ["xcore.xcb1,CB,21.1,4.4", "xcore.xce1,CE,18.2,4.1", "xbias.xq1,other,6.7,0.0"]
    (folder / "fast_hot_p2db.csv").write_text("# generated\ndevice,role,self_rise_k,dtemp_k\n" + "\n".join(rows) + "\n")


def test_start_from_the_compression_record(tmp_path):
    setup, core = setup_and_core(tmp_path)
    write_record(tmp_path / "rec", setup)
    start = ruggedness.read_start(tmp_path / "rec", setup, core)
    assert start.drive == pytest.approx(0.321)
    assert list(start.rise) == [6.7, 21.1, 18.2]
    assert list(start.dtemp) == [4.4, 4.1]


def test_record_of_another_circuit_fails(tmp_path):
    setup, core = setup_and_core(tmp_path)
    write_record(tmp_path / "rec", setup, digest="0123456789abcdef")
    with pytest.raises(ValueError, match="another circuit"):
        ruggedness.read_start(tmp_path / "rec", setup, core)


def test_record_of_another_corner_fails(tmp_path):
    setup, core = setup_and_core(tmp_path)
    write_record(tmp_path / "rec", setup, corner="slow_hot")
    with pytest.raises(ValueError):
        ruggedness.read_start(tmp_path / "rec", setup, core)


@pytest.mark.parametrize("rows", [["xcore.xcb1,CB,21.1,4.4", "xbias.xq1,other,6.7,0.0"],
                                  ["xcore.xcb1,CB,hot,4.4", "xcore.xce1,CE,18.2,4.1", "xbias.xq1,other,6.7,0.0"]])
def test_short_or_garbled_record_fails(tmp_path, rows):
    setup, core = setup_and_core(tmp_path)
    write_record(tmp_path / "rec", setup, rows=rows)
    with pytest.raises(ValueError):
        ruggedness.read_start(tmp_path / "rec", setup, core)


def test_missing_record_fails(tmp_path):
    setup, core = setup_and_core(tmp_path)
    with pytest.raises(ValueError):
        ruggedness.read_start(tmp_path / "absent", setup, core)


def test_digest_ignores_comments_only(tmp_path):
    setup, _ = setup_and_core(tmp_path)
    first = sharing.circuit_digest(setup)
    setup.netlist = "* The cells of bench ruggedness\n" + setup.netlist
    assert sharing.circuit_digest(setup) == first
    setup.netlist = setup.netlist.replace("X3 a b", "X3 b a")
    assert sharing.circuit_digest(setup) != first


def point(vswr, phase, offset, vcb, tj, change=0.1):
    p = ruggedness.Point(vswr, phase, offset, change=change, vcb=vcb)
    p.tj = np.array([tj, tj - 5])
    p.tj_own = np.array([tj - 1, tj - 2])
    return p


def test_a_point_passes_only_within_both_limits_and_settled():
    assert point(2, 0, 0, 5.0, 124.0).ok
    assert not point(2, 0, 0, 5.2, 120.0).ok
    assert not point(2, 0, 0, 4.0, 125.5).ok
    assert not point(2, 0, 0, 4.0, 120.0, change=2.0).ok
    own_hotter = point(2, 0, 0, 4.0, 120.0)
    own_hotter.tj_own = np.array([126.0, 100.0])
    assert not own_hotter.ok


def test_limits_from_points():
    points = [point(1.0, 0, o, 4.0, 110 + o) for o in (0, 3, 6)]
    for offset in (0, 3, 6):
        for vswr in (1.5, 2.0):
            for phase in (0.0, 180.0):
                hot = 110 + offset + 10 * (vswr - 1) + (5 if phase == 180 else 0)
                points.append(point(vswr, phase, offset, 4.0, hot))
    by_offset, by_vswr = ruggedness.limits(points, (0, 3, 6), [1.5, 2.0], [0.0, 180.0])
    assert by_offset[0][0] == 2.0
    assert by_offset[3] == (1.5, {0.0: 2.0, 180.0: 1.5})
    assert by_offset[6] == (1.0, {0.0: 1.5, 180.0: 1.0})
    assert by_vswr == {1.0: 6, 1.5: 3, 2.0: 0}


class Simulator:
    def __init__(self, errors):
        self.errors = list(errors)
        self.calls = []

    def __call__(self, folder, setup, netlist, title, probe, drive, stop, start, holds, load):
        self.calls.append((folder.name, drive, holds))
        if self.errors:
            raise ValueError(self.errors.pop(0))
        return {"time": np.array([0.0, stop])}, 1.5


def retry(monkeypatch, tmp_path, errors):
    simulator = Simulator(errors)
    monkeypatch.setattr(spice, "simulate", simulator)
    setup, core = setup_and_core(tmp_path)
    point = ruggedness.Point(2.0, 90.0, 6.0, drive=6.2)
    held, root = np.array([30.0, 20.0, 5.0]), np.array([25.0, 18.0, 5.0])
    try:
        result = ruggedness.attempt(point, 1, held, root, tmp_path, setup, core, "netlist.sp", "rload rfout 0 50")
    except ValueError as error:
        result = error
    return simulator, point, result, held, root


def test_a_stalled_pass_is_retried_with_a_slow_ramp(monkeypatch, tmp_path):
    simulator, point, (_, state), held, _ = retry(monkeypatch, tmp_path, ["doAnalyses: TRAN:  Timestep too small"])
    assert [c[0] for c in simulator.calls] == ["pass1", "pass1_slow"]
    assert " 1e-10 " in simulator.calls[0][1] and " 5e-10 " in simulator.calls[1][1]
    assert state is held and point.retries == 1 and point.cpu == 1.5


def test_a_second_stall_starts_from_the_matched_point(monkeypatch, tmp_path):
    simulator, point, (_, state), _, root = retry(monkeypatch, tmp_path, ["timestep too small"] * 2)
    assert [c[0] for c in simulator.calls] == ["pass1", "pass1_slow", "pass1_root"]
    assert "(25.0000 - v(xdut.xbias.xq1.t))" in simulator.calls[2][2]
    assert state is root and point.retries == 2


def test_other_failures_and_a_third_stall_are_not_retried(monkeypatch, tmp_path):
    simulator, _, result, _, _ = retry(monkeypatch, tmp_path, ["no such vector t3"])
    assert isinstance(result, ValueError) and len(simulator.calls) == 1
    simulator, point, result, _, _ = retry(monkeypatch, tmp_path, ["timestep too small"] * 3)
    assert isinstance(result, ValueError) and len(simulator.calls) == 3 and point.retries == 3


def base_core():
    cells = [array.Cell("xcb1", "CB", 0, 0), array.Cell("xcb2", "CB", 7, 0), array.Cell("xcb3", "CB", 14, 0),
             array.Cell("xce1", "CE", 0, 7.5)]
    paths = ["xdut.xbias.xq1"] + [f"xdut.xcore.{c.name}" for c in cells]
    return sharing.Core(cells=cells, paths=paths, rth=np.full(5, 11352.0), core=[1, 2, 3, 4], names={},
                        view="schematic", resistance=np.zeros((4, 4)))


def test_summed_base_current_is_positive_out_of_the_cb_bases():
    core = base_core()
    probe = ruggedness.point_probe(core)
    assert [c for c in probe.columns if c.startswith("ib")] == ["ib1", "ib2", "ib3"]
    assert "@q.xdut.xcore.xcb2.qnpn13g2[ib]" in probe.saves

    # 20 whole periods at 60 GHz, with a ripple on one base that averages out
    t = np.linspace(0.0, 20 / spice.F0, 2001)
    data = {"time": t, "ib1": np.full_like(t, 2e-6), "ib2": np.full_like(t, -5e-6),
            "ib3": -1e-6 + 3e-6 * np.sin(2 * np.pi * spice.F0 * t)}
    assert ruggedness.base_out(data, core, t[0], t[-1]) == pytest.approx(4e-6, rel=1e-6)
    data["ib2"] = np.full_like(t, 1e-6)
    assert ruggedness.base_out(data, core, t[0], t[-1]) == pytest.approx(-2e-6, rel=1e-6)


def test_readme_names_the_largest_reverse_sum():
    points = [point(1.0, 0, 0, 4.0, 110), point(3.0, 90, 3, 4.6, 120), point(3.0, 180, 3, 4.5, 119)]
    for p, current in zip(points, (-22e-6, 261e-6, 40e-6)):
        p.base_out = current
    line = ruggedness.base_line(points)
    assert "2 of 3 points" in line and "261.0 uA" in line and "VSWR 3 at 90 deg, +3 dB" in line
    for p in points:
        p.base_out = -abs(p.base_out)
    assert "into the bases at every point, at least 22.0 uA (VSWR 1 at 0 deg, +0 dB)" in ruggedness.base_line(points)


def test_points_table_carries_the_base_current(tmp_path):
    setup, core = setup_and_core(tmp_path)
    done = point(3.0, 90, 3, 4.6, 120)
    done.base_out, done.icc, done.dtemp_own, done.passes = 261e-6, 0.077, np.array([6.2, 4.1]), 2
    failed = ruggedness.Point(4.0, 90, 6, error="timestep too small")
    start = ruggedness.Start(drive=0.827, rise=np.zeros(3), dtemp=np.zeros(2), digest="", view="schematic")
    ruggedness.write_points(tmp_path / "points.csv", [done, failed], setup, core, start)
    header, first, second = [line.split(",") for line in (tmp_path / "points.csv").read_text().splitlines()[1:]]
    assert len(first) == len(second) == len(header) == len(ruggedness.COLUMNS)
    assert first[header.index("cb_base_out_ua")] == "261.00" and second[header.index("cb_base_out_ua")] == ""
