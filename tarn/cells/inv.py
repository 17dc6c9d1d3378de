# ==============================================================================
# tarn/cells/inv.py : tl_inv_1, Y = !A
# ==============================================================================

from pathlib import Path

from tarn import layers
from tarn.drawing import Drawing
from tarn.euler import read_network
from tarn.library import Assembly, check_height
from tarn.pcells import RULES, PCellError, contact_column, contact_count, gate_contact, gate_pad, mos_stack
from tarn.template import GRID, TEMPLATE as T, contacted_activ, snap

NAME = "tl_inv_1"
SIX_TRACKS = 6
FIVE_TRACKS = 5
FIVE_SITES = 4
SITES = FIVE_SITES if T.tracks == FIVE_TRACKS else 3
SCHEMATIC = Path(__file__).resolve().parents[2] / "cells" / f"{NAME}.spice"

FUNCTION = {"Y": "!A"}
PINS = {"A": "input", "Y": "output"}

# Column 1 holds the gate, the pins sit on columns 0 and 2
GATE_X = T.column_x(1)
PIN_A = 0
PIN_Y = 2


def build(layout):
    check_height(NAME, FIVE_TRACKS, SIX_TRACKS)
    if T.tracks == FIVE_TRACKS:
        return build_five(layout)
    top = layout.create_cell(NAME)
    cells = Assembly(layout, top)
    draw = Drawing(layout, top)
    cells.place("RowFrame", {"sites": SITES}, flatten=True)

    # Devices
    gap = round(T.pact_bottom - T.nact_top, 3)
    nparams = {"kind": "n", "widths": f"{T.n_width_max}", "align": "bottom", "gate_side": "top",
               "gate_reach": gap, "contact_gates": "0",
               "contact_y": round(T.gate_contact_y - T.nact_top, 3)}

    # Gate contact over the source column, clear of the drain strap
    plain = mos_stack(**{**nparams, "contact_gates": ""})
    source = contact_column(plain, 0)
    gate_x = sum(plain.gates[0]) / 2
    nparams["contact_offset"] = round((source[0] + source[1]) / 2 - gate_x, 3)
    origin_x = round(GATE_X - gate_x, 3)
    nmos = cells.place("MosStack", nparams, origin_x, T.nact_bottom)
    pmos = cells.place("MosStack", {
        "kind": "p", "widths": f"{T.p_width_max}", "align": "top", "gate_side": "bottom",
    }, origin_x, T.pact_bottom)

    # Pins
    cells.place("PinStrap", {"net": "A", "column": PIN_A, "landing_y": T.gate_contact_y}, flatten=True)
    cells.place("PinStrap", {"net": "Y", "column": PIN_Y, "landing_y": T.gate_contact_y}, flatten=True)

    # Metal1 wiring
    endcap = RULES["M1.c1"]
    source_n = contact_column(nmos, 0)
    drain_n = contact_column(nmos, 1)
    source_p = contact_column(pmos, 0)
    drain_p = contact_column(pmos, 1)
    cont = RULES["Cnt.a"]
    draw.box(layers.METAL1, origin_x + source_n[0], 0,
             origin_x + source_n[1], T.nact_bottom + source_n[2][-1] + cont + endcap)
    draw.box(layers.METAL1, origin_x + source_p[0], T.pact_bottom + source_p[2][0] - endcap,
             origin_x + source_p[1], T.height)
    draw.box(layers.METAL1, origin_x + drain_n[0], T.nact_bottom + drain_n[2][0] - endcap,
             origin_x + drain_n[1], T.pact_bottom + drain_p[2][-1] + cont + endcap)
    landing = RULES["V1.a"] / 2 + RULES["V1.c"]
    gate_x, _ = gate_contact(nmos, 0)
    draw.box(layers.METAL1, T.column_x(PIN_A) - RULES["V1.a"] / 2 - RULES["V1.c1"], T.gate_contact_y - landing,
             origin_x + gate_x + cont / 2 + endcap, T.gate_contact_y + landing)
    draw.box(layers.METAL1, origin_x + drain_n[1] - GRID, T.gate_contact_y - landing,
             T.column_x(PIN_Y), T.gate_contact_y + landing)
    return cells.finish()


# ------------------------------------------------------------------------------
# Five tracks
# ------------------------------------------------------------------------------

# Both devices are wider than the five-track bands, so each is drawn as two
# parallel fingers around a shared Y drain, which lvs merges again. Two N
# fingers of a contacted width would add up to more than the schematic's
# 0.50 um, so the right one is narrower. Its Activ steps out to a contacted
# width Gat.d clear of its gate, and its Cont moves away from the gate to keep
# Cnt.c from the step. The PCells refuse such an end finger, so the devices
# are drawn here.
FINGERS = {"XMN": (0.26, 0.24), "XMP": (0.37, 0.37)}

# The fingers take 1.30 um of Activ, which with Act.b / 2 on each side is more
# than three sites. The pins sit on columns 0 and 2, the gate contact over the
# left source column.
FIVE_PIN_A = 0
FIVE_PIN_Y = 2


def finger_widths(devices=None, template=T):
    """Finger widths of the N and P device, checked against the schematic and the bands."""
    if devices is None:
        devices = read_network(SCHEMATIC, NAME)
    found = {}
    for device in devices:
        if device.name not in FINGERS:
            raise PCellError(f"{NAME}: the schematic's device {device.name} has no fingers here")
        widths = FINGERS[device.name]
        limit = {"n": template.n_width_max, "p": template.p_width_max}[device.kind]
        if abs(sum(widths) - device.width) > 1e-6:
            raise PCellError(f"{NAME}: the fingers of {device.name} add up to {sum(widths):g} um, "
                             f"not its {device.width:g} um")
        if any(width > limit + 1e-9 or width < RULES["Act.a"] - 1e-9 for width in widths):
            raise PCellError(f"{NAME}: {device.name} drawn as {', '.join(f'{width:g}' for width in widths)} um "
                             f"does not fit its band ({RULES['Act.a']} to {limit} um)")
        found[device.kind] = widths
    if sorted(found) != ["n", "p"] or len(found["n"]) != len(found["p"]):
        raise PCellError(f"{NAME}: the schematic needs one N and one P device with as many fingers")
    return found


def contacted_bands(widths):
    """Activ width of each diffusion: its wider finger, at least a contacted Activ."""
    count = len(widths)
    return [max([contacted_activ(RULES)] + [widths[index] for index in (diffusion - 1, diffusion)
                                            if 0 <= index < count])
            for diffusion in range(count + 1)]


def stepped(width, band):
    """Gate to Cont beside a finger, further where the Activ steps out to a wider band."""
    if width < band - 1e-9:
        return max(RULES["Cnt.f"], RULES["Gat.d"] + RULES["Cnt.c"])
    return RULES["Cnt.f"]


def five_stack(fingers):
    """Gate spans and the Cont column of every diffusion, x from the Activ's left edge."""
    cont = RULES["Cnt.a"]
    count = len(fingers["n"])
    bands = {row: contacted_bands(widths) for row, widths in fingers.items()}

    # Both rows share each Cont column, so it keeps the larger room on each side
    sides = []
    for diffusion in range(count + 1):
        left = right = 0.0
        for row, widths in fingers.items():
            band = bands[row][diffusion]
            left = max(left, stepped(widths[diffusion - 1], band) if diffusion > 0 else RULES["Cnt.c"])
            right = max(right, stepped(widths[diffusion], band) if diffusion < count else RULES["Cnt.c"])
        sides.append((left, right))
    lengths = [round(left + cont + right, 3) for left, right in sides]

    gates, edges, x = [], [], 0.0
    for diffusion, length in enumerate(lengths):
        edges.append((round(x, 3), round(x + length, 3)))
        x += length
        if diffusion < count:
            gates.append((round(x, 3), round(x + RULES["Gat.a"], 3)))
            x += RULES["Gat.a"]

    columns = [round(start + left, 3) for (start, _), (left, _) in zip(edges, sides)]
    return gates, edges, columns, bands


def row_box(row, x0, x1, width):
    if row == "n":
        return x0, T.nact_bottom, x1, round(T.nact_bottom + width, 3)
    return x0, round(T.pact_top - width, 3), x1, T.pact_top


def row_conts(row, band):
    """Cont rows of a band, stacked from its rail side."""
    pitch = RULES["Cnt.a"] + RULES["Cnt.b"]
    count = contact_count(band)
    if row == "n":
        return [round(T.nact_bottom + RULES["Cnt.c"] + step * pitch, 3) for step in range(count)]
    last = T.pact_top - RULES["Cnt.c"] - RULES["Cnt.a"]
    return [round(last - step * pitch, 3) for step in reversed(range(count))]


def build_five(layout, devices=None):
    top = layout.create_cell(NAME)
    cells = Assembly(layout, top)
    draw = Drawing(layout, top)
    width = cells.place("RowFrame", {"sites": FIVE_SITES}, flatten=True)
    fingers = finger_widths(devices)
    gates, edges, columns, bands = five_stack(fingers)
    length = edges[-1][1]
    if length + 2 * T.activ_inset > width + 1e-9:
        raise PCellError(f"{NAME}: the five-track devices need {length + 2 * T.activ_inset:.3f} um, "
                         f"more than {FIVE_SITES} sites")
    origin = snap((width - length) / 2)
    cont = RULES["Cnt.a"]
    endcap = RULES["M1.c1"]
    count = len(gates)

    # Activ, each diffusion at its band, Gat.d clear of a narrower gate
    for row, widths in fingers.items():
        for index, (g0, g1) in enumerate(gates):
            draw.box(layers.ACTIV, *row_box(row, origin + g0, origin + g1, widths[index]))
        for diffusion, (start, stop) in enumerate(edges):
            band = bands[row][diffusion]
            x0, x1 = origin + start, origin + stop
            if diffusion > 0 and widths[diffusion - 1] < band - 1e-9:
                draw.box(layers.ACTIV, *row_box(row, x0, x0 + RULES["Gat.d"], widths[diffusion - 1]))
                x0 += RULES["Gat.d"]
            if diffusion < count and widths[diffusion] < band - 1e-9:
                draw.box(layers.ACTIV, *row_box(row, x1 - RULES["Gat.d"], x1, widths[diffusion]))
                x1 -= RULES["Gat.d"]
            draw.box(layers.ACTIV, *row_box(row, x0, x1, band))

    # Cont with Metal1 pads, the sources strapped to their rails
    pads = {}
    for row in fingers:
        for diffusion, left in enumerate(columns):
            rows = row_conts(row, bands[row][diffusion])
            x0 = origin + left
            for y in rows:
                draw.box(layers.CONT, x0, y, x0 + cont, y + cont)
            pads[row, diffusion] = (x0, rows[0] - endcap, x0 + cont, rows[-1] + cont + endcap)
    for diffusion in range(0, count + 1, 2):
        x0, _, x1, top_n = pads["n", diffusion]
        draw.box(layers.METAL1, x0, 0, x1, top_n)
        x0, bottom_p, x1, _ = pads["p", diffusion]
        draw.box(layers.METAL1, x0, bottom_p, x1, T.height)
    for diffusion in range(1, count + 1, 2):
        x0, bottom_n, x1, _ = pads["n", diffusion]
        draw.box(layers.METAL1, x0, bottom_n, x1, pads["p", diffusion][3])

    # Gates, joined in the gap, with one contact over the left source
    half_gate = RULES["Gat.a"] / 2
    pad = gate_pad(RULES)
    y = T.gate_contact_y
    for g0, g1 in gates:
        draw.box(layers.GATPOLY, origin + g0, T.nact_bottom - RULES["Gat.c"], origin + g1,
                 T.pact_top + RULES["Gat.c"])
    draw.box(layers.GATPOLY, origin + gates[0][0], y - half_gate, origin + gates[-1][1], y + half_gate)
    x = origin + columns[0] + cont / 2
    draw.square(layers.GATPOLY, x, y, pad)
    draw.box(layers.GATPOLY, x - pad / 2, y - pad / 2, origin + gates[0][1], y + pad / 2)
    draw.square(layers.CONT, x, y, cont)

    # Pins
    cells.place("PinStrap", {"net": "A", "column": FIVE_PIN_A, "landing_y": y}, flatten=True)
    cells.place("PinStrap", {"net": "Y", "column": FIVE_PIN_Y, "landing_y": y}, flatten=True)

    # A from its pin to the gate contact, Y from the drain strap to its pin
    along = RULES["V1.a"] / 2 + RULES["V1.c1"]
    across = RULES["V1.a"] / 2 + RULES["V1.c"]
    draw.box(layers.METAL1, T.column_x(FIVE_PIN_A) - along, y - cont / 2, x + cont / 2 + endcap, y + cont / 2)
    drain = pads["n", 1]
    draw.box(layers.METAL1, drain[0], y - across, T.column_x(FIVE_PIN_Y), y + across)
    return cells.finish()
