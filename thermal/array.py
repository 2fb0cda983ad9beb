import csv
import math
import re
from dataclasses import dataclass

import numpy as np

ROLES = {"xce": "CE", "xcb": "CB", "xfol": "follower", "xdio": "diode"}

# silicon half-space
K_300 = 148.0
K_EXPONENT = 1.3


@dataclass
class Cell:
    name: str
    role: str
    x: float
    y: float


@dataclass
class Device:
    name: str
    nets: tuple
    parameters: tuple


def role(name):
    match = re.fullmatch(r"(x[a-z]+?)\d+", name)
    return ROLES.get(match.group(1), "other") if match else "other"


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        body = line.split(";")[0].rstrip()
        if body.startswith("+") and lines:
            lines[-1] += " " + body[1:]
        elif body.strip() and not body.lstrip().startswith("*"):
            lines.append(body)
    return lines


def subcircuits(text):
    cells = {}
    name = None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1].lower()
            cells[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name].append(fields)
    return cells


def instance(fields):
    nodes = [f.lower() for f in fields[1:] if "=" not in f]
    parameters = tuple(sorted(f.lower().replace(" ", "") for f in fields[1:] if "=" in f))
    if len(nodes) < 2:
        raise ValueError(f"instance {fields[0]} has no subcircuit")
    return nodes[:-1], nodes[-1], parameters


# npn13G2 instances of one subcircuit, in netlist order
def devices(text, cell="pa_core"):
    cells = subcircuits(text)
    if cell not in cells:
        raise ValueError(f"no subckt {cell} in the netlist")
    found = []
    for fields in cells[cell]:
        if not fields[0].lower().startswith("x"):
            continue
        nets, model, parameters = instance(fields)
        if model == "npn13g2":
            if len(nets) != 4:
                raise ValueError(f"{fields[0]} has {len(nets)} terminals, npn13G2 has 4")
            found.append(Device(fields[0].lower(), tuple(nets), parameters))
    if not found:
        raise ValueError(f"no npn13G2 in subckt {cell}")
    return found


def emitters(parameters):
    for parameter in parameters:
        key, _, value = parameter.partition("=")
        if key == "nx":
            try:
                count = int(float(value))
            except ValueError:
                raise ValueError(f"bad Nx {value!r}") from None
            if not 1 <= count <= 10:
                raise ValueError(f"Nx {count} is outside 1 to 10")
            return count
    return 1


# thermal resistance of the kit card, rth = 3.26 kK/W (4 / Nx)^0.9
def card_rth(nx):
    return 3.26e3 * (4 / nx) ** 0.9


# Every npn13G2 under the top cell as its hierarchical path (xdut.xcore.x53) with its Nx.
def device_paths(text, top, prefix, depth=8):
    cells = subcircuits(text)

    def walk(cell, path, level):
        if level > depth:
            raise ValueError(f"subcircuits nest deeper than {depth} levels under {top}")
        found = []
        for fields in cells[cell]:
            if not fields[0].lower().startswith("x"):
                continue
            _, model, parameters = instance(fields)
            name = f"{path}.{fields[0].lower()}"
            if model == "npn13g2":
                found.append((name, emitters(parameters)))
            elif model in cells:
                found += walk(model, name, level + 1)
        return found

    if top not in cells:
        raise ValueError(f"no subckt {top}")
    return walk(top, prefix, 0)


# The extraction renumbers the devices and merges every net, so devices that share their nets and
# parameters are interchangeable. Each schematic device is paired with one of the same nets, in order.
def pair(schematic, extracted):
    groups = {}
    for device in extracted:
        groups.setdefault((device.nets, device.parameters), []).append(device.name)
    wanted = {}
    for device in schematic:
        wanted.setdefault((device.nets, device.parameters), []).append(device.name)

    if set(groups) != set(wanted) or any(len(groups[k]) != len(wanted[k]) for k in wanted):
        lost = sorted(" ".join(k[0]) for k in set(wanted) ^ set(groups))
        uneven = sorted(" ".join(k[0]) for k in set(wanted) & set(groups) if len(groups[k]) != len(wanted[k]))
        raise ValueError("the netlist's npn13G2 devices do not match the schematic's by their nets "
                         f"(unmatched: {', '.join(lost) or 'none'}; other counts: {', '.join(uneven) or 'none'})")
    return {name: partner for key in wanted for name, partner in zip(wanted[key], groups[key])}


def read_cells(path, names):
    if not path.is_file():
        raise ValueError(f"{path} not found, the cell positions come from the layout")
    with open(path, newline="") as stream:
        lines = [line for line in stream if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if not reader.fieldnames or not {"instance", "x_um", "y_um"} <= set(reader.fieldnames):
        raise ValueError(f"{path} needs the columns instance, x_um and y_um")

    placed = {}
    for row in reader:
        name = (row["instance"] or "").strip().lower()
        if name not in names:
            continue
        if name in placed:
            raise ValueError(f"{path} places {name} twice")
        try:
            x, y = float(row["x_um"]), float(row["y_um"])
        except (TypeError, ValueError):
            raise ValueError(f"{path} has a bad position for {name}") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise ValueError(f"{path} has a bad position for {name}")
        placed[name] = Cell(name, role(name), x, y)

    missing = [name for name in names if role(name) in ("CE", "CB") and name not in placed]
    if missing:
        raise ValueError(f"{path} lacks {len(missing)} CE and CB cells, the first is {missing[0]}")
    return [placed[name] for name in names if name in placed]


def conductivity(kelvin):
    return K_300 * (300.0 / kelvin) ** K_EXPONENT


# R[i, j] in K/W from cell j to cell i, a point source on a half-space
def mutual_resistance(cells, kelvin):
    xy = np.array([(c.x, c.y) for c in cells], dtype=float) * 1e-6
    distance = np.hypot(xy[:, None, 0] - xy[None, :, 0], xy[:, None, 1] - xy[None, :, 1])
    np.fill_diagonal(distance, np.inf)
    if np.any(distance < 1e-6):
        raise ValueError("two cells lie closer than 1 um")
    return 1.0 / (2 * math.pi * conductivity(kelvin) * distance)


# The netlist with dtemp set on the named devices of one subcircuit, every other line as it was.
def with_dtemp(text, offsets, cell="pa_core"):
    left = {name.lower(): value for name, value in offsets.items()}
    lines = []
    inside = False
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword in left:
            kept = [f for f in fields if not f.lower().startswith("dtemp=")]
            line = " ".join(kept) + f" dtemp={left.pop(keyword):.4f}"
        lines.append(line)
    if left:
        raise ValueError(f"no device {sorted(left)[0]} in subckt {cell} for its dtemp")
    return "\n".join(lines) + "\n"


def thermal_node(path):
    return f"v({path}.t)"


def device_vector(path, quantity):
    return f"@q.{path}.qnpn13g2[{quantity}]"
