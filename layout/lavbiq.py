# ======================================================================
# lavbiq.py  Drawn blocks of the filter, klayout.db
# ======================================================================

import collections
import functools
import math
import os

import klayout.db as db

# ======================================================================
# Sizes
# ======================================================================
# Lengths in um, capacitances in fF. A retune changes numbers here only.

# cap_cmim at typical, as the kit model simulates it
MIM_AREA = 1.5              # fF/um2
MIM_EDGE = 0.08             # fF/um of w + l

# Capacitor units: one width for every unit, and for each capacitor the
# typical capacitance of one half, the units per half and the nets of both
# halves. Each half is the mirror image of its partner through the array
# centre, so every capacitor's centroid is the centre. The grounded halves
# are placed first, so that each one's units share a row and have their
# own centroid there as well.
UNIT_WIDTH = 16.0
UNIT_GAP_X = 2.0            # MIM to MIM across columns
UNIT_GAP_Y = 2.0            # MIM to MIM between bands

# Biquad B
#               half C  units  half 0 (top, bottom)      half 1 (top, bottom)
CAPACITORS_B = {
    "cg1":     (1002.6,  4,   ("n1p", "vss"),           ("n1n", "vss")),
    "c1":      (2987.5,  8,   ("n1p", "n1n"),           ("n1n", "n1p")),
    "c2":      (6028.8, 16,   ("outp", "outn"),         ("outn", "outp")),
    "bank1":   (3514.7,  9,   ("plate_p1", "plate_n1"), ("plate_n1", "plate_p1")),
    "bank2":   (6970.4, 18,   ("plate_p2", "plate_n2"), ("plate_n2", "plate_p2")),
}

# Biquad A, with grounded halves at both nodes
CAPACITORS_A = {
    "cg1":     (1002.6,  4,   ("n1p", "vss"),           ("n1n", "vss")),
    "cg2":     (1002.6,  4,   ("outp", "vss"),          ("outn", "vss")),
    "c1":      (8418.0, 23,   ("n1p", "n1n"),           ("n1n", "n1p")),
    "c2":      (1967.1,  6,   ("outp", "outn"),         ("outn", "outp")),
    "bank1":   (8929.0, 24,   ("plate_p1", "plate_n1"), ("plate_n1", "plate_p1")),
    "bank2":   (2734.1,  8,   ("plate_p2", "plate_n2"), ("plate_n2", "plate_p2")),
}

# Range bank (w, l, fingers). The series switches follow the bank
# capacitor as the schematic sizes them, 2 wc lc / 85 um wide.
BANK_SWITCH_SCALE = 85.0                # um
BANK_SWITCH_LENGTH = 0.2
BANK_CLAMP = (0.3, 3.0, 1)
BANK_DRIVER_P = (2.0, 1.0, 1)
BANK_DRIVER_N = (1.0, 1.0, 1)

# CMFB amplifier. Each sensing resistor is a chain of equal rppd segments,
# and the two chains are interleaved strip by strip.
SENSE_SEGMENTS = 30
SENSE_SEGMENT = (0.5, 130.0)            # w, l of one segment
SENSE_PITCH = 1.4
FEED_FORWARD = 436.2                    # one square cap_cmim a side
CMFB_DEGENERATION = (1.0, 45.0)         # rppd w, l of one segment
CMFB_DEGENERATION_SEGMENTS = 4

# MOS units (w, l, fingers). Each device is split into equal units, and
# each row's order string places them by the keys of the block's net map,
# with d for a dummy.
GM_PAIR = (6.0, 3.0, 1)
GM_PAIR_ORDER = "dabbaabbaabbad"
GM_DEGENERATION_CAP = 37.55             # one square cap_cmim each way
# Degeneration string, rppd w 1 um. Each half holds its fixed strips, the
# two strips of segment 6 and segment 5 side by side, and segments 4 to 0
# stacked in the slot next to the midpoint. Lengths as the schematic's.
GM_STRING_FIXED = (24.47, 24.48, 24.48)                     # outer end first
GM_STRING_SEGMENTS = (0.635, 1.425, 2.985, 6.105, 12.335, 24.79, 24.715)
GM_STRIP_PITCH = 2.0
GM_STACK_GAP = 1.2                      # heads of stacked strips 0.34 apart
GM_SWITCH = (24.0, 0.13, 2)
GM_SWITCH_GAP = 1.0
TRIM_BITS = 7
TRIM_PORTS = tuple(f"trimb{bit}" for bit in range(TRIM_BITS))
GM_TAIL = (10.0, 15.0, 1)
GM_TAIL_ORDER = ("abbaab", "baabba")
GM_SINK = (10.0, 15.0, 1)
GM_SINK_ORDER = ("abba", "baab")
GM_NCAS = (15.0, 3.0, 1)
GM_NCAS_ORDER = "abba"
GM_FOLD = (14.0, 5.0, 1)
GM_FOLD_ORDER = ("abbaAbbaab", "baabBaabba")
GM_PCAS = (10.0, 1.0, 1)
GM_PCAS_ORDER = "abba"

CMFB_PAIR = (6.0, 3.0, 1)
CMFB_PAIR_ORDER = "dabbad"
CMFB_TAIL = (10.0, 15.0, 1)
CMFB_TAIL_ORDER = ("ab", "ba")
CMFB_LOAD = (14.0, 5.0, 1)
CMFB_LOAD_ORDER = "abba"
CMFB_CASCODE = (5.0, 1.0, 1)
CMFB_CASCODE_ORDER = "abba"

# Port maps of a biquad's placed blocks. The transconductors form the
# bottom row, and the capacitor block, the bank switches and the two CMFB
# amplifiers, one stacked on the other, the top row. Channel lines run in
# the given order, with vss between the signal pairs as a shield. The trim
# bus takes the top of the lower channel, one line a bit, next to vdd.
BIQUAD_GM = [
    {"inp": "inp",  "inn": "inn",  "outp": "n1p",  "outn": "n1n",  "cmfb": "cmfb1"},
    {"inp": "outn", "inn": "outp", "outp": "n1p",  "outn": "n1n",  "cmfb": "cmfb1"},
    {"inp": "n1p",  "inn": "n1n",  "outp": "outp", "outn": "outn", "cmfb": "cmfb2"},
    {"inp": "outn", "inn": "outp", "outp": "outp", "outn": "outn", "cmfb": "cmfb2"},
]
BIQUAD_CMFB = [{"outp": "n1p", "outn": "n1n", "cmfb": "cmfb1"},
               {"outp": "outp", "outn": "outn", "cmfb": "cmfb2"}]
BIQUAD_BANKS = {"bank1": {"p": "n1p", "n": "n1n", "plate_p": "plate_p1", "plate_n": "plate_n1"},
                "bank2": {"p": "outp", "n": "outn", "plate_p": "plate_p2", "plate_n": "plate_n2"}}
LOWER_LINES = ["vss", "inp", "inn", "vss", "n1p", "n1n", "vss", "outp", "outn", "vss",
               "cmfb1", "vss", "cmfb2", "vss", "nbias", "pbias", "pcas", "ncas", "vdd", *TRIM_PORTS]
UPPER_LINES = ["vdd", "lo", "vcm", "nbias", "pcas", "vss", "cmfb1", "vss", "cmfb2", "vss",
               "plate_p2", "plate_n2", "vss", "plate_p1", "plate_n1", "vss", "outp", "outn", "vss",
               "n1p", "n1n", "vss"]
BLOCK_GAP = 8.0

# Bias generator. The core's fingers are the pair's: xgm1 (a) against
# xgm2 (b) in two rows, with one a either side of the centre column. Every
# 14u/5u P unit stands in one array of two rows, each the other's mirror
# image, and every 10u/15u N unit in a 3 by 3 array whose centre is an
# nbias unit. The devices of no unit size are placed singly, by key.
BIAS_CORE = (6.0, 3.0, 1)
BIAS_CORE_ORDER = ("dbbbabbbbbd", "dbbbbbabbbd")
BIAS_CASCODE_ORDER = "dvabtbavd"
BIAS_N_UNIT = (10.0, 15.0, 1)
BIAS_N_ORDER = ("dpatd", "daaad", "dsapd")
BIAS_P_UNIT = (14.0, 5.0, 1)
BIAS_P_ORDER = ("dqnvmrgcnbd", "dbncgnmvnqd")
BIAS_N_SINGLES = [("sc", (15.0, 3.0, 1)), ("nc", (1.15, 3.0, 1)), ("dn", (2.0, 1.0, 1)),
                  ("kick", (1.0, 1.0, 1))]
BIAS_RUN_PULL_DOWN = (0.3, 120.0, 1)
BIAS_PULL_UP = (0.3, 50.0, 1)           # each of the four in series
BIAS_PBIAS_CASCODE = (10.0, 1.0, 1)
# rppd w, the schematic's l and the segments drawn
BIAS_RB = (2.0, 228.0, 6)
BIAS_PCAS_DROP = (1.0, 280.0, 8)
BIAS_TAIL_DRAIN = (1.0, 395.0, 10)
BIAS_VCM_CAP = 26.0                     # cap_cmim side
BIAS_KICK_CAP = 5.0
# Each joint of a segmented rppd adds two heads of 35 ohm um / w, each
# worth this much body length at the typical sheet resistance. The
# segments are shortened by it, so the drawn chain has the resistance of
# the schematic's one device.
RPPD_HEAD = 0.135

# Both biquads have one floor plan and one set of nets. A's array holds
# more units, a column and two rows more than B's, within B's outline.
BIQUADS = {
    "lavbiq_biquad_b": {"capacitors": CAPACITORS_B, "columns": 11, "array": "lavbiq_capacitors",
                        "transconductors": BIQUAD_GM, "amplifiers": BIQUAD_CMFB, "banks": BIQUAD_BANKS,
                        "lower_lines": LOWER_LINES, "upper_lines": UPPER_LINES},
}
BIQUADS["lavbiq_biquad_a"] = dict(BIQUADS["lavbiq_biquad_b"], capacitors=CAPACITORS_A, columns=12,
                                  array="lavbiq_capacitors_a")


def mim_capacitance(width, length):
    return MIM_AREA * width * length + MIM_EDGE * (width + length)


def mim_side(capacitance):
    """Side of the square cap_cmim of the given capacitance."""
    return (math.sqrt(MIM_EDGE ** 2 + MIM_AREA * capacitance) - MIM_EDGE) / MIM_AREA


def unit_length(capacitance, count):
    """Length of one array unit, so that count of them make the capacitance."""
    return round((capacitance / count - MIM_EDGE * UNIT_WIDTH) / (MIM_AREA * UNIT_WIDTH + MIM_EDGE), 2)


def units(capacitors):
    return {name: (count, unit_length(capacitance, count), first, second)
            for name, (capacitance, count, first, second) in capacitors.items()}


def bank_switch(capacitance):
    side = mim_side(capacitance)
    width = round(2 * side * side / BANK_SWITCH_SCALE, 2)
    return width, BANK_SWITCH_LENGTH, max(2, 2 * math.floor(width / 10.0 + 0.5))

# ======================================================================
# Technology
# ======================================================================

DBU = 0.001
GRID = 0.005

LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "extblock": (111, 0), "polyres": (128, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
LABEL_PURPOSE = 25

# Cut size, cut space, enclosure by the lower and the upper layer
CUTS = {
    "cont": (0.16, 0.20, 0.07, 0.07),
    "via1": (0.19, 0.29, 0.05, 0.05),
    "via2": (0.19, 0.29, 0.05, 0.05),
    "via3": (0.19, 0.29, 0.05, 0.05),
    "via4": (0.19, 0.29, 0.05, 0.05),
    "topvia1": (0.42, 0.42, 0.10, 0.42),
}
CUT_BELOW = {"metal2": "via1", "metal3": "via2", "metal4": "via3", "metal5": "via4", "topmetal1": "topvia1"}

LAYOUT = db.Layout()
LAYOUT.dbu = DBU
LAYOUT.technology_name = "sg13g2"


def snap(value):
    return int(round(value / GRID)) * int(round(GRID / DBU))


def layer(name):
    return LAYOUT.layer(*LAYER[name])


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def label(cell, name, x, y, text):
    number, _ = LAYER[name]
    cell.shapes(LAYOUT.layer(number, LABEL_PURPOSE)).insert(db.Text(text, db.Trans(db.Point(snap(x), snap(y)))))


def cuts(cell, name, x1, y1, x2, y2, margin):
    size, space, _, _ = CUTS[name]
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2
    y0 = (y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            rect(cell, name, x, y, x + size, y + size)


def via(cell, lower, upper, x1, y1, x2, y2):
    """Cuts between two neighbouring metals over a box, with both metals drawn."""
    cut = CUT_BELOW[upper]
    _, _, below, above = CUTS[cut]
    rect(cell, lower, x1, y1, x2, y2)
    rect(cell, upper, x1, y1, x2, y2)
    cuts(cell, cut, x1, y1, x2, y2, max(below, above))


def stack(cell, bottom, top, x1, y1, x2, y2):
    first, last = METALS.index(bottom), METALS.index(top)
    for lower, upper in zip(METALS[first:last], METALS[first + 1:last + 1]):
        via(cell, lower, upper, x1, y1, x2, y2)


def hwire(cell, name, x1, x2, y, width):
    rect(cell, name, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, name, x, y1, y2, width):
    rect(cell, name, x - width / 2, y1, x + width / 2, y2)


def place(cell, child, x, y, turn=db.Trans.R0):
    trans = db.Trans(turn, db.Point(snap(x), snap(y)))
    cell.insert(db.CellInstArray(child.cell_index(), trans))


def pcell(name, **params):
    """One kit PCell variant. Lengths go in as strings in um, as the kit's forms give them."""
    values = {key: (f"{value:g}u" if isinstance(value, float) else str(value)) for key, value in params.items()}
    return LAYOUT.create_cell(name, "SG13_dev", values)


def boxes(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(name))).merged()
    return sorted((polygon.bbox().to_dtype(DBU) for polygon in region.each()), key=lambda box: (box.left, box.bottom))


# ======================================================================
# Devices
# ======================================================================

class Mos:
    """A placed kit MOS with its fingers wired: sources to a Metal1 bar
    below, drains to a Metal2 bar above, gates to a Metal1 bar on top."""

    def __init__(self, cell, kind, size, x, y):
        width, length, fingers = size
        device = pcell(kind, w=float(width), l=float(length), ng=fingers)
        place(cell, device, x, y)
        active = boxes(device, "activ")[0].moved(x, y)
        strips = [box.moved(x, y) for box in boxes(device, "metal1")]
        gates = [box.moved(x, y) for box in boxes(device, "gatpoly")]
        self.kind, self.active = kind, active
        top, bottom = active.top, active.bottom

        # sources
        self.source_y = bottom - 0.55
        sources = strips[0::2]
        for strip in sources:
            rect(cell, "metal1", strip.left, self.source_y, strip.right, bottom + 0.2)
        hwire(cell, "metal1", sources[0].left - 0.2, sources[-1].right + 0.2, self.source_y, 0.4)

        # drains
        self.drain_y = top + 0.45
        drains = strips[1::2]
        for strip in drains:
            centre = strip.center().x
            rect(cell, "metal1", strip.left, top - 0.2, strip.right, self.drain_y)
            via(cell, "metal1", "metal2", centre - 0.15, self.drain_y - 0.2, centre + 0.15, self.drain_y + 0.2)
        hwire(cell, "metal2", drains[0].left - 0.2, drains[-1].right + 0.2, self.drain_y, 0.5)

        # gates
        self.gate_y = top + 1.2
        for gate in gates:
            rect(cell, "gatpoly", gate.left, gate.top - 0.05, gate.right, self.gate_y + 0.2)
        rect(cell, "gatpoly", gates[0].left - 0.1, self.gate_y - 0.2, gates[-1].right + 0.1, self.gate_y + 0.2)
        for gate in gates:
            centre = gate.center().x
            reach = max(gate.width(), 0.3) / 2
            cuts(cell, "cont", centre - reach, self.gate_y - 0.2, centre + reach, self.gate_y + 0.2, 0.07)
        hwire(cell, "metal1", gates[0].left - 0.1, gates[-1].right + 0.1, self.gate_y, 0.36)

        self.left = min(strips[0].left, gates[0].left)
        self.right = max(strips[-1].right, gates[-1].right)
        self.source_x = [strip.center().x for strip in strips[0::2]]
        self.drain_x = [strip.center().x for strip in strips[1::2]]
        self.gate_x = (gates[0].left + gates[-1].right) / 2
        self.first_gate_x = gates[0].center().x
        # A short gate puts its riser too close to the drain riser beside it.
        self.gate_riser_x = min(self.first_gate_x, self.drain_x[0] - 1.0)


def ptap(cell, x1, y1, x2, y2):
    rect(cell, "activ", x1, y1, x2, y2)
    rect(cell, "psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    rect(cell, "metal1", x1, y1, x2, y2)
    cuts(cell, "cont", x1, y1, x2, y2, 0.07)


def ntap(cell, x1, y1, x2, y2):
    rect(cell, "activ", x1, y1, x2, y2)
    rect(cell, "metal1", x1, y1, x2, y2)
    cuts(cell, "cont", x1, y1, x2, y2, 0.07)


LANDING = 3.75              # reach of a top plate stub past its MIM edge


def mim(cell, x0, y0, width, length, top_net, bottom_net, facing, top_offset, bottom_offset):
    """One cap_cmim whose MIM starts at (x0, y0), with both plates brought out
    past the edge that faces the given way. Returns [(net, x, y)] of its Metal4 pads."""
    device = pcell("cmim", w=width, l=length)
    place(cell, device, x0, y0)
    edge = y0 if facing == "down" else y0 + length
    sign = -1 if facing == "down" else 1
    top_x, bottom_x = x0 + top_offset, x0 + bottom_offset
    pad_y = edge + sign * 2.2

    # bottom plate
    rect(cell, "metal5", bottom_x - 0.5, edge, bottom_x + 0.5, pad_y - sign * 0.3)
    via(cell, "metal4", "metal5", bottom_x - 0.5, pad_y - 0.3, bottom_x + 0.5, pad_y + 0.3)

    # top plate
    # A dummy's top plate lands on its own bottom plate stub, so one pad serves both.
    if top_net == bottom_net:
        rect(cell, "topmetal1", bottom_x - 0.82, edge - sign * 1.0, bottom_x + 0.82, edge + sign * 1.9)
        land = edge + sign * 1.05
        cuts(cell, "topvia1", bottom_x - 0.21, land - 0.21, bottom_x + 0.21, land + 0.21, 0)
        return [(bottom_net, bottom_x, pad_y)]
    # The PCell insets its TopMetal1 plate by an amount that depends on the
    # size, so the stub starts 1 um inside the MIM to be sure to meet it.
    far = edge + sign * LANDING
    rect(cell, "topmetal1", top_x - 0.82, edge - sign * 1.0, top_x + 0.82, far)
    land = far - sign * 0.63
    rect(cell, "metal5", top_x - 0.5, far, top_x + 0.5, edge + sign * 1.8)
    cuts(cell, "topvia1", top_x - 0.21, land - 0.21, top_x + 0.21, land + 0.21, 0)
    via(cell, "metal4", "metal5", top_x - 0.5, pad_y - 0.3, top_x + 0.5, pad_y + 0.3)
    return [(top_net, top_x, pad_y), (bottom_net, bottom_x, pad_y)]


def resistor_chain(cell, size, count, x0, y0, pitch=2.0):
    """Equal rppd segments side by side, joined head to head. Returns the
    centres of the chain's two free heads."""
    width, length = size
    strip = pcell("rppd", w=width, l=length, b=0)
    heads = []
    for k in range(count):
        x = x0 + k * pitch
        place(cell, strip, x, y0)
        heads.append((x + width / 2, y0 - 0.28, y0 + length + 0.28))
    for k in range(count - 1):
        (x1, bottom, top), (x2, _, _) = heads[k], heads[k + 1]
        hwire(cell, "metal1", x1 - width / 2 + 0.02, x2 + width / 2 - 0.02, top if k % 2 == 0 else bottom, 0.3)
    return (heads[0][0], heads[0][1]), (heads[-1][0], heads[-1][2] if count % 2 else heads[-1][1])


# ======================================================================
# Capacitor array
# ======================================================================
# Each band holds two rows of units whose plates come out into a channel
# between them. There each terminal drops to a Metal4 stub, which meets
# its net's Metal3 bus. The buses end on Metal4 trunks left of the array.

BUS_PITCH = 1.4
BUS_WIDTH = 0.8
TRUNK_PITCH = 1.8
TRUNK_WIDTH = 1.2
TERMINALS = {"down": (2.5, 6.0), "up": (10.0, 13.5)}


def array_plan(groups, columns):
    """{(row, column): (top net, bottom net, length)}, rows and columns counted with the dummy ring."""
    pairs = sum(count for count, *_ in groups.values())
    rows = 2 * math.ceil(pairs / columns)
    order = []
    for row in range(rows // 2, rows):
        line = [(row, column) for column in range(columns)]
        order += line if (row - rows // 2) % 2 == 0 else line[::-1]
    plan, at = {}, 0
    for count, length, first, second in groups.values():
        for k in range(count):
            row, column = order[at]
            mirror = (rows - 1 - row, columns - 1 - column)
            here, there = (first, second) if k % 4 in (0, 3) else (second, first)
            plan[row + 1, column + 1] = (*here, length)
            plan[mirror[0] + 1, mirror[1] + 1] = (*there, length)
            at += 1
    longest = max(length for _, length, *_ in groups.values())
    for row in range(rows + 2):
        for column in range(columns + 2):
            plan.setdefault((row, column), ("vss", "vss", longest))
    check_centroids(plan, rows + 2, columns + 2)
    return plan, rows + 2, columns + 2, longest


def check_centroids(plan, rows, columns):
    """Stops the run unless the units of every capacitor, both halves
    together, have their centroid at the array centre."""
    positions = collections.defaultdict(list)
    for (row, column), (top, bottom, _) in plan.items():
        if top != bottom:
            positions[frozenset((top, bottom))].append((row, column))
    for nets, found in positions.items():
        row = sum(row for row, _ in found) / len(found)
        column = sum(column for _, column in found) / len(found)
        if abs(row - (rows - 1) / 2) > 1e-9 or abs(column - (columns - 1) / 2) > 1e-9:
            raise ValueError(f"capacitor {'-'.join(sorted(nets))}: centroid at row {row:g}, column {column:g}, "
                             f"not at the centre of {rows} x {columns}")


def bus_order(nets, order):
    """The buses of one channel: its nets in the given order, with vss kept only between pairs as a shield."""
    buses = []
    for net in order:
        if (net in nets or net == "vss" and "vss" in nets) and not (net == "vss" and buses[-1:] == ["vss"]):
            buses.append(net)
    while len(buses) > 1 and buses[0] == "vss" and "vss" in buses[1:]:
        buses.pop(0)
    while len(buses) > 1 and buses[-1] == "vss" and "vss" in buses[:-1]:
        buses.pop()
    return buses


def capacitor_array(name, groups, columns, order):
    """A common-centroid unit array with a dummy ring. order lists the bus nets with vss shields
    between pairs, and the trunks stand in the same order. Returns the cell and [(net, x, y top)]
    of its trunks."""
    cell = LAYOUT.create_cell(name)
    plan, rows, columns, longest = array_plan(groups, columns)
    pitch_x = UNIT_WIDTH + UNIT_GAP_X
    nets_in = [{net for row in (2 * band, 2 * band + 1) for column in range(columns) for net in plan[row, column][:2]}
               for band in range(rows // 2)]

    buses, y = [], 0.0
    for band, nets in enumerate(nets_in):
        names = bus_order(nets, order)
        channel = max(LANDING + 1.8, len(names) * BUS_PITCH + 0.6)
        lower_y, upper_y = y, y + longest + channel
        middle = y + longest + channel / 2
        here = [(net, middle + (k - (len(names) - 1) / 2) * BUS_PITCH) for k, net in enumerate(names)]
        buses += here
        for row, base, facing in ((2 * band, lower_y, "up"), (2 * band + 1, upper_y, "down")):
            for column in range(columns):
                top_net, bottom_net, length = plan[row, column]
                # The MIM edge that faces the channel lies on one line for the whole row.
                y0 = base + longest - length if facing == "up" else base
                pads = mim(cell, column * pitch_x, y0, UNIT_WIDTH, length, top_net, bottom_net, facing, *TERMINALS[facing])
                for net, x, pad_y in pads:
                    target = min((bus_y for one, bus_y in here if one == net), key=lambda bus_y: abs(bus_y - pad_y))
                    vwire(cell, "metal4", x, min(pad_y, target) - 0.3, max(pad_y, target) + 0.3, 0.6)
                    via(cell, "metal3", "metal4", x - 0.3, target - BUS_WIDTH / 2, x + 0.3, target + BUS_WIDTH / 2)
        y = upper_y + longest + UNIT_GAP_Y

    height = y - UNIT_GAP_Y
    right = columns * pitch_x - UNIT_GAP_X
    trunks, start = [], {}
    for k, net in enumerate(order):
        x = -2.0 - k * TRUNK_PITCH - TRUNK_WIDTH / 2
        ends = [bus_y for one, bus_y in buses if one == net]
        if not ends:
            continue
        vwire(cell, "metal4", x, 0, height, TRUNK_WIDTH)
        for target in ends:
            via(cell, "metal3", "metal4", x - TRUNK_WIDTH / 2, target - BUS_WIDTH / 2, x + TRUNK_WIDTH / 2, target + BUS_WIDTH / 2)
        trunks.append((net, x, height))
        start[net] = x - TRUNK_WIDTH / 2
    for net, target in buses:
        hwire(cell, "metal3", start[net], right, target, BUS_WIDTH)

    # substrate tap under the first vss trunk
    x = next(x for net, x, _ in trunks if net == "vss")
    ptap(cell, x - 0.5, 0, x + 0.5, height)
    for y in (0, height - 1.0):
        stack(cell, "metal1", "metal4", x - TRUNK_WIDTH / 2, y, x + TRUNK_WIDTH / 2, y + 1.0)
    return cell, trunks


# ======================================================================
# Range bank
# ======================================================================
# Switches, clamps and driver. The bank's capacitors are drawn by the
# array that holds them, so plate_p and plate_n leave on Metal4.

def active_width(length, fingers):
    """Activ width of a kit MOS PCell."""
    return fingers * (length + 0.38) + 0.3


def pmos_well(cell, device):
    """NWell around a PMOS with a tap row below its source bar, tied to that bar."""
    area = device.active
    tap_bottom, tap_top = area.bottom - 1.85, area.bottom - 1.05
    ntap(cell, area.left, tap_bottom, area.right, tap_top)
    rect(cell, "metal1", area.left, tap_bottom, area.right, device.source_y)
    rect(cell, "nwell", area.left - 0.6, tap_bottom - 0.3, area.right + 0.6, device.gate_y + 0.45)


def bank_switches(cell, switch, x0, y0, exits=None):
    """Returns {net: (metal, x, y)} of the section's ends. With exits, every
    port also runs down on Metal4 to that height, and its end there is given."""
    columns = [max(active_width(*switch[1:]), active_width(*BANK_CLAMP[1:])),
               max(active_width(*switch[1:]), active_width(*BANK_CLAMP[1:])),
               max(active_width(*BANK_DRIVER_P[1:]), active_width(*BANK_DRIVER_N[1:]))]
    lefts = [x0, x0 + columns[0] + 3.2, x0 + columns[0] + columns[1] + 6.4]
    right = lefts[2] + columns[2] + 1.6
    nmos_y, pmos_y = y0 + 1.6, y0 + 6.75

    # devices
    clamp_p = Mos(cell, "nmos", BANK_CLAMP, lefts[0], nmos_y)
    clamp_n = Mos(cell, "nmos", BANK_CLAMP, lefts[1], nmos_y)
    driver_n = Mos(cell, "nmos", BANK_DRIVER_N, lefts[2], nmos_y)
    switch_p = Mos(cell, "pmos", switch, lefts[0], pmos_y)
    switch_n = Mos(cell, "pmos", switch, lefts[1], pmos_y)
    driver_p = Mos(cell, "pmos", BANK_DRIVER_P, lefts[2], pmos_y)
    for device in (switch_p, switch_n, driver_p):
        pmos_well(cell, device)

    # vss: substrate tap row and NMOS sources
    ptap(cell, x0, y0, right, y0 + 0.6)
    for device in (clamp_p, clamp_n, driver_n):
        rect(cell, "metal1", device.active.left, y0 + 0.3, device.active.right, device.source_y)

    # lob
    lob_y = y0 + 4.8
    hwire(cell, "metal3", x0, driver_p.active.right + 1.2, lob_y, 0.6)
    for device in (clamp_p, clamp_n, switch_p, switch_n):
        x = device.left + 0.3
        stack(cell, "metal1", "metal3", x - 0.3, device.gate_y - 0.18, x + 0.3, device.gate_y + 0.18)
        vwire(cell, "metal3", x, min(lob_y, device.gate_y), max(lob_y, device.gate_y), 0.6)
    for device in (driver_n, driver_p):
        x = device.active.right + 0.8
        hwire(cell, "metal2", device.drain_x[-1], x + 0.3, device.drain_y, 0.5)
        via(cell, "metal2", "metal3", x - 0.3, device.drain_y - 0.25, x + 0.3, device.drain_y + 0.25)
        vwire(cell, "metal3", x, min(lob_y, device.drain_y), max(lob_y, device.drain_y), 0.6)

    # lo
    top_y = max(device.gate_y for device in (switch_p, switch_n, driver_p)) + 1.0
    x = driver_n.gate_x
    for device in (driver_n, driver_p):
        stack(cell, "metal1", "metal4", x - 0.3, device.gate_y - 0.25, x + 0.3, device.gate_y + 0.25)
    vwire(cell, "metal4", x, driver_n.gate_y - 0.25, top_y, 0.6)
    ends = {"lo": ("metal4", x, top_y - 0.3)}

    # plates
    for net, switch_device, clamp in (("plate_p", switch_p, clamp_p), ("plate_n", switch_n, clamp_n)):
        x = switch_device.active.right + 0.2
        for device in (switch_device, clamp):
            hwire(cell, "metal2", device.drain_x[-1], x + 0.3, device.drain_y, 0.5)
            stack(cell, "metal2", "metal4", x - 0.3, device.drain_y - 0.25, x + 0.3, device.drain_y + 0.25)
        vwire(cell, "metal4", x, clamp.drain_y - 0.25, top_y, 0.6)
        ends[net] = ("metal4", x, top_y - 0.3)

    ends["p"] = ("metal1", switch_p.active.center().x, switch_p.source_y)
    ends["n"] = ("metal1", switch_n.active.center().x, switch_n.source_y)
    ends["vdd"] = ("metal1", driver_p.active.center().x, driver_p.source_y)
    ends["vss"] = ("metal1", x0 + 0.3, y0 + 0.3)
    ends["box"] = (x0, y0, right, top_y)
    if exits is None:
        return ends

    # exits
    tap_y = driver_p.active.bottom - 1.45
    vdd_x = driver_p.active.right + 1.8
    rect(cell, "metal1", driver_p.active.right, tap_y - 0.3, vdd_x + 0.3, tap_y + 0.3)
    starts = {"p": (ends["p"][1], switch_p.source_y, 0.2), "n": (ends["n"][1], switch_n.source_y, 0.2),
              "vdd": (vdd_x, tap_y, 0.3), "vss": (x0 + 0.3, y0 + 0.3, 0.3)}
    for net, (x, y, half) in starts.items():
        stack(cell, "metal1", "metal4", x - 0.3, y - half, x + 0.3, y + half)
        vwire(cell, "metal4", x, exits, y + half, 0.6)
        ends[net] = ("metal4", x, exits)
    for net in ("lo", "plate_p", "plate_n"):
        _, x, y = ends[net]
        vwire(cell, "metal4", x, exits, y, 0.6)
        ends[net] = ("metal4", x, exits)
    return ends


def capbank(bank):
    """The bank alone, with its own capacitors as a small unit array."""
    cell = LAYOUT.create_cell("lavbiq_capbank")
    count, length, *_ = units(CAPACITORS_B)[bank]
    groups = {bank: (count, length, ("plate_p", "plate_n"), ("plate_n", "plate_p"))}
    order = ["plate_p", "plate_n", "vss"]
    array, trunks = capacitor_array(f"{bank}_alone", groups, max(2, round(math.sqrt(count))), order)
    trunks = {net: x for net, x, _ in reversed(trunks)}
    ends = bank_switches(cell, bank_switch(CAPACITORS_B[bank][0]), 0, 0)
    array_x = ends["box"][2] + 3.0 + len(order) * TRUNK_PITCH
    place(cell, array, array_x, 0)

    # plates and vss to the array's trunks
    for k, net in enumerate(("plate_p", "plate_n")):
        _, x, top = ends[net]
        trunk_x = array_x + trunks[net]
        y = ends["box"][3] + 1.0 + k * 1.2
        vwire(cell, "metal4", x, top, y + 0.3, 0.6)
        hwire(cell, "metal2", x - 0.3, trunk_x + 0.3, y, 0.6)
        stack(cell, "metal2", "metal4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        stack(cell, "metal2", "metal4", trunk_x - 0.3, y - 0.3, trunk_x + 0.3, y + 0.3)
    trunk_x = array_x + trunks["vss"]
    rect(cell, "metal1", ends["box"][2], 0, trunk_x, 0.6)

    return cell, {net: ends[net] for net in ("vdd", "vss", "p", "n", "lo")}


def capacitor_block(name="lavbiq_capacitors", capacitors=CAPACITORS_B, columns=11):
    """C1, C2, the grounded halves and both banks' capacitors of a biquad in one array."""
    order = ["vss", "n1p", "n1n", "vss", "outp", "outn", "vss", "plate_p1", "plate_n1", "vss", "plate_p2", "plate_n2"]
    cell, trunks = capacitor_array(name, units(capacitors), columns, order)
    return cell, [(net, ("metal4", x, y - 0.5)) for net, x, y in trunks]


# ======================================================================
# Unit rows
# ======================================================================
# Rows of units, bottom to top. Every unit terminal rises on Metal4 to a
# Metal3 line of its net in the band next to its row, and the lines end on
# Metal4 trunks left of the rows. A band holds the lower row's lines, then
# the upper row's, so risers from the two rows never share a height.

LINE_PITCH = 1.2


class Channels:
    def __init__(self, cell):
        self.cell, self.lines, self.y = cell, [], 0.0

    def band(self, lower, upper):
        """Lines for the row below (its drains and gates) and the row above (its sources)."""
        found = {}
        for side, nets in (("lower", lower), ("upper", upper)):
            for net in nets:
                found[side, net] = self.y + 0.5
                self.lines.append([net, self.y + 0.5, math.inf, -math.inf])
                self.y += LINE_PITCH
        self.y += 0.4 if found else 0
        return found

    def rise(self, net, x, y, metal, half, line_y):
        stack(self.cell, metal, "metal4", x - 0.3, y - half, x + 0.3, y + half)
        vwire(self.cell, "metal4", x, min(y, line_y) - 0.3, max(y, line_y) + 0.3, 0.6)
        via(self.cell, "metal3", "metal4", x - 0.3, line_y - 0.3, x + 0.3, line_y + 0.3)
        for line in self.lines:
            if line[0] == net and abs(line[1] - line_y) < 1e-6:
                line[2], line[3] = min(line[2], x - 0.3), max(line[3], x + 0.3)

    def tie(self, net, x, y):
        """A rail tap's Metal1 to a line of its own at the tap's height."""
        stack(self.cell, "metal1", "metal3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        self.lines.append([net, y, x - 0.3, x + 0.3])

    def trunks(self, order, left):
        """One Metal4 trunk for each entry of order, a net that stands twice
        getting two. Returns [(net, (metal, x, top))] in that order."""
        ports = []
        for k, net in enumerate(order):
            x = left - k * TRUNK_PITCH
            ys = [line[1] for line in self.lines if line[0] == net]
            if not ys:
                continue
            vwire(self.cell, "metal4", x, min(ys) - 0.5, max(ys) + 0.5, TRUNK_WIDTH)
            for line in self.lines:
                if line[0] == net:
                    line[2] = x - TRUNK_WIDTH / 2
                    via(self.cell, "metal3", "metal4", x - TRUNK_WIDTH / 2, line[1] - 0.3, x + TRUNK_WIDTH / 2, line[1] + 0.3)
            ports.append((net, ("metal4", x, max(ys))))
        for net, y, x1, x2 in self.lines:
            hwire(self.cell, "metal3", x1, max(x2, x1 + 1.0), y, 0.6)
        return ports


def unit_row(cell, kind, size, order, x0, y0, gap=1.4):
    devices, x = [], x0
    for key in order:
        device = Mos(cell, kind, size, x, y0)
        device.key = key
        devices.append(device)
        x = device.active.right + gap
    return devices


def row_top(devices):
    return max(device.gate_y for device in devices) + 0.7


def row_nets(devices, nets):
    """Drain and gate nets of a row, in the order they first appear."""
    return list(dict.fromkeys(net for device in devices for net in nets[device.key][:2]))


def rise_row(wiring, devices, nets, band):
    """Drains and gates up to the band above. nets maps a unit key to (drain, gate, source)."""
    for device in devices:
        drain, gate, _ = nets[device.key]
        wiring.rise(drain, device.drain_x[0], device.drain_y, "metal2", 0.25, band["lower", drain])
        wiring.rise(gate, device.gate_riser_x, device.gate_y, "metal1", 0.18, band["lower", gate])


def rise_sources(wiring, devices, nets, band):
    for device in devices:
        source = nets[device.key][2]
        wiring.rise(source, device.source_x[0], device.source_y, "metal1", 0.2, band["upper", source])


def rail_taps(cell, wiring, kind, devices, net, joined=True):
    """A tap strip below a row. With joined, the sources sit on it."""
    first, last = devices[0].active, devices[-1].active
    bottom, top = first.bottom - 1.85, first.bottom - 1.05
    (ptap if kind == "nmos" else ntap)(cell, first.left, bottom, last.right, top)
    if joined:
        for device in devices:
            rect(cell, "metal1", device.active.left, bottom, device.active.right, device.source_y)
    wiring.tie(net, first.left + 0.3, (bottom + top) / 2)


def rail_rows(cell, wiring, kind, size, orders, nets, rail, upper=(), gap=1.85):
    """Rows of one unit with their sources on the rail, each under its own
    band. upper names the source lines of the row that follows."""
    rows, band = [], None
    for k, order in enumerate(orders):
        wiring.y += gap if k == 0 else 1.85
        devices = unit_row(cell, kind, size, order, 0, wiring.y)
        rail_taps(cell, wiring, kind, devices, rail)
        wiring.y = row_top(devices)
        band = wiring.band(row_nets(devices, nets), list(upper) if k == len(orders) - 1 else [])
        rise_row(wiring, devices, nets, band)
        rows.append(devices)
    return rows, band


def nwell(cell, rows, bottom):
    devices = [device for row in rows for device in row]
    right = max(device.active.right for device in devices)
    rect(cell, "nwell", -0.6, bottom, right + 0.6, max(device.gate_y for device in devices) + 0.45)


def exits_up(cell, ports):
    """Every port's trunk continued on Metal4 to 1 um above the block."""
    top = cell.dbbox().top + 1.0
    for net, (metal, x, y) in ports:
        vwire(cell, "metal4", x, y - 0.3, top, TRUNK_WIDTH)
    return [(net, ("metal4", x, top)) for net, (_, x, _) in ports]


# ======================================================================
# Transconductor
# ======================================================================

GM_PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "cmfb", "nbias", "pbias", "pcas", "ncas") + TRIM_PORTS


def row_width(size, count, gap=1.4):
    width, length, fingers = size
    return count * active_width(length, fingers) + (count - 1) * gap


def strip(cell, length, x, y):
    """One rppd strip of the string. Returns the centres of its bottom and top heads."""
    place(cell, pcell("rppd", w=1.0, l=length, b=0), x, y)
    return (x + 0.5, y - 0.28), (x + 0.5, y + length + 0.28)


def jumper(cell, first, second):
    """Metal1 joining two heads of one height."""
    (x1, y1), (x2, y2) = sorted((first, second))
    rect(cell, "metal1", x1 - 0.48, min(y1, y2) - 0.15, x2 + 0.48, max(y1, y2) + 0.15)


def degeneration_string(cell, centre, y0):
    """The string in fourteen slots, mirrored about centre. Returns its end
    heads {sp, sn}, a riser point on every switch node {net: (x, y)}, in the
    order of the switch chain, and the top of the strips."""
    fixed, segments = GM_STRING_FIXED, GM_STRING_SEGMENTS
    stacked = segments[4::-1]
    top = y0 + sum(stacked) + (len(stacked) - 1) * GM_STACK_GAP
    ends, taps, mid = {}, {}, None
    for side, sign in (("p", -1), ("n", 1)):
        def slot(k):
            """Left edge of slot k, counted from the outer end of this half."""
            offset = (6 - k) * GM_STRIP_PITCH + 1.5
            return centre - offset if sign < 0 else centre + offset - 1.0

        def riser(x):
            return x if sign < 0 else 2 * centre - x

        # long strips, tops in line with the stack
        heads = [strip(cell, length, slot(k), top - length)
                 for k, length in enumerate(fixed + (segments[6], segments[6], segments[5]))]
        ends["s" + side] = heads[0][0]
        for k in range(1, 6):
            jumper(cell, heads[k - 1][k % 2], heads[k][k % 2])
        taps[f"t{side}7"] = (riser(centre - 4.0 * GM_STRIP_PITCH), top + 0.28)
        taps[f"t{side}6"] = (riser(centre - 2.0 * GM_STRIP_PITCH), top + 0.28)

        # stack, segment 4 at the bottom
        x, y, stack = slot(6), y0, []
        for length in stacked:
            stack.append(strip(cell, length, x, y))
            y += length + GM_STACK_GAP
        for (_, lower), (upper, _) in zip(stack, stack[1:]):
            jumper(cell, lower, upper)

        # segment 5 down to the stack's foot
        (x5, y5), (xs, ys) = heads[5][0], stack[0][0]
        rect(cell, "metal1", min(x5, xs) - 0.48, y5 - 0.15, max(x5, xs) + 0.15, y5 + 0.15)
        rect(cell, "metal1", xs - 0.15, ys - 0.15, xs + 0.15, y5 + 0.15)
        taps[f"t{side}5"] = (riser(centre - GM_STRIP_PITCH), y5)

        # stack joints out over the long strips, each to its own riser
        for bit, ((_, lower), (upper, _)) in zip((4, 3, 2, 1), zip(stack, stack[1:])):
            x, y = riser(centre - (bit + 4.5) * GM_STRIP_PITCH + 0.5 + 1.5), (lower[1] + upper[1]) / 2
            hwire(cell, "metal1", min(x, xs) - 0.15, max(x, xs) + 0.15, y, 0.3)
            taps[f"t{side}{bit}"] = (x, y)
        mid = mid or stack[-1][1]
        jumper(cell, mid, stack[-1][1])
    taps["mid"] = (centre, top + 0.28)
    chain = [f"tp{bit}" for bit in range(7, 0, -1)] + ["mid"] + [f"tn{bit}" for bit in range(1, 8)]
    return ends, {net: taps[net] for net in chain}, top


def trim_switches(cell, left, string_top, taps):
    """The fourteen switches in one row above the string, in the order of the
    string's nodes, each bridging two neighbouring nodes. The p half's
    switches stand left of the midpoint with their drains on the outer node,
    the n half mirrors them. Every node rises from its tap on Metal4, jogs on
    a Metal3 track and enters the row on Metal2. Returns the trim ports."""
    width = active_width(*GM_SWITCH[1:])
    pitch = width + GM_SWITCH_GAP
    nets = list(taps)

    # the node's column in the row: over an end switch, or in a gap
    columns = [left + 0.3] + [left + k * pitch - GM_SWITCH_GAP / 2 for k in range(1, 2 * TRIM_BITS)] \
        + [left + 2 * TRIM_BITS * pitch - GM_SWITCH_GAP - 0.3]

    # tracks, by the left-edge rule
    spans = sorted((min(taps[net][0], x), max(taps[net][0], x), net) for net, x in zip(nets, columns))
    tracks, track_of = [], {}
    for low, high, net in spans:
        track = next((k for k, end in enumerate(tracks) if end + 0.9 < low), None)
        if track is None:
            tracks.append(high)
            track = len(tracks) - 1
        tracks[track] = high
        track_of[net] = track
    track_y = [string_top + 1.2 + k * 1.0 for k in range(len(tracks))]

    # switches
    row_y = track_y[-1] + 0.65 + 1.85
    switches = [Mos(cell, "nmos", GM_SWITCH, left + k * pitch, row_y) for k in range(2 * TRIM_BITS)]
    ptap(cell, left, row_y - 1.85, left + 2 * TRIM_BITS * pitch - GM_SWITCH_GAP, row_y - 1.05)

    # nodes
    for k, (net, x) in enumerate(zip(nets, columns)):
        tap_x, tap_y = taps[net]
        y = track_y[track_of[net]]
        stack(cell, "metal1", "metal4", tap_x - 0.3, tap_y - 0.15, tap_x + 0.3, tap_y + 0.15)
        vwire(cell, "metal4", tap_x, tap_y - 0.15, y + 0.25, 0.6)
        via(cell, "metal3", "metal4", tap_x - 0.3, y - 0.25, tap_x + 0.3, y + 0.25)
        hwire(cell, "metal3", min(tap_x, x) - 0.3, max(tap_x, x) + 0.3, y, 0.5)
        via(cell, "metal2", "metal3", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        if k == TRIM_BITS:
            # midpoint: both inner sources
            source_y = switches[k].source_y
            hwire(cell, "metal1", switches[k - 1].source_x[-1], switches[k].source_x[0], source_y, 0.4)
            vwire(cell, "metal2", x, y - 0.25, source_y + 0.2, 0.3)
            via(cell, "metal1", "metal2", x - 0.15, source_y - 0.2, x + 0.15, source_y + 0.2)
            continue
        # the drain of the switch outside the node and the sources of the one inside
        drain = switches[k] if k < TRIM_BITS else switches[k - 1]
        source = switches[k - 1] if 0 < k < TRIM_BITS else switches[k] if TRIM_BITS < k < 2 * TRIM_BITS else None
        vwire(cell, "metal2", x, y - 0.25, drain.drain_y + 0.25, 0.3)
        reach = drain.drain_x[0] if x < drain.drain_x[0] else drain.drain_x[-1]
        hwire(cell, "metal2", min(x, reach) - 0.15, max(x, reach) + 0.15, drain.drain_y, 0.5)
        if source is not None:
            reach = source.source_x[-1] if x > source.source_x[-1] else source.source_x[0]
            hwire(cell, "metal1", min(x, reach) - 0.15, max(x, reach) + 0.15, source.source_y, 0.4)
            via(cell, "metal1", "metal2", x - 0.15, source.source_y - 0.2, x + 0.15, source.source_y + 0.2)

    # gates, the two switches of a bit joined on a Metal3 line above the row
    ports = []
    for bit in range(TRIM_BITS):
        line_y = switches[0].gate_y + 1.0 + bit * 1.0
        pair = (switches[TRIM_BITS - 1 - bit], switches[TRIM_BITS + bit])
        for device in pair:
            x = device.gate_x
            stack(cell, "metal1", "metal4", x - 0.3, device.gate_y - 0.18, x + 0.3, device.gate_y + 0.18)
            vwire(cell, "metal4", x, device.gate_y - 0.18, line_y + 0.25, 0.6)
            via(cell, "metal3", "metal4", x - 0.3, line_y - 0.25, x + 0.3, line_y + 0.25)
        hwire(cell, "metal3", pair[0].gate_x - 0.3, pair[1].gate_x + 0.3, line_y, 0.5)
        ports.append((f"trimb{bit}", ("metal4", pair[0].gate_x, line_y)))
    return ports


# Both biquads of the top place the one cell.
@functools.cache
def gm():
    cell = LAYOUT.create_cell("lavbiq_gm")
    wiring = Channels(cell)
    tail_nets = {"a": ("sp", "nbias", "vss"), "b": ("sn", "nbias", "vss")}
    sink_nets = {"a": ("xp", "nbias", "vss"), "b": ("xn", "nbias", "vss")}
    ncas_nets = {"a": ("outp", "ncas", "xp"), "b": ("outn", "ncas", "xn")}
    pair_nets = {"a": ("foldn", "inp", "sp"), "b": ("foldp", "inn", "sn"), "d": ("vss", "vss", "vss")}
    fold_nets = {"a": ("foldp", "pbias", "vdd"), "b": ("foldn", "pbias", "vdd"),
                 "A": ("foldp", "cmfb", "vdd"), "B": ("foldn", "cmfb", "vdd")}
    pcas_nets = {"a": ("outp", "pcas", "foldp"), "b": ("outn", "pcas", "foldn")}

    # tails and sinks
    wiring.y = 0.35
    rail_rows(cell, wiring, "nmos", GM_TAIL, GM_TAIL_ORDER, tail_nets, "vss")
    _, band = rail_rows(cell, wiring, "nmos", GM_SINK, GM_SINK_ORDER[:-1], sink_nets, "vss", upper=["xp", "xn"])

    # last sink row with the NMOS cascodes beside it
    wiring.y += 1.85
    sinks = unit_row(cell, "nmos", GM_SINK, GM_SINK_ORDER[-1], 0, wiring.y)
    cascodes = unit_row(cell, "nmos", GM_NCAS, GM_NCAS_ORDER, sinks[-1].active.right + 3.0, wiring.y)
    rail_taps(cell, wiring, "nmos", sinks, "vss")
    rail_taps(cell, wiring, "nmos", cascodes, "vss", joined=False)
    rise_sources(wiring, cascodes, ncas_nets, band)
    wiring.y = row_top(sinks + cascodes)
    band = wiring.band(row_nets(sinks, sink_nets) + row_nets(cascodes, ncas_nets), ["sp", "sn", "vss"])
    rise_row(wiring, sinks, sink_nets, band)
    rise_row(wiring, cascodes, ncas_nets, band)

    # excess-phase capacitors beside the cascodes, facing that band
    side = round(mim_side(GM_DEGENERATION_CAP), 2)
    x = cascodes[-1].active.right + 2.0
    for top_net, bottom_net in (("sp", "sn"), ("sn", "sp")):
        for net, pad_x, pad_y in mim(cell, x, cascodes[0].active.bottom, side, side, top_net, bottom_net, "up",
                                     1.2, side - 1.2):
            wiring.rise(net, pad_x, pad_y, "metal4", 0.3, band["upper", net])
        x += side + 2.0

    # input pair and the degeneration string beside it
    wiring.y += 1.85
    pair = unit_row(cell, "nmos", GM_PAIR, GM_PAIR_ORDER, 0, wiring.y)
    rise_sources(wiring, pair, pair_nets, band)
    rail_taps(cell, wiring, "nmos", pair, "vss", joined=False)
    string_y = wiring.y
    column = max(pair[-1].active.right, row_width(GM_FOLD, len(GM_FOLD_ORDER[0]))) + 2.6
    centre = column + row_width(GM_SWITCH, 2 * TRIM_BITS, GM_SWITCH_GAP) / 2
    ends, taps, string_top = degeneration_string(cell, centre, string_y)
    for net, (x, y) in ends.items():
        wiring.rise(net, x, y, "metal1", 0.15, band["upper", net])
    wiring.y = row_top(pair)
    band = wiring.band(row_nets(pair, pair_nets), [])
    rise_row(wiring, pair, pair_nets, band)

    # folding sources and PMOS cascodes, wells on vdd
    well_bottom = wiring.y
    folds, band = rail_rows(cell, wiring, "pmos", GM_FOLD, GM_FOLD_ORDER, fold_nets, "vdd",
                            upper=["foldp", "foldn"], gap=2.5)
    wiring.y += 1.85
    pcas = unit_row(cell, "pmos", GM_PCAS, GM_PCAS_ORDER, 0, wiring.y)
    rise_sources(wiring, pcas, pcas_nets, band)
    rail_taps(cell, wiring, "pmos", pcas, "vdd", joined=False)
    wiring.y = row_top(pcas)
    band = wiring.band(row_nets(pcas, pcas_nets), [])
    rise_row(wiring, pcas, pcas_nets, band)
    nwell(cell, folds + [pcas], well_bottom)

    # trim switches above the string
    trims = trim_switches(cell, column, string_top, taps)

    # The second vss trunk shields the inputs from the outputs.
    order = ["vss", "nbias", "sp", "sn", "xp", "xn", "ncas", "inp", "inn", "vss", "outp", "outn",
             "foldp", "foldn", "pbias", "cmfb", "pcas", "vdd"]
    ports = wiring.trunks(order, -2.0 - TRUNK_WIDTH / 2)
    return cell, [(net, port) for net, port in ports if net in GM_PORTS] + trims


# ======================================================================
# CMFB amplifier
# ======================================================================
# The device rows stand left of the sensing chains. The chains end at the
# bottom, on lines of a band of their own below both.

CMFB_PORTS = ("vdd", "vss", "outp", "outn", "vcm", "cmfb", "nbias", "pcas")


def sensing_chains(cell, x0, y0):
    """Two interleaved rppd chains. Chain A sits one step higher than chain B, so
    each chain's jumpers pass over the other's bodies and never meet its heads.
    Returns the centres of the heads at both ends of each chain."""
    width, length = SENSE_SEGMENT
    strip = pcell("rppd", w=width, l=length, b=0)
    heads = {"a": [], "b": []}
    for k in range(2 * SENSE_SEGMENTS):
        chain = "ab"[k % 2]
        x, y = x0 + k * SENSE_PITCH, y0 + (2.0 if chain == "a" else 0.0)
        place(cell, strip, x, y)
        heads[chain].append((x + width / 2, y - 0.28, y + length + 0.28))
    for chain, found in heads.items():
        for k in range(SENSE_SEGMENTS - 1):
            (x1, bottom, top), (x2, _, _) = found[k], found[k + 1]
            hwire(cell, "metal1", x1 - 0.23, x2 + 0.23, top if k % 2 == 0 else bottom, 0.3)
    return {chain: ((found[0][0], found[0][1]), (found[-1][0], found[-1][1])) for chain, found in heads.items()}


@functools.cache
def cmfb():
    cell = LAYOUT.create_cell("lavbiq_cmfb")
    wiring = Channels(cell)
    tail_nets = {"a": ("srcs", "nbias", "vss"), "b": ("srcr", "nbias", "vss")}
    pair_nets = {"a": ("bal", "sense", "srcs"), "b": ("cmfb", "vcm", "srcr"), "d": ("vss", "vss", "vss")}
    load_nets = {"a": ("cmfbu", "cmfb", "vdd"), "b": ("balu", "bal", "vdd")}
    cascode_nets = {"a": ("cmfb", "pcas", "cmfbu"), "b": ("bal", "pcas", "balu")}

    # sensing chains
    chain_band = wiring.band([], ["outp", "outn", "sense"])
    column = max(2 * active_width(*CMFB_TAIL[1:]) + 1.4,
                 len(CMFB_PAIR_ORDER) * (active_width(*CMFB_PAIR[1:]) + 1.4) + 1.6 + 2.0 * CMFB_DEGENERATION_SEGMENTS)
    ends = sensing_chains(cell, column + 3.0, wiring.y + 1.0)
    for net, (x, y) in (("outp", ends["a"][0]), ("outn", ends["b"][0]), ("sense", ends["a"][1]), ("sense", ends["b"][1])):
        wiring.rise(net, x, y, "metal1", 0.15, chain_band["upper", net])

    # split tails
    _, band = rail_rows(cell, wiring, "nmos", CMFB_TAIL, CMFB_TAIL_ORDER, tail_nets, "vss",
                        upper=["srcs", "srcr", "vss"])

    # error pair and the resistor between its sources
    wiring.y += 1.85
    pair = unit_row(cell, "nmos", CMFB_PAIR, CMFB_PAIR_ORDER, 0, wiring.y)
    rise_sources(wiring, pair, pair_nets, band)
    rail_taps(cell, wiring, "nmos", pair, "vss", joined=False)
    start, end = resistor_chain(cell, CMFB_DEGENERATION, CMFB_DEGENERATION_SEGMENTS, pair[-1].active.right + 3.0, wiring.y)
    for net, (x, y) in (("srcs", start), ("srcr", end)):
        wiring.rise(net, x, y, "metal1", 0.15, band["upper", net])
    wiring.y = row_top(pair)
    band = wiring.band(row_nets(pair, pair_nets), [])
    rise_row(wiring, pair, pair_nets, band)

    # loads and their cascodes, wells on vdd
    well_bottom = wiring.y
    loads, band = rail_rows(cell, wiring, "pmos", CMFB_LOAD, [CMFB_LOAD_ORDER], load_nets, "vdd",
                            upper=["cmfbu", "balu"], gap=2.5)
    wiring.y += 1.85
    cascodes = unit_row(cell, "pmos", CMFB_CASCODE, CMFB_CASCODE_ORDER, 0, wiring.y)
    rise_sources(wiring, cascodes, cascode_nets, band)
    rail_taps(cell, wiring, "pmos", cascodes, "vdd", joined=False)
    wiring.y = row_top(cascodes)
    band = wiring.band(row_nets(cascodes, cascode_nets), ["outp", "outn", "sense"])
    rise_row(wiring, cascodes, cascode_nets, band)
    nwell(cell, loads + [cascodes], well_bottom)

    # feed-forward capacitors, bottom plates on sense
    side = round(mim_side(FEED_FORWARD), 2)
    x, y = 0.0, wiring.y + 4.0
    for net in ("outp", "outn"):
        for one, pad_x, pad_y in mim(cell, x, y, side, side, net, "sense", "down", *TERMINALS["down"]):
            wiring.rise(one, pad_x, pad_y, "metal4", 0.3, band["upper", one])
        x += side + 2.0

    order = ["vss", "nbias", "srcs", "srcr", "sense", "vcm", "bal", "balu", "cmfbu", "cmfb", "vdd", "pcas",
             "vss", "outp", "outn"]
    ports = wiring.trunks(order, -2.0 - TRUNK_WIDTH / 2)
    return cell, exits_up(cell, [(net, port) for net, port in ports if net in CMFB_PORTS])


# ======================================================================
# Biquads
# ======================================================================
# Transconductors in a row at the bottom, the capacitor block, the bank
# switches and the CMFB amplifiers above, and a channel of Metal3 lines
# between them. Each row reaches its own half of the channel on Metal4,
# and the two halves are joined left of everything.

BIQUAD_PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "lo", "nbias", "pbias", "pcas", "ncas", "vcm") + TRIM_PORTS
# Each drawn biquad's channel lines as (net, y, left end, right end), by channel
CHANNEL_LINES = {}


def channel(cell, exits, y0, order):
    """Metal3 lines from y0 up in the given order, fed by [(net, x, y)] Metal4
    exits, each to the nearest line of its net. Returns [[net, y, right end]]."""
    lines = [[net, y0 + k * LINE_PITCH, -math.inf] for k, net in enumerate(order)]
    for net, x, y in exits:
        line = min((line for line in lines if line[0] == net), key=lambda line: abs(line[1] - y))
        vwire(cell, "metal4", x, min(y, line[1]) - 0.3, max(y, line[1]) + 0.3, 0.6)
        via(cell, "metal3", "metal4", x - 0.3, line[1] - 0.3, x + 0.3, line[1] + 0.3)
        line[2] = max(line[2], x + 0.3)
    # A shield runs as far as the longer of its neighbours.
    for k, line in enumerate(lines):
        if line[0] == "vss":
            line[2] = max([line[2]] + [other[2] for other in lines[max(k - 1, 0):k + 2]])
    return lines


def biquad(name, capacitors, columns, array, transconductors, amplifiers, banks, lower_lines, upper_lines):
    """A biquad from its capacitor table and the port maps of its blocks."""
    cell = LAYOUT.create_cell(name)
    gm_cell, gm_ports = gm()
    cmfb_cell, cmfb_ports = cmfb()
    caps, cap_ports = capacitor_block(array, capacitors, columns)

    # transconductors
    exits, x = [], 0.0
    box = gm_cell.dbbox()
    for mapping in transconductors:
        dx = x - box.left
        place(cell, gm_cell, dx, -box.bottom)
        exits += [(mapping.get(port, port), px + dx, py - box.bottom) for port, (_, px, py) in gm_ports]
        x += box.width() + BLOCK_GAP
    lower = channel(cell, exits, box.height() + 3.0, lower_lines)

    # capacitor block, bank switches and CMFB amplifiers
    upper_y = lower[-1][1] + 2.0
    row_y = upper_y + len(upper_lines) * LINE_PITCH + 3.0
    box = caps.dbbox()
    place(cell, caps, -box.left, row_y)
    exits = [(net, px - box.left, row_y) for net, (_, px, _) in cap_ports]
    x = box.width() + BLOCK_GAP
    for bank, mapping in banks.items():
        switch = bank_switch(capacitors[bank][0])
        ends = bank_switches(cell, switch, x, row_y + 2.0, exits=row_y)
        exits += [(mapping.get(net, net), ends[net][1], ends[net][2]) for net in ("vdd", "vss", "p", "n", "lo", "plate_p", "plate_n")]
        x = ends["box"][2] + BLOCK_GAP
    # The first CMFB amplifier is turned over, so that its exits face the
    # channel. The second stands on it turned half round, with its exits
    # running down past the first one's side.
    box = cmfb_cell.dbbox()
    first, second = amplifiers
    dx, dy = x - box.left, row_y + box.top
    place(cell, cmfb_cell, dx, dy, db.Trans.M0)
    exits += [(first.get(port, port), px + dx, dy - py) for port, (_, px, py) in cmfb_ports]
    reach = max(px for _, (_, px, _) in cmfb_ports) - box.left + TRUNK_WIDTH / 2
    dx, dy = x + reach + BLOCK_GAP + box.right, row_y + box.height() + BLOCK_GAP + box.top
    place(cell, cmfb_cell, dx, dy, db.Trans.R180)
    exits += [(second.get(port, port), dx - px, row_y) for port, (_, px, py) in cmfb_ports]
    for _, (_, px, py) in cmfb_ports:
        vwire(cell, "metal4", dx - px, row_y, dy - py, TRUNK_WIDTH)
    upper = channel(cell, exits, upper_y, upper_lines)

    # Lines of one net join on a Metal4 trunk left of the rows, in the order
    # of the lines, with a vss trunk between neighbouring groups.
    lines = lower + upper
    counts = collections.Counter(net for net, *_ in lines)
    order = []
    for net, *_ in lines:
        if counts[net] > 1 and (net not in order or net == "vss" and order[-1] != "vss"):
            order.append(net)
    start = {}
    for k, net in enumerate(order):
        x = -2.0 - k * TRUNK_PITCH
        ys = [y for one, y, _ in lines if one == net]
        vwire(cell, "metal4", x, min(ys) - 0.3, max(ys) + 0.3, TRUNK_WIDTH)
        for y in ys:
            via(cell, "metal3", "metal4", x - TRUNK_WIDTH / 2, y - 0.3, x + TRUNK_WIDTH / 2, y + 0.3)
        start[net] = x - TRUNK_WIDTH / 2
    # The trim lines span the whole block, so that the top joins them edge
    # to edge.
    outline = cell.dbbox()
    for net in TRIM_PORTS:
        start[net] = outline.left
    spans = {}
    for net, y, end in lines:
        spans[net, y] = (start.get(net, 0.0), outline.right if net in TRIM_PORTS else max(end, start.get(net, 0.0) + 1.0))
        hwire(cell, "metal3", *spans[net, y], y, 0.6)

    ports = {}
    for net in BIQUAD_PORTS:
        _, y, end = max((line for line in lines if line[0] == net), key=lambda line: spans[line[0], line[1]][1])
        ports[net] = ("metal3", spans[net, y][1] - 0.5, y)
    CHANNEL_LINES[name] = {side: [(net, y, *spans[net, y]) for net, y, _ in found]
                           for side, found in (("lower", lower), ("upper", upper))}
    return cell, ports


# ======================================================================
# Bias generator
# ======================================================================
# NMOS rows from the bottom (reference N units, core pair, cascodes and
# single devices), then the PMOS rows. The resistor chains stand right of
# the N units, with their lines in a band below them, and the capacitors
# right of the core pair.

BIAS_PORTS = ("vdd", "vss", "nbias", "pbias", "pcas", "ncas", "vcm")


def segments(size):
    """(w, l) of one segment and the count, for an rppd of the given w, l and segments."""
    width, length, count = size
    return (width, round((length - (count - 1) * 2 * RPPD_HEAD) / count / GRID) * GRID), count


def single_row(cell, kind, devices, x0, y0):
    """Single devices side by side, from [(key, size)]."""
    row, x = [], x0
    for key, size in devices:
        row += unit_row(cell, kind, size, [key], x, y0)
        x = row[-1].active.right + 3.0
    return row


def bias():
    cell = LAYOUT.create_cell("lavbiq_bias")
    wiring = Channels(cell)
    reference_nets = {"a": ("nbias", "nbias", "vss"), "t": ("pbt", "nbias", "vss"), "s": ("pbs", "nbias", "vss"),
                      "p": ("pcas", "nbias", "vss"), "d": ("vss", "vss", "vss")}
    core_nets = {"a": ("ng", "ng", "vss"), "b": ("d2", "ng", "rb"), "d": ("vss", "vss", "vss")}
    nmos_nets = {"a": ("nc", "nc", "ng"), "b": ("pg", "nc", "d2"), "v": ("vcm", "vcm", "tdrain"),
                 "t": ("pbias", "vcm", "pbt"), "d": ("vss", "vss", "vss"),
                 "sc": ("pbias", "ncas", "pbs"), "nc": ("ncas", "ncas", "vss"), "dn": ("su", "ng", "vss"),
                 "kick": ("pg", "su", "vss"), "rdn": ("run", "vdd", "vss")}
    pmos_nets = {"m": ("nc", "pg", "vdd"), "g": ("pg", "pg", "vdd"), "r": ("run", "pg", "vdd"),
                 "n": ("nbias", "pg", "vdd"), "v": ("vcm", "pg", "vdd"), "c": ("ncas", "pg", "vdd"),
                 "b": ("pbf", "pbias", "vdd"), "q": ("pca", "pca", "vdd"), "d": ("vdd", "vdd", "vdd"),
                 "pc": ("pbias", "pcas", "pbf"), "up1": ("su1", "run", "vdd"), "up2": ("su2", "run", "su1"),
                 "up3": ("su3", "run", "su2"), "up4": ("su", "run", "su3")}

    # reference N units, resistor chains beside them
    below = wiring.band([], ["rb", "vss", "pca", "pcas", "tdrain"])
    rows, band = rail_rows(cell, wiring, "nmos", BIAS_N_UNIT, BIAS_N_ORDER, reference_nets, "vss",
                           upper=["vss", "rb", "vcm", "su", "vdd"])
    x = max(device.active.right for row in rows for device in row) + 4.0
    y = rows[0][0].active.bottom
    for size, (first, last) in ((BIAS_RB, ("rb", "vss")), (BIAS_PCAS_DROP, ("pca", "pcas")),
                                (BIAS_TAIL_DRAIN, ("tdrain", "vss"))):
        segment, count = segments(size)
        start, end = resistor_chain(cell, segment, count, x, y, pitch=segment[0] + 1.0)
        for net, (head_x, head_y) in ((first, start), (last, end)):
            wiring.rise(net, head_x, head_y, "metal1", 0.15, below["upper", net])
        x += count * (segment[0] + 1.0) + 2.0

    # core pair, sources on vss and rb, capacitors beside it
    for k, order in enumerate(BIAS_CORE_ORDER):
        wiring.y += 1.85
        core = unit_row(cell, "nmos", BIAS_CORE, order, 0, wiring.y)
        rail_taps(cell, wiring, "nmos", core, "vss", joined=False)
        rise_sources(wiring, core, core_nets, band)
        if k == 0:
            x = core[-1].active.right + 4.0
            for side, top_net, bottom_net in ((BIAS_VCM_CAP, "vcm", "vss"), (BIAS_KICK_CAP, "su", "vdd")):
                offsets = TERMINALS["down"] if side > 2 * TERMINALS["down"][1] else (1.2, side - 1.2)
                for net, pad_x, pad_y in mim(cell, x, wiring.y, side, side, top_net, bottom_net, "down", *offsets):
                    wiring.rise(net, pad_x, pad_y, "metal4", 0.3, band["upper", net])
                x += side + 3.0
        wiring.y = row_top(core)
        upper = ["ng", "d2", "tdrain", "pbt", "pbs", "vss"] if k == len(BIAS_CORE_ORDER) - 1 else ["vss", "rb"]
        band = wiring.band(row_nets(core, core_nets), upper)
        rise_row(wiring, core, core_nets, band)

    # core cascodes, vcm replica pair, pbias tail cascode and the short single devices
    wiring.y += 1.85
    devices = unit_row(cell, "nmos", BIAS_CORE, BIAS_CASCODE_ORDER, 0, wiring.y)
    devices += single_row(cell, "nmos", BIAS_N_SINGLES, devices[-1].active.right + 3.0, wiring.y)
    rail_taps(cell, wiring, "nmos", devices, "vss", joined=False)
    rise_sources(wiring, devices, nmos_nets, band)
    wiring.y = row_top(devices)
    band = wiring.band(row_nets(devices, nmos_nets), [])
    rise_row(wiring, devices, nmos_nets, band)

    # run pull-down
    wiring.y += 1.85
    devices = unit_row(cell, "nmos", BIAS_RUN_PULL_DOWN, ["rdn"], 0, wiring.y)
    rail_taps(cell, wiring, "nmos", devices, "vss")
    wiring.y = row_top(devices)
    band = wiring.band(row_nets(devices, nmos_nets), [])
    rise_row(wiring, devices, nmos_nets, band)

    # P units with the pull-up chain beside them, wells on vdd
    well_bottom, rows = wiring.y, []
    for k, order in enumerate(BIAS_P_ORDER):
        wiring.y += 2.5 if k == 0 else 1.85
        units = unit_row(cell, "pmos", BIAS_P_UNIT, order, 0, wiring.y)
        chain = unit_row(cell, "pmos", BIAS_PULL_UP, [f"up{k + 1}"], units[-1].active.right + 3.0, wiring.y)
        rail_taps(cell, wiring, "pmos", units, "vdd")
        rail_taps(cell, wiring, "pmos", chain, "vdd", joined=k == 0)
        if k > 0:
            rise_sources(wiring, chain, pmos_nets, band)
        wiring.y = row_top(units + chain)
        band = wiring.band(row_nets(units + chain, pmos_nets), ["su1"] if k == 0 else ["pbf", "su2", "su3"])
        rise_row(wiring, units + chain, pmos_nets, band)
        rows.append(units + chain)

    # pcas cascode of the pbias reference and the rest of the chain
    wiring.y += 1.85
    devices = single_row(cell, "pmos", [("pc", BIAS_PBIAS_CASCODE), ("up3", BIAS_PULL_UP), ("up4", BIAS_PULL_UP)],
                         0, wiring.y)
    rail_taps(cell, wiring, "pmos", devices, "vdd", joined=False)
    rise_sources(wiring, devices, pmos_nets, band)
    wiring.y = row_top(devices)
    band = wiring.band(row_nets(devices, pmos_nets), [])
    rise_row(wiring, devices, pmos_nets, band)
    nwell(cell, rows + [devices], well_bottom)

    # Inner nets take the trunks next to the rows, and the ports the outer ones.
    order = ["ng", "rb", "d2", "nc", "pg", "pbt", "pbs", "tdrain", "run", "su", "su1", "su2", "su3", "pbf",
             "pca", "vss", "nbias", "pbias", "pcas", "ncas", "vcm", "vdd"]
    ports = wiring.trunks(order, -2.0 - TRUNK_WIDTH / 2)
    return cell, [(net, port) for net, port in ports if net in BIAS_PORTS]


# ======================================================================
# Filter
# ======================================================================
# The bias, biquad A and biquad B stand in a row. The biquads have one
# floor plan, so each channel line of A meets B's line of the same net at
# the same height, and the shared nets run straight across the corridor
# between them. The bias stands left of A above A's channel lines, which
# run on under it to its trunks. The corridor also takes lo, vcm and the
# supply rails up to the pins on the top edge. The inputs run under the
# bias to the left edge and the outputs leave B on the right, each pair
# between its own vss shields. The trim bus crosses both biquads and, with
# the bias lines that the tuning master takes, leaves at the left edge.

MASTER_LINES = ("nbias", "pbias", "pcas", "ncas")
FILTER_PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "lo", "vcm") + TRIM_PORTS + MASTER_LINES

# Channel positions (LOWER_LINES, UPPER_LINES) carried across the corridor:
# the vss shields below and above the pair from A to B, then the bias
# lines, supplies and trim bus, from the last lower vss to the first upper
# one.
TRIM_LINES = list(range(19, 19 + TRIM_BITS))
ACROSS = {"lower": [0, 9, 13, 14, 15, 16, 17, 18] + TRIM_LINES, "upper": [0, 1, 2, 3, 4, 5]}
# From A's outputs to B's inputs, positions in the lower channel
MIDDLE = [(7, 1), (8, 2)]
# Each pin pair with its shields, positions in the lower channel of A and
# in the upper channel of B
INPUTS = [0, 1, 2, 3]
OUTPUTS = [15, 16, 17, 18]
# The bias's ports and A's lines that they land on
BIAS_LANDINGS = {"nbias": ("lower", 14), "pbias": ("lower", 15), "pcas": ("lower", 16), "ncas": ("lower", 17),
                 "vdd": ("lower", 18), "vcm": ("upper", 2), "vss": ("upper", 5)}
RAIL_WIDTH = 4.0
CORRIDOR = 26.0             # from A to B
GAP_ABOVE_LINES = 4.0       # from the highest line under the bias to the bias


def filter_top():
    cell = LAYOUT.create_cell("lavbiq")
    first, _ = biquad("lavbiq_biquad_a", **BIQUADS["lavbiq_biquad_a"])
    second, _ = biquad("lavbiq_biquad_b", **BIQUADS["lavbiq_biquad_b"])
    core, core_ports = bias()
    lines_a, lines_b = CHANNEL_LINES["lavbiq_biquad_a"], CHANNEL_LINES["lavbiq_biquad_b"]
    if any([line[:2] for line in lines_a[side]] != [line[:2] for line in lines_b[side]] for side in lines_a):
        raise ValueError("the biquads' channel lines differ, so they cannot be joined straight across")
    carried = {lines_a[side][k][0] for side, positions in ACROSS.items() for k in positions}
    pairs = [(lines_a["lower"][output][0], lines_b["lower"][middle][0]) for output, middle in MIDDLE]
    trims = [lines_a["lower"][k][0] for k in TRIM_LINES]
    if not carried <= {"vss", "vdd", "lo", *BIAS_PORTS, *TRIM_PORTS} or pairs != [("outp", "inp"), ("outn", "inn")] \
            or trims != list(TRIM_PORTS):
        raise ValueError("the carried lines are not the shared nets and the pair from A to B")

    # placement
    box_a, box_b, box_core = first.dbbox(), second.dbbox(), core.dbbox()
    under = max(lines_a[side][k][1] for side, k in BIAS_LANDINGS.values())
    core_x, core_y = -box_core.left, under + GAP_ABOVE_LINES - box_core.bottom
    place(cell, core, core_x, core_y)
    ax = core_x + box_core.right + BLOCK_GAP - box_a.left
    place(cell, first, ax, 0)
    right_a = ax + box_a.right
    bx = right_a + CORRIDOR - box_b.left
    place(cell, second, bx, 0)
    right, top = bx + box_b.right, max(box_a.top, box_b.top, core_y + box_core.top)

    # shared lines
    for side, positions in ACROSS.items():
        for k in positions:
            _, y, _, end = lines_a[side][k]
            hwire(cell, "metal3", ax + end - 0.5, bx + lines_b[side][k][2] + 0.5, y, 0.6)

    # A's outputs to B's inputs, a pair stepping down in the corridor
    step_x = (right_a + bx + box_b.left) / 2 - LINE_PITCH / 2
    for (output, middle), x in zip(MIDDLE, (step_x, step_x + LINE_PITCH)):
        _, high, _, end = lines_a["lower"][output]
        _, low, start, _ = lines_b["lower"][middle]
        hwire(cell, "metal3", ax + end - 0.5, x + 0.3, high, 0.6)
        vwire(cell, "metal3", x, low - 0.3, high + 0.3, 0.6)
        hwire(cell, "metal3", x - 0.3, bx + start + 0.5, low, 0.6)

    # inputs and outputs to the edges
    ports = {}
    for k in INPUTS:
        net, y, start, _ = lines_a["lower"][k]
        hwire(cell, "metal3", 0, ax + start + 0.5, y, 0.6)
        if net != "vss":
            ports[net] = ("metal3", 0.5, y)
    for k in OUTPUTS:
        net, y, _, end = lines_b["upper"][k]
        hwire(cell, "metal3", bx + end - 0.5, right, y, 0.6)
        if net != "vss":
            ports[net] = ("metal3", right - 0.5, y)

    # trim bus under the bias to the left edge
    for k in TRIM_LINES:
        net, y, start, _ = lines_a["lower"][k]
        hwire(cell, "metal3", 0, ax + start + 0.5, y, 0.6)
        ports[net] = ("metal3", 0.5, y)

    # A's lines on under the bias, and its trunks down onto them. The lines
    # that the tuning master takes run on to the left edge.
    for net, (_, x, y) in core_ports:
        _, line_y, start, _ = lines_a[BIAS_LANDINGS[net][0]][BIAS_LANDINGS[net][1]]
        if net in MASTER_LINES:
            hwire(cell, "metal3", 0, ax + start + 0.5, line_y, 0.6)
            ports[net] = ("metal3", 0.5, line_y)
        else:
            hwire(cell, "metal3", core_x + x - TRUNK_WIDTH / 2, ax + start + 0.5, line_y, 0.6)
        vwire(cell, "metal4", core_x + x, line_y - 0.3, core_y + y, TRUNK_WIDTH)
        via(cell, "metal3", "metal4", core_x + x - TRUNK_WIDTH / 2, line_y - 0.3, core_x + x + TRUNK_WIDTH / 2, line_y + 0.3)

    # lo and vcm up the corridor
    x = right_a + 3.0
    for net in ("lo", "vcm"):
        line_y = next(y for one, y, _, _ in lines_a["upper"] if one == net)
        vwire(cell, "metal4", x, line_y - 0.3, top, TRUNK_WIDTH)
        via(cell, "metal3", "metal4", x - TRUNK_WIDTH / 2, line_y - 0.3, x + TRUNK_WIDTH / 2, line_y + 0.3)
        ports[net] = ("metal4", x, top - 0.5)
        x += TRUNK_PITCH

    # supply rails on Metal5, each landing on every carried line of its net
    # above the pair
    x += 2.0 + RAIL_WIDTH / 2
    for net in ("vss", "vdd"):
        ys = [lines_a[side][k][1] for side, positions in ACROSS.items() for k in positions
              if lines_a[side][k][0] == net and lines_a[side][k][1] > lines_a["lower"][MIDDLE[-1][0]][1]]
        vwire(cell, "metal5", x, min(ys) - 0.3, top, RAIL_WIDTH)
        for y in ys:
            stack(cell, "metal3", "metal5", x - RAIL_WIDTH / 2, y - 0.3, x + RAIL_WIDTH / 2, y + 0.3)
        ports[net] = ("metal5", x, top - 0.5)
        x += RAIL_WIDTH + 2.0
    if x - RAIL_WIDTH / 2 > bx + box_b.left - 1.0:
        raise ValueError("the corridor is too narrow for its lines and rails")

    return cell, [(net, ports[net]) for net in FILTER_PORTS]


# ======================================================================
# Output
# ======================================================================

def rppd_blocks(cell):
    """EXTBlock over every rppd body, since Magic's GDS leaves it out."""
    bodies = db.Region(cell.begin_shapes_rec(layer("polyres")))
    cell.shapes(layer("extblock")).insert(bodies.sized(snap(0.2)))


def main():
    # KLayout's -rd name=value arrives as a global variable.
    settings = globals()
    name = settings.get("cell") or "lavbiq_biquad_b"
    bank = "bank" + str(settings.get("bank") or "1")
    builders = {"lavbiq_capbank": lambda: capbank(bank), "lavbiq_capacitors": capacitor_block,
                "lavbiq_cmfb": cmfb, "lavbiq_gm": gm, "lavbiq_bias": bias,
                "lavbiq_biquad_a": lambda: biquad("lavbiq_biquad_a", **BIQUADS["lavbiq_biquad_a"]),
                "lavbiq_biquad_b": lambda: biquad("lavbiq_biquad_b", **BIQUADS["lavbiq_biquad_b"]),
                "lavbiq": filter_top}
    top, ports = builders[name]()
    for net, (metal, x, y) in dict(ports).items():
        label(top, metal, x, y, net)
    rppd_blocks(top)
    path = settings.get("out") or f"build/gds/{name}.gds"
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    LAYOUT.write(path, options)
    print(f"wrote {path} ({top.dbbox().width():.1f} x {top.dbbox().height():.1f} um)")


main()
