# ==============================================================================
# tarn/cells/mux4.py : tl_mux4_1, X = A[S1 S0]
# ==============================================================================

import math

import klayout.db as db

from tarn import layers
from tarn.drawing import Drawing
from tarn.library import Assembly
from tarn.pcells import RULES
from tarn.template import TEMPLATE as T

NAME = "tl_mux4_1"
SITES = 28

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
# order and the routing below came from a feasibility search run outside the
# library, and are written here as the cell's declared tracks and columns.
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
    ("D", "TREE_B", "TREE_B"),
    ("G", "TREE", "TREE"),
    ("D", "VSS", "VDD"),
    ("G", "TREE_B", "TREE_B"),
    ("D", "X", "X"),
    ("D", "VSS", "VDD"),
    ("G", "S1", "S1"),
    ("D", "S1_B", "S1_B"),
]

# Routing by site column: poly rows L and U (V joins them at a column), poly
# contacts to T1, T2 or T3, Metal1 tracks, Metal1 at pad height, Metal1 risers
# between levels, Metal2 columns with their Via1, and the pin columns
POLY = [
    ("L", "S0", 8, 14),
    ("U", "S0", 1, 8),
    ("L", "S0_B", 1, 6),
    ("U", "S0_B", 9, 14),
    ("L", "S1", 15, 15),
    ("L", "S1", 18, 19),
    ("U", "S1", 15, 16),
    ("V", "S1", 15, 15),
    ("L", "S1_B", 16, 17),
    ("U", "S1_B", 17, 19),
    ("V", "S1_B", 17, 17),
    ("L", "TREE", 20, 21),
]

CONTACTS = [
    ("U", 4, "S0"),
    ("M", 6, "S0_B"),
    ("U", 9, "S0_B"),
    ("M", 15, "S1"),
    ("M", 18, "S1"),
    ("M", 26, "S1"),
    ("U", 19, "S1_B"),
    ("L", 20, "TREE"),
    ("L", 23, "TREE_B"),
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
    ("T2", "S1", 15, 26),
    ("T1", "S1_B", 27, 27),
    ("T2", "S1_B", 27, 27),
    ("T3", "S1_B", 19, 27),
    ("T1", "TREE", 18, 20),
    ("T1", "TREE_B", 21, 23),
]

BRIDGES = [
    ("NP", "LOW", 14, 15),
    ("PP", "LOW", 14, 15),
    ("PP", "HIGH", 18, 19),
    ("NP", "S0_B", 7, 9),
    ("PP", "S0_B", 7, 9),
    ("PP", "S1_B", 26, 27),
    ("NP", "TREE", 17, 18),
    ("NP", "TREE_B", 20, 21),
]

RISERS = [
    ("LOW", 0, "NP", "PP"),
    ("LOW", 14, "NP", "T1"),
    ("HIGH", 5, "T3", "PP"),
    ("HIGH", 8, "T2", "T3"),
    ("HIGH", 10, "T2", "PP"),
    ("HIGH", 18, "T3", "PP"),
    ("S0_B", 9, "T3", "PP"),
    ("S1_B", 27, "NP", "PP"),
    ("TREE", 18, "NP", "T1"),
    ("TREE_B", 21, "NP", "T1"),
]

METAL2 = [
    ("LOW", 14, "T1", "PP", ("T1", "PP")),
    ("HIGH", 5, "NP", "PP", ("NP", "PP")),
    ("HIGH", 10, "NP", "T2", ("NP", "T2")),
    ("HIGH", 19, "NP", "PP", ("NP", "PP")),
    ("S0_B", 7, "NP", "PP", ("NP", "T2", "PP")),
    ("TREE", 17, "NP", "PP", ("NP", "PP")),
    ("TREE_B", 20, "NP", "PP", ("NP", "PP")),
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

def pair_parameters(columns=None):
    """EulerPair parameters with every gate and Cont on a site column."""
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
            spaces.append(round(right_edge - left_edge - contacted, 3))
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
    count = len(gates)
    contacts = ["-" if n == p else "-/-" for n, p in zip(n_gates, p_gates)]
    return {
        "n_gates": " ".join(n_gates), "p_gates": " ".join(p_gates),
        "n_nets": " ".join(n_nets), "p_nets": " ".join(p_nets),
        "n_widths": " ".join([f"{N_WIDTH:g}"] * count), "p_widths": " ".join([f"{P_WIDTH:g}"] * count),
        "spaces": " ".join(f"{value:g}" for value in spaces),
        "shifts": " ".join(str(value) for value in shifts),
        "contacts": " ".join(contacts), "bare": "-",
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
    top = layout.create_cell(NAME)
    cells = Assembly(layout, top)
    draw = Drawing(layout, top)
    cells.place("RowFrame", {"sites": SITES}, flatten=True)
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
