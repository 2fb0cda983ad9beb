#!/usr/bin/env python3

import argparse
import csv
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
from thermal import array, figures, sharing, spice  # noqa: E402

VSWR = (1.5, 2.0, 3.0, 4.0)
PHASES = 8
OFFSETS = (0.0, 3.0, 6.0)

# held passes of one point; the bias settles within about 1 ns of the drive's start at VSWR 4 and +6 dB
HOLD = 1.25e-9
STOP = 3e-9
WINDOW = (HOLD + 0.25e-9, STOP)
PEAK_WINDOW = 1e-9
MARGIN = 0.1e-9
PASSES = 3
SLOW_RAMP = 0.5e-9

# A held pass leaves about a tenth of its change to the next (as the passes of make thermal show), so a
# point whose last pass moved less than 1 K is settled to about 0.1 K.
TOLERANCE = 1.0

# limits: the kit model's vbc_max and the top of its temperature range
VCB_LIMIT = 5.1
JUNCTION_LIMIT = 125.0

BUDGET_MINUTES = 40.0

COLUMNS = ("vswr", "phase_deg", "offset_db", "pavs_dbm", "load_r_ohm", "load_element", "load_value",
           "vcb_peak_v", "tj_max_c", "tj_cell", "tj_cb_max_c", "tj_ce_max_c", "dtemp_own_max_k", "icc_ma",
           "cb_base_out_ua", "passes", "retries", "change_k", "settled", "ok")


@dataclass
class Point:
    vswr: float
    phase: float
    offset: float
    drive: float = math.nan
    passes: int = 0
    retries: int = 0
    cpu: float = 0.0
    change: float = math.nan
    vcb: float = math.nan
    icc: float = math.nan
    base_out: float = math.nan
    tj: np.ndarray | None = None
    tj_own: np.ndarray | None = None
    dtemp_own: np.ndarray | None = None
    settled_state: np.ndarray | None = None
    error: str | None = None

    @property
    def label(self):
        return f"VSWR {self.vswr:g} at {self.phase:g} deg, +{self.offset:g} dB"

    @property
    def settled(self):
        return self.error is None and self.change < TOLERANCE

    def junction(self):
        return np.maximum(self.tj, self.tj_own)

    @property
    def ok(self):
        return self.settled and self.vcb <= VCB_LIMIT and float(np.max(self.junction())) <= JUNCTION_LIMIT


@dataclass
class Start:
    drive: float
    rise: np.ndarray
    dtemp: np.ndarray
    digest: str
    view: str


@dataclass
class Plan:
    phases: list
    vswr: list
    cut: str = ""
    each: float = 0.0
    estimate: float = 0.0
    requested: int = 0
    points: list = field(default_factory=list)


def read_start(folder, setup, core):
    name = setup.corner
    figures_path = folder / f"{name}_figures.csv"
    table_path = folder / f"{name}_p2db.csv"
    values = {}
    try:
        with open(figures_path, newline="") as stream:
            for row in csv.DictReader(line for line in stream if not line.startswith("#")):
                values[row["name"]] = row["value"]
        with open(table_path, newline="") as stream:
            rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    except (OSError, KeyError, csv.Error) as error:
        raise ValueError(f"the settled compression run is not readable: {error}") from None
    for key in ("corner", "circuit_digest", "pin_2db_dbm", "view"):
        if key not in values:
            raise ValueError(f"{figures_path} has no {key}")
    if values["corner"] != setup.corner:
        raise ValueError(f"{figures_path} is of {values['corner']}, this run is at {setup.corner}")
    digest = sharing.circuit_digest(setup)
    if values["circuit_digest"] != digest:
        raise ValueError(f"{figures_path} was made on another circuit ({values['circuit_digest']}, now {digest}); "
                         "run make thermal first")

    by_name = {}
    for row in rows:
        try:
            by_name[row["device"]] = (float(row["self_rise_k"]), float(row["dtemp_k"]))
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{table_path} has a bad row {row}") from None
    rise = np.zeros(len(core.paths))
    for k, path in enumerate(core.paths):
        if core.names[path] not in by_name:
            raise ValueError(f"{table_path} lacks {core.names[path]}")
        rise[k] = by_name[core.names[path]][0]
    dtemp = np.array([by_name[f"xcore.{c.name}"][1] for c in core.cells])
    try:
        drive = float(values["pin_2db_dbm"])
    except ValueError:
        raise ValueError(f"{figures_path} has a bad pin_2db_dbm") from None
    return Start(drive=drive, rise=rise, dtemp=dtemp, digest=digest, view=values["view"])


def point_probe(core):
    probe = spice.Probe()
    probe.add("icc", "i(vicc)")
    probe.add("vb2", "v(xdut.xcore.vb2)")
    probe.add("coll", "v(xdut.coll2)")
    for k, path in enumerate(core.paths):
        probe.add(f"t{k}", array.thermal_node(path))
    for k in core.core:
        probe.add(f"p{k}", array.device_vector(core.paths[k], "p"))
    for k in cb_devices(core):
        probe.add(f"ib{k}", array.device_vector(core.paths[k], "ib"))
    return probe


def cb_devices(core):
    return [k for k, c in zip(core.core, core.cells) if c.role == "CB"]


# summed over the CB cells, positive out of the bases into VB2
def base_out(data, core, start, stop):
    currents = [power.average(data["time"], data[f"ib{k}"], start, stop) for k in cb_devices(core)]
    return figures.reverse_base(currents)[0]


# A pass that stops on a too-small timestep is tried again with the drive rising over SLOW_RAMP, and
# then from the settled point into 50 Ohm at the same drive, since the stall depends on the start.
def attempt(point, number, held, fallback, folder, setup, core, netlist, load):
    tries = [("", held, spice.RAMP), ("_slow", held, SLOW_RAMP), ("_root", fallback, SLOW_RAMP)]
    for suffix, state, ramp in tries:
        drive = spice.drive_pwl([point.drive], 0.0, STOP, ramp)
        try:
            data, cpu = spice.simulate(folder / f"pass{number}{suffix}", setup, netlist, f"ruggedness {point.label}",
                                       point_probe(core), drive, STOP, WINDOW[0] - MARGIN,
                                       holds=spice.hold_lines(core.paths, state, HOLD), load=load)
        except ValueError as error:
            point.retries += 1
            if "timestep too small" not in str(error).lower() or suffix == tries[-1][0]:
                raise
            continue
        point.cpu += cpu
        return data, state


def run_point(point, state, fallback, folder, setup, core, start, netlist):
    name = f"vswr{point.vswr:g}_phase{point.phase:g}_plus{point.offset:g}".replace(".", "p")
    point.drive = start.drive + point.offset
    load = spice.load_lines(point.vswr, point.phase)
    held = state
    try:
        for number in range(1, PASSES + 1):
            data, held = attempt(point, number, held, fallback, folder / name, setup, core, netlist, load)
            point.passes = number
            t = data["time"]
            rise = np.array([figures.settled(t, data[f"t{k}"], *WINDOW, spice.TAU, spice.EDGE)
                             for k in range(len(core.paths))])
            p = np.array([power.average(t, data[f"p{k}"], *WINDOW) for k in core.core])
            point.change = float(np.max(np.abs(rise - held)))
            point.vcb = figures.peak(t, data["coll"] - data["vb2"], STOP - PEAK_WINDOW, STOP)
            a, b, _ = power.periods(spice.F0, *WINDOW)
            point.icc = power.average(t, data["icc"], a, b)
            point.base_out = base_out(data, core, a, b)
            point.dtemp_own = core.resistance @ p
            point.tj = setup.ambient + rise[core.core] + start.dtemp
            point.tj_own = setup.ambient + rise[core.core] + point.dtemp_own
            point.settled_state = rise
            if point.change < TOLERANCE:
                break
            held = rise
    except (OSError, ValueError) as error:
        point.error = str(error)
    print(f"{point.label}: " + (f"failed: {point.error}" if point.error else
                                f"vcb {point.vcb:.3f} V, junction {np.max(point.junction()):.2f} C, "
                                f"icc {1e3 * point.icc:.1f} mA, CB base out {1e6 * point.base_out:.1f} uA, "
                                f"{point.passes} passes, change {point.change:.3f} K, "
                                f"{point.retries} retries, {point.cpu:.0f} CPU s"), flush=True)
    return point


def phase_list(count):
    return [360.0 * k / count for k in range(count)]


def run_chain(points, state, folder, setup, core, start, netlist):
    root = state
    for point in points:
        run_point(point, state, root, folder, setup, core, start, netlist)
        if point.settled_state is not None and point.error is None:
            state = point.settled_state
    return points


def limits(points, offsets, vswr, phases):
    rows = [{"vswr": p.vswr, "phase": p.phase, "offset": p.offset, "ok": p.ok} for p in points]
    by_offset = {}
    for offset in offsets:
        each = {phase: figures.largest_vswr(rows, offset, [phase]) for phase in phases}
        by_offset[offset] = (figures.largest_vswr(rows, offset, phases), each)
    by_vswr = {v: figures.largest_overdrive(rows, v) for v in [1.0] + list(vswr)}
    return by_offset, by_vswr


def shown(value, unit):
    return "none" if value is None else f"{value:g}{unit}"


def readme(plan, points, references, start, setup, core, cpu, wall, by_offset, by_vswr):
    cells = len(core.cells)
    lines = [
        "<!-- generated by thermal/ruggedness.py (make ruggedness) -->",
        "# Ruggedness under load mismatch",
        "",
        f"The amplifier is driven at 60 GHz from a 50 Ohm EMF source at {setup.corner}, VCC = {setup.vcc:g} V and "
        f"{setup.ambient:g} C, with the {start.view} core, into a lumped load (an ideal resistor in series with "
        "an ideal inductor or capacitor) that presents the named VSWR and phase of its reflection coefficient at "
        f"60 GHz. The drive is that of 2 dB compression into 50 Ohm ({start.drive:.2f} dBm available, from "
        "`make thermal`) and 3 and 6 dB more. A point passes when the CB collector-base peak (the collector "
        "minus VB2, largest over the last "
        f"{PEAK_WINDOW * 1e9:g} ns) stays within the kit model's vbc_max of {VCB_LIMIT:g} V and the hottest "
        f"junction within {JUNCTION_LIMIT:g} C, and when its temperatures have settled.",
        "",
        "## Limits",
        "",
        "The largest VSWR is the largest at which every phase passes, with every smaller VSWR passing too.",
        "",
        "| drive | 50 Ohm | largest VSWR at every phase |" + "".join(f" {p:g} deg |" for p in plan.phases),
        "|---|---|---|" + "---|" * len(plan.phases),
    ]
    for offset, (every, each) in by_offset.items():
        matched = next(p for p in references if p.offset == offset)
        lines.append(f"| +{offset:g} dB | {'passes' if matched.ok else 'fails'} | {shown(every, '')} |"
                     + "".join(f" {shown(each[p], '')} |" for p in plan.phases))
    lines += [
        "",
        "The largest overdrive is the largest drive above 2 dB compression up to which every phase passes.",
        "",
        "| VSWR | largest overdrive |",
        "|---|---|",
    ]
    for v, best in by_vswr.items():
        lines.append(f"| {v:g} | {shown(best, ' dB')} |")

    failed = [p for p in points if p.error]
    unsettled = [p for p in points if not p.error and not p.settled]
    worst_vcb = max((p for p in points if not p.error), key=lambda p: p.vcb, default=None)
    worst_tj = max((p for p in points if not p.error), key=lambda p: float(np.max(p.junction())), default=None)
    lines += ["", "## Points", ""]
    if worst_vcb is not None:
        i = int(np.argmax(worst_tj.junction()))
        lines += [
            f"The largest collector-base peak is {worst_vcb.vcb:.3f} V ({worst_vcb.label}), and the hottest junction "
            f"{float(np.max(worst_tj.junction())):.2f} C ({core.cells[i].name}, {worst_tj.label}). "
            f"{sum(p.vcb > VCB_LIMIT for p in points if not p.error)} of {len(points)} points exceed {VCB_LIMIT:g} V "
            f"and {sum(float(np.max(p.junction())) > JUNCTION_LIMIT for p in points if not p.error)} exceed "
            f"{JUNCTION_LIMIT:g} C.",
            "",
        ]
    lines += [base_line(points), ""]
    if failed or unsettled:
        lines += [f"Of the {len(points)} points, {len(failed)} failed to simulate and {len(unsettled)} did not settle "
                  f"in {PASSES} passes. They count as failing.", ""]
    lines += [
        f"`{setup.corner}_points.csv` lists every point with its load, the collector-base peak, the hottest "
        "junction and its cell, the hottest CB and CE junctions, the supply current, the summed CB base current "
        "(positive out of the bases into VB2) and how it settled.",
        "",
        "## Temperatures",
        "",
        "Each junction is the ambient plus the settled rise of the device's thermal node plus the heating by its "
        f"neighbours. Every run gives each of the {cells} placed cells the `dtemp` of the settled compression run "
        "into 50 Ohm. Because a mismatched load moves the dissipation, the heating is also recomputed from each "
        "point's own dissipation (point source on a silicon half-space, as in `make thermal`), and the larger of "
        "the two is judged.",
        "",
        "A cell's thermal node settles with about 11 ns, so every point starts each thermal node of the amplifier "
        f"at a settled value instead of dwelling. A pass holds every node through a 1 S clamp for {HOLD * 1e9:g} ns "
        f"while the bias settles under drive, releases it, and runs to {STOP * 1e9:g} ns. From {WINDOW[0] * 1e9:g} "
        f"ns on, the node's mean plus {spice.TAU * 1e9:g} ns times its drift gives its settled value. The next pass "
        f"starts there, for at most {PASSES} passes, until no node moves by {TOLERANCE:g} K or more. A held pass "
        "leaves about a tenth of its change to the next, as the passes of `make thermal` show, so a settled point "
        "is within about 0.1 K. The three points into 50 Ohm start from the settled compression "
        "run, and each mismatched point from the point before it at the same drive and phase, with the VSWR "
        "rising from 1.",
        "",
        "## Run",
        "",
        f"`make ruggedness` runs `signoff sim records/thermal.toml ruggedness --corner {setup.corner}` after "
        "`make thermal`, and the bench refuses a compression run made on another netlist. It simulated "
        f"{len(points)} points ({len(references)} into 50 Ohm, then VSWR {', '.join(f'{v:g}' for v in plan.vswr)} at "
        f"the phases {', '.join(f'{p:g}' for p in plan.phases)} deg and +0, +3 and +6 dB), at most two ngspice processes at once, in "
        f"{cpu / 60:.1f} CPU minutes and {wall / 60:.1f} minutes of wall time.",
    ]
    lines += ["", f"Before the mismatched points, the points into 50 Ohm gave the estimate of the whole: "
                  f"{plan.each:.0f} CPU s a point, about {plan.estimate:.0f} CPU minutes for the "
                  f"{plan.requested} mismatched points asked for."]
    if plan.cut:
        lines += ["", plan.cut]
    retried = [p for p in points if p.retries]
    lines += ["", f"A pass that stops on a too-small timestep is run again with the drive rising over "
                  f"{SLOW_RAMP * 1e9:g} ns, and then from the settled point into 50 Ohm at the same drive. "
                  f"This happened at {len(retried)} of the {len(points)} points, and "
                  f"{sum(p.retries for p in retried)} of their runs were repeated."]
    lines.append("")
    prose = [line if line[:1] in ("", "|", "#", "<", " ") else textwrap.fill(line, 110) for line in lines]
    return "\n".join(prose)


# The VB2 pull-down is sized from the largest current that the CB bases push out (weak avalanche).
def base_line(points):
    done = [p for p in points if not p.error and math.isfinite(p.base_out)]
    if not done:
        return "No point gave a summed CB base current."
    worst = max(done, key=lambda p: p.base_out)
    if worst.base_out > 0:
        return (f"The summed base current of the CB cells flows out of the bases into VB2 at "
                f"{sum(p.base_out > 0 for p in done)} of {len(done)} points, at most {1e6 * worst.base_out:.1f} uA "
                f"({worst.label}).")
    least = min(done, key=lambda p: -p.base_out)
    return (f"The summed base current of the CB cells flows into the bases at every point, at least "
            f"{-1e6 * least.base_out:.1f} uA ({least.label}).")


def write_points(path, points, setup, core, start):
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by thermal/ruggedness.py (make ruggedness): {setup.corner}, VCC {setup.vcc:g} V, "
                     f"{setup.ambient:g} C, {start.view} core\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for p in points:
            resistance, kind, value = figures.lumped_load(p.vswr, p.phase, spice.F0)
            element = {"l": "inductor", "c": "capacitor", None: "none"}[kind]
            if p.error:
                writer.writerow([f"{p.vswr:g}", f"{p.phase:g}", f"{p.offset:g}", f"{start.drive + p.offset:.3f}",
                                 f"{resistance:.3f}", element, f"{value:.4g}"] + [""] * 9 + [p.retries, "", "failed", "no"])
                continue
            tj = p.junction()
            i = int(np.argmax(tj))
            cb = [k for k, c in enumerate(core.cells) if c.role == "CB"]
            ce = [k for k, c in enumerate(core.cells) if c.role == "CE"]
            writer.writerow([f"{p.vswr:g}", f"{p.phase:g}", f"{p.offset:g}", f"{start.drive + p.offset:.3f}",
                             f"{resistance:.3f}", element, f"{value:.4g}", f"{p.vcb:.4f}", f"{tj[i]:.2f}",
                             core.cells[i].name, f"{np.max(tj[cb]):.2f}", f"{np.max(tj[ce]):.2f}",
                             f"{np.max(p.dtemp_own):.3f}", f"{1e3 * p.icc:.3f}", f"{1e6 * p.base_out:.2f}", p.passes,
                             p.retries, f"{p.change:.3f}",
                             "yes" if p.settled else "no", "yes" if p.ok else "no"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="amplifier under load mismatch, run by signoff sim")
    parser.add_argument("--thermal", type=Path, default=ROOT / "runs" / "thermal",
                        help="folder of the settled compression run (make thermal)")
    parser.add_argument("--phases", type=int, default=PHASES)
    parser.add_argument("--vswr", type=float, nargs="+", default=list(VSWR))
    parser.add_argument("--budget", type=float, default=BUDGET_MINUTES,
                        help="CPU minutes above which the phases are cut to four")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs must be 1 or 2")
    if args.phases < 1 or args.phases > 16:
        parser.error("--phases must be 1 to 16")
    if any(not 1 < v <= 10 for v in args.vswr) or sorted(set(args.vswr)) != args.vswr:
        parser.error("--vswr takes rising values above 1, up to 10")

    begin = time.monotonic()
    try:
        setup = spice.setup_from_environment()
        core = sharing.load_core(setup)
        start = read_start(args.thermal, setup, core)
    except (OSError, ValueError) as error:
        print(f"ruggedness: error: {error}", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = spice.write_netlist(folder / "netlist.sp", setup, sharing.offsets(core, start.dtemp))
    print(f"# {core.view} core, 2 dB compression at {start.drive:.2f} dBm available, circuit digest {start.digest}",
          flush=True)

    # into 50 Ohm first, from the settled compression run
    references = [Point(1.0, 0.0, offset) for offset in OFFSETS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(lambda p: run_point(p, start.rise, start.rise, folder, setup, core, start, netlist), references))
    bad = [p for p in references if p.error]
    if bad:
        print(f"ruggedness: error: {bad[0].label}: {bad[0].error}", file=sys.stderr)
        return 1

    # CPU estimate from the points into 50 Ohm, each mismatched point taking their mean
    plan = Plan(phases=phase_list(args.phases), vswr=list(args.vswr))
    each = sum(p.cpu for p in references) / len(references)
    plan.each = each
    plan.requested = len(OFFSETS) * len(plan.vswr) * len(plan.phases)
    plan.estimate = each * plan.requested / 60
    print(f"# {each:.0f} CPU s a point, {plan.estimate:.0f} CPU minutes estimated for "
          f"{len(OFFSETS) * len(plan.vswr) * len(plan.phases)} mismatched points", flush=True)
    if plan.estimate > args.budget and args.phases > 4:
        cut = each * len(OFFSETS) * len(plan.vswr) * 4 / 60
        plan.cut = (f"The {args.phases} phases were cut to four, because the points into 50 Ohm "
                    f"({each:.0f} CPU s each) put the whole at about {plan.estimate:.0f} CPU minutes, over the "
                    f"{args.budget:g} allowed, and four phases at about {cut:.0f}.")
        plan.phases = phase_list(4)
        print(f"# {plan.cut}", flush=True)

    chains = [[Point(v, phase, offset) for v in plan.vswr] for offset in OFFSETS for phase in plan.phases]
    state = {p.offset: p.settled_state for p in references}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(lambda chain: run_chain(chain, state[chain[0].offset], folder, setup, core, start, netlist),
                      chains))
    points = references + [p for chain in chains for p in chain]

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    wall = time.monotonic() - begin

    by_offset, by_vswr = limits(points, OFFSETS, plan.vswr, plan.phases)
    write_points(folder / f"{setup.corner}_points.csv", points, setup, core, start)
    (folder / "README.md").write_text(readme(plan, points, references, start, setup, core, cpu, wall, by_offset,
                                             by_vswr))

    for offset, (every, _) in by_offset.items():
        name = f"vswr_max_plus{offset:g}db"
        print(f"{name} = {every:g}" if every is not None else f"# {name}: none, the matched load fails")
    for v, best in by_vswr.items():
        name = f"overdrive_max_vswr{v:g}_db".replace(".", "p")
        print(f"{name} = {best:g}" if best is not None else f"# {name}: none, +0 dB fails")
    print(f"vcb_peak_max_v = {max(p.vcb for p in points if not p.error):.4f}")
    print(f"tj_max_c = {max(float(np.max(p.junction())) for p in points if not p.error):.3f}")
    print(f"# {cpu:.0f} CPU s, {wall:.0f} s wall")
    failed = [p for p in points if p.error]
    if failed:
        print(f"ruggedness: error: {len(failed)} points failed, the first {failed[0].label}: {failed[0].error}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
