import importlib.util
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import power, stages  # noqa: E402

F0 = 60e9
IREF = 100e-6

# Sweep and dwell timing. A drive step lasts 1 ns and is measured over its last 0.6 ns (36 periods),
# after 0.4 ns in which the matches (Q near 10, 53 ps) ring out. The bias feed and the junctions go on
# warming for tens of ns, so a longer step reads a little more: at tt PAE at OP1dB 10.72 % with 1 ns
# steps, 10.78 % with 1.5 ns and 10.90 % with 3 ns, OP1dB 12.03, 12.07 and 12.14 dBm (reltol 1e-4).
IDLE = 1e-9
STEP = 1.0e-9
SETTLE = 0.4e-9
SMALL = -25.0
STEPS = 18
DWELL = 15e-9
DWELL_IDLE = 3e-9

# A later first drive of the 1 dB steps is tried only when the sweep falls short of its compression
# point. From -12 dBm the first sweep reaches 2 dB compression at every corner, and a second costs
# as much again.
STARTS = (-12.0, -2.0, 8.0)

# A transient is causal, so a sweep cut short holds the same steps, to the last printed digit, as the
# first steps of the full sweep from the same start (compared at tt on the extracted core, with 1.5 ns
# and with 1 ns steps). Where a run needs only its 1 dB point, the first sweep from each start therefore
# stops at the drive by which that point is passed at every corner, +4 dBm in both views (passed by
# +3 dBm on the extracted core and by +4 dBm in the wired view, both at fast_hot, the latest). The full
# sweep follows only where the short one falls short. The low range and the runs with a dwell (2 dB)
# sweep in full.
REACH_DBM = 4.0


# a time on the femtosecond grid, so that the last window's end and the transient's stop are one float
def fs(seconds):
    return round(seconds * 1e15) / 1e15


# the measured part of each drive step, the smallest drive's first, and the time at which they end
def windows(steps):
    return [(fs(IDLE + k * STEP + SETTLE), fs(IDLE + (k + 1) * STEP)) for k in range(steps + 1)]


def sweep_stop(steps):
    return fs(IDLE + (steps + 1) * STEP)


# the step counts to try from one start: the short sweep to reach_dbm, then the full one
def lengths(start, reach_dbm):
    if reach_dbm is None:
        return (STEPS,)
    short = int(round(reach_dbm - start)) + 1
    return (short, STEPS) if 1 <= short < STEPS else (STEPS,)


# the first sweep, in the order of lengths() from each start, that passes the compression of drop_db;
# the last one tried where none does
def reaching(run, reach_dbm, drop_db):
    for start in STARTS:
        for count in lengths(start, reach_dbm):
            steps = run(start, count)
            if power.compression(steps, drop_db) is not None:
                return steps
    return steps


def deck(folder, name, settings, stop, view=None):
    # The deck's own vdd line is dropped because the header sets vdd at each corner.
    body = (ROOT / "bench" / "power.sp").read_text().split("\n")[1:]
    body = [line for line in body if not line.startswith(".param vdd=")]

    text = "\n".join(body)
    if view is None or view == "stages":
        text = text.replace(".include ../circuit/pa60.sp", f'.include "{ROOT}/circuit/pa60.sp"')
        if view == "stages":
            text = stages_deck(text)
    else:
        text = wired_deck(text, view)
    text = re.sub(r"(?m)^\.param range_level=.*$", ".param " + " ".join(f"{key}={value}" for key, value in settings.items()), text)
    text = re.sub(r"(?m)^tran .*$", f"tran 0.4p {stop:.6g} 0 0.4p", text)
    text = text.replace("wrdata power.txt", f"wrdata {name}.txt")

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    path = folder / f"{name}.sp"
    path.write_text(f"* pa60 power run {name}\n.include \"{header}\"\n.include \"{netlist}\"\n{text}\n")
    return path


def simulate(folder, name, settings, stop, view=None):
    return run(folder, deck(folder, name, settings, stop, view), stop)


# The wired core and top replace pa60.sp. The bias probe is dropped because the wired sweep has no dwell
# and the wired core need not keep a node of that name. KLU takes half the time of the default solver on
# the wired core, with waveforms that agree to round-off.
def wired_deck(text, view):
    for old, new in ((".include ../circuit/pa60.sp", view + "\n.option klu"),
                     ("xdut rfin rfout vcc 0 iref range pa60\n", "xdut rfin rfout vcc 0 iref range pa60_wired\n"),
                     ("let vb2 = v(xdut.xcore.vb2)\n", ""), (" v(xdut.xcore.vb2)", ""), (" icc vb2 coll", " icc coll")):
        if text.count(old) != 1:
            sys.exit(f"power: power.sp no longer holds {old.strip()!r} once")
        text = text.replace(old, new)
    return text


def wired_view():
    spec = importlib.util.spec_from_file_location("wired", ROOT / "bench" / "wired.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.wired_view(1)


# The stage record saves the nodes along the signal path as well: the CE base row, the bias feed, the
# CE collector (mid), VB2 and the collector.
def stages_deck(text):
    probes = "v(xdut.base_lower) v(xdut.feed) v(xdut.xcore.mid) v(xdut.xcore.vb2) v(xdut.coll2)"
    for old, new in ((" v(xdut.xcore.vb2) v(xdut.coll2)\n", f" {probes}\n"),
                     ("let coll = v(xdut.coll2)\n", "let coll = v(xdut.coll2)\nlet base = v(xdut.base_lower)\n"
                      "let feed = v(xdut.feed)\nlet mid = v(xdut.xcore.mid)\n"),
                     (" icc vb2 coll", " icc vb2 coll base feed mid")):
        if text.count(old) != 1:
            sys.exit(f"power: power.sp no longer holds {old.strip()!r} once")
        text = text.replace(old, new)
    return text


# ngspice on a deck that writes NAME.txt, where NAME is the deck's stem
def run(folder, path, stop):
    name = path.stem
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)

    bad = [line for line in log.split("\n")
           if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|unknown model|could not find", line)]
    if done.returncode or bad:
        sys.exit(f"power: ngspice failed in {name}: {(bad or ['exit code %d' % done.returncode])[0]}")

    data = power.read_wrdata(folder / f"{name}.txt")
    if data["time"][-1] < stop * 0.999:
        sys.exit(f"power: {name} stopped at {data['time'][-1]:g} s of {stop:g} s")
    return data


def sweep(folder, level, start, vdd, view=None, steps=STEPS):
    settings = {"range_level": level, "f0": F0, "tidle": IDLE, "tstep": STEP, "pfirst": SMALL,
                "pstart": start, "pstep": 1, "nstep": steps, "pdwell": -200}
    stop = sweep_stop(steps)
    prefix = {None: "sweep", "stages": "stages_sweep"}.get(view, "wired_sweep")
    name = f"{prefix}{start:+.0f}" + ("" if steps == STEPS else f"_to{start + steps - 1:+.0f}")
    data = simulate(folder, name, settings, stop, view)
    measured = windows(steps)
    if view == "stages":
        return power.analyse(data, measured, F0, vdd, IREF), stages.stages(data, measured, F0)
    return power.analyse(data, measured, F0, vdd, IREF)


def dwell(folder, level, drive, vdd):
    settings = {"range_level": level, "f0": F0, "tidle": DWELL_IDLE, "tstep": STEP, "pfirst": SMALL,
                "pstart": SMALL, "pstep": 1, "nstep": -1, "pdwell": f"{drive:.4f}"}
    stop = fs(DWELL_IDLE + DWELL)
    data = simulate(folder, "dwell", settings, stop)

    idle = power.average(data["time"], data["vb2"], IDLE, DWELL_IDLE)
    loaded = power.average(data["time"], data["vb2"], stop - 2e-9, stop)
    late = power.analyse(data, [(stop - 2e-9, stop)], F0, vdd, IREF)[0]
    return power.vb_shift_mv(idle, loaded), late, vcb_peak(data, stop - 2e-9, stop)


# the CB device's collector-base peak, against the kit model's vbc_max of 5.1 V
def vcb_peak(data, start, stop):
    inside = (data["time"] >= start) & (data["time"] <= stop)
    if not inside.any():
        raise ValueError(f"no sample from {start:g} to {stop:g} s")
    return float(np.max(data["coll"][inside] - data["vb2"][inside]))


def stage_record(folder, vdd):
    level = os.environ["SIGNOFF_VLOGIC"]
    for start in STARTS:
        steps, found = sweep(folder, level, start, vdd, "stages")
        op1 = power.compression(steps, 1.0)
        if op1 is not None:
            break
    else:
        sys.exit("power: the stage sweep never reached 1 dB compression")

    print("# available  out    gain  | stage gains change from the smallest step (dB):"
          " input  CE    CB    output | CE base  feed   mid    VB2    coll  (mean V) | coll amp  coll min"
          "  CB vcb min  CE vbc max (V) | supply mA")
    first = found[0]
    for step, stage in zip(steps, found):
        change = [stage.ratio_db[label] - first.ratio_db[label] for label, *_ in stages.RATIOS]
        levels = " ".join(f"{stage.mean[name]:6.3f}" for name in stages.NODES)
        print(f"# {step.pavs_dbm:7.2f} {step.pout_dbm:6.2f} {step.gain_db:6.2f} | "
              + " ".join(f"{value:6.2f}" for value in change)
              + f" | {levels} | {stage.amplitude['coll']:6.3f} {stage.coll_min:6.3f} {stage.cb_vcb_min:7.3f}"
              f" {stage.ce_vbc_max:7.3f} | {1e3 * step.icc_a:6.2f}")

    shares = stages.shares_db(found, [step.pavs_dbm for step in steps], op1.pavs_dbm)
    print(f"op1db_dbm = {op1.pout_dbm:.4f}")
    print(f"pae_op1db_pct = {op1.pae_pct:.4f}")
    for label, value in shares.items():
        print(f"{label.replace(' ', '_').lower()}_share_db = {value:.4f}")
    print(f"# source of the compression at OP1dB: {stages.source(shares)}")
    return 0


# The dwell serves only the VB2 shift row, which is judged at its own temperature and supply, so
# the other runs skip its 18 ns.
def shift_condition(path=ROOT / "signoff" / "pa60.limits.toml"):
    with open(path, "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["figure"] == "power_high.vb_shift_mv"]
    if len(rows) != 1:
        sys.exit(f"power: {path.name} holds {len(rows)} rows on power_high.vb_shift_mv, expected one")
    at = rows[0].get("at", {})
    here = {"temp": float(os.environ["SIGNOFF_TEMP"]), "vdd": float(os.environ["SIGNOFF_VDD"])}
    unknown = sorted(set(at) - set(here))
    if unknown:
        sys.exit(f"power: the VB2 shift row is set at {', '.join(unknown)}, which this testbench cannot read")
    return all(abs(here[key] - float(value)) < 1e-6 for key, value in at.items())


def main(mode, wired=False):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = os.environ["SIGNOFF_VLOGIC"] if mode == "high" else 0
    view = None
    if wired:
        try:
            view = wired_view()
        except (OSError, KeyError, ValueError) as error:
            sys.exit(f"power: wired view: {error}")

    # Only the high range on the extracted core at the VB2 shift row's condition dwells, at its
    # 2 dB point; every other run needs its 1 dB point alone.
    dwells = mode == "high" and not wired and shift_condition()
    reach = None if mode == "low" or dwells else REACH_DBM
    steps = reaching(lambda start, count: sweep(folder, level, start, vdd, view, count), reach, 2.0 if dwells else 1.0)
    gain = power.gain_ss_db(steps)
    op1 = power.compression(steps, 1.0)
    two = power.compression(steps, 2.0)

    for step in steps:
        print(f"# {step.pavs_dbm:8.2f} dBm in {step.pout_dbm:8.2f} dBm out {step.gain_db:7.2f} dB "
              f"{1e3 * step.icc_a:7.2f} mA {step.pae_pct:6.2f} %")
    print(f"gain_ss_db = {gain:.4f}")
    if op1 is None:
        print("# the sweep never reached 1 dB compression", file=sys.stderr)
        return 0
    print(f"op1db_dbm = {op1.pout_dbm:.4f}")
    print(f"pae_op1db_pct = {op1.pae_pct:.4f}")
    if not dwells or two is None:
        return 0

    shift, late, peak = dwell(folder, level, two.pavs_dbm, vdd)
    print(f"pin_2db_dbm = {two.pavs_dbm:.4f}")
    print(f"gain_dwell_db = {late.gain_db:.4f}")
    print(f"vb_shift_mv = {shift:.4f}")
    print(f"vcb_peak_v = {peak:.4f}")
    return 0


if __name__ == "__main__":
    if "--stages" in sys.argv[2:]:
        sys.exit(stage_record(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])))
    sys.exit(main(sys.argv[1], "--wired" in sys.argv[2:]))
