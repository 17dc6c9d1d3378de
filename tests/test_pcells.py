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
from tarn.drawing import new_layout
from tarn.library import NAME, Assembly, library
from tarn.pcells import PCELLS, PCellError, contact_count, mos_stack, pin_strap
from tarn.template import TEMPLATE


def produce(name, parameters):
    layout = new_layout()
    lib = library()
    cell = layout.cell(layout.add_pcell_variant(lib, lib.layout().pcell_id(name), parameters))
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
                             ("PinStrap", {"net": "A", "column": 1}), ("MosStack", {})]:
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
