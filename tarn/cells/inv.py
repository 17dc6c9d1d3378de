# ==============================================================================
# tarn/cells/inv.py : tl_inv_1, Y = !A
# ==============================================================================

from tarn import layers
from tarn.drawing import Drawing
from tarn.library import Assembly
from tarn.pcells import RULES, contact_column, gate_contact, mos_stack
from tarn.template import GRID, TEMPLATE as T

NAME = "tl_inv_1"
SITES = 3

FUNCTION = {"Y": "!A"}
PINS = {"A": "input", "Y": "output"}

# Column 1 holds the gate, the pins sit on columns 0 and 2
GATE_X = T.column_x(1)
PIN_A = 0
PIN_Y = 2


def build(layout):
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
