import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from measure.sparam import read_s2p  # noqa: E402

F0 = 60e9
PORTS = ("base_lower", "base_upper", "coll1", "coll2", "coll3", "vcc", "feed")
COLLECTORS = ("coll1", "coll2", "coll3")

# feed chokes and dc blocks of this deck only, far from the band at either end
CHOKE = "1u"
BLOCK = "1u"


def subckt(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b", text)
    if match is None:
        raise ValueError(f"no subckt {name} in the netlist")
    return match.group(0)


def element(text, name):
    for line in text.splitlines():
        tokens = line.split(";")[0].split()
        if tokens and tokens[0].lower() == name:
            return tokens
    raise ValueError(f"no element {name}")


# The supply and feed decoupling and the dc paths are copied from the netlist under test, so both the
# operating point and the two decoupled nodes follow every refit. The coils are left to the fit, and
# only their dc paths stay here behind chokes.
def surroundings(netlist):
    match_in = subckt(netlist, "match_in")
    match_out = subckt(netlist, "match_out")

    def parameters(cell, name, nodes):
        return " ".join(element(cell, name)[1 + nodes:])

    return f"""
* supply decoupling as in match_out
xcrf vcc core_gnd {parameters(match_out, "xcrf", 2)}
xcdec vcc dec {parameters(match_out, "xcdec", 2)}
xrdamp dec core_gnd core_gnd {parameters(match_out, "xrdamp", 3)}

* ce bias and its feed decoupling as in match_in
xbias feed vcc 0 iref range loop loop ce_bias
xcfeda feed core_gnd {parameters(match_in, "xcfeda", 2)}
xcfedb feed core_gnd {parameters(match_in, "xcfedb", 2)}

* dc paths of the base coils and the collector coils
lbiasa feed biasa_q {CHOKE}
rbiasa biasa_q base_lower {element(match_in, "rbasea")[3]}
lbiasb feed biasb_q {CHOKE}
rbiasb biasb_q base_upper {element(match_in, "rbaseb")[3]}
""" + "".join(f"""lfeed{k} vcc feed{k}_q {CHOKE}
rfeed{k} feed{k}_q coll{k} {element(match_out, f"rfeed{k}")[3]}
""" for k in range(1, len(COLLECTORS) + 1))


def ground_return():
    text = (ROOT / "circuit" / "pa60.sp").read_text()
    lines = [line.split(";")[0].split() for line in text.splitlines()]
    picked = [tokens for tokens in lines if tokens[:1] in (["lret"], ["rret"])]
    if len(picked) != 2:
        raise ValueError("circuit/pa60.sp: expected one lret and one rret line")
    return "\n".join(" ".join("0" if token == "gnd" else token for token in tokens) for tokens in picked)


# The views record takes groups of wiring rows out of the wired view to find what parts it from the
# extracted one. A row is scaled by a millionth rather than zeroed, so that every inductor and resistor
# of the wired core stays a valid element.
QUIET = 1e-6
WHAT = {"rl": ("resistance_ohm", "inductance_ph"), "r": ("resistance_ohm",), "l": ("inductance_ph",)}


def quieted(rows, drop):
    if drop is None:
        return rows
    names, _, what = drop.partition(":")
    prefixes = tuple(name for name in names.split(",") if name)
    if not prefixes or what not in WHAT:
        raise ValueError(f"--drop {drop!r}: expected PREFIX[,PREFIX...]:rl, :r or :l")
    out, hit = [], set()
    for row in rows:
        row = dict(row)
        stem = re.sub(r"[0-9]+[ab]?$", "", row["name"])
        if stem in prefixes:
            hit.add(stem)
            for key in WHAT[what]:
                row[key] = f"{float(row[key]) * QUIET:.6e}"
        out.append(row)
    missing = sorted(set(prefixes) - hit)
    if missing:
        raise ValueError(f"--drop: no wiring row is named {', '.join(missing)}")
    return out


def wired_core(netlist, table, drop=None):
    import wired

    schematic = (ROOT / "circuit" / "pa_core.sp").read_text()
    rows = quieted(wired.read_table(table), drop)
    return wired.wired_core(schematic, rows, netlist, 1.0), "pa_core_wired"


# The views compare the drawn core alone, so they may hold its ports to the core's own ground and leave
# out the return of pa60.sp, which lies outside the drawing and is the same in both views.
CORE_GROUND = "rret core_gnd 0 1u"


def deck(netlist, core, start, stop, points, core_ground=False):
    text, name = core
    count = len(PORTS) + 1
    vectors = " ".join(f"S_{i}_{j}" for i in range(1, count) for j in range(1, count))
    ports = "\n".join(f"vp{k} p{k} 0 dc 0 ac 1 portnum {k} z0 50\ncblk{k} p{k} {node} {BLOCK}"
                      for k, node in enumerate(PORTS, 1))
    return f"""* pa60 core at its two base rows, three collector sections, supply and bias feed, high range
.include "{os.environ["SIGNOFF_HEADER"]}"
.include "{os.environ["SIGNOFF_NETLIST"]}"
{text}
.param vdd={os.environ["SIGNOFF_VDD"]} vlogic={os.environ["SIGNOFF_VLOGIC"]} wire_scale=1

* supply through the package feed
vsup sup 0 {{vdd}}
lsup sup sup_l 0.5n
rsup sup_l vcc 0.1
iref sup iref 100u
vrange range 0 {{vlogic}}
{surroundings(netlist)}
* core and its ground return
xcore base_lower base_upper coll1 coll2 coll3 vcc core_gnd {name}
{CORE_GROUND if core_ground else ground_return()}

* 50 ohm ports through dc blocks
{ports}
.csparam Rbase=50

.control
set num_threads=1
sp lin {points} {start:g} {stop:g}
wrdata core_high.txt {vectors}
.endc
.end
"""


def read_wrdata(path, points):
    data = np.loadtxt(path, ndmin=2)
    size = len(PORTS)
    if data.shape != (points, 3 * size ** 2):
        raise ValueError(f"{path}: expected {points} rows of {3 * size ** 2} columns, got {data.shape}")
    frequency = data[:, 0]
    if not np.all(data[:, 0::3] == frequency[:, np.newaxis]):
        raise ValueError(f"{path}: frequency columns differ")
    s = (data[:, 1::3] + 1j * data[:, 2::3]).reshape(points, size, size)
    if not np.all(np.isfinite(s)):
        raise ValueError(f"{path}: NaN or infinite value")
    return frequency, s


# both base rows joined, and the three collector sections joined, with the supply and feed nodes left
# open, which is the amplifier less its coils
def two_port(s):
    y = skrf.network.s2y(s, 50)
    groups = [[0, 1], [PORTS.index(port) for port in COLLECTORS],
              *[[k] for k, port in enumerate(PORTS) if k > 1 and port not in COLLECTORS]]
    joined = np.stack([np.stack([y[:, rows][:, :, columns].sum(axis=(1, 2)) for columns in groups], axis=1)
                       for rows in groups], axis=1)
    inner = joined[:, 2:, 2:]
    reduced = joined[:, :2, :2] - joined[:, :2, 2:] @ np.linalg.solve(inner, joined[:, 2:, :2])
    return skrf.network.y2s(reduced, 50)


def run(folder, text, points):
    path = folder / "core_sparam.sp"
    path.write_text(text)
    for name in ("core_high.txt", f"core_high.s{len(PORTS)}p", "core_high.s2p"):
        (folder / name).unlink(missing_ok=True)

    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "core_sparam.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"(?i)^\s*error|aborted|unknown model|could not find", line)]
    if done.returncode or bad:
        raise RuntimeError(f"ngspice failed: {(bad or ['exit code %d' % done.returncode])[0]}")

    frequency, s = read_wrdata(folder / "core_high.txt", points)
    grid = skrf.Frequency.from_f(frequency, unit="Hz")
    skrf.Network(frequency=grid, s=s, z0=50, comments="ports " + " ".join(PORTS)).write_touchstone(
        "core_high", dir=folder, skrf_comment=False)
    skrf.Network(frequency=grid, s=two_port(s), z0=50, comments="ports base coll").write_touchstone(
        "core_high", dir=folder, skrf_comment=False)
    return read_s2p(folder / "core_high.s2p")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wired", action="store_true")
    parser.add_argument("--table", default=str(ROOT / "layout" / "wiring.csv"))
    parser.add_argument("--start", type=float, default=40e9)
    parser.add_argument("--stop", type=float, default=80e9)
    parser.add_argument("--points", type=int, default=81)
    parser.add_argument("--core-ground", action="store_true",
                        help="ports held to the core's own ground, without the return of pa60.sp")
    parser.add_argument("--drop", help="wiring rows to scale by a millionth in the wired view, as PREFIX[,PREFIX...]:rl|r|l")
    args = parser.parse_args()
    if args.drop and not args.wired:
        raise ValueError("--drop needs --wired")
    if not args.start < F0 < args.stop:
        raise ValueError(f"the sweep must hold {F0 / 1e9:g} GHz")

    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    subckt(netlist, "pa_core")
    core = wired_core(netlist, args.table, args.drop) if args.wired else ("", "pa_core")
    network = run(folder, deck(netlist, core, args.start, args.stop, args.points, args.core_ground), args.points)

    s21 = np.interp(F0, network.f, np.abs(network.s[:, 1, 0]))
    print(f"s21_core_60_db = {20 * np.log10(s21):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError, ImportError, KeyError) as error:
        sys.exit(f"core_sparam: {error}")
