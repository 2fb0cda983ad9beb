import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

from thermal import array, figures

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = Path(__file__).parent / "deck.sp"

F0 = 60e9
R0 = 50.0
IREF = 100e-6
RAMP = 100e-12
TSTEP = 0.4e-12

# One npn13G2 cell's thermal node settles with about 11 ns in a transient, more than the card's
# rth times cth (4.9 ns), because its own dissipation follows its temperature.
TAU = 11e-9

# A held pass clamps every thermal node for HOLD while the bias settles under drive, then lets go.
HOLD_CONDUCTANCE = 1.0
EDGE = 0.25e-9

ERRORS = r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|no such vector|not available|unknown model"


@dataclass
class Setup:
    header: Path
    netlist: str
    top: Path
    vcc: float
    vlogic: float
    ambient: float
    corner: str


@dataclass
class Probe:
    saves: list = field(default_factory=list)
    lets: list = field(default_factory=list)
    columns: list = field(default_factory=list)

    def add(self, column, vector):
        if column in self.columns:
            raise ValueError(f"column {column} twice")
        self.saves.append(vector)
        self.lets.append(f"let {column} = {vector}")
        self.columns.append(column)

    # summed a few terms a line, to keep control lines short
    def total(self, column, vectors, chunk=6):
        if not vectors:
            raise ValueError(f"no vectors to sum into {column}")
        if column in self.columns:
            raise ValueError(f"column {column} twice")
        self.saves += vectors
        for k in range(0, len(vectors), chunk):
            terms = ([column] if k else []) + vectors[k:k + chunk]
            self.lets.append(f"let {column} = " + " + ".join(terms))
        self.columns.append(column)


def setup_from_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VLOGIC", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ValueError(f"{', '.join(missing)} not set; run this bench through signoff sim")
    try:
        vcc, vlogic, ambient = (float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VLOGIC", "SIGNOFF_TEMP"))
    except ValueError as error:
        raise ValueError(f"bad corner value: {error}") from None

    # The top is copied once, because the circuit files can change while a long run goes on.
    top = Path(os.environ["SIGNOFF_DIR"]) / "pa60.sp"
    shutil.copyfile(ROOT / "circuit" / "pa60.sp", top)
    return Setup(header=Path(os.environ["SIGNOFF_HEADER"]), netlist=Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                 top=top, vcc=vcc, vlogic=vlogic, ambient=ambient, corner=os.environ["SIGNOFF_CORNER"])


def amplitude(dbm):
    return math.sqrt(8 * R0 * 1e-3 * 10 ** (dbm / 10))


# EMF amplitude steps, each reached a ramp after its start
def drive_pwl(levels, start, step, ramp=RAMP):
    points = ["0 0"]
    for k, level in enumerate(levels):
        points.append(f"{start + k * step + ramp:.6g} {amplitude(level):.6g}")
        points.append(f"{start + (k + 1) * step:.6g} {amplitude(level):.6g}")
    return " ".join(points)


def hold_lines(paths, values, until):
    return "\n".join(f"bhold{k} 0 {path}.t i=(time < {until:.6g} ? {HOLD_CONDUCTANCE:g} : 0)*({value:.4f} - v({path}.t))"
                     for k, (path, value) in enumerate(zip(paths, values)))


def load_lines(vswr=1.0, phase=0.0):
    resistance, kind, value = figures.lumped_load(vswr, phase, F0, R0)
    if kind is None:
        return f"rload rfout 0 {resistance:.6g}"
    return f"rload rfout load_x {resistance:.6g}\n{kind}load load_x 0 {value:.6g}"


def read_table(path):
    try:
        with open(path, encoding="ascii") as stream:
            names = stream.readline().split()
            table = np.loadtxt(stream, ndmin=2)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise ValueError(f"{path}: cannot read: {error}") from None
    if not names or any(re.fullmatch(r"[-+.\deE]+", name) for name in names):
        raise ValueError(f"{path}: first line is not a header of column names")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column name in the header")
    if table.shape[0] < 2 or table.shape[1] != len(names):
        raise ValueError(f"{path}: {table.shape[1]} columns under {len(names)} names, {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite value")
    return {name: table[:, k] for k, name in enumerate(names)}


def write_netlist(path, setup, offsets):
    path.write_text(array.with_dtemp(setup.netlist, offsets))
    return path


def simulate(folder, setup, netlist, title, probe, drive, stop, start=0.0, tmax=TSTEP, holds="", load=None):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text = Template(TEMPLATE.read_text()).substitute(
        title=title, header=setup.header, netlist=netlist, top=setup.top, holds=holds, vcc=f"{setup.vcc:g}",
        vlogic=f"{setup.vlogic:g}", drive=drive, f0=f"{F0:g}", load=load or load_lines(),
        saves=" ".join(probe.saves), lets="\n".join(probe.lets), columns=" ".join(probe.columns),
        tstep=f"{TSTEP:g}", tstop=f"{stop:.6g}", tstart=f"{start:.6g}", tmax=f"{tmax:g}")
    (folder / "deck.sp").write_text(text)

    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime

    # a vector that ngspice can't find is only a message in its log
    bad = [line for line in (folder / "ngspice.log").read_text().splitlines() if re.search(ERRORS, line)]
    if os.waitstatus_to_exitcode(status) or bad:
        raise ValueError(f"ngspice failed in {folder}: {(bad or ['exit status'])[0].strip()}")

    data = read_table(folder / "wave.txt")
    (folder / "wave.txt").unlink()
    missing = [name for name in ["time"] + probe.columns if name not in data]
    if missing:
        raise ValueError(f"{folder}: no column {missing[0]}")
    if data["time"][-1] < stop * (1 - 1e-6):
        raise ValueError(f"{folder} stopped at {data['time'][-1]:g} s of {stop:g} s")

    # the last time point can fall short of tstop by rounding, and windows end at tstop
    data["time"][-1] = max(data["time"][-1], stop)
    return data, cpu
