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
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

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
DRIVE_DBM = (-20, -14, -11, -9, -7.5, -6, -4.5, -3, -1.5, 0, 2)
STEP = 1.6e-9
# a 20 ps edge between drive steps stalled ngspice (timestep too small in the CE device) at
# two fast_hot loads, so the amplitude ramps over six periods instead
RAMP = 100e-12
WINDOW_PERIODS = 30
TSTEP = 0.4e-12
TMAX = 0.4e-12

# S22 band
BAND = (57e9, 66e9)
BAND_POINTS = 10
S22_LIMIT = -8.0

CORNERS = ("tt", "slow_hot", "fast_hot")

# load grid, hexagonal in the reflection plane
GRID_CENTER = complex(0.0, -0.3)
GRID_RADIUS = 0.5
GRID_PITCH = 0.155

TOPOLOGIES = ("series_c", "series_l", "shunt_c", "shunt_l")

COLUMNS = ("corner", "point", "target_r_ohm", "target_x_ohm", "z_r_ohm", "z_x_ohm",
           "z_feed_r_ohm", "z_feed_x_ohm", "topology", "tuner_l_ph", "tuner_c_ff", "tuner_loss_db",
           "gain_ss_db", "pin1db_dbm", "op1db_dbm", "pae_op1db_pct",
           "pout_top_dbm", "pae_top_pct", "s22_max_db", "cpu_s", "status", "note")


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?[a-zA-Z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_feed_coil(circuit):
    """The collector feed coil of match_out.sp, which the tuner keeps."""
    for line in (circuit / "match_out.sp").read_text().splitlines():
        fields = line.split(";")[0].split()
        if len(fields) >= 4 and fields[0].lower() == "lfeed":
            return spice_number(fields[3])
    raise ValueError("no lfeed line in match_out.sp")


FEED_COIL = read_feed_coil(ROOT / "circuit")


def coil_resistance(inductance):
    return 2 * math.pi * F0 * inductance / Q


# tuner network

def tuner_elements(topology, inductance, capacitance):
    """Elements (name, kind, node, node, value) from the collector to the load node."""
    parts = [("feed", "coil", "coll", "vcc", FEED_COIL)]
    if topology == "series_c":
        parts += [("tune", "cap", "coll", "out", capacitance), ("tune", "coil", "out", "0", inductance)]
    elif topology == "series_l":
        parts += [("tune", "coil", "coll", "mid", inductance), ("tune", "cap", "mid", "0", capacitance),
                  ("block", "cap", "mid", "out", DC_BLOCK)]
    elif topology == "shunt_c":
        parts += [("tune", "cap", "coll", "0", capacitance), ("tune", "coil", "coll", "mid", inductance),
                  ("block", "cap", "mid", "out", DC_BLOCK)]
    elif topology == "shunt_l":
        # the shunt coil returns to the decoupled supply, so it needs no dc block of its own
        parts += [("tune", "coil", "coll", "vcc", inductance), ("tune", "cap", "coll", "out", capacitance)]
    else:
        raise ValueError(f"unknown topology {topology}")
    return parts


# supply feed, decoupling and load, as in point.sp
FIXED = [("sup", "rl", "vcc", "0", (0.1, 0.5e-9)),
         ("dec", "cap", "vcc", "0", 2e-12),
         ("damp", "rc", "vcc", "0", (7.0, 10e-12)),
         ("load", "res", "out", "0", R0)]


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
    """Node voltages for 1 A injected at node inject."""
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
    drive[index[inject]] = 1
    return dict(zip(nodes, np.linalg.solve(y, drive)))


def presented(topology, inductance, capacitance, feed=False):
    """Impedance of the tuner at the collector and its loss in dB, without the feed coil unless feed is set."""
    elements = tuner_elements(topology, inductance, capacitance) + FIXED
    if not feed:
        elements = [e for e in elements if e[0] != "feed"]
    v = node_voltages(elements, F0, "coll")
    z = v["coll"]
    efficiency = (abs(v["out"]) ** 2 / R0) / z.real
    return z, -10 * math.log10(efficiency)


def gamma(z):
    return (z - R0) / (z + R0)


def solve_topology(topology, target):
    """Lossy element values presenting target at the collector; a list of (L, C)."""
    goal = gamma(target)

    def residual(x):
        z, _ = presented(topology, math.exp(x[0]), math.exp(x[1]))
        d = gamma(z) - goal
        return np.array([d.real, d.imag])

    found = []
    for l_start in (15e-12, 60e-12, 250e-12):
        for c_start in (15e-15, 60e-15, 250e-15, 1e-12):
            x = np.log([l_start, c_start])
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


def design_tuner(target):
    """The least lossy solution over every topology, or None if no topology reaches target."""
    best = None
    for topology in TOPOLOGIES:
        for inductance, capacitance in solve_topology(topology, target):
            inductance, capacitance = rounded(inductance), rounded(capacitance)
            z, loss = presented(topology, inductance, capacitance)
            if best is None or loss < best.loss_db:
                z_feed, _ = presented(topology, inductance, capacitance, feed=True)
                best = Tuner(topology, inductance, capacitance, z, z_feed, loss)
    return best


def spice_lines(tuner):
    lines = []
    for name, kind, a, b, value in tuner_elements(tuner.topology, tuner.inductance, tuner.capacitance):
        if kind == "coil":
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


# corners

def read_corners(names):
    limits = tomllib.loads((ROOT / "signoff" / "pa60.limits.toml").read_text())
    table = {c["name"]: c for c in limits["corner"]}
    corners = []
    for name in names:
        c = table[name]
        corners.append({"name": name, "process": c["process"], "res": c.get("res", "typ"),
                        "cap": c.get("cap", "typ"), "hbt": c.get("hbt", "typ"),
                        "vcc": float(c["vdd"]), "temp": float(c["temp"]),
                        "vlogic": float(c["params"]["vlogic"])})
    return corners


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
    corner: dict
    point: int
    target: complex
    tuner: Tuner | None
    folder: Path
    row: dict = field(default_factory=dict)


def read_s22(path):
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    table = np.array(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3 or len(table) != BAND_POINTS:
        raise ValueError(f"{path.name}: expected {BAND_POINTS} rows of frequency, re, im")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path.name}: NaN or infinite value")
    return float(np.max(20 * np.log10(np.abs(table[:, 1] + 1j * table[:, 2]))))


def run(job, template, circuit, bias, spiceinit):
    corner = job.corner
    row = {"corner": corner["name"], "point": job.point,
           "target_r_ohm": f"{job.target.real:.2f}", "target_x_ohm": f"{job.target.imag:.2f}"}
    job.row = row
    if job.tuner is None:
        row.update(status="unreachable", note="no two-element tuner within the element ranges")
        return job
    tuner = job.tuner
    row.update(z_r_ohm=f"{tuner.z.real:.2f}", z_x_ohm=f"{tuner.z.imag:.2f}",
               z_feed_r_ohm=f"{tuner.z_feed.real:.2f}", z_feed_x_ohm=f"{tuner.z_feed.imag:.2f}", topology=tuner.topology,
               tuner_l_ph=f"{tuner.inductance * 1e12:.3f}", tuner_c_ff=f"{tuner.capacitance * 1e15:.3f}",
               tuner_loss_db=f"{tuner.loss_db:.3f}")

    if job.folder.exists():
        shutil.rmtree(job.folder)
    job.folder.mkdir(parents=True)
    shutil.copy(spiceinit, job.folder / ".spiceinit")
    with open(job.folder / ".spiceinit", "a") as fh:
        fh.write("\nset num_threads=1\n")
    deck = template.substitute(
        point=job.point, corner=corner["name"], hbt=corner["hbt"], res=corner["res"], cap=corner["cap"],
        process=corner["process"], circuit=circuit, bias=bias, temp=f"{corner['temp']:g}",
        vcc=f"{corner['vcc']:g}", vlogic=f"{corner['vlogic']:g}", drive=drive_pwl(), f0=f"{F0:g}",
        tuner=spice_lines(tuner), ac_points=BAND_POINTS, ac_start=f"{BAND[0]:g}", ac_stop=f"{BAND[1]:g}",
        tstep=f"{TSTEP:g}", tstop=f"{len(DRIVE_DBM) * STEP + 20e-12:g}", tmax=f"{TMAX:g}")
    (job.folder / "deck.sp").write_text(deck)

    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(job.folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=job.folder, env=env,
                                   stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        # wait4 rather than wait, to get the child's own cpu time
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    row["cpu_s"] = f"{usage.ru_utime + usage.ru_stime:.1f}"

    try:
        if process.returncode != 0:
            raise ValueError(f"ngspice exit status {process.returncode}")
        s22 = read_s22(job.folder / "s22.txt")
        data = power.read_wrdata(job.folder / "wave.txt")
        steps = power.analyse(data, windows(), F0, corner["vcc"], IREF)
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
        row.update(status="ok", note="")
    except (OSError, ValueError) as exc:
        row.update(status="failed", note=str(exc).replace(str(job.folder) + "/", ""))
    return job


# results

def write_csv(path, rows):
    with open(path, "w", newline="") as fh:
        writer = csv.DictWriter(fh, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: row.get(name, "") for name in COLUMNS})


def number(row, name):
    return float(row[name])


def best(rows, s22_limit=None):
    """The ok row of highest OP1dB, optionally among rows meeting the S22 limit."""
    candidates = [r for r in rows if r["status"] == "ok"
                  and (s22_limit is None or number(r, "s22_max_db") <= s22_limit)]
    return max(candidates, key=lambda r: number(r, "op1db_dbm"), default=None)


def describe(row):
    return (f"Z = {number(row, 'z_r_ohm'):.1f} {number(row, 'z_x_ohm'):+.1f}j Ohm (point {row['point']}), "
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


def plot(path, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.tri import Triangulation
    from PIL import Image

    figure, panels = plt.subplots(1, len(results), figsize=(4.0 * len(results), 4.5), squeeze=False)
    for axes, (name, rows) in zip(panels[0], results.items()):
        smith_axes(axes)
        axes.set_title(name, fontsize=10)
        for r in rows:
            g = gamma(complex(number(r, "target_r_ohm"), number(r, "target_x_ohm")))
            style = {"ok": (".", "0.2"), "unreachable": ("x", "0.6")}.get(r["status"], ("x", "red"))
            axes.plot(g.real, g.imag, style[0], ms=3, color=style[1])
        ok = [r for r in rows if r["status"] == "ok"]
        if len(ok) >= 4:
            g = np.array([gamma(complex(number(r, "z_r_ohm"), number(r, "z_x_ohm"))) for r in ok])
            triangles = Triangulation(g.real, g.imag)
            corners = g[triangles.triangles]
            edges = np.abs(corners - np.roll(corners, 1, axis=1)).max(axis=1)
            triangles.set_mask(edges > 1.5 * GRID_PITCH)
            op1db = np.array([number(r, "op1db_dbm") for r in ok])
            pae = np.array([number(r, "pae_op1db_pct") for r in ok])
            lines = axes.tricontour(triangles, op1db, levels=np.arange(np.floor(op1db.min()), op1db.max(), 0.5),
                                    colors="tab:blue", linewidths=0.8)
            axes.clabel(lines, fontsize=6, fmt="%.1f")
            lines = axes.tricontour(triangles, pae, levels=np.arange(0, pae.max(), 2), colors="tab:orange",
                                    linewidths=0.8, linestyles="dashed")
            axes.clabel(lines, fontsize=6, fmt="%.0f %%")
        top = best(rows)
        if top:
            g = gamma(complex(number(top, "z_r_ohm"), number(top, "z_x_ohm")))
            axes.plot(g.real, g.imag, "*", ms=9, color="tab:blue")
        limited = best(rows, S22_LIMIT)
        if limited:
            g = gamma(complex(number(limited, "z_r_ohm"), number(limited, "z_x_ohm")))
            axes.plot(g.real, g.imag, "s", ms=6, mfc="none", color="tab:green")
    figure.text(0.5, 0.015, "collector load without the feed coil, 50 Ohm Smith chart\n"
                "OP1dB in dBm (solid), PAE at OP1dB in % (dashed), best OP1dB (star), "
                "best with S22 <= -8 dB (square)", ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=75)
    plt.close(figure)
    # a 64-colour palette keeps the chart near a third of its rgba size
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=CORNERS, action="append",
                        help="corner to run, can be repeated (default: all three)")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once (default 3)")
    parser.add_argument("--out", type=Path, default=ROOT / "runs" / "loadpull")
    parser.add_argument("--work", type=Path, help="folder for the decks and waveforms (default: a new temporary folder)")
    args = parser.parse_args(argv)

    if "PDK_ROOT" not in os.environ:
        parser.error("PDK_ROOT is not set")
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    circuit = ROOT / "circuit"
    bias = circuit / "ce_bias.sp"
    for path in (spiceinit, circuit / "match_in.sp", circuit / "pa_core.sp", bias):
        if not path.is_file():
            parser.error(f"{path} not found")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    work = (args.work or Path(tempfile.mkdtemp(prefix="pa60-loadpull-"))).resolve()
    args.out.mkdir(parents=True, exist_ok=True)
    template = Template((Path(__file__).parent / "point.sp").read_text())

    corners = read_corners(args.corner or CORNERS)
    targets = load_grid()
    tuners = [design_tuner(z) for z in targets]
    jobs = [Job(corner, point, target, tuner, work / corner["name"] / f"p{point:02d}")
            for corner in corners for point, (target, tuner) in enumerate(zip(targets, tuners))]
    for path in sorted(circuit.glob("*.sp")):
        print(f"{path.relative_to(ROOT)} sha256 {hashlib.sha256(path.read_bytes()).hexdigest()[:16]}")
    print(f"{len(targets)} load points, {sum(t is not None for t in tuners)} reachable, "
          f"feed coil {FEED_COIL * 1e12:.4g} pH, corners {', '.join(c['name'] for c in corners)}, "
          f"work folder {work}")

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        finished = list(pool.map(lambda job: run(job, template, circuit, bias, spiceinit), jobs))

    results = {}
    failed = 0
    for corner in corners:
        rows = [job.row for job in finished if job.corner is corner]
        results[corner["name"]] = rows
        write_csv(args.out / f"{corner['name']}.csv", rows)
        failures = [r for r in rows if r["status"] == "failed"]
        failed += len(failures)
        cpu = sum(float(r["cpu_s"]) for r in rows if r.get("cpu_s"))
        print(f"\n{corner['name']}: {sum(r['status'] == 'ok' for r in rows)} ok, "
              f"{sum(r['status'] == 'unreachable' for r in rows)} unreachable, {len(failures)} failed, "
              f"{cpu:.0f} cpu s")
        for r in failures:
            print(f"  point {r['point']} failed: {r['note']}")
        top = best(rows)
        print(f"  best OP1dB:        {describe(top)}" if top else "  best OP1dB: none")
        limited = best(rows, S22_LIMIT)
        print(f"  with S22 <= {S22_LIMIT:g} dB: {describe(limited)}" if limited
              else f"  with S22 <= {S22_LIMIT:g} dB: none")
    plot(args.out / "contours.png", results)

    if len(results) > 1:
        by_point = {}
        for rows in results.values():
            for r in rows:
                by_point.setdefault(r["point"], []).append(r)
        common = [rs for rs in by_point.values() if len(rs) == len(results) and all(r["status"] == "ok" for r in rs)]
        print()
        for label, limit in (("best worst-corner OP1dB", None),
                             (f"same, S22 <= {S22_LIMIT:g} dB at every corner", S22_LIMIT)):
            chosen = [rs for rs in common if limit is None or all(number(r, "s22_max_db") <= limit for r in rs)]
            worst = max(chosen, key=lambda rs: min(number(r, "op1db_dbm") for r in rs), default=None)
            if worst:
                low = min(worst, key=lambda r: number(r, "op1db_dbm"))
                print(f"{label}: {describe(low)} at {low['corner']}")
            else:
                print(f"{label}: none")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
