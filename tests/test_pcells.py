# ==============================================================================
# tests/test_pcells.py : PCell parameters and drawings
# ==============================================================================

import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from tarn import layers
from tarn.build import build_cell
from tarn.cells import MODULES
from tarn.drawing import Drawing, new_layout
from tarn.library import NAME, Assembly, library
from tarn.pcells import (PCELLS, RULES, PCellError, contact_count, draw_euler_pair, euler_pair, mos_stack,
                         pair_parameters, pin_strap, side_offset, tap_island_bottom)
from tarn.template import TEMPLATE, fix_template

# Full-width devices and stacked gate contacts need the bands of six tracks.
# The PCell declarations read only the library's template, so pairs at six
# tracks are drawn by draw_euler_pair.
SIX = fix_template(tracks=6)


def produce(name, parameters):
    layout = new_layout()
    lib = library()
    cell = layout.cell(layout.add_pcell_variant(lib, lib.layout().pcell_id(name), parameters))
    return layout, cell


def drawn_pair(pair, template):
    layout = new_layout()
    cell = layout.create_cell("pair")
    draw_euler_pair(Drawing(layout, cell), pair, template)
    return layout, cell


def count(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pair))).count()


# ------------------------------------------------------------------------------
# Bad parameters
# ------------------------------------------------------------------------------

def test_finger_width_under_act_a():
    with pytest.raises(PCellError, match=r"under Act\.a"):
        mos_stack(widths="0.14")


def test_finger_width_at_act_a_still_needs_a_contact():
    with pytest.raises(PCellError, match="narrower than a contacted Activ"):
        mos_stack(widths="0.15")


def test_gate_length_under_gat_a():
    with pytest.raises(PCellError, match=r"under Gat\.a"):
        mos_stack(widths="0.5", lengths="0.125")


def test_zero_fingers():
    with pytest.raises(PCellError, match="at least one finger"):
        mos_stack(widths="")


def test_garbled_width():
    with pytest.raises(PCellError, match="not a number"):
        mos_stack(widths="0.5 wide")


def test_gaps_must_match_fingers():
    with pytest.raises(PCellError, match="gaps"):
        mos_stack(widths="0.5 0.5", gaps="cu")


def test_pin_off_the_site_grid():
    with pytest.raises(PCellError, match="off the site grid"):
        pin_strap("A", 1.5, TEMPLATE.gate_contact_y)
    with pytest.raises(PCellError, match="off the site grid"):
        pin_strap("A", -1, TEMPLATE.gate_contact_y)


def test_pin_without_net():
    with pytest.raises(PCellError, match="no net"):
        pin_strap(" ", 0, TEMPLATE.gate_contact_y)


def test_assembly_raises_what_klayout_would_only_log():
    layout = new_layout()
    cells = Assembly(layout, layout.create_cell("probe"))
    with pytest.raises(PCellError, match=r"Gat\.a"):
        cells.place("MosStack", {"widths": "0.5", "lengths": "0.1"})


# ------------------------------------------------------------------------------
# Drawings
# ------------------------------------------------------------------------------

def test_three_finger_stack_contacts():
    # 0.74 um fingers hold two Cont rows: (0.74 - 2 x 0.05 + 0.18) / 0.34 = 2.4
    assert contact_count(0.74) == 2
    layout, cell = produce("MosStack", {"kind": "p", "widths": "0.74 0.74 0.74", "gaps": "cc"})
    assert count(layout, cell, layers.CONT) == 4 * 2
    assert count(layout, cell, layers.GATPOLY) == 3
    layout, cell = produce("MosStack", {"kind": "p", "widths": "0.74 0.74 0.74", "gaps": "cu"})
    assert count(layout, cell, layers.CONT) == 3 * 2


def test_gate_contact_is_drawn_beside_the_activ():
    layout, cell = produce("MosStack", {"widths": "0.5", "contact_gates": "0", "contact_y": 0.31})
    assert count(layout, cell, layers.CONT) == 3
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*layers.ACTIV)))
    contacts = db.Region(cell.begin_shapes_rec(layout.layer(*layers.CONT)))
    assert (contacts - activ).count() == 1


def test_library_holds_every_pcell():
    lib = db.Library.library_by_name(NAME) or library()
    for name in PCELLS:
        assert lib.layout().pcell_id(name) is not None
    for name, parameters in [("RowFrame", {"sites": 2}), ("FillCell", {"sites": 1}), ("TapCell", {"sites": 2}),
                             ("PinStrap", {"net": "A", "column": 1}), ("MosStack", {}),
                             ("EulerPair", {})]:
        layout, cell = produce(name, parameters)
        assert not cell.bbox().empty(), name


def test_pin_strap_crosses_two_metal3_tracks():
    strap = pin_strap("A", 0, TEMPLATE.gate_contact_y)
    pitch = TEMPLATE.track_pitch
    crossed = [k for k in range(8) if strap.y0 + 0.145 <= k * pitch <= strap.y1 - 0.145]
    assert len(crossed) >= 2
    assert strap.x == pytest.approx(TEMPLATE.site_width / 2)


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def test_subcell_names_are_unique_across_the_library():
    seen = {}
    for name in MODULES:
        layout = build_cell(name)
        for cell in layout.each_cell():
            assert cell.name not in seen, f"{cell.name} is in {name} and {seen.get(cell.name)}"
            seen[cell.name] = name


@pytest.mark.parametrize("name", sorted(MODULES))
def test_ports_are_labelled_in_the_top_cell(name):
    layout = build_cell(name)
    top = layout.top_cell()
    assert top.name == name
    labels = set()
    for pair in (layers.METAL1_TXT, layers.METAL2_TXT):
        labels |= {shape.text.string for shape in top.shapes(layout.layer(*pair)).each() if shape.is_text()}
    assert labels == {"VDD", "VSS", *MODULES[name].PINS}


@pytest.mark.parametrize("name", sorted(MODULES))
def test_cell_fits_the_row(name):
    layout = build_cell(name)
    box = layout.top_cell().dbbox_per_layer(layout.layer(*layers.BOUNDARY))
    assert box.bottom == 0 and box.left == 0
    assert box.height() == pytest.approx(TEMPLATE.height)
    assert round(box.width() / TEMPLATE.site_width, 6) == MODULES[name].SITES


def test_gate_contact_keeps_metal1_space_to_a_wide_split_device():
    # Two Cont rows in 0.60 um end their pad at the Activ edge, 0.045 um beside
    # the gate contact's pad: 0.25 um out leaves hypot(0.045, 0.17) = 0.176 um.
    with pytest.raises(PCellError, match=r"under M1\.b"):
        mos_stack(widths="0.60", contact_gates="0", contact_y=0.25)
    mos_stack(widths="0.60", contact_gates="0", contact_y=0.26)


def test_gate_contact_keeps_poly_space_to_the_next_gate():
    with pytest.raises(PCellError, match=r"under Gat\.b"):
        mos_stack(widths="0.5 0.5", gaps="u", contact_gates="0", contact_y=0.31, contact_offset=0.2)


def test_klayout_application_loads_the_library():
    root = Path(__file__).resolve().parent.parent
    environment = dict(os.environ, KLAYOUT_PYTHONPATH=str(root))
    done = subprocess.run(["klayout", "-b", "-rm", "klayout/tarn_lattice.py",
                           "-r", "tests/cases/klayout_library_probe.py"],
                          cwd=root, env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert f"pcells: {' '.join(sorted(PCELLS))}" in done.stdout


# ------------------------------------------------------------------------------
# EulerPair
# ------------------------------------------------------------------------------

def polygons(layout, cell, pair):
    return list(db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged().each())


NAND2 = {"n_gates": "A B", "p_gates": "A B", "n_nets": "Y X VSS", "p_nets": "VDD Y VDD"}
GATE = {"n_gates": "S", "p_gates": "S_B", "n_nets": "A Z", "p_nets": "A Z"}


def test_common_gate_pair_is_a_nand2():
    pair = euler_pair(**NAND2)
    assert [contact.row for contact in pair.contacts] == ["np", "np"]
    assert pair.contacts[0].y == pytest.approx(TEMPLATE.gate_contact_y)

    # X lies between the two n devices only, so it has no Cont
    assert [(item.row, item.net, item.contact) for item in pair.diffusions] == [
        ("n", "Y", True), ("n", "X", False), ("n", "VSS", True),
        ("p", "VDD", True), ("p", "Y", True), ("p", "VDD", True)]
    # the p row's contacted Y sets the pitch, 2 Cnt.f + Cnt.a
    assert pair.gates[1][0] - pair.gates[0][1] == pytest.approx(0.38)
    alone = euler_pair(n_gates="A B", p_gates="- -", n_nets="Y X VSS", p_nets="- - -", contacts="- -")
    assert alone.gates[1][0] - alone.gates[0][1] == pytest.approx(0.18)

    # The library's 0.33 um n and 0.49 um p hold one Cont row each: 2 + 3 + 2 gate contacts
    assert (TEMPLATE.n_width_max, TEMPLATE.p_width_max) == (0.33, 0.49)
    layout, cell = produce("EulerPair", NAND2)
    assert len(polygons(layout, cell, layers.GATPOLY)) == 2
    assert len(polygons(layout, cell, layers.ACTIV)) == 2
    assert count(layout, cell, layers.CONT) == 2 + 3 + 2

    # At six tracks 0.50 um n holds one Cont row, 0.74 um p two: 2 + 3 x 2 + 2 gate contacts
    six = euler_pair(**NAND2, template=SIX)
    assert six.contacts[0].y == pytest.approx(SIX.gate_contact_y)
    layout, cell = drawn_pair(six, SIX)
    assert len(polygons(layout, cell, layers.GATPOLY)) == 2
    assert len(polygons(layout, cell, layers.ACTIV)) == 2
    assert count(layout, cell, layers.CONT) == 2 + 6 + 2


def test_split_gate_pair_is_a_transmission_gate():
    pair = euler_pair(**GATE, template=SIX)
    lower, upper = pair.contact(0, "n"), pair.contact(0, "p")
    assert (lower.net, upper.net) == ("S", "S_B")

    # Stacked contacts on the gate line, clear of the split Activ bands
    assert lower.x == upper.x == pair.gate_x(0)
    assert lower.y == pytest.approx(SIX.split_nact_top + 0.22)
    assert upper.y == pytest.approx(SIX.split_pact_bottom - 0.22)
    assert pair.slot("n", 0).width == SIX.split_n_width_max

    layout, cell = drawn_pair(pair, SIX)
    assert len(polygons(layout, cell, layers.GATPOLY)) == 2


@pytest.mark.xfail(strict=True, raises=PCellError, reason=(
    "the five-track template offers 0.26 um split bands for stacked gate contacts, but EulerPair refuses "
    "its own default there: the n gate contact's Metal1 comes 0.147 um from the pad of A, under M1.b"))
def test_split_gate_pair_takes_the_split_bands_of_five_tracks():
    assert (TEMPLATE.split_n_width_max, TEMPLATE.split_p_width_max) == (0.26, 0.26)
    pair = euler_pair(**GATE)
    assert pair.contact(0, "n").y == pytest.approx(TEMPLATE.split_nact_top + 0.22)
    assert pair.contact(0, "p").y == pytest.approx(TEMPLATE.split_pact_bottom - 0.22)


def test_split_gate_contacts_side_by_side():
    pair = euler_pair(**GATE, split="side", template=SIX)
    lower, upper = pair.contact(0, "n"), pair.contact(0, "p")
    assert lower.x == pytest.approx(pair.gate_x(0) - side_offset())
    assert upper.x == pytest.approx(pair.gate_x(0) + side_offset())
    assert pair.slot("n", 0).width == SIX.n_width_max
    layout, cell = drawn_pair(pair, SIX)
    assert len(polygons(layout, cell, layers.GATPOLY)) == 2


def test_split_gate_contacts_side_by_side_at_five_tracks():
    # Cont rows on the rail side, as the five-track cells draw them
    parameters = {**GATE, "split": "side", "pads": "rail"}
    pair = euler_pair(**parameters)
    lower, upper = pair.contact(0, "n"), pair.contact(0, "p")
    assert lower.x == pytest.approx(pair.gate_x(0) - side_offset())
    assert upper.x == pytest.approx(pair.gate_x(0) + side_offset())
    assert pair.slot("n", 0).width == TEMPLATE.n_width_max == 0.33
    layout, cell = produce("EulerPair", parameters)
    assert len(polygons(layout, cell, layers.GATPOLY)) == 2


@pytest.mark.xfail(strict=True, raises=PCellError, reason=(
    "at five tracks EulerPair places a side-by-side gate contact clear of the Activ only, so with centred "
    "Cont rows its Metal1 comes 0.175 um from the pad of A, under M1.b, and the default pair is refused"))
def test_split_gate_contacts_side_by_side_with_centred_pads_at_five_tracks():
    pair = euler_pair(**GATE, split="side")
    assert pair.contact(0, "n").x == pytest.approx(pair.gate_x(0) - side_offset())
    assert pair.contact(0, "p").x == pytest.approx(pair.gate_x(0) + side_offset())
    assert pair.slot("n", 0).width == TEMPLATE.n_width_max


def test_stacked_contacts_do_not_fit_full_width_devices():
    with pytest.raises(PCellError, match=r"under Gat\.b"):
        euler_pair(**GATE, n_widths="0.50", p_widths="0.74", template=SIX)
    with pytest.raises(PCellError, match=r"under Gat\.b"):
        euler_pair(**GATE, n_widths="0.33", p_widths="0.49")


def test_break_splits_the_activ():
    parameters = {"n_gates": "A B", "p_gates": "A B", "n_nets": "Y VSS|Z W", "p_nets": "VDD Y|Z W"}
    pair = euler_pair(**parameters)
    left, right = pair.diffusion("n", 1, "VSS"), pair.diffusion("n", 1, "Z")
    assert right.x0 - left.x1 == pytest.approx(0.21)
    assert pair.gates[1][0] - pair.gates[0][1] == pytest.approx(0.85)
    layout, cell = produce("EulerPair", parameters)
    assert len(polygons(layout, cell, layers.ACTIV)) == 4


def test_break_between_equal_nets_when_asked():
    pair = euler_pair(n_gates="A B", p_gates="A B", n_nets="Y M|M Z", p_nets="Y M|M Z")
    assert [item.net for item in pair.diffusions if item.boundary == 1] == ["M", "M", "M", "M"]
    left, right = pair.diffusion("n", 1, side="left"), pair.diffusion("n", 1, side="right")
    assert left.x1 < right.x0
    with pytest.raises(PCellError, match="2 diffusions at boundary 1 on net M"):
        pair.diffusion("n", 1, "M")


def test_break_ends_move_apart_by_their_own_shifts():
    plain = euler_pair(n_gates="A B", p_gates="A B", n_nets="Y M|N Z", p_nets="Y M|N Z", spaces="0 0.5 0")
    moved = euler_pair(n_gates="A B", p_gates="A B", n_nets="Y M|N Z", p_nets="Y M|N Z", spaces="0 0.5 0",
                       shifts="0 0.1|-0.2 0")
    for row in ("n", "p"):
        left, right = plain.diffusion(row, 1, side="left"), plain.diffusion(row, 1, side="right")
        assert moved.diffusion(row, 1, side="left").contact_x == pytest.approx(left.contact_x + 0.1)
        assert moved.diffusion(row, 1, side="right").contact_x == pytest.approx(right.contact_x - 0.2)
    swapped = euler_pair(n_gates="A B", p_gates="A B", n_nets="Y M|N Z", p_nets="Y M|N Z", spaces="0 0.5 0",
                         shifts="0 0.2|-0.1 0")
    assert swapped.diffusion("n", 1, side="left").contact_x == pytest.approx(
        plain.diffusion("n", 1, side="left").contact_x + 0.2)
    assert swapped.diffusion("n", 1, side="right").contact_x == pytest.approx(
        plain.diffusion("n", 1, side="right").contact_x - 0.1)


def test_break_shifts_keep_the_activ_space():
    # 0.15 of spaces, less 0.075 and 0.075 of shifts, leaves exactly Act.b (0.21 um)
    pair = euler_pair(n_gates="A B", p_gates="A B", n_nets="Y M|N Z", p_nets="Y M|N Z", spaces="0 0.15 0",
                      shifts="0 0.075|-0.075 0")
    left, right = pair.diffusion("n", 1, side="left"), pair.diffusion("n", 1, side="right")
    assert right.x0 - left.x1 == pytest.approx(0.21)
    with pytest.raises(PCellError, match="leaves 0.205 um of Activ space, under Act.b"):
        euler_pair(n_gates="A B", p_gates="A B", n_nets="Y M|N Z", p_nets="Y M|N Z", spaces="0 0.15 0",
                   shifts="0 0.08|-0.075 0")


@pytest.mark.parametrize("shifts, message", [
    ("0 0.1|-0.1 0", "splits a diffusion that has no break"),
    ("0 0.1|x 0", "'x' is not a number"),
    ("0 0.1|0|0 0", "more than one '|'"),
    ("0 0", "2 values for 3 columns"),
])
def test_garbled_shifts_fail_clearly(shifts, message):
    with pytest.raises(PCellError, match=message):
        euler_pair(n_gates="A B", p_gates="A B", n_nets="Y M Z", p_nets="Y M Z", shifts=shifts)


def test_unequal_widths_keep_the_step_off_the_narrow_gate():
    pair = euler_pair(n_gates="A B", p_gates="A B", n_nets="Y VSS Z", p_nets="Y VDD Z",
                      n_widths="0.30 0.50", p_widths="0.70 0.40", contacts="1.26 1.26", template=SIX)
    narrow_gate = pair.gates[0][1]
    steps = [box for box in pair.activ if box[3] == pytest.approx(SIX.nact_bottom + 0.50)]
    assert min(box[0] for box in steps) >= narrow_gate + 0.07 - 1e-9
    assert pair.gates[1][0] - pair.gates[0][1] == pytest.approx(0.40)


# A 0.24 um device between two contacted diffusions of wider devices
NARROW = {"n_gates": "A B C", "p_gates": "A B C", "n_nets": "VSS Q VSS Y", "p_nets": "VDD Q VDD Y",
          "n_widths": "0.26 0.24 0.30", "p_widths": "0.30 0.30 0.30", "contacts": "- - 1.14"}


def test_narrow_device_takes_its_cont_in_a_wider_band():
    pair = euler_pair(**NARROW)
    assert pair.slot("n", 1).width == pytest.approx(0.24)
    assert [pair.diffusion("n", boundary).contact for boundary in (1, 2)] == [True, True]


@pytest.mark.parametrize("widths, message", [
    ("0.26 0.24 0.255", r"n diffusion 2 \(VSS\) is 0.255 um wide, narrower than a contacted Activ"),
    ("0.255 0.24 0.30", r"n diffusion 0 \(VSS\) is 0.255 um wide"),
    ("0.26 0.145 0.30", r"under Act\.a"),
])
def test_narrow_device_just_past_each_limit(widths, message):
    with pytest.raises(PCellError, match=message):
        euler_pair(**{**NARROW, "n_widths": widths})
    assert euler_pair(**{**NARROW, "n_widths": "0.26 0.15 0.26"}).slot("n", 1).width == pytest.approx(0.15)


def test_two_narrow_devices_cannot_share_a_contacted_diffusion():
    parameters = {"n_gates": "A B C D", "p_gates": "A B C D", "n_nets": "Y VSS Q VSS Z",
                  "p_nets": "Y VDD Q VDD Z", "p_widths": "0.30", "contacts": "- - - -"}
    euler_pair(**parameters, n_widths="0.30 0.26 0.255 0.30")
    with pytest.raises(PCellError, match=r"n diffusion 2 \(Q\) is 0.255 um wide"):
        euler_pair(**parameters, n_widths="0.30 0.255 0.255 0.30")


@pytest.mark.parametrize("nets, message", [
    ("VSS Y|Z VSS W", r"n diffusion 1 \(Z\) is 0.255 um wide"),
    ("W VSS Y|Z VSS", r"n diffusion 2 \(Y\) is 0.255 um wide"),
])
def test_narrow_device_beside_a_break_needs_its_own_contacted_band(nets, message):
    # The wider device across the break holds no Cont of this diffusion
    parameters = {"n_gates": "A B C", "p_gates": "A B C", "n_nets": nets, "p_nets": nets.replace("VSS", "VDD"),
                  "p_widths": "0.30", "contacts": "- - -"}
    euler_pair(**parameters, n_widths="0.30 0.26 0.30")
    with pytest.raises(PCellError, match=message):
        euler_pair(**parameters, n_widths="0.30 0.255 0.30")


def test_tap_island_keeps_its_place_where_it_holds_psd_k():
    top = round(SIX.psd_bottom - RULES["pSD.b"], 3)
    assert tap_island_bottom(0.65, top, SIX) == pytest.approx(SIX.nact_bottom - RULES["pSD.c1"])


def test_tap_island_of_five_tracks_reaches_psd_k():
    five = fix_template(tracks=5)
    top = round(five.psd_bottom - RULES["pSD.b"], 3)
    bottom = tap_island_bottom(0.65, top, five)
    assert bottom < five.nact_bottom - RULES["pSD.c1"]
    assert (top - bottom) * 0.65 >= RULES["pSD.k"]
    assert (top - bottom - 0.005) * 0.65 < RULES["pSD.k"]


def test_tap_island_stops_at_half_psd_b_from_the_edge():
    five = fix_template(tracks=5)
    top = round(five.psd_bottom - RULES["pSD.b"], 3)
    lowest = RULES["pSD.b"] / 2
    fits = RULES["pSD.k"] / (top - lowest)
    assert tap_island_bottom(round(fits + 0.005, 3), top, five) >= lowest
    with pytest.raises(PCellError, match="The tap needs more sites"):
        tap_island_bottom(round(fits - 0.005, 3), top, five)


def test_rail_pads_sit_on_the_rail_side():
    pair = euler_pair(**NAND2, pads="rail", rows=1)
    assert pair.diffusion("n", 0).rows == [pytest.approx(TEMPLATE.nact_bottom + 0.05)]
    assert pair.diffusion("p", 0).rows == [pytest.approx(TEMPLATE.pact_top - 0.05 - 0.16)]


def test_single_device_column():
    pair = euler_pair(n_gates="A B", p_gates="A -", n_nets="Y VSS Z", p_nets="VDD Y| -")
    assert pair.slot("p", 1) is None
    assert pair.contact(1, "n").net == "B"


def test_parameters_from_placed_columns():
    class Device:
        def __init__(self, gate, width):
            self.gate, self.width = gate, width

    class Slot:
        def __init__(self, gate, left, right, width=0.5):
            self.device, self.left, self.right = Device(gate, width), left, right

    class Column:
        def __init__(self, n, p):
            self.n, self.p = n, p

    columns = [Column(Slot("A", "Y", "X"), Slot("A", "VDD", "Y", 0.74)),
               Column(Slot("B", "X", "VSS"), Slot("B", "Y", "VDD", 0.74)),
               Column(None, Slot("C", "Q", "VDD", 0.74))]
    found = pair_parameters(columns)
    assert found == {"n_gates": "A B -", "n_nets": "Y X VSS| -", "n_widths": "0.5 0.5 -",
                     "p_gates": "A B C", "p_nets": "VDD Y VDD|Q VDD", "p_widths": "0.74 0.74 0.74"}
    euler_pair(**found, template=SIX)
    assert pair_parameters(columns, breaks={1})["n_nets"] == "Y X|X VSS| -"


@pytest.mark.parametrize("parameters, message", [
    ({"n_gates": "A B", "p_gates": "A"}, "2 n gates but 1 p gates"),
    ({"n_gates": "", "p_gates": ""}, "name no column"),
    ({"n_gates": "A -", "p_gates": "A -", "n_nets": "Y VSS -", "p_nets": "Y VDD -"}, "neither an n nor a p gate"),
    ({"n_nets": "VSS"}, "1 diffusions for 1 columns, which need 2"),
    ({"n_nets": "VSS|Y Y"}, "does not match its neighbours"),
    ({"n_nets": "VSS Y|Z|W"}, "does not match|more than one break"),
    ({"n_widths": "wide"}, "not a number"),
    ({"n_widths": "0.5 0.5"}, "2 values for 1 columns"),
    ({"n_widths": "0.20"}, "narrower than a contacted Activ"),
    ({"p_widths": "0.80"}, "wider than the template's p band"),
    ({"n_widths": "0.333", "template": SIX}, "off the 5 nm grid"),
    ({"length": 0.1}, r"under Gat\.a"),
    ({"split": "beside"}, "neither stacked nor side"),
    ({"pads": "top"}, "neither rail nor centre"),
    ({"contacts": "1.14/1.14"}, "takes no '/'"),
    ({"contacts": "high"}, "is not y, y@dx"),
    ({"contacts": "1.14 1.14"}, "2 entries for 1 columns"),
    ({"rails": "VSS"}, "must name the n rail net"),
    ({"spaces": "-0.1 0"}, "must not be negative"),
    ({"shifts": "0 -0.1"}, "can only move away from its gate"),
    ({"bare": "VSS"}, "must be contacted"),
    ({"n_widths": "0.335"}, r"n width 0\.335 um .* wider than the template's n band \(0\.33 um\)"),
    ({"p_widths": "0.495"}, r"p width 0\.495 um .* wider than the template's p band \(0\.49 um\)"),
])
def test_garbled_pair_parameters_fail_clearly(parameters, message):
    with pytest.raises(PCellError, match=message):
        euler_pair(**parameters)


def test_split_contact_token_needs_both_gates():
    with pytest.raises(PCellError, match="needs 2 part"):
        euler_pair(**GATE, contacts="0.93")


def test_assembly_raises_euler_pair_errors():
    layout = new_layout()
    cells = Assembly(layout, layout.create_cell("probe"))
    with pytest.raises(PCellError, match="does not match its neighbours"):
        cells.place("EulerPair", {"n_nets": "VSS|Y Y"})


def test_cont_of_a_widened_diffusion_stays_on_the_grid():
    pair = euler_pair(**NAND2, spaces="0 0.005 0")
    centre = pair.diffusion("p", 1).contact_x
    assert round(centre / 0.005, 6) == round(centre / 0.005)
    assert centre - 0.08 - pair.gates[0][1] >= 0.11 - 1e-9


def test_unchecked_pair_gives_positions_that_the_check_refuses():
    spread = {**GATE, "n_widths": "0.50", "p_widths": "0.74", "template": SIX}
    assert euler_pair(**spread, check=False).contact(0, "n").net == "S"
    with pytest.raises(PCellError, match=r"Gat\.b"):
        euler_pair(**spread)
