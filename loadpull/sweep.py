#!/usr/bin/env python3

import argparse
import csv
import hashlib
import io
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
# appended, so that bench/model.py never hides the model package
sys.path.append(str(ROOT / "bench"))

from measure import power  # noqa: E402

F0 = 60e9
R0 = 50.0
Q = 10.0
IREF = 100e-6

DC_BLOCK = 20e-12

# tuner element ranges
L_RANGE = (1e-12, 1e-9)
C_RANGE = (1e-15, 3e-12)

# drive and timing
# At fast_hot the sectioned core compresses by 1 dB only at 2.3 to 3.3 dBm available on the loads near its
# optimum, so the drive goes on to 5 dBm.
DRIVE_DBM = (-20, -14, -11, -9, -7.5, -6, -4.5, -3, -1.5, 0, 2, 3.5, 5)
# 1 ns steps gave OP1dB and PAE at OP1dB within 0.01 dB and 0.01 % of 1.6 ns steps at one tt load, for
# two thirds of the CPU time
STEP = 1.0e-9
# a 20 ps edge between drive steps stalled ngspice (timestep too small in the CE device) at
# two fast_hot loads, so the amplitude ramps over six periods instead
RAMP = 100e-12
WINDOW_PERIODS = 30
TSTEP = 0.4e-12
TMAX = 0.4e-12
# ngspice can stall on its very last time point (timestep too small at tstop, a 5e-25 s step), seen at one
# load in 37 with either tail. Such a run is repeated with the next, longer tail.
TAILS = (20.2e-12, 27.3e-12, 33.1e-12)

# S22 band
BAND = (57e9, 66e9)
BAND_POINTS = 10
S22_LIMIT = -8.0

CORNERS = ("tt", "slow_hot", "fast_hot")

# load grid, hexagonal in the reflection plane
# The three feed paths in parallel shunt the joined collectors with about 25 pH, so the tuners must be
# capacitive. Single points on the sectioned core put both optima of both views near 30 Ohm with -215 fF at
# the joined collectors (tuners 23.3 - j23.6 Ohm), and the best OP1dB at fast_hot near 22 Ohm with -190 fF
# (16.2 - j15.0 Ohm), so the grid is centred between them.
GRID_CENTER = complex(-0.3, -0.375)
GRID_RADIUS = 0.375
GRID_PITCH = 0.125

TOPOLOGIES = ("series_c", "series_l", "shunt_c", "shunt_l")

TARGET = ("target_r_ohm", "target_x_ohm")
LOAD = ("z_r_ohm", "z_x_ohm", "z_feed_r_ohm", "z_feed_x_ohm", "parallel_r_ohm", "parallel_c_ff")
TUNER = ("tuner_l_ph", "tuner_c_ff", "tuner_loss_db")
FIGURES = ("gain_ss_db", "pin1db_dbm", "op1db_dbm", "pae_op1db_pct", "pout_top_dbm", "pae_top_pct", "s22_max_db")
COLUMNS = ("corner", "point", *TARGET, *LOAD, "topology", *TUNER, *FIGURES, "cpu_s", "status", "note")
STATUSES = ("ok", "unreachable", "failed")
CSV_NAME = "loadpull.csv"


# collector sections and their feed paths in match_out

SECTIONS = (1, 2, 3)
COLLECTORS = tuple(f"coll{section}" for section in SECTIONS)
FEED_PARTS = ("lfline", "rfline", "lfeed", "rfeed")


@dataclass(frozen=True)
class Feed:
    line_inductance: float
    line_resistance: float
    inductance: float
    resistance: float


def feed_value(token):
    """A value of match_out, where an estimated line may scale with wire_scale (1 in point.sp)."""
    import wired

    scaled = re.fullmatch(r"\{\s*([^{}*\s]+)\s*\*\s*wire_scale\s*\}", token, flags=re.I)
    return wired.number(scaled[1] if scaled else token)


def read_feed(netlist):
    """The feed path of one collector section of match_out, which must be the same in all three."""
    import wired

    ports, body = wired.subckt(netlist, "match_out")
    missing = [port for port in (*COLLECTORS, "vcc") if port not in ports]
    if missing:
        raise ValueError(f"match_out has no port {', '.join(missing)}")
    lines = {line.split()[0].lower(): line.split() for line in body}
    feeds = {}
    for section in SECTIONS:
        names = [f"{part}{section}" for part in FEED_PARTS]
        for name in names:
            if name not in lines or len(lines[name]) != 4:
                raise ValueError(f"match_out has no two-node {name} line")
        nodes = [[node.lower() for node in lines[name][1:3]] for name in names]
        chained = all(nodes[k][1] == nodes[k + 1][0] for k in range(len(nodes) - 1))
        if not chained or nodes[0][0] != f"coll{section}" or nodes[-1][1] != "vcc":
            raise ValueError(f"{', '.join(names)} of match_out no longer run from coll{section} to vcc in series")
        feed = Feed(*(feed_value(lines[name][3]) for name in names))
        if not (feed.line_inductance >= 0 and feed.line_resistance >= 0 and feed.inductance > 0
                and feed.resistance >= 0):
            raise ValueError(f"match_out feed path of coll{section}: {' '.join(lines[name][3] for name in names)}")
        feeds[section] = feed
    if len(set(feeds.values())) != 1:
        listed = "; ".join(f"coll{section} {describe_feed(feed)}" for section, feed in feeds.items())
        raise ValueError(f"the feed paths of match_out differ between the sections ({listed})")
    return feeds[SECTIONS[0]]


def describe_feed(feed):
    return (f"line {feed.line_inductance * 1e12:.4g} pH with {feed.line_resistance:.3g} Ohm, "
            f"coil {feed.inductance * 1e12:.4g} pH with {feed.resistance:.4g} Ohm")


def coil_resistance(inductance):
    return 2 * math.pi * F0 * inductance / Q


# tuner network

def tuner_elements(topology, inductance, capacitance, feed, section):
    """Elements (name, kind, node, node, value) of one section, from its collector to the shared load node."""
    coll, mid = f"coll{section}", f"mid{section}"
    parts = [(f"fline{section}", "rl", coll, f"fline{section}", (feed.line_resistance, feed.line_inductance)),
             (f"feed{section}", "rl", f"fline{section}", "vcc", (feed.resistance, feed.inductance))]
    tune, block = f"tune{section}", f"block{section}"
    if topology == "series_c":
        parts += [(tune, "cap", coll, "out", capacitance), (tune, "coil", "out", "0", inductance)]
    elif topology == "series_l":
        parts += [(tune, "coil", coll, mid, inductance), (tune, "cap", mid, "0", capacitance),
                  (block, "cap", mid, "out", DC_BLOCK)]
    elif topology == "shunt_c":
        parts += [(tune, "cap", coll, "0", capacitance), (tune, "coil", coll, mid, inductance),
                  (block, "cap", mid, "out", DC_BLOCK)]
    elif topology == "shunt_l":
        # the shunt coil returns to the decoupled supply, so it needs no dc block of its own
        parts += [(tune, "coil", coll, "vcc", inductance), (tune, "cap", coll, "out", capacitance)]
    else:
        raise ValueError(f"unknown topology {topology}")
    return parts


# supply feed, decoupling and load, as in point.sp
FIXED = [("sup", "rl", "vcc", "0", (0.1, 0.5e-9)),
         ("dec", "cap", "vcc", "0", 2e-12),
         ("damp", "rc", "vcc", "0", (7.0, 10e-12)),
         ("load", "res", "out", "0", R0)]


def network(topology, inductance, capacitance, feed, with_feed=True):
    """Every section's feed path and tuner, joined at the supply and at the load."""
    elements = [element for section in SECTIONS
                for element in tuner_elements(topology, inductance, capacitance, feed, section)]
    if not with_feed:
        elements = [e for e in elements if not e[0].startswith(("fline", "feed"))]
    return elements + FIXED


def impedance(kind, value, frequency):
    w = 2 * math.pi * frequency
    if kind == "coil":
        return coil_resistance(value) + 1j * w * value
    if kind == "cap":
        return 1 / (1j * w * value)
    if kind == "res":
        return complex(value)
    if kind == "rl":
        return value[0] + 1j * w * value[1]
    if kind == "rc":
        return value[0] + 1 / (1j * w * value[1])
    raise ValueError(kind)


def node_voltages(elements, frequency, inject):
    """Node voltages for 1 A injected at each node of inject."""
    nodes = sorted({node for element in elements for node in element[2:4]} - {"0"})
    index = {name: i for i, name in enumerate(nodes)}
    y = np.zeros((len(nodes), len(nodes)), dtype=complex)
    for _, kind, a, b, value in elements:
        g = 1 / impedance(kind, value, frequency)
        for node in (a, b):
            if node != "0":
                y[index[node], index[node]] += g
        if a != "0" and b != "0":
            y[index[a], index[b]] -= g
            y[index[b], index[a]] -= g
    drive = np.zeros(len(nodes), dtype=complex)
    for node in inject:
        drive[index[node]] = 1
    return dict(zip(nodes, np.linalg.solve(y, drive)))


def presented(topology, inductance, capacitance, feed, with_feed=False):
    """Impedance at the three collectors joined and the tuners' loss in dB, without the feed paths unless
    with_feed. Each section sees three times this impedance at its own port."""
    v = node_voltages(network(topology, inductance, capacitance, feed, with_feed), F0, COLLECTORS)
    sections = [v[node] for node in COLLECTORS]
    z = sum(sections) / len(SECTIONS) ** 2
    efficiency = (abs(v["out"]) ** 2 / R0) / sum(section.real for section in sections)
    return z, -10 * math.log10(efficiency)


def parallel(z, frequency=F0):
    """Parallel resistance and capacitance of an impedance; a negative capacitance is inductive."""
    y = 1 / complex(z)
    if not y.real > 0:
        raise ValueError(f"{z:.4g} Ohm has no positive parallel resistance")
    return 1 / y.real, y.imag / (2 * math.pi * frequency)


def gamma(z):
    return (z - R0) / (z + R0)


def solve_topology(topology, target, feed):
    """Lossy element values of one section's tuner presenting target at the joined collectors; a list of (L, C)."""
    goal = gamma(target)

    def residual(x):
        z, _ = presented(topology, math.exp(x[0]), math.exp(x[1]), feed)
        d = gamma(z) - goal
        return np.array([d.real, d.imag])

    found = []
    count = len(SECTIONS)
    for l_start in (15e-12, 60e-12, 250e-12):
        for c_start in (15e-15, 60e-15, 250e-15, 1e-12):
            # each section's tuner works into three times the load
            x = np.log([l_start * count, c_start / count])
            for _ in range(60):
                r = residual(x)
                if np.hypot(*r) < 1e-9:
                    break
                jac = np.empty((2, 2))
                for k in range(2):
                    dx = np.zeros(2)
                    dx[k] = 1e-6
                    jac[:, k] = (residual(x + dx) - r) / 1e-6
                try:
                    step = np.linalg.solve(jac, -r)
                except np.linalg.LinAlgError:
                    break
                step *= min(1.0, 0.7 / max(np.abs(step).max(), 1e-30))
                x = x + step
                if not np.all(np.abs(x) < 60):
                    break
            if not (np.all(np.isfinite(x)) and np.hypot(*residual(x)) < 1e-7):
                continue
            inductance, capacitance = np.exp(x)
            if not (L_RANGE[0] <= inductance <= L_RANGE[1] and C_RANGE[0] <= capacitance <= C_RANGE[1]):
                continue
            if all(abs(inductance / l - 1) > 1e-4 or abs(capacitance / c - 1) > 1e-4 for l, c in found):
                found.append((inductance, capacitance))
    return found


def rounded(value):
    return float(f"{value:.5g}")


@dataclass
class Tuner:
    topology: str
    inductance: float
    capacitance: float
    z: complex
    z_feed: complex
    loss_db: float


def design_tuner(target, feed):
    """The least lossy solution over every topology, or None if no topology reaches target."""
    best = None
    for topology in TOPOLOGIES:
        for inductance, capacitance in solve_topology(topology, target, feed):
            inductance, capacitance = rounded(inductance), rounded(capacitance)
            z, loss = presented(topology, inductance, capacitance, feed)
            if best is None or loss < best.loss_db:
                z_feed, _ = presented(topology, inductance, capacitance, feed, with_feed=True)
                best = Tuner(topology, inductance, capacitance, z, z_feed, loss)
    return best


def spice_lines(tuner, feed):
    lines = []
    for section in SECTIONS:
        lines.append(f"* section {section}")
        for name, kind, a, b, value in tuner_elements(tuner.topology, tuner.inductance, tuner.capacitance, feed,
                                                      section):
            if kind == "rl":
                lines.append(f"l{name} {a} l{name}_q {value[1]:.6g}")
                lines.append(f"r{name} l{name}_q {b} {value[0]:.6g}")
            elif kind == "coil":
                lines.append(f"l{name} {a} l{name}_q {value:.5g}")
                lines.append(f"r{name} l{name}_q {b} {coil_resistance(value):.5g}")
            else:
                lines.append(f"c{name} {a} {b} {value:.5g}")
    return "\n".join(lines)


def load_grid():
    """Target impedances on a hexagonal grid of reflection coefficients."""
    targets = []
    rows = int(GRID_RADIUS / (GRID_PITCH * math.sqrt(3) / 2)) + 1
    for row in range(-rows, rows + 1):
        offset = GRID_PITCH / 2 if row % 2 else 0.0
        columns = int(GRID_RADIUS / GRID_PITCH) + 2
        for column in range(-columns, columns + 1):
            g = GRID_CENTER + complex(column * GRID_PITCH + offset, row * GRID_PITCH * math.sqrt(3) / 2)
            if abs(g - GRID_CENTER) <= GRID_RADIUS + 1e-9 and abs(g) < 0.95:
                targets.append(R0 * (1 + g) / (1 - g))
    targets.sort(key=lambda z: (round(z.real, 6), round(z.imag, 6)))
    return targets


# one ngspice run

def drive_pwl():
    points = ["0 0"]
    for k, level in enumerate(DRIVE_DBM):
        amplitude = math.sqrt(8 * R0 * 1e-3 * 10 ** (level / 10))
        points.append(f"{k * STEP + RAMP:.6g} {amplitude:.6g}")
        points.append(f"{(k + 1) * STEP:.6g} {amplitude:.6g}")
    return " ".join(points)


def windows():
    return [((k + 1) * STEP - WINDOW_PERIODS / F0, (k + 1) * STEP) for k in range(len(DRIVE_DBM))]


@dataclass
class Job:
    corner: str
    point: int
    target: complex
    tuner: Tuner | None
    folder: Path
    row: dict = field(default_factory=dict)


def read_s22(path):
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path.name}: non-numeric field") from None
    if table.ndim != 2 or table.shape[1] != 3 or len(table) != BAND_POINTS:
        raise ValueError(f"{path.name}: expected {BAND_POINTS} rows of frequency, re, im")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path.name}: NaN or infinite value")
    return float(np.max(20 * np.log10(np.abs(table[:, 1] + 1j * table[:, 2]))))


def stalled_at_stop(log, stop):
    """Whether ngspice gave up only on the last point of the transient, after every window."""
    found = re.findall(r"Timestep too small; time = ([-+.0-9eE]+)", log)
    return len(found) == 1 and abs(float(found[0]) - stop) <= 1e-12


def tuner_columns(tuner):
    resistance, capacitance = parallel(tuner.z_feed)
    return {"z_r_ohm": f"{tuner.z.real:.2f}", "z_x_ohm": f"{tuner.z.imag:.2f}",
            "z_feed_r_ohm": f"{tuner.z_feed.real:.2f}", "z_feed_x_ohm": f"{tuner.z_feed.imag:.2f}",
            "parallel_r_ohm": f"{resistance:.2f}", "parallel_c_ff": f"{capacitance * 1e15:.2f}",
            "topology": tuner.topology, "tuner_l_ph": f"{tuner.inductance * 1e12:.3f}",
            "tuner_c_ff": f"{tuner.capacitance * 1e15:.3f}", "tuner_loss_db": f"{tuner.loss_db:.3f}"}


def run(job, template, values, vdd):
    row = {"corner": job.corner, "point": job.point,
           "target_r_ohm": f"{job.target.real:.2f}", "target_x_ohm": f"{job.target.imag:.2f}"}
    job.row = row
    if job.tuner is None:
        row.update(status="unreachable", note="no two-element tuner within the element ranges")
        return job
    row.update(tuner_columns(job.tuner))

    if job.folder.exists():
        shutil.rmtree(job.folder)
    job.folder.mkdir(parents=True)
    cpu = 0.0
    notes = []
    for tail in TAILS:
        stop = len(DRIVE_DBM) * STEP + tail
        deck = template.substitute(values, point=job.point, tuner=spice_lines(job.tuner, values["feed"]),
                                   tstop=f"{stop:g}")
        (job.folder / "deck.sp").write_text(deck)
        with open(job.folder / "ngspice.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=job.folder, stdin=subprocess.DEVNULL,
                                       stdout=log, stderr=subprocess.STDOUT)
            # wait4 rather than wait, to get the child's own cpu time
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        cpu += usage.ru_utime + usage.ru_stime
        if process.returncode == 0 or not stalled_at_stop((job.folder / "ngspice.log").read_text(), stop):
            break
        notes.append(f"stalled at its stop time {stop:g} s")
    row["cpu_s"] = f"{cpu:.1f}"

    wave = job.folder / "wave.txt"
    try:
        if process.returncode != 0:
            raise ValueError(f"ngspice exit status {process.returncode}")
        s22 = read_s22(job.folder / "s22.txt")
        data = power.read_wrdata(wave)
        if data["time"][-1] < windows()[-1][1]:
            raise ValueError(f"the transient stopped at {data['time'][-1]:g} s")
        steps = power.analyse(data, windows(), F0, vdd, IREF)
        gain = power.gain_ss_db(steps)
        compression = power.compression(steps, 1.0)
        top = steps[-1]
        figures = [gain, top.pout_dbm, top.pae_pct, s22]
        row.update(gain_ss_db=f"{gain:.3f}", pout_top_dbm=f"{top.pout_dbm:.3f}",
                   pae_top_pct=f"{top.pae_pct:.2f}", s22_max_db=f"{s22:.2f}")
        if compression is None:
            raise ValueError(f"no 1 dB compression up to {DRIVE_DBM[-1]} dBm available")
        figures += [compression.pavs_dbm, compression.pout_dbm, compression.pae_pct]
        row.update(pin1db_dbm=f"{compression.pavs_dbm:.3f}", op1db_dbm=f"{compression.pout_dbm:.3f}",
                   pae_op1db_pct=f"{compression.pae_pct:.2f}")
        if not all(math.isfinite(v) for v in figures):
            raise ValueError("NaN in the figures")
        row.update(status="ok", note="; ".join(notes))
    except (OSError, ValueError) as exc:
        row.update(status="failed", note="; ".join([*notes, str(exc).replace(str(job.folder) + "/", "")]))
    # the waveform is a few megabytes a point and is read only here
    wave.unlink(missing_ok=True)
    return job


# one corner inside signoff

def sweep(args):
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    import core_sparam

    text = netlist.read_text()
    feed = read_feed(text)
    if args.view == "wired":
        core, name = core_sparam.wired_core(text, args.table)
        if name != "pa_core_wired":
            raise ValueError(f"the wired core is named {name}")
    else:
        # the netlist's own pa_core, as signoff extracted it
        ports = f"base_lower base_upper {' '.join(COLLECTORS)} vcc core_gnd"
        if not re.search(rf"^\.subckt pa_core {ports}\s*$", text, flags=re.M | re.I):
            raise ValueError(f"the netlist holds no pa_core with the ports {ports}")
        core, name = "", "pa_core"
    values = {"view": args.view, "core_name": name, "corner": corner, "header": header, "netlist": netlist, "core": core,
              "ground": core_sparam.ground_return(), "feed": feed, "drive": drive_pwl(), "f0": f"{F0:g}",
              "ac_points": BAND_POINTS, "ac_start": f"{BAND[0]:g}", "ac_stop": f"{BAND[1]:g}",
              "tstep": f"{TSTEP:g}", "tmax": f"{TMAX:g}"}
    template = Template((Path(__file__).parent / "point.sp").read_text())

    grid = load_grid()
    points = range(len(grid)) if args.points is None else args.points
    if any(not 0 <= point < len(grid) for point in points):
        raise ValueError(f"the grid holds points 0 to {len(grid) - 1}")
    targets = [grid[point] for point in points]
    tuners = [design_tuner(z, feed) for z in targets]
    jobs = [Job(corner, point, target, tuner, folder / f"p{point:02d}")
            for point, target, tuner in zip(points, targets, tuners)]
    for path in (netlist, ROOT / "circuit" / "pa_core.sp", ROOT / "circuit" / "pa60.sp", Path(args.table)):
        print(f"# {path.name} sha256 {hashlib.sha256(path.read_bytes()).hexdigest()[:16]}")
    print(f"# {len(targets)} load points, {sum(t is not None for t in tuners)} reachable, feed path of each of "
          f"{len(SECTIONS)} sections {describe_feed(feed)}, {args.jobs} runs at once")

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = [job.row for job in pool.map(lambda job: run(job, template, values, vdd), jobs)]
    write_csv(folder / CSV_NAME, rows, f"{corner}, {args.view} view, {len(rows)} load points")

    failures = [r for r in rows if r["status"] == "failed"]
    for r in failures:
        print(f"# point {r['point']} failed: {r['note']}")
    print(f"points_ok = {sum(r['status'] == 'ok' for r in rows)}")
    print(f"points_failed = {len(failures)}")
    print(f"cpu_ngspice_s = {sum(float(r['cpu_s']) for r in rows if r.get('cpu_s')):.1f}")
    for label, key, figure in (("OP1dB", "op1db_dbm", "op1db_best_dbm"),
                               ("PAE at OP1dB", "pae_op1db_pct", "pae_op1db_best_pct")):
        top = best(rows, key)
        if top:
            print(f"# best {label}: {describe(top)}")
            print(f"{figure} = {number(top, key):.3f}")
    return 1 if failures or not any(r["status"] == "ok" for r in rows) else 0


# results

def write_csv(path, rows, what):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by loadpull/sweep.py: {what}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: row.get(name, "") for name in COLUMNS})


def read_csv(path):
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise ValueError(f"{path}: expected the columns {','.join(COLUMNS)}")
    rows = list(reader)
    if not rows:
        raise ValueError(f"{path}: no load points")
    for row in rows:
        if None in row or None in row.values():
            raise ValueError(f"{path}: point {row.get('point')}: wrong number of fields")
        if row["status"] not in STATUSES:
            raise ValueError(f"{path}: point {row['point']}: unknown status {row['status']!r}")
        needed = TARGET
        if row["status"] != "unreachable":
            needed += LOAD + TUNER + ("cpu_s",)
        if row["status"] == "ok":
            needed += FIGURES
        for key in needed:
            try:
                value = float(row[key])
            except ValueError:
                raise ValueError(f"{path}: point {row['point']}: {key} is not a number: {row[key]!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: point {row['point']}: {key} is {row[key]}")
    return rows


def number(row, name):
    return float(row[name])


def best(rows, key="op1db_dbm", s22_limit=None):
    """The ok row of the highest key, optionally among rows meeting the S22 limit."""
    candidates = [r for r in rows if r["status"] == "ok"
                  and (s22_limit is None or number(r, "s22_max_db") <= s22_limit)]
    return max(candidates, key=lambda r: number(r, key), default=None)


def near(rows, key, within):
    """The ok rows whose key lies within the given distance of the best."""
    top = best(rows, key)
    if top is None:
        return []
    return [r for r in rows if r["status"] == "ok" and number(r, key) >= number(top, key) - within]


def describe(row):
    return (f"Z = {number(row, 'z_r_ohm'):.1f} {number(row, 'z_x_ohm'):+.1f}j Ohm (point {row['point']}), "
            f"{number(row, 'parallel_r_ohm'):.1f} Ohm || {number(row, 'parallel_c_ff'):.1f} fF with the feed paths, "
            f"OP1dB {number(row, 'op1db_dbm'):.2f} dBm, PAE {number(row, 'pae_op1db_pct'):.1f} %, "
            f"gain {number(row, 'gain_ss_db'):.2f} dB, S22 {number(row, 's22_max_db'):.1f} dB")


def smith_axes(axes):
    t = np.linspace(0, 2 * np.pi, 361)
    axes.plot(np.cos(t), np.sin(t), color="0.3", lw=0.8)
    axes.axhline(0, color="0.7", lw=0.5)
    for r in (0.2, 0.5, 1, 2):
        center, radius = r / (1 + r), 1 / (1 + r)
        axes.plot(center + radius * np.cos(t), radius * np.sin(t), color="0.8", lw=0.5)
    for x in (0.2, 0.5, 1, 2):
        for sign in (1, -1):
            z = 1j * sign * x + np.logspace(-3, 3, 400)
            g = (z - 1) / (z + 1)
            axes.plot(g.real, g.imag, color="0.8", lw=0.5)
    axes.set_aspect("equal")
    span = GRID_RADIUS + 0.12
    axes.set_xlim(GRID_CENTER.real - span, GRID_CENTER.real + span)
    axes.set_ylim(GRID_CENTER.imag - span, GRID_CENTER.imag + span)
    axes.set_xticks([])
    axes.set_yticks([])


def plot(path, results, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.tri import Triangulation
    from PIL import Image

    figure, panels = plt.subplots(1, len(results), figsize=(4.0 * len(results), 5.0), squeeze=False)
    for axes, (name, rows) in zip(panels[0], results.items()):
        smith_axes(axes)
        axes.set_title(name, fontsize=10)
        for r in rows:
            g = gamma(complex(number(r, "target_r_ohm"), number(r, "target_x_ohm")))
            style = {"ok": (".", "0.2"), "unreachable": ("x", "0.6")}.get(r["status"], ("x", "red"))
            axes.plot(g.real, g.imag, style[0], ms=3, color=style[1])
        ok = [r for r in rows if r["status"] == "ok"]
        triangles = None
        if len(ok) >= 4:
            g = np.array([gamma(complex(number(r, "z_r_ohm"), number(r, "z_x_ohm"))) for r in ok])
            triangles = Triangulation(g.real, g.imag)
            corners = g[triangles.triangles]
            edges = np.abs(corners - np.roll(corners, 1, axis=1)).max(axis=1)
            triangles.set_mask(edges > 1.5 * GRID_PITCH)
        # a few scattered points leave every triangle masked, which tricontour refuses
        if triangles is not None and not triangles.mask.all():
            op1db = np.array([number(r, "op1db_dbm") for r in ok])
            pae = np.array([number(r, "pae_op1db_pct") for r in ok])
            lines = axes.tricontour(triangles, op1db, levels=np.arange(np.floor(op1db.min()), op1db.max(), 0.5),
                                    colors="tab:blue", linewidths=0.8)
            axes.clabel(lines, fontsize=6, fmt="%.1f")
            lines = axes.tricontour(triangles, pae, levels=np.arange(0, pae.max(), 2), colors="tab:orange",
                                    linewidths=0.8, linestyles="dashed")
            axes.clabel(lines, fontsize=6, fmt="%.0f %%")
        for key, marker in (("op1db_dbm", "*"), ("pae_op1db_pct", "D")):
            top = best(rows, key)
            if top:
                g = gamma(complex(number(top, "z_r_ohm"), number(top, "z_x_ohm")))
                axes.plot(g.real, g.imag, marker, ms=8 if marker == "*" else 5,
                          color="tab:blue" if marker == "*" else "tab:orange")
        limited = best(rows, s22_limit=S22_LIMIT)
        if limited:
            g = gamma(complex(number(limited, "z_r_ohm"), number(limited, "z_x_ohm")))
            axes.plot(g.real, g.imag, "s", ms=6, mfc="none", color="tab:green")
    caption = [title, "tuners' impedance at the joined collectors without the feed paths, 50 Ohm Smith chart",
               "OP1dB in dBm (solid), PAE at OP1dB in % (dashed), best OP1dB (star), best PAE at OP1dB (diamond), "
               f"best OP1dB with S22 <= {S22_LIMIT:g} dB (square)"]
    # about 70 characters of 7 point text fit under one panel
    caption = [wrapped for line in caption for wrapped in textwrap.wrap(line, 70 * len(results))]
    figure.text(0.5, 0.015, "\n".join(caption), ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.03 * len(caption), 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=75)
    plt.close(figure)
    # a 64-colour palette keeps the chart near a third of its rgba size
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


# record of every corner

def read_view(path):
    """The view (wired or extracted) that the sweep names in its table's first line."""
    lines = Path(path).read_text().splitlines()
    found = re.match(r"# generated by loadpull/sweep\.py[^:]*: \S+, (wired|extracted) view, \d+ load points$",
                     lines[0] if lines else "")
    if not found:
        raise ValueError(f"{path}: the first line names no view")
    return found[1]


def read_jobs(path):
    """The ngspice runs at once that the sweep prints in its command log."""
    found = re.findall(r"^# \d+ load points, .*, (\d+) runs at once$", Path(path).read_text(), flags=re.M)
    if len(found) != 1:
        raise ValueError(f"{path}: no single line gives the runs at once")
    return int(found[0])


def read_status(path):
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("exit status "):
        raise ValueError(f"{path}: the last line is not signoff's exit status")
    try:
        return int(lines[-1].split()[-1])
    except ValueError:
        raise ValueError(f"{path}: unreadable exit status {lines[-1]!r}") from None


def span(rows, key, unit):
    values = sorted(number(r, key) for r in rows)
    if values[0] == values[-1]:
        return f"{values[0]:.0f} {unit}"
    return f"{values[0]:.0f} to {values[-1]:.0f} {unit}"


def breadth(rows, key, within):
    close = near(rows, key, within)
    count = f"{len(close)} load" + ("s" if len(close) > 1 else "")
    return (f"{count}, {span(close, 'z_r_ohm', 'Ohm')} with {span(close, 'z_x_ohm', 'Ohm')} reactance, "
            f"or {span(close, 'parallel_r_ohm', 'Ohm')} with {span(close, 'parallel_c_ff', 'fF')}")


def on_edge(row):
    """Whether a point lies on the grid's outer ring."""
    g = gamma(complex(number(row, "target_r_ohm"), number(row, "target_x_ohm")))
    return abs(g - GRID_CENTER) > GRID_RADIUS - GRID_PITCH / 2


def worst_corner_choice(results):
    """The point whose lowest OP1dB over the corners is highest, among points ok at every corner."""
    by_point = {}
    for rows in results.values():
        for r in rows:
            by_point.setdefault(r["point"], []).append(r)
    common = [rs for rs in by_point.values() if len(rs) == len(results) and all(r["status"] == "ok" for r in rs)]
    chosen = max(common, key=lambda rs: min(number(r, "op1db_dbm") for r in rs), default=None)
    return None if chosen is None else min(chosen, key=lambda r: number(r, "op1db_dbm"))


def series(row, r_key="z_r_ohm", x_key="z_x_ohm"):
    x = number(row, x_key)
    return f"{number(row, r_key):.1f} {'-' if x < 0 else '+'} j{abs(x):.1f} Ohm"


def shunt(row):
    return f"{number(row, 'parallel_r_ohm'):.1f} Ohm with {number(row, 'parallel_c_ff'):.1f} fF"


# code spans are kept on one line
def paragraph(text):
    pieces = text.split("`")
    pieces[1::2] = [piece.replace(" ", "\0") for piece in pieces[1::2]]
    return textwrap.fill("`".join(pieces), width=110, break_on_hyphens=False,
                         break_long_words=False).replace("\0", " ")


CORE_TEXT = {
    "wired": "The wired core of `bench/wired.py` (the schematic `pa_core` with every path of `layout/wiring.csv` "
             "as its resistance and inductance, and every extracted capacitor between its own two nets)",
    "extracted": "The extracted `pa_core` of signoff's netlist (the drawn core extracted by Magic, capacitance "
                 "only, each net one node)",
}
ALL_CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold")


def readme(results, feed, status, grid_size, at_once=1, view="wired", make="make loadpull", bench="loadpull",
           out="build/signoff/loadpull", runs=2):
    corners = list(results)
    first = results[corners[0]]
    center = f"{GRID_CENTER.real:g} {'-' if GRID_CENTER.imag < 0 else '+'} j{abs(GRID_CENTER.imag):g}"
    text = [
        f"<!-- generated by loadpull/sweep.py gather ({make}) -->",
        f"# Collector load-pull at 60 GHz, {view} view",
        "",
        paragraph(
            f"{CORE_TEXT[view]} is loaded "
            f"at its three collector sections (`{'`, `'.join(COLLECTORS)}`) by lumped two-element "
            "tuners in place of `match_out`. Every section has its own copy of the tuner, which presents three "
            "times the grid's load at the section's port, and the three tuner outputs join at the 50 Ohm load, so "
            "the joined collectors see the grid's load. Every section also keeps its feed path of `match_out`, "
            f"a feed line of {feed.line_inductance * 1e12:.4g} pH with {feed.line_resistance:.3g} Ohm and a feed "
            f"coil of {feed.inductance * 1e12:.4g} pH with {feed.resistance:.4g} Ohm to VCC, as in signoff's "
            "netlist. Every tuner coil has the series resistor for Q = 10 at 60 GHz. `match_in`, `ce_bias` and "
            "`feedback` are those of the netlist, and `feedback` is driven from the load node, which stands for "
            "`rfout`. VCC is fed through 0.5 nH and 0.1 Ohm and decoupled by 2 pF and by 10 pF with 7 Ohm on the "
            "core's ground, and the core returns to ground through the 0.6 pH and 2 mOhm of `circuit/pa60.sp`. "
            "An EMF behind 50 Ohm "
            "drives `match_in`."),
        "",
        paragraph(
            f"Each load point is one transient whose available power steps from {DRIVE_DBM[0]:g} to "
            f"{DRIVE_DBM[-1]:+g} dBm in {len(DRIVE_DBM)} steps of {STEP * 1e9:g} ns, measured by "
            f"`measure/power.py` over the last {WINDOW_PERIODS} periods of each step. OP1dB and PAE are taken "
            "at the 50 Ohm load, so they include the tuners' loss. S22 is an AC estimate at the load port from "
            f"{BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz with the tuners as the output match. The grid holds "
            f"{grid_size} points, hexagonal in the reflection plane with a pitch of {GRID_PITCH:g} within "
            f"{GRID_RADIUS:g} of {center}, and spans {span(first, 'target_r_ohm', 'Ohm')} with "
            f"{span(first, 'target_x_ohm', 'Ohm')} reactance. `contours.png` draws OP1dB and PAE at OP1dB over "
            "the tuners' impedance at each corner, and `CORNER.csv` lists every point."),
        "",
        "## Optimum loads",
        "",
        paragraph(
            "The tuner impedance is that of the three tuners at the joined collectors without the feed paths, "
            "and each section's port sees three times it. The collector load is the tuners with the three feed "
            "paths in parallel, at the joined collectors, given in series form and as a parallel R and C, where "
            "a negative C is an inductive susceptance. The tuner elements of `CORNER.csv` are those of one "
            "section."),
        "",
        "| corner | optimum | point | tuner | collector load | parallel form | gain | OP1dB | PAE at OP1dB | S22 |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, rows in results.items():
        for label, key in (("OP1dB", "op1db_dbm"), ("PAE at OP1dB", "pae_op1db_pct")):
            r = best(rows, key)
            if r is None:
                text.append(f"| {corner} | {label} | none | | | | | | | |")
                continue
            text.append(
                f"| {corner} | {label} | {r['point']} | {series(r)} | {series(r, 'z_feed_r_ohm', 'z_feed_x_ohm')} "
                f"| {shunt(r)} | {number(r, 'gain_ss_db'):.2f} dB | {number(r, 'op1db_dbm'):.2f} dBm "
                f"| {number(r, 'pae_op1db_pct'):.1f} % | {number(r, 's22_max_db'):.1f} dB |")

    text += ["", paragraph(
        "The breadth of each optimum is given by the loads whose OP1dB lies within 0.2 dB of the best, and by "
        "those whose PAE at OP1dB lies within 1 percentage point of the best, as tuner impedance and as the "
        "parallel form at the joined collectors."), "",
        "| corner | OP1dB within 0.2 dB | PAE at OP1dB within 1 point |", "|---|---|---|"]
    for corner, rows in results.items():
        if best(rows) is not None:
            text.append(f"| {corner} | {breadth(rows, 'op1db_dbm', 0.2)} | {breadth(rows, 'pae_op1db_pct', 1.0)} |")

    notes = []
    edge = sorted({f"{label} at {corner}" for corner, rows in results.items()
                   for label, key in (("OP1dB", "op1db_dbm"), ("PAE at OP1dB", "pae_op1db_pct"))
                   if best(rows, key) is not None and on_edge(best(rows, key))})
    if edge:
        notes.append(f"The best {' and '.join(edge)} {'lie' if len(edge) > 1 else 'lies'} on the outer ring of "
                     "the grid, so the grid must be moved toward it before the optimum can be read.")
    else:
        notes.append("Every optimum lies inside the outer ring of the grid.")
    choice = worst_corner_choice(results)
    if choice is not None and len(results) > 1:
        notes.append(
            f"Over the {len(results)} corners, point {choice['point']} ({series(choice)}, or {shunt(choice)} at "
            f"the joined collectors) gives the highest OP1dB at the worst corner, {number(choice, 'op1db_dbm'):.2f} dBm "
            f"at {choice['corner']}.")
    limited = [corner for corner, rows in results.items() if best(rows, s22_limit=S22_LIMIT) is not None]
    if limited:
        notes.append(f"S22 with the tuners as the output match reaches {S22_LIMIT:g} dB on some load at "
                     f"{' and '.join(limited)}.")
    else:
        notes.append(f"No load brings S22 to {S22_LIMIT:g} dB with the tuners as the output match, so the output "
                     "match must add loss or a second section.")
    text += ["", paragraph(" ".join(notes))]

    cpu = {corner: sum(float(r["cpu_s"]) for r in rows if r["cpu_s"]) for corner, rows in results.items()}
    text += ["", "## Run", "", paragraph(
        f"`{make}` runs `signoff sim records/loadpull.toml {bench} --corner {','.join(corners)} "
        f"--samples 0 -j {at_once} --out {out}`, "
        + ("" if len(corners) == 1 else "one corner at a time " if at_once == 1
           else f"{min(at_once, len(corners))} corners at once ")
        + ("with one ngspice run at a time" if runs == 1 else f"with {runs} ngspice runs at once")
        + ("" if len(corners) == 1 else " in each")
        + ", and gathers the corners' `loadpull.csv` into this folder. signoff's log is `sim.log`, and signoff "
        f"exited with status {status}. The ngspice runs took {sum(cpu.values()):.0f} CPU seconds in all."), "",
        "| corner | ok | unreachable | failed | ngspice CPU |", "|---|---|---|---|---|"]
    for corner, rows in results.items():
        count = {name: sum(r["status"] == name for r in rows) for name in STATUSES}
        text.append(f"| {corner} | {count['ok']} | {count['unreachable']} | {count['failed']} | {cpu[corner]:.0f} s |")
    failures = [f"point {r['point']} at {corner} ({r['note']})"
                for corner, rows in results.items() for r in rows if r["status"] == "failed"]
    if failures:
        text += ["", paragraph(f"Failed: {', '.join(failures)}.")]
    repeated = [f"point {r['point']} at {corner}" for corner, rows in results.items() for r in rows
                if r["status"] == "ok" and r["note"]]
    if repeated:
        text += ["", paragraph(
            f"The transient of {', '.join(repeated)} stalled on its last time point, after every measured "
            "window, and was repeated with a longer tail. The CPU time of such a point counts both runs.")]
    missing = [corner for corner in ALL_CORNERS if corner not in results]
    text += ["", paragraph(
        f"{', '.join(missing) + ' and the low range' if missing else 'The low range'} "
        f"{'were' if missing else 'was'} not run. Neither mismatch nor the stability of the "
        "amplifier on these loads was checked, and the harmonic loads are whatever the two tuner elements give. "
        "The line capacitance of `match_out` is left out with the rest of it, the tuners are designed without "
        "the loading of `feedback` at the load node, and the "
        + ("wired view has no mutual inductance." if view == "wired" else
           "extracted view has no wiring inductance or resistance.")), ""]
    return "\n".join(text)


def gather(args):
    corners = args.corner or list(CORNERS)
    results = {}
    feeds, views, jobs = set(), set(), set()
    for corner in corners:
        folder = args.run / corner
        rows = read_csv(folder / CSV_NAME)
        if any(r["corner"] != corner for r in rows):
            raise ValueError(f"{folder / CSV_NAME} holds rows of another corner")
        results[corner] = rows
        feeds.add(read_feed((folder / "cells.spice").read_text()))
        views.add(read_view(folder / CSV_NAME))
        jobs.add(read_jobs(folder / "command.log"))
    if len(feeds) != 1:
        raise ValueError("the corners ran with different feed paths")
    if len(views) != 1 or len(jobs) != 1:
        raise ValueError("the corners ran on different views or with different runs at once")
    view = views.pop()
    grids = {tuple(r["point"] for r in rows) for rows in results.values()}
    if len(grids) != 1:
        raise ValueError("the corners ran on different grids")
    status = read_status(args.log)

    args.out.mkdir(parents=True, exist_ok=True)
    for corner, rows in results.items():
        write_csv(args.out / f"{corner}.csv", rows, f"{corner}, {view} view, {len(rows)} load points")
    plot(args.out / "contours.png", results, f"{args.make}, {view} view")
    (args.out / "README.md").write_text(readme(results, feeds.pop(), status, len(grids.pop()), args.corners_at_once,
                                               view, args.make, args.run.name, args.run.parent.parent,
                                               jobs.pop()))

    failed = sum(r["status"] == "failed" for rows in results.values() for r in rows)
    for corner, rows in results.items():
        for label, key in (("OP1dB", "op1db_dbm"), ("PAE at OP1dB", "pae_op1db_pct")):
            top = best(rows, key)
            print(f"{corner} best {label}: {describe(top) if top else 'none'}")
    print(f"{failed} points failed, signoff exit status {status}")
    return 1 if failed or status else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 loadpull/sweep.py")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("sweep", help="one corner, run by signoff as a command bench")
    one.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    one.add_argument("--table", default=str(ROOT / "layout" / "wiring.csv"))
    one.add_argument("--points", type=int, nargs="+", help="run only these grid points")
    one.add_argument("--view", choices=("wired", "extracted"), default="wired",
                     help="the wired core of bench/wired.py (default) or the extracted pa_core")
    record = commands.add_parser("gather", help="the record of every corner from a signoff run")
    record.add_argument("--run", type=Path, required=True, help="signoff's folder of the bench, one folder a corner")
    record.add_argument("--log", type=Path, required=True, help="signoff's log ending in its exit status")
    record.add_argument("--out", type=Path, default=ROOT / "runs" / "loadpull")
    record.add_argument("--corner", choices=CORNERS, action="append", help="default: all three")
    record.add_argument("--corners-at-once", type=int, default=1, help="signoff's -j of the run (default 1)")
    record.add_argument("--make", default="make loadpull", help="the make target that ran it")
    args = parser.parse_args(argv)

    if args.command == "sweep":
        if args.jobs < 1:
            parser.error("--jobs must be at least 1")
        try:
            return sweep(args)
        except (OSError, KeyError, ValueError, RuntimeError) as error:
            print(f"loadpull: {error!r}", file=sys.stderr)
            return 1
    try:
        return gather(args)
    except (OSError, KeyError, ValueError) as error:
        print(f"loadpull: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
