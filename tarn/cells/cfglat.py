# ==============================================================================
# tarn/cells/cfglat.py : tl_cfglat_1, configuration latch
# ==============================================================================

import math
from dataclasses import replace
from pathlib import Path

from tarn import layers
from tarn.drawing import Drawing
from tarn.euler import Column, Slot, read_network
from tarn.library import Assembly, check_height
from tarn.pcells import RULES, PCellError, euler_pair, gate_pad, pair_parameters, pin_strap
from tarn.template import TEMPLATE as T, snap_up

NAME = "tl_cfglat_1"
SIX_TRACKS = 6
FIVE_TRACKS = 5
FIVE_SITES = 10
SITES = FIVE_SITES if T.tracks == FIVE_TRACKS else 12
SCHEMATIC = Path(__file__).resolve().parents[2] / "cells" / f"{NAME}.spice"

FUNCTION = {"Q": "IQ"}
PINS = {"D": "input", "GATE": "input", "Q": "output"}
LATCH = {"state": "IQ", "enable": "GATE", "data_in": "D"}

# Pin columns
PIN_Q = 0
PIN_D = 4
PIN_GATE = 6

# Metal1 tracks in the N to P gap
LOW    = 0.85     # GATE up to its pin, then GATE_B
MIDDLE = 1.26     # STORE_B
HIGH   = 1.67     # STORE, then GATE beyond its pin

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Column order fixed here, in tarn.euler's placement form: each column's N and P
# device with the terminal on its left. place() finds an order with the same
# two breaks and no split column, but its N and P breaks fall at different
# columns, so D and Q each cross between the rows. Five nets (GATE, STORE_B,
# STORE, D and Q) would then run over its third diffusion, where the gap holds
# three Metal1 tracks. This order keeps the split columns of the input gate and
# the feedback clock side by side and fits the three tracks.
ORDER = (
    ("XMN6", "drain",  "XMP6", "drain"),
    ("XMN3", "source", "XMP3", "source"),
    ("XMN2", "source", "XMP2", "source"),
    ("XMN4", "drain",  "XMP4", "drain"),
    ("XMN5", "drain",  "XMP5", "drain"),
    ("XMN1", "source", "XMP1", "source"),
)

# The input gate and the feedback inverter both drive STORE. A break between
# them gives the feedback inverter's output its own wire back to STORE, the
# one Metal1 shape that the planted faults remove.
FEEDBACK_BREAK = 3

# Gate contacts, y@dx, N/P in a split column
CONTACTS = (f"{MIDDLE}@0.14", f"{HIGH}@0.16", f"{LOW}/-", f"{LOW}/{HIGH}", f"{MIDDLE}", f"{HIGH}@-0.14")


def oriented(devices, name, left):
    if name not in devices:
        raise PCellError(f"{NAME}: the schematic has no device {name}")
    device = devices[name]
    if left == "source":
        return Slot(device, device.source, device.drain)
    return Slot(device, device.drain, device.source)


def placement(devices=None):
    if devices is None:
        devices = {device.name: device for device in read_network(SCHEMATIC, NAME)}
    return tuple(Column(oriented(devices, n_name, n_left), oriented(devices, p_name, p_left))
                 for n_name, n_left, p_name, p_left in ORDER)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def beside(rise, space):
    """Horizontal room for a space between two boxes that are rise apart vertically."""
    return math.sqrt(max(0.0, space * space - rise * rise))


def pair_for(spaces, check=False):
    parameters = pair_parameters(placement(), breaks={FEEDBACK_BREAK})
    parameters.update(contacts=" ".join(CONTACTS), pads="rail", rows=1,
                      spaces=" ".join(f"{value:.3f}" for value in spaces))
    return parameters, euler_pair(**parameters, check=check)


def spaced_pair():
    """EulerPair parameters whose diffusions put the pins and the Metal2 columns on their sites."""
    pad = gate_pad(RULES) / 2
    half = RULES["Gat.a"] / 2
    spaces = [0.0] * (len(ORDER) + 1)

    def widen(boundary, needed):
        spaces[boundary] = snap_up(spaces[boundary] + max(0.0, needed - 1e-9))

    # Q's Cont on the pin column fixes the origin
    parameters, pair = pair_for(spaces)
    origin = T.column_x(PIN_Q) - pair.diffusion("n", 0).contact_x

    # Storage inverter's gate clear of the buffer's contact pad
    widen(1, pair.contact(0).x + pad + RULES["Gat.b"] + half - pair.gate_x(1))

    # D on its pin column
    parameters, pair = pair_for(spaces)
    widen(2, T.column_x(PIN_D) - origin - pair.diffusion("n", 2, side="right").contact_x)

    # Feedback STORE column on the site column past the GATE pin. At Mn.a + Mn.b
    # it left no room for the Metal2 of a Via2 on the pin, which is wider than
    # the pin, and the pin had no hit-point.
    parameters, pair = pair_for(spaces)
    widen(3, T.column_x(PIN_GATE + 1) - origin - pair.diffusion("n", 3, side="right").contact_x)

    # Feedback data gate's pad clear of the clock gate's stacked pads
    parameters, pair = pair_for(spaces)
    rise = MIDDLE - LOW - 2 * pad
    widen(4, pair.gate_x(3) + 2 * pad + beside(rise, RULES["Gat.b"]) - pair.gate_x(4))

    # GATE inverter's pad, moved off the GATE_B strap, clear of the data gate's pad
    parameters, pair = pair_for(spaces)
    rise = HIGH - MIDDLE - 2 * pad
    shift = -float(CONTACTS[5].split("@")[1])
    widen(5, pair.gate_x(4) + 2 * pad + beside(rise, RULES["Gat.b"]) + shift - pair.gate_x(5))
    parameters, pair = pair_for(spaces, check=True)
    return parameters, pair, round(origin, 3)


def via_pad(draw, x, y, upright=False, alone=0, via=True):
    """Via1 with its Metal1 pad, the endcaps along x unless upright.

    A pad that is the whole Metal1 of its net there is widened to the Metal1
    area rule, to the left (alone=-1), the right (+1) or both sides (2).
    """
    if via:
        draw.square(layers.VIA1, x, y, RULES["V1.a"])
    along = RULES["V1.a"] / 2 + RULES["V1.c1"]
    across = RULES["V1.a"] / 2 + RULES["V1.c"]
    left = right = along
    if alone:
        extra = max(0.0, snap_up(RULES["M1.d"] / (2 * across)) - 2 * along)
        left += extra if alone < 0 else extra / 2 if alone == 2 else 0.0
        right += extra if alone == 1 else extra / 2 if alone == 2 else 0.0
    if upright:
        draw.box(layers.METAL1, x - across, y - along, x + across, y + along)
    else:
        draw.box(layers.METAL1, x - left, y - across, x + right, y + across)


def metal2_column(draw, x, y0, y1):
    half = RULES["Mn.a"] / 2
    end = RULES["V1.a"] / 2 + RULES["Mn.c1"]
    draw.box(layers.METAL2, x - half, y0 - end, x + half, y1 + end)


def track(draw, y, x0, x1):
    half = RULES["M1.a"] / 2
    draw.box(layers.METAL1, x0, y - half, x1, y + half)


def build(layout):
    check_height(NAME, FIVE_TRACKS, SIX_TRACKS)
    if T.tracks == FIVE_TRACKS:
        return build_five(layout)
    top = layout.create_cell(NAME)
    cells = Assembly(layout, top)
    draw = Drawing(layout, top)
    cells.place("RowFrame", {"sites": SITES}, flatten=True)
    parameters, pair, origin = spaced_pair()
    cells.place("EulerPair", parameters, origin, 0, flatten=True)

    def diffusion(boundary, side=None):
        found = pair.diffusion("n", boundary, side=side)
        return round(origin + found.contact_x, 3)

    def contact(column, row=None):
        found = pair.contact(column, row)
        return round(origin + found.x, 3)

    def gate(column):
        return round(origin + pair.gate_x(column), 3)

    cont = RULES["Cnt.a"]
    endcap = RULES["M1.c1"]
    half_gate = RULES["Gat.a"] / 2
    n_via = T.nact_bottom + RULES["Cnt.c"] + cont / 2
    p_via = T.pact_top - RULES["Cnt.c"] - cont / 2
    n_pad = (T.nact_bottom, T.nact_bottom + RULES["Cnt.c"] + cont + endcap)
    p_pad = (T.pact_top - RULES["Cnt.c"] - cont - endcap, T.pact_top)

    q = diffusion(0)
    store_b = diffusion(2, "left")
    d = diffusion(2, "right")
    store = diffusion(3, "left")
    feedback = diffusion(3, "right")
    gate_b = diffusion(6)
    gate_pin = T.column_x(PIN_GATE)

    # GATE's column also carries it from LOW to HIGH, past STORE's via
    along = RULES["V1.a"] / 2 + RULES["V1.c1"]
    across = RULES["V1.a"] / 2 + RULES["V1.c"]
    if gate_pin - along - (store + across) < RULES["M1.b"] - 1e-9:
        raise PCellError(f"{NAME}: the GATE pin column is too close to STORE's Metal2 column")

    # Pins, D and GATE long enough for their second via
    end = RULES["V1.a"] / 2 + RULES["Mn.c1"]
    cells.place("PinStrap", {"net": "Q", "column": PIN_Q, "landing_y": LOW}, flatten=True)
    for net, column, landing, far in (("D", PIN_D, n_via, p_via), ("GATE", PIN_GATE, LOW, HIGH)):
        length = snap_up(far + end - pin_strap(net, column, landing).y0, 0.01)
        cells.place("PinStrap", {"net": net, "column": column, "landing_y": landing, "length": length},
                    flatten=True)

    # Q and GATE_B, N to P on Metal1
    for x in (q, gate_b):
        draw.box(layers.METAL1, x - cont / 2, n_pad[0], x + cont / 2, p_pad[1])

    # D, STORE_B and the feedback output, N to P on Metal2
    via_pad(draw, d, n_via, alone=-1, via=False)
    via_pad(draw, d, p_via, alone=-1)
    for x in (store_b, feedback):
        via_pad(draw, x, n_via, alone=2 if x == store_b else 0)
        via_pad(draw, x, p_via, alone=2)
        metal2_column(draw, x, n_via, p_via)
    via_pad(draw, store_b, MIDDLE)
    via_pad(draw, gate_pin, HIGH)

    # STORE, N to HIGH on Metal2 and HIGH to P on Metal1
    via_pad(draw, store, n_via)
    via_pad(draw, store, HIGH, upright=True)
    metal2_column(draw, store, n_via, HIGH)
    draw.box(layers.METAL1, store - cont / 2, HIGH, store + cont / 2, p_pad[1])

    # Feedback wire, the feedback inverter's output back to STORE
    draw.box(layers.METAL1, store - along, n_via - across, feedback + along, n_via + across)

    # Tracks
    reach = cont / 2 + endcap
    track(draw, MIDDLE, contact(0) - reach, contact(4) + reach)
    track(draw, HIGH, contact(1) - reach, store + across)
    track(draw, LOW, contact(2, "n") - reach, gate_pin + along)
    track(draw, HIGH, gate_pin - along, contact(5) + reach)
    track(draw, LOW, contact(3, "n") - reach, gate_b + cont / 2)

    # GATE_B in poly, from the input gate's P gate to the clock gate's N gate
    low = LOW + gate_pad(RULES) / 2 + RULES["Gat.b"]
    high = low + RULES["Gat.a"]
    draw.box(layers.GATPOLY, gate(2) - half_gate, low, gate(2) + half_gate,
             T.pact_top - pair.slot("p", 2).width - RULES["Gat.c"])
    draw.box(layers.GATPOLY, gate(2) - half_gate, low, gate(3) + half_gate, high)
    draw.box(layers.GATPOLY, gate(3) - half_gate, LOW, gate(3) + half_gate, high)
    return cells.finish()


# ------------------------------------------------------------------------------
# Five tracks, for the height study
# ------------------------------------------------------------------------------

# At five tracks the gap holds two Metal1 tracks and neither is free, so the
# order differs from the six-track one. The storage inverter sits at the left
# end with STORE_B beside the buffer and the feedback data gate, whose three
# STORE_B gates are joined in poly. GATE is one poly net from the clock gate's
# P gate through the input gate's N gate to the GATE inverter, which takes the
# pin. GATE_B has one contact on each split column, side by side in the gap,
# and STORE crosses the gap on Metal2.
FIVE_ORDER = (
    ("XMN3", "drain",  "XMP3", "drain"),
    ("XMN6", "source", "XMP6", "source"),
    ("XMN6", "drain",  "XMP6", "drain"),
    ("XMN5", "source", "XMP5", "source"),
    ("XMN4", "source", "XMP4", "source"),
    ("XMN2", "drain",  "XMP2", "drain"),
    ("XMN1", "drain",  "XMP1", "drain"),
)

# Columns of the five-track order
STORAGE  = 0
BUFFER   = 1
FEEDBACK = 3
CLOCK    = 4
INPUT    = 5
INVERTER = 6

FIVE_PINS = {"Q": 2, "D": 7, "GATE": 9}

# The buffer is wider than the five-track bands, so it is drawn as two
# parallel fingers, which lvs merges again. The narrower N finger takes its
# Cont in its neighbours' bands. The P finger beside the storage inverter
# keeps its width, so that the storage inverter's gate contact keeps Cnt.e
# from the Activ between them.
FINGERS = {"XMN6": (0.26, 0.24), "XMP6": (0.30, 0.40)}


def finger_widths(device, count, template=T):
    """Widths of the fingers of a device, in the order that FIVE_ORDER lists them."""
    widths = list(FINGERS.get(device.name, (device.width,)))
    limit = {"n": template.n_width_max, "p": template.p_width_max}[device.kind]
    if len(widths) != count:
        raise PCellError(f"{NAME}: {device.name} is drawn as {len(widths)} finger(s) but placed {count} time(s)")
    if abs(sum(widths) - device.width) > 1e-6:
        raise PCellError(f"{NAME}: the fingers of {device.name} add up to {sum(widths):g} um, "
                         f"not its {device.width:g} um")
    if any(width > limit + 1e-9 or width < RULES["Act.a"] - 1e-9 for width in widths):
        raise PCellError(f"{NAME}: {device.name} drawn as {', '.join(f'{width:g}' for width in widths)} um "
                         f"does not fit its band ({RULES['Act.a']} to {limit} um)")
    return widths


def five_placement(devices=None):
    if devices is None:
        devices = {device.name: device for device in read_network(SCHEMATIC, NAME)}
    counts = {}
    for n_name, _, p_name, _ in FIVE_ORDER:
        for name in (n_name, p_name):
            counts[name] = counts.get(name, 0) + 1
    for name in counts:
        if name not in devices:
            raise PCellError(f"{NAME}: the schematic has no device {name}")
    unplaced = sorted(set(devices) - set(counts))
    if unplaced:
        raise PCellError(f"{NAME}: the five-track order places no {', '.join(unplaced)}")
    widths = {name: finger_widths(devices[name], count) for name, count in counts.items()}

    columns, used = [], {}
    for n_name, n_left, p_name, p_left in FIVE_ORDER:
        slots = []
        for name, left in ((n_name, n_left), (p_name, p_left)):
            finger = replace(devices[name], width=widths[name][used.get(name, 0)])
            used[name] = used.get(name, 0) + 1
            slots.append(oriented({name: finger}, name, left))
        columns.append(Column(*slots))
    return tuple(columns)


def five_tracks(template=T):
    """Metal1 tracks of the gap, M1.b clear of the Cont pads of both rows, and their middle."""
    n_pad = template.nact_bottom + RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["M1.c1"]
    p_pad = template.pact_top - RULES["Cnt.c"] - RULES["Cnt.a"] - RULES["M1.c1"]
    low = n_pad + RULES["M1.b"] + RULES["M1.a"] / 2
    high = p_pad - RULES["M1.b"] - RULES["M1.a"] / 2
    if high - low < RULES["M1.a"] + RULES["M1.b"] - 1e-9:
        raise PCellError(f"{NAME}: the gap holds fewer than two Metal1 tracks")
    return round(low, 3), round((low + high) / 2, 3), round(high, 3)


def five_pair(spaces, contacts, check=False):
    parameters = pair_parameters(five_placement())
    parameters.update(split="side", pads="rail", rows=1, contacts=" ".join(contacts),
                      spaces=" ".join(f"{value:.3f}" for value in spaces))
    return parameters, euler_pair(**parameters, check=check)


def five_spaced_pair():
    """EulerPair parameters of the five-track latch, the pins on their site columns."""
    low, middle, high = five_tracks()
    pad = gate_pad(RULES) / 2
    half = RULES["Gat.a"] / 2
    along = RULES["V1.a"] / 2 + RULES["V1.c1"]
    origin = T.activ_inset
    spaces = [0.0] * (len(FIVE_ORDER) + 1)
    blank = ["-"] * len(FIVE_ORDER)
    blank[CLOCK] = blank[INPUT] = "-/-"

    def widen(boundary, needed):
        spaces[boundary] = snap_up(spaces[boundary] + max(0.0, needed - 1e-9))

    # Clock gate's GATE_B pad, on its gate line, clear of the feedback data gate
    parameters, pair = five_pair(spaces, blank)
    widen(CLOCK, pair.gate_x(FEEDBACK) + half + RULES["Gat.b"] + pad - pair.gate_x(CLOCK))

    # GATE's poly drops between that pad and the input gate's P gate
    parameters, pair = five_pair(spaces, blank)
    widen(INPUT, pair.gate_x(CLOCK) + pad + 2 * RULES["Gat.b"] + RULES["Gat.a"] + half - pair.gate_x(INPUT))

    # D's via on its pin column, M1.b clear of GATE_B's Cont pad across the break
    parameters, pair = five_pair(spaces, blank)
    d_pin = T.column_x(FIVE_PINS["D"]) - origin
    gate_b = pair.diffusion("n", INVERTER, side="right").contact_x
    widen(INVERTER, d_pin + along + RULES["M1.b"] + RULES["Cnt.a"] / 2 - gate_b)

    # Gate contacts, the GATE pad under its pin
    parameters, pair = five_pair(spaces, blank)
    store_b = pair.diffusion("n", 0).contact_x
    storage = snap_up(store_b + RULES["Cnt.a"] / 2 + RULES["M1.b"] + RULES["Cnt.a"] / 2 + RULES["M1.c1"]
                      - pair.gate_x(STORAGE))
    rise = high - low - 2 * pad
    buffer = snap_up(max(0.0, pair.gate_x(STORAGE) + storage + 2 * pad + beside(rise, RULES["Gat.b"])
                         - pair.gate_x(BUFFER)))
    gate = round(T.column_x(FIVE_PINS["GATE"]) - origin - pair.gate_x(INVERTER), 3)
    contacts = [f"{high}@{storage}", f"{low}@{buffer}", "-", "-", f"{low}@0/-", f"-/{high}", f"{middle}@{gate}"]
    parameters, pair = five_pair(spaces, contacts, check=True)

    width = round(origin + pair.width + T.activ_inset, 3)
    if width > FIVE_SITES * T.site_width + 1e-9:
        raise PCellError(f"{NAME}: the five-track devices need {width} um, more than {FIVE_SITES} sites")
    return parameters, pair, round(origin, 3)


def bridge(draw, x0, x1, y, left, right):
    """Metal1 from a via to a Cont pad at height y, widened to M1.d inside left..right."""
    across = RULES["V1.a"] / 2 + RULES["V1.c"]
    along = RULES["V1.a"] / 2 + RULES["V1.c1"]
    start, stop = min(x0, x1) - along, max(x0, x1) + along
    room = snap_up(RULES["M1.d"] / (2 * across)) - (stop - start)
    if room > 0:
        grow = max(0.0, min(room, right - stop))
        stop += grow
        start -= room - grow
    if start < left - 1e-9 or stop > right + 1e-9:
        raise PCellError(f"{NAME}: the Metal1 at y = {y} um from x = {x0} to {x1} um does not fit "
                         f"between {left} and {right} um")
    draw.box(layers.METAL1, round(start, 3), y - across, round(stop, 3), y + across)


def build_five(layout):
    top = layout.create_cell(NAME)
    cells = Assembly(layout, top)
    draw = Drawing(layout, top)
    width = cells.place("RowFrame", {"sites": FIVE_SITES}, flatten=True)
    parameters, pair, origin = five_spaced_pair()
    cells.place("EulerPair", parameters, origin, 0, flatten=True)
    low, middle, high = five_tracks()

    def diffusion(boundary, side=None):
        return round(origin + pair.diffusion("n", boundary, side=side).contact_x, 3)

    def contact(column, row=None):
        return round(origin + pair.contact(column, row).x, 3)

    def gate(column):
        return round(origin + pair.gate_x(column), 3)

    cont = RULES["Cnt.a"]
    half_gate = RULES["Gat.a"] / 2
    pad = gate_pad(RULES) / 2
    reach = cont / 2 + RULES["M1.c1"]
    space = RULES["M1.b"]
    along = RULES["V1.a"] / 2 + RULES["V1.c1"]
    across = RULES["V1.a"] / 2 + RULES["V1.c"]
    n_via = T.nact_bottom + RULES["Cnt.c"] + cont / 2
    p_via = T.pact_top - RULES["Cnt.c"] - cont / 2
    n_pad = (T.nact_bottom, T.nact_bottom + RULES["Cnt.c"] + cont + RULES["M1.c1"])
    p_pad = (T.pact_top - RULES["Cnt.c"] - cont - RULES["M1.c1"], T.pact_top)
    high_via = round(high + RULES["M1.a"] / 2 - across, 3)

    store_b = diffusion(0)
    vss = (diffusion(1), diffusion(3))
    q = diffusion(2)
    store = diffusion(5)
    d = diffusion(6, "left")
    gate_b = diffusion(6, "right")
    pins = {net: T.column_x(column) for net, column in FIVE_PINS.items()}

    # Q and D, N to P on their pins
    end = RULES["V1.a"] / 2 + RULES["Mn.c1"]
    for net in ("Q", "D"):
        length = snap_up(p_via + end - pin_strap(net, FIVE_PINS[net], n_via).y0, 0.01)
        cells.place("PinStrap", {"net": net, "column": FIVE_PINS[net], "landing_y": n_via, "length": length},
                    flatten=True)
        via_pad(draw, pins[net], p_via)
    store_pad = snap_up(RULES["M1.d"] / (2 * across)) / 2
    for y in (n_via, p_via):
        bridge(draw, pins["Q"], q, y, vss[0] + cont / 2 + space, vss[1] - cont / 2 - space)
        bridge(draw, d, pins["D"], y, store + store_pad + space, gate_b - cont / 2 - space)

    # STORE_B, N to P at the left end and on to the buffer's gates
    draw.box(layers.METAL1, store_b - cont / 2, n_pad[0], store_b + cont / 2, p_pad[1])
    track(draw, low, store_b - cont / 2, contact(BUFFER) + reach)

    # STORE, N to P on Metal2, then to the storage inverter's gate
    for y in (n_via, p_via):
        via_pad(draw, store, y, alone=2)
    via_pad(draw, store, high_via)
    metal2_column(draw, store, n_via, p_via)
    track(draw, high, contact(STORAGE) - reach, store + along)

    # GATE_B, N to P beside the break, to both split gates
    draw.box(layers.METAL1, gate_b - cont / 2, n_pad[0], gate_b + cont / 2, p_pad[1])
    track(draw, low, contact(CLOCK, "n") - reach, gate_b + cont / 2)
    track(draw, high, contact(INPUT, "p") - reach, gate_b + cont / 2)

    # GATE pin on the GATE inverter's contact
    cells.place("PinStrap", {"net": "GATE", "column": FIVE_PINS["GATE"], "landing_y": middle}, flatten=True)
    bridge(draw, pins["GATE"], pins["GATE"], middle, gate_b + cont / 2 + space, width - T.metal1_inset)

    # STORE_B gates joined in poly
    draw.box(layers.GATPOLY, gate(BUFFER) - half_gate, low + pad - RULES["Gat.a"],
             gate(FEEDBACK) + half_gate, low + pad)

    # GATE in poly from the clock gate's P gate, down past its GATE_B pad and
    # through the input gate's N gate to the GATE inverter
    drop = gate(CLOCK) + pad + RULES["Gat.b"]
    upper = low + pad + RULES["Gat.b"]
    lower = T.nact_bottom + max(pair.slot("n", column).width for column in (CLOCK, INPUT, INVERTER)) \
        + RULES["Gat.d"]
    draw.box(layers.GATPOLY, gate(CLOCK) - half_gate, upper, drop + RULES["Gat.a"], upper + RULES["Gat.a"])
    draw.box(layers.GATPOLY, drop, lower, drop + RULES["Gat.a"], upper + RULES["Gat.a"])
    draw.box(layers.GATPOLY, drop, lower, gate(INVERTER) + half_gate, lower + RULES["Gat.a"])
    return cells.finish()
