"""The core's collector and base admittance at 60 GHz in each run of the views record.

Each run folder holds the seven-port data of bench/core_sparam.py (ports base_lower, base_upper, the
three collector sections coll1 to coll3, vcc, feed; the ports not driven are shorted in Y). The three
sections driven together give the collector's apparent capacitance, its parallel loss and the coil
that would resonate it; the collector current per volt on both base rows and the two rows' joined
input admittance follow the signal path, and each section's own capacitance shows their balance.
"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
import skrf

F0 = 60e9
PORTS = ("base_lower", "base_upper", "coll1", "coll2", "coll3", "vcc", "feed")
COLLECTORS = [k for k, port in enumerate(PORTS) if port.startswith("coll")]


def admittance_at(network, f0):
    if network.nports != len(PORTS):
        raise ValueError(f"expected {len(PORTS)} ports, got {network.nports}")
    f = network.f
    if not f[0] <= f0 <= f[-1]:
        raise ValueError(f"{f0 / 1e9:g} GHz lies outside the data ({f[0] / 1e9:g} to {f[-1] / 1e9:g} GHz)")
    y = network.y
    flat = y.reshape(len(f), -1)
    return np.array([np.interp(f0, f, column.real) + 1j * np.interp(f0, f, column.imag)
                     for column in flat.T]).reshape(y.shape[1:])


def figures(network, f0=F0):
    y = admittance_at(network, f0)
    w = 2 * math.pi * f0
    sections = np.ix_(COLLECTORS, COLLECTORS)
    ycc = y[sections].sum()
    if not (ycc.real > 0 and ycc.imag > 0):
        raise ValueError(f"the collector admittance {ycc:.4g} S is not a lossy capacitance")
    ybb = y[0, 0] + y[0, 1] + y[1, 0] + y[1, 1]
    own = [y[k, k].imag / w * 1e15 for k in COLLECTORS]
    return {"c_ff": ycc.imag / w * 1e15, "r_par_ohm": 1 / ycc.real, "l_res_ph": 1e12 / (w * ycc.imag),
            "ycb_ms": abs(y[COLLECTORS, 0].sum() + y[COLLECTORS, 1].sum()) * 1e3, "ybb_ms": ybb * 1e3,
            "section_c_ff": own}


# what a run is, from the command that signoff logged for it
def described(command):
    if "bench/core_sparam.py" not in command:
        raise ValueError(f"not a run of bench/core_sparam.py: {command.strip()}")
    if "--wired" not in command:
        return "extracted view"
    found = re.search(r"--drop\s+([\w,]+):(rl|r|l)\b", command)
    if found is None:
        if "--drop" in command:
            raise ValueError(f"unread --drop in: {command.strip()}")
        return "wired view"
    what = {"rl": "R and L", "r": "R", "l": "L"}[found[2]]
    return f"wired view, {what} of {', '.join(found[1].split(','))} rows scaled by 1e-6"


def table(run, corner, benches):
    lines = ["| run | what | collector C (fF) | collector parallel R (Ohm) | coil resonating it (pH) "
             "| collector current per base volt (mS) | both base rows (mS) | sections alone (fF) |",
             "|---|---|---|---|---|---|---|---|"]
    for bench in benches:
        folder = Path(run) / bench / corner
        command = (folder / "command.log.cmd").read_text()
        values = figures(skrf.Network(str(folder / f"core_high.s{len(PORTS)}p")))
        ybb = values["ybb_ms"]
        own = " / ".join(f"{value:.1f}" for value in values["section_c_ff"])
        lines.append(f"| {bench} | {described(command)} | {values['c_ff']:.1f} | {values['r_par_ohm']:.0f} "
                     f"| {values['l_res_ph']:.1f} | {values['ycb_ms']:.0f} | {ybb.real:.1f} {ybb.imag:+.1f}j | {own} |")
    return lines


# the two views' collectors side by side at each corner, and the gap between them
AGREEMENT = 0.05


def agreement(run, corners, extracted="views_extracted", wired="views_wired"):
    lines = ["| corner | extracted C (fF) | wired C (fF) | gap | extracted parallel R (Ohm) | wired parallel R (Ohm) |",
             "|---|---|---|---|---|---|"]
    gaps = {}
    for corner in corners:
        found = [figures(skrf.Network(str(Path(run) / bench / corner / f"core_high.s{len(PORTS)}p")))
                 for bench in (extracted, wired)]
        gaps[corner] = found[1]["c_ff"] / found[0]["c_ff"] - 1
        lines.append(f"| {corner} | {found[0]['c_ff']:.1f} | {found[1]['c_ff']:.1f} | {100 * gaps[corner]:+.1f} % "
                     f"| {found[0]['r_par_ohm']:.0f} | {found[1]['r_par_ohm']:.0f} |")
    return lines, gaps


def read_agreement(path):
    """corner and gap in percent of each row of the record's agreement table"""
    text = Path(path).read_text()
    head = "| corner | extracted C (fF) | wired C (fF) | gap |"
    if head not in text:
        raise ValueError(f"{path}: no agreement table")
    rows = {}
    for line in text[text.index(head):].splitlines()[2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        match = re.fullmatch(r"([-+]?[0-9.]+) %", cells[3])
        if match is None:
            raise ValueError(f"{path}: unread gap {cells[3]!r}")
        rows[cells[0]] = float(match[1])
    if not rows:
        raise ValueError(f"{path}: the agreement table has no rows")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.views")
    parser.add_argument("--run", required=True, help="signoff's spec folder of the two views at every corner")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--drops", required=True, help="signoff's spec folder of the runs with rows taken out")
    parser.add_argument("--corner", required=True, help="the corner of the runs with rows taken out")
    parser.add_argument("--out", required=True)
    parser.add_argument("benches", nargs="+", help="the runs with rows taken out")
    args = parser.parse_args(argv)
    try:
        summary, gaps = agreement(args.run, args.corners)
        rows = table(args.drops, args.corner, args.benches)
    except (OSError, ValueError) as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    worst = max(gaps, key=lambda corner: abs(gaps[corner]))
    verdict = "within" if abs(gaps[worst]) <= AGREEMENT else "outside"
    text = ["<!-- generated by make views (measure/views.py) -->", "", "# The two views of the core", "",
            "`make views` runs `bench/core_sparam.py` through `records/views.toml` on the landed core, high range, "
            "on the extracted core and in the wired view at every corner, and at "
            f"{args.corner} also in the wired view with each group of `layout/wiring.csv` rows scaled by a millionth. "
            f"The figures are the core's Y-parameters at {F0 / 1e9:g} GHz with its other ports shorted to its own "
            "ground (`--core-ground`), without the ground return of `circuit/pa60.sp`, which lies outside the "
            "drawn core and is the same in both views. The three "
            "collector sections are driven together, which is how the output network's feed coils and dc blocks "
            "load them at their ports.", "",
            "## Collector in both views", "",
            f"The wired collector's capacitance lies {verdict} {100 * AGREEMENT:g} % of the extracted one's at every "
            f"corner, the largest gap being {100 * gaps[worst]:+.1f} % at {worst}.", ""] + summary + [
            "", f"## Wiring groups taken out at {args.corner}", "",
            "Each run gives the collector's self-admittance as a capacitance with a parallel loss and the coil that "
            "resonates it, the collector current per volt on both base rows together, the input admittance of the "
            "two rows joined, and each section's own capacitance with the other ports shorted.", ""] + rows
    Path(args.out).write_text("\n".join(text) + "\n")
    print("\n".join(summary + [""] + rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
