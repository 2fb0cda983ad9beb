import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "loadpull"))

import sweep  # noqa: E402

W = 2 * math.pi * sweep.F0
FEED = sweep.Feed(18.3e-12, 0.11, 67.72e-12, 2.553)

MATCH_OUT = """* cells
.subckt match_in rfin base_lower base_upper feed gnd
lfeed rfin x 1n
.ends match_in
.subckt match_out coll1 coll2 coll3 rfout vcc gnd
""" + "".join(f"""lfline{k} coll{k} fline{k}_r {{18.3p*wire_scale}}
rfline{k} fline{k}_r fline{k} 0.11
lfeed{k} fline{k} feed{k}_q 67.72p
rfeed{k} feed{k}_q vcc 2.553 ; Q = 10
lbline{k} coll{k} bline{k}_r {{14.5p*wire_scale}}
""" for k in (1, 2, 3)) + """xcrf vcc gnd cap_cmim w=36e-6 l=36e-6
.ends match_out
"""


def test_parallel_of_a_capacitive_load():
    z = 1 / (1 / 100 + 1j * W * 50e-15)
    resistance, capacitance = sweep.parallel(z)
    assert resistance == pytest.approx(100, rel=1e-9)
    assert capacitance == pytest.approx(50e-15, rel=1e-9)


def test_parallel_of_an_inductive_load_is_a_negative_capacitance():
    z = 1 / (1 / 80 + 1 / (1j * W * 40e-12))
    resistance, capacitance = sweep.parallel(z)
    assert resistance == pytest.approx(80, rel=1e-9)
    assert capacitance == pytest.approx(-1 / (W ** 2 * 40e-12), rel=1e-9)


def test_parallel_refuses_a_load_without_loss():
    with pytest.raises(ValueError):
        sweep.parallel(-5 + 20j)
    with pytest.raises(ValueError):
        sweep.parallel(30j)


def test_feed_path_read_from_match_out_alone():
    assert sweep.read_feed(MATCH_OUT) == FEED


@pytest.mark.parametrize("old, new", [("rfeed2 feed2_q vcc 2.553 ; Q = 10\n", ""),
                                      ("lfeed3 fline3 feed3_q", "lfeed3 fline2 feed3_q"),
                                      ("lfline1 coll1", "lfline1 coll2"),
                                      ("rfeed1 feed1_q vcc", "rfeed1 feed1_q gnd"),
                                      ("lfeed1 fline1 feed1_q 67.72p", "lfeed1 fline1 feed1_q forty"),
                                      ("{18.3p*wire_scale}", "{18.3p*scale}"),
                                      ("match_out coll1 coll2 coll3", "match_out coll1 coll2")])
def test_feed_path_garbled_fails(old, new):
    assert old in MATCH_OUT
    with pytest.raises(ValueError):
        sweep.read_feed(MATCH_OUT.replace(old, new))


@pytest.mark.parametrize("old, new", [("lfeed2 fline2 feed2_q 67.72p", "lfeed2 fline2 feed2_q 68.5p"),
                                      ("rfeed3 feed3_q vcc 2.553", "rfeed3 feed3_q vcc 2.6"),
                                      ("rfline1 fline1_r fline1 0.11", "rfline1 fline1_r fline1 0.12"),
                                      ("lfline3 coll3 fline3_r {18.3p*wire_scale}",
                                       "lfline3 coll3 fline3_r {20p*wire_scale}")])
def test_feed_paths_that_differ_fail(old, new):
    assert old in MATCH_OUT
    with pytest.raises(ValueError, match="differ between the sections"):
        sweep.read_feed(MATCH_OUT.replace(old, new))


def test_feed_coil_without_match_out_fails():
    with pytest.raises(ValueError):
        sweep.read_feed(MATCH_OUT.split(".subckt match_out")[0])


def supply():
    return 1 / (1 / (0.1 + 1j * W * 0.5e-9) + 1j * W * 2e-12 + 1 / (7 + 1 / (1j * W * 10e-12)))


def coil(inductance):
    return inductance * W / sweep.Q + 1j * W * inductance


# each section's tuner works into the shared 50 Ohm, which is 150 Ohm to each of the three
def test_three_series_c_tuners_share_the_load():
    inductance, capacitance = 360e-12, 27e-15
    section = 1 / (1j * W * capacitance) + 1 / (1 / coil(inductance) + 1 / 150)
    z, loss = sweep.presented("series_c", inductance, capacitance, FEED)
    assert z == pytest.approx(section / 3, rel=1e-9)
    shunt = 1 / (1 / coil(inductance) + 1 / 150)
    assert loss == pytest.approx(-10 * math.log10(abs(shunt) ** 2 / 150 / shunt.real), rel=1e-9)


def test_three_shunt_c_tuners_share_the_load():
    inductance, capacitance = 200e-12, 20e-15
    series = coil(inductance) + 1 / (1j * W * sweep.DC_BLOCK) + 150
    section = 1 / (1j * W * capacitance + 1 / series)
    z, loss = sweep.presented("shunt_c", inductance, capacitance, FEED)
    assert z == pytest.approx(section / 3, rel=1e-9)
    assert loss == pytest.approx(-10 * math.log10(150 / series.real), rel=1e-9)


def test_feed_paths_in_parallel_through_the_supply():
    inductance, capacitance = 200e-12, 20e-15
    alone, _ = sweep.presented("shunt_c", inductance, capacitance, FEED)
    with_feed, _ = sweep.presented("shunt_c", inductance, capacitance, FEED, with_feed=True)
    path = FEED.line_resistance + FEED.resistance + 1j * W * (FEED.line_inductance + FEED.inductance)
    branch = path / 3 + supply()
    assert with_feed == pytest.approx(1 / (1 / alone + 1 / branch), rel=1e-9)


def one_section(tuner):
    """One section's tuner alone, into three times the shared supply and load."""
    elements = [e for e in sweep.tuner_elements(tuner.topology, tuner.inductance, tuner.capacitance, FEED, 1)
                if e[1] != "rl"]
    elements += [("sup", "rl", "vcc", "0", (0.3, 1.5e-9)), ("dec", "cap", "vcc", "0", 2e-12 / 3),
                 ("damp", "rc", "vcc", "0", (21.0, 10e-12 / 3)), ("load", "res", "out", "0", 150.0)]
    return sweep.node_voltages(elements, sweep.F0, ["coll1"])["coll1"]


@pytest.mark.parametrize("target", [30 - 30j, 80 + 10j, 15 - 60j, 11.3 + 3.8j, 48.7 - 11.5j])
def test_designed_tuners_present_their_target(target):
    tuner = sweep.design_tuner(target, FEED)
    assert tuner is not None
    assert tuner.z == pytest.approx(target, abs=0.02)
    assert one_section(tuner) == pytest.approx(3 * target, abs=0.06)
    z_feed, _ = sweep.presented(tuner.topology, tuner.inductance, tuner.capacitance, FEED, with_feed=True)
    assert tuner.z_feed == z_feed


def test_deck_has_a_feed_path_and_a_tuner_for_every_section():
    tuner = sweep.Tuner("series_c", 360e-12, 27e-15, 0j, 0j, 0.0)
    lines = sweep.spice_lines(tuner, FEED).splitlines()
    for k in (1, 2, 3):
        assert f"lfline{k} coll{k} lfline{k}_q 1.83e-11" in lines
        assert f"rfline{k} lfline{k}_q fline{k} 0.11" in lines
        assert f"lfeed{k} fline{k} lfeed{k}_q 6.772e-11" in lines
        assert f"rfeed{k} lfeed{k}_q vcc 2.553" in lines
        assert f"ctune{k} coll{k} out 2.7e-14" in lines
        assert f"ltune{k} out ltune{k}_q 3.6e-10" in lines
    assert len([line for line in lines if not line.startswith("*")]) == 3 * 7


def test_grid_is_the_hexagon_around_its_centre():
    grid = sweep.load_grid()
    assert len(grid) == 37
    assert all(abs(g) < 0.95 for g in map(sweep.gamma, grid))
    gammas = [sweep.gamma(z) for z in grid]
    assert min(abs(g - sweep.GRID_CENTER) for g in gammas) < 1e-9
    assert max(abs(g - sweep.GRID_CENTER) for g in gammas) <= sweep.GRID_RADIUS + 1e-9


def test_grid_spans_the_sectioned_cores_loads():
    grid = sweep.load_grid()
    assert min(abs(z - (21.014 - 20.485j)) for z in grid) < 0.001
    assert min(z.real for z in grid) == pytest.approx(5.05, abs=0.01)
    assert max(z.real for z in grid) == pytest.approx(44.38, abs=0.01)
    assert min(z.imag for z in grid) == pytest.approx(-40.73, abs=0.01)
    assert max(z.imag for z in grid) == pytest.approx(-2.27, abs=0.01)


# optima of single points on the sectioned core, which must lie a pitch or more inside the edge
@pytest.mark.parametrize("optimum", [23.34 - 23.58j, 16.16 - 14.96j])
def test_grid_holds_the_optima_inside_its_edge(optimum):
    assert abs(sweep.gamma(optimum) - sweep.GRID_CENTER) <= sweep.GRID_RADIUS - sweep.GRID_PITCH


def test_optimum_on_the_outer_ring_is_named(tmp_path):
    inner, outer = (sweep.R0 * (1 + g) / (1 - g) for g in (sweep.GRID_CENTER + sweep.GRID_PITCH,
                                                           sweep.GRID_CENTER - sweep.GRID_RADIUS))
    rows = [row(0, 12.0, 9.0), row(1, 11.0, 14.0)]
    for r, z in zip(rows, (inner, outer)):
        r.update(target_r_ohm=f"{z.real:.2f}", target_x_ohm=f"{z.imag:.2f}")
    assert not sweep.on_edge(rows[0]) and sweep.on_edge(rows[1])
    text = " ".join(sweep.readme({"tt": rows}, FEED, 0, 2).split())
    assert "The best PAE at OP1dB at tt lies on the outer ring of the grid" in text


def test_drive_and_windows():
    points = sweep.drive_pwl().split()
    assert float(points[3]) == pytest.approx(math.sqrt(8 * 50 * 1e-3 * 10 ** (-20 / 10)), rel=1e-5)
    windows = sweep.windows()
    assert len(windows) == len(sweep.DRIVE_DBM)
    assert windows[0] == pytest.approx((sweep.STEP - sweep.WINDOW_PERIODS / sweep.F0, sweep.STEP))


def row(point, op1db, pae, status="ok", s22=-10.0, corner="tt"):
    values = {"corner": corner, "point": str(point), "status": status, "note": "" if status == "ok" else "why",
              "target_r_ohm": "30", "target_x_ohm": "-30", "z_r_ohm": "30", "z_x_ohm": "-30",
              "z_feed_r_ohm": "7", "z_feed_x_ohm": "15", "parallel_r_ohm": "41", "parallel_c_ff": "-140",
              "topology": "shunt_c", "tuner_l_ph": "67", "tuner_c_ff": "64", "tuner_loss_db": "0.2",
              "cpu_s": "400"}
    if status == "ok":
        values.update(gain_ss_db="15", pin1db_dbm="-3", op1db_dbm=str(op1db), pae_op1db_pct=str(pae),
                      pout_top_dbm="13", pae_top_pct="12", s22_max_db=str(s22))
    return values


@pytest.mark.parametrize("order", [1, -1])
def test_best_picks_the_highest_of_each_figure(order):
    rows = [row(0, 10.0, 14.0), row(1, 12.0, 9.0), row(2, 0, 0, status="failed")][::order]
    assert sweep.best(rows)["point"] == "1"
    assert sweep.best(rows, "pae_op1db_pct")["point"] == "0"


@pytest.mark.parametrize("order", [1, -1])
def test_best_under_the_s22_limit(order):
    rows = [row(0, 10.0, 14.0, s22=-9.0), row(1, 12.0, 9.0, s22=-5.0)][::order]
    assert sweep.best(rows, s22_limit=-8.0)["point"] == "0"
    assert sweep.best([row(1, 12.0, 9.0, s22=-5.0)], s22_limit=-8.0) is None


def test_near_keeps_the_loads_within_reach_of_the_best():
    rows = [row(0, 12.0, 9.0), row(1, 11.85, 9.0), row(2, 11.7, 9.0), row(3, 0, 0, status="failed")]
    assert [r["point"] for r in sweep.near(rows, "op1db_dbm", 0.2)] == ["0", "1"]


def test_csv_round_trip(tmp_path):
    rows = [row(0, 12.0, 9.0), row(1, 0, 0, status="failed"),
            {"corner": "tt", "point": "2", "target_r_ohm": "5", "target_x_ohm": "80", "status": "unreachable",
             "note": "no tuner"}]
    sweep.write_csv(tmp_path / "tt.csv", rows, "tt, test")
    assert (tmp_path / "tt.csv").read_text().startswith("# generated by loadpull/sweep.py")
    back = sweep.read_csv(tmp_path / "tt.csv")
    assert [r["status"] for r in back] == ["ok", "failed", "unreachable"]
    assert back[0]["op1db_dbm"] == "12.0"


@pytest.mark.parametrize("key, value", [("op1db_dbm", "nan"), ("parallel_c_ff", ""), ("status", "done"),
                                        ("pae_op1db_pct", "high")])
def test_csv_garbled_fails(tmp_path, key, value):
    broken = row(0, 12.0, 9.0)
    broken[key] = value
    sweep.write_csv(tmp_path / "tt.csv", [broken], "tt, test")
    with pytest.raises(ValueError):
        sweep.read_csv(tmp_path / "tt.csv")


def test_csv_missing_column_or_file_fails(tmp_path):
    path = tmp_path / "tt.csv"
    path.write_text("corner,point,status\ntt,0,ok\n")
    with pytest.raises(ValueError):
        sweep.read_csv(path)
    with pytest.raises(OSError):
        sweep.read_csv(tmp_path / "none.csv")


def test_s22_largest_over_the_band(tmp_path):
    lines = ["frequency s22"] + [f"{57e9 + k * 1e9:g} {0.1:g} {0.0:g}" for k in range(sweep.BAND_POINTS)]
    lines[4] = f"{60e9:g} 0.0 -0.5"
    path = tmp_path / "s22.txt"
    path.write_text("\n".join(lines) + "\n")
    assert sweep.read_s22(path) == pytest.approx(20 * math.log10(0.5), abs=1e-9)
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError):
        sweep.read_s22(path)
    path.write_text("\n".join(lines[:-1] + ["66e9 x 0"]) + "\n")
    with pytest.raises(ValueError):
        sweep.read_s22(path)


def test_exit_status_of_the_log(tmp_path):
    path = tmp_path / "sim.log"
    path.write_text("loadpull tt: points_ok=37\nexit status 1\n")
    assert sweep.read_status(path) == 1
    path.write_text("loadpull tt: points_ok=37\n")
    with pytest.raises(ValueError):
        sweep.read_status(path)


def run_folder(tmp_path, corners, s22=-10.0, view="wired", jobs=2):
    for corner in corners:
        folder = tmp_path / "run" / corner
        folder.mkdir(parents=True)
        rows = [row(0, 12.0, 9.0, corner=corner, s22=s22), row(1, 11.0, 14.0, corner=corner, s22=s22)]
        sweep.write_csv(folder / sweep.CSV_NAME, rows, f"{corner}, {view} view, 2 load points")
        (folder / "cells.spice").write_text(MATCH_OUT)
        (folder / "command.log").write_text(
            f"# 2 load points, 2 reachable, feed path of each of 3 sections line 18.3 pH with 0.11 Ohm, "
            f"coil 67.72 pH with 2.553 Ohm, {jobs} runs at once\n")
    (tmp_path / "sim.log").write_text("exit status 0\n")


def gather(tmp_path, *arguments):
    return sweep.main(["gather", "--run", str(tmp_path / "run"), "--log", str(tmp_path / "sim.log"),
                       "--out", str(tmp_path / "out"), *arguments])


def test_gather_writes_the_record(tmp_path):
    run_folder(tmp_path, ["tt", "slow_hot"])
    out = tmp_path / "out"
    status = gather(tmp_path, "--corner", "tt", "--corner", "slow_hot")
    assert status == 0
    text = (out / "README.md").read_text()
    assert text.startswith("<!-- generated by loadpull/sweep.py")
    flat = " ".join(text.split())
    assert "a feed line of 18.3 pH with 0.11 Ohm and a feed coil of 67.72 pH with 2.553 Ohm" in flat
    assert "three times the grid's load" in flat
    assert "| tt | OP1dB | 0 |" in text and "| slow_hot | PAE at OP1dB | 1 |" in text
    assert (out / "tt.csv").is_file() and (out / "contours.png").stat().st_size > 0
    assert "one corner at a time with 2 ngspice runs at once in each, and gathers" in flat
    assert "Every optimum lies inside the outer ring of the grid." in flat


def test_readme_keeps_the_signoff_command_on_one_line(tmp_path):
    run_folder(tmp_path, ["slow_hot"], view="extracted", jobs=1)
    out = tmp_path / "out"
    status = gather(tmp_path, "--corner", "slow_hot", "--make", "make loadpull-extracted")
    assert status == 0
    command = ("`signoff sim records/loadpull.toml run --corner slow_hot --samples 0 -j 1 "
               f"--out {tmp_path.parent}`")
    lines = (out / "README.md").read_text().splitlines()
    assert any(command in line for line in lines)
    assert "with one ngspice run at a time, and gathers" in " ".join(lines)


def test_gather_fails_on_a_missing_corner(tmp_path):
    run_folder(tmp_path, ["tt"])
    status = gather(tmp_path, "--corner", "tt", "--corner", "fast_hot")
    assert status == 1
    assert not (tmp_path / "out" / "README.md").exists()


def test_gather_fails_when_signoff_failed(tmp_path):
    run_folder(tmp_path, ["tt"])
    (tmp_path / "sim.log").write_text("exit status 1\n")
    status = gather(tmp_path, "--corner", "tt")
    assert status == 1


def fake_ngspice(tmp_path, monkeypatch, script):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    path = bin_dir / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")


def point_job(tmp_path):
    tuner = sweep.design_tuner(30 - 30j, FEED)
    job = sweep.Job("tt", 3, 30 - 30j, tuner, tmp_path / "p03")
    template = sweep.Template("* point ${point}\n${tuner}\n.end\n")
    return job, template, {"feed": FEED}


S22_TEXT = "frequency s22\n" + "".join(f"{57e9 + k * 1e9:g} 0.1 0.0\n" for k in range(sweep.BAND_POINTS))


@pytest.mark.parametrize("script, note", [
    ("exit 1\n", "exit status 1"),
    (f"printf '{S22_TEXT}' > s22.txt\nexit 0\n", "wave.txt"),
    (f"printf '{S22_TEXT}' > s22.txt\nprintf 'time emf out icc\\n0 0 0 0.03\\n1e-12 0 0 0.03\\n' > wave.txt\n",
     "stopped"),
])
def test_point_whose_run_breaks_fails(tmp_path, monkeypatch, script, note):
    fake_ngspice(tmp_path, monkeypatch, script)
    job, template, values = point_job(tmp_path)
    sweep.run(job, template, values, 3.0)
    assert job.row["status"] == "failed"
    assert note in job.row["note"]
    assert "lfeed2 fline2 lfeed2_q 6.772e-11" in (job.folder / "deck.sp").read_text()
    assert not (job.folder / "wave.txt").exists()


def test_point_without_tuner_is_unreachable(tmp_path):
    job, template, values = point_job(tmp_path)
    job.tuner = None
    sweep.run(job, template, values, 3.0)
    assert job.row["status"] == "unreachable"
    assert not job.folder.exists()


# a 15 dB amplifier that drops to 13 dB above -6 dBm available, drawing 40 mA
AMPLIFIER = f"""#!{sys.executable}
import sys
import numpy as np
sys.path.insert(0, {str(ROOT / "loadpull")!r})
import sweep
open("s22.txt", "w").write({S22_TEXT!r})
t = np.arange(0, len(sweep.DRIVE_DBM) * sweep.STEP + 20e-12, 0.25e-12)
k = np.minimum((t / sweep.STEP).astype(int), len(sweep.DRIVE_DBM) - 1)
level = np.array(sweep.DRIVE_DBM, dtype=float)[k]
emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10)) * np.sin(2 * np.pi * sweep.F0 * t)
gain = np.where(level <= -6, 15.0, 13.0)
out = emf * np.sqrt(10 ** (gain / 10) / 4)
np.savetxt("wave.txt", np.column_stack([t, emf, out, 0.04 + 0 * t]), header="time emf out icc", comments="")
"""


def test_point_of_a_known_amplifier(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "ngspice").write_text(AMPLIFIER)
    (bin_dir / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    job, template, values = point_job(tmp_path)
    sweep.run(job, template, values, 3.0)
    row = job.row
    assert row["status"] == "ok", row["note"]
    assert float(row["gain_ss_db"]) == pytest.approx(15.0, abs=0.01)
    assert float(row["pin1db_dbm"]) == pytest.approx(-5.25, abs=0.01)
    assert float(row["op1db_dbm"]) == pytest.approx(8.75, abs=0.01)
    assert float(row["pout_top_dbm"]) == pytest.approx(sweep.DRIVE_DBM[-1] + 13.0, abs=0.01)
    pdc = 3.0 * (0.04 + sweep.IREF)
    top = 100 * (10 ** ((sweep.DRIVE_DBM[-1] + 13) / 10) - 10 ** (sweep.DRIVE_DBM[-1] / 10)) * 1e-3 / pdc
    assert float(row["pae_top_pct"]) == pytest.approx(top, abs=0.02)
    assert float(row["s22_max_db"]) == pytest.approx(-20.0, abs=0.01)
    assert float(row["parallel_r_ohm"]) > 0


STALL = "doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = 5e-25: trouble with q1"


def stalling_ngspice(tmp_path, monkeypatch, time):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    first = tmp_path / "first"
    body = AMPLIFIER.split("\n", 1)[1]
    script = (f"#!{sys.executable}\nimport os, sys\nif not os.path.exists({str(first)!r}):\n"
              f"    open({str(first)!r}, 'w').close()\n    print({STALL.format(time=time)!r})\n    sys.exit(1)\n"
              + body)
    (bin_dir / "ngspice").write_text(script)
    (bin_dir / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")


def test_run_stalled_on_its_last_point_is_repeated(tmp_path, monkeypatch):
    stop = len(sweep.DRIVE_DBM) * sweep.STEP + sweep.TAILS[0]
    stalling_ngspice(tmp_path, monkeypatch, f"{stop:g}")
    job, template, values = point_job(tmp_path)
    sweep.run(job, sweep.Template("* ${point} ${tstop}\n${tuner}\n"), values, 3.0)
    assert job.row["status"] == "ok"
    assert "stalled" in job.row["note"]
    stop = len(sweep.DRIVE_DBM) * sweep.STEP + sweep.TAILS[1]
    assert (job.folder / "deck.sp").read_text().startswith(f"* 3 {stop:g}")


def test_run_stalled_inside_the_windows_fails(tmp_path, monkeypatch):
    stalling_ngspice(tmp_path, monkeypatch, "5.5e-09")
    job, template, values = point_job(tmp_path)
    sweep.run(job, template, values, 3.0)
    assert job.row["status"] == "failed"
    assert "exit status 1" in job.row["note"]


def test_gather_names_the_extracted_view(tmp_path):
    run_folder(tmp_path, ["slow_hot"], view="extracted", jobs=8)
    out = tmp_path / "out"
    status = gather(tmp_path, "--corner", "slow_hot", "--make", "make loadpull-extracted")
    assert status == 0
    text = (out / "README.md").read_text()
    assert "# Collector load-pull at 60 GHz, extracted view" in text
    assert "The extracted `pa_core`" in text and "bench/wired.py" not in text
    assert "tt, slow_cold, fast_hot, fast_cold and the low range were not run" in " ".join(text.split())
    assert "extracted view" in (out / "slow_hot.csv").read_text().splitlines()[0]
    assert "with 8 ngspice runs at once, and gathers" in " ".join(text.split())


def test_gather_fails_on_corners_of_two_views(tmp_path):
    run_folder(tmp_path, ["tt"])
    run_folder(tmp_path, ["slow_hot"], view="extracted")
    status = gather(tmp_path, "--corner", "tt", "--corner", "slow_hot")
    assert status == 1
    assert not (tmp_path / "out" / "README.md").exists()


@pytest.mark.parametrize("first", ["", "# generated by loadpull/sweep.py: tt, 2 load points"])
def test_table_without_its_view_fails(tmp_path, first):
    path = tmp_path / "loadpull.csv"
    path.write_text(first + "\ncorner,point\n")
    with pytest.raises(ValueError, match="names no view"):
        sweep.read_view(path)


def test_command_log_without_its_runs_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("# 2 load points, 2 reachable\n")
    with pytest.raises(ValueError, match="runs at once"):
        sweep.read_jobs(path)


@pytest.mark.parametrize("core", ["", ".subckt pa_core base_lower base_upper coll vcc gnd\n.ends pa_core\n"])
def test_extracted_view_needs_the_netlists_pa_core(tmp_path, monkeypatch, capsys, core):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(core + MATCH_OUT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_hot")
    monkeypatch.setenv("SIGNOFF_VDD", "2.85")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    assert sweep.main(["sweep", "--view", "extracted", "--points", "0"]) == 1
    assert "base_lower base_upper coll1 coll2 coll3 vcc core_gnd" in capsys.readouterr().err
    assert not list(tmp_path.glob("p00"))
