import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import skrf
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.sparam import band  # noqa: E402

F0 = 60e9
BAND = (57e9, 66e9)
Q = 10
Z0 = 50.0
SEED = 1

# kit values: cornerCAP.lib, cornerRES.lib, capacitors_mod.lib and resistors_mod.lib
CAP_AREA = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
CAP_EDGE = 0.04e-15
CAP_SERIES = 0.055
SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
HEAD = 70.0
RPPD_TC = (170e-6, 0.4e-6)
RPPD_END = (90e-18, 25e-18, 0.86)
TNOM = 27.0

# order of the ports in core_high.s5p
PORTS = ("base_lower", "base_upper", "coll", "vcc", "feed")

# The model below is written for exactly these elements and nodes. The supply and feed decoupling are
# part of the core's four-port data from bench/core_sparam.py, so only their place is checked here.
TOPOLOGY = {
    "match_in": {
        "lpad": ("rfin", "pad_q"), "rpad": ("pad_q", "gnd"),
        "xcblka": ("rfin", "base_lower"), "xcblkb": ("rfin", "base_upper"),
        "lbasea": ("base_lower", "basea_q"), "rbasea": ("basea_q", "feed"),
        "lbaseb": ("base_upper", "baseb_q"), "rbaseb": ("baseb_q", "feed"),
        "xcfeda": ("feed", "gnd"), "xcfedb": ("feed", "gnd"), "cwpad": ("rfin", "gnd"),
        "cwbasea": ("base_lower", "gnd"), "cwbaseb": ("base_upper", "gnd"),
    },
    "match_out": {
        "lfeed": ("coll", "feed_q"), "rfeed": ("feed_q", "vcc"), "xrload": ("coll", "vcc", "gnd"),
        "xcblk": ("coll", "arm"), "lser": ("arm", "ser_q"), "rser": ("ser_q", "rfout"),
        "xrpad": ("rfout", "gnd", "gnd"), "lout": ("rfout", "out_q"), "xcpad": ("rfout", "gnd"),
        "rout": ("out_q", "gnd"), "xcrf": ("vcc", "gnd"), "xcdec": ("vcc", "dec"),
        "xrdamp": ("dec", "gnd", "gnd"), "cwcoll": ("coll", "gnd"), "cwout": ("rfout", "gnd"),
    },
}
COILS = {"match_in": (("lpad", "rpad"), ("lbasea", "rbasea"), ("lbaseb", "rbaseb")),
         "match_out": (("lfeed", "rfeed"), ("lser", "rser"), ("lout", "rout"))}

# fitted elements and the bounds of the search
FREE = (
    ("lpad", "pH", 20.0, 400.0),
    ("cblk_in", "um", 5.0, 40.0),
    ("lbase", "pH", 5.0, 200.0),
    ("lfeed", "pH", 10.0, 200.0),
    ("rload", "um", 0.5, 60.0),
    ("cblk_out", "um", 5.0, 40.0),
    ("lout", "pH", 40.0, 1000.0),
    ("cpad_out", "um", 3.0, 40.0),
    ("lser", "pH", 5.0, 300.0),
)
LOAD = [name for name, *_ in FREE].index("rload")


# network helpers, ABCD over any leading shape

def series(z):
    z = np.asarray(z, dtype=complex)
    a = np.zeros(z.shape + (2, 2), dtype=complex)
    a[..., 0, 0] = 1
    a[..., 0, 1] = z
    a[..., 1, 1] = 1
    return a


def shunt(y):
    y = np.asarray(y, dtype=complex)
    a = np.zeros(y.shape + (2, 2), dtype=complex)
    a[..., 0, 0] = 1
    a[..., 1, 0] = y
    a[..., 1, 1] = 1
    return a


def to_s(abcd, z0=Z0):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    den = a + b / z0 + c * z0 + d
    s = np.empty(np.shape(abcd), dtype=complex)
    s[..., 0, 0] = (a + b / z0 - c * z0 - d) / den
    s[..., 0, 1] = 2 * (a * d - b * c) / den
    s[..., 1, 0] = 2 / den
    s[..., 1, 1] = (-a + b / z0 - c * z0 + d) / den
    return s


def y_to_abcd(y):
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    a = np.empty(np.shape(y), dtype=complex)
    a[..., 0, 0] = -y22 / y21
    a[..., 0, 1] = -1 / y21
    a[..., 1, 0] = -(y11 * y22 - y12 * y21) / y21
    a[..., 1, 1] = -y11 / y21
    return a


# nodes past the first two are left open
def reduce(y):
    inner = y[..., 2:, 2:]
    return y[..., :2, :2] - y[..., :2, 2:] @ np.linalg.solve(inner, y[..., 2:, :2])


def branch(y, first, second, admittance):
    y = y.copy()
    y[..., first, first] += admittance
    y[..., second, second] += admittance
    y[..., first, second] -= admittance
    y[..., second, first] -= admittance
    return y


def to_ground(y, node, admittance):
    y = y.copy()
    y[..., node, node] += admittance
    return y


def db(x):
    return 20 * np.log10(np.abs(x))


# kit elements

def coil(omega, henry):
    return 1j * omega * henry + 2 * math.pi * F0 * henry / Q


def cmim_farad(area, side):
    return area * side ** 2 + CAP_EDGE * 4 * side


def cmim(omega, farad):
    return CAP_SERIES + 1 / (1j * omega * farad)


def rppd_ohm(sheet, width, length, temp=TNOM):
    rise = temp - TNOM
    return (sheet * length / width + HEAD / width) * (1 + RPPD_TC[0] * rise + RPPD_TC[1] * rise ** 2)


# capacitance of each end to the bulk, from the kit's area and perimeter terms
def rppd_end(width, length):
    area, edge, head = RPPD_END
    return area * 0.5 * (length + head) * width + edge * (length + head + width)


# netlist values

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if match is None:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def elements(path, cell):
    text = Path(path).read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b", text)
    if body is None:
        raise ValueError(f"{path}: no subckt {cell}")

    found = {}
    for line in body.group(0).splitlines()[1:-1]:
        tokens = line.split(";")[0].split()
        if not tokens or tokens[0].startswith("*"):
            continue
        name = tokens[0].lower()
        expected = TOPOLOGY[cell].get(name)
        if expected is None or tuple(tokens[1:1 + len(expected)]) != expected:
            raise ValueError(f"{path}: {name} is not an element of the fitted {cell} topology")
        if name[0] in "lcr":
            found[name] = number(tokens[3])
        else:
            found[name] = {key.lower(): number(value) / 1e-6
                           for key, value in (token.split("=", 1) for token in tokens[len(expected) + 2:])}

    missing = sorted(set(TOPOLOGY[cell]) - set(found))
    if missing:
        raise ValueError(f"{path}: {cell} lacks {', '.join(missing)}")
    for coil_name, resistor in COILS[cell]:
        expected = 2 * math.pi * F0 * found[coil_name] / Q
        if abs(found[resistor] - expected) > 0.02 * expected:
            raise ValueError(f"{path}: {resistor} is {found[resistor]:g} Ohm, Q = {Q} needs {expected:.3g} Ohm")
    return found


class Matches:
    def __init__(self, match_in, match_out):
        self.match_in = match_in
        self.match_out = match_out

    @classmethod
    def read(cls, folder=ROOT / "circuit"):
        return cls(elements(Path(folder) / "match_in.sp", "match_in"),
                   elements(Path(folder) / "match_out.sp", "match_out"))

    # the two input branches are fitted as one value each, so they must be equal
    def values(self):
        match_in = self.match_in
        if match_in["lbasea"] != match_in["lbaseb"] or match_in["xcblka"] != match_in["xcblkb"]:
            raise ValueError("match_in: the two branches differ")
        return np.array([match_in["lpad"] / 1e-12, match_in["xcblka"]["w"],
                         match_in["lbasea"] / 1e-12, self.match_out["lfeed"] / 1e-12,
                         self.match_out["xrload"]["l"], self.match_out["xcblk"]["w"],
                         self.match_out["lout"] / 1e-12, self.match_out["xcpad"]["w"],
                         self.match_out["lser"] / 1e-12])

    @property
    def load_width(self):
        return self.match_out["xrload"]["w"]


class Corner:
    def __init__(self, entry):
        self.name = entry["name"]
        self.area = CAP_AREA[entry.get("cap", "typ")]
        self.sheet = SHEET[entry.get("res", "typ")]
        self.temp = float(entry["temp"])

    def ohm(self, width, length):
        return rppd_ohm(self.sheet, width, length, self.temp)


def corners(paths=(ROOT / "signoff" / "pa60.limits.toml",)):
    found = []
    for path in paths:
        with open(path, "rb") as handle:
            found.extend(Corner(entry) for entry in tomllib.load(handle)["corner"])
    return found


def read_core(path):
    network = skrf.Network(str(path))
    if network.nports != len(PORTS):
        raise ValueError(f"{path}: expected {len(PORTS)} ports, got {network.nports}")
    if not (np.all(np.isfinite(network.s)) and np.allclose(network.z0, Z0)):
        raise ValueError(f"{path}: NaN in the data or a reference other than {Z0:g} Ohm")
    return network


class Model:
    # arrays run over (data set, frequency) and the search sees every view and corner at once
    def __init__(self, sets, matches, load_floor=0.0, target=-9.0, efficiency_floor=0.0):
        self.load_floor = load_floor
        self.efficiency_floor = efficiency_floor
        self.target = target
        self.labels = [(view, corner.name) for view, corner, _ in sets]
        self.corners = [corner for _, corner, _ in sets]
        self.matches = matches
        first = sets[0][2]
        for view, corner, network in sets:
            if network.f.shape != first.f.shape or not np.allclose(network.f, first.f, rtol=1e-9):
                raise ValueError(f"{view} {corner.name}: frequencies differ from the first data set")
        mask = band(first, *BAND)
        self.omega = 2 * math.pi * first.f[mask]
        self.core = np.stack([skrf.network.s2y(network.s[mask], Z0) for *_, network in sets])
        self.area = np.array([[corner.area] for corner in self.corners])

        match_in, match_out = matches.match_in, matches.match_out
        jw = 1j * self.omega
        pad = match_out["xrpad"]
        pad_ohm = np.array([[corner.ohm(pad["w"], pad["l"])] for corner in self.corners])
        self.base_wire = (jw * match_in["cwbasea"], jw * match_in["cwbaseb"])
        self.pad_in_wire = jw * match_in["cwpad"]
        self.coll_wire = jw * match_out["cwcoll"]
        self.pad_out = 1 / pad_ohm + jw * (match_out["cwout"] + rppd_end(pad["w"], pad["l"]))

    def load_ohm(self, length):
        return np.array([[corner.ohm(self.matches.load_width, length)] for corner in self.corners])

    def amplifier(self, x):
        lpad, cblk_in, lbase, lfeed, rload, cblk_out, lout, cpad, lser = x
        omega = self.omega

        # nodes: the pad, the collector, then the core's own ports; the pad is open at first
        rfin, coll, lower, upper, vcc, feed = range(6)
        y = np.zeros(self.core.shape[:-2] + (6, 6), dtype=complex)
        inner = [lower, upper, coll, vcc, feed]
        y[..., np.ix_(inner, inner)[0], np.ix_(inner, inner)[1]] = self.core

        for base, wire in zip((lower, upper), self.base_wire):
            y = to_ground(y, base, wire)
            y = branch(y, base, feed, 1 / coil(omega, lbase * 1e-12))
            y = branch(y, rfin, base, 1 / cmim(omega, cmim_farad(self.area, cblk_in)))
        y = to_ground(y, rfin, 1 / coil(omega, lpad * 1e-12) + self.pad_in_wire)
        y = to_ground(y, coll, self.coll_wire + 1j * omega * rppd_end(self.matches.load_width, rload))
        y = branch(y, coll, vcc, 1 / coil(omega, lfeed * 1e-12) + 1 / self.load_ohm(rload))
        stage = y_to_abcd(reduce(y))

        block_out = series(cmim(omega, cmim_farad(self.area, cblk_out)) + coil(omega, lser * 1e-12))
        pad_out = shunt(self.pad_out + 1 / coil(omega, lout * 1e-12) + 1 / cmim(omega, cmim_farad(self.area, cpad)))
        return to_s(stage @ block_out @ pad_out)

    def figures(self, x):
        s = self.amplifier(x)
        return db(s[..., 0, 0]), db(s[..., 1, 1]), db(s[..., 1, 0])

    @property
    def group_names_reflection(self):
        return [name for name in self.group_names if name[0] != "network"]

    @property
    def group_names(self):
        names = [(view, port) for view in dict.fromkeys(view for view, _ in self.labels) for port in ("s11", "s22")]
        return (names + ([("network", "load")] if self.load_floor else [])
                + ([("network", "efficiency")] if self.efficiency_floor else []))

    # reflections of each (view, port) group; the load group reads the shortfall of the collector load
    # below its floor in Ohm, on top of the target, so it holds at the target like a reflection
    def groups(self, x):
        s11, s22, _ = self.figures(x)
        views = np.array([view for view, _ in self.labels])
        found = {(view, port): (s11 if port == "s11" else s22)[views == view]
                 for view, port in self.group_names if view != "network"}
        if self.load_floor:
            found[("network", "load")] = np.array([self.target + self.load_floor - self.presented_ohm(x)])
        if self.efficiency_floor:
            found[("network", "efficiency")] = np.array([self.target + 100 * (self.efficiency_floor - self.efficiency(x))])
        return found

    # the output network at 60 GHz with typical passives: the pad's admittance, the series arm's
    # impedance and the admittance that the feed coil, the loading and the arm present to the collector
    def output_network(self, x):
        _, _, _, lfeed, rload, cblk_out, lout, cpad, lser = x
        omega = 2 * math.pi * F0
        jw = 1j * omega
        match_out = self.matches.match_out
        pad = match_out["xrpad"]
        pad_y = (1 / rppd_ohm(SHEET["typ"], pad["w"], pad["l"]) + jw * (match_out["cwout"] + rppd_end(pad["w"], pad["l"]))
                 + 1 / coil(omega, lout * 1e-12) + 1 / cmim(omega, cmim_farad(CAP_AREA["typ"], cpad)) + 1 / Z0)
        arm_z = cmim(omega, cmim_farad(CAP_AREA["typ"], cblk_out)) + coil(omega, lser * 1e-12) + 1 / pad_y
        width = self.matches.load_width
        total = (1 / arm_z + 1 / coil(omega, lfeed * 1e-12) + 1 / rppd_ohm(SHEET["typ"], width, rload)
                 + jw * (match_out["cwcoll"] + rppd_end(width, rload)))
        return pad_y, arm_z, total

    # each element's share of the collector's 60 GHz power with typical passives, from the collector
    # voltage: the feed coil and the loading at the collector, the series arm's current, the pad's voltage
    def shares(self, x):
        _, _, _, lfeed, rload, cblk_out, lout, cpad, lser = x
        omega = 2 * math.pi * F0
        pad_y, arm_z, total = self.output_network(x)
        match_out = self.matches.match_out
        pad = match_out["xrpad"]
        arm = 1 / arm_z
        pad_v = arm / pad_y

        def through(impedance, volts):
            current = volts / impedance
            return abs(current) ** 2 * impedance.real

        found = {
            "lfeed": through(coil(omega, lfeed * 1e-12), 1.0),
            "xrload": 1 / rppd_ohm(SHEET["typ"], self.matches.load_width, rload),
            "xcblk": abs(arm) ** 2 * CAP_SERIES,
            "lser": abs(arm) ** 2 * coil(omega, lser * 1e-12).real,
            "xrpad": abs(pad_v) ** 2 / rppd_ohm(SHEET["typ"], pad["w"], pad["l"]),
            "lout": through(coil(omega, lout * 1e-12), pad_v),
            "xcpad": through(cmim(omega, cmim_farad(CAP_AREA["typ"], cpad)), pad_v),
            "load": abs(pad_v) ** 2 / Z0,
        }
        return {name: value / total.real for name, value in found.items()}

    # share of the collector's power that reaches the 50 Ohm load
    def efficiency(self, x):
        pad_y, arm_z, total = self.output_network(x)
        pad_power = abs(1 / arm_z) ** 2 * (1 / pad_y).real
        return float(pad_power * (1 / Z0) / pad_y.real / total.real)

    # parallel resistance presented to the collector, the load that the load-pull sweep sets
    def presented_ohm(self, x):
        return float(1 / self.output_network(x)[2].real)

    def least_gain(self, x):
        return float(np.min(self.figures(x)[2]))


# A search minimises the worst reflection of its open groups and holds every other group at the
# target. With no group open, every group is minimised together.
class Goal:
    def __init__(self, model, target, relaxed=()):
        self.model = model
        self.target = target
        names = model.group_names
        unknown = [group for group in relaxed if group not in names]
        if unknown:
            raise ValueError(f"no group {', '.join(':'.join(group) for group in unknown)}")
        self.open = list(relaxed) or names
        self.held = [name for name in names if name not in relaxed]
        self.relaxed = bool(relaxed)

    def values(self, x, names):
        groups = self.model.groups(x)
        return np.concatenate([groups[name].ravel() for name in names])

    def objective(self, x):
        return float(np.max(self.values(x, self.open)))

    def excess(self, x):
        return float(np.max(self.values(x, self.held))) - self.target

    def penalised(self, x):
        groups = self.model.groups(x)
        worst = max(float(np.max(groups[name])) for name in self.open)
        if not self.relaxed:
            return worst
        return worst + 100 * max(max(float(np.max(groups[name])) for name in self.held) - self.target, 0)

    def met(self, x):
        return self.excess(x) <= 0


# searches, each over every element but the collector loading

FITTED = [k for k in range(len(FREE)) if k != LOAD]
BOUNDS = [FREE[k][2:] for k in FITTED]


def full(x, y):
    x = np.array(x, dtype=float)
    x[FITTED] = np.clip(y, *np.transpose(BOUNDS))
    return x


def minimax(goal, x, iterations):
    guess = np.clip(np.asarray(x)[FITTED], *np.transpose(BOUNDS))
    found = optimize.differential_evolution(lambda y: goal.penalised(full(x, y)), BOUNDS, seed=SEED,
                                            maxiter=iterations, popsize=12, tol=1e-8, polish=False, x0=guess)
    best = full(x, found.x)

    # epigraph polish: the least t that bounds every open reflection, the held ones at the target
    constraints = [{"type": "ineq", "fun": lambda z: z[-1] - goal.values(full(x, z[:-1]), goal.open)}]
    if goal.relaxed:
        constraints.append({"type": "ineq", "fun": lambda z: goal.target - goal.values(full(x, z[:-1]), goal.held)})
    polished = optimize.minimize(lambda z: z[-1], np.append(found.x, goal.objective(best)), method="SLSQP",
                                 constraints=constraints, bounds=BOUNDS + [(-60, 0)],
                                 options={"maxiter": 200, "ftol": 1e-10})
    candidate = full(x, polished.x[:-1])
    return candidate if goal.penalised(candidate) < goal.penalised(best) else best


# the largest rppd length, so the least loading, whose best match holds the target
def least_loading(goal, x, steps, iterations):
    low, high = FREE[LOAD][2:]
    x = np.array(x, dtype=float)
    x[LOAD] = high
    x = minimax(goal, x, iterations)
    report(goal, x)
    if goal.met(x):
        return x

    best = None
    for _ in range(steps):
        trial = np.array(x if best is None else best)
        trial[LOAD] = math.sqrt(low * high)
        trial = minimax(goal, trial, iterations)
        report(goal, trial)
        if goal.met(trial):
            low, best = trial[LOAD], trial
        else:
            high = trial[LOAD]
    if best is None:
        raise RuntimeError(f"no collector loading down to l = {low:g} um holds {goal.target:g} dB")
    return best


# the most efficient network: the load's share of the collector power at 60 GHz is maximised with every
# reflection at the target, the collector load at its floor and the least S21 at its floor; the loading
# is free here, since its loss counts against the share
ALL = list(range(len(FREE)))
ALL_BOUNDS = [FREE[k][2:] for k in ALL]


# the search holds the reflections a little under the target, so that rounding to the netlist's
# steps does not take them past it
ROUNDING_DB = 0.03


def most_efficient(goal, x, gain_floor, iterations):
    model = goal.model
    target = goal.target - ROUNDING_DB

    def shortfall(y):
        trial = np.clip(y, *np.transpose(ALL_BOUNDS))
        reflection = max(float(np.max(goal.values(trial, model.group_names_reflection))) - target, 0)
        load = max(model.load_floor - model.presented_ohm(trial), 0) if model.load_floor else 0
        gain = max(gain_floor - model.least_gain(trial), 0)
        return reflection + 0.2 * load + gain

    found = optimize.differential_evolution(lambda y: -model.efficiency(y) + 2 * shortfall(y), ALL_BOUNDS,
                                            seed=SEED, maxiter=iterations, popsize=12, tol=1e-8, polish=False,
                                            x0=np.clip(np.asarray(x, dtype=float), *np.transpose(ALL_BOUNDS)))
    constraints = [{"type": "ineq", "fun": lambda y: target - goal.values(y, model.group_names_reflection)},
                   {"type": "ineq", "fun": lambda y: model.figures(y)[2].ravel() - gain_floor}]
    if model.load_floor:
        constraints.append({"type": "ineq", "fun": lambda y: model.presented_ohm(y) - model.load_floor})
    polished = optimize.minimize(lambda y: -model.efficiency(y), found.x, method="SLSQP", constraints=constraints,
                                 bounds=ALL_BOUNDS, options={"maxiter": 300, "ftol": 1e-10})
    best, candidate = found.x, polished.x
    if shortfall(candidate) <= 1e-6 and (shortfall(best) > 1e-6 or model.efficiency(candidate) > model.efficiency(best)):
        best = candidate
    return np.clip(best, *np.transpose(ALL_BOUNDS))


def report(goal, x):
    print(f"# rload l {x[LOAD]:6.3f} um: open {goal.objective(x):7.3f} dB, held {goal.excess(x) + goal.target:7.3f} dB",
          flush=True)


# most least-gain with the held groups at the target and the open ones no worse than found
def most_gain(goal, x):
    model = goal.model
    bound = max(goal.target, goal.objective(x))
    constraints = [{"type": "ineq", "fun": lambda z: model.figures(full(x, z[:-1]))[2].ravel() - z[-1]},
                   {"type": "ineq", "fun": lambda z: bound - goal.values(full(x, z[:-1]), goal.open)},
                   {"type": "ineq", "fun": lambda z: goal.target - goal.values(full(x, z[:-1]), goal.held)}]
    start = np.append(np.asarray(x)[FITTED], model.least_gain(x))
    found = optimize.minimize(lambda z: -z[-1], start, method="SLSQP", constraints=constraints,
                              bounds=BOUNDS + [(-60, 60)], options={"maxiter": 300, "ftol": 1e-10})
    candidate = full(x, found.x[:-1])
    if admissible(goal, candidate, bound) and model.least_gain(candidate) > model.least_gain(x):
        return candidate
    return np.asarray(x, dtype=float)


def admissible(goal, x, bound):
    return goal.met(x) and goal.objective(x) <= bound


# rounding to the netlist's steps can cost a little, so nearby grid points are tried
def rounded(goal, x):
    model = goal.model
    bound = max(goal.target, goal.objective(x))
    best = np.round(np.asarray(x, dtype=float), 2)
    for k in FITTED:
        for step in (-0.01, 0.01):
            trial = best.copy()
            trial[k] = round(trial[k] + step, 2)
            if not admissible(goal, best, bound):
                if goal.penalised(trial) < goal.penalised(best):
                    best = trial
            elif admissible(goal, trial, bound) and model.least_gain(trial) > model.least_gain(best):
                best = trial
    return best


def sizes(x, load_width):
    lpad, cblk_in, lbase, lfeed, rload, cblk_out, lout, cpad, lser = x
    lines = []
    for name, picohenry in (("lpad", lpad), ("lbasea/b", lbase), ("lfeed", lfeed), ("lser", lser), ("lout", lout)):
        lines.append(f"{name:9} {picohenry:.2f}p, series {2 * math.pi * F0 * picohenry * 1e-12 / Q:.2f} Ohm")
    for name, side in (("xcblka/b", cblk_in), ("xcblk out", cblk_out), ("xcpad", cpad)):
        farad = cmim_farad(CAP_AREA["typ"], side)
        lines.append(f"{name:9} cap_cmim w=l={side:.2f} um, {farad * 1e15:.0f} fF")
    lines.append(f"{'xrload':9} rppd w={load_width:g} um l={rload:.2f} um, "
                 f"{rppd_ohm(SHEET['typ'], load_width, rload):.0f} Ohm")
    return lines


def table(model, x):
    s11, s22, s21 = model.figures(x)
    lines = ["| view | corner | s21_min_db | s11_max_db | s22_max_db |", "|---|---|---|---|---|"]
    for k, (view, corner) in enumerate(model.labels):
        lines.append(f"| {view} | {corner} | {np.min(s21[k]):.3f} | {np.max(s11[k]):.3f} | {np.max(s22[k]):.3f} |")
    return lines


def collector(model, x):
    print(f"# collector load at 60 GHz: {model.presented_ohm(x):.1f} Ohm, {100 * model.efficiency(x):.1f} % of its power to the load")
    print("# share of the collector's 60 GHz power, typical passives: "
          + ", ".join(f"{name} {100 * value:.1f} %" for name, value in model.shares(x).items()))


def load_sets(views, more=()):
    sets = []
    for view, folder in views:
        for corner in corners((ROOT / "signoff" / "pa60.limits.toml", *more)):
            path = Path(folder) / corner.name / f"core_high.s{len(PORTS)}p"
            if not path.exists():
                raise ValueError(f"{view}: no core data at {path}")
            sets.append((view, corner, read_core(path)))
    if not sets:
        raise ValueError("no view given")
    return sets


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 fit/matches.py")
    parser.add_argument("--extracted", help="core_sparam run folder, one folder a corner")
    parser.add_argument("--wired", help="the same for the wired core")
    parser.add_argument("--target", type=float, default=-9.0, help="worst S11 and S22 in dB")
    parser.add_argument("--relax", nargs="+", default=[], metavar="VIEW:PORT",
                        help="groups minimised while every other group is held at the target, e.g. wired:s11")
    parser.add_argument("--steps", type=int, default=10, help="bisection steps on the collector loading")
    parser.add_argument("--iterations", type=int, default=150, help="generations of each global search")
    parser.add_argument("--check", action="store_true", help="predict the netlists' values only")
    parser.add_argument("--load-floor", type=float, default=0.0, metavar="OHM",
                        help="least parallel resistance presented to the collector at 60 GHz")
    parser.add_argument("--efficiency-floor", type=float, default=0.0, metavar="SHARE",
                        help="least share of the collector's 60 GHz power that reaches the load")
    parser.add_argument("--efficiency", action="store_true",
                        help="maximise the load's share of the collector power with the reflections at the target")
    parser.add_argument("--gain-floor", type=float, default=9.0, metavar="DB",
                        help="least S21 in every view and corner, with --efficiency")
    parser.add_argument("--corners", nargs="+", default=[], metavar="TOML",
                        help="more corners, such as the crossings, whose core data lie in the same folders")
    args = parser.parse_args(argv)

    views = [(name, folder) for name, folder in (("extracted", args.extracted), ("wired", args.wired)) if folder]
    matches = Matches.read()
    model = Model(load_sets(views, args.corners), matches, args.load_floor, args.target, args.efficiency_floor)
    goal = Goal(model, args.target, [tuple(group.lower().split(":", 1)) for group in args.relax])
    x = matches.values()

    print("# netlist values")
    print("\n".join(sizes(x, matches.load_width)))
    print("\n".join(table(model, x)))
    collector(model, x)
    if args.check:
        return 0

    if args.efficiency:
        x = np.round(most_efficient(goal, x, args.gain_floor, args.iterations), 2)
    else:
        x = least_loading(goal, x, args.steps, args.iterations)
        x = rounded(goal, most_gain(goal, x))

    print("# fitted values")
    print("\n".join(sizes(x, matches.load_width)))
    print("\n".join(table(model, x)))
    collector(model, x)
    for (view, port), values in model.groups(x).items():
        print(f"{view}_{port}_max_db = {np.max(values):.3f}")
    print(f"s21_min_db = {model.least_gain(x):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"matches: {error}")
