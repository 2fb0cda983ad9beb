#!/usr/bin/env python3

import argparse
import importlib.util
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from matplotlib.patches import Patch

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import power, sparam, stability  # noqa: E402

matplotlib.use("Agg")

# the model bench's drive steps and timing
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold")
SPARAM_CORNERS = ("tt", "slow_hot", "fast_cold")
RANGES = ("high", "low")
COLOURS = {"tt": "black", "slow_hot": "tab:red", "slow_cold": "tab:blue",
           "fast_hot": "tab:orange", "fast_cold": "tab:green"}

SPARAM_SPAN = (40e9, 80e9)
BAND = (57e9, 66e9)
WIDE_SPAN = (1e9, 300e9)
GHZ_TICKS = (1, 2, 5, 10, 20, 50, 100, 200, 300)

TRANSISTOR_ROWS = model_bench.STEPS + 1
MODEL_ROWS = model_bench.MODEL_STEPS + 1
IDLE_WINDOW = (0.2e-9, model_bench.IDLE)

SIZE = (8, 5)
DPI = 100

ROW = re.compile(r"# (high|low) (transistors|model)\s+(\S+) dBm in\s+(\S+) dBm out\s+(\S+) dB"
                 r"\s+(\S+) mA\s+(\S+) %\s*$")


# readers

def read_touchstone(path, span):
    network = sparam.read_s2p(path)
    f = network.f
    if f[0] > span[0] * (1 + 1e-9) or f[-1] < span[1] * (1 - 1e-9):
        raise ValueError(f"{path}: covers {f[0] / 1e9:g} to {f[-1] / 1e9:g} GHz, "
                         f"expected {span[0] / 1e9:g} to {span[1] / 1e9:g} GHz")
    return f, network.s


def read_log(path):
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise ValueError(f"{path}: cannot read: {exc}") from exc

    rows = {(rng, kind): [] for rng in RANGES for kind in ("transistors", "model")}
    for number, line in enumerate(lines, 1):
        if not re.match(r"# (high|low) (transistors|model) ", line):
            continue
        match = ROW.match(line)
        if not match:
            raise ValueError(f"{path}: line {number} is not a sweep row: {line!r}")
        try:
            fields = [float(text) for text in match.groups()[2:]]
        except ValueError:
            raise ValueError(f"{path}: line {number} has a non-numeric field") from None
        rows[match.group(1), match.group(2)].append(fields)

    expected = {"transistors": TRANSISTOR_ROWS, "model": MODEL_ROWS}
    sweeps = {}
    for (rng, kind), table in rows.items():
        if len(table) != expected[kind]:
            raise ValueError(f"{path}: {len(table)} '{rng} {kind}' rows, expected {expected[kind]}")
        pavs, pout, gain, current, pae = np.array(table).T
        sweeps[rng, kind] = {"pavs": pavs, "pout": pout, "gain": gain, "current": current, "pae": pae}
    return sweeps


# vb2 at each drive step less its idle value
def read_vb2(path):
    data = power.read_wrdata(path)
    for name in ("time", "vb2"):
        if name not in data:
            raise ValueError(f"{path}: no column {name}")

    time, vb2 = data["time"], data["vb2"]
    windows = model_bench.windows(model_bench.STEPS)
    if time[-1] < windows[-1][1]:
        raise ValueError(f"{path}: ends at {time[-1] * 1e9:g} ns, the sweep runs to {windows[-1][1] * 1e9:g} ns")
    try:
        idle = power.average(time, vb2, *IDLE_WINDOW)
        loaded = [power.average(time, vb2, start, stop) for start, stop in windows]
    except ValueError as exc:
        raise ValueError(f"{path}: {exc}") from exc
    return 1e3 * (np.array(loaded) - idle)


# plots

def corner_handles(corners):
    return [Line2D([], [], color=COLOURS[corner], label=corner) for corner in corners]


def finish(fig, handles, path, columns):
    fig.legend(handles=handles, loc="outside lower center", ncol=columns, frameon=False)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def plot_sparam(networks, path):
    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE, layout="constrained")
    for corner, (f, s) in networks.items():
        keep = (f >= SPARAM_SPAN[0]) & (f <= SPARAM_SPAN[1])
        ghz = f[keep] / 1e9
        db = 20 * np.log10(np.abs(s[keep]))
        left.plot(ghz, db[:, 1, 0], color=COLOURS[corner])
        right.plot(ghz, db[:, 0, 0], color=COLOURS[corner])
        right.plot(ghz, db[:, 1, 1], color=COLOURS[corner], linestyle="--")

    for axes, label in ((left, "S21 (dB)"), (right, "S11 and S22 (dB)")):
        axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.85", zorder=0)
        axes.set_xlim(SPARAM_SPAN[0] / 1e9, SPARAM_SPAN[1] / 1e9)
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(label)
        axes.grid(True)

    handles = corner_handles(networks)
    handles += [Line2D([], [], color="0.3", label="S11"),
                Line2D([], [], color="0.3", linestyle="--", label="S22"),
                Patch(color="0.85", label="57 to 66 GHz")]
    finish(fig, handles, path, len(handles))


def plot_power(sweeps, path):
    fig, grid = plt.subplots(3, 2, figsize=(8, 6.5), sharex=True, sharey="row", layout="constrained")
    quantities = (("pout", "output power (dBm)"), ("gain", "transducer gain (dB)"), ("pae", "PAE (%)"))
    for column, rng in enumerate(RANGES):
        for row, (key, label) in enumerate(quantities):
            axes = grid[row, column]
            for corner, sweep in sweeps.items():
                measured, model = sweep[rng, "transistors"], sweep[rng, "model"]
                axes.plot(measured["pavs"], measured[key], color=COLOURS[corner], marker="o", markersize=3)
                axes.plot(model["pavs"], model[key], color=COLOURS[corner], linestyle="--")
            axes.grid(True)
            if column == 0:
                axes.set_ylabel(label)
        grid[0, column].set_title(f"{rng} range", fontsize="medium")
        grid[-1, column].set_xlabel("available input power (dBm)")

    # the model's PAE falls far below zero in deep overdrive, which would squeeze the transistors' curves
    grid[2, 0].set_ylim(bottom=0)

    handles = corner_handles(sweeps)
    handles += [Line2D([], [], color="0.3", marker="o", markersize=3, label="transistors"),
                Line2D([], [], color="0.3", linestyle="--", label="model")]
    finish(fig, handles, path, 4)


def plot_mu(networks, path):
    fig, axes = plt.subplots(figsize=SIZE, layout="constrained")
    for corner, ranges in networks.items():
        for rng, style in zip(RANGES, ("-", "--")):
            f, s = ranges[rng]
            axes.plot(f / 1e9, stability.mu(s), color=COLOURS[corner], linestyle=style)

    axes.axhline(1, color="0.3", linestyle=":")
    axes.set_xscale("log")
    axes.set_xlim(WIDE_SPAN[0] / 1e9, WIDE_SPAN[1] / 1e9)
    axes.set_xticks(GHZ_TICKS, [f"{tick:g}" for tick in GHZ_TICKS])
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("mu")
    axes.grid(True)

    handles = corner_handles(networks)
    handles += [Line2D([], [], color="0.3", label="high range"),
                Line2D([], [], color="0.3", linestyle="--", label="low range")]
    finish(fig, handles, path, 4)


def plot_vb2(shifts, path):
    fig, axes = plt.subplots(figsize=SIZE, layout="constrained")
    for corner, (pavs, shift) in shifts.items():
        axes.plot(pavs, shift, color=COLOURS[corner], marker="o", markersize=4)

    axes.axhline(0, color="0.3", linewidth=0.8)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("VB2 shift from idle (mV)")
    axes.grid(True)
    finish(fig, corner_handles(shifts), path, len(shifts))


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from signoff run folders")
    parser.add_argument("--run", required=True, type=Path, help="signoff run folder holding sparam/ and model/")
    parser.add_argument("--wide", required=True, type=Path, help="folder of 1 to 300 GHz S-parameters by corner")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    args = parser.parse_args(argv)

    # Every source is read before any plot is drawn, so that a bad source leaves no partial set of plots.
    corners = [corner for corner in CORNERS if corner in args.corners]
    sparam_corners = [corner for corner in SPARAM_CORNERS if corner in corners]
    if not sparam_corners:
        sys.exit(f"curves: the S-parameter plot needs one of {', '.join(SPARAM_CORNERS)}")
    try:
        networks = {corner: read_touchstone(args.run / "sparam" / corner / "high.s2p", SPARAM_SPAN)
                    for corner in sparam_corners}
        wide = {corner: {rng: read_touchstone(args.wide / corner / f"{rng}.s2p", WIDE_SPAN) for rng in RANGES}
                for corner in corners}
        sweeps = {corner: read_log(args.run / "model" / corner / "command.log") for corner in corners}
        shifts = {corner: (sweeps[corner]["high", "transistors"]["pavs"],
                           read_vb2(args.run / "model" / corner / "transistors_high.txt"))
                  for corner in corners}
    except ValueError as exc:
        sys.exit(f"curves: {exc}")

    args.out.mkdir(parents=True, exist_ok=True)
    plot_sparam(networks, args.out / "sparam.png")
    plot_power(sweeps, args.out / "power.png")
    plot_mu(wide, args.out / "mu.png")
    plot_vb2(shifts, args.out / "vb2.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
