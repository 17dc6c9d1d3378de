# ==============================================================================
# tests/test_inv.py : five-track fingers of tl_inv_1
# ==============================================================================

import re
from types import SimpleNamespace

import pytest

from tarn.cells import inv
from tarn.drawing import new_layout
from tarn.euler import Device
from tarn.pcells import RULES, PCellError
from tarn.template import TEMPLATE

FIVE = SimpleNamespace(n_width_max=0.33, p_width_max=0.49)


def device(name, kind, width):
    return Device(name, kind, "Y", "A", "VSS" if kind == "n" else "VDD",
                  "VSS" if kind == "n" else "VDD", width, 0.13)


SCHEMATIC = [device("XMN", "n", 0.50), device("XMP", "p", 0.74)]


# ------------------------------------------------------------------------------
# Finger widths
# ------------------------------------------------------------------------------

def test_fingers_of_the_schematic():
    assert inv.finger_widths(template=FIVE) == {"n": (0.26, 0.24), "p": (0.37, 0.37)}
    assert inv.finger_widths(SCHEMATIC, FIVE) == inv.finger_widths(SCHEMATIC[::-1], FIVE)


@pytest.mark.parametrize("band, passes", [
    ({"n_width_max": 0.26, "p_width_max": 0.49}, True),     # the wider N finger at its band
    ({"n_width_max": 0.255, "p_width_max": 0.49}, False),   # just past it
    ({"n_width_max": 0.33, "p_width_max": 0.37}, True),
    ({"n_width_max": 0.33, "p_width_max": 0.365}, False),
])
def test_fingers_fit_their_band(band, passes):
    template = SimpleNamespace(**band)
    if passes:
        inv.finger_widths(SCHEMATIC, template)
    else:
        with pytest.raises(PCellError, match="does not fit its band"):
            inv.finger_widths(SCHEMATIC, template)


@pytest.mark.parametrize("devices, message", [
    ([device("XMN", "n", 0.505), device("XMP", "p", 0.74)], "fingers of XMN add up to 0.5 um, not its 0.505 um"),
    ([device("XMN", "n", 0.50), device("XMP", "p", 0.735)], "fingers of XMP add up to 0.74 um, not its 0.735 um"),
    ([device("XMN", "n", 0.50), device("XMQ", "p", 0.74)], "device XMQ has no fingers here"),
    ([device("XMN", "n", 0.50)], "needs one N and one P device"),
])
def test_schematic_that_the_fingers_do_not_fit(devices, message):
    with pytest.raises(PCellError, match=re.escape(message)):
        inv.finger_widths(devices, FIVE)


# ------------------------------------------------------------------------------
# Diffusions
# ------------------------------------------------------------------------------

def test_narrow_finger_takes_a_contacted_band():
    contacted = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
    assert inv.contacted_bands((0.26, 0.24)) == [0.26, 0.26, contacted]
    assert inv.contacted_bands((0.37, 0.37)) == [0.37, 0.37, 0.37]


def test_cont_steps_away_from_a_narrower_gate():
    assert inv.stepped(0.26, 0.26) == RULES["Cnt.f"]
    assert inv.stepped(0.24, 0.26) == max(RULES["Cnt.f"], RULES["Gat.d"] + RULES["Cnt.c"])


def test_four_sites_hold_the_fingers():
    gates, edges, columns, bands = inv.five_stack(inv.finger_widths())
    assert len(gates) == 2 and len(columns) == 3
    assert edges[-1][1] + 2 * TEMPLATE.activ_inset <= inv.FIVE_SITES * TEMPLATE.site_width
    assert edges[-1][1] + 2 * TEMPLATE.activ_inset > (inv.FIVE_SITES - 1) * TEMPLATE.site_width


def test_too_narrow_a_cell_is_refused(monkeypatch):
    monkeypatch.setattr(inv, "FIVE_SITES", 3)
    with pytest.raises(PCellError, match="more than 3 sites"):
        inv.build_five(new_layout())
