# ==============================================================================
# tests/test_lef.py : LEF writer on layouts drawn here
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tarn import layers, lef
from tarn.template import TEMPLATE

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef"
TECH_LEF = KIT_LEF / "sg13g2_tech.lef"

HEIGHT = TEMPLATE.height
HALF_RAIL = TEMPLATE.rail_width / 2


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    """One cell in um, written to NAME.gds."""

    def __init__(self, name, sites=2, dbu=layers.DBU):
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.name = name
        self.top = self.layout.create_cell(name)
        self.width = round(sites * TEMPLATE.site_width, 3)

    def box(self, pair, left, bottom, right, top, cell=None):
        target = cell or self.top
        target.shapes(self.layout.layer(*pair)).insert(db.DBox(left, bottom, right, top))

    def label(self, pair, text, x, y):
        self.top.shapes(self.layout.layer(*pair)).insert(db.DText(text, x, y))

    def boundary(self, left=0, bottom=0, right=None, top=HEIGHT):
        self.box(layers.BOUNDARY, left, bottom, self.width if right is None else right, top)

    def rail(self, name, centre, left=0, right=None):
        right = self.width if right is None else right
        for pair in (layers.METAL1, layers.METAL1_PIN):
            self.box(pair, left, centre - HALF_RAIL, right, centre + HALF_RAIL)
        self.label(layers.METAL1_TXT, name, (left + right) / 2, centre)

    def frame(self, rails=("VSS", "VDD")):
        self.boundary()
        for name, centre in (("VSS", 0), ("VDD", HEIGHT)):
            if name in rails:
                self.rail(name, centre)

    def bar(self, name, column, bottom=0.9, label=True):
        """Metal2 pin bar with its pin shape and label."""
        centre = TEMPLATE.column_x(column)
        half = TEMPLATE.pin_width / 2
        top = round(bottom + TEMPLATE.pin_length, 3)
        for pair in (layers.METAL2, layers.METAL2_PIN):
            self.box(pair, centre - half, bottom, centre + half, top)
        if label:
            self.label(layers.METAL2_TXT, name, centre, (bottom + top) / 2)

    def via(self, column, y):
        centre = TEMPLATE.column_x(column)
        self.box(layers.VIA1, centre - 0.095, y - 0.095, centre + 0.095, y + 0.095)

    def save(self, folder):
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


def inverter(name="lef_inv_1"):
    """Two sites, A on column 0 and Y on column 1, wiring on both metals."""
    cell = Drawing(name)
    cell.frame()

    # A landing drawn in a subcell, so that reading must flatten
    landing = cell.layout.create_cell(f"{name}_landing")
    cell.box(layers.METAL1, 0, 0, 0.30, 0.30, cell=landing)
    cell.top.insert(db.DCellInstArray(landing.cell_index(), db.DTrans(0.09, 1.11)))
    cell.bar("A", 0)
    cell.via(0, 1.26)

    # Y bar over the drain strap
    cell.bar("Y", 1)
    cell.via(1, 1.26)
    cell.box(layers.METAL1, 0.62, 0.35, 0.82, 1.75)

    # source straps into the rails
    cell.box(layers.METAL1, 0.10, 0.00, 0.28, 0.60)
    cell.box(layers.METAL1, 0.10, 1.51, 0.28, 2.10)

    # Metal2 jumper in two overlapping pieces
    cell.box(layers.METAL2, 0.38, 1.90, 0.50, 2.10)
    cell.box(layers.METAL2, 0.45, 1.90, 0.58, 2.10)
    return cell


def tap(name="lef_tap_1"):
    cell = Drawing(name, sites=1)
    cell.frame()
    return cell


def buffer(name="lef_ebufn_1"):
    """Three-state buffer whose Z pin has two bars."""
    cell = Drawing(name, sites=4)
    cell.frame()
    cell.bar("A", 0)
    cell.bar("TE_B", 1)
    cell.bar("Z", 3, bottom=0.20)
    cell.bar("Z", 3, bottom=1.20)
    cell.box(layers.METAL1, 1.53, 0.35, 1.71, 1.75)
    for column, y in ((0, 1.26), (1, 1.26), (3, 0.56), (3, 1.56)):
        cell.via(column, y)
    return cell


# ------------------------------------------------------------------------------
# Running the writer
# ------------------------------------------------------------------------------

def run(tmp_path, drawings, names=None, schematics=CASES, extra=()):
    """Exit status and the out folder, after drawing every cell into tmp_path/gds."""
    gds = tmp_path / "gds"
    gds.mkdir(exist_ok=True)
    for drawing in drawings:
        drawing.save(gds)
    out = tmp_path / "lef"
    argv = ["--gds", str(gds), "--schematics", str(schematics), "--out", str(out), *extra]
    argv += list(names) if names is not None else [drawing.name for drawing in drawings]
    return lef.main(argv), out


def fails(tmp_path, capsys, drawings, message, **options):
    status, out = run(tmp_path, drawings, **options)
    error = capsys.readouterr().err
    assert status != 0
    assert message in error, error
    assert not out.exists()
    return error


def macro(text, name):
    found = re.search(rf"(?s)^MACRO {name}\n(.*?)^END {name}\n", text, re.M)
    assert found, text
    return found.group(1)


def pin(text, name):
    found = re.search(rf"(?s)^  PIN {name}\n(.*?)^  END {name}\n", text, re.M)
    assert found, text
    return found.group(1)


def rects(block):
    return re.findall(r"RECT (\S+ \S+ \S+ \S+) ;", block)


def obstructions(text):
    found = re.search(r"(?s)^  OBS\n(.*?)^  END\n", text, re.M)
    layers_found, layer = {}, None
    for line in found.group(1).splitlines() if found else []:
        if line.strip().startswith("LAYER"):
            layer = line.split()[1]
            layers_found[layer] = []
        else:
            layers_found[layer] += rects(line)
    return layers_found


# ------------------------------------------------------------------------------
# Good cells
# ------------------------------------------------------------------------------

def test_inverter_abstract(tmp_path):
    status, out = run(tmp_path, [inverter()])
    assert status == 0
    text = (out / "lef_inv_1.lef").read_text()
    body = macro(text, "lef_inv_1")

    # frame
    assert "  CLASS CORE ;\n" in body
    assert "  ORIGIN 0 0 ;\n" in body
    assert "  FOREIGN lef_inv_1 0 0 ;\n" in body
    assert "  SIZE 0.96 BY 2.1 ;\n" in body
    assert "  SYMMETRY X Y ;\n" in body
    assert "  SITE TarnSite ;\n" in body

    # pins in the schematic's order
    assert re.findall(r"^  PIN (\S+)$", body, re.M) == ["A", "Y", "VDD", "VSS"]
    assert "DIRECTION INPUT ;\n    USE SIGNAL ;" in pin(body, "A")
    assert "DIRECTION OUTPUT ;\n    USE SIGNAL ;" in pin(body, "Y")
    assert "DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;" in pin(body, "VDD")
    assert "DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;" in pin(body, "VSS")
    assert "LAYER Metal2 ;" in pin(body, "A")
    assert rects(pin(body, "A")) == ["0.14 0.9 0.34 1.62"]
    assert rects(pin(body, "Y")) == ["0.62 0.9 0.82 1.62"]

    # rails
    assert "LAYER Metal1 ;" in pin(body, "VSS")
    assert rects(pin(body, "VSS")) == ["0 -0.15 0.96 0.15"]
    assert rects(pin(body, "VDD")) == ["0 1.95 0.96 2.25"]

    # internal wiring less the pin shapes, merged
    assert obstructions(body) == {
        "Metal1": ["0.1 0.15 0.28 0.6", "0.62 0.35 0.82 1.75", "0.09 1.11 0.39 1.41", "0.1 1.51 0.28 1.95"],
        "Metal2": ["0.38 1.9 0.58 2.1"],
    }


def test_header_and_library_end(tmp_path):
    status, out = run(tmp_path, [inverter()])
    assert status == 0
    text = (out / "lef_inv_1.lef").read_text()
    head = text.split("VERSION")[0]
    assert head.startswith("# ====")
    assert "Generated by tarn/lef.py from the layout lef_inv_1.gds" in head
    assert "Do not edit" in head
    assert str(tmp_path) not in text
    assert text.endswith("END lef_inv_1\n\nEND LIBRARY\n")


def test_site(tmp_path):
    status, out = run(tmp_path, [inverter()])
    assert status == 0
    text = (out / "tarn_site.lef").read_text()
    assert text.startswith("# ====")
    assert "Generated by tarn/lef.py" in text
    assert "SITE TarnSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 2.1 ;\nEND TarnSite\n" in text


def test_tap_named_on_command_line(tmp_path):
    status, out = run(tmp_path, [tap(), inverter()], extra=["--tap", "lef_tap_1"])
    assert status == 0
    body = macro((out / "lef_tap_1.lef").read_text(), "lef_tap_1")
    assert "  CLASS CORE WELLTAP ;\n" in body
    assert "  SIZE 0.48 BY 2.1 ;\n" in body
    assert re.findall(r"^  PIN (\S+)$", body, re.M) == ["VDD", "VSS"]
    assert obstructions(body) == {}
    assert "  CLASS CORE ;\n" in macro((out / "lef_inv_1.lef").read_text(), "lef_inv_1")


def test_library_tap_by_default(tmp_path):
    schematics = tmp_path / "cells"
    schematics.mkdir()
    text = (CASES / "lef_tap_1.spice").read_text().replace("lef_tap_1", "tl_tap_1")
    (schematics / "tl_tap_1.spice").write_text(text)
    status, out = run(tmp_path, [tap("tl_tap_1")], schematics=schematics)
    assert status == 0
    assert "  CLASS CORE WELLTAP ;\n" in macro((out / "tl_tap_1.lef").read_text(), "tl_tap_1")


def filler(name="lef_fill_1"):
    cell = Drawing(name, sites=1)
    cell.frame()
    return cell


def test_filler_named_on_command_line(tmp_path):
    status, out = run(tmp_path, [filler(), inverter()], extra=["--filler", "lef_fill_1"])
    assert status == 0
    body = macro((out / "lef_fill_1.lef").read_text(), "lef_fill_1")
    assert "  CLASS CORE SPACER ;\n" in body
    assert "  SIZE 0.48 BY 2.1 ;\n" in body
    assert "  SITE TarnSite ;\n" in body
    assert re.findall(r"^  PIN (\S+)$", body, re.M) == ["VDD", "VSS"]
    assert "USE POWER ;\n    SHAPE ABUTMENT ;" in pin(body, "VDD")
    assert "USE GROUND ;\n    SHAPE ABUTMENT ;" in pin(body, "VSS")
    assert obstructions(body) == {}
    assert "  CLASS CORE ;\n" in macro((out / "lef_inv_1.lef").read_text(), "lef_inv_1")


def test_library_filler_by_default(tmp_path):
    schematics = tmp_path / "cells"
    schematics.mkdir()
    for case, name in (("lef_fill_1", "tl_fill_1"), ("lef_tap_1", "tl_tap_1")):
        text = (CASES / f"{case}.spice").read_text().replace(case, name)
        (schematics / f"{name}.spice").write_text(text)
    status, out = run(tmp_path, [filler("tl_fill_1"), tap("tl_tap_1")], schematics=schematics)
    assert status == 0
    assert "  CLASS CORE SPACER ;\n" in macro((out / "tl_fill_1.lef").read_text(), "tl_fill_1")
    assert "  CLASS CORE WELLTAP ;\n" in macro((out / "tl_tap_1.lef").read_text(), "tl_tap_1")


def test_committed_filler_and_tap_classes():
    assert "  CLASS CORE SPACER ;\n" in macro((ROOT / "lef" / "tl_fill_1.lef").read_text(), "tl_fill_1")
    assert "  CLASS CORE WELLTAP ;\n" in macro((ROOT / "lef" / "tl_tap_1.lef").read_text(), "tl_tap_1")


def test_three_state_pin_with_two_shapes(tmp_path):
    status, out = run(tmp_path, [buffer()])
    assert status == 0
    body = macro((out / "lef_ebufn_1.lef").read_text(), "lef_ebufn_1")
    assert "  SIZE 1.92 BY 2.1 ;\n" in body
    assert re.findall(r"^  PIN (\S+)$", body, re.M) == ["Z", "A", "TE_B", "VDD", "VSS"]
    assert "DIRECTION OUTPUT TRISTATE ;" in pin(body, "Z")
    assert "DIRECTION INPUT ;" in pin(body, "TE_B")
    assert pin(body, "Z").count("PORT") == 1
    assert rects(pin(body, "Z")) == ["1.58 0.2 1.78 0.92", "1.58 1.2 1.78 1.92"]


def test_every_layout_by_default(tmp_path):
    status, out = run(tmp_path, [inverter(), buffer()], names=[])
    assert status == 0
    assert sorted(path.name for path in out.iterdir()) == ["lef_ebufn_1.lef", "lef_inv_1.lef", "tarn_site.lef"]


def test_identical_across_runs(tmp_path):
    drawings = [inverter(), buffer(), tap()]
    for drawing in drawings:
        drawing.save(tmp_path / "gds")

    # separate processes with different hash seeds
    outputs = []
    for seed in ("1", "2"):
        out = tmp_path / f"lef{seed}"
        command = [sys.executable, "-m", "tarn.lef", "--gds", str(tmp_path / "gds"), "--schematics", str(CASES),
                   "--out", str(out), "--tap", "lef_tap_1"]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                env={**os.environ, "PYTHONHASHSEED": seed})
        assert result.returncode == 0, result.stderr
        outputs.append({path.name: path.read_bytes() for path in sorted(out.iterdir())})
    assert outputs[0] == outputs[1]
    assert len(outputs[0]) == 4


# ------------------------------------------------------------------------------
# Numbers and rectangles
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, text", [(0, "0"), (150, "0.15"), (-150, "-0.15"), (2520, "2.52"),
                                         (1005, "1.005"), (-5, "-0.005"), (3000, "3")])
def test_um(value, text):
    assert lef.um(value) == text


def exact_cover(region):
    """Boxes that tile the region with no overlap, and how many."""
    boxes, others = lef.rectangles(region)
    assert others == []
    tiled = db.Region()
    for box in boxes:
        tiled.insert(box)
    assert (tiled.merged() ^ region.merged()).is_empty()
    assert sum(box.area() for box in boxes) == region.merged().area()
    return len(boxes)


def test_rectangles_of_an_l_shape():
    assert exact_cover(db.Region(db.Box(0, 0, 1000, 200)) + db.Region(db.Box(0, 0, 200, 1000))) == 2


def test_rectangles_of_a_plus_sign():
    assert exact_cover(db.Region(db.Box(400, 0, 600, 1000)) + db.Region(db.Box(0, 400, 1000, 600))) == 3


def test_rectangles_of_stacked_slabs():
    # a comb whose teeth are cut into slabs, and joined back
    region = db.Region(db.Box(0, 0, 1000, 200))
    for left in (0, 400, 800):
        region += db.Region(db.Box(left, 0, left + 200, 1000))
    assert exact_cover(region) <= 4


def test_rectangles_in_a_fixed_order():
    pieces = [db.Box(0, 0, 200, 200), db.Box(500, 0, 700, 200), db.Box(0, 500, 200, 700)]
    forward, backward = db.Region(), db.Region()
    for box in pieces:
        forward.insert(box)
    for box in reversed(pieces):
        backward.insert(box)
    assert lef.rectangles(forward)[0] == lef.rectangles(backward)[0]
    assert [str(box) for box in lef.rectangles(forward)[0]] == ["(0,0;200,200)", "(500,0;700,200)", "(0,500;200,700)"]


def test_polygon_with_a_slant():
    region = db.Region(db.Polygon([db.Point(0, 0), db.Point(0, 200), db.Point(200, 400), db.Point(400, 400),
                                   db.Point(400, 200), db.Point(200, 0)]))
    lines = lef.shape_lines(region, "")
    assert any(line.startswith("POLYGON ") for line in lines)
    assert all(line.endswith(" ;") for line in lines)


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

def test_missing_layout(tmp_path, capsys):
    fails(tmp_path, capsys, [], "lef_inv_1.gds is missing", names=["lef_inv_1"])


def test_no_layouts_at_all(tmp_path, capsys):
    fails(tmp_path, capsys, [], "no layouts in", names=[])


def test_unreadable_layout(tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "lef_inv_1.gds").write_bytes(b"not a layout\n")
    fails(tmp_path, capsys, [], "lef_inv_1.gds cannot be read", names=["lef_inv_1"])


def test_missing_schematic(tmp_path, capsys):
    fails(tmp_path, capsys, [inverter("lef_orphan_1")], f"schematic {CASES / 'lef_orphan_1.spice'} is missing")


def test_no_top_cell(tmp_path, capsys):
    empty = Drawing("lef_inv_1")
    empty.layout.delete_cell(empty.top.cell_index())
    fails(tmp_path, capsys, [empty], "has no top cell")


def test_several_top_cells(tmp_path, capsys):
    cell = inverter()
    stray = cell.layout.create_cell("stray")
    cell.box(layers.METAL1, 0, 0, 1, 1, cell=stray)
    fails(tmp_path, capsys, [cell], "has 2 top cells (lef_inv_1, stray), not one")


def test_top_cell_named_otherwise(tmp_path, capsys):
    cell = inverter()
    cell.top.name = "other"
    fails(tmp_path, capsys, [cell], "has the top cell other, not lef_inv_1")


def test_database_unit(tmp_path, capsys):
    cell = Drawing("lef_inv_1", dbu=0.0005)
    cell.frame()
    fails(tmp_path, capsys, [cell], "database unit of 0.0005 um")


def test_no_boundary(tmp_path, capsys):
    cell = Drawing("lef_tap_1", sites=1)
    cell.rail("VSS", 0)
    cell.rail("VDD", HEIGHT)
    fails(tmp_path, capsys, [cell], "has no boundary on prBoundary.boundary (189/4)")


def test_boundary_in_two_pieces(tmp_path, capsys):
    cell = tap()
    cell.box(layers.BOUNDARY, 1.0, 0, 1.48, HEIGHT)
    fails(tmp_path, capsys, [cell], "is not one rectangle")


@pytest.mark.parametrize("width", [1.0, 0.955, 0.965])
def test_boundary_off_site_grid(tmp_path, capsys, width):
    cell = Drawing("lef_tap_1", sites=1)
    cell.width = width
    cell.frame()
    fails(tmp_path, capsys, [cell], f"is {lef.um(lef.nm(width))} um wide, which is off the 0.48 um site grid")


def tap_of_height(height):
    cell = Drawing("lef_tap_1", sites=1)
    cell.boundary(top=height)
    cell.rail("VSS", 0)
    cell.rail("VDD", height)
    return cell


@pytest.mark.parametrize("height", [3.78, 2.52, 2.515, 2.525, 2.095, 2.105])
def test_boundary_height(tmp_path, capsys, height):
    fails(tmp_path, capsys, [tap_of_height(height)],
          f"is {lef.um(lef.nm(height))} um high, not the template height of 2.1 um")


def six_track_run(tmp_path, height):
    """The writer with TARN_TRACKS=6, as the height study runs it, on a tap of the given height."""
    tap_of_height(height).save(tmp_path / "gds")
    command = [sys.executable, "-m", "tarn.lef", "--gds", str(tmp_path / "gds"), "--schematics", str(CASES),
               "--out", str(tmp_path / "lef"), "--tap", "lef_tap_1", "lef_tap_1"]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "TARN_TRACKS": "6"})


def test_six_track_site_and_abstract(tmp_path):
    result = six_track_run(tmp_path, 2.52)
    assert result.returncode == 0, result.stderr
    site = (tmp_path / "lef" / "tarn_site.lef").read_text()
    assert "SITE TarnSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 2.52 ;\nEND TarnSite\n" in site
    body = macro((tmp_path / "lef" / "lef_tap_1.lef").read_text(), "lef_tap_1")
    assert "  SIZE 0.48 BY 2.52 ;\n" in body
    assert rects(pin(body, "VDD")) == ["0 2.37 0.48 2.67"]


@pytest.mark.parametrize("height", [2.1, 2.515, 2.525])
def test_six_track_boundary_height(tmp_path, height):
    result = six_track_run(tmp_path, height)
    assert result.returncode == 1
    assert f"is {lef.um(lef.nm(height))} um high, not the template height of 2.52 um" in result.stderr
    assert not (tmp_path / "lef").exists()


def test_boundary_off_origin(tmp_path, capsys):
    cell = Drawing("lef_tap_1", sites=1)
    cell.boundary(left=0.48, right=0.96)
    cell.rail("VSS", 0, left=0.48, right=0.96)
    cell.rail("VDD", HEIGHT, left=0.48, right=0.96)
    fails(tmp_path, capsys, [cell], "starts at (0.48, 0), not at (0, 0)")


def test_label_without_pin_shape(tmp_path, capsys):
    cell = inverter()
    cell.label(layers.METAL2_TXT, "B", 0.48, 2.0)
    fails(tmp_path, capsys, [cell], "the pin label B at (0.48, 2) on 10/25 has no Metal2 pin shape (10/2) under it")


def test_label_just_off_its_pin_shape(tmp_path, capsys):
    cell = tap()
    cell.bar("A", 0, label=False)
    cell.label(layers.METAL2_TXT, "A", 0.345, 1.26)
    fails(tmp_path, capsys, [cell], "the pin label A at (0.345, 1.26) on 10/25 has no Metal2 pin shape")


def test_pin_shape_without_label(tmp_path, capsys):
    cell = inverter()
    cell.bar("B", 0, bottom=0.10, label=False)
    fails(tmp_path, capsys, [cell], "the Metal2 pin shape (10/2) at (0.14, 0.1) to (0.34, 0.82) has no label on 10/25")


def test_pin_shape_with_two_labels(tmp_path, capsys):
    cell = inverter()
    cell.label(layers.METAL2_TXT, "Z", 0.24, 1.0)
    fails(tmp_path, capsys, [cell], "carries several labels (A, Z)")


def test_pin_shape_off_metal(tmp_path, capsys):
    cell = inverter()
    cell.box(layers.METAL2_PIN, 0.14, 1.62, 0.34, 1.80)
    fails(tmp_path, capsys, [cell], "the Metal2 pin shape of A at (0.14, 0.9) to (0.34, 1.8) is not wholly on Metal2 (10/0)")


def test_schematic_port_without_pin(tmp_path, capsys):
    fails(tmp_path, capsys, [inverter("lef_nand_1")], "schematic port B has no pin in the layout")


def test_layout_pin_not_in_schematic(tmp_path, capsys):
    cell = inverter()
    cell.bar("B", 0, bottom=0.10)
    fails(tmp_path, capsys, [cell], "layout pin B is not in the port list of")


def test_unknown_direction_letter(tmp_path, capsys):
    fails(tmp_path, capsys, [inverter("lef_letter_1")], "PININFO gives Y the direction letter 'X'")


def test_no_pininfo(tmp_path, capsys):
    fails(tmp_path, capsys, [inverter("lef_noinfo_1")], "has no *.PININFO line inside .SUBCKT lef_noinfo_1")


def test_port_missing_from_pininfo(tmp_path, capsys):
    schematics = tmp_path / "cells"
    schematics.mkdir()
    text = (CASES / "lef_inv_1.spice").read_text().replace(" Y:O", "")
    (schematics / "lef_inv_1.spice").write_text(text)
    fails(tmp_path, capsys, [inverter()], "port Y of .SUBCKT lef_inv_1 has no PININFO direction", schematics=schematics)


@pytest.mark.parametrize("change, message", [
    (("Y:O", "Y"), "PININFO entry 'Y' in"),
    (("Y:O", "Y:O Q:O"), "PININFO names Q, which is no port of .SUBCKT lef_inv_1"),
    (("Y:O", "Y:O A:O"), "PININFO gives A twice"),
    (("Y:O", "Y:o"), None),
])
def test_garbled_pininfo(tmp_path, capsys, change, message):
    schematics = tmp_path / "cells"
    schematics.mkdir()
    text = (CASES / "lef_inv_1.spice").read_text().replace(*change)
    (schematics / "lef_inv_1.spice").write_text(text)
    if message:
        fails(tmp_path, capsys, [inverter()], message, schematics=schematics)
    else:
        status, out = run(tmp_path, [inverter()], schematics=schematics)
        assert status == 0
        assert "DIRECTION OUTPUT ;" in pin((out / "lef_inv_1.lef").read_text(), "Y")


def test_schematic_of_another_cell(tmp_path, capsys):
    schematics = tmp_path / "cells"
    schematics.mkdir()
    shutil.copy(CASES / "lef_nand_1.spice", schematics / "lef_inv_1.spice")
    fails(tmp_path, capsys, [inverter()], "has no .SUBCKT lef_inv_1", schematics=schematics)


@pytest.mark.parametrize("rail", ["VSS", "VDD"])
def test_missing_rail(tmp_path, capsys, rail):
    cell = Drawing("lef_tap_1", sites=1)
    cell.frame(rails=[name for name in ("VSS", "VDD") if name != rail])
    fails(tmp_path, capsys, [cell], f"has no {rail} rail")


def test_short_rail(tmp_path, capsys):
    cell = Drawing("lef_inv_1")
    cell.boundary()
    cell.rail("VSS", 0, right=0.955)
    cell.rail("VDD", HEIGHT)
    cell.bar("A", 0)
    cell.bar("Y", 1)
    fails(tmp_path, capsys, [cell], "has no VSS rail (a Metal1 pin shape labelled VSS covering (0, -0.15) to (0.96, 0.15))")


def test_rail_off_centre(tmp_path, capsys):
    cell = Drawing("lef_tap_1", sites=1)
    cell.boundary()
    cell.rail("VSS", 0)
    cell.rail("VDD", HEIGHT - 0.005)
    fails(tmp_path, capsys, [cell], "has no VDD rail")


def test_rails_swapped(tmp_path, capsys):
    cell = Drawing("lef_tap_1", sites=1)
    cell.boundary()
    cell.rail("VDD", 0)
    cell.rail("VSS", HEIGHT)
    error = fails(tmp_path, capsys, [cell], "has no VSS rail")
    assert "has no VDD rail" in error


def test_filler_with_signal_pins(tmp_path, capsys):
    fails(tmp_path, capsys, [inverter()], "the filler lef_inv_1 has the signal pins A, Y",
          extra=["--filler", "lef_inv_1"])


def test_cell_named_tap_and_filler(tmp_path, capsys):
    fails(tmp_path, capsys, [filler()], "lef_fill_1 is named both as a well tap and as a filler",
          extra=["--filler", "lef_fill_1", "--tap", "lef_fill_1"])


def test_one_bad_cell_writes_nothing(tmp_path, capsys):
    cell = inverter()
    cell.label(layers.METAL2_TXT, "B", 0.48, 2.0)
    error = fails(tmp_path, capsys, [tap(), cell], "no LEF written", extra=["--tap", "lef_tap_1"])
    assert "lef_tap_1:" not in error


def test_command_line_fault(tmp_path):
    inverter("lef_letter_1").save(tmp_path / "gds")
    command = [sys.executable, "-m", "tarn.lef", "--gds", str(tmp_path / "gds"), "--schematics", str(CASES),
               "--out", str(tmp_path / "lef"), "lef_letter_1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "lef_letter_1: PININFO gives Y the direction letter 'X'" in result.stderr


# ------------------------------------------------------------------------------
# OpenROAD
# ------------------------------------------------------------------------------

def test_openroad_reads_the_abstracts(tmp_path):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"
    assert TECH_LEF.is_file(), f"{TECH_LEF} is missing"
    status, out = run(tmp_path, [inverter(), tap(), buffer()], extra=["--tap", "lef_tap_1"])
    assert status == 0

    script = tmp_path / "read.tcl"
    files = [TECH_LEF, out / "tarn_site.lef", out / "lef_inv_1.lef", out / "lef_tap_1.lef", out / "lef_ebufn_1.lef"]
    lines = [f"read_lef {path}" for path in files]
    lines += [
        "set db [ord::get_db]",
        "foreach name {lef_inv_1 lef_tap_1 lef_ebufn_1} {",
        "  set master [$db findMaster $name]",
        "  set pins {}",
        "  foreach term [$master getMTerms] {",
        "    lappend pins \"[$term getName]:[$term getIoType]:[$term getSigType]\"",
        "  }",
        "  puts \"master $name [$master getType] [[$master getSite] getName] [$master getWidth] [$master getHeight] [lsort $pins]\"",
        "}",
    ]
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run([openroad, "-no_init", "-exit", str(script)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "[ERROR" not in log, log
    assert not re.search(r"\[WARNING ODB-\d+\]", log), log

    found = dict(re.findall(r"^master (\S+) (.*)$", log, re.M))
    assert found["lef_inv_1"] == "CORE TarnSite 960 2100 A:INPUT:SIGNAL VDD:INOUT:POWER VSS:INOUT:GROUND Y:OUTPUT:SIGNAL"
    assert found["lef_tap_1"] == "CORE_WELLTAP TarnSite 480 2100 VDD:INOUT:POWER VSS:INOUT:GROUND"
    assert found["lef_ebufn_1"].startswith("CORE TarnSite 1920 2100 ")
    assert "Z:OUTPUT:SIGNAL" in found["lef_ebufn_1"]


# ------------------------------------------------------------------------------
# signoff
# ------------------------------------------------------------------------------

SIGNOFF_CONFIG = """\
kind = "cells"
kit = "ihp-sg13g2"
[library]
cells = ["lef_inv_1", "lef_tap_1", "lef_ebufn_1"]
layout = "gds/{cell}.gds"
schematic = "cells/{cell}.spice"
lef = ["lef/{cell}.lef", "lef/tarn_site.lef"]
tap = "lef_tap_1"
"""


def signoff_lef(folder):
    command = [shutil.which("signoff"), "run", "signoff/lef.toml", "--only", "lef", "-v"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def test_signoff_lef_check(tmp_path):
    assert shutil.which("signoff"), "signoff is not on PATH"
    status, out = run(tmp_path, [inverter(), tap(), buffer()], extra=["--tap", "lef_tap_1"])
    assert status == 0
    (tmp_path / "cells").mkdir()
    for name in ("lef_inv_1", "lef_tap_1", "lef_ebufn_1"):
        shutil.copy(CASES / f"{name}.spice", tmp_path / "cells")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "lef.toml").write_text(SIGNOFF_CONFIG)

    log = signoff_lef(tmp_path)
    assert re.search(r"^PASS\s+lef\s+9 of 9 items passed", log, re.M), log

    # the same check on an abstract with its OBS dropped, so that a pass above means something
    path = out / "lef_inv_1.lef"
    path.write_text(re.sub(r"(?s)  OBS\n.*?  END\n", "", path.read_text()))
    log = signoff_lef(tmp_path)
    assert re.search(r"^FAIL\s+lef", log, re.M), log
    assert "lef_inv_1/cover" in log, log
