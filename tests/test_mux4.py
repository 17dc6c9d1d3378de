# ==============================================================================
# tests/test_mux4.py : tl_mux4_1 floor plan, Metal1 tidying and faults
# ==============================================================================

import json
import math
import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from tarn import floorplan, layers
from tarn.cells import mux4
from tarn.drawing import dbu, new_layout
from tarn.euler import read_network
from tarn.pcells import RULES, PCellError, euler_pair
from tarn.template import TEMPLATE, fix_template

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
    # The six-track bands, which hold the output fingers
    six = fix_template(tracks=6)
    pair = euler_pair(**mux4.pair_parameters(), template=six)
    gates = [index for index, column in enumerate(mux4.COLUMNS) if column[0] == "G"]
    assert [round((g0 + g1) / 2, 3) for g0, g1 in pair.gates] == [six.column_x(index) for index in gates]
    diffusions = {index for index, column in enumerate(mux4.COLUMNS) if column[0] == "D"}
    for diffusion in pair.diffusions:
        column = round((diffusion.contact_x - six.site_width / 2) / six.site_width, 6)
        assert column == int(column) and int(column) in diffusions


def test_columns_fill_the_cell_and_name_every_pin():
    # Six tracks, one floor plan entry a site
    assert len(mux4.COLUMNS) == mux4.SIX_SITES
    assert set(mux4.PIN_COLUMNS) == set(mux4.PINS)
    for net, (column, *_) in mux4.PIN_COLUMNS.items():
        assert 0 <= column < mux4.SIX_SITES, net

    # Five tracks, the library's: every pin on a site column inside the cell
    plan = mux4.FivePlan(FIVE)
    assert plan.sites == mux4.SITES == 26
    assert set(plan.pins) == set(mux4.PINS)
    for net, x in plan.pins.items():
        column = (x - FIVE.site_width / 2) / FIVE.site_width
        assert column == pytest.approx(round(column)) and 0 <= round(column) < plan.sites, net


@pytest.mark.parametrize("template, sites, area, library", [
    (fix_template(tracks=5), 26, 29.952, True),      # 26 x 0.48 x 2.40, the library's
    (fix_template(tracks=6), 29, 39.2544, False),    # 29 x 0.48 x 2.82, the study's only
])
def test_drawn_area_on_the_bounding_box(template, sites, area, library):
    # Rails reach half their width beyond the boundary. The kit's area bounds
    # the library's cell, and the six-track cell is not in the library.
    width = sites * template.site_width
    drawn = width * (template.height + template.rail_width)
    assert drawn == pytest.approx(area)
    if library:
        assert drawn <= 38.1024


def test_the_library_draws_the_five_track_cell():
    assert TEMPLATE.tracks == mux4.FIVE_TRACKS
    assert mux4.SITES == mux4.FivePlan(TEMPLATE).sites == 26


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
    assert source.count('select_strap(cells, "S0", pins["S0"], levels)') == 1
    assert source.count('select_strap(cells, "S1", pins["S1"], levels)') == 1


def planted(folder, patch=None):
    """tl_mux4_1 built at five tracks from a copy of the sources, with a fault patch if given.

    Gives each layer's merged region and the labels of each text layer.
    """
    copy = folder / "copy"
    for part in ("tarn", "cells"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        if shutil.which("patch") is None:
            pytest.fail("the patch tool is missing, so the fault cannot be checked")
        done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, capture_output=True,
                              text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    environment = dict(os.environ, TARN_TRACKS="5", PYTHONPATH=str(copy))
    done = subprocess.run([sys.executable, "-m", "tarn.build", "--out", str(folder / "gds"), mux4.NAME],
                          cwd=copy, env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    layout = db.Layout()
    layout.read(str(folder / "gds" / f"{mux4.NAME}.gds"))
    regions, labels = {}, {}
    for index in layout.layer_indexes():
        key = (layout.get_info(index).layer, layout.get_info(index).datatype)
        regions[key] = db.Region(layout.top_cell().begin_shapes_rec(index)).merged()
        labels[key] = sorted((shape.text.string, shape.text.x, shape.text.y)
                             for shape in layout.top_cell().shapes(index).each() if shape.is_text())
    return regions, labels


def swapped(labels):
    names = {"S0": "S1", "S1": "S0"}
    return sorted((names.get(text, text), x, y) for text, x, y in labels)


@pytest.mark.parametrize("name", ["mux4_selects_layout.patch", "mux4_selects_both.patch"])
def test_fault_swaps_the_select_labels_and_nothing_else_at_five_tracks(name, tmp_path):
    clean_regions, clean_labels = planted(tmp_path / "clean")
    regions, labels = planted(tmp_path / "fault", name)
    assert sorted(regions) == sorted(clean_regions)
    assert [key for key in regions if not (regions[key] ^ clean_regions[key]).is_empty()] == []
    texts = [key for key in labels if labels[key]]
    assert layers.METAL2_TXT in texts
    for key in texts:
        assert labels[key] == swapped(clean_labels[key]), key
    assert labels[layers.METAL2_TXT] != clean_labels[layers.METAL2_TXT]


def test_both_fault_swaps_the_schematic_selects(tmp_path):
    planted(tmp_path, "mux4_selects_both.patch")
    clean = sorted((device.kind, device.gate, device.drain, device.source) for device in schematic_devices())
    names = {"S0": "S1", "S1": "S0", "S0_B": "S1_B", "S1_B": "S0_B"}
    found = sorted((device.kind, device.gate, device.drain, device.source)
                   for device in read_network(tmp_path / "copy" / "cells" / f"{mux4.NAME}.spice", mux4.NAME))
    assert found != clean
    assert found == sorted(tuple(names.get(word, word) for word in device) for device in clean)


# ------------------------------------------------------------------------------
# Five tracks, for the height study
# ------------------------------------------------------------------------------

PROBE = ROOT / "tests" / "cases" / "mux4_five_probe.py"
FIVE = fix_template(tracks=5)


def probe(tmp_path, tracks):
    # TEMPLATE is fixed at import, so another height needs its own process
    environment = dict(os.environ, TARN_TRACKS=str(tracks), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, str(PROBE), str(tmp_path)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def five(tmp_path_factory):
    done = probe(tmp_path_factory.mktemp("five"), 5)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def schematic_devices():
    return read_network(mux4.SCHEMATIC, mux4.NAME)


def test_mux4_builds_at_five_tracks(five):
    assert (five["tracks"], five["cell_height"]) == (5, pytest.approx(2.10))
    assert five["width"] == pytest.approx(five["sites"] * FIVE.site_width)
    # 26 sites, against 29 at six tracks: 26.208 um2 against 35.0784 um2
    assert (five["sites"], five["width"]) == (26, pytest.approx(12.48))
    assert five["width"] * FIVE.height < mux4.SIX_SITES * SIX.site_width * SIX.height


def test_five_track_mux4_draws_the_devices_of_its_schematic(five):
    devices = schematic_devices()
    drawn = sorted((row, gate, pair, width) for row, gate, pair, width in five["devices"])
    wanted = sorted((device.kind, device.gate, sorted((device.drain, device.source)), device.width)
                    for device in devices)
    assert drawn == wanted
    # Every gate in the layout, at its schematic width and length
    assert five["n_gates"] == [[0.30, 0.13]] * 12
    assert five["p_gates"] == [[0.34, 0.13]] * 9 + [[0.49, 0.13]] * 3


def test_mux4_refuses_a_height_it_is_not_drawn_at(tmp_path):
    done = probe(tmp_path, 7)
    assert done.returncode != 0
    assert "drawn at 5 and 6 tracks, not at 7" in done.stderr


def test_five_track_plan_places_every_schematic_device():
    mux4.check_five_devices(schematic_devices())


def test_five_track_plan_names_a_device_the_schematic_lacks():
    devices = [device for device in schematic_devices() if device.name != "XMP5"]
    with pytest.raises(PCellError, match="draws a p device on gate S0_B"):
        mux4.check_five_devices(devices)


def test_five_track_plan_leaves_no_schematic_device_out():
    devices = schematic_devices()
    devices.append(replace(devices[0], name="XMN10"))
    with pytest.raises(PCellError, match="places no XMN10"):
        mux4.check_five_devices(devices)


@pytest.mark.parametrize("width", [0.295, 0.305])
def test_five_track_plan_refuses_a_device_of_another_width(width):
    devices = schematic_devices()
    devices[0] = replace(devices[0], width=width)
    with pytest.raises(PCellError, match=f"places no XMN0 .*{width:g} um"):
        mux4.check_five_devices(devices)


def test_five_track_gap_holds_the_two_tracks():
    levels = mux4.five_levels(FIVE)
    assert (levels["low"], levels["high"]) == (0.85, 1.21)
    assert (levels["low_via"], levels["high_via"]) == (0.845, 1.225)
    assert levels["bars"] == ((0.70, 0.83), (1.23, 1.36))


@pytest.mark.parametrize("rise, message", [
    (0.010, None),
    (0.015, "Via1 on the upper track comes too close to the lower track"),
    (0.025, "fewer than two Metal1 tracks"),
])
def test_five_track_gap_just_past_its_limits(rise, message):
    # Raising the N band moves the lower track up toward the upper one
    template = replace(FIVE, nact_bottom=round(FIVE.nact_bottom + rise, 3))
    if message is None:
        mux4.five_levels(template)
    else:
        with pytest.raises(PCellError, match=message):
            mux4.five_levels(template)


# ------------------------------------------------------------------------------
# Six tracks, for the height study
# ------------------------------------------------------------------------------

SIX = fix_template(tracks=6)


def test_six_track_output_fingers_are_the_fewest_that_fit_the_bands():
    bands = {"n": SIX.n_width_max, "p": SIX.p_width_max}
    assert bands == {"n": 0.50, "p": 0.74}
    for gate, widths in mux4.FINGERS.items():
        fingers = sum(1 for column in mux4.COLUMNS if column[0] == "G" and column[1] == gate)
        for row, width in zip(("n", "p"), widths):
            total = sum(device.width for device in schematic_devices()
                        if device.kind == row and device.gate == gate)
            assert width <= bands[row]
            assert fingers * width == pytest.approx(total)
            assert fingers == math.ceil(total / bands[row] - 1e-9), (gate, row)
    assert (mux4.FINGERS["TREE_B"], fingers) == ((0.45, 0.735), 2)


def test_six_track_pair_widths_follow_the_gates():
    parameters = mux4.pair_parameters()
    gates = parameters["n_gates"].split()
    n_widths = [float(value) for value in parameters["n_widths"].split()]
    p_widths = [float(value) for value in parameters["p_widths"].split()]
    for gate, n_width, p_width in zip(gates, n_widths, p_widths):
        assert (n_width, p_width) == mux4.FINGERS.get(gate, (mux4.N_WIDTH, mux4.P_WIDTH)), gate
    assert parameters["rows"] == 1


@pytest.mark.parametrize("left, right, room", [
    (("G", "S1", "S1"), ("G", "TREE_B", "TREE_B"), 0.02),
    (("G", "TREE_B", "TREE_B"), ("G", "TREE", "TREE"), 0.02),
    (("G", "TREE_B", "TREE_B"), ("G", "TREE_B", "TREE_B"), 0.0),
    (("G", "S1", "S1"), ("G", "TREE", "TREE"), 0.0),
])
def test_six_track_cont_beside_an_activ_step_gets_its_room(left, right, room):
    assert mux4.step_room(left, right) == room


@pytest.fixture(scope="module")
def six(tmp_path_factory):
    done = probe(tmp_path_factory.mktemp("six"), 6)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def test_mux4_builds_at_six_tracks(six):
    assert (six["tracks"], six["cell_height"]) == (6, pytest.approx(2.52))
    # 29 sites: 35.0784 um2 inside the boundary, 39.2544 um2 with the rail halves
    assert (six["sites"], six["width"]) == (29, pytest.approx(13.92))
    assert six["width"] * SIX.height == pytest.approx(35.0784)
    # Every gate at its drawn width and length, the output stage as two fingers
    assert six["n_gates"] == [[0.30, 0.13]] * 9 + [[0.45, 0.13]] * 2
    assert six["p_gates"] == [[0.34, 0.13]] * 9 + [[0.735, 0.13]] * 2


# ------------------------------------------------------------------------------
# Column order
# ------------------------------------------------------------------------------

def test_the_plan_draws_the_order_of_the_floorplan_search():
    mux4.check_five_order()
    found = floorplan.place(mux4.SCHEMATIC, mux4.NAME)
    drawn = [name for name, _ in mux4.FIVE_ORDER if name in mux4.FIVE_GATES]
    named = [mux4.LABELS[column.n.device.name][unit.finger - 1]
             for column, unit in zip(found.placement.columns, found.units)]
    assert drawn == named == ["INV0", "TG2", "TG0", "TG3", "TG1", "TG6", "TG7", "INV1", "INV8",
                              "INV9", "INV9B", "INV9C"]


def test_the_plan_refuses_another_order():
    columns = list(mux4.FIVE_COLUMNS)
    columns[1], columns[2] = columns[2], columns[1]
    with pytest.raises(PCellError, match="tarn/floorplan.py orders them INV0 TG0 TG2"):
        mux4.check_five_order(tuple(columns))


def test_a_column_the_plan_does_not_name_is_refused(tmp_path):
    schematic = tmp_path / "tl_mux4_1.spice"
    schematic.write_text(mux4.SCHEMATIC.read_text().replace("XMN8 ", "XMN10 "))
    with pytest.raises(PCellError, match="places XMN10 finger 1"):
        mux4.five_floorplan(schematic)
