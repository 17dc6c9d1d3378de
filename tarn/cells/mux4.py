# ==============================================================================
# tarn/cells/mux4.py : tl_mux4_1, X = A[S1 S0]
# ==============================================================================

import math
from pathlib import Path

import klayout.db as db

from tarn import floorplan, layers
from tarn.drawing import Drawing
from tarn.euler import read_network
from tarn.library import Assembly, check_height
from tarn.pcells import RULES, PCellError, gate_pad, pin_strap
from tarn.template import TEMPLATE as T, snap_up

NAME = "tl_mux4_1"
SIX_TRACKS = 6
FIVE_TRACKS = 5
SIX_SITES = 29
SCHEMATIC = Path(__file__).resolve().parents[2] / "cells" / f"{NAME}.spice"

FUNCTION = {"X": "(A0*!S0*!S1)+(A1*S0*!S1)+(A2*!S0*S1)+(A3*S0*S1)"}
PINS = {"A0": "input", "A1": "input", "A2": "input", "A3": "input",
        "S0": "input", "S1": "input", "X": "output"}

# ------------------------------------------------------------------------------
# Rows of the cell
# ------------------------------------------------------------------------------

# Narrow devices leave three Metal1 tracks in the N to P gap. Gate contacts sit
# on poly rows beside the Activ and reach the tracks through Cont.
N_WIDTH = 0.30
P_WIDTH = 0.34

# Output inverter as two equal fingers (N 0.90 um and P 1.47 um in all), the
# widest the six-track bands hold. Two fingers put VSS on both ends of the
# stage, so it shares a diffusion with an inverter on each side.
FINGERS = {"TREE_B": (0.45, 0.735)}

TRACKS = {"T1": (0.79, 0.95), "T2": (1.13, 1.34), "T3": (1.52, 1.68)}
POLY_ROWS = {"L": (0.70, 0.83), "U": (1.65, 1.78)}
CONTACT_Y = {"L": 0.87, "M": 1.235, "U": 1.60}

# Via1 centres on the pads and tracks, bottom to top
LEVELS = {"NP": 0.48, "T1": 0.87, "T2": 1.235, "T3": 1.60, "PP": 2.02}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# One entry a site column: a diffusion ("D", n net, p net), a gate ("G", n
# gate, p gate) or a column left free for routing ("E", None, None). The
# order and the routing of columns 0 to 19 came from a feasibility search run
# outside the library, and are written here as the cell's declared tracks and
# columns. Columns 20 to 28 hold the S1 inverter, the output fingers and the
# TREE inverter, in the order that leaves TREE the only net over the fingers.
COLUMNS = [
    ("D", "LOW", "LOW"),
    ("G", "S0_B", "S0"),
    ("D", "A0", "A0"),
    ("D", "A2", "A2"),
    ("G", "S0_B", "S0"),
    ("D", "HIGH", "HIGH"),
    ("D", "VSS", "VDD"),
    ("E", None, None),
    ("G", "S0", "S0"),
    ("D", "S0_B", "S0_B"),
    ("D", "HIGH", "HIGH"),
    ("G", "S0", "S0_B"),
    ("D", "A3", "A3"),
    ("D", "A1", "A1"),
    ("G", "S0", "S0_B"),
    ("D", "LOW", "LOW"),
    ("G", "S1_B", "S1"),
    ("D", "TREE", "TREE"),
    ("G", "S1", "S1_B"),
    ("D", "HIGH", "HIGH"),
    ("D", "S1_B", "S1_B"),
    ("G", "S1", "S1"),
    ("D", "VSS", "VDD"),
    ("G", "TREE_B", "TREE_B"),
    ("D", "X", "X"),
    ("G", "TREE_B", "TREE_B"),
    ("D", "VSS", "VDD"),
    ("G", "TREE", "TREE"),
    ("D", "TREE_B", "TREE_B"),
]

# Routing by site column: poly rows L and U (V joins them at a column), poly
# contacts to T1, T2 or T3, Metal1 tracks, Metal1 at pad height, Metal1 risers
# between levels, Metal2 columns with their Via1, and the pin columns.
#
# The output fingers' Activ reaches T1 and T3 height, so no poly row or L or U
# contact sits beside them. TREE_B takes its contacts on T2, S1 reaches its
# inverter along the lower poly row, and TREE crosses over the fingers on T3
# to a contact beyond its gate.
POLY = [
    ("L", "S0", 8, 14),
    ("U", "S0", 1, 8),
    ("L", "S0_B", 1, 6),
    ("U", "S0_B", 9, 14),
    ("L", "S1", 15, 15),
    ("L", "S1", 18, 21),
    ("U", "S1", 15, 16),
    ("V", "S1", 15, 15),
    ("L", "S1_B", 16, 17),
    ("U", "S1_B", 17, 19),
    ("V", "S1_B", 17, 17),
    ("U", "TREE", 27, 28),
]

CONTACTS = [
    ("U", 4, "S0"),
    ("M", 6, "S0_B"),
    ("U", 9, "S0_B"),
    ("M", 15, "S1"),
    ("M", 18, "S1"),
    ("U", 19, "S1_B"),
    ("U", 28, "TREE"),
    ("M", 23, "TREE_B"),
    ("M", 25, "TREE_B"),
]

TRACKS_USED = [
    ("T1", "LOW", 0, 14),
    ("T2", "LOW", 0, 0),
    ("T3", "LOW", 0, 0),
    ("T2", "HIGH", 8, 10),
    ("T3", "HIGH", 5, 8),
    ("T3", "HIGH", 10, 18),
    ("T3", "S0", 4, 4),
    ("T2", "S0_B", 6, 7),
    ("T3", "S0_B", 9, 9),
    ("T2", "S1", 15, 18),
    ("T3", "S1_B", 19, 20),
    ("T1", "TREE", 18, 21),
    ("T3", "TREE", 21, 28),
    ("T2", "TREE_B", 23, 28),
]

BRIDGES = [
    ("NP", "LOW", 14, 15),
    ("PP", "LOW", 14, 15),
    ("PP", "HIGH", 18, 19),
    ("NP", "S0_B", 7, 9),
    ("PP", "S0_B", 7, 9),
    ("NP", "TREE", 17, 18),
    ("PP", "TREE_B", 27, 28),
]

RISERS = [
    ("LOW", 0, "NP", "PP"),
    ("LOW", 14, "NP", "T1"),
    ("HIGH", 5, "T3", "PP"),
    ("HIGH", 8, "T2", "T3"),
    ("HIGH", 10, "T2", "PP"),
    ("HIGH", 18, "T3", "PP"),
    ("S0_B", 9, "T3", "PP"),
    ("S1_B", 20, "T3", "PP"),
    ("TREE", 18, "NP", "T1"),
    ("TREE", 21, "T1", "T3"),
    ("TREE_B", 28, "NP", "T2"),
]

METAL2 = [
    ("LOW", 14, "T1", "PP", ("T1", "PP")),
    ("HIGH", 5, "NP", "PP", ("NP", "PP")),
    ("HIGH", 10, "NP", "T2", ("NP", "T2")),
    ("HIGH", 19, "NP", "PP", ("NP", "PP")),
    ("S0_B", 7, "NP", "PP", ("NP", "T2", "PP")),
    ("TREE", 17, "NP", "PP", ("NP", "PP")),
    ("S1_B", 20, "NP", "PP", ("NP", "PP")),
    ("TREE_B", 28, "T2", "PP", ("T2", "PP")),
]

PIN_COLUMNS = {
    "A0": (2, "NP", "PP", ("NP", "PP")),
    "A1": (13, "NP", "PP", ("NP", "PP")),
    "A2": (3, "NP", "PP", ("NP", "PP")),
    "A3": (12, "NP", "PP", ("NP", "PP")),
    "S0": (4, "T3", "T3", ("T3",)),
    "S1": (15, "T2", "T2", ("T2",)),
    "X": (24, "NP", "PP", ("NP", "PP")),
}


def column_x(column):
    return T.column_x(column)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def gate_widths(column):
    """N and P width of a gate column, a finger's own where it has one."""
    return FINGERS.get(column[1], (N_WIDTH, P_WIDTH))


def step_room(left, right):
    """Room that a Cont beside an Activ step needs, as EulerPair counts it."""
    if gate_widths(left) == gate_widths(right):
        return 0.0
    return round(2 * max(0.0, RULES["Gat.d"] + RULES["Cnt.c"] - RULES["Cnt.f"]), 3)


def pair_parameters(columns=None):
    """EulerPair parameters with every gate and Cont on a site column.

    One Cont row a diffusion, the top one in a wide P finger, keeps the P pads
    clear of T3. A wide N finger's pad sits higher than the others, so T1
    stays off the fingers.
    """
    columns = COLUMNS if columns is None else columns
    gates = [index for index, column in enumerate(columns) if column[0] == "G"]
    length = RULES["Gat.a"]
    end = RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]
    contacted = 2 * RULES["Cnt.f"] + RULES["Cnt.a"]
    natural = RULES["Cnt.f"] + RULES["Cnt.a"] / 2
    n_gates, p_gates, n_nets, p_nets, spaces, shifts = [], [], [], [], [], []
    previous = None
    for index in gates + [None]:
        first = 0 if previous is None else previous + 1
        last = len(columns) - 1 if index is None else index - 1
        between = [k for k in range(first, last + 1) if columns[k][0] == "D"]
        left_edge = None if previous is None else round(column_x(previous) + length / 2, 3)
        right_edge = None if index is None else round(column_x(index) - length / 2, 3)
        if previous is None:
            only = between[-1]
            n_nets.append(columns[only][1])
            p_nets.append(columns[only][2])
            spaces.append(round(right_edge - end, 3))
            shifts.append(round(column_x(only) - (right_edge - natural), 3))
        elif index is None:
            only = between[0]
            n_nets.append(columns[only][1])
            p_nets.append(columns[only][2])
            spaces.append(round(column_x(last) + T.site_width / 2 - left_edge - end, 3))
            shifts.append(round(column_x(only) - (left_edge + natural), 3))
        elif len(between) == 1:
            only = between[0]
            n_nets.append(columns[only][1])
            p_nets.append(columns[only][2])
            room = step_room(columns[previous], columns[index])
            spaces.append(round(right_edge - left_edge - contacted - room, 3))
            shifts.append(round(column_x(only) - (left_edge + right_edge) / 2, 3))
        else:
            left, right = between[0], between[-1]
            n_nets.append(f"{columns[left][1]}|{columns[right][1]}")
            p_nets.append(f"{columns[left][2]}|{columns[right][2]}")
            spaces.append(round(right_edge - left_edge - 2 * end - RULES["Act.b"], 3))
            shifts.append(f"{round(column_x(left) - (left_edge + natural), 3)}"
                          f"|{round(column_x(right) - (right_edge - natural), 3)}")
        if index is not None:
            n_gates.append(columns[index][1])
            p_gates.append(columns[index][2])
        previous = index
    widths = [gate_widths(columns[index]) for index in gates]
    contacts = ["-" if n == p else "-/-" for n, p in zip(n_gates, p_gates)]
    return {
        "n_gates": " ".join(n_gates), "p_gates": " ".join(p_gates),
        "n_nets": " ".join(n_nets), "p_nets": " ".join(p_nets),
        "n_widths": " ".join(f"{n:g}" for n, _ in widths), "p_widths": " ".join(f"{p:g}" for _, p in widths),
        "spaces": " ".join(f"{value:g}" for value in spaces),
        "shifts": " ".join(str(value) for value in shifts),
        "contacts": " ".join(contacts), "rows": 1, "bare": "-",
    }


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def level_span(level):
    """Metal1 y span of a level at a column: a pad, or a track."""
    if level == "NP":
        return (0.35, 0.61)
    if level == "PP":
        return (1.89, 2.15)
    return TRACKS[level]


def draw_poly(draw):
    half = RULES["Gat.a"] / 2
    for row, _, first, last in POLY:
        if row == "V":
            draw.box(layers.GATPOLY, column_x(first) - half, POLY_ROWS["L"][0],
                     column_x(first) + half, POLY_ROWS["U"][1])
            continue
        y0, y1 = POLY_ROWS[row]
        draw.box(layers.GATPOLY, column_x(first) - half, y0, column_x(last) + half, y1)
    pad = RULES["Cnt.a"] + 2 * RULES["Cnt.d"]
    for row, column, _ in CONTACTS:
        x, y = column_x(column), CONTACT_Y[row]
        draw.square(layers.GATPOLY, x, y, pad)
        draw.square(layers.CONT, x, y, RULES["Cnt.a"])
        if row == "M":
            draw.box(layers.GATPOLY, x - half, POLY_ROWS["L"][0], x + half, y)


def draw_metal1(draw):
    reach = RULES["Cnt.a"] / 2 + RULES["M1.c1"]
    half = RULES["M1.a"] / 2
    for track, _, first, last in TRACKS_USED:
        y0, y1 = TRACKS[track]
        draw.box(layers.METAL1, column_x(first) - reach, y0, column_x(last) + reach, y1)
    for level, _, first, last in BRIDGES:
        y0, y1 = level_span(level)
        draw.box(layers.METAL1, column_x(first) - half, y0, column_x(last) + half, y1)
    for _, column, low, high in RISERS:
        draw.box(layers.METAL1, column_x(column) - half, level_span(low)[0],
                 column_x(column) + half, level_span(high)[1])


def draw_metal2(draw):
    via = RULES["V1.a"]
    along = via / 2 + RULES["V1.c1"]
    across = via / 2 + RULES["V1.c"]
    width = T.pin_width / 2
    cap = via / 2 + RULES["Mn.c1"]
    least = RULES["Mn.d"] / T.pin_width
    for net, column, low, high, vias in METAL2 + [(net, *entry) for net, entry in PIN_COLUMNS.items()]:
        pinned = net in PIN_COLUMNS
        x = column_x(column)
        y0, y1 = LEVELS[low] - cap, LEVELS[high] + cap
        if y1 - y0 < least:
            grow = (least - (y1 - y0)) / 2
            y0, y1 = y0 - grow, y1 + grow
        if not pinned:
            draw.box(layers.METAL2, x - width, round(y0, 3), x + width, round(y1, 3))
        for level in vias:
            y = LEVELS[level]
            draw.square(layers.VIA1, x, y, via)
            draw.box(layers.METAL1, x - along, y - across, x + along, y + across)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def tidy_metal1(layout, top):
    """Fills Metal1 notches under M1.b and grows islands under M1.d into free room.

    Shapes of different nets already keep M1.b, so closing the layer by just
    under half of M1.b joins only pieces of one net.
    """
    index = layout.layer(*layers.METAL1)
    dbu = layout.dbu
    half = int(round(RULES["M1.b"] / 2 / dbu)) - 1
    region = db.Region(top.shapes(index)).merged()
    region = region.sized(half, half, 2).sized(-half, -half, 2).merged()
    least = RULES["M1.d"] / dbu / dbu
    space = int(round(RULES["M1.b"] / dbu))
    pieces = [db.Region(polygon) for polygon in region.each()]
    for number, piece in enumerate(pieces):
        if piece.area() >= least:
            continue
        others = db.Region()
        for other, shape in enumerate(pieces):
            if other != number:
                others += shape
        box = piece.bbox()
        trials = [(left, right, down, up) for grow in range(0, 400, 10) for rise in range(0, 60, 10)
                  for left, right in ((0, grow), (grow, 0), (grow, grow))
                  for down, up in ((0, rise), (rise, 0), (rise, rise))]
        trials.sort(key=lambda trial: sum(trial))
        for left, right, down, up in trials:
            trial = (db.Region(db.Box(box.left - left, box.bottom - down, box.right + right, box.top + up))
                     + piece).merged()
            if (trial.area() >= least and others.interacting(trial.sized(1)).is_empty()
                    and others.separation_check(trial, space).is_empty()):
                pieces[number] = trial
                break
    fixed = db.Region()
    for piece in pieces:
        fixed += piece
    top.shapes(index).clear()
    top.shapes(index).insert(fixed.merged())


def strap(cells, net, column, low, high, vias):
    """Pin bar over a Metal2 column of its net, landed on the lowest via."""
    cap = RULES["V1.a"] / 2 + RULES["Mn.c1"]
    overhang = (T.pin_length - T.track_pitch) / 2
    track = math.floor((LEVELS[low] - cap + overhang) / T.track_pitch + 1e-6) * T.track_pitch
    length = max(T.pin_length, round(LEVELS[high] + cap - (track - overhang), 3))
    cells.place("PinStrap", {"net": net, "column": column, "landing_y": LEVELS[low], "length": length},
                flatten=True)


def build(layout):
    check_height(NAME, FIVE_TRACKS, SIX_TRACKS)
    if T.tracks == FIVE_TRACKS:
        return build_five(layout)
    top = layout.create_cell(NAME)
    cells = Assembly(layout, top)
    draw = Drawing(layout, top)
    cells.place("RowFrame", {"sites": SIX_SITES}, flatten=True)
    cells.place("EulerPair", pair_parameters(), flatten=True)
    draw_poly(draw)
    draw_metal1(draw)
    draw_metal2(draw)
    tidy_metal1(layout, top)

    # Pins, the select straps each in a statement of its own
    for net in ("A0", "A1", "A2", "A3", "X"):
        strap(cells, net, *PIN_COLUMNS[net])
    strap(cells, "S0", *PIN_COLUMNS["S0"])
    strap(cells, "S1", *PIN_COLUMNS["S1"])
    return cells.finish()


# ------------------------------------------------------------------------------
# Five tracks, for the height study
# ------------------------------------------------------------------------------

# At five tracks the gap holds two Metal1 tracks, LOW and TREE on the lower
# one and HIGH on the upper one, so the select nets run in poly. Transmission
# gates of one polarity share two poly bars in the gap (N gates on the lower
# bar, P gates on the upper one). Between the two polarities of each select a
# diffusion break leaves a field, where the select crosses over to the other
# bar in poly and its complement crosses under it through Metal1 at the
# contact rows and a Metal2 column, which leaves both tracks free. Every
# diffusion net that the N and P rows share crosses the gap on Metal2.
# The column order comes from tarn/floorplan.py, which searches the
# schematic's transmission gates and inverters for the order of fewest breaks
# that keeps to the gap's two Metal1 tracks. Each column is named here as the
# floor plan below knows it. The output inverter is wider than the bands, so
# the search draws it as three equal fingers in each row, which lvs merges.
# Its N fingers come to 0.30 um, which lets their gate contacts on the lower
# track keep Gat.d from the N Activ.
LABELS = {
    "XMN0": ("INV0",), "XMN1": ("INV1",), "XMN2": ("TG0",), "XMN3": ("TG1",),
    "XMN4": ("TG2",), "XMN5": ("TG3",), "XMN6": ("TG6",), "XMN7": ("TG7",),
    "XMN8": ("INV8",), "XMN9": ("INV9", "INV9B", "INV9C"),
}
OUTPUT_FINGERS = LABELS["XMN9"]


def five_floorplan(path=SCHEMATIC):
    """Columns as (name, N gate, P gate), their (N, P) widths, and the diffusion nets
    at each boundary, N row then P row, a|b at a break."""
    plan = floorplan.place(path, NAME)
    columns, widths, nets = [], {}, []
    slots = plan.placement.columns
    for index, (column, unit) in enumerate(zip(slots, plan.units)):
        if column.n.device.name not in LABELS or unit.finger > len(LABELS[column.n.device.name]):
            raise PCellError(f"{NAME}: tarn/floorplan.py places {column.n.device.name} finger {unit.finger}, "
                             f"which the five-track plan does not name")
        name = LABELS[column.n.device.name][unit.finger - 1]
        columns.append((name, column.n.gate, column.p.gate))
        widths[name] = (column.n.device.width, column.p.device.width)
        before = slots[index - 1] if index else None
        nets.append(tuple(boundary(before and before.slot(row), column.slot(row)) for row in "np"))
    nets.append((slots[-1].n.right, slots[-1].p.right))
    return tuple(columns), widths, tuple(nets)


def boundary(left, right):
    if left is None:
        return right.left
    return left.right if left.right == right.left else f"{left.right}|{right.left}"


FIVE_COLUMNS, FIVE_WIDTHS, FIVE_NETS = five_floorplan()


def column_widths(name):
    """N and P width of a column of the five-track plan."""
    return FIVE_WIDTHS[name]


def five_devices(columns=FIVE_COLUMNS, nets=FIVE_NETS):
    """Drawn transistors as (row, gate, drain and source, width), parallel fingers merged."""
    found = {}
    for index, (name, n_gate, p_gate) in enumerate(columns):
        for row, gate, width in zip("np", (n_gate, p_gate), column_widths(name)):
            side = 0 if row == "n" else 1
            left = nets[index][side].split("|")[-1]
            right = nets[index + 1][side].split("|")[0]
            key = (row, gate, frozenset((left, right)))
            found[key] = found.get(key, []) + [width]
    return [(*key, round(sum(widths), 3)) for key, widths in found.items()]


def check_five_devices(devices, drawn=None):
    """The five-track floor plan must draw exactly the schematic's transistors."""
    drawn = list(five_devices() if drawn is None else drawn)
    for device in devices:
        key = (device.kind, device.gate, frozenset((device.drain, device.source)), device.width)
        if key not in drawn:
            raise PCellError(f"{NAME}: the five-track floor plan places no {device.name} "
                             f"({device.kind}, gate {device.gate}, {device.drain}/{device.source}, "
                             f"{device.width:g} um)")
        drawn.remove(key)
    if drawn:
        row, gate, pair, width = drawn[0]
        raise PCellError(f"{NAME}: the five-track floor plan draws a {row} device on gate {gate} "
                         f"({'/'.join(sorted(pair))}, {width:g} um) that the schematic lacks")


# Cont columns, gates and field columns along the cell, left to right, each
# with the rule distance from the one before: gate to Cont, Cont to Cont
# across a break, a strap beside a gate contact, and in a field the N row
# contact, the select's step between the bars and the P row contact
FIVE_ORDER = (
    ("VSS0", "edge"),
    ("INV0", "gate"),
    ("S0_B", "strap"),
    ("A2", "break"),
    ("TG2", "gate"),
    ("HIGH", "gate"),
    ("A0", "break"),
    ("TG0", "gate"),
    ("LOW", "gate"),
    ("S0_B.down", "into_pad"),
    ("S0.cross", "descend"),
    ("S0_B.up", "climb"),
    ("HIGH.3", "into_pad"),
    ("TG3", "gate"),
    ("A3", "gate"),
    ("A1", "break"),
    ("TG1", "gate"),
    ("LOW.1", "gate"),
    ("TG6", "gate"),
    ("TREE", "gate"),
    ("S1_B.down", "into_pad"),
    ("S1.cross", "descend"),
    ("S1_B.up", "climb"),
    ("HIGH.7", "into_pad"),
    ("TG7", "gate"),
    ("TREE.7", "gate"),
    ("S1_B", "break"),
    ("INV1", "beside"),
    ("VSS1", "gate"),
    ("INV8", "gate"),
    ("TREE_B", "strap"),
    ("X", "break"),
    ("INV9", "gate"),
    ("VSS9", "gate"),
    ("INV9B", "gate"),
    ("X.9", "gate"),
    ("INV9C", "gate"),
    ("VSS.9", "gate"),
)

# Pins on Cont columns, with how far the pin may sit from its Cont (left,
# right). A pin toward a gate must keep its Via1 pads clear of the Cont pads
# on the far side of that gate, and every pin keeps M1.b from the Metal1
# before it at the Cont rows.
FIVE_PINS = {
    "A2": ("A2", -0.2, 0.04),
    "A0": ("A0", -0.2, 0.04),
    "A3": ("A3", -0.04, 0.2),
    "A1": ("A1", -0.2, 0.04),
    "X":  ("X", -0.2, 0.105),
}

# Cont columns whose Metal1 at the N Cont row stands alone under a track, so
# the plan leaves room for it to grow to M1.d along the row
NP_ISLANDS = ("HIGH.3", "A3", "A1", "HIGH.7", "S1_B", "X", "X.9")

# Cont columns whose Metal1 at the N Cont row stands alone with the lower
# track free above it, grown upward to M1.d instead
NP_TALL = ("A2", "HIGH", "A0")

# Metal2 columns moved left off their Cont, as far as the pin before them
# allows, to make room for the next pin
VIA_LEFT = ("HIGH",)

FIVE_GATES = tuple(name for name, _, _ in FIVE_COLUMNS)


def check_five_order(columns=FIVE_COLUMNS, order=FIVE_ORDER):
    """The plan's gates must come in the order that tarn/floorplan.py gives."""
    names = {name for name, _, _ in columns}
    drawn = [name for name, _ in order if name in names]
    wanted = [name for name, _, _ in columns]
    if drawn != wanted:
        raise PCellError(f"{NAME}: the five-track plan draws its gates as {' '.join(drawn)}, "
                         f"but tarn/floorplan.py orders them {' '.join(wanted)}")

# Gate contacts on a common gate sit this far left of the gate line, clear of
# the strap on its right. INV8's contact at the lower track also keeps Gat.b
# from INV1's at the upper one, so it moves less.
ASIDE = {"INV0": 0.135, "INV1": 0.0, "INV8": 0.04, "INV9": 0.0, "INV9B": 0.0, "INV9C": 0.0}


class FivePlan:
    """x of every Cont column, gate, field column and pin at five tracks."""

    def __init__(self, template=T, rules=RULES):
        self.template = template
        half_cont = rules["Cnt.a"] / 2
        pad = gate_pad(rules) / 2
        self.levels = five_levels(template, rules)
        along = rules["V1.a"] / 2 + rules["V1.c1"]
        metal = half_cont + rules["M1.c1"]
        bar_low, bar_high = self.levels["bars"]
        below = bar_low[0] - (self.levels["np"] + pad)
        above = self.levels["pp"] - pad - bar_high[1]
        gaps = {
            "gate": rules["Gat.a"] / 2 + rules["Cnt.f"] + half_cont,
            "break": rules["Cnt.a"] + 2 * rules["Cnt.c"] + rules["Act.b"],
            "beside": max(2 * metal + rules["M1.b"], 2 * pad + rules["Gat.b"],
                          pad + rules["Gat.b"] + rules["Gat.a"] / 2),
            "into_pad": max(half_cont + rules["M1.b"] + metal,
                            half_cont + rules["Cnt.c"] + max(rules["Gat.d"] + pad, rules["Cnt.e"] + half_cont)),
            "descend": pad + beside(below, rules["Gat.b"]) + rules["Gat.a"] / 2,
            "climb": pad + beside(above, rules["Gat.b"]) + rules["Gat.a"] / 2,
        }
        n_pad = rules["Cnt.c"] + rules["Cnt.a"] + rules["M1.c1"]
        island = snap_up(rules["M1.d"] / n_pad)
        self.x, self.pins, self.via = {}, {}, {}
        reference = previous = None
        row = []
        for name, step in FIVE_ORDER:
            if step == "edge":
                x = template.activ_inset + rules["Cnt.c"] + half_cont
            elif step == "beside":
                x = snap_up(max(self.x["S1_B.contact"] + gaps["beside"],
                                reference + half_cont + rules["M1.b"] + metal))
            elif step == "strap":
                x = snap_up(reference + metal - ASIDE[previous] + rules["M1.b"] + rules["M1.a"] / 2)
            else:
                x = snap_up(reference + gaps[step])
            # M1.b from the Metal1 before it at the N Cont row, and room for
            # the Metal1 island of the Cont column before this one
            reach = self.row_metal(name, x, along, metal, half_cont)
            if reach and row and not name.endswith(".cross"):
                x = max(x, snap_up(row[-1][2] + rules["M1.b"] + (x - reach[0])))
                reach = self.row_metal(name, x, along, metal, half_cont)
            if reach and len(row) >= 2 and row[-1][0] in NP_ISLANDS:
                least = row[-2][2] + 2 * rules["M1.b"] + island + (x - reach[0])
                x = max(x, snap_up(least))

            pinned = [net for net, (element, _, _) in FIVE_PINS.items() if element == name]
            for net in pinned:
                _, left, right = FIVE_PINS[net]
                least = max(x + left, row[-1][2] + rules["M1.b"] + along) if row else x + left
                column = math.ceil(least / template.site_width - 0.5 - 1e-9)
                pin = template.column_x(column)
                if pin > x + right + 1e-9:
                    x = round(pin - right, 3)
                self.pins[net] = pin
            self.x[name] = round(x, 3)
            reference = x
            previous = name
            if name == "S1_B":
                self.x["S1_B.contact"] = snap_up(max(x - half_cont - metal,
                                                     self.x["TG7"] + pad + rules["Gat.b"] + rules["Gat.a"] / 2))
            if name in VIA_LEFT:
                before = [pin for pin in self.pins.values() if pin < x]
                self.via[name] = snap_up(max(row[-1][2] + rules["M1.b"] + along,
                                             max(before) + template.pin_width + rules["Mn.b"],
                                             x - half_cont - along))
            reach = self.row_metal(name, x, along, metal, half_cont)
            if reach:
                row.append((name, *reach))

            # Select pins beside their inverters' gates
            if name == "INV1":
                self.pins["S1"] = self.select_pin(self.x["S1_B"] + max(
                    half_cont + rules["M1.b"] + along, template.pin_width + rules["Mn.b"]))
            if name == "TREE_B":
                least = self.pins["S1"] + along + rules["M1.b"] + rules["M1.a"] / 2
                if self.x[name] < least - 1e-9:
                    self.x[name] = snap_up(least)
                    reference = self.x[name]
        self.pins["S0"] = template.column_x(0)
        self.row = row
        self.island = island

        # Cell edge past the last Cont and the X pin
        right = max(self.x["VSS.9"] + half_cont + rules["Cnt.c"] + template.activ_inset,
                    self.pins["X"] + template.pin_width / 2 + template.metal2_inset,
                    self.pins["X"] + along + template.metal1_inset)
        self.sites = math.ceil(right / template.site_width - 1e-9)
        self.width = round(self.sites * template.site_width, 3)

    def row_metal(self, name, x, along, metal, half_cont):
        """Left and right edge of an element's Metal1 at the N Cont row, or None."""
        if name in FIVE_GATES or name.endswith(".up"):
            return None
        if name.endswith(".down"):
            return (x - metal, x + metal)
        pinned = [self.pins[net] for net, (element, _, _) in FIVE_PINS.items()
                  if element == name and net in self.pins]
        centre = pinned[0] if pinned else self.via.get(name, x)
        if (pinned or name in FIVE_METAL2) and name not in N_STRETCHED:
            return (min(x - half_cont, centre - along), max(x + half_cont, centre + along))
        return (x - half_cont, x + half_cont)

    def select_pin(self, least):
        column = math.ceil(least / self.template.site_width - 0.5 - 1e-9)
        return self.template.column_x(column)


def beside(rise, space):
    """Horizontal room for a space between two boxes that are rise apart vertically."""
    return math.sqrt(max(0.0, space * space - rise * rise))


def five_levels(template=T, rules=RULES):
    """y of the contact rows, the two Metal1 tracks and the two poly bars in the gap."""
    cont = rules["Cnt.a"]
    np = round(template.nact_bottom + rules["Cnt.c"] + cont / 2, 3)
    pp = round(template.pact_top - rules["Cnt.c"] - cont / 2, 3)
    n_top = round(template.nact_bottom + N_WIDTH, 3)
    p_bottom = round(template.pact_top - P_WIDTH, 3)
    n_pad = np + cont / 2 + rules["M1.c1"]
    p_pad = pp - cont / 2 - rules["M1.c1"]
    low = round(n_pad + rules["M1.b"] + rules["M1.a"] / 2, 3)
    away = max(rules["Cnt.e"] + cont / 2, rules["Gat.d"] + gate_pad(rules) / 2)
    high = round(p_bottom - away, 3)
    across = rules["V1.a"] / 2 + rules["V1.c"]
    high_via = round(p_pad - rules["M1.b"] - across, 3)
    low_via = round(high - rules["M1.a"] / 2 - rules["M1.b"] - across, 3)
    if high - low < rules["M1.a"] + rules["M1.b"] - 1e-9:
        raise PCellError(f"{NAME}: the gap holds fewer than two Metal1 tracks")
    if high_via - across < low + rules["M1.a"] / 2 + rules["M1.b"] - 1e-9:
        raise PCellError(f"{NAME}: a Via1 on the upper track comes too close to the lower track")
    lower = (round(n_top + rules["Gat.d"], 3), round(n_top + rules["Gat.d"] + rules["Gat.a"], 3))
    upper = (round(p_bottom - rules["Gat.d"] - rules["Gat.a"], 3), round(p_bottom - rules["Gat.d"], 3))
    return {"np": np, "pp": pp, "low": low, "high": high, "low_via": low_via, "high_via": high_via,
            "bars": (lower, upper)}


# Cont columns at each boundary, one at a shared diffusion and two at a break
FIVE_CONTS = (
    ("VSS0",), ("S0_B", "A2"), ("HIGH", "A0"), ("LOW", "HIGH.3"), ("A3", "A1"), ("LOW.1",),
    ("TREE", "HIGH.7"), ("TREE.7", "S1_B"), ("VSS1",), ("TREE_B", "X"), ("VSS9",), ("X.9",), ("VSS.9",),
)

# Nets that cross the gap on a Metal2 column, at their Cont or field column.
# Where a Cont pad is stretched to its track, the Via1 at that end sits on
# the track, so that the Cont row beside a field holds only the Cont pad.
FIVE_METAL2 = ("HIGH", "LOW", "S0.cross", "HIGH.3", "LOW.1", "TREE", "S1.cross", "TREE.7", "HIGH.7", "S1_B",
               "X.9")
N_STRETCHED = ("LOW", "LOW.1", "TREE", "TREE.7")
P_STRETCHED = ("HIGH", "HIGH.3", "HIGH.7", "S1_B")
HIGH_VIAS = ("HIGH", "HIGH.3", "HIGH.7")

# The second X diffusion reaches the X pin along the upper track, which is
# free past the S1 pin, through a Via1 on each Metal2 column
X_VIAS = ("X", "X.9")


def number(value):
    return f"{round(value, 3) or 0.0:.3f}"


def five_pair_parameters(plan, rules=RULES):
    """EulerPair parameters that put every gate and Cont where the plan has it."""
    gates = [plan.x[name] for name, _, _ in FIVE_COLUMNS]
    origin = plan.template.activ_inset
    length = rules["Gat.a"]
    end = rules["Cnt.c"] + rules["Cnt.a"] + rules["Cnt.f"]
    contacted = 2 * rules["Cnt.f"] + rules["Cnt.a"]
    natural = length / 2 + rules["Cnt.f"] + rules["Cnt.a"] / 2
    spaces, shifts = [], []
    for boundary, conts in enumerate(FIVE_CONTS):
        if boundary == 0:
            spaces.append(gates[0] - length / 2 - origin - end)
            shifts.append(number(plan.x[conts[0]] - (gates[0] - natural)))
        elif boundary == len(gates):
            spaces.append(0.0)
            shifts.append(number(plan.x[conts[0]] - (gates[-1] + natural)))
        else:
            need = gates[boundary] - gates[boundary - 1] - length
            if len(conts) == 2:
                spaces.append(need - 2 * end - rules["Act.b"])
                shifts.append(number(plan.x[conts[0]] - (gates[boundary - 1] + natural)) + "|"
                              + number(plan.x[conts[1]] - (gates[boundary] - natural)))
            else:
                spaces.append(need - contacted)
                shifts.append(number(plan.x[conts[0]] - (gates[boundary - 1] + gates[boundary]) / 2))
    if any(space < -1e-6 for space in spaces):
        raise PCellError(f"{NAME}: the five-track plan puts two gates closer than their diffusion allows")
    return {
        "n_gates": " ".join(n for _, n, _ in FIVE_COLUMNS),
        "p_gates": " ".join(p for _, _, p in FIVE_COLUMNS),
        "n_nets": " ".join(n for n, _ in FIVE_NETS),
        "p_nets": " ".join(p for _, p in FIVE_NETS),
        "n_widths": " ".join(f"{column_widths(name)[0]:g}" for name, _, _ in FIVE_COLUMNS),
        "p_widths": " ".join(f"{column_widths(name)[1]:g}" for name, _, _ in FIVE_COLUMNS),
        "spaces": " ".join(f"{max(0.0, space):.3f}" for space in spaces),
        "shifts": " ".join(shifts),
        "contacts": " ".join("-" if n == p else "-/-" for _, n, p in FIVE_COLUMNS),
        "pads": "rail", "rows": 1, "bare": "-",
    }


def select_strap(cells, net, x, levels):
    """Select pin bar on the site column at x, landed on the upper track's Via1."""
    column = round((x - T.site_width / 2) / T.site_width)
    cells.place("PinStrap", {"net": net, "column": column, "landing_y": levels["high_via"]}, flatten=True)


def build_five(layout, rules=RULES):
    check_five_devices(read_network(SCHEMATIC, NAME))
    check_five_order()
    plan = FivePlan()
    top = layout.create_cell(NAME)
    cells = Assembly(layout, top)
    draw = Drawing(layout, top)
    cells.place("RowFrame", {"sites": plan.sites}, flatten=True)
    cells.place("EulerPair", five_pair_parameters(plan), T.activ_inset, 0, flatten=True)
    x, pins, levels = plan.x, plan.pins, plan.levels
    gate = {name: x[name] for name, _, _ in FIVE_COLUMNS}

    cont = rules["Cnt.a"]
    half = rules["Gat.a"] / 2
    pad = gate_pad(rules) / 2
    metal = cont / 2 + rules["M1.c1"]
    strap_half = rules["M1.a"] / 2
    along = rules["V1.a"] / 2 + rules["V1.c1"]
    across = rules["V1.a"] / 2 + rules["V1.c"]
    np, pp, low, high = levels["np"], levels["pp"], levels["low"], levels["high"]
    lower, upper = levels["bars"]
    n_bottom, p_top = T.nact_bottom, T.pact_top

    def poly(x0, y0, x1, y1):
        draw.box(layers.GATPOLY, round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))

    def contact(cx, cy):
        draw.square(layers.GATPOLY, cx, cy, 2 * pad)
        draw.square(layers.CONT, cx, cy, cont)
        draw.box(layers.METAL1, round(cx - metal, 3), round(cy - cont / 2, 3),
                 round(cx + metal, 3), round(cy + cont / 2, 3))

    def metal1(x0, y0, x1, y1):
        draw.box(layers.METAL1, round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))

    def track(y, x0, x1):
        metal1(x0, y - strap_half, x1, y + strap_half)

    def via(vx, vy):
        draw.square(layers.VIA1, vx, vy, rules["V1.a"])
        metal1(vx - along, vy - across, vx + along, vy + across)

    # Select crossings in the fields: the select steps from the upper bar to
    # the lower one, its complement leaves the lower bar for a contact at the
    # N Cont row, runs to the P Cont row on Metal2, and joins the upper bar
    def field(select, complement):
        down, cross, up = x[f"{complement}.down"], x[f"{select}.cross"], x[f"{complement}.up"]
        poly(cross - half, lower[0], cross + half, upper[1])
        # Poly filled between each pad and its bar, where a notch would be left
        poly(down - pad, np, down + half, lower[1])
        poly(up - half, upper[0], up + pad, pp)
        contact(down, np)
        contact(up, pp)
        metal1(down - metal, np - across, cross + along, np + across)
        metal1(cross - along, pp - across, up + metal, pp + across)
        return down, cross, up

    # S0 and S0_B
    s0_down, s0_cross, s0_up = field("S0", "S0_B")
    s0_b = gate["INV0"] + pad + rules["Gat.b"] + half
    poly(gate["INV0"] - half, upper[0], s0_cross + half, upper[1])
    poly(s0_cross - half, lower[0], gate["TG1"] + half, lower[1])
    poly(s0_b - pad, lower[0], s0_down + half, lower[1])
    poly(s0_up - half, upper[0], gate["TG1"] + half, upper[1])
    contact(s0_b, low)
    contact(gate["INV0"] - ASIDE["INV0"], high)

    # S1 and S1_B
    s1_down, s1_cross, s1_up = field("S1", "S1_B")
    poly(gate["TG6"] - half, upper[0], s1_cross + half, upper[1])
    poly(s1_cross - half, lower[0], gate["INV1"] + half, lower[1])
    poly(gate["TG6"] - half, lower[0], s1_down + half, lower[1])
    poly(s1_up - half, upper[0], x["S1_B.contact"] + pad, upper[1])
    contact(x["S1_B.contact"], high)
    contact(gate["INV1"] - ASIDE["INV1"], high)

    # Buffer inputs
    contact(gate["INV8"] - ASIDE["INV8"], low)
    for name in OUTPUT_FINGERS:
        contact(gate[name] - ASIDE[name], low)

    # Straps across the gap
    for name in ("S0_B", "TREE_B"):
        metal1(x[name] - cont / 2, n_bottom, x[name] + cont / 2, p_top)

    # Cont pads stretched to their track
    for name in N_STRETCHED:
        metal1(x[name] - cont / 2, n_bottom, x[name] + cont / 2, low + strap_half)
    for name in P_STRETCHED:
        metal1(x[name] - cont / 2, high - strap_half, x[name] + cont / 2, p_top)

    # Tracks
    track(high, pins["S0"] - along, gate["INV0"] - ASIDE["INV0"] + metal)
    track(low, x["S0_B"] - cont / 2, s0_b + metal)
    track(low, x["LOW"] - cont / 2, x["LOW.1"] + cont / 2)
    track(high, x["HIGH"] - cont / 2, x["HIGH.7"] + cont / 2)
    track(low, x["TREE"] - cont / 2, gate["INV8"] - ASIDE["INV8"] + metal)
    track(high, gate["INV1"] - ASIDE["INV1"] - metal, pins["S1"] + along)
    track(low, x["TREE_B"] - cont / 2, gate[OUTPUT_FINGERS[-1]] - ASIDE[OUTPUT_FINGERS[-1]] + metal)
    track(high, pins["X"] - along, x["X.9"] + along)

    # Lone Metal1 at the N Cont row, grown to M1.d between its neighbours
    n_pad_top = np + cont / 2 + rules["M1.c1"]
    for index, (name, left, right) in enumerate(plan.row):
        if name not in NP_ISLANDS:
            continue
        room = (plan.row[index - 1][2] + rules["M1.b"], plan.row[index + 1][1] - rules["M1.b"])
        start = max(room[0], min(left, room[1] - plan.island))
        if start + plan.island > room[1] + 1e-9:
            raise PCellError(f"{NAME}: the Metal1 of {name} at the N Cont row has no room for M1.d")
        metal1(start, n_bottom, start + plan.island, n_pad_top)
    # and the others raised at their right edge, clear of S0_B's contact
    rise = snap_up((rules["M1.d"] - 2 * along * (n_pad_top - n_bottom)) / cont)
    for name in NP_TALL:
        column = pins.get(name, plan.via.get(name, x[name]))
        metal1(column - along, n_bottom, column + along, n_pad_top)
        metal1(column + along - cont, n_pad_top - strap_half, column + along, n_pad_top + rise)

    # Metal2 columns
    end = rules["V1.a"] / 2 + rules["Mn.c1"]
    for name in FIVE_METAL2:
        column = plan.via.get(name, x[name])
        lowest = levels["low_via"] if name in N_STRETCHED else np
        highest = levels["high_via"] if name in HIGH_VIAS else pp
        via(column, lowest)
        via(column, highest)
        draw.box(layers.METAL2, round(column - T.pin_width / 2, 3), round(lowest - end, 3),
                 round(column + T.pin_width / 2, 3), round(highest + end, 3))
    for name in X_VIAS:
        via(pins.get(name, x[name]), levels["high_via"])

    # Pins, the inputs and X from Cont row to Cont row, the selects on the upper track
    for net in ("A0", "A1", "A2", "A3", "X"):
        column = round((pins[net] - T.site_width / 2) / T.site_width)
        via(pins[net], pp)
        length = snap_up(pp + end - pin_strap(net, column, np).y0, 0.01)
        cells.place("PinStrap", {"net": net, "column": column, "landing_y": np, "length": length},
                    flatten=True)
    select_strap(cells, "S0", pins["S0"], levels)
    select_strap(cells, "S1", pins["S1"], levels)
    tidy_metal1(layout, top)
    return cells.finish()


SITES = FivePlan().sites if T.tracks == FIVE_TRACKS else SIX_SITES
