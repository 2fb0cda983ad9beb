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
HEAD_TC = -950e-6
# The body sees 12 nm more width than drawn, since both the rppd subckt and the r3_cmc card add 6 nm.
RPPD_WIDEN = 0.012
RPPD_END = (90e-18, 25e-18, 0.86)
TNOM = 27.0

# order of the ports in core_high.s7p
PORTS = ("base_lower", "base_upper", "coll1", "coll2", "coll3", "vcc", "feed")

# The model below is written for exactly these elements and nodes. The supply and feed decoupling are
# part of the core's seven-port data from bench/core_sparam.py, so only their place is checked here.
TOPOLOGY = {
    "match_in": {
        "lpad": ("rfin", "pad_q"), "rpad": ("pad_q", "gnd"),
        "xcblka": ("rfin", "base_lower"), "xcblkb": ("rfin", "base_upper"),
        "lbasea": ("base_lower", "basea_q"), "rbasea": ("basea_q", "feed"),
        "lbaseb": ("base_upper", "baseb_q"), "rbaseb": ("baseb_q", "feed"),
        "lstab": ("rfin", "stab_q"), "rstab": ("stab_q", "stab_r"), "xrstab": ("stab_r", "stab_c", "gnd"),
        "xcstab": ("stab_c", "gnd"),
        "xcfeda": ("feed", "core_gnd"), "xcfedb": ("feed", "core_gnd"), "cwpad": ("rfin", "gnd"),
        "cwbasea": ("base_lower", "gnd"), "cwbaseb": ("base_upper", "gnd"),
    },
    "match_out": {
        **{f"lfline{k}": (f"coll{k}", f"fline{k}_r") for k in (1, 2, 3)},
        **{f"rfline{k}": (f"fline{k}_r", f"fline{k}") for k in (1, 2, 3)},
        **{f"lfeed{k}": (f"fline{k}", f"feed{k}_q") for k in (1, 2, 3)},
        **{f"rfeed{k}": (f"feed{k}_q", "vcc") for k in (1, 2, 3)},
        **{f"lbline{k}": (f"coll{k}", f"bline{k}_r") for k in (1, 2, 3)},
        **{f"rbline{k}": (f"bline{k}_r", f"bline{k}") for k in (1, 2, 3)},
        "xcblk1": ("bline1", "arm1"), "xcblk2": ("bline2", "rfout"), "xcblk3": ("bline3", "arm3"),
        "lcomb1": ("arm1", "comb1_r"), "rcomb1": ("comb1_r", "rfout"),
        "lcomb3": ("arm3", "comb3_r"), "rcomb3": ("comb3_r", "rfout"),
        "xrpad": ("rfout", "gnd", "gnd"),
        "xcrf": ("vcc", "core_gnd"), "xcdec": ("vcc", "dec"), "xrdamp": ("dec", "core_gnd", "core_gnd"),
        **{f"cwf{k}a": (f"coll{k}", "gnd") for k in (1, 2, 3)},
        **{f"cwf{k}b": (f"fline{k}", "gnd") for k in (1, 2, 3)},
        **{f"cwb{k}a": (f"coll{k}", "gnd") for k in (1, 2, 3)},
        **{f"cwb{k}b": (f"bline{k}", "gnd") for k in (1, 2, 3)},
        "cwc1a": ("arm1", "gnd"), "cwc1b": ("rfout", "gnd"), "cwc3a": ("arm3", "gnd"), "cwc3b": ("rfout", "gnd"),
        "cwout": ("rfout", "gnd"),
    },
    "feedback": {
        "xcfba": ("rfout", "fba"), "xrfba": ("fba", "base_lower", "gnd"),
        "xcfbb": ("rfout", "fbb"), "xrfbb": ("fbb", "base_upper", "gnd"),
    },
}
COILS = {"match_in": (("lpad", "rpad"), ("lbasea", "rbasea"), ("lbaseb", "rbaseb"), ("lstab", "rstab")),
         "match_out": tuple((f"lfeed{k}", f"rfeed{k}") for k in (1, 2, 3)),
         "feedback": ()}

# fitted elements and the bounds of the search; the three feed coils are one value, the two outer dc
# blocks one value, and the two feedback branches one value each. The centre dc block is not free: its
# reactance at 60 GHz is the outer ones' plus their combiner line's, so the three sections see one load.
FREE = (
    ("lpad", "pH", 20.0, 400.0),
    ("cblk_in", "um", 5.0, 40.0),
    ("lbase", "pH", 5.0, 200.0),
    ("lfeed", "pH", 30.0, 400.0),
    ("cblk_outer", "um", 3.0, 30.0),
    ("cblk_centre", "um", 3.0, 30.0),
    ("rfb", "um", 2.0, 60.0),
    ("cfb", "um", 1.5, 20.0),
)
FEEDBACK_WIDTH = 2.0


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
    body = sheet * length / (width + RPPD_WIDEN) * (1 + RPPD_TC[0] * rise + RPPD_TC[1] * rise ** 2)
    return body + HEAD / width * (1 + HEAD_TC * rise)


# capacitance of each end to the bulk, from the kit's area and perimeter terms
def rppd_end(width, length):
    area, edge, head = RPPD_END
    return area * 0.5 * (length + head) * width + edge * (length + head + width)


# netlist values

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# a plain value, or an estimated wiring inductor written as {VALUE*wire_scale}, read at wire_scale = 1
def number(text):
    text = re.sub(r"^\{(.*)\*wire_scale\}$", r"\1", text.strip())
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
    def __init__(self, match_in, match_out, feedback):
        self.match_in = match_in
        self.match_out = match_out
        self.feedback = feedback

    @classmethod
    def read(cls, folder=ROOT / "circuit"):
        return cls(elements(Path(folder) / "match_in.sp", "match_in"),
                   elements(Path(folder) / "match_out.sp", "match_out"),
                   elements(Path(folder) / "feedback.sp", "feedback"))

    # elements fitted as one value must be equal in the netlists
    def values(self):
        match_in, match_out, feedback = self.match_in, self.match_out, self.feedback
        pairs = ((match_in["lbasea"], match_in["lbaseb"]), (match_in["xcblka"], match_in["xcblkb"]),
                 (match_out["lfeed1"], match_out["lfeed2"]), (match_out["lfeed1"], match_out["lfeed3"]),
                 (match_out["xcblk1"], match_out["xcblk3"]), (feedback["xcfba"], feedback["xcfbb"]),
                 (feedback["xrfba"], feedback["xrfbb"]))
        if any(first != second for first, second in pairs):
            raise ValueError("elements fitted as one value differ in the netlists")
        if feedback["xrfba"]["w"] != FEEDBACK_WIDTH:
            raise ValueError(f"feedback: the rppd width is {feedback['xrfba']['w']:g} um, the fit takes {FEEDBACK_WIDTH:g} um")
        return np.array([match_in["lpad"] / 1e-12, match_in["xcblka"]["w"], match_in["lbasea"] / 1e-12,
                         match_out["lfeed1"] / 1e-12, match_out["xcblk1"]["w"], match_out["xcblk2"]["w"],
                         feedback["xrfba"]["l"], feedback["xcfba"]["w"]])


class Corner:
    def __init__(self, entry):
        self.name = entry["name"]
        self.area = CAP_AREA[entry.get("cap", "typ")]
        self.sheet = SHEET[entry.get("res", "typ")]
        self.temp = float(entry["temp"])

    def ohm(self, width, length):
        return rppd_ohm(self.sheet, width, length, self.temp)


TYPICAL = Corner({"name": "typical", "temp": TNOM})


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
        raise ValueError(f"{path}: NaN or a reference other than {Z0:g} Ohm in the data")
    return network


# nodes of the whole network; the first two are the ports, then the core's seven in its data's order
NODES = ("rfin", "rfout", "base_lower", "base_upper", "coll1", "coll2", "coll3", "vcc", "feed",
         "fline1", "fline2", "fline3", "bline1", "bline2", "bline3", "arm1", "arm3", "fba", "fbb", "stab_r", "stab_c")
INDEX = {name: k for k, name in enumerate(NODES)}
CORE = [INDEX[name] for name in PORTS]
# every element at a collector names it as its first node
COLLECTOR_NODES = ("coll1", "coll2", "coll3")

# the input match, left out of the output network
INPUT_NODES = ("rfin", "feed", "stab_r", "stab_c")
INPUT_ELEMENTS = {"lpad", "cwpad", "xcblka", "xcblkb", "lbasea", "lbaseb", "cwbasea", "cwbaseb",
                  "lstab", "xrstab", "xcstab", "cstabend1", "cstabend2"}


# Every element outside the core, as (name, first node, second node or None for ground, impedance).
# Values follow the corner's passives; the coil resistors stay at Q = 10 of 60 GHz.
def network_elements(matches, x, omega, corner):
    lpad, cblk_in, lbase, lfeed, cblk_outer, cblk_centre, rfb, cfb = x
    match_in, match_out, feedback = matches.match_in, matches.match_out, matches.feedback
    cap = lambda side: cmim(omega, cmim_farad(corner.area, side))  # noqa: E731
    wire = lambda farad: 1 / (1j * omega * farad)  # noqa: E731
    line = lambda name: 1j * omega * match_out["l" + name] + match_out["r" + name]  # noqa: E731
    pad = match_out["xrpad"]
    found = [("lpad", "rfin", None, coil(omega, lpad * 1e-12)), ("cwpad", "rfin", None, wire(match_in["cwpad"]))]
    damper = match_in["xrstab"]
    found += [("lstab", "rfin", "stab_r", 1j * omega * match_in["lstab"] + match_in["rstab"]),
              ("xrstab", "stab_r", "stab_c", corner.ohm(damper["w"], damper["l"])),
              ("cstabend1", "stab_r", None, wire(rppd_end(damper["w"], damper["l"]))),
              ("cstabend2", "stab_c", None, wire(rppd_end(damper["w"], damper["l"]))),
              ("xcstab", "stab_c", None, cap(match_in["xcstab"]["w"]))]
    # The feedback rppd's end capacitance is kept, because 0.4 fF at each end beside the 4 fF block
    # moves S22 by about 0.15 dB.
    for row, base in (("a", "base_lower"), ("b", "base_upper")):
        found += [(f"xcblk{row}", "rfin", base, cap(cblk_in)),
                  (f"lbase{row}", base, "feed", coil(omega, lbase * 1e-12)),
                  (f"cwbase{row}", base, None, wire(match_in[f"cwbase{row}"])),
                  (f"xcfb{row}", "rfout", f"fb{row}", cap(cfb)),
                  (f"xrfb{row}", f"fb{row}", base, corner.ohm(FEEDBACK_WIDTH, rfb)),
                  (f"cfbend{row}", f"fb{row}", None, wire(rppd_end(FEEDBACK_WIDTH, rfb))),
                  (f"cbaseend{row}", base, None, wire(rppd_end(FEEDBACK_WIDTH, rfb)))]
    for k in (1, 2, 3):
        block = ("rfout" if k == 2 else f"arm{k}")
        found += [(f"fline{k}", f"coll{k}", f"fline{k}", line(f"fline{k}")),
                  (f"lfeed{k}", f"fline{k}", "vcc", coil(omega, lfeed * 1e-12)),
                  (f"bline{k}", f"coll{k}", f"bline{k}", line(f"bline{k}")),
                  (f"xcblk{k}", f"bline{k}", block, cap(cblk_centre if k == 2 else cblk_outer)),
                  (f"cwf{k}", f"coll{k}", None, wire(match_out[f"cwf{k}a"] + match_out[f"cwb{k}a"])),
                  (f"cwfb{k}", f"fline{k}", None, wire(match_out[f"cwf{k}b"])),
                  (f"cwbb{k}", f"bline{k}", None, wire(match_out[f"cwb{k}b"]))]
    for k in (1, 3):
        found += [(f"comb{k}", f"arm{k}", "rfout", line(f"comb{k}")),
                  (f"cwc{k}", f"arm{k}", None, wire(match_out[f"cwc{k}a"])),
                  (f"cwcb{k}", "rfout", None, wire(match_out[f"cwc{k}b"]))]
    found += [("xrpad", "rfout", None, 1 / (1 / corner.ohm(pad["w"], pad["l"])
                                             + 1j * omega * rppd_end(pad["w"], pad["l"]))),
              ("cwout", "rfout", None, wire(match_out["cwout"]))]
    return found


def assemble(y, elements_found):
    for _, first, second, impedance in elements_found:
        if second is None:
            y = to_ground(y, INDEX[first], 1 / impedance)
        else:
            y = branch(y, INDEX[first], INDEX[second], 1 / impedance)
    return y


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

    def amplifier(self, x):
        size = len(NODES)
        found = []
        for k, corner in enumerate(self.corners):
            y = np.zeros((len(self.omega), size, size), dtype=complex)
            y[:, np.ix_(CORE, CORE)[0], np.ix_(CORE, CORE)[1]] = self.core[k]
            found.append(assemble(y, network_elements(self.matches, x, self.omega, corner)))
        return to_s(y_to_abcd(reduce(np.stack(found))))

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

    # The output network at 60 GHz with typical passives, the three collectors driven together at 1 V
    # and the bases and the supply held at ground: every node voltage, and the network's elements.
    def output_network(self, x):
        omega = 2 * math.pi * F0
        found = [element for element in network_elements(self.matches, x, omega, TYPICAL)
                 if element[0] not in INPUT_ELEMENTS]
        y = assemble(np.zeros((len(NODES), len(NODES)), dtype=complex), found)
        y = to_ground(y, INDEX["rfout"], 1 / Z0)
        held = [INDEX[name] for name in (*COLLECTOR_NODES, "base_lower", "base_upper", "vcc")]
        volts = np.zeros(len(NODES), dtype=complex)
        volts[held[:3]] = 1.0
        free = [k for k in range(len(NODES)) if k not in held and NODES[k] not in INPUT_NODES]
        volts[free] = np.linalg.solve(y[np.ix_(free, free)], -y[np.ix_(free, held)] @ volts[held])
        return volts, found

    # each element's share of the collectors' 60 GHz power with typical passives
    def shares(self, x):
        volts, found = self.output_network(x)
        power = {}
        for name, first, second, impedance in found:
            drop = volts[INDEX[first]] - (0 if second is None else volts[INDEX[second]])
            power[name] = float(abs(drop / impedance) ** 2 * impedance.real)
        power["load"] = float(abs(volts[INDEX["rfout"]]) ** 2 / Z0)
        total = sum(power.values())
        groups = {}
        for name, value in power.items():
            key = re.sub(r"[0-9]+$|[ab]$", "", name) if name != "load" else name
            groups[key] = groups.get(key, 0.0) + value / total
        return groups

    # share of the collectors' power that reaches the 50 Ohm load
    def efficiency(self, x):
        return self.shares(x)["load"]

    # parallel resistance presented to the three collectors together, the load that the load-pull sets
    def presented_ohm(self, x):
        volts, found = self.output_network(x)
        current = sum((volts[INDEX[first]] - (0 if second is None else volts[INDEX[second]])) / impedance
                      for _, first, second, impedance in found if first in COLLECTOR_NODES)
        return float(1 / current.real)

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


# searches over every fitted element

OUTER = [name for name, *_ in FREE].index("cblk_outer")
CENTRE = [name for name, *_ in FREE].index("cblk_centre")
FITTED = [k for k in range(len(FREE)) if k != CENTRE]
BOUNDS = [FREE[k][2:] for k in FITTED]


# side of the centre dc block whose reactance at 60 GHz equals an outer block's and the combiner line's
def centre_side(matches, outer):
    omega = 2 * math.pi * F0
    reactance = 1 / (omega * cmim_farad(CAP_AREA["typ"], outer)) + omega * matches.match_out["lcomb1"]
    farad = 1 / (omega * reactance)
    edge = 4 * CAP_EDGE
    return (-edge + math.sqrt(edge ** 2 + 4 * CAP_AREA["typ"] * farad)) / (2 * CAP_AREA["typ"])


def full(matches, y):
    x = np.zeros(len(FREE))
    x[FITTED] = np.clip(y, *np.transpose(BOUNDS))
    x[CENTRE] = centre_side(matches, x[OUTER])
    return x


# the least worst reflection, with the held groups at the target
def minimax(goal, x, iterations):
    guess = np.clip(np.asarray(x)[FITTED], *np.transpose(BOUNDS))
    found = optimize.differential_evolution(lambda y: goal.penalised(full(goal.model.matches, y)), BOUNDS, seed=SEED,
                                            maxiter=iterations, popsize=12, tol=1e-8, polish=False, x0=guess)
    best = full(goal.model.matches, found.x)

    # epigraph polish: the least t that bounds every open reflection, the held ones at the target
    constraints = [{"type": "ineq", "fun": lambda z: z[-1] - goal.values(full(goal.model.matches, z[:-1]), goal.open)}]
    if goal.relaxed:
        constraints.append({"type": "ineq", "fun": lambda z: goal.target - goal.values(full(goal.model.matches, z[:-1]), goal.held)})
    polished = optimize.minimize(lambda z: z[-1], np.append(found.x, goal.objective(best)), method="SLSQP",
                                 constraints=constraints, bounds=BOUNDS + [(-60, 0)],
                                 options={"maxiter": 200, "ftol": 1e-10})
    candidate = full(goal.model.matches, polished.x[:-1])
    return candidate if goal.penalised(candidate) < goal.penalised(best) else best


# The most efficient network: the load's share of the collector power at 60 GHz is maximised with every
# reflection at the target, the collector load at its floor and the least S21 at its floor. The search
# holds the reflections a little under the target, so that rounding to the netlist's steps does not take
# them past it.
ROUNDING_DB = 0.03


def most_efficient(goal, x, gain_floor, iterations):
    model = goal.model
    target = goal.target - ROUNDING_DB

    def shortfall(y):
        trial = full(model.matches, y)
        reflection = max(float(np.max(goal.values(trial, model.group_names_reflection))) - target, 0)
        load = max(model.load_floor - model.presented_ohm(trial), 0) if model.load_floor else 0
        gain = max(gain_floor - model.least_gain(trial), 0)
        return reflection + 0.2 * load + gain

    matches = model.matches
    efficiency = lambda y: model.efficiency(full(matches, y))  # noqa: E731
    found = optimize.differential_evolution(lambda y: -efficiency(y) + 2 * shortfall(y), BOUNDS,
                                            seed=SEED, maxiter=iterations, popsize=12, tol=1e-8, polish=False,
                                            x0=np.clip(np.asarray(x, dtype=float)[FITTED], *np.transpose(BOUNDS)))
    constraints = [{"type": "ineq", "fun": lambda y: target - goal.values(full(matches, y), model.group_names_reflection)},
                   {"type": "ineq", "fun": lambda y: model.figures(full(matches, y))[2].ravel() - gain_floor}]
    if model.load_floor:
        constraints.append({"type": "ineq", "fun": lambda y: model.presented_ohm(full(matches, y)) - model.load_floor})
    polished = optimize.minimize(lambda y: -efficiency(y), found.x, method="SLSQP", constraints=constraints,
                                 bounds=BOUNDS, options={"maxiter": 300, "ftol": 1e-10})
    best, candidate = found.x, polished.x
    if shortfall(candidate) <= 1e-6 and (shortfall(best) > 1e-6 or efficiency(candidate) > efficiency(best)):
        best = candidate
    return full(matches, best)


def sizes(x):
    lpad, cblk_in, lbase, lfeed, cblk_outer, cblk_centre, rfb, cfb = x
    lines = []
    for name, picohenry in (("lpad", lpad), ("lbasea/b", lbase), ("lfeed1-3", lfeed)):
        lines.append(f"{name:12} {picohenry:.2f}p, series {2 * math.pi * F0 * picohenry * 1e-12 / Q:.2f} Ohm")
    for name, side in (("xcblka/b", cblk_in), ("xcblk1/3", cblk_outer), ("xcblk2", cblk_centre),
                       ("xcfba/b", cfb)):
        farad = cmim_farad(CAP_AREA["typ"], side)
        lines.append(f"{name:12} cap_cmim w=l={side:.2f} um, {farad * 1e15:.0f} fF")
    lines.append(f"{'xrfba/b':12} rppd w={FEEDBACK_WIDTH:g} um l={rfb:.2f} um, "
                 f"{rppd_ohm(SHEET['typ'], FEEDBACK_WIDTH, rfb):.0f} Ohm")
    return lines


# the fitted values written into the netlists, each coil with its Q = 10 resistor
def apply(x, folder=ROOT / "circuit"):
    lpad, cblk_in, lbase, lfeed, cblk_outer, cblk_centre, rfb, cfb = x
    coils = {"lpad": ("rpad", lpad), "lbasea": ("rbasea", lbase), "lbaseb": ("rbaseb", lbase),
             **{f"lfeed{k}": (f"rfeed{k}", lfeed) for k in (1, 2, 3)}}
    sides = {"xcblka": cblk_in, "xcblkb": cblk_in, "xcblk1": cblk_outer, "xcblk2": cblk_centre,
             "xcblk3": cblk_outer, "xcfba": cfb, "xcfbb": cfb}
    lengths = {"xrfba": rfb, "xrfbb": rfb}
    for cell in ("match_in", "match_out", "feedback"):
        path = Path(folder) / f"{cell}.sp"
        lines = path.read_text().split("\n")
        for k, line in enumerate(lines):
            tokens = line.split()
            name = tokens[0].lower() if tokens else ""
            if name in coils:
                lines[k] = re.sub(r"^(\S+ \S+ \S+ )\S+", rf"\g<1>{coils[name][1]:.2f}p", line)
            elif name in [resistor for resistor, _ in coils.values()]:
                henry = next(value for resistor, value in coils.values() if resistor == name) * 1e-12
                lines[k] = re.sub(r"^(\S+ \S+ \S+ )\S+", rf"\g<1>{2 * math.pi * F0 * henry / Q:.3f}", line)
            elif name in sides:
                side = f"{sides[name]:.2f}e-6"
                lines[k] = re.sub(r"w=\S+ l=\S+", f"w={side} l={side}", line)
            elif name in lengths:
                lines[k] = re.sub(r"l=\S+", f"l={lengths[name]:.2f}e-6", line)
        path.write_text("\n".join(lines))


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
    parser.add_argument("--iterations", type=int, default=150, help="generations of each global search")
    parser.add_argument("--check", action="store_true", help="predict the netlists' values only")
    parser.add_argument("--load-floor", type=float, default=0.0, metavar="OHM",
                        help="least parallel resistance presented to the three collectors at 60 GHz")
    parser.add_argument("--efficiency-floor", type=float, default=0.0, metavar="SHARE",
                        help="least share of the collector's 60 GHz power that reaches the load")
    parser.add_argument("--efficiency", action="store_true",
                        help="maximise the load's share of the collector power with the reflections at the target")
    parser.add_argument("--gain-floor", type=float, default=9.0, metavar="DB",
                        help="least S21 in every view and corner, with --efficiency")
    parser.add_argument("--apply", action="store_true", help="write the fitted values into the netlists")
    parser.add_argument("--corners", nargs="+", default=[], metavar="TOML",
                        help="more corners, such as the crossings, whose core data lie in the same folders")
    args = parser.parse_args(argv)

    views = [(name, folder) for name, folder in (("extracted", args.extracted), ("wired", args.wired)) if folder]
    matches = Matches.read()
    model = Model(load_sets(views, args.corners), matches, args.load_floor, args.target, args.efficiency_floor)
    goal = Goal(model, args.target, [tuple(group.lower().split(":", 1)) for group in args.relax])
    x = matches.values()

    print("# netlist values")
    print("\n".join(sizes(x)))
    print("\n".join(table(model, x)))
    collector(model, x)
    if args.check:
        return 0

    if args.efficiency:
        x = most_efficient(goal, x, args.gain_floor, args.iterations)
    else:
        x = minimax(goal, x, args.iterations)
    x = np.round(x, 2)

    print("# fitted values")
    print("\n".join(sizes(x)))
    print("\n".join(table(model, x)))
    collector(model, x)
    for (view, port), values in model.groups(x).items():
        print(f"{view}_{port}_max_db = {np.max(values):.3f}")
    print(f"s21_min_db = {model.least_gain(x):.3f}")
    if args.apply:
        apply(x)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"matches: {error}")
