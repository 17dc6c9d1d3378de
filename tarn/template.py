# ==============================================================================
# tarn/template.py : row template of the library, derived from the rules
# ==============================================================================

import math
from dataclasses import dataclass

from tarn.rules import RuleError, load_rules

GRID = 0.005

# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

TRACKS       = 6
TRACK_PITCH  = 0.42
SITE_WIDTH   = 0.48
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
    tracks:          int
    track_pitch:     float
    height:          float
    site_width:      float
    rail_layer:      str
    rail_width:      float
    nact_bottom:     float
    nact_top:        float
    nwell_edge:      float
    pact_bottom:     float
    pact_top:        float
    psd_bottom:      float
    psd_top:         float
    gate_contact_y:  float
    activ_inset:     float
    poly_inset:      float
    metal1_inset:    float
    metal2_inset:    float
    pin_width:       float
    pin_length:      float

    @property
    def n_width_max(self):
        return round(self.nact_top - self.nact_bottom, 3)

    @property
    def p_width_max(self):
        return round(self.pact_top - self.pact_bottom, 3)

    def column_x(self, column):
        """Centre of a site column, where Metal2 pins sit."""
        return round((column + 0.5) * self.site_width, 3)


def rail_clearance(rules, rail_width):
    """Shared edge to the outer edge of a contacted Activ band."""
    metal = rail_width / 2 + rules["M1.b"] + rules["M1.c1"] - rules["Cnt.c"]
    gate = rules["Gat.c"] + rules["Gat.b"] / 2
    return snap_up(max(metal, gate))


def common_gate_gap(rules):
    return max(rules["NW.c"] + rules["NW.d"],
               rules["pSD.i"] + rules["pSD.j"],
               2 * rules["Cnt.e"] + rules["Cnt.a"])


def fix_template(rules=None, tracks=TRACKS, rail_width=RAIL_WIDTH):
    rules = rules or load_rules()
    height = round(tracks * TRACK_PITCH, 3)
    landing = rules["V1.a"] + 2 * rules["V1.c1"]
    if rail_width < landing - 1e-9:
        raise RuleError(f"rail of {rail_width} um cannot take a Via1 landing of {landing:.3f} um")

    # Activ bands
    clearance = rail_clearance(rules, rail_width)
    nact_bottom = clearance
    pact_top = round(height - clearance, 3)
    widths = pact_top - nact_bottom - common_gate_gap(rules)
    n_width = snap(widths / (1 + P_TO_N), 0.01)
    if n_width < rules["Cnt.a"] + 2 * rules["Cnt.c"]:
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
    )


TEMPLATE = fix_template()
