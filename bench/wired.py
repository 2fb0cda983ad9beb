import argparse
import csv
import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.sparam import band, read_s2p  # noqa: E402
from measure.stability import mu  # noqa: E402

TERMINALS = {"npn13g2": ("c", "b", "e", "bn"), "cap_cmim": ("plus", "minus"), "rppd": ("1", "2", "bn")}
COLUMNS = ("name", "net", "from", "to", "layers", "length_um", "width_um", "area_um2", "x_um", "y_um",
           "resistance_ohm", "inductance_ph")
NUMBERS = COLUMNS[5:]
PLACES = ("x_um", "y_um")

# A loop of inductors without resistance makes the DC matrix singular, so every path keeps 1 mOhm.
LEAST_OHM = 1e-3
CAP_RTOL = 1e-9

BAND = (57e9, 66e9)
BAND_POINTS = 46
UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * UNITS.get(match[2] or "", 1.0)


def read_table(path):
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or tuple(rows[0].keys()) != COLUMNS:
        raise ValueError(f"{path}: expected the columns {','.join(COLUMNS)}")
    for row in rows:
        if None in row or None in row.values():
            raise ValueError(f"{path}: {row.get('name')}: wrong number of fields")
        for key in NUMBERS:
            try:
                value = float(row[key])
            except ValueError:
                raise ValueError(f"{path}: {row['name']}: {key} is not a number: {row[key]}") from None
            if not math.isfinite(value) or (value < 0 and key not in PLACES):
                raise ValueError(f"{path}: {row['name']}: bad {key} {row[key]}")
    return rows


def subckt(text, name):
    lines = text.replace("\r", "").replace("\n+", " ").split("\n")
    head = next((k for k, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{name}\s", line + " ")), None)
    if head is None:
        raise ValueError(f"no subcircuit {name}")
    tail = next((k for k in range(head + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[k])), None)
    if tail is None:
        raise ValueError(f"subcircuit {name} has no .ends")
    ports = [port.lower() for port in lines[head].split()[2:]]
    body = []
    for line in lines[head + 1:tail]:
        line = line.split(";")[0].strip()
        if line and not line.startswith("*"):
            body.append(line)
    return ports, body


class Core:
    def __init__(self, text):
        self.ports, body = subckt(text, "pa_core")
        self.devices = []
        self.terminals = {}
        self.nets = set(self.ports)
        for line in body:
            tokens = line.split()
            name = tokens[0].lower()
            model = next((k for k, token in enumerate(tokens) if token.lower() in TERMINALS), None)
            if model is not None:
                names = TERMINALS[tokens[model].lower()]
                nodes = [node.lower() for node in tokens[1:model]]
                if not 0 < len(nodes) <= len(names):
                    raise ValueError(f"core line with {len(nodes)} nodes: {line}")
                for terminal, node in zip(names, nodes):
                    self.terminals[f"{name}.{terminal}"] = node
            elif name[0] in "rcl" and len(tokens) >= 4:
                model, names, nodes = 3, (), [node.lower() for node in tokens[1:3]]
            else:
                raise ValueError(f"core line not understood: {line}")
            self.nets.update(nodes)
            self.devices.append((tokens[0], names, nodes, tokens[model:]))


class Extraction:
    def __init__(self, text, ports):
        extracted_ports, body = subckt(text, "pa_core")
        if extracted_ports != ports:
            raise ValueError(f"extracted ports {' '.join(extracted_ports)} differ from the schematic's")
        self.caps = []
        self.floating = {}
        self.devices = 0
        for line in body:
            tokens = line.split()
            kind = tokens[0].lower()
            if kind.startswith("x"):
                self.devices += 1
            elif kind.startswith("c") and len(tokens) == 4:
                self.caps.append((tokens[1].lower(), tokens[2].lower(), number(tokens[3])))
            elif kind.startswith("rfloat") and len(tokens) == 4 and tokens[2] == "0":
                self.floating[tokens[1].lower()] = tokens[3]
            else:
                raise ValueError(f"extracted line not understood: {line}")


# monotone transport of two weight lists, by the north-west-corner rule on their cumulative sums
def transport(first, second):
    edges = []
    for weights in (first, second):
        weights = np.asarray(weights, dtype=float)
        total = weights.sum()
        if not total > 0 or np.any(weights < 0):
            raise ValueError(f"cannot split over the weights {list(weights)}")
        edge = np.concatenate(([0.0], np.cumsum(weights) / total))
        edge[-1] = 1.0
        edges.append(edge)

    # breakpoints closer than 1e-12 are one, to avoid slivers of rounding
    cuts = [0.0]
    for cut in sorted(set(edges[0]) | set(edges[1])):
        if cut - cuts[-1] > 1e-12:
            cuts.append(cut)
    cuts[-1] = 1.0

    pieces = []
    for low, high in zip(cuts, cuts[1:]):
        middle = (low + high) / 2
        i = int(np.searchsorted(edges[0], middle)) - 1
        j = int(np.searchsorted(edges[1], middle)) - 1
        pieces.append((i, j, high - low))
    return pieces


def end_node(end):
    return "w_" + end.replace(".", "_") if "." in end else end


def wired_core(schematic_text, rows, extracted_text, scale):
    core = Core(schematic_text)
    extraction = Extraction(extracted_text, core.ports)
    if extraction.devices != len(core.devices):
        raise ValueError(f"the extraction holds {extraction.devices} devices, the schematic {len(core.devices)}")

    # row ends against the schematic
    if not rows:
        raise ValueError("the wiring table has no rows")
    inner = {}
    names = set()
    for row in rows:
        net = row["net"].lower()
        if net not in core.nets:
            raise ValueError(f"{row['name']}: net {net} is not in the core")
        if row["name"] in names:
            raise ValueError(f"{row['name']}: repeated row name")
        names.add(row["name"])
        ends = [row["from"].lower(), row["to"].lower()]
        if ends[0] == ends[1]:
            raise ValueError(f"{row['name']}: both ends are {ends[0]}")
        for end in ends:
            if "." in end:
                if end not in core.terminals:
                    raise ValueError(f"{row['name']}: {end} is not a device terminal of the core")
                found = core.terminals[end]
            elif end in core.nets:
                found = end
            else:
                found = inner.setdefault(end, net)
            if found != net:
                raise ValueError(f"{row['name']}: {end} is on {found}, the row names {net}")

    moved = {end for row in rows for end in (row["from"].lower(), row["to"].lower()) if "." in end}
    node_net = {node: net for node, net in inner.items()}
    node_net.update({end_node(end): core.terminals[end] for end in moved})
    node_net.update({net: net for net in core.nets})
    clash = set(inner) & ({end_node(end) for end in core.terminals} | {f"lw{k}_r" for k in range(len(rows))}
                          | {"float_" + net for net in extraction.floating} | {"0"})
    if clash:
        raise ValueError(f"inner node names clash with generated ones: {', '.join(sorted(clash))}")

    # devices, with the table's terminals on their own nodes
    body = []
    kept = set(core.ports)
    for name, terminals, nodes, rest in core.devices:
        nodes = list(nodes)
        for k, terminal in enumerate(terminals[:len(nodes)]):
            end = f"{name.lower()}.{terminal}"
            if end in moved:
                nodes[k] = end_node(end)
        kept.update(nodes)
        body.append(" ".join([name, *nodes, *rest]))

    # series resistor and inductor of each path
    for k, row in enumerate(rows):
        first, second = (end_node(row[key].lower()) for key in ("from", "to"))
        henry = float(row["inductance_ph"]) * 1e-12 * scale
        ohm = max(float(row["resistance_ohm"]), LEAST_OHM)
        body.append(f"lw{k} {first} lw{k}_r {henry:.6g}")
        body.append(f"rw{k} lw{k}_r {second} {ohm:.6g}")

    # nodes of each wired net, weighed by half the area of each path that touches them
    weight = defaultdict(float)
    moment = defaultdict(lambda: np.zeros(2))
    plain = defaultdict(list)
    links = defaultdict(list)
    for row in rows:
        area = float(row["area_um2"])
        where = np.array([float(row["x_um"]), float(row["y_um"])])
        ends = [end_node(row[key].lower()) for key in ("from", "to")]
        for node in ends:
            weight[node] += area / 2
            moment[node] += area * where
            plain[node].append(where)
        links[row["net"].lower()].append(ends)
    middle = (min(float(row["y_um"]) for row in rows) + max(float(row["y_um"]) for row in rows)) / 2

    def place(node):
        if weight[node] > 0:
            return moment[node] / (2 * weight[node])
        return np.mean(plain[node], axis=0)

    nodes_of = {}
    for net, pairs in links.items():
        group = sorted({node for pair in pairs for node in pair})
        if net in kept and net not in group:
            group.append(net)
        connected(net, group, pairs)
        nodes_of[net] = sorted(group, key=lambda node: (place(node)[1] > middle, place(node)[0], node))

    # floating pieces of the extraction
    for net in extraction.floating:
        if not net.startswith("net_") or net in core.nets:
            raise ValueError(f"floating piece {net} is not an unlabelled net")
        nodes_of[net] = ["float_" + net]
        node_net["float_" + net] = net
        weight["float_" + net] = 1.0
    for net in core.nets:
        nodes_of.setdefault(net, [net])
        if net not in links:
            weight[net] = 1.0

    # each capacitor split over both nets' nodes
    pieces = defaultdict(float)
    expected = defaultdict(float)
    for first, second, farad in extraction.caps:
        for net in (first, second):
            if net not in nodes_of:
                raise ValueError(f"extracted net {net} is neither in the schematic nor a floating piece")
        if first == second:
            raise ValueError(f"extracted capacitor from {first} to itself")
        expected[frozenset((first, second))] += farad
        a, b = nodes_of[first], nodes_of[second]
        for i, j, share in transport([weight[node] for node in a], [weight[node] for node in b]):
            pieces[tuple(sorted((a[i], b[j])))] += farad * share
    for k, (pair, farad) in enumerate(sorted(pieces.items())):
        body.append(f"cw{k} {pair[0]} {pair[1]} {farad:.12g}")
    for k, (net, ohm) in enumerate(sorted(extraction.floating.items())):
        body.append(f"rfloat{k} float_{net} 0 {ohm}")

    text = "\n".join([f".subckt pa_core_wired {' '.join(core.ports)}", *body, ".ends pa_core_wired"])
    check_caps(text, node_net, expected)
    return text


def connected(net, nodes, pairs):
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second in pairs:
        parent[root(first)] = root(second)
    if len({root(node) for node in nodes}) > 1:
        raise ValueError(f"the wiring of {net} falls apart into {len({root(node) for node in nodes})} pieces")


def cap_totals(text, node_net):
    totals = defaultdict(float)
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("c"):
            if tokens[1] not in node_net or tokens[2] not in node_net:
                raise ValueError(f"capacitor on a node of no net: {line}")
            totals[frozenset((node_net[tokens[1]], node_net[tokens[2]]))] += number(tokens[3])
    return totals


def check_caps(text, node_net, expected):
    totals = cap_totals(text, node_net)
    if set(totals) != set(expected):
        raise ValueError("the wired view couples other net pairs than the extraction")
    for pair, farad in expected.items():
        if abs(totals[pair] - farad) > CAP_RTOL * farad:
            raise ValueError(f"{' to '.join(sorted(pair))}: {totals[pair]:g} F wired, {farad:g} F extracted")


def wired_top(text, scale):
    text, found = re.subn(r"(?m)^\.param wire_scale=.*$", f".param wire_scale={scale:g}", text)
    if found != 1:
        raise ValueError("the top has no wire_scale parameter")
    text = text.replace(".subckt pa60 ", ".subckt pa60_wired ").replace(".ends pa60", ".ends pa60_wired")
    text, found = re.subn(r"(?m)^(xcore .*) pa_core\s*$", r"\1 pa_core_wired", text)
    if found != 1:
        raise ValueError("the top has no xcore instance of pa_core")
    return text


# wired core and top from the table and the signoff netlist
def wired_view(scale, table=ROOT / "layout" / "wiring.csv"):
    extracted = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    core = wired_core((ROOT / "circuit" / "pa_core.sp").read_text(), read_table(table), extracted, scale)
    return core + "\n" + wired_top((ROOT / "circuit" / "pa60.sp").read_text(), scale)


# s-parameters

def deck(view, sweeps):
    analyses = []
    for level, start, stop, points, name in sweeps:
        analyses += [f"alter vrange dc = {level}", f"sp lin {points} {start:g} {stop:g}", f"wrs2p {name}"]
    control = "\n".join(analyses)
    return f"""* pa60 s-parameters of the wired core
.include "{os.environ["SIGNOFF_HEADER"]}"
.include "{os.environ["SIGNOFF_NETLIST"]}"
{view}
.param vdd={os.environ["SIGNOFF_VDD"]} vlogic={os.environ["SIGNOFF_VLOGIC"]}
vsup sup 0 {{vdd}}
lsup sup sup_l 0.5n
rsup sup_l vcc 0.1
iref sup iref 100u
vrange range 0 {{vlogic}}
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
xdut rfin rfout vcc 0 iref range pa60_wired
.csparam Rbase=50
.control
set num_threads=1
{control}
.endc
.end
"""


# ngspice lowercases the control lines, so every file name written here is in lower case
def run(folder, name, text, sweeps):
    for sweep in sweeps:
        (folder / sweep[4]).unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"(?i)^\s*error|aborted|unknown model|could not find", line)]
    if done.returncode or bad:
        raise RuntimeError(f"ngspice failed in {name}: {(bad or ['exit code %d' % done.returncode])[0]}")

    networks = {}
    for level, start, stop, points, file in sweeps:
        network = read_s2p(folder / file)
        if len(network.f) != points:
            raise RuntimeError(f"{file} holds {len(network.f)} points, {points} were asked for")
        band(network, start, stop)
        networks[file] = network
    return networks


def least_mu(network, stop):
    inside = band(network, 1e9, stop)
    values = mu(network.s[inside])
    k = int(np.argmin(values))
    return float(values[k]), float(network.f[inside][k])


def db(values):
    return 20 * np.log10(np.abs(values))


def tag(scale):
    return "_x" + f"{scale:g}".replace(".", "p")


# the standard run adds the band sweep at scale 1 and names the figures of scales 1 and 2 plainly
def sparam(folder, table, scales, stop, points, standard):
    vlogic = os.environ["SIGNOFF_VLOGIC"]
    figures = {}
    for scale in scales:
        name = f"wired{tag(scale)}"
        sweeps = [(vlogic, 1e9, stop, points, f"{name}_high.s2p"), (0, 1e9, stop, points, f"{name}_low.s2p")]
        if standard and scale == 1:
            sweeps.insert(0, (vlogic, *BAND, BAND_POINTS, f"{name}_band.s2p"))
        networks = run(folder, name, deck(wired_view(scale, table), sweeps), sweeps)

        least = {}
        for mode in ("high", "low"):
            least[mode] = least_mu(networks[f"{name}_{mode}.s2p"], stop)
            print(f"# {name} {mode}: mu {least[mode][0]:.4f} at {least[mode][1] / 1e9:.1f} GHz")
        figures[f"mu_min{tag(scale)}"] = min(least["high"][0], least["low"][0])

        if f"{name}_band.s2p" in networks:
            s = networks[f"{name}_band.s2p"].s
            figures["s21_min_db"] = float(np.min(db(s[:, 1, 0])))
            figures["s11_max_db"] = float(np.max(db(s[:, 0, 0])))
            figures["s22_max_db"] = float(np.max(db(s[:, 1, 1])))

    if standard:
        figures["mu_min"] = figures.pop("mu_min_x1")
        figures = {key: figures[key] for key in ("s21_min_db", "s11_max_db", "s22_max_db", "mu_min", "mu_min_x2")}
    for key, value in figures.items():
        if not math.isfinite(value):
            raise RuntimeError(f"{key} is not finite")
        print(f"{key} = {value:.4f}")


def main():
    parser = argparse.ArgumentParser(prog="python3 bench/wired.py")
    parser.add_argument("bench", choices=["sparam"])
    parser.add_argument("--table", default=str(ROOT / "layout" / "wiring.csv"))
    parser.add_argument("--scale", type=float, nargs="+")
    parser.add_argument("--stop", type=float, default=120e9)
    parser.add_argument("--points", type=int, default=1191)
    args = parser.parse_args()

    standard = args.scale is None
    scales = (1.0, 2.0) if standard else args.scale
    if any(not math.isfinite(scale) or scale < 0 for scale in scales):
        raise ValueError("a scale must be finite and not negative")
    sparam(Path(os.environ["SIGNOFF_DIR"]), args.table, scales, args.stop, args.points, standard)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        sys.exit(f"wired: {error!r}")
