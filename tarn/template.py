# ==============================================================================
# tarn/template.py : row template of the library, derived from the rules
# ==============================================================================

import math
import os
import re
from dataclasses import dataclass, fields

from tarn.rules import KIT, RULES_FILE, RuleError, kit_file, lef_layer_value, load_rules, positive

KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def read_kit_pitches(pdk_root=None, kit=KIT):
    """Metal1 track pitch and Metal2 column pitch of the kit's technology LEF."""
    lef = kit_file(KIT_LEF, pdk_root, kit)
    text = lef.read_text()
    return (lef_layer_value(text, "Metal1", "PITCH", lef.name),
            lef_layer_value(text, "Metal2", "PITCH", lef.name))


GRID = load_rules()["grid"]

# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

# The site is one Metal2 pitch wide, so that pins sit on the kit's columns
TRACK_PITCH, SITE_WIDTH = read_kit_pitches()

TRACKS       = 5
RAIL_LAYER   = "Metal1"
RAIL_WIDTH   = 0.30

# P to N width ratio of the widest common-gate column, as in sg13g2_inv_1
# (1.12 um over 0.74 um).
P_TO_N = 1.5


def snap(value, step=GRID):
    return round(round(value / step) * step, 3)


def snap_down(value, step=GRID):
    return round(math.floor(value / step + 1e-9) * step, 3)


def snap_up(value, step=GRID):
    return round(math.ceil(value / step - 1e-9) * step, 3)


# ------------------------------------------------------------------------------
# Fixed template
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Template:
    tracks:             int
    track_pitch:        float
    height:             float
    site_width:         float
    rail_layer:         str
    rail_width:         float
    nact_bottom:        float
    nact_top:           float
    nwell_edge:         float
    pact_bottom:        float
    pact_top:           float
    psd_bottom:         float
    psd_top:            float
    gate_contact_y:     float
    activ_inset:        float
    poly_inset:         float
    metal1_inset:       float
    metal2_inset:       float
    pin_width:          float
    pin_length:         float
    free_tracks:        int = 0
    split_free_tracks:  int = 0
    split_nact_top:     float | None = None
    split_pact_bottom:  float | None = None

    @property
    def n_width_max(self):
        return round(self.nact_top - self.nact_bottom, 3)

    @property
    def p_width_max(self):
        return round(self.pact_top - self.pact_bottom, 3)

    @property
    def split_n_width_max(self):
        """Widest N device of a split-gate column with stacked gate contacts."""
        if self.split_nact_top is None:
            return None
        return round(self.split_nact_top - self.nact_bottom, 3)

    @property
    def split_p_width_max(self):
        if self.split_pact_bottom is None:
            return None
        return round(self.pact_top - self.split_pact_bottom, 3)

    def column_x(self, column):
        """Centre of a site column, where Metal2 pins sit."""
        return round((column + 0.5) * self.site_width, 3)


# ------------------------------------------------------------------------------
# Rail-side term
# ------------------------------------------------------------------------------

def contacted_activ(rules):
    """Narrowest Activ band that holds one Cont."""
    return rules["Cnt.a"] + 2 * rules["Cnt.c"]


def rail_space_name(rules, rail_width):
    # A rail that runs the whole row is taken as a parallel run above 1.0 um
    if rail_width > rules["M1.e.width"] + 1e-9:
        return "M1.e"
    return "M1.b"


def rail_space(rules, rail_width):
    return rules[rail_space_name(rules, rail_width)]


def rail_clearance(rules, rail_width):
    """Shared edge to the outer edge of a contacted Activ band."""
    metal = rail_width / 2 + rail_space(rules, rail_width) + rules["M1.c1"] - rules["Cnt.c"]
    gate = rules["Gat.c"] + rules["Gat.b"] / 2
    return snap_up(max(metal, gate))


def rail_term(rules, rail_width):
    """Shared edge to the inner edge of the narrowest contacted Activ band."""
    return round(rail_clearance(rules, rail_width) + contacted_activ(rules), 4)


# ------------------------------------------------------------------------------
# N to P gap and gate pitch
# ------------------------------------------------------------------------------

COMMON  = "common gate"
STACKED = "split, stacked"
SIDE    = "split, side by side"
COLUMNS = (COMMON, STACKED, SIDE)


def gate_pad(rules):
    """GatPoly pad around one gate Cont."""
    return rules["Cnt.a"] + 2 * rules["Cnt.d"]


def pad_to_activ(rules):
    # Gat.d + Cnt.d equals Cnt.e in SG13G2, the larger one holds if either moves
    return max(rules["Gat.d"], rules["Cnt.e"] - rules["Cnt.d"])


def common_gate_gap(rules):
    contact = max(2 * rules["Cnt.e"] + rules["Cnt.a"], gate_pad(rules) + 2 * pad_to_activ(rules))
    return max(rules["NW.c"] + rules["NW.d"],
               rules["pSD.i"] + rules["pSD.j"],
               contact)


def stacked_contact_gap(rules):
    """N to P gap of a split-gate column with one gate contact above the other."""
    stacked = 2 * pad_to_activ(rules) + 2 * gate_pad(rules) + rules["Gat.b"]
    return round(max(stacked, common_gate_gap(rules)), 4)


def column_gap(rules, column):
    if column == STACKED:
        return stacked_contact_gap(rules)
    if column in (COMMON, SIDE):
        return round(common_gate_gap(rules), 4)
    raise ValueError(f"unknown column kind {column!r}")


def side_by_side_offset(rules):
    """Gate line to the centre of each of the two side-by-side gate contacts.

    Each gate's stub runs up to its own pad, beside the other gate's pad, so
    a pad keeps Gat.b from the other stub, not only from the other pad.
    """
    return round(max(gate_pad(rules) / 2 + rules["Gat.b"] + rules["Gat.a"] / 2,
                     rules["Cnt.a"] / 2 + rules["M1.c1"] + rules["M1.b"] / 2,
                     (rules["Cnt.a"] + rules["Cnt.b"]) / 2), 4)


def side_by_side_pitch(rules):
    """Gate pitch of split-gate columns whose gate contacts sit side by side.

    Between two such columns a Metal1 strap of the shared diffusion node
    crosses the gap, so each gate contact's Metal1 keeps M1.b from it.
    """
    offset = side_by_side_offset(rules)
    metal = 2 * (offset + rules["Cnt.a"] / 2 + rules["M1.c1"] + rules["M1.b"] + rules["M1.a"] / 2)
    poly = 2 * offset + gate_pad(rules) + rules["Gat.b"]
    return round(max(metal, poly), 4)


def contacted_pitch(rules):
    """Gate pitch with one Cont on the diffusion between the gates."""
    return round(rules["Gat.a"] + 2 * rules["Cnt.f"] + rules["Cnt.a"], 4)


# ------------------------------------------------------------------------------
# Stacks and tracks
# ------------------------------------------------------------------------------

STUDY_RAILS = (0.16, 0.20, 0.30)


def column_stack(rules, rail_width, column):
    """Rail term, gap and rail term of one column, in um."""
    return round(2 * rail_term(rules, rail_width) + column_gap(rules, column), 4)


def track_count(stack, pitch=TRACK_PITCH):
    return math.ceil(stack / pitch - 1e-9)


def free_track_width(rules):
    return round(rules["M1.a"] + rules["M1.b"], 4)


def free_tracks(rules, stack, tracks, pitch=TRACK_PITCH):
    slack = tracks * pitch - stack
    return max(0, math.floor(slack / free_track_width(rules) + 1e-9))


def via1_landing(rules):
    """Narrowest Metal1 rail that takes the power grid's Via1 with its endcaps."""
    return round(rules["V1.a"] + 2 * rules["V1.c1"], 4)


@dataclass(frozen=True)
class StudyRow:
    rail_width:  float
    cnt_c:       float
    column:      str
    rail_term:   float
    gap:         float
    stack:       float
    tracks:      int
    height:      float
    free:        int
    free_at:     int
    landing:     bool


def study_row(rules, rail_width, column):
    stack = column_stack(rules, rail_width, column)
    tracks = track_count(stack)
    return StudyRow(
        rail_width=rail_width, cnt_c=rules["Cnt.c"], column=column,
        rail_term=rail_term(rules, rail_width), gap=column_gap(rules, column),
        stack=stack, tracks=tracks, height=round(tracks * TRACK_PITCH, 3),
        free=free_tracks(rules, stack, tracks),
        free_at=track_count(stack + free_track_width(rules)),
        landing=rail_width >= via1_landing(rules) - 1e-9,
    )


def study(rules_file=RULES_FILE, rails=STUDY_RAILS, columns=COLUMNS, rule_sets=None):
    """Every rail and column, outside DigiBnd and inside it."""
    rule_sets = rule_sets or (load_rules(rules_file, digibnd=False), load_rules(rules_file, digibnd=True))
    return [study_row(rules, rail, column)
            for rail in rails for rules in rule_sets for column in columns]


# ------------------------------------------------------------------------------
# Rail width, electromigration and IR drop
# ------------------------------------------------------------------------------

KIT_ITF      = "libs.tech/parasitics/itf/sg13g2_typ.itf"

STRAP_PITCH  = 100.0    # um between the straps that feed one rail
ROW_CURRENT  = 2.0      # uA per um of row, average
RAIL_ROWS    = 2        # a rail on a shared edge feeds the row and its mirror
VDD          = 1.20
DROP_SHARE   = 0.01     # of VDD, on one rail


class RailError(ValueError):
    pass


@dataclass(frozen=True)
class KitMetal1:
    sheet_resistance:    float   # ohm per square, technology LEF
    typical_resistance:  float   # ohm per square, typical extraction
    current_density:     float   # mA per um of width, technology LEF
    source:              str


def read_kit_metal1(pdk_root=None, kit=KIT):
    """Metal1 sheet resistance and DC current limit, read where the kit keeps them."""
    lef = kit_file(KIT_LEF, pdk_root, kit)
    text = lef.read_text()
    sheet = lef_layer_value(text, "Metal1", "RESISTANCE RPERSQ", lef.name)
    density = lef_layer_value(text, "Metal1", "DCCURRENTDENSITY AVERAGE", lef.name)

    itf = kit_file(KIT_ITF, pdk_root, kit)
    match = re.search(r"^CONDUCTOR\s+Metal1\s*\{[^}]*\bRPSQ=(\S+?)\s", itf.read_text(), re.M)
    if not match:
        raise RuleError(f"{itf.name}: CONDUCTOR Metal1 has no RPSQ")
    typical = positive(match.group(1), f"{itf.name}: CONDUCTOR Metal1 RPSQ")
    return KitMetal1(sheet, typical, density, f"{lef.name}, {itf.name}")


@dataclass(frozen=True)
class RailEstimate:
    rail_width:        float   # um
    strap_pitch:       float   # um
    row_current:       float   # uA per um of row
    rows:              int
    sheet_resistance:  float   # ohm per square
    current_density:   float   # mA per um of width
    vdd:               float   # V
    drop_share:        float
    landing:           float   # um

    @property
    def current(self):
        """Largest rail current in mA, beside a strap, fed from both sides."""
        return self.rows * self.row_current * self.strap_pitch / 2 / 1000

    @property
    def current_limit(self):
        return self.current_density * self.rail_width

    @property
    def drop(self):
        """Drop in mV at mid-span of a uniformly loaded rail."""
        ohm_per_um = self.sheet_resistance / self.rail_width
        amp_per_um = self.rows * self.row_current * 1e-6
        return ohm_per_um * amp_per_um * self.strap_pitch ** 2 / 8 * 1000

    @property
    def drop_limit(self):
        return self.vdd * self.drop_share * 1000

    @property
    def pitch_limit_em(self):
        """Widest strap pitch in um that keeps the rail current at its limit."""
        return 2 * self.current_limit * 1000 / (self.rows * self.row_current)

    @property
    def pitch_limit_ir(self):
        ohm_per_um = self.sheet_resistance / self.rail_width
        amp_per_um = self.rows * self.row_current * 1e-6
        return math.sqrt(self.drop_limit / 1000 * 8 / (ohm_per_um * amp_per_um))

    def failures(self):
        found = []
        if self.current > self.current_limit * (1 + 1e-9):
            found.append(f"rail current {self.current:.4g} mA is above the Metal1 DC limit "
                         f"of {self.current_limit:.4g} mA for a {self.rail_width} um rail")
        if self.drop > self.drop_limit * (1 + 1e-9):
            found.append(f"rail drop {self.drop:.4g} mV is above the {self.drop_limit:.4g} mV allowed")
        if self.rail_width < self.landing - 1e-9:
            found.append(f"rail of {self.rail_width} um cannot take a Via1 landing of {self.landing} um")
        return found

    def check(self):
        found = self.failures()
        if found:
            raise RailError(". ".join(found))
        return self


def rail_estimate(rules, rail_width=RAIL_WIDTH, strap_pitch=STRAP_PITCH, row_current=ROW_CURRENT,
                  rows=RAIL_ROWS, vdd=VDD, drop_share=DROP_SHARE, kit=None):
    for name, value in (("rail_width", rail_width), ("strap_pitch", strap_pitch),
                        ("row_current", row_current), ("rows", rows), ("vdd", vdd),
                        ("drop_share", drop_share)):
        positive(str(value), f"rail estimate {name}")
    kit = kit or read_kit_metal1()
    return RailEstimate(
        rail_width=rail_width, strap_pitch=strap_pitch, row_current=row_current, rows=rows,
        sheet_resistance=max(kit.sheet_resistance, kit.typical_resistance),
        current_density=kit.current_density, vdd=vdd, drop_share=drop_share,
        landing=via1_landing(rules),
    )


# ------------------------------------------------------------------------------
# Template
# ------------------------------------------------------------------------------

def fix_template(rules=None, tracks=TRACKS, rail_width=RAIL_WIDTH):
    rules = rules or load_rules()
    height = round(tracks * TRACK_PITCH, 3)
    landing = via1_landing(rules)
    if rail_width < landing - 1e-9:
        raise RuleError(f"rail of {rail_width} um cannot take a Via1 landing of {landing:.3f} um")

    # Activ bands
    clearance = rail_clearance(rules, rail_width)
    nact_bottom = clearance
    pact_top = round(height - clearance, 3)
    widths = pact_top - nact_bottom - common_gate_gap(rules)
    n_width = snap(widths / (1 + P_TO_N), 0.01)
    if n_width < contacted_activ(rules):
        raise RuleError(f"{tracks} tracks leave no contacted N device ({n_width} um)")
    nact_top = round(nact_bottom + n_width, 3)

    # Wells and implants
    nwell_edge = round(nact_top + rules["NW.d"], 3)
    pact_bottom = round(nwell_edge + rules["NW.c"], 3)
    psd_low = nact_top + rules["pSD.j"]
    psd_high = pact_bottom - rules["pSD.i"]
    if psd_low > psd_high + 1e-9:
        raise RuleError("the N to P gap cannot hold the pSD edge (pSD.i, pSD.j)")

    # Metal2 pin bar crossing two Metal3 tracks
    pin_width = rules["Mn.a"]
    crossing = TRACK_PITCH + rules["Vn.a"] + 2 * rules["Vn.c1"]
    pin_length = snap_up(max(crossing, rules["Mn.d"] / pin_width), 0.01)

    # Split-gate column with stacked gate contacts, when it fits
    split_gap = stacked_contact_gap(rules)
    room = pact_top - nact_bottom - split_gap
    split_n = max(snap(room / (1 + P_TO_N), 0.01), contacted_activ(rules))
    split_nact_top = split_pact_bottom = None
    if room - split_n >= contacted_activ(rules) - 1e-9:
        split_nact_top = round(nact_bottom + split_n, 3)
        split_pact_bottom = round(split_nact_top + split_gap, 3)

    return Template(
        tracks=tracks, track_pitch=TRACK_PITCH, height=height, site_width=SITE_WIDTH,
        rail_layer=RAIL_LAYER, rail_width=rail_width,
        nact_bottom=nact_bottom, nact_top=nact_top, nwell_edge=nwell_edge,
        pact_bottom=pact_bottom, pact_top=pact_top,
        psd_bottom=snap((psd_low + psd_high) / 2), psd_top=height,
        gate_contact_y=snap((nact_top + pact_bottom) / 2),
        activ_inset=snap_up(rules["Act.b"] / 2), poly_inset=snap_up(rules["Gat.b"] / 2),
        metal1_inset=snap_up(rules["M1.b"] / 2), metal2_inset=snap_up(rules["Mn.b"] / 2),
        pin_width=pin_width, pin_length=pin_length,
        free_tracks=free_tracks(rules, column_stack(rules, rail_width, COMMON), tracks),
        split_free_tracks=free_tracks(rules, column_stack(rules, rail_width, STACKED), tracks),
        split_nact_top=split_nact_top, split_pact_bottom=split_pact_bottom,
    )


def study_tracks(environment=os.environ, tracks=TRACKS):
    """Track count of this build: the library's, or another one for the height study."""
    text = environment.get("TARN_TRACKS", "")
    if not text:
        return tracks
    if not text.isdigit() or int(text) < 1:
        raise RuleError(f"TARN_TRACKS is {text!r}, not a whole number of tracks")
    return int(text)


# The height study draws the MUX4 and the latch at other heights with
# TARN_TRACKS set; the library is built at TRACKS
TEMPLATE = fix_template(tracks=study_tracks())


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def um(value):
    """A length with two to four decimals, as few as it needs."""
    text = f"{value:.4f}".rstrip("0")
    whole, _, decimals = text.partition(".")
    return f"{whole}.{decimals.ljust(2, '0')}"


def plus(values):
    return " + ".join(um(value) for value in values)


def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells]
    return ["  " + line for line in lines]


def study_lines(rows):
    header = ["Rail", "Cnt.c", "Column", "Rail term", "Gap", "Stack", "N", "Height",
              "Free", "N, 1 free", "Via1"]
    body = [[um(row.rail_width), um(row.cnt_c), row.column, um(row.rail_term), um(row.gap),
             um(row.stack), row.tracks, um(row.height), row.free, row.free_at,
             "yes" if row.landing else "no"] for row in rows]
    return table(header, body)


def worked_lines(rules, rail_width=RAIL_WIDTH, column=COMMON):
    space = rail_space_name(rules, rail_width)
    metal = [rail_width / 2, rules[space], rules["M1.c1"], rules["Cnt.a"], rules["Cnt.c"]]
    gate = [rules["Gat.c"], rules["Gat.b"] / 2, rules["Cnt.a"], rules["Cnt.c"], rules["Cnt.c"]]
    term = rail_term(rules, rail_width)
    gap = column_gap(rules, column)
    stack = column_stack(rules, rail_width, column)
    tracks = track_count(stack)
    lines = [
        f"Metal1 side   rail/2 + {space} + M1.c1 + Cnt.a + Cnt.c",
        f"              {plus(metal)} = {um(sum(metal))} um",
        "Gate side     Gat.c + Gat.b/2 + Cnt.a + 2 Cnt.c",
        f"              {plus(gate)} = {um(sum(gate))} um",
        f"Rail term     larger of the two, Activ edge on the {um(GRID)} um grid = {um(term)} um",
    ]
    if column == STACKED:
        pad, side = gate_pad(rules), pad_to_activ(rules)
        lines += ["Gap           Gat.d + (Cnt.a + 2 Cnt.d) + Gat.b + (Cnt.a + 2 Cnt.d) + Gat.d",
                  f"              {plus([side, pad, rules['Gat.b'], pad, side])} = {um(gap)} um"]
    else:
        terms = [rules["NW.c"] + rules["NW.d"], rules["pSD.i"] + rules["pSD.j"],
                 2 * rules["Cnt.e"] + rules["Cnt.a"]]
        lines += ["Gap           larger of NW.c + NW.d, pSD.i + pSD.j, 2 Cnt.e + Cnt.a",
                  f"              {um(rules['NW.c'])} + {um(rules['NW.d'])}, "
                  f"{um(rules['pSD.i'])} + {um(rules['pSD.j'])}, "
                  f"2 x {um(rules['Cnt.e'])} + {um(rules['Cnt.a'])} = "
                  f"{', '.join(um(value) for value in terms)}, so {um(gap)} um"]
    lines += [f"Stack         {plus([term, gap, term])} = {um(stack)} um",
              f"Tracks        {um(stack)} / {um(TRACK_PITCH)} rounded up = {tracks}, "
              f"{um(tracks * TRACK_PITCH)} um, {free_tracks(rules, stack, tracks)} free Metal1 tracks"]
    return ["  " + line for line in lines]


def pitch_lines(rules):
    offset = side_by_side_offset(rules)
    metal = [offset, rules["Cnt.a"] / 2 + rules["M1.c1"], rules["M1.b"], rules["M1.a"] / 2]
    lines = [
        "Contact offset  (Cnt.a + 2 Cnt.d) / 2 + Gat.b + Gat.a / 2 = "
        f"{um(gate_pad(rules) / 2)} + {um(rules['Gat.b'])} + {um(rules['Gat.a'] / 2)} = {um(offset)} um",
        "Gate pitch      2 x (offset + Cnt.a/2 + M1.c1 + M1.b + M1.a/2)",
        f"                2 x ({plus(metal)}) = {um(side_by_side_pitch(rules))} um",
        "Pad to pad      2 x offset + (Cnt.a + 2 Cnt.d) + Gat.b = "
        f"{um(2 * offset + gate_pad(rules) + rules['Gat.b'])} um",
        "Contacted       Gat.a + 2 Cnt.f + Cnt.a = "
        f"{plus([rules['Gat.a'], rules['Cnt.f'], rules['Cnt.f'], rules['Cnt.a']])} = {um(contacted_pitch(rules))} um",
    ]
    return ["  " + line for line in lines]


def estimate_lines(rules, kit, rails=STUDY_RAILS):
    estimate = rail_estimate(rules, kit=kit)
    lines = table(["Input", "Value"], [
        ["Strap pitch", f"{estimate.strap_pitch:g} um"],
        ["Row current", f"{estimate.row_current:g} uA per um of row"],
        ["Rows fed by one rail", estimate.rows],
        ["Metal1 sheet resistance", f"{kit.sheet_resistance:g} ohm/sq (LEF RESISTANCE RPERSQ), "
                                    f"typical {kit.typical_resistance:g} ohm/sq (ITF RPSQ)"],
        ["Metal1 DC current limit", f"{kit.current_density:g} mA per um of width (LEF DCCURRENTDENSITY AVERAGE)"],
        ["Drop allowed on one rail", f"{estimate.drop_share * 100:g} % of {estimate.vdd:.2f} V"],
    ])
    body = []
    for rail in rails:
        case = rail_estimate(rules, rail_width=rail, kit=kit)
        body.append([um(rail),
                     f"{case.current:.3f}", f"{case.current_limit:.3f}", verdict(case.current, case.current_limit),
                     f"{case.drop:.2f}", f"{case.drop_limit:.1f}", verdict(case.drop, case.drop_limit),
                     um(case.landing), verdict(case.landing, rail)])
    header = ["Rail", "Current mA", "Limit mA", "EM", "Drop mV", "Limit mV", "IR", "Via1 landing", "Via1"]
    lines += [""] + table(header, body)
    return lines + ["", f"  Widest strap pitch for the {um(RAIL_WIDTH)} um rail: {estimate.pitch_limit_em:.0f} um "
                    f"by EM, {estimate.pitch_limit_ir:.0f} um by IR drop"]


def verdict(value, limit):
    return "pass" if value <= limit * (1 + 1e-9) else "fail"


def template_lines(template):
    rows = [[field.name, getattr(template, field.name)] for field in fields(template)]
    rows += [[name, getattr(template, name)] for name in
             ("n_width_max", "p_width_max", "split_n_width_max", "split_p_width_max")]
    return table(["Field", "Value"], [[name, um(value) if isinstance(value, float) else value]
                                      for name, value in rows])


def rule_lines(rule_sets):
    rows = []
    for name in sorted(set().union(*(rules.trace for rules in rule_sets))):
        seen = []
        for rules in rule_sets:
            rule = rules.rule(name)
            if rule not in seen:
                seen.append(rule)
                rows.append([rule.name, um(rule.value), rule.section, f"{rule.source} {rule.key}", rule.text])
    return table(["Rule", "Value", "Section", "Kit file and key", "Description"], rows)


def report(rules_file=RULES_FILE, kit=None):
    general = load_rules(rules_file, digibnd=False).traced()
    digital = load_rules(rules_file, digibnd=True).traced()
    kit = kit or read_kit_metal1()
    template = fix_template(digital)

    lines = ["Row height study", "", "Column stacks in um, track pitch "
             f"{um(TRACK_PITCH)} um, one free Metal1 track = M1.a + M1.b = {um(free_track_width(digital))} um", ""]
    lines += study_lines(study(rule_sets=(general, digital)))
    lines += ["", f"Worked stack, {um(RAIL_WIDTH)} um rail, DigiBnd, common-gate column", ""]
    lines += worked_lines(digital)
    lines += ["", f"Worked stack, {um(RAIL_WIDTH)} um rail, DigiBnd, split-gate column, stacked contacts", ""]
    lines += worked_lines(digital, column=STACKED)
    lines += ["", "Split-gate column with side-by-side gate contacts, DigiBnd", ""]
    lines += pitch_lines(digital)
    lines += ["", f"Rail estimate, one row between two power straps ({kit.source})", ""]
    lines += estimate_lines(digital, kit)
    lines += ["", f"Fixed template, {template.tracks} tracks, DigiBnd", ""]
    lines += template_lines(template)
    lines += ["", "Rules read from the kit, with their sections in the SG13G2 Layout Rules", ""]
    lines += rule_lines((general, digital))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    print(report(), end="")
