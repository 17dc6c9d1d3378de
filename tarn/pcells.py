# ==============================================================================
# tarn/pcells.py : PCells of the TarnLattice KLayout library
# ==============================================================================

import math
from dataclasses import dataclass, field

import klayout.db as db

from tarn import layers
from tarn.drawing import Drawing
from tarn.rules import load_rules
from tarn.template import GRID, TEMPLATE, contacted_activ, gate_pad, snap_up

RULES = load_rules()
EPSILON = 1e-6


class PCellError(ValueError):
    pass


def numbers(text, what):
    """Parses '0.5 0.74' or '0.5,0.74' into floats."""
    if isinstance(text, (int, float)):
        return [float(text)]
    values = []
    for part in str(text).replace(",", " ").split():
        try:
            values.append(float(part))
        except ValueError:
            raise PCellError(f"{what}: {part!r} is not a number") from None
    return values


def on_grid(value, step=GRID):
    return abs(value / step - round(value / step)) < EPSILON


# ------------------------------------------------------------------------------
# MosStack geometry
# ------------------------------------------------------------------------------

@dataclass
class Stack:
    kind: str
    widths: list
    lengths: list
    gaps: str
    align: str
    gate_side: str
    gate_reach: float
    contact_gates: list
    contact_offset: float
    contact_y: float
    diffusions: list = field(default_factory=list)
    gates: list = field(default_factory=list)

    @property
    def fingers(self):
        return len(self.widths)

    @property
    def height(self):
        return max(self.widths)

    @property
    def length(self):
        return self.diffusions[-1][1]


def contact_count(width, rules=RULES):
    room = width - 2 * rules["Cnt.c"]
    return max(0, math.floor((room + rules["Cnt.b"]) / (rules["Cnt.a"] + rules["Cnt.b"]) + EPSILON))


def contact_rows(y0, y1, rules=RULES):
    """Cont rows centred in the span y0..y1 of contacted Activ."""
    count = contact_count(y1 - y0, rules)
    pitch = rules["Cnt.a"] + rules["Cnt.b"]
    span = count * rules["Cnt.a"] + (count - 1) * rules["Cnt.b"]
    first = round((y0 + y1 - span) / 2 / GRID) * GRID
    return [round(first + index * pitch, 3) for index in range(count)]


def mos_stack(kind="n", widths="0.5", lengths="", gaps="", align="bottom", gate_side="top",
              gate_reach=0.0, contact_gates="", contact_offset=0.0, contact_y=0.0, rules=RULES):
    """Positions of a MosStack, origin at the Activ's lower left corner."""
    if kind not in ("n", "p"):
        raise PCellError(f"MosStack: type {kind!r} is neither n nor p")
    widths = numbers(widths, "MosStack widths")
    if not widths:
        raise PCellError("MosStack: a stack needs at least one finger")
    lengths = numbers(lengths, "MosStack lengths") or [rules["Gat.a"]] * len(widths)
    if len(lengths) != len(widths):
        raise PCellError(f"MosStack: {len(widths)} widths but {len(lengths)} lengths")
    gaps = gaps.replace(",", "").replace(" ", "") or "c" * (len(widths) - 1)
    if len(gaps) != len(widths) - 1 or set(gaps) - {"c", "u"}:
        raise PCellError(f"MosStack: gaps {gaps!r} must be one c or u for each of the {len(widths) - 1} inner diffusions")
    contacted = contacted_activ(rules)
    for width in widths:
        if width < rules["Act.a"] - EPSILON:
            raise PCellError(f"MosStack: finger width {width} um is under Act.a ({rules['Act.a']} um)")
        if not on_grid(width):
            raise PCellError(f"MosStack: finger width {width} um is off the {GRID * 1000:g} nm grid")
    for length in lengths:
        if length < rules["Gat.a"] - EPSILON:
            raise PCellError(f"MosStack: gate length {length} um is under Gat.a ({rules['Gat.a']} um)")
        if not on_grid(length):
            raise PCellError(f"MosStack: gate length {length} um is off the {GRID * 1000:g} nm grid")
    if align not in ("bottom", "top"):
        raise PCellError(f"MosStack: align {align!r} is neither bottom nor top")
    if gate_side not in ("bottom", "top"):
        raise PCellError(f"MosStack: gate side {gate_side!r} is neither bottom nor top")
    chosen = [int(value) for value in numbers(contact_gates, "MosStack contact gates")]
    for index in chosen:
        if not 0 <= index < len(widths):
            raise PCellError(f"MosStack: gate {index} has no finger")
    stack = Stack(kind, widths, lengths, gaps, align, gate_side, max(gate_reach, rules["Gat.c"]),
                  chosen, contact_offset, contact_y)

    # Diffusions and gates along x
    end = rules["Cnt.c"] + rules["Cnt.a"] + rules["Cnt.f"]
    inner = {"c": 2 * rules["Cnt.f"] + rules["Cnt.a"], "u": rules["Gat.b"]}
    x = 0.0
    for index, length in enumerate(lengths):
        size = end if index == 0 else inner[gaps[index - 1]]
        contact = index == 0 or gaps[index - 1] == "c"
        stack.diffusions.append((round(x, 3), round(x + size, 3), contact))
        x += size
        stack.gates.append((round(x, 3), round(x + length, 3)))
        x += length
    stack.diffusions.append((round(x, 3), round(x + end, 3), True))

    # Contacted diffusions must hold a Cont
    for index, (x0, x1, contact) in enumerate(stack.diffusions):
        if contact and band(stack, index)[1] - band(stack, index)[0] < contacted - EPSILON:
            raise PCellError(f"MosStack: diffusion {index} is narrower than a contacted Activ ({contacted:.2f} um)")
    if chosen and contact_y < rules["Cnt.e"] + rules["Cnt.a"] / 2 - EPSILON:
        raise PCellError(f"MosStack: gate contact {contact_y} um from the Activ breaks Cnt.e")
    for index in chosen:
        check_gate_contact(stack, index, rules)
    return stack


def gap(first, second):
    """Corner-to-corner distance between two boxes (x0, y0, x1, y1)."""
    across = max(0.0, first[0] - second[2], second[0] - first[2])
    along = max(0.0, first[1] - second[3], second[1] - first[3])
    return math.hypot(across, along)


def check_gate_contact(stack, gate, rules=RULES):
    """A gate contact must keep M1.b to the source and drain pads and Gat.b to the other gates."""
    x, y = gate_contact(stack, gate, rules)
    half_cont = rules["Cnt.a"] / 2
    metal = (x - half_cont - rules["M1.c1"], y - half_cont, x + half_cont + rules["M1.c1"], y + half_cont)
    for index, (_, _, contact) in enumerate(stack.diffusions):
        if not contact:
            continue
        x0, x1, rows = contact_column(stack, index, rules)
        pad = (x0, rows[0] - rules["M1.c1"], x1, rows[-1] + rules["Cnt.a"] + rules["M1.c1"])
        if gap(metal, pad) < rules["M1.b"] - EPSILON:
            raise PCellError(f"MosStack: the Metal1 of gate {gate}'s contact comes {gap(metal, pad):.3f} um "
                             f"from the pad of diffusion {index}, under M1.b ({rules['M1.b']} um)")
    half_pad = gate_pad(rules) / 2
    poly = (x - half_pad, y - half_pad, x + half_pad, y + half_pad)
    for index, (g0, g1) in enumerate(stack.gates):
        if index == gate:
            continue
        y0, y1 = finger_band(stack, index)
        line = (g0, y0 - stack.gate_reach, g1, y1 + stack.gate_reach)
        if gap(poly, line) < rules["Gat.b"] - EPSILON:
            raise PCellError(f"MosStack: the poly pad of gate {gate}'s contact comes {gap(poly, line):.3f} um "
                             f"from gate {index}, under Gat.b ({rules['Gat.b']} um)")


def finger_band(stack, index):
    width = stack.widths[index]
    return (0.0, width) if stack.align == "bottom" else (round(stack.height - width, 3), stack.height)


def band(stack, diffusion):
    """Vertical span of a diffusion: the wider of its neighbouring fingers."""
    spans = [finger_band(stack, finger) for finger in (diffusion - 1, diffusion) if 0 <= finger < stack.fingers]
    return min(span[0] for span in spans), max(span[1] for span in spans)


def contact_column(stack, diffusion, rules=RULES):
    """Cont column of a contacted diffusion: x0, x1 and the row bottoms."""
    x0, x1, contact = stack.diffusions[diffusion]
    if not contact:
        raise PCellError(f"MosStack: diffusion {diffusion} is not contacted")
    if diffusion == 0:
        left = x0 + rules["Cnt.c"]
    else:
        left = x0 + rules["Cnt.f"]
    y0, y1 = band(stack, diffusion)
    return round(left, 3), round(left + rules["Cnt.a"], 3), contact_rows(y0, y1, rules)


def gate_contact(stack, gate, rules=RULES):
    """Centre of a gate's contact, relative to the stack origin."""
    g0, g1 = stack.gates[gate]
    x = round((g0 + g1) / 2 + stack.contact_offset, 3)
    if stack.gate_side == "top":
        y = round(stack.height + stack.contact_y, 3)
    else:
        y = round(-stack.contact_y, 3)
    return x, y


def draw_mos_stack(drawing, stack, rules=RULES):
    cont = rules["Cnt.a"]
    endcap = rules["M1.c1"]

    # Activ, one box a finger, spanning its two diffusions
    for index in range(stack.fingers):
        y0, y1 = finger_band(stack, index)
        drawing.box(layers.ACTIV, stack.diffusions[index][0], y0, stack.diffusions[index + 1][1], y1)

    # Source and drain Cont with Metal1 pads
    for index, (_, _, contact) in enumerate(stack.diffusions):
        if not contact:
            continue
        x0, x1, rows = contact_column(stack, index, rules)
        for row in rows:
            drawing.box(layers.CONT, x0, row, x1, row + cont)
        drawing.box(layers.METAL1, x0, rows[0] - endcap, x1, rows[-1] + cont + endcap)

    # Gates with end caps, longer on the gate side
    for index, (g0, g1) in enumerate(stack.gates):
        y0, y1 = finger_band(stack, index)
        bottom = y0 - (stack.gate_reach if stack.gate_side == "bottom" else rules["Gat.c"])
        top = y1 + (stack.gate_reach if stack.gate_side == "top" else rules["Gat.c"])
        drawing.box(layers.GATPOLY, g0, bottom, g1, top)

    # Gate contacts on poly pads beside the Activ
    pad = gate_pad(rules)
    for index in stack.contact_gates:
        g0, g1 = stack.gates[index]
        x, y = gate_contact(stack, index, rules)
        drawing.square(layers.GATPOLY, x, y, pad)
        drawing.box(layers.GATPOLY, min(g0, x - pad / 2), y - pad / 2, max(g1, x + pad / 2), y + pad / 2)
        drawing.square(layers.CONT, x, y, cont)
        drawing.box(layers.METAL1, x - cont / 2 - endcap, y - cont / 2, x + cont / 2 + endcap, y + cont / 2)


# ------------------------------------------------------------------------------
# PinStrap, RowFrame, TapCell and FillCell geometry
# ------------------------------------------------------------------------------

@dataclass
class Strap:
    net: str
    column: int
    x: float
    y0: float
    y1: float
    landing_y: float


def pin_strap(net, column, landing_y, length=0.0, template=TEMPLATE, rules=RULES):
    """A Metal2 pin bar on a site column crossing two Metal3 tracks, landed on Metal1."""
    if not net or not str(net).strip():
        raise PCellError("PinStrap: the pin has no net name")
    if abs(column - round(column)) > EPSILON or column < 0:
        raise PCellError(f"PinStrap: column {column} is off the site grid (whole site columns from 0)")
    length = max(length, template.pin_length)
    pitch = template.track_pitch
    overhang = (template.pin_length - pitch) / 2
    via = rules["V1.a"] / 2 + rules["Mn.c1"]
    track = math.floor((landing_y - via + overhang) / pitch + EPSILON) * pitch
    y0 = round(track - overhang, 3)
    y1 = round(y0 + length, 3)
    if landing_y - via < y0 - EPSILON or landing_y + via > y1 + EPSILON:
        raise PCellError(f"PinStrap: landing at y = {landing_y} um does not fit a {length} um bar")
    return Strap(str(net), int(round(column)), template.column_x(int(round(column))), y0, y1, landing_y)


def draw_pin_strap(drawing, strap, template=TEMPLATE, rules=RULES):
    half = template.pin_width / 2
    drawing.pin(layers.METAL2, layers.METAL2_PIN, layers.METAL2_TXT, strap.net,
                strap.x - half, strap.y0, strap.x + half, strap.y1)
    drawing.square(layers.VIA1, strap.x, strap.landing_y, rules["V1.a"])
    along = rules["V1.a"] / 2 + rules["V1.c1"]
    across = rules["V1.a"] / 2 + rules["V1.c"]
    drawing.box(layers.METAL1, strap.x - along, strap.landing_y - across, strap.x + along, strap.landing_y + across)


def frame_width(sites, template=TEMPLATE):
    if abs(sites - round(sites)) > EPSILON or sites < 1:
        raise PCellError(f"RowFrame: {sites} is not a whole number of sites")
    return round(int(round(sites)) * template.site_width, 3)


def draw_row_frame(drawing, sites, psd_band=True, template=TEMPLATE):
    width = frame_width(sites, template)
    height = template.height
    half = template.rail_width / 2
    drawing.box(layers.BOUNDARY, 0, 0, width, height)
    drawing.box(layers.DIGIBND, 0, 0, width, height)
    drawing.pin(layers.METAL1, layers.METAL1_PIN, layers.METAL1_TXT, "VSS", 0, -half, width, half)
    drawing.pin(layers.METAL1, layers.METAL1_PIN, layers.METAL1_TXT, "VDD", 0, height - half, width, height + half)
    drawing.box(layers.NWELL, 0, template.nwell_edge, width, height)
    if psd_band:
        drawing.box(layers.PSD, 0, template.psd_bottom, width, template.psd_top)
    return width


def draw_tap_cell(drawing, sites, template=TEMPLATE, rules=RULES):
    """Ties NWell to VDD and the substrate to VSS.

    The pSD band of the neighbours is carried across the tap's edges as two
    strips of pSD.a, so that their P+Activ keeps its pSD.c enclosure, and the
    NWell tie sits in the notch between them.
    """
    width = draw_row_frame(drawing, sites, psd_band=False, template=template)
    if width < 2 * template.site_width - EPSILON:
        raise PCellError("TapCell: a tap needs two sites for its NWell tie")
    cont = rules["Cnt.a"]
    enclosure = rules["Cnt.c"]
    endcap = rules["M1.c1"]
    middle = width / 2

    # pSD: strips in the NWell band, substrate tie island below
    strip = rules["pSD.a"]
    drawing.box(layers.PSD, 0, template.psd_bottom, strip, template.psd_top)
    drawing.box(layers.PSD, width - strip, template.psd_bottom, width, template.psd_top)
    inset = snap_up(max(rules["pSD.b"] / 2, rules["pSD.d"] - template.activ_inset))
    island_bottom = round(template.nact_bottom - rules["pSD.c1"], 3)
    island_top = round(template.psd_bottom - rules["pSD.b"], 3)
    drawing.box(layers.PSD, inset, island_bottom, width - inset, island_top)

    # NWell tie in the notch
    tie_left = strip + rules["pSD.d1"]
    tie_right = width - strip - rules["pSD.d1"]
    tie_bottom = round(template.nwell_edge + rules["NW.e"], 3)
    tie_top = round(template.height - rules["NW.e"], 3)
    drawing.box(layers.ACTIV, tie_left, tie_bottom, tie_right, tie_top)
    rows = contact_rows(tie_bottom, tie_top, rules)
    for row in rows:
        drawing.box(layers.CONT, middle - cont / 2, row, middle + cont / 2, row + cont)
    drawing.box(layers.METAL1, middle - cont / 2, rows[0] - endcap, middle + cont / 2, template.height)

    # Substrate tie
    room = width - 2 * (inset + rules["pSD.c1"])
    columns = max(1, contact_count(room, rules))
    span = columns * cont + (columns - 1) * rules["Cnt.b"]
    sub_left = round(inset + rules["pSD.c1"], 3)
    sub_right = round(width - inset - rules["pSD.c1"], 3)
    sub_top = round(island_top - rules["pSD.c1"], 3)
    drawing.box(layers.ACTIV, sub_left, template.nact_bottom, sub_right, sub_top)
    rows = contact_rows(template.nact_bottom, sub_top, rules)
    first = round(middle - span / 2, 3)
    for column in range(columns):
        x0 = first + column * (cont + rules["Cnt.b"])
        for row in rows:
            drawing.box(layers.CONT, x0, row, x0 + cont, row + cont)
    drawing.box(layers.METAL1, first, 0, first + span, rows[-1] + cont + endcap)
    return width


def draw_fill_cell(drawing, sites, template=TEMPLATE):
    return draw_row_frame(drawing, sites, template=template)


# ------------------------------------------------------------------------------
# PCell declarations
# ------------------------------------------------------------------------------

class MosStack(db.PCellDeclarationHelper):
    """One Activ strip with its gates, shared source and drain, Cont and Metal1 pads."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "Type (n or p)", default="n")
        self.param("widths", self.TypeString, "Finger widths (um)", default="0.50")
        self.param("lengths", self.TypeString, "Gate lengths (um)", default="")
        self.param("gaps", self.TypeString, "Inner diffusions (c contacted, u not)", default="")
        self.param("align", self.TypeString, "Straight Activ edge (bottom or top)", default="bottom")
        self.param("gate_side", self.TypeString, "Gate contact side (top or bottom)", default="top")
        self.param("gate_reach", self.TypeDouble, "Poly reach on the gate side (um)", default=0.0)
        self.param("contact_gates", self.TypeString, "Gates with a contact", default="")
        self.param("contact_offset", self.TypeDouble, "Gate contact offset in x (um)", default=0.0)
        self.param("contact_y", self.TypeDouble, "Gate contact from the Activ (um)",
                   default=round(RULES["Cnt.e"] + RULES["Cnt.a"] / 2, 3))

    def display_text_impl(self):
        return f"MosStack({self.kind}, {self.widths})"

    def stack(self):
        return mos_stack(self.kind, self.widths, self.lengths, self.gaps, self.align, self.gate_side,
                         self.gate_reach, self.contact_gates, self.contact_offset, self.contact_y)

    def coerce_parameters_impl(self):
        self.stack()

    def produce_impl(self):
        draw_mos_stack(Drawing(self.layout, self.cell), self.stack())


class PinStrap(db.PCellDeclarationHelper):
    """Metal2 pin bar on a site column with its Via1 landing, pin shape and label."""

    def __init__(self):
        super().__init__()
        self.param("net", self.TypeString, "Net", default="A")
        self.param("column", self.TypeDouble, "Site column", default=0)
        self.param("landing_y", self.TypeDouble, "Metal1 landing y (um)", default=TEMPLATE.gate_contact_y)
        self.param("length", self.TypeDouble, "Bar length (um)", default=TEMPLATE.pin_length)

    def display_text_impl(self):
        return f"PinStrap({self.net})"

    def strap(self):
        return pin_strap(self.net, self.column, self.landing_y, self.length)

    def coerce_parameters_impl(self):
        self.strap()

    def produce_impl(self):
        draw_pin_strap(Drawing(self.layout, self.cell), self.strap())


class RowFrame(db.PCellDeclarationHelper):
    """Boundary, rails, NWell, pSD band and DigiBnd of a row cell."""

    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=1)
        self.param("psd_band", self.TypeBoolean, "pSD band", default=True)

    def display_text_impl(self):
        return f"RowFrame({self.sites})"

    def coerce_parameters_impl(self):
        frame_width(self.sites)

    def produce_impl(self):
        draw_row_frame(Drawing(self.layout, self.cell), self.sites, self.psd_band)


class TapCell(db.PCellDeclarationHelper):
    """NWell and substrate ties inside a row frame."""

    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=2)

    def display_text_impl(self):
        return f"TapCell({self.sites})"

    def produce_impl(self):
        draw_tap_cell(Drawing(self.layout, self.cell), self.sites)


class FillCell(db.PCellDeclarationHelper):
    """A row frame with nothing inside."""

    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=1)

    def display_text_impl(self):
        return f"FillCell({self.sites})"

    def produce_impl(self):
        draw_fill_cell(Drawing(self.layout, self.cell), self.sites)


PCELLS = {"MosStack": MosStack, "PinStrap": PinStrap, "RowFrame": RowFrame,
          "TapCell": TapCell, "FillCell": FillCell}
