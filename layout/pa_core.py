import csv
import math
import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "pa_core.gds"
WIRING = ROOT / "layout" / "wiring.csv"
CELLS = ROOT / "layout" / "cells.csv"
KIT_CELLS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# sizes in um, as in circuit/pa_core.sp
CASCODES = 30
COLUMNS = CASCODES // 2
FOLLOWERS = 16
UNIT_CAP = 8.1
TAP_CAP = 25.8
DIVIDER_W = 2.0
DIVIDER_L = 3.81
PULLDOWN_W = 2.7
PULLDOWN_L = 6.64

# two cells r apart on the silicon half-space couple through R(r) = 1 / (2 pi k r), k = 148 W/m/K.
# The cells keep two mirrored rows of pairs 36 um apart, and the feeds lie outside them. At this pitch
# the centre CB cell sees 1.84 kK/W summed over the other 59 cascode cells, 16 % of its own 11.35 kK/W.
# The pitch is also the least that fits a unit's VB2 via beside its plate.
PITCH = 11.3
CB_ROW = 7.5
RISER = UNIT_CAP / 2 + 0.97
WALL = (CB_ROW - 3.65, CB_ROW + 2.0)
UNIT_DROP = 1.5
GROUND_TOP = 0.55
GROUND_EDGE = -10.5
EMITTER_PAD_TOP = 0.9
EMITTER_FOOT = -0.9
MIRROR = 18.0
FOLLOWER_PITCH = 7.05
FOLLOWER_START = 47.75
DIVIDER_PITCH = 2.9
DIVIDER_START = -1.5
DIVIDER_BODY = 15.7
DIODE_START = 16.0
PULLDOWN_X = 41.05
PULLDOWN_Y = 15.2

# signal wiring
# Every pin leaves the kit cell on Metal1 and changes layer clear of the cell's emitter pad.
# A 1 mA cell path is 1 um wide on Metal1 and 0.6 um on Metal2 with four cuts a level,
# within the kit's 1 and 2 mA/um and 0.4 mA a cut.
NECK = 0.5
LANDING_HALF = 0.95
LIFT = 0.3
# Each row has a base port of its own, a TopMetal1 island just outside its ground strap at the
# middle column, joined to the other row's only in the input match. A feed that crossed the array
# would put tens of pH in series with a base of about 1 Ohm. Each bus is Metal2 to Metal4, 4.6 um
# wide, so the port to the farthest CE cell's branch is under 1 Ohm.
FEED_COLUMN = COLUMNS // 2
BASE_BUS = (-7.4, -2.8)
BASE_LANDING = 1.0
ISLAND = (-17.2, -12.2)
ISLAND_HALF = 7.0
TIE = (-9.1, -8.4)
MID_VIA = (1.45, 2.4)
MID_STRAP = (2.0, 2.2)
MID_JOIN = (7.5, 7.9)
# The collector riser is as wide as the cell's collector pin, with a cut array at every level, because
# a 1 um neck put 13 Ohm of cuts in series with each CB collector.
COLL_NECK = 0.925
COLL_VIA = (CB_ROW + 1.5, CB_ROW + 2.45)
COLL_STACK = (11.5, 13.2)
COLL_STACK_HALF = 1.2
COLL_PAD = 12.15
COLL_PAD_HALF = 2.0
COLL_STRAP = 15.5
# The collector strap is cut into sections of five columns, each with its own port at its middle
# column, where the output network's feed coil and dc block join. A strap fed from one point put
# about 10 pH between the devices and that join, which the capacitance extraction cannot see.
SECTION = 5
SECTIONS = COLUMNS // SECTION

# npn13G2 fixed cell, around its emitter
NPN_BASE = (-0.975, -1.26, 0.975, -1.02)
NPN_COLLECTOR = (-0.925, 1.01, 0.925, 1.25)
NPN_EMITTER = (-0.925, -0.785, 0.925, 0.77)

# Strap inductance L' = mu0 h / (w + 2 h), with h the height of the strap's middle above the plane
# that carries its return: the silicon, or the top of a TopMetal1 ground strap or plate below it.
# A via stack is a strap as long as its height, as wide as its landing, at the mean height of its
# two metals. Heights are the kit's typical cross-section. Mutual inductance is left out.
HEIGHT = {"metal1": 1.25, "metal2": 2.245, "metal3": 3.275, "metal4": 4.305, "metal5": 5.335,
          "topmetal1": 7.43, "topmetal2": 12.73}
OVER_STRAP = HEIGHT["topmetal2"] - HEIGHT["topmetal1"] - 1.0

# resistance from the kit's typical sheet and cut values; stacked metals of one strap in parallel
SHEET_OHM = {"metal1": 0.110, "metal2": 0.088, "metal3": 0.088, "metal4": 0.088, "metal5": 0.088,
             "topmetal1": 0.018, "topmetal2": 0.011}
CUT_OHM = {"metal1": 9.0, "metal2": 9.0, "metal3": 9.0, "metal4": 9.0, "metal5": 2.2, "topmetal1": 1.1}

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "cont": (6, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
VIAS = {
    "metal1": ("via1", 0.19, 0.29, 0.06),
    "metal2": ("via2", 0.19, 0.29, 0.06),
    "metal3": ("via3", 0.19, 0.29, 0.06),
    "metal4": ("via4", 0.19, 0.29, 0.06),
    "metal5": ("topvia1", 0.42, 0.42, 0.42),
    "topmetal1": ("topvia2", 0.9, 1.06, 0.5),
}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def cut_grid(metal, width, height):
    """columns and rows of cuts above metal that fit a box, enclosure included"""
    _, size, space, margin = VIAS[metal]
    columns = int((width - 2 * margin + space + 1e-6) // (size + space))
    rows = int((height - 2 * margin + space + 1e-6) // (size + space))
    return columns, rows


def cuts(metal, width, height):
    columns, rows = cut_grid(metal, width, height)
    return max(columns, 0) * max(rows, 0)


class Drawing:
    def __init__(self, layout, cell, flip=False):
        self.layout = layout
        self.cell = cell
        self.flip = flip

    def y(self, value):
        return 2 * MIRROR - value if self.flip else value

    def box(self, layer, x1, y1, x2, y2):
        y1, y2 = self.y(y1), self.y(y2)
        shape = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def vias(self, metal, x1, y1, x2, y2):
        """fills the box with the cut between metal and the one above, enclosure included"""
        layer, size, space, margin = VIAS[metal]
        columns, rows = cut_grid(metal, x2 - x1, y2 - y1)
        x1, y1, x2, y2 = x1 + margin, y1 + margin, x2 - margin, y2 - margin
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")
        left = snap(x1 + (x2 - x1 - columns * size - (columns - 1) * space) / 2 - GRID / 2)
        bottom = snap(y1 + (y2 - y1 - rows * size - (rows - 1) * space) / 2 - GRID / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def stack(self, lower, upper, x1, y1, x2, y2):
        metals = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for metal in metals:
            self.box(metal, x1, y1, x2, y2)
        for metal in metals[:-1]:
            self.vias(metal, x1, y1, x2, y2)

    def via_row(self, x, y, count):
        """one row of Via1 centred on x and y, for the 0.24 um pins of npn13G2"""
        start = x - (count * 0.19 + (count - 1) * 0.29) / 2
        for number in range(count):
            left = start + number * 0.48
            self.box("via1", left, y - 0.095, left + 0.19, y + 0.095)

    def place(self, cell, x, y):
        trans = pya.DCplxTrans(1, 0, self.flip, snap(x), snap(self.y(y)))
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def label(self, metal, text, x, y):
        number = LAYERS[metal][0]
        self.cell.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, snap(x), snap(self.y(y))))


def span(layers):
    """the metals of a strap named 'metal2' or 'metal2-metal4'"""
    lower, _, upper = layers.partition("-")
    return METALS[METALS.index(lower):METALS.index(upper or lower) + 1]


def via_metals(lower, upper):
    return METALS[METALS.index(lower):METALS.index(upper)]


def segment_values(segment):
    """length, width, area, resistance and inductance of one segment of a path.
    A strap is (layers, length, width) or (layers, length, width, height over its return);
    a via stack is ('via', lower, upper, width, cuts), cuts a count for every level or a dict."""
    if segment[0] == "via":
        _, lower, upper, width, count = segment
        length = HEIGHT[upper] - HEIGHT[lower]
        height = (HEIGHT[upper] + HEIGHT[lower]) / 2
        levels = via_metals(lower, upper)
        counts = count if isinstance(count, dict) else {metal: count for metal in levels}
        if any(counts.get(metal, 0) < 1 for metal in levels):
            raise ValueError(f"via stack {lower} to {upper} without cuts: {counts}")
        ohm = sum(CUT_OHM[metal] / counts[metal] for metal in levels)
        area = 0.0
    else:
        layers, length, width = segment[:3]
        metals = span(layers)
        height = segment[3] if len(segment) > 3 else sum(HEIGHT[metal] for metal in metals) / len(metals)
        ohm = length / width / sum(1 / SHEET_OHM[metal] for metal in metals)
        area = length * width
    henry = 4e-1 * math.pi * height / (width + 2 * height) * length
    return length, width, area, ohm, henry


def path_row(name, net, start, end, centre, segments):
    """one table row; the width is that of a single strap with the path's length and squares"""
    values = [segment_values(segment) for segment in segments]
    length = sum(value[0] for value in values)
    squares = sum(value[0] / value[1] for value in values)
    layers = []
    for segment in segments:
        names = [f"via({segment[1]}-{segment[2]})"] if segment[0] == "via" else [segment[0]]
        layers.extend(name for name in names if name not in layers)
    return [name, net, start, end, "+".join(layers), f"{length:.2f}", f"{length / squares:.3f}",
            f"{sum(value[2] for value in values):.2f}", f"{centre[0]:.2f}", f"{centre[1]:.2f}",
            f"{sum(value[3] for value in values):.4f}", f"{sum(value[4] for value in values):.3f}"]


def kit_npn(layout):
    kit = pya.Layout()
    kit.read(str(KIT_CELLS))
    cell = layout.create_cell("npn13G2")
    cell.copy_tree(kit.cell("npn13G2"))
    return cell


def pcell(layout, name, title, **sizes):
    """one kit PCell, made static under its own name"""
    library = pya.Library.library_by_name("SG13_dev", "sg13g2")
    if library is None or library.layout().pcell_declaration(name) is None:
        raise RuntimeError(f"PCell {name} is missing from SG13_dev; is KLAYOUT_PATH set to the kit's klayout folder?")
    proxy = layout.create_cell(name, "SG13_dev", {key: f"{value}u" for key, value in sizes.items()})
    static = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
    static.name = title
    layout.delete_cell(proxy.cell_index())
    return static


def extent(cell, layer):
    return pya.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS[layer]))).bbox().to_dtype(cell.layout().dbu)


# cascode column: CE and CB cells, the unit over them and their straps

def draw_cascode(half, npn, unit, column):
    x = column * PITCH
    half.place(npn, x, 0)
    half.place(npn, x, CB_ROW)

    # base down to the row's bus, onto a landing of Via1 cuts at its top edge
    landing = BASE_BUS[1] - BASE_LANDING
    half.box("metal1", x - NECK, landing, x + NECK, NPN_BASE[3])
    half.box("metal1", x - LANDING_HALF, landing, x + LANDING_HALF, BASE_BUS[1])
    half.vias("metal1", x - LANDING_HALF, landing, x + LANDING_HALF, BASE_BUS[1])

    # CE emitter up to Metal5 and the ground strap, no wider than the kit's pad below Metal5
    emitter = (x + NPN_EMITTER[0], NPN_EMITTER[1], x + NPN_EMITTER[2], NPN_EMITTER[3])
    half.vias("metal2", *emitter)
    for metal in ("metal3", "metal4"):
        half.box(metal, *emitter)
        half.vias(metal, *emitter)
    half.box("metal5", x - 1.6, EMITTER_FOOT, x + 1.6, EMITTER_PAD_TOP)
    half.vias("metal5", x - 1.6, EMITTER_FOOT, x + 1.6, GROUND_TOP)

    # substrate tie under the row, up to the ground strap on its own; the feed column's tie
    # gives way to the base feed's stub
    if column != FEED_COLUMN:
        half.box("metal1", x - 1.5, TIE[0], x + 1.5, TIE[1])
        half.vias("metal1", x - 1.5, TIE[0], x + 1.5, TIE[1])
        half.stack("metal2", "metal5", x - 1.5, TIE[0] - 0.3, x + 1.5, TIE[1] + 0.3)
        half.vias("metal5", x - 1.5, TIE[0] - 0.3, x + 1.5, TIE[1] + 0.3)

    # mid: CE collector up to the CB emitter
    half.box("metal1", x - NECK, NPN_COLLECTOR[1], x + NECK, MID_VIA[1])
    half.vias("metal1", x - NECK, MID_VIA[0], x + NECK, MID_VIA[1])
    half.box("metal2", x - NECK, MID_VIA[0], x + NECK, MID_VIA[1])
    half.box("metal2", x - LIFT, MID_VIA[0], x + LIFT, CB_ROW + NPN_EMITTER[1] + 0.1)

    # CB collector out from under the unit on Metal2, then up to the collector strap
    half.box("metal1", x - COLL_NECK, CB_ROW + NPN_COLLECTOR[1], x + COLL_NECK, COLL_VIA[1])
    half.vias("metal1", x - COLL_NECK, COLL_VIA[0], x + COLL_NECK, COLL_VIA[1])
    half.box("metal2", x - COLL_NECK, COLL_VIA[0], x + COLL_NECK, COLL_STACK[1])
    half.stack("metal2", "metal5", x - COLL_STACK_HALF, COLL_STACK[0], x + COLL_STACK_HALF, COLL_STACK[1])
    for left in (-0.63, 0.21):
        half.box("topvia1", x + left, COLL_PAD + 0.53, x + left + 0.42, COLL_PAD + 0.95)
    half.box("topmetal1", x - COLL_PAD_HALF, COLL_PAD, x + COLL_PAD_HALF, COLL_PAD + 1.9)
    for left in (-1.48, 0.58):
        half.box("topvia2", x + left, COLL_PAD + 0.5, x + left + 0.9, COLL_PAD + 1.4)

    # VB2 unit over the pair, its top plate down to the CB base bus through a via wall beside it;
    # every cut level holds tens of vias, since one Via1 to Via4 cut is 9 Ohm
    centre = CB_ROW - UNIT_DROP
    half.place(unit, x - UNIT_CAP / 2, centre - UNIT_CAP / 2)
    plate = extent(unit, "topmetal1")
    riser = x + RISER
    low, high = WALL
    half.stack("metal1", "metal4", riser - 1.02, low, riser + 1.38, high)
    half.box("metal5", riser - 0.1, low, riser + 1.36, high)
    half.vias("metal4", riser - 0.1, low, riser + 1.36, high)
    cuts, first = wall_cuts()
    for cut in range(cuts):
        half.box("topvia1", riser, first + cut * 0.84, riser + 0.42, first + cut * 0.84 + 0.42)
    half.box("topmetal1", x + plate.right - UNIT_CAP / 2 - 0.2, first - 0.42, riser + 0.84, first + cuts * 0.84)

    draw_tie(half, x, column)


def wall_cuts():
    """TopVia1 cuts of the via wall and the lower edge of the first"""
    low, high = WALL
    count = int((high - low - 0.2 + 0.42) // 0.84)
    return count, (low + high) / 2 - (count * 0.84 - 0.42) / 2


def draw_tie(half, x, column):
    """the unit's bottom plate to the CE emitter ground below it, its only ground"""
    half.box("metal5", x - 1.5, EMITTER_PAD_TOP, x + 1.5, CB_ROW - UNIT_DROP - UNIT_CAP / 2 - 0.6)


def draw_half(layout, top, npn, unit, flip):
    half = Drawing(layout, top, flip)
    last = (COLUMNS - 1) * PITCH
    for column in range(COLUMNS):
        draw_cascode(half, npn, unit, column)

    # row straps: base bus, substrate tie, mid, VB2 bus
    half.stack("metal2", "metal4", -LANDING_HALF, BASE_BUS[0], last + LANDING_HALF, BASE_BUS[1])
    half.box("activ", -3.0, TIE[0], last + 3.0, TIE[1])
    half.box("psd", -3.2, TIE[0] - 0.15, last + 3.2, TIE[1] + 0.15)
    half.box("metal1", -3.0, TIE[0], last + 3.0, TIE[1])
    contact = -2.9
    while contact + 0.16 < last + 2.9:
        half.box("cont", contact, sum(TIE) / 2 - 0.08, contact + 0.16, sum(TIE) / 2 + 0.08)
        contact += 0.5
    half.box("metal2", -NECK, MID_STRAP[0], last + MID_JOIN[1], MID_STRAP[1])
    half.box("metal1", -3.0, CB_ROW - 2.6, last + 6.0, CB_ROW - 1.02)

    # ground strap over the CE row
    half.box("topmetal1", -32.25, GROUND_EDGE, last + 3.0, GROUND_TOP)

    # base port: an island beyond the strap's edge at the feed column, down to the bus
    x = FEED_COLUMN * PITCH
    left, right = x - ISLAND_HALF, x + ISLAND_HALF
    half.box("topmetal1", left, ISLAND[0], right, ISLAND[1])
    half.box("metal5", left, ISLAND[0], right, ISLAND[1])
    half.vias("metal5", left, ISLAND[0], right, ISLAND[1])
    half.vias("metal4", left, ISLAND[0], right, ISLAND[1])
    half.stack("metal2", "metal4", left, ISLAND[0], right, BASE_BUS[0])
    half.label("topmetal1", "base_upper" if half.flip else "base_lower", x, sum(ISLAND) / 2)


def draw_driver(layout, top, npn):
    band = Drawing(layout, top)
    last = (COLUMNS - 1) * PITCH
    followers = [FOLLOWER_START + number * FOLLOWER_PITCH for number in range(FOLLOWERS)]
    start, end = followers[0] - 3.0, followers[-1] + 3.0
    tracks = {"tap": (13.7, 14.1), "bot2": (14.5, 14.9), "bot1": (20.5, 20.9), "top1": (21.3, 21.7),
              "dio": (21.3, 21.7), "vcc": (22.1, 22.5)}
    tap_low, tap_high = tracks["tap"]

    # followers: c = vcc, b = tap, e = vb2
    for x in followers:
        band.place(npn, x, MIRROR)
        band.via_row(x, MIRROR - 1.14, 4)
        band.via_row(x, MIRROR + 1.13, 4)
    band.box("metal1", start, MIRROR - 2.0, end, MIRROR - 1.02)
    band.box("metal2", start, MIRROR - 3.6, end, MIRROR - 1.04)
    band.box("metal3", start, tap_low, start + 0.6, 15.4)
    band.box("metal3", start, 14.4, end, 15.4)
    band.vias("metal2", start, 14.4, end, 15.4)
    band.box("metal2", start, MIRROR + NPN_EMITTER[1], end, MIRROR + NPN_EMITTER[3])
    band.box("metal3", PULLDOWN_X, 15.8, end, 20.2)
    band.vias("metal2", start, MIRROR + NPN_EMITTER[1], end, MIRROR + NPN_EMITTER[3])
    band.box("metal1", start, MIRROR + 1.01, end, MIRROR + 2.3)
    band.box("metal2", start, MIRROR + 1.03, end, MIRROR + 3.4)
    band.box("metal3", start, 20.6, start + 0.6, tracks["vcc"][1])
    band.box("metal3", start, 20.6, end, MIRROR + 3.4)
    band.vias("metal2", start, 20.6, end, MIRROR + 3.4)

    # hub: one connector through the middle gap to both CB rows
    hub = (COLUMNS // 2) * PITCH + RISER + 0.21
    band.box("metal4", hub - 0.6, CB_ROW - 2.6, hub + 0.6, 2 * MIRROR - CB_ROW + 2.6)
    band.vias("metal3", hub - 0.6, 15.8, hub + 0.6, 20.2)

    # divider, bottom-top-bottom-top-bottom: (name, top net, bottom net)
    divider = pcell(layout, "rppd", "rppd_divider", w=DIVIDER_W, l=DIVIDER_L)
    units = [("xrbot1", "bot1", "tap"), ("xrtop2", "top1", "tap"), ("xrbot2", "bot1", "bot2"),
             ("xrtop1", "vcc", "top1"), ("xrbot3", "dio", "bot2")]
    bottom_pad = DIVIDER_BODY - 0.28
    top_pad = DIVIDER_BODY + DIVIDER_L + 0.28
    reach = {}
    for position, (_, upper, lower) in enumerate(units):
        x = DIVIDER_START + position * DIVIDER_PITCH
        band.place(divider, x, DIVIDER_BODY)
        for net, pad, lane in ((upper, top_pad, 0.15), (lower, bottom_pad, 0.15 if lower != "top1" else 1.35)):
            low, high = tracks[net]
            band.box("via1", x + lane + 0.155, pad - 0.095, x + lane + 0.345, pad + 0.095)
            band.box("metal2", x + lane, min(pad - 0.15, low), x + lane + 0.5, max(pad + 0.15, high))
            band.box("via2", x + lane + 0.155, low + 0.105, x + lane + 0.345, high - 0.105)
            reach.setdefault(net, []).extend([x + lane, x + lane + 0.5])
    for net in ("bot2", "bot1", "top1"):
        low, high = tracks[net]
        band.box("metal3", min(reach[net]), low, max(reach[net]), high)
    band.box("metal3", -7.6, tap_low, start, tap_high)
    band.box("metal3", min(reach["vcc"]), 22.1, start, 22.5)

    # diodes, two chains from dio to ground: xdio1 and xdio2 by dmid, xdio3 and xdio4 by dmid2.
    # The second chain is strapped on its right, so its middle join runs clear of the first chain.
    def beside(layer, x, side, near, far, y1, y2):
        left, right = sorted((x + side * near, x + side * far))
        band.box(layer, left, y1, right, y2)

    diodes = [DIODE_START + number * FOLLOWER_PITCH for number in range(4)]
    for x, side in zip(diodes, (-1, -1, 1, 1)):
        band.place(npn, x, MIRROR)
        beside("metal1", x, side, 1.3, 1.7, MIRROR - 1.26, MIRROR + 1.25)
        beside("metal1", x, side, -NPN_BASE[0], 1.7, MIRROR - 1.26, MIRROR - 1.02)
        beside("metal1", x, side, -NPN_COLLECTOR[0], 1.7, MIRROR + 1.01, MIRROR + 1.25)
    for x, side in ((diodes[0], -1), (diodes[3], 1)):
        beside("metal2", x, side, 1.25, 1.75, MIRROR, 21.7)
        beside("via1", x, side, 1.405, 1.595, MIRROR + 0.3, MIRROR + 0.49)
        beside("via2", x, side, 1.405, 1.595, 21.405, 21.595)
    band.box("metal3", min(reach["dio"]), 21.3, diodes[3] + 1.75, 21.7)
    for source, sink, side in ((diodes[0], diodes[1], -1), (diodes[3], diodes[2], 1)):
        beside("metal2", sink, side, 1.25, (source - sink) * side - NPN_EMITTER[2], MIRROR + NPN_EMITTER[1],
               MIRROR + NPN_EMITTER[3])
        beside("via1", sink, side, 1.405, 1.595, MIRROR - 0.4, MIRROR - 0.21)
        beside("via1", sink, side, 1.405, 1.595, MIRROR + 0.2, MIRROR + 0.39)
    band.label("metal2", "dmid", (diodes[0] + diodes[1]) / 2, MIRROR)
    band.label("metal2", "dmid2", (diodes[2] + diodes[3]) / 2, MIRROR)
    for x in diodes[1:3]:
        emitter = (x + NPN_EMITTER[0], MIRROR + NPN_EMITTER[1], x + NPN_EMITTER[2], MIRROR + NPN_EMITTER[3])
        band.vias("metal2", *emitter)
        band.box("metal3", *emitter)
        band.vias("metal3", *emitter)
        band.box("metal4", *emitter)
        band.vias("metal4", *emitter)
        band.box("metal5", emitter[0], 13.6, emitter[2], emitter[3])

    # pull-down: bottom end to the ground tongue, top end down to the hub's Metal3 on Metal2,
    # because the vcc track passes over the top end on Metal3
    pulldown = pcell(layout, "rppd", "rppd_pulldown", w=PULLDOWN_W, l=PULLDOWN_L)
    band.place(pulldown, PULLDOWN_X, PULLDOWN_Y)
    pad = PULLDOWN_Y - 0.28
    band.stack("metal2", "metal4", PULLDOWN_X, pad - 0.45, PULLDOWN_X + PULLDOWN_W, pad + 0.3)
    band.vias("metal1", PULLDOWN_X, pad - 0.21, PULLDOWN_X + PULLDOWN_W, pad + 0.21)
    band.box("metal5", PULLDOWN_X, 13.6, PULLDOWN_X + PULLDOWN_W, pad + 0.3)
    band.vias("metal4", PULLDOWN_X, pad - 0.45, PULLDOWN_X + PULLDOWN_W, pad + 0.3)
    pad = PULLDOWN_Y + PULLDOWN_L + 0.28
    band.box("metal2", PULLDOWN_X, 19.8, PULLDOWN_X + PULLDOWN_W, pad + 0.3)
    band.vias("metal1", PULLDOWN_X, pad - 0.21, PULLDOWN_X + PULLDOWN_W, pad + 0.21)
    band.vias("metal2", PULLDOWN_X, 19.8, PULLDOWN_X + PULLDOWN_W, 20.2)

    # ground tongue from the tap capacitor's bottom plate
    band.box("metal5", -5.25, 13.6, PULLDOWN_X + PULLDOWN_W, 15.0)

    # tap capacitor at the left end, bottom plate tied to both ground straps
    tap = pcell(layout, "cmim", "cmim_tap", w=TAP_CAP, l=TAP_CAP)
    left = -5.85 - TAP_CAP
    band.place(tap, left, MIRROR - TAP_CAP / 2)
    band.box("metal5", left - 0.6, -4.2, -10.0, MIRROR - TAP_CAP / 2)
    band.box("metal5", left - 0.6, MIRROR + TAP_CAP / 2, -10.0, 2 * MIRROR + 4.2)
    band.vias("metal5", left - 0.6, -4.2, -10.0, GROUND_TOP)
    band.vias("metal5", left - 0.6, 2 * MIRROR - GROUND_TOP, -10.0, 2 * MIRROR + 4.2)
    band.box("topmetal2", left - 0.6, GROUND_EDGE, -20.0, 2 * MIRROR - GROUND_EDGE)
    band.vias("topmetal1", left - 0.6, GROUND_EDGE, -20.0, GROUND_TOP)
    band.vias("topmetal1", left - 0.6, 2 * MIRROR - GROUND_TOP, -20.0, 2 * MIRROR - GROUND_EDGE)

    # tap plate down to the divider's tap track
    band.box("topmetal1", -8.2, 2.75, -6.15, MIRROR - TAP_CAP / 2 + 0.6)
    band.box("topvia1", -7.41, 3.17, -6.99, 3.59)
    band.box("metal5", -7.6, 2.9, -6.8, 4.0)
    band.box("metal4", -7.6, 2.9, -6.8, tap_high)
    band.vias("metal4", -7.6, 2.9, -6.8, 4.0)
    band.vias("metal3", -7.6, tap_low, -6.8, tap_high)

    # mid join of the two halves
    band.box("metal2", last + MID_JOIN[0], MID_STRAP[0], last + MID_JOIN[1], 2 * MIRROR - MID_STRAP[0])


    # collector strap down the middle, one section of five columns a port, one tooth to each landing.
    # The body stays 5 um from the unit plates, because edge fringe is most of a top-metal strap's capacitance.
    for section in range(SECTIONS):
        first, end = section * SECTION * PITCH, (section * SECTION + SECTION - 1) * PITCH
        band.box("topmetal2", first - COLL_PAD_HALF, COLL_STRAP, end + COLL_PAD_HALF, 2 * MIRROR - COLL_STRAP)
        band.label("topmetal2", f"coll{section + 1}", (first + end) / 2, MIRROR)
    for column in range(COLUMNS):
        band.box("topmetal2", column * PITCH - COLL_PAD_HALF, COLL_PAD, column * PITCH + COLL_PAD_HALF,
                 2 * MIRROR - COLL_PAD)
    for net in ("top1", "bot1", "bot2"):
        band.label("metal3", net, min(reach[net]) + 0.25, sum(tracks[net]) / 2)
    band.label("metal3", "vcc", start + 2.0, 21.0)
    band.label("topmetal1", "core_gnd", -20.0, -3.0)
    band.label("metal3", "vb2", start + 5.0, MIRROR)
    band.label("metal2", "mid", (COLUMNS // 2) * PITCH, 3.0)
    band.label("metal3", "tap", start + 2.0, 14.5)
    return followers, hub


def wiring_rows(followers, hub):
    riser, bus_centre, wall = RISER + 0.21, CB_ROW - 1.81, WALL[1] - WALL[0]
    tongue = wall_cuts()[0] * 0.84 + 0.42
    wall_cut = {metal: cuts(metal, 2.4, wall) for metal in ("metal1", "metal2", "metal3")}
    wall_cut.update(metal4=cuts("metal4", 1.46, wall), metal5=wall_cuts()[0])
    plate = [("topmetal1", riser - UNIT_CAP / 2, tongue), ("via", "metal1", "topmetal1", wall, wall_cut),
             ("metal1", riser, 1.58)]
    tie = [("metal5", CB_ROW - UNIT_DROP - UNIT_CAP / 2, 3.0)]
    pad = (NPN_EMITTER[2] - NPN_EMITTER[0], NPN_EMITTER[3] - NPN_EMITTER[1])
    emitter = [("via", "metal2", "metal5", pad[0], {metal: cuts(metal, *pad) for metal in ("metal2", "metal3", "metal4")})]
    ground = [("via", "metal5", "topmetal1", 3.2, cuts("metal5", 3.2, GROUND_TOP - EMITTER_FOOT)),
              ("topmetal1", -GROUND_EDGE, PITCH)]
    vb2_bus = [("metal1", PITCH, 1.58)]
    feed = [("metal4", MIRROR - bus_centre, 1.2), ("via", "metal1", "metal4", wall, wall_cut),
            ("metal1", riser, 1.58)]

    # base: landing and neck, the row's bus, and the feed from the port
    bus_width = BASE_BUS[1] - BASE_BUS[0]
    landing = BASE_BUS[1] - BASE_LANDING / 2
    neck = [("metal1", NPN_BASE[3] - landing, 2 * NECK),
            ("via", "metal1", "metal2", 2 * LANDING_HALF, cuts("metal1", 2 * LANDING_HALF, BASE_LANDING))]
    base_bus = [("metal2-metal4", PITCH, bus_width)]
    feed_x = FEED_COLUMN * PITCH
    island = (2 * ISLAND_HALF, ISLAND[1] - ISLAND[0])
    drop = [("via", "metal4", "topmetal1", island[0], {metal: cuts(metal, *island) for metal in ("metal4", "metal5")}),
            ("metal2-metal4", sum(BASE_BUS) / 2 - sum(ISLAND) / 2, 2 * ISLAND_HALF)]

    # collector: each CB cell's riser to its column of the strap, and the strap of its section
    neck_width, stack_width = 2 * COLL_NECK, 2 * COLL_STACK_HALF
    riser_path = [("metal1", COLL_VIA[1] - CB_ROW - NPN_COLLECTOR[1], neck_width),
                  ("via", "metal1", "metal2", neck_width, cuts("metal1", neck_width, COLL_VIA[1] - COLL_VIA[0])),
                  ("metal2", sum(COLL_STACK) / 2 - sum(COLL_VIA) / 2, neck_width),
                  ("via", "metal2", "metal5", stack_width, cuts("metal2", stack_width, COLL_STACK[1] - COLL_STACK[0])),
                  ("metal5", COLL_PAD + 0.74 - sum(COLL_STACK) / 2, stack_width),
                  ("via", "metal5", "topmetal1", stack_width, 2),
                  ("topmetal1", 0.5, 2 * COLL_PAD_HALF),
                  ("via", "topmetal1", "topmetal2", 2 * COLL_PAD_HALF, 2),
                  ("topmetal2", MIRROR - COLL_PAD - 0.95, 2 * COLL_PAD_HALF)]
    strap = 2 * (MIRROR - COLL_STRAP)

    rows = []
    for half in range(2):
        def y(value):
            return 2 * MIRROR - value if half else value

        for column in range(COLUMNS):
            number = half * COLUMNS + column + 1
            x = column * PITCH
            rows.append(path_row(f"unit{number}", "vb2", f"xcd{number}.plus", f"xcb{number}.b",
                                 (x + riser / 2, y(CB_ROW - 1.5)), plate))
            # the tie lands on the emitter stack at Metal5, so only the stack above it is shared
            pad = f"emitter_pad{number}"
            rows.append(path_row(f"tie{number}", "core_gnd", f"xcd{number}.minus", pad, (x, y(1.5)), tie))
            rows.append(path_row(f"emitter{number}", "core_gnd", f"xce{number}.e", pad, (x, y(0.0)), emitter))
            rows.append(path_row(f"ground{number}", "core_gnd", pad, "core_gnd", (x, y(GROUND_EDGE / 2)), ground))
            base = ("base_lower", "base_upper")[half]
            rows.append(path_row(f"neck{number}", base, f"base_tap{number}", f"xce{number}.b",
                                 (x, y(landing)), neck))
            rows.append(path_row(f"riser{number}", collector_net(column), f"xcb{number}.c", collector_tap(column),
                                 (x, y(COLL_STACK[0])), riser_path))
            if column < COLUMNS - 1:
                rows.append(path_row(f"vb2_bus{number}", "vb2", f"xcb{number}.b", f"xcb{number + 1}.b",
                                     (x + PITCH / 2, y(CB_ROW - 1.81)), vb2_bus))
                rows.append(path_row(f"base_bus{number}", base, f"base_tap{number}", f"base_tap{number + 1}",
                                     (x + PITCH / 2, y(sum(BASE_BUS) / 2)), base_bus))
        middle = half * COLUMNS + COLUMNS // 2 + 1
        rows.append(path_row(f"feed{middle}", "vb2", "vb2", f"xcb{middle}.b", (hub, y(CB_ROW + 4.0)), feed))
        port = ("base_lower", "base_upper")[half]
        rows.append(path_row(f"drop{half + 1}", port, port, f"base_tap{half * COLUMNS + FEED_COLUMN + 1}",
                             (feed_x, y((sum(ISLAND) + sum(BASE_BUS)) / 4)), drop))

    # the strap between the columns of each section
    for column in range(COLUMNS - 1):
        if collector_net(column) != collector_net(column + 1):
            continue
        x = column * PITCH
        rows.append(path_row(f"strap{column + 1}", collector_net(column), collector_tap(column),
                             collector_tap(column + 1), (x + PITCH / 2, MIRROR), [("topmetal2", PITCH, strap)]))

    for number, x in enumerate(followers, 1):
        rows.append(path_row(f"follower{number}", "vb2", f"xfol{number}.e", "vb2", ((x + hub) / 2, MIRROR),
                             [("metal3", abs(x - hub), 4.4)]))
    rows.append(path_row("pulldown", "vb2", "xrpd.1", "vb2", ((hub + PULLDOWN_X) / 2, MIRROR),
                         [("metal3", hub - PULLDOWN_X - PULLDOWN_W / 2, 4.4)]))
    return rows


def collector_net(column):
    return f"coll{column // SECTION + 1}"


# the port sits on the section's middle column
def collector_tap(column):
    return collector_net(column) if column % SECTION == SECTION // 2 else f"coll_tap{column + 1}"


def far_resistance(rows, port, prefix):
    """resistance from the port to the farthest node named prefix*, through the table's rows"""
    graph = {}
    for row in rows:
        ohm = float(row[10])
        graph.setdefault(row[2], []).append((row[3], ohm))
        graph.setdefault(row[3], []).append((row[2], ohm))
    distance, queue = {port: 0.0}, [port]
    while queue:
        node = min(queue, key=distance.get)
        queue.remove(node)
        for other, ohm in graph.get(node, []):
            if other not in distance or distance[node] + ohm < distance[other]:
                distance[other] = distance[node] + ohm
                queue.append(other)
    return max(value for node, value in distance.items() if node.startswith(prefix))


def main():
    # the unit's VB2 via sits between its own plate and the next unit's, TopMetal1 1.64 um clear
    assert PITCH >= RISER + 0.84 + 1.64 + UNIT_CAP / 2 - 0.27, "pitch too small for the units"
    assert MIRROR - TAP_CAP / 2 - 0.3 >= GROUND_TOP + 1.64, "tap capacitor too tall for the array"
    assert FOLLOWER_START + (FOLLOWERS - 1) * FOLLOWER_PITCH + 3.35 < (COLUMNS - 1) * PITCH, "follower row too long"
    assert SECTIONS * SECTION == COLUMNS and SECTION % 2, "the collector sections must split the columns evenly"

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("pa_core")
    npn = kit_npn(layout)
    unit = pcell(layout, "cmim", "cmim_unit", w=UNIT_CAP, l=UNIT_CAP)

    for flip in (False, True):
        draw_half(layout, top, npn, unit, flip)
    followers, hub = draw_driver(layout, top, npn)

    GDS.parent.mkdir(parents=True, exist_ok=True)
    partial = GDS.with_suffix(".part.gds")
    layout.write(str(partial))
    partial.replace(GDS)

    rows = wiring_rows(followers, hub)

    with WIRING.open("w", newline="") as handle:
        handle.write("# generated by layout/pa_core.py\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["name", "net", "from", "to", "layers", "length_um", "width_um", "area_um2",
                         "x_um", "y_um", "resistance_ohm", "inductance_ph"])
        writer.writerows(rows)

    with CELLS.open("w", newline="") as handle:
        handle.write("# generated by layout/pa_core.py\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["instance", "x_um", "y_um"])
        for half in range(2):
            for column in range(COLUMNS):
                number = half * COLUMNS + column + 1
                x = column * PITCH
                for name, y in (("xce", 0.0), ("xcb", CB_ROW)):
                    writer.writerow([f"{name}{number}", f"{x:.3f}", f"{(2 * MIRROR - y if half else y):.3f}"])
        for number, x in enumerate(followers, 1):
            writer.writerow([f"xfol{number}", f"{x:.3f}", f"{MIRROR:.3f}"])
        for number, x in zip((1, 2, 4, 3), (DIODE_START + step * FOLLOWER_PITCH for step in range(4))):
            writer.writerow([f"xdio{number}", f"{x:.3f}", f"{MIRROR:.3f}"])

    box = top.dbbox()
    print(f"pa_core {box.width():.2f} x {box.height():.2f} um, written to {GDS.relative_to(ROOT)}")
    print(f"base bus: {far_resistance(rows, 'base_lower', 'base_tap'):.3f} Ohm from its port to the farthest CE branch; "
          "collector: " + ", ".join(f"{far_resistance(rows, f'coll{k + 1}', 'xcb'):.3f}" for k in range(SECTIONS))
          + " Ohm from each section's port to its farthest CB collector")


main()
