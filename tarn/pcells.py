# ==============================================================================
# tarn/pcells.py : PCells of the TarnLattice KLayout library
# ==============================================================================

import math
from dataclasses import dataclass, field

import klayout.db as db

from tarn import layers
from tarn.drawing import Drawing
from tarn.rules import load_rules
from tarn.template import GRID, TEMPLATE, contacted_activ, gate_pad, side_by_side_offset, snap_up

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
# EulerPair geometry
# ------------------------------------------------------------------------------

ROWS = ("n", "p")
SPLIT_MODES = ("stacked", "side")
PAD_MODES = ("rail", "centre")


@dataclass
class PairSlot:
    row: str
    column: int
    gate: str
    width: float
    left: str
    right: str


@dataclass
class PairDiffusion:
    row: str
    boundary: int
    net: str
    x0: float
    x1: float
    contact: bool
    contact_x: float = 0.0
    rows: list = field(default_factory=list)
    side: str = "shared"      # or left, right: whose end it is at a break

    def pad(self, rules=RULES):
        """Metal1 pad over the Cont column: x0, y0, x1, y1."""
        half = rules["Cnt.a"] / 2
        return (round(self.contact_x - half, 3), round(self.rows[0] - rules["M1.c1"], 3),
                round(self.contact_x + half, 3), round(self.rows[-1] + rules["Cnt.a"] + rules["M1.c1"], 3))


@dataclass
class PairContact:
    column: int
    row: str          # n, p, or np for a common gate
    net: str
    x: float
    y: float

    def metal(self, rules=RULES):
        half = rules["Cnt.a"] / 2
        return (round(self.x - half - rules["M1.c1"], 3), round(self.y - half, 3),
                round(self.x + half + rules["M1.c1"], 3), round(self.y + half, 3))


@dataclass
class Pair:
    columns: int
    gates: list
    slots: dict
    diffusions: list
    contacts: list
    activ: list
    poly: list
    rails: dict
    width: float

    def slot(self, row, column):
        return self.slots.get((row, column))

    def gate_x(self, column):
        return round(sum(self.gates[column]) / 2, 3)

    def diffusion(self, row, boundary, net=None, side=None):
        """The diffusion of a row at a boundary; a break has a left and a right one."""
        found = [item for item in self.diffusions if item.row == row and item.boundary == boundary
                 and (net is None or item.net == net) and (side is None or item.side == side)]
        if len(found) != 1:
            raise PCellError(f"EulerPair: row {row} has {len(found)} diffusions at boundary {boundary}"
                             + (f" on net {net}" if net else "") + (f" on its {side} side" if side else ""))
        return found[0]

    def contact(self, column, row=None):
        found = [item for item in self.contacts if item.column == column and (row is None or row in item.row)]
        if len(found) != 1:
            raise PCellError(f"EulerPair: column {column} has {len(found)} gate contacts"
                             + (f" on its {row} gate" if row else ""))
        return found[0]


def tokens(text):
    return str(text).replace(",", " ").split()


def per_column(text, count, what, default):
    """Numbers, one per column or one for all; '-' or an empty text takes the default."""
    words = tokens(text)
    if not words:
        return [default] * count
    if len(words) == 1 and count > 1:
        words = words * count
    if len(words) != count:
        raise PCellError(f"EulerPair: {what} gives {len(words)} values for {count} columns")
    values = []
    for word in words:
        if word == "-":
            values.append(default)
            continue
        try:
            values.append(float(word))
        except ValueError:
            raise PCellError(f"EulerPair: {what}: {word!r} is not a number") from None
    return values


def break_shifts(text, count):
    """Cont shift of each diffusion as (left end, right end); 'a|b' moves the two ends of a break apart."""
    words = tokens(text)
    if not words:
        return [(0.0, 0.0)] * count
    if len(words) == 1 and count > 1:
        words = words * count
    if len(words) != count:
        raise PCellError(f"EulerPair: shifts gives {len(words)} values for {count} columns")
    found = []
    for word in words:
        parts = word.split("|")
        if len(parts) > 2:
            raise PCellError(f"EulerPair: shifts: {word!r} has more than one '|'")
        values = []
        for part in parts:
            if part in ("", "-"):
                values.append(0.0)
                continue
            try:
                values.append(float(part))
            except ValueError:
                raise PCellError(f"EulerPair: shifts: {part!r} is not a number") from None
        found.append((values[0], values[-1]))
    return found


def read_gates(text, row):
    words = tokens(text)
    if not words:
        raise PCellError(f"EulerPair: the {row} gates name no column")
    return [None if word == "-" else word for word in words]


def read_boundaries(text, row, present):
    """Left and right net at every boundary of a row, with its break flag."""
    words = tokens(text)
    columns = len(present)
    if len(words) != columns + 1:
        raise PCellError(f"EulerPair: the {row} nets give {len(words)} diffusions for {columns} columns, "
                         f"which need {columns + 1} (one at each end and one between each two columns)")
    found = []
    for index, word in enumerate(words):
        left = index > 0 and present[index - 1]
        right = index < columns and present[index]
        if "|" in word:
            first, _, second = word.partition("|")
            if "|" in second:
                raise PCellError(f"EulerPair: {row} diffusion {index} {word!r} has more than one break")
            if bool(first) != bool(left) or bool(second) != bool(right):
                raise PCellError(f"EulerPair: {row} diffusion {index} {word!r} does not match its neighbours "
                                 f"(a device on the left: {'yes' if left else 'no'}, "
                                 f"on the right: {'yes' if right else 'no'})")
            found.append((first or None, second or None, bool(left and right)))
        elif word == "-":
            if left or right:
                raise PCellError(f"EulerPair: {row} diffusion {index} is '-' but a device needs it")
            found.append((None, None, False))
        else:
            if not left and not right:
                raise PCellError(f"EulerPair: {row} diffusion {index} names {word} but no device is beside it")
            found.append((word if left else None, word if right else None, False))
    return found


def read_contact(word, column, common, rows_present):
    """Gate contact specs of one column: {row: (y or None, dx)} or no entry for none."""
    if word in ("", "*"):
        return {"np": (None, 0.0)} if common else {row: (None, None) for row in rows_present}
    parts = word.split("/")
    if common:
        if len(parts) != 1:
            raise PCellError(f"EulerPair: column {column} has one gate, so its contact {word!r} takes no '/'")
        return {} if word == "-" else {"np": contact_spec(word, column)}
    if len(parts) != len(rows_present):
        raise PCellError(f"EulerPair: column {column} has {len(rows_present)} gates, "
                         f"so its contact {word!r} needs {len(rows_present)} part(s) split by '/'")
    found = {}
    for row, part in zip(rows_present, parts):
        if part != "-":
            found[row] = contact_spec(part, column)
    return found


def contact_spec(text, column):
    where, _, shift = text.partition("@")
    try:
        y = None if where in ("", "*") else float(where)
        dx = None if shift == "" else float(shift)
    except ValueError:
        raise PCellError(f"EulerPair: column {column} contact {text!r} is not y, y@dx or *@dx") from None
    return y, dx


def euler_pair(n_gates="A", p_gates="A", n_nets="VSS Y", p_nets="VDD Y", n_widths="", p_widths="",
               length=0.0, spaces="", shifts="", contacts="", split="stacked", pads="centre", rows=0,
               bare="auto", rails="VSS VDD", template=TEMPLATE, rules=RULES, check=True):
    """Positions of an EulerPair, x from its left edge, y in the row template.

    A caller that is still spacing the columns may leave out the contact
    checks (check=False) for a first look at the positions.
    """
    if split not in SPLIT_MODES:
        raise PCellError(f"EulerPair: split {split!r} is neither stacked nor side")
    if pads not in PAD_MODES:
        raise PCellError(f"EulerPair: pads {pads!r} is neither rail nor centre")
    gates = {"n": read_gates(n_gates, "n"), "p": read_gates(p_gates, "p")}
    columns = len(gates["n"])
    if len(gates["p"]) != columns:
        raise PCellError(f"EulerPair: {columns} n gates but {len(gates['p'])} p gates")
    for index in range(columns):
        if gates["n"][index] is None and gates["p"][index] is None:
            raise PCellError(f"EulerPair: column {index} has neither an n nor a p gate")
    present = {row: [gate is not None for gate in gates[row]] for row in ROWS}
    bounds = {"n": read_boundaries(n_nets, "n", present["n"]), "p": read_boundaries(p_nets, "p", present["p"])}
    common = [gates["n"][index] is not None and gates["n"][index] == gates["p"][index] for index in range(columns)]
    split_columns = [present["n"][index] and present["p"][index] and not common[index] for index in range(columns)]

    # Widths, the split bands for split columns when stacked
    limit = {"n": template.n_width_max, "p": template.p_width_max}
    narrow = {"n": template.split_n_width_max or limit["n"], "p": template.split_p_width_max or limit["p"]}
    widths = {}
    for row, text in (("n", n_widths), ("p", p_widths)):
        values = per_column(text, columns, f"{row} widths", None)
        for index, value in enumerate(values):
            if not present[row][index]:
                continue
            if value is None:
                value = narrow[row] if split_columns[index] and split == "stacked" else limit[row]
            if value < rules["Act.a"] - EPSILON:
                raise PCellError(f"EulerPair: {row} width {value} um of column {index} is under Act.a "
                                 f"({rules['Act.a']} um)")
            if value > limit[row] + EPSILON:
                raise PCellError(f"EulerPair: {row} width {value} um of column {index} is wider than the "
                                 f"template's {row} band ({limit[row]} um)")
            if not on_grid(value):
                raise PCellError(f"EulerPair: {row} width {value} um of column {index} is off the {GRID * 1000:g} nm grid")
            widths[row, index] = round(value, 3)
    length = length or rules["Gat.a"]
    if length < rules["Gat.a"] - EPSILON or not on_grid(length):
        raise PCellError(f"EulerPair: gate length {length} um is under Gat.a or off the {GRID * 1000:g} nm grid")
    extra = per_column(spaces, columns + 1, "spaces", 0.0)
    shift = break_shifts(shifts, columns + 1)
    if any(value < -EPSILON for value in extra):
        raise PCellError("EulerPair: spaces must not be negative")

    # Slots with their diffusion nets
    slots = {}
    for row in ROWS:
        for index in range(columns):
            if present[row][index]:
                slots[row, index] = PairSlot(row, index, gates[row][index], widths[row, index],
                                             bounds[row][index][1], bounds[row][index + 1][0])

    # Nets left bare: met once, between two devices, and nowhere else
    counts = {}
    for row in ROWS:
        for left, right, _ in bounds[row]:
            for net in {left, right} - {None}:
                counts[net] = counts.get(net, 0) + 1
        for gate in gates[row]:
            if gate:
                counts[gate] = counts.get(gate, 0) + 1
    rail_words = [word for word in tokens(rails) if word != "-"]
    if rail_words and len(rail_words) != 2:
        raise PCellError(f"EulerPair: rails {rails!r} must name the n rail net and the p rail net, or be '-'")
    rail_nets = dict(zip(ROWS, rail_words))
    if bare == "auto":
        bare_nets = {left for row in ROWS for left, right, broken in bounds[row]
                     if left and right and not broken and counts[left] == 1 and left != rail_nets.get(row)}
    else:
        bare_nets = set(tokens(bare)) - {"-"}

    # Widths of the boundaries along x
    end = rules["Cnt.c"] + rules["Cnt.a"] + rules["Cnt.f"]
    contacted = 2 * rules["Cnt.f"] + rules["Cnt.a"]
    needs = []
    for index in range(columns + 1):
        need = 0.0
        for row in ROWS:
            left, right, broken = bounds[row][index]
            if broken:
                need = max(need, 2 * end + rules["Act.b"])
            elif left and right:
                need = max(need, rules["Gat.b"] if left in bare_nets else contacted + unequal(slots, row, index, rules))
            elif left or right:
                if (left or right) in bare_nets:
                    raise PCellError(f"EulerPair: {row} diffusion {index} ({left or right}) is an end, "
                                     "which must be contacted")
                need = max(need, end)
        needs.append(round(need + extra[index], 3))
    gate_spans, x = [], 0.0
    for index in range(columns):
        x += needs[index]
        gate_spans.append((round(x, 3), round(x + length, 3)))
        x += length
    total = round(x + needs[columns], 3)

    # Diffusions, Activ and Cont
    diffusions, activ = [], []
    for row in ROWS:
        for index in range(columns):
            if present[row][index]:
                g0, g1 = gate_spans[index]
                activ.append(band_box(row, g0, g1, widths[row, index], template))
        for index, (left, right, broken) in enumerate(bounds[row]):
            start = gate_spans[index - 1][1] if index > 0 else 0.0
            stop = gate_spans[index][0] if index < columns else total
            if left and right and not broken:
                if shift[index][0] != shift[index][1]:
                    raise PCellError(f"EulerPair: shift {shift[index][0]}|{shift[index][1]} at boundary {index} "
                                     "splits a diffusion that has no break")
                diffusions.append(shared_diffusion(row, index, left, start, stop, shift[index][0], slots,
                                                   bare_nets, activ, template, rules))
                continue
            if left:
                diffusions.append(end_diffusion(row, index, left, start, +1, shift[index][0], slots[row, index - 1],
                                                activ, template, rules))
            if right:
                diffusions.append(end_diffusion(row, index, right, stop, -1, shift[index][1], slots[row, index],
                                                activ, template, rules))
    for row in ROWS:
        for index, (left, right, broken) in enumerate(bounds[row]):
            if not broken:
                continue
            ends = {item.side: item for item in diffusions if item.row == row and item.boundary == index}
            space = round(ends["right"].x0 - ends["left"].x1, 3)
            if space < rules["Act.b"] - EPSILON:
                raise PCellError(f"EulerPair: the {row} break at boundary {index} leaves {space} um of Activ space, "
                                 f"under Act.b ({rules['Act.b']} um); add to its spaces")
    # A device narrower than a contacted Activ takes its Cont in a wider neighbour's band
    for diffusion in diffusions:
        if diffusion.contact:
            width = max(slot.width for slot in neighbours(slots, diffusion.row, diffusion.boundary))
            own = {"left": [diffusion.boundary - 1], "right": [diffusion.boundary]}.get(
                diffusion.side, [diffusion.boundary - 1, diffusion.boundary])
            band = max(slots[diffusion.row, index].width for index in own)
            if band < contacted_activ(rules) - EPSILON:
                raise PCellError(f"EulerPair: {diffusion.row} diffusion {diffusion.boundary} ({diffusion.net}) "
                                 f"is {band} um wide, narrower than a contacted Activ "
                                 f"({contacted_activ(rules):.2f} um)")
            diffusion.rows = cont_rows(diffusion.row, width, pads, rows, template, rules)

    # Gates and their contacts
    words = tokens(contacts)
    if words and len(words) != columns:
        raise PCellError(f"EulerPair: contacts give {len(words)} entries for {columns} columns")
    poly, found = [], []
    for index in range(columns):
        rows_present = [row for row in ROWS if present[row][index]]
        word = words[index] if words else ""
        specs = read_contact(word, index, common[index], rows_present)
        poly += column_poly(index, gate_spans[index], common[index], rows_present, specs, slots, activ,
                            split, found, template, rules)
    if check:
        check_pair(diffusions, found, poly, activ, rules)
    return Pair(columns, gate_spans, slots, diffusions, found, activ, poly, rail_nets, total)


def band_box(row, x0, x1, width, template):
    if row == "n":
        return (round(x0, 3), template.nact_bottom, round(x1, 3), round(template.nact_bottom + width, 3))
    return (round(x0, 3), round(template.pact_top - width, 3), round(x1, 3), template.pact_top)


def neighbours(slots, row, boundary):
    return [slots[row, index] for index in (boundary - 1, boundary) if (row, index) in slots]


def unequal(slots, row, boundary, rules):
    """Room that a Cont needs beside an Activ step between fingers of unequal width."""
    left, right = slots[row, boundary - 1], slots[row, boundary]
    if abs(left.width - right.width) < EPSILON:
        return 0.0
    return round(2 * max(0.0, rules["Gat.d"] + rules["Cnt.c"] - rules["Cnt.f"]), 3)


def shared_diffusion(row, index, net, start, stop, shift, slots, bare_nets, activ, template, rules):
    left, right = slots[row, index - 1], slots[row, index]
    low, high = sorted((left, right), key=lambda slot: slot.width)
    if abs(left.width - right.width) < EPSILON:
        activ.append(band_box(row, start, stop, left.width, template))
    else:
        # The wider band keeps Gat.d from the narrower gate's end cap
        activ.append(band_box(row, start, stop, low.width, template))
        if high is right:
            activ.append(band_box(row, start + rules["Gat.d"], stop, high.width, template))
        else:
            activ.append(band_box(row, start, stop - rules["Gat.d"], high.width, template))
    if net in bare_nets:
        return PairDiffusion(row, index, net, start, stop, False)
    centre = round(round(((start + stop) / 2 + shift) / GRID) * GRID, 3)
    inset = rules["Cnt.f"] + unequal(slots, row, index, rules) / 2 + rules["Cnt.a"] / 2
    if centre - inset < start - EPSILON or centre + inset > stop + EPSILON:
        raise PCellError(f"EulerPair: the {row} Cont of {net} at boundary {index} is shifted too far "
                         f"for a {stop - start:.3f} um diffusion")
    return PairDiffusion(row, index, net, start, stop, True, centre)


def end_diffusion(row, index, net, gate_edge, direction, shift, slot, activ, template, rules):
    """The end of a device's diffusion, beside a break or at the end of its row."""
    inner = gate_edge + direction * rules["Cnt.f"]
    outer = inner + direction * rules["Cnt.a"]
    if direction * shift < -EPSILON:
        raise PCellError(f"EulerPair: the {row} Cont of {net} at boundary {index} can only move away from its gate")
    inner, outer = inner + shift, outer + shift
    edge = outer + direction * rules["Cnt.c"]
    x0, x1 = sorted((gate_edge, edge))
    activ.append(band_box(row, x0, x1, slot.width, template))
    return PairDiffusion(row, index, net, round(x0, 3), round(x1, 3), True, round((inner + outer) / 2, 3),
                         side="left" if direction > 0 else "right")


def cont_rows(row, width, pads, limit, template, rules):
    if row == "n":
        y0, y1 = template.nact_bottom, template.nact_bottom + width
    else:
        y0, y1 = template.pact_top - width, template.pact_top
    found = contact_rows(y0, y1, rules)
    if limit and limit < len(found):
        found = found[:limit] if row == "n" else found[-limit:]
    if pads == "rail":
        pitch = rules["Cnt.a"] + rules["Cnt.b"]
        if row == "n":
            first = y0 + rules["Cnt.c"]
            found = [round(first + step * pitch, 3) for step in range(len(found))]
        else:
            last = y1 - rules["Cnt.c"] - rules["Cnt.a"]
            found = [round(last - step * pitch, 3) for step in reversed(range(len(found)))]
    return found


def column_poly(index, span, common, rows_present, specs, slots, activ, split, found, template, rules):
    """Gate poly of one column with its contact pads, as (column, row, box) pieces."""
    g0, g1 = span
    middle = (g0 + g1) / 2
    half = gate_pad(rules) / 2
    cap = rules["Gat.c"]
    bottom = template.nact_bottom - cap
    top = template.pact_top + cap
    pieces = []
    if common:
        net = slots["n", index].gate
        pieces.append((index, "np", (g0, bottom, g1, top)))
        for row, (y, dx) in specs.items():
            y = template.gate_contact_y if y is None else y
            x = round(middle + (dx or 0.0), 3)
            pieces.append((index, "np", (x - half, y - half, x + half, y + half)))
            pieces.append((index, "np", (min(g0, x - half), y - half, max(g1, x + half), y + half)))
            found.append(PairContact(index, "np", net, x, round(y, 3)))
        return pieces

    side = rules["Gat.a"]
    for row in rows_present:
        slot = slots[row, index]
        edge = template.nact_bottom + slot.width if row == "n" else template.pact_top - slot.width
        sign = 1 if row == "n" else -1
        reach = edge + sign * cap
        if row in specs:
            y, dx = specs[row]
            if dx is None:
                dx = 0.0 if split == "stacked" or len(rows_present) == 1 else -sign * side_offset(rules)
            x = round(middle + dx, 3)
            if y is None:
                y = clear_of_activ(row, x, activ, template, rules)
            y = round(y, 3)
            # Bar from the stub to the pad on the pad's own side, so that a
            # side-by-side pad of the other gate keeps Gat.b from it
            bar0, bar1 = (y - half, y - half + side) if row == "n" else (y + half - side, y + half)
            reach = max(reach, bar1) if row == "n" else min(reach, bar0)
            pieces.append((index, row, (x - half, y - half, x + half, y + half)))
            pieces.append((index, row, (min(g0, x - half), bar0, max(g1, x + half), bar1)))
            found.append(PairContact(index, row, slot.gate, x, y))
        if row == "n":
            pieces.append((index, row, (g0, bottom, g1, round(reach, 3))))
        else:
            pieces.append((index, row, (g0, round(reach, 3), g1, top)))
    return pieces


def side_offset(rules=RULES):
    """Gate line to a side-by-side contact, clear of the other gate's stub."""
    return round(side_by_side_offset(rules), 3)


def clear_of_activ(row, x, activ, template, rules):
    """Lowest n (highest p) contact centre that keeps Cnt.e and Gat.d from the row's Activ."""
    half = gate_pad(rules) / 2
    away = max(rules["Gat.d"] + half, rules["Cnt.e"] + rules["Cnt.a"] / 2)
    reach = half + rules["Gat.d"]
    beside = [box for box in activ if box[0] < x + reach and box[2] > x - reach]
    if row == "n":
        tops = [box[3] for box in beside if box[3] < template.nwell_edge]
        return snap_up((max(tops) if tops else template.nact_bottom) + away)
    bottoms = [box[1] for box in beside if box[1] > template.nwell_edge]
    return snap_down_grid((min(bottoms) if bottoms else template.pact_top) - away)


def snap_down_grid(value, step=GRID):
    return round(math.floor(value / step + 1e-9) * step, 3)


def check_pair(diffusions, contacts, poly, activ, rules=RULES):
    """Gate contacts against the Activ, the other poly and the Metal1 pads."""
    half_cont = rules["Cnt.a"] / 2
    half_pad = gate_pad(rules) / 2
    for contact in contacts:
        where = f"the {contact.row} gate contact of column {contact.column} ({contact.net})"
        cont = (contact.x - half_cont, contact.y - half_cont, contact.x + half_cont, contact.y + half_cont)
        pad = (contact.x - half_pad, contact.y - half_pad, contact.x + half_pad, contact.y + half_pad)
        for box in activ:
            if gap(cont, box) < rules["Cnt.e"] - EPSILON:
                raise PCellError(f"EulerPair: {where} comes {gap(cont, box):.3f} um from the Activ, "
                                 f"under Cnt.e ({rules['Cnt.e']} um)")
            if gap(pad, box) < rules["Gat.d"] - EPSILON:
                raise PCellError(f"EulerPair: the poly pad of {where} comes {gap(pad, box):.3f} um from the Activ, "
                                 f"under Gat.d ({rules['Gat.d']} um)")
        for column, row, box in poly:
            if column == contact.column and (row == contact.row or "np" in (row, contact.row)):
                continue
            if gap(pad, box) < rules["Gat.b"] - EPSILON:
                raise PCellError(f"EulerPair: the poly pad of {where} comes {gap(pad, box):.3f} um from the "
                                 f"{row} gate of column {column}, under Gat.b ({rules['Gat.b']} um)")
        metal = contact.metal(rules)
        for diffusion in diffusions:
            if diffusion.contact and gap(metal, diffusion.pad(rules)) < rules["M1.b"] - EPSILON:
                raise PCellError(f"EulerPair: the Metal1 of {where} comes {gap(metal, diffusion.pad(rules)):.3f} um "
                                 f"from the pad of {diffusion.net}, under M1.b ({rules['M1.b']} um)")
        for other in contacts:
            if other is contact or other.net == contact.net:
                continue
            if gap(metal, other.metal(rules)) < rules["M1.b"] - EPSILON:
                raise PCellError(f"EulerPair: the Metal1 of {where} comes {gap(metal, other.metal(rules)):.3f} um "
                                 f"from the gate contact of column {other.column}, under M1.b ({rules['M1.b']} um)")


def pair_parameters(columns, breaks=()):
    """EulerPair gates, nets and widths from placed columns.

    Each column has n and p slots, None or an object with device (gate and
    width), left and right, as tarn.euler places them. A boundary listed in
    breaks is drawn as a diffusion break even where the nets agree.
    """
    columns = list(columns)
    if not columns:
        raise PCellError("EulerPair: no columns to place")
    found = {}
    for row in ROWS:
        slots = [getattr(column, row) for column in columns]
        gates = ["-" if slot is None else slot.device.gate for slot in slots]
        widths = ["-" if slot is None else f"{slot.device.width:g}" for slot in slots]
        nets = []
        for index in range(len(slots) + 1):
            left = slots[index - 1].right if index > 0 and slots[index - 1] else ""
            right = slots[index].left if index < len(slots) and slots[index] else ""
            if left and right and left == right and index not in breaks:
                nets.append(left)
            elif left and right:
                nets.append(f"{left}|{right}")
            elif index in (0, len(slots)):
                nets.append(left or right or "-")
            else:
                nets.append(f"{left}|{right}" if left or right else "-")
        found[f"{row}_gates"] = " ".join(gates)
        found[f"{row}_nets"] = " ".join(nets)
        found[f"{row}_widths"] = " ".join(widths)
    return found


def draw_euler_pair(drawing, pair, template=TEMPLATE, rules=RULES):
    cont = rules["Cnt.a"]
    half = cont / 2
    for box in pair.activ:
        drawing.box(layers.ACTIV, *box)
    for _, _, box in pair.poly:
        drawing.box(layers.GATPOLY, *box)

    # Source and drain Cont with Metal1 pads, rail nets strapped to their rail
    for diffusion in pair.diffusions:
        if not diffusion.contact:
            continue
        for row in diffusion.rows:
            drawing.box(layers.CONT, diffusion.contact_x - half, row, diffusion.contact_x + half, row + cont)
        x0, y0, x1, y1 = diffusion.pad(rules)
        if pair.rails.get(diffusion.row) == diffusion.net:
            y0, y1 = (0.0, y1) if diffusion.row == "n" else (y0, template.height)
        drawing.box(layers.METAL1, x0, y0, x1, y1)

    # Gate Cont with Metal1
    for contact in pair.contacts:
        drawing.square(layers.CONT, contact.x, contact.y, cont)
        drawing.box(layers.METAL1, *contact.metal(rules))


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


def tap_island_bottom(width, top, template=TEMPLATE, rules=RULES):
    """Lower edge of the substrate tie's pSD island.

    The island starts pSD.c1 below the tie's Activ. In a low row that leaves
    it under pSD.k, so it is carried down towards the VSS edge, where it must
    keep pSD.b / 2 for the island of a tap in the flipped row.
    """
    bottom = round(template.nact_bottom - rules["pSD.c1"], 3)
    if (top - bottom) * width >= rules["pSD.k"] - EPSILON:
        return bottom
    bottom = snap_down_grid(top - rules["pSD.k"] / width)
    lowest = snap_up(rules["pSD.b"] / 2)
    if bottom < lowest - EPSILON:
        raise PCellError(f"TapCell: a pSD island {width:.3f} um wide needs to reach {bottom:.3f} um "
                         f"for pSD.k ({rules['pSD.k']} um2), past {lowest:.3f} um (pSD.b / 2 from the "
                         "VSS edge). The tap needs more sites")
    return bottom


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

    # A bar over the notch along the shared edge. Without it, a flipped tap
    # one site along leaves a pSD neck narrower than pSD.a across the edge.
    bar = round(template.height - rules["pSD.a"], 3)
    drawing.box(layers.PSD, strip, bar, width - strip, template.psd_top)
    inset = snap_up(max(rules["pSD.b"] / 2, rules["pSD.d"] - template.activ_inset))
    island_top = round(template.psd_bottom - rules["pSD.b"], 3)
    island_bottom = tap_island_bottom(width - 2 * inset, island_top, template, rules)
    drawing.box(layers.PSD, inset, island_bottom, width - inset, island_top)

    # NWell tie in the notch
    tie_left = strip + rules["pSD.d1"]
    tie_right = width - strip - rules["pSD.d1"]
    tie_bottom = round(template.nwell_edge + rules["NW.e"], 3)
    tie_top = round(min(template.height - rules["NW.e"], bar - rules["pSD.d1"]), 3)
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


class EulerPair(db.PCellDeclarationHelper):
    """Aligned n and p stacks from device chains in Euler order, with common and split gates."""

    def __init__(self):
        super().__init__()
        self.param("n_gates", self.TypeString, "n gate of each column (- for none)", default="A")
        self.param("p_gates", self.TypeString, "p gate of each column (- for none)", default="A")
        self.param("n_nets", self.TypeString, "n diffusion nets, A|B at a break", default="VSS Y")
        self.param("p_nets", self.TypeString, "p diffusion nets, A|B at a break", default="VDD Y")
        self.param("n_widths", self.TypeString, "n widths (um)", default="")
        self.param("p_widths", self.TypeString, "p widths (um)", default="")
        self.param("length", self.TypeDouble, "Gate length (um, 0 for Gat.a)", default=0.0)
        self.param("spaces", self.TypeString, "Extra width at each diffusion (um)", default="")
        self.param("shifts", self.TypeString, "Cont shift at each diffusion (um, a|b at a break)", default="")
        self.param("contacts", self.TypeString, "Gate contact of each column (y@dx, n/p when split)", default="")
        self.param("split", self.TypeString, "Split contacts (stacked or side)", default="stacked")
        self.param("pads", self.TypeString, "Cont rows (centre or rail)", default="centre")
        self.param("rows", self.TypeInt, "Most Cont rows (0 for all that fit)", default=0)
        self.param("bare", self.TypeString, "Nets without Cont (auto, - or names)", default="auto")
        self.param("rails", self.TypeString, "n and p nets strapped to the rails", default="VSS VDD")

    def display_text_impl(self):
        return f"EulerPair({self.n_gates} / {self.p_gates})"

    def pair(self):
        return euler_pair(self.n_gates, self.p_gates, self.n_nets, self.p_nets, self.n_widths, self.p_widths,
                          self.length, self.spaces, self.shifts, self.contacts, self.split, self.pads,
                          self.rows, self.bare, self.rails)

    def coerce_parameters_impl(self):
        self.pair()

    def produce_impl(self):
        draw_euler_pair(Drawing(self.layout, self.cell), self.pair())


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


PCELLS = {"MosStack": MosStack, "EulerPair": EulerPair, "PinStrap": PinStrap, "RowFrame": RowFrame,
          "TapCell": TapCell, "FillCell": FillCell}
