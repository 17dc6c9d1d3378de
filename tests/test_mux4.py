# ==============================================================================
# tests/test_mux4.py : tl_mux4_1 floor plan, Metal1 tidying and faults
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from tarn import layers
from tarn.cells import mux4
from tarn.drawing import dbu, new_layout
from tarn.pcells import RULES, euler_pair
from tarn.template import TEMPLATE

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
SQUARE_UM = layers.DBU ** 2


def metal1(layout, cell):
    return db.Region(cell.shapes(layout.layer(*layers.METAL1))).merged()


def tidy(boxes):
    layout = new_layout()
    cell = layout.create_cell("probe")
    for box in boxes:
        cell.shapes(layout.layer(*layers.METAL1)).insert(db.DBox(*box))
    mux4.tidy_metal1(layout, cell)
    return metal1(layout, cell)


# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

def test_every_gate_and_cont_sits_on_a_site_column():
    pair = euler_pair(**mux4.pair_parameters())
    gates = [index for index, column in enumerate(mux4.COLUMNS) if column[0] == "G"]
    assert [round((g0 + g1) / 2, 3) for g0, g1 in pair.gates] == [TEMPLATE.column_x(index) for index in gates]
    diffusions = {index for index, column in enumerate(mux4.COLUMNS) if column[0] == "D"}
    for diffusion in pair.diffusions:
        column = round((diffusion.contact_x - TEMPLATE.site_width / 2) / TEMPLATE.site_width, 6)
        assert column == int(column) and int(column) in diffusions


def test_columns_fill_the_cell_and_name_every_pin():
    assert len(mux4.COLUMNS) == mux4.SITES
    assert set(mux4.PIN_COLUMNS) == set(mux4.PINS)
    for net, (column, *_) in mux4.PIN_COLUMNS.items():
        assert 0 <= column < mux4.SITES, net


def test_the_cell_fits_the_kit_area_on_the_bounding_box():
    # Rails reach half their width beyond the boundary: 28 x 0.48 x 2.82 = 37.9008 um2
    width = mux4.SITES * TEMPLATE.site_width
    assert width * (TEMPLATE.height + TEMPLATE.rail_width) == pytest.approx(37.9008)
    assert width * (TEMPLATE.height + TEMPLATE.rail_width) <= 38.1024


# ------------------------------------------------------------------------------
# Metal1 tidying
# ------------------------------------------------------------------------------

def test_small_island_grows_to_the_least_area():
    found = tidy([(0.0, 0.0, 0.29, 0.21)])
    assert found.area() * SQUARE_UM >= RULES["M1.d"] - 1e-9


def test_islands_just_apart_stay_apart():
    # 0.19 um apart with no room elsewhere: each must grow away from the other
    wall = 0.29 + 0.19
    found = tidy([(0.0, 0.0, 0.29, 0.26), (wall, 0.0, wall + 0.29, 0.26)])
    assert found.count() == 2
    assert found.separation_check(found, dbu(RULES["M1.b"])).is_empty()


def test_islands_boxed_in_are_left_for_drc():
    # A 0.16 um island between two walls 0.18 um away cannot grow and is kept as it is
    found = tidy([(0.0, 0.0, 0.16, 0.16), (-0.5, -0.5, -0.18, 0.66), (0.34, -0.5, 0.66, 0.66),
                  (-0.5, 0.34, 0.66, 0.66), (-0.5, -0.5, 0.66, -0.18)])
    island = found.interacting(db.Region(db.Box(dbu(0.05), dbu(0.05), dbu(0.1), dbu(0.1))))
    assert island.area() == dbu(0.16) * dbu(0.16)


@pytest.mark.parametrize("notch, filled", [(0.17, True), (0.18, False)])
def test_notch_under_m1_b_is_filled(notch, filled):
    found = tidy([(0.0, 0.0, 1.0, 0.16), (0.0, 0.16 + notch, 1.0, 0.32 + notch), (0.0, 0.0, 0.16, 0.32 + notch)])
    assert found.count() == 1
    gap = db.Region(db.Box(dbu(0.3), dbu(0.17), dbu(0.9), dbu(0.16 + notch - 0.01)))
    assert (not (gap - found).is_empty()) != filled



# ------------------------------------------------------------------------------
# Planted faults
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["mux4_selects_layout.patch", "mux4_selects_both.patch"])
def test_fault_patches_say_so_and_apply(name, tmp_path):
    patch = FAULTS / name
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is missing, so the fault cannot be checked")
    for relative in ("tarn/cells/mux4.py", "cells/tl_mux4_1.spice"):
        (tmp_path / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / relative, tmp_path / relative)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_select_straps_are_separate_statements():
    source = (ROOT / "tarn" / "cells" / "mux4.py").read_text()
    assert source.count('strap(cells, "S0", *PIN_COLUMNS["S0"])') == 1
    assert source.count('strap(cells, "S1", *PIN_COLUMNS["S1"])') == 1
