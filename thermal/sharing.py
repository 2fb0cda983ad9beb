#!/usr/bin/env python3

import argparse
import csv
import hashlib
import math
import os
import resource
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import power  # noqa: E402
from thermal import array, figures, spice  # noqa: E402

CELLS = ROOT / "layout" / "cells.csv"
SCHEMATIC = ROOT / "circuit" / "pa_core.sp"

# the power testbench's sweep: 1 ns idle, a small-signal step, then 1 dB steps from -12 dBm
SWEEP_IDLE = 1e-9
SWEEP_STEP = 1.5e-9
SWEEP_SETTLE = 0.5e-9
SWEEP_LEVELS = (-25.0,) + tuple(-12.0 + k for k in range(18))

# idle
IDLE_STOP = 20e-9
IDLE_AVERAGE = 5e-9
IDLE_TMAX = 20e-12

# held passes at 2 dB compression
HOLD = 2e-9
PASS_STOP = 5e-9
WINDOW = (HOLD + 0.5e-9, PASS_STOP)
RF_WINDOW = 2e-9

# ngspice saves from the first step after tstart, so the saved span opens a little early
MARGIN = 0.1e-9

# iteration
TOLERANCE = 0.1
PASSES = 6
IDLE_PASSES = 5
PROBE_STEP = 1.0

# design budget of a CB cell at 2 dB compression, and the pull-down's margin over the reverse base current
BUDGET_P = 3e-3
BUDGET_DTEMP = 6.0
PULLDOWN_MARGIN = 3.0
JUNCTION_LIMIT = 125.0

ROLES = ("CB", "CE", "follower", "diode")
STATES = {"idle": "idle", "p2db": "2 dB compression"}


@dataclass
class Core:
    cells: list
    paths: list
    rth: np.ndarray
    core: list
    names: dict
    view: str
    resistance: np.ndarray


@dataclass
class Run:
    dtemp: np.ndarray
    rise: np.ndarray
    p: np.ndarray
    ic: np.ndarray
    ib: np.ndarray
    cpu: float
    start: np.ndarray | None = None
    change: float = math.nan
    gain_db: float | None = None
    pout_dbm: float | None = None
    icc: float | None = None


@dataclass
class Chain:
    state: str
    folder: Path
    runs: list = field(default_factory=list)
    probes: dict = field(default_factory=dict)
    drive_dbm: float | None = None
    gain_ss_db: float | None = None
    op1: dict = field(default_factory=dict)
    check: dict = field(default_factory=dict)
    extra_cpu: float = 0.0
    converged: bool = False
    error: str | None = None


def digest_text(text):
    return hashlib.sha256(text.encode()).hexdigest()[:16]


# the netlist as simulated, comments left out so that the bench's own title does not count
def circuit_digest(setup):
    lines = [line for line in setup.netlist.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return digest_text("\n".join(lines) + setup.top.read_text() + CELLS.read_text())


def load_core(setup):
    schematic = array.devices(SCHEMATIC.read_text())
    netlist = array.devices(setup.netlist)
    pairing = array.pair(schematic, netlist)
    view = "schematic" if all(name == partner for name, partner in pairing.items()) else "extracted"
    cells = array.read_cells(CELLS, [device.name for device in schematic])
    names = {f"xdut.xcore.{partner}": f"xcore.{name}" for name, partner in pairing.items()}

    found = array.device_paths(setup.netlist + "\n" + setup.top.read_text(), "pa60", "xdut")
    paths = [path for path, _ in found]
    for path in paths:
        names.setdefault(path, path.removeprefix("xdut."))
    index = {path: k for k, path in enumerate(paths)}
    core = [index[f"xdut.xcore.{pairing[c.name]}"] for c in cells]
    rth = np.array([array.card_rth(nx) for _, nx in found])
    resistance = array.mutual_resistance(cells, setup.ambient + 273.15)
    return Core(cells=cells, paths=paths, rth=rth, core=core, names=names, view=view, resistance=resistance)


def offsets(core, dtemp):
    return {core.paths[k].rsplit(".", 1)[1]: value for k, value in zip(core.core, dtemp)}


def state_probe(core, rf):
    probe = spice.Probe()
    if rf:
        for column, vector in (("emf", "v(emf)"), ("out", "v(rfout)"), ("icc", "i(vicc)"), ("vb2", "v(xdut.xcore.vb2)"),
                               ("coll", "v(xdut.coll2)")):
            probe.add(column, vector)
    for k, path in enumerate(core.paths):
        probe.add(f"t{k}", array.thermal_node(path))
        probe.add(f"p{k}", array.device_vector(path, "p"))
    for k in core.core:
        probe.add(f"ic{k}", array.device_vector(core.paths[k], "ic"))
        probe.add(f"ib{k}", array.device_vector(core.paths[k], "ib"))
    return probe


def averages(data, core, start, stop):
    t = data["time"]
    mean = lambda name: power.average(t, data[name], start, stop)  # noqa: E731
    rise = np.array([mean(f"t{k}") for k in range(len(core.paths))])
    p = np.array([mean(f"p{k}") for k in range(len(core.paths))])
    ic = np.array([mean(f"ic{k}") for k in core.core])
    ib = np.array([mean(f"ib{k}") for k in core.core])
    return rise, p, ic, ib


def sweep(chain, setup, core):
    probe = spice.Probe()
    for column, vector in (("emf", "v(emf)"), ("out", "v(rfout)"), ("icc", "i(vicc)")):
        probe.add(column, vector)
    cb = [core.paths[k] for k, c in zip(core.core, core.cells) if c.role == "CB"]
    follower = [core.paths[k] for k, c in zip(core.core, core.cells) if c.role == "follower"]
    probe.total("icb", [array.device_vector(path, "ic") for path in cb])
    probe.total("ifol", [array.device_vector(path, "ic") for path in follower])

    stop = SWEEP_IDLE + len(SWEEP_LEVELS) * SWEEP_STEP
    netlist = spice.write_netlist(chain.folder / "netlist_sweep.sp", setup, {})
    data, cpu = spice.simulate(chain.folder / "sweep", setup, netlist, "sweep to 2 dB compression", probe,
                               spice.drive_pwl(SWEEP_LEVELS, SWEEP_IDLE, SWEEP_STEP), stop)
    chain.extra_cpu += cpu

    windows = [(SWEEP_IDLE + k * SWEEP_STEP + SWEEP_SETTLE, SWEEP_IDLE + (k + 1) * SWEEP_STEP)
               for k in range(len(SWEEP_LEVELS))]
    steps = power.analyse(data, windows, spice.F0, setup.vcc, spice.IREF)
    two = power.compression(steps, 2.0)
    one = power.compression(steps, 1.0)
    if two is None or one is None:
        raise ValueError(f"the gain never falls 2 dB below {steps[0].gain_db:.2f} dB up to {SWEEP_LEVELS[-1]:g} dBm")
    chain.gain_ss_db = power.gain_ss_db(steps)
    chain.drive_dbm = two.pavs_dbm

    # supply shares at OP1dB, each step's averages taken over its whole periods
    t = data["time"]
    shares = {"icc": [], "icb": [], "ifol": []}
    for start, stop_ in windows:
        a, b, _ = power.periods(spice.F0, start, stop_)
        for name in shares:
            shares[name].append(power.average(t, data[name], a, b))
    drive = [s.pavs_dbm for s in steps]
    at = {name: float(np.interp(one.pavs_dbm, drive, values)) for name, values in shares.items()}
    chain.op1 = {"pavs_dbm": one.pavs_dbm, "pout_dbm": one.pout_dbm, "icc": at["icc"], "icb": at["icb"],
                 "ifol": at["ifol"]}
    print(f"{setup.corner}: 2 dB compression at {two.pavs_dbm:.2f} dBm available, OP1dB {one.pout_dbm:.2f} dBm, "
          f"sweep {cpu:.0f} CPU s", flush=True)


def compressed_pass(chain, setup, core, name, dtemp, held):
    netlist = spice.write_netlist(chain.folder / f"netlist_{name}.sp", setup, offsets(core, dtemp))
    drive = spice.drive_pwl([chain.drive_dbm], 0.0, PASS_STOP)
    holds = "" if held is None else spice.hold_lines(core.paths, held, HOLD)
    data, cpu = spice.simulate(chain.folder / name, setup, netlist, f"held pass {name}", state_probe(core, True), drive,
                               PASS_STOP, WINDOW[0] - MARGIN, holds=holds)

    t = data["time"]
    settled = np.array([figures.settled(t, data[f"t{k}"], *WINDOW, spice.TAU, spice.EDGE)
                        for k in range(len(core.paths))])
    _, p, ic, ib = averages(data, core, *WINDOW)
    late = power.analyse(data, [(PASS_STOP - RF_WINDOW, PASS_STOP)], spice.F0, setup.vcc, spice.IREF)[0]
    return Run(dtemp=dtemp, rise=settled, p=p, ic=ic, ib=ib, cpu=cpu, start=held, gain_db=late.gain_db,
               pout_dbm=late.pout_dbm, icc=late.icc_a)


def idle_pass(chain, setup, core, name, dtemp):
    netlist = spice.write_netlist(chain.folder / f"netlist_{name}.sp", setup, offsets(core, dtemp))
    window = (IDLE_STOP - IDLE_AVERAGE, IDLE_STOP)
    data, cpu = spice.simulate(chain.folder / name, setup, netlist, f"idle pass {name}", state_probe(core, False), "0 0",
                               IDLE_STOP, window[0] - MARGIN, IDLE_TMAX)
    rise, p, ic, ib = averages(data, core, *window)
    return Run(dtemp=dtemp, rise=rise, p=p, ic=ic, ib=ib, cpu=cpu)


def heating(core, run):
    return core.resistance @ run.p[core.core]


# A run that starts from the DC operating point gives the first guess. Each held pass then starts every
# thermal node at the settled value of the pass before and every dtemp at the heating from its neighbours.
def compress(chain, setup, core):
    sweep(chain, setup, core)
    run = compressed_pass(chain, setup, core, "pass0", np.zeros(len(core.cells)), None)
    chain.runs.append(run)
    print(f"{setup.corner} 2 dB compression pass 0 from idle, {run.cpu:.0f} CPU s", flush=True)
    for number in range(1, PASSES + 1):
        last = chain.runs[-1]
        dtemp = heating(core, last)
        run = compressed_pass(chain, setup, core, f"pass{number}", dtemp, last.rise)
        run.change = float(max(np.max(np.abs(run.rise - last.rise)), np.max(np.abs(heating(core, run) - dtemp))))
        chain.runs.append(run)
        print(f"{setup.corner} 2 dB compression pass {number}: largest dtemp {np.max(dtemp):.3f} K, "
              f"change {run.change:.3f} K, {run.cpu:.0f} CPU s", flush=True)
        if run.change < TOLERANCE:
            chain.converged = True
            break


def idle(chain, setup, core):
    dtemp = np.zeros(len(core.cells))
    for number in range(IDLE_PASSES + 1):
        run = idle_pass(chain, setup, core, f"pass{number}", dtemp)
        heat = heating(core, run)
        run.change = float(np.max(np.abs(heat - dtemp)))
        chain.runs.append(run)
        print(f"{setup.corner} idle pass {number}: largest dtemp {np.max(dtemp):.3f} K, change {run.change:.3f} K, "
              f"{run.cpu:.0f} CPU s", flush=True)
        if number > 0 and run.change < TOLERANCE:
            chain.converged = True
            break
        dtemp = heat
    if not chain.converged:
        return

    # An extra idle run for each row lifts its hottest cell alone by PROBE_STEP. The current step of that
    # cell gives its electrothermal sensitivity inside the array.
    last = chain.runs[-1]
    for kind in ("CB", "CE"):
        chosen = indices(core, kind)
        i = max(chosen, key=lambda k: last.dtemp[k] + last.rise[core.core[k]])
        lifted = last.dtemp.copy()
        lifted[i] += PROBE_STEP
        run = idle_pass(chain, setup, core, f"probe_{kind.lower()}", lifted)
        chain.extra_cpu += run.cpu
        chain.probes[kind] = (i, (run.ic[i] / last.ic[i] - 1) / PROBE_STEP)


# the long dwell from idle that the held passes must agree with
def dwell_check(chain, setup, core, length):
    last = chain.runs[-1]
    netlist = spice.write_netlist(chain.folder / "netlist_dwell.sp", setup, offsets(core, last.dtemp))
    probe = spice.Probe()
    for k in core.core:
        probe.add(f"t{k}", array.thermal_node(core.paths[k]))
    data, cpu = spice.simulate(chain.folder / "dwell", setup, netlist, "long dwell from idle", probe,
                               spice.drive_pwl([chain.drive_dbm], 0.0, length), length, length - 2e-9 - MARGIN)
    chain.extra_cpu += cpu
    t = data["time"]
    dwell = np.array([power.average(t, data[f"t{k}"], length - 2e-9, length) for k in core.core])
    held = last.rise[core.core]
    worst = int(np.argmax(np.abs(dwell - held)))
    chain.check = {"length": length, "cpu": cpu, "worst": worst, "dwell": dwell, "held": held}
    print(f"{setup.corner} dwell check: {length * 1e9:g} ns from idle, largest difference {dwell[worst] - held[worst]:+.3f} K "
          f"at {core.cells[worst].name}, {cpu:.0f} CPU s", flush=True)


def guarded(work, chain, *args):
    try:
        work(chain, *args)
    except (OSError, ValueError) as error:
        chain.error = str(error)
    return chain


def indices(core, kind):
    return [i for i, c in enumerate(core.cells) if c.role == kind]


def share(values):
    mean = float(np.mean(values))
    return float(np.max(values)) / mean, float(np.min(values)) / mean


def thermal_voltage(celsius):
    return 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19


def junctions(core, run, ambient):
    return ambient + run.rise[core.core] + run.dtemp


@dataclass
class Summary:
    hottest: dict
    cb_p_max: float
    cb_p_cell: int
    cb_dtemp_max: float
    reverse_sum: float
    reverse_cell: int
    reverse_max: float
    pulldown: float


def summarise(core, run, ambient):
    tj = junctions(core, run, ambient)
    hottest = {kind: max(indices(core, kind), key=lambda i: tj[i]) for kind in ("CB", "CE")}
    cb = indices(core, "CB")
    follower = indices(core, "follower")
    p = run.p[core.core]
    reverse_sum, worst, reverse_max = figures.reverse_base(run.ib[cb])
    return Summary(hottest=hottest, cb_p_max=float(np.max(p[cb])), cb_p_cell=cb[int(np.argmax(p[cb]))],
                   cb_dtemp_max=float(np.max(run.dtemp[cb])), reverse_sum=reverse_sum, reverse_cell=cb[worst],
                   reverse_max=reverse_max,
                   pulldown=figures.pulldown(run.ic[follower], run.ib[follower], run.ib[cb]))


COLUMNS = ("device", "role", "x_um", "y_um", "ic_ma", "share", "p_mw", "base_out_ua", "self_rise_k", "dtemp_k",
           "junction_c")


def write_table(path, chain, core, setup):
    run = chain.runs[-1]
    tj = junctions(core, run, setup.ambient)
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by thermal/sharing.py (make thermal): {setup.corner}, {STATES[chain.state]}, "
                     f"VCC {setup.vcc:g} V, {setup.ambient:g} C, {core.view} core\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for kind in ROLES:
            chosen = indices(core, kind)
            mean = np.mean(run.ic[chosen])
            for i in chosen:
                c = core.cells[i]
                k = core.core[i]
                writer.writerow([f"xcore.{c.name}", c.role, f"{c.x:g}", f"{c.y:g}", f"{1e3 * run.ic[i]:.5f}",
                                 f"{run.ic[i] / mean:.4f}", f"{1e3 * run.p[k]:.4f}", f"{-1e6 * run.ib[i]:.3f}",
                                 f"{run.rise[k]:.3f}", f"{run.dtemp[i]:.3f}", f"{tj[i]:.2f}"])
        placed = set(core.core)
        for k, path in enumerate(core.paths):
            if k not in placed:
                writer.writerow([core.names[path], "other", "", "", "", "", f"{1e3 * run.p[k]:.4f}", "",
                                 f"{run.rise[k]:.3f}", "0.000", f"{setup.ambient + run.rise[k]:.2f}"])


def figure_values(chain, core, setup):
    run = chain.runs[-1]
    tj = junctions(core, run, setup.ambient)
    s = summarise(core, run, setup.ambient)
    op1 = chain.op1
    values = {
        "pin_2db_dbm": chain.drive_dbm,
        "gain_ss_db": chain.gain_ss_db,
        "gain_settled_db": run.gain_db,
        "pout_settled_dbm": run.pout_dbm,
        "icc_settled_ma": 1e3 * run.icc,
        "tj_max_c": float(np.max(tj)),
        "tj_cb_max_c": float(tj[s.hottest["CB"]]),
        "tj_ce_max_c": float(tj[s.hottest["CE"]]),
        "p_cb_max_mw": 1e3 * s.cb_p_max,
        "dtemp_cb_max_k": s.cb_dtemp_max,
        "reverse_base_sum_ua": 1e6 * s.reverse_sum,
        "reverse_base_max_ua": 1e6 * s.reverse_max,
        "pulldown_ma": 1e3 * s.pulldown,
        "settle_change_k": run.change,
        "passes": len(chain.runs),
        "overhead_op1db_pct": 100 * (op1["icc"] - op1["icb"]) / op1["icc"],
        "follower_op1db_pct": 100 * op1["ifol"] / op1["icc"],
    }
    if s.reverse_sum > 0:
        values["pulldown_ratio"] = s.pulldown / s.reverse_sum
    return values


def write_figures(path, values, setup, core):
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by thermal/sharing.py (make thermal): {setup.corner}, 2 dB compression, "
                     f"VCC {setup.vcc:g} V, {setup.ambient:g} C, {core.view} core\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(("name", "value"))
        writer.writerow(("corner", setup.corner))
        writer.writerow(("vcc_v", f"{setup.vcc:g}"))
        writer.writerow(("ambient_c", f"{setup.ambient:g}"))
        writer.writerow(("view", core.view))
        writer.writerow(("circuit_digest", circuit_digest(setup)))
        for name, value in values.items():
            writer.writerow((name, f"{value:.6g}"))


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def readme(chains, core, setup, cpu, wall):
    by_state = {c.state: c for c in chains}
    compressed = by_state["p2db"]
    idle_chain = by_state["idle"]
    view = ("the drawn core as extracted (capacitance only), whose renumbered devices are paired with the "
            "schematic's cells by their nets" if core.view == "extracted" else "the schematic core")
    heated = ", ".join(f"{len(indices(core, kind))} {kind}" for kind in ROLES if indices(core, kind))
    cells_digest = hashlib.sha256(CELLS.read_bytes()).hexdigest()[:16]

    lines = [
        "<!-- generated by thermal/sharing.py (make thermal) -->",
        "# Junction temperature of the cascode cells",
        "",
        f"The run holds the whole amplifier at {setup.corner}, VCC = {setup.vcc:g} V and {setup.ambient:g} C, with "
        f"{view}. Each of the {len(core.cells)} npn13G2 cells placed in `{relative(CELLS)}` (sha256 {cells_digest}; "
        f"{heated}) has the kit's own self-heating and gets the heating of all the others as a fixed offset "
        "(`dtemp`). The mutual thermal resistance is that of a point source on a silicon half-space, "
        "R(r) = 1 / (2 pi k r), with k = 148 W/m/K at 300 K scaled as (300/T)^1.3 and taken at the ambient "
        f"temperature ({array.conductivity(setup.ambient + 273.15):.1f} W/m/K).",
        "",
        "## At 2 dB compression",
        "",
    ]
    if compressed.error or not compressed.converged:
        lines += [f"The run failed: {compressed.error or f'no convergence in {PASSES} held passes'}.", ""]
    else:
        run = compressed.runs[-1]
        s = summarise(core, run, setup.ambient)
        tj = junctions(core, run, setup.ambient)
        p = run.p[core.core]
        op1 = compressed.op1
        lines += [
            f"The drive is {compressed.drive_dbm:.2f} dBm available at 60 GHz, where the power testbench's sweep "
            f"falls 2 dB below its small-signal gain of {compressed.gain_ss_db:.2f} dB. At the settled temperatures "
            f"the gain is {run.gain_db:.2f} dB, the output {run.pout_dbm:.2f} dBm and the supply current "
            f"{1e3 * run.icc:.1f} mA.",
            "",
            "| cell | P | self rise | dtemp | junction |",
            "|---|---|---|---|---|",
        ]
        for kind in ("CB", "CE"):
            i = s.hottest[kind]
            k = core.core[i]
            lines.append(f"| hottest {kind}, {core.cells[i].name} | {1e3 * p[i]:.3f} mW | {run.rise[k]:.2f} K | "
                         f"{run.dtemp[i]:.2f} K | {tj[i]:.2f} C |")
        cb = indices(core, "CB")
        above = sum(tj[i] > JUNCTION_LIMIT for i in cb)
        ratio = f"{s.pulldown / s.reverse_sum:.1f}" if s.reverse_sum > 0 else "not defined (the net base current flows in)"
        hotter = ""
        if idle_chain.converged and not idle_chain.error:
            idle_run = idle_chain.runs[-1]
            idle_tj = junctions(core, idle_run, setup.ambient)
            i = max(cb, key=lambda k: idle_tj[k])
            hotter = (f" At idle the hottest CB junction is {idle_tj[i]:.2f} C ({core.cells[i].name}, "
                      f"{1e3 * idle_run.p[core.core[i]]:.3f} mW), so the CB cells run "
                      f"{'hotter' if idle_tj[i] > tj[s.hottest['CB']] else 'cooler'} at idle than at 2 dB compression.")
        lines += [
            "",
            f"{above} of {len(cb)} CB cells lie above the model's {JUNCTION_LIMIT:g} C.{hotter}",
            "",
            "| budget | value | where | limit |",
            "|---|---|---|---|",
            f"| CB dissipation, largest | {1e3 * s.cb_p_max:.3f} mW | {core.cells[s.cb_p_cell].name} | "
            f"about {1e3 * BUDGET_P:g} mW |",
            f"| CB heating by the neighbours, largest | {s.cb_dtemp_max:.2f} K | "
            f"{core.cells[cb[int(np.argmax(run.dtemp[cb]))]].name} | about {BUDGET_DTEMP:g} K |",
            f"| reverse base current of the CB cells, sum | {1e6 * s.reverse_sum:.1f} uA | all {len(cb)} | |",
            f"| reverse base current of one CB cell, largest | {1e6 * s.reverse_max:.2f} uA | "
            f"{core.cells[s.reverse_cell].name} | |",
            f"| pull-down current over the summed reverse base current | {ratio} | {1e3 * s.pulldown:.2f} mA "
            f"pull-down | at least {PULLDOWN_MARGIN:g} |",
            "",
            "A reverse base current is the current out of a CB base, averaged over the window, and a negative "
            "value flows in. The pull-down current is what the follower's emitters and the CB bases push into VB2. "
            f"`{setup.corner}_p2db.csv` lists every cell with its current, dissipation (the device's electrical "
            "power), base current, settled self-heating rise, `dtemp` and junction temperature, and the "
            "amplifier's other npn13G2 devices with their own rise.",
            "",
            "## Supply overhead at OP1dB",
            "",
            f"At OP1dB ({op1['pout_dbm']:.2f} dBm out, {op1['pavs_dbm']:.2f} dBm available) the supply draws "
            f"{1e3 * op1['icc']:.1f} mA, of which the CB collectors carry {1e3 * op1['icb']:.1f} mA. The overhead "
            f"is {100 * (op1['icc'] - op1['icb']) / op1['icc']:.1f} % of the supply: the follower's collectors "
            f"take {100 * op1['ifol'] / op1['icc']:.1f} %, and the divider and the CE bias "
            f"{100 * (op1['icc'] - op1['icb'] - op1['ifol']) / op1['icc']:.1f} %. These come from the sweep, "
            "whose 1.5 ns steps leave the temperatures short of settled.",
            "",
        ]

    lines += [
        "## Settling",
        "",
        "One cell's thermal node settles with about 11 ns in a transient, so a dwell from idle needs more than "
        "30 ns. The run instead starts every thermal node of the amplifier (the core's cells and the CE bias's "
        f"reference devices) at its settled value. The first pass is a {PASS_STOP * 1e9:g} ns run from the idle "
        "operating point at the compression drive. Every further pass holds each thermal node at the value that "
        f"the pass before settles to, through a 1 S clamp, for the first {HOLD * 1e9:g} ns while the bias settles "
        f"under drive, and releases it. From {WINDOW[0] * 1e9:g} to {WINDOW[1] * 1e9:g} ns the node's mean plus "
        f"{spice.TAU * 1e9:g} ns times its drift (from the first {spice.EDGE * 1e9:g} ns of that window to the last) "
        "gives its settled value. Every `dtemp` is the heating by the others' dissipation in the pass before. "
        f"The passes stop when neither a settled value nor a `dtemp` moves by {TOLERANCE:g} K or more, after at "
        f"most {PASSES} held passes, and the figures come from the last pass.",
        "",
        "| pass | held | largest dtemp | change | gain | CPU |",
        "|---|---|---|---|---|---|",
    ]
    for number, run in enumerate(compressed.runs):
        change = f"{run.change:.3f} K" if math.isfinite(run.change) else ""
        lines.append(f"| {number} | {'yes' if run.start is not None else 'no, from idle'} | {np.max(run.dtemp):.3f} K "
                     f"| {change} | {run.gain_db:.2f} dB | {run.cpu:.0f} s |")
    if compressed.check:
        check = compressed.check
        worst = check["worst"]
        lines += [
            "",
            f"A dwell of {check['length'] * 1e9:g} ns from idle at the same drive and `dtemp` ends, over its last "
            f"2 ns, within {abs(check['dwell'][worst] - check['held'][worst]):.3f} K of the settled value of every "
            f"cell (largest at {core.cells[worst].name}, {check['dwell'][worst]:.3f} K against "
            f"{check['held'][worst]:.3f} K). Because a dwell approaches from idle, it is still short of settled "
            "by a small fraction of the change since idle.",
        ]

    lines += [
        "",
        "## Idle",
        "",
        "The idle state needs no hold, because the operating point settles every thermal node. The electrothermal "
        "loop gain of one cell is Rth P phi / (Vt + Ic re). Lifting the hottest cell of a row alone by "
        f"{PROBE_STEP:g} K (with every other `dtemp` at its converged value) raises its current by the closed-loop "
        "sensitivity s. The open-loop sensitivity is then s / (1 + s Rth P), the loop gain is "
        "s Rth P / (1 + s Rth P), and the neighbours raise it to s (Rth P + dtemp) / (1 + s Rth P) for a change "
        f"that they share. At {setup.ambient:g} C, Vt is {1e3 * thermal_voltage(setup.ambient):.1f} mV.",
        "",
        "| cell | P | Ic | self rise Rth P | dtemp | s | open-loop | loop gain | with neighbours |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    if idle_chain.error or not idle_chain.probes:
        lines.append(f"| failed: {idle_chain.error or 'no convergence'} | | | | | | | | |")
    else:
        run = idle_chain.runs[-1]
        for kind in ("CB", "CE"):
            i, s = idle_chain.probes[kind]
            k = core.core[i]
            own = core.rth[k] * run.p[k]
            lines.append(f"| {core.cells[i].name} | {1e3 * run.p[k]:.2f} mW | {1e3 * run.ic[i]:.3f} mA | {own:.1f} K | "
                         f"{run.dtemp[i]:.2f} K | {100 * s:.2f} %/K | {100 * s / (1 + s * own):.2f} %/K | "
                         f"{s * own / (1 + s * own):.2f} | {s * (own + run.dtemp[i]) / (1 + s * own):.2f} |")

    lines += [
        "",
        "The share is the largest and the smallest cell current of a row as a fraction of the row's mean.",
        "",
        "| state | CB largest | CB smallest | CE largest | CE smallest | mean CB current | largest dtemp | hottest junction |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for state, chain in (("idle", idle_chain), ("p2db", compressed)):
        if chain.error or not chain.converged:
            lines.append(f"| {STATES[state]} | failed | | | | | | |")
            continue
        run = chain.runs[-1]
        cb_high, cb_low = share(run.ic[indices(core, "CB")])
        ce_high, ce_low = share(run.ic[indices(core, "CE")])
        lines.append(f"| {STATES[state]} | {cb_high:.3f} | {cb_low:.3f} | {ce_high:.3f} | {ce_low:.3f} | "
                     f"{1e3 * np.mean(run.ic[indices(core, 'CB')]):.3f} mA | {np.max(run.dtemp):.2f} K | "
                     f"{np.max(junctions(core, run, setup.ambient)):.1f} C |")

    idle_cpu = sum(r.cpu for r in idle_chain.runs) + idle_chain.extra_cpu
    compressed_cpu = sum(r.cpu for r in compressed.runs) + compressed.extra_cpu
    lines += [
        "",
        "## Run",
        "",
        f"`make thermal` runs `signoff sim records/thermal.toml thermal --corner {setup.corner}`, which hands this "
        "bench the corner's models and the netlist that it simulates. The decks hold `pa60` and its four blocks, "
        "fed as in the power testbench through 0.5 nH and 0.1 Ohm, with IREF at 100 uA and 50 Ohm at both ports. "
        "There is no mismatch. The idle state is a "
        f"{IDLE_STOP * 1e9:g} ns transient without RF, averaged over its last {IDLE_AVERAGE * 1e9:g} ns, and its "
        f"`dtemp` passes stop below {TOLERANCE:g} K of change. The 2 dB compression drive comes from the power "
        f"testbench's sweep ({len(SWEEP_LEVELS)} steps of {SWEEP_STEP * 1e9:g} ns after 1 ns of idle) with "
        "self-heating alone.",
        "",
        f"The bench took {cpu:.0f} CPU seconds and {wall / 60:.1f} minutes, at most two ngspice processes at once: "
        f"{compressed_cpu:.0f} s for the compressed state with its sweep and checks, {idle_cpu:.0f} s for the idle "
        "state with its sensitivity runs. `cpu_seconds.csv` holds the CPU time of the whole `make thermal`.",
        "",
    ]
    prose = [line if line[:1] in ("", "|", "#", "<", " ") else textwrap.fill(line, 110) for line in lines]
    return "\n".join(prose)


def main(argv=None):
    parser = argparse.ArgumentParser(description="junction temperature of the cascode cells, run by signoff sim")
    parser.add_argument("--dwell-check", type=float, default=0.0, metavar="NS",
                        help="also dwell this long from idle and compare (0: no check)")
    args = parser.parse_args(argv)
    if args.dwell_check and not 20 <= args.dwell_check <= 100:
        parser.error("--dwell-check must be 0 or 20 to 100 ns")

    begin = time.monotonic()
    try:
        setup = spice.setup_from_environment()
        core = load_core(setup)
    except (OSError, ValueError) as error:
        print(f"thermal: error: {error}", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    print(f"# {core.view} core, {len(core.cells)} cells placed, {len(core.paths)} npn13G2 in the amplifier, "
          f"circuit digest {circuit_digest(setup)}", flush=True)

    chains = [Chain("p2db", folder / "p2db"), Chain("idle", folder / "idle")]
    for chain in chains:
        chain.folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(guarded, compress, chains[0], setup, core), pool.submit(guarded, idle, chains[1], setup, core)]
        for job in jobs:
            job.result()
    if args.dwell_check and chains[0].converged and not chains[0].error:
        guarded(dwell_check, chains[0], setup, core, args.dwell_check * 1e-9)

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    wall = time.monotonic() - begin

    failed = False
    for chain in chains:
        if chain.error or not chain.converged:
            print(f"thermal: error: {STATES[chain.state]}: {chain.error or 'no convergence'}", file=sys.stderr)
            failed = True
            continue
        write_table(folder / f"{setup.corner}_{chain.state}.csv", chain, core, setup)

    compressed = chains[0]
    if not (compressed.error or not compressed.converged):
        values = figure_values(compressed, core, setup)
        write_figures(folder / f"{setup.corner}_figures.csv", values, setup, core)
        run = compressed.runs[-1]
        tj = junctions(core, run, setup.ambient)
        for i in indices(core, "CB"):
            k = core.core[i]
            print(f"# {core.cells[i].name:6s} P {1e3 * run.p[k]:6.3f} mW  self {run.rise[k]:6.2f} K  "
                  f"dtemp {run.dtemp[i]:5.2f} K  junction {tj[i]:7.2f} C  base out {-1e6 * run.ib[i]:8.2f} uA")
        for name, value in values.items():
            print(f"{name} = {value:.4f}")
    (folder / "README.md").write_text(readme(chains, core, setup, cpu, wall))
    print(f"# {cpu:.0f} CPU s, {wall:.0f} s wall")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
