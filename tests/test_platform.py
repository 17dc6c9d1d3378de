# ==============================================================================
# tests/test_platform.py : the tile's ORFS platform and its scripts
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from tarn import flowtime, platform
from tarn.build import build_cell, write
from tarn.drawing import new_layout
from tarn.library import Assembly
from tarn.rules import load_rules

ROOT = Path(__file__).resolve().parents[1]
OWN = ROOT / "block" / "platform"
KIT = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
CASES = ROOT / "tests" / "cases"
CELLS = ["tl_inv_1", "tl_tap_1", "tl_fill_1"]
TAP_WIDTH = 0.96
LU = 20.0


# ------------------------------------------------------------------------------
# Tap distance
# ------------------------------------------------------------------------------

def test_tap_distance_from_the_kit():
    assert platform.tap_distance(load_rules(), TAP_WIDTH) == pytest.approx(18.72)


@pytest.mark.parametrize("lu_a, lu_b", [(20.0, 15.0), (15.0, 20.0)])
def test_tap_distance_takes_the_smaller_rule(lu_a, lu_b):
    rules = load_rules().replaced(LU_a=lu_a, LU_b=lu_b)
    assert platform.tap_distance(rules, TAP_WIDTH) == pytest.approx(13.92)


def test_tap_distance_stays_on_the_site_grid():
    rules = load_rules().replaced(LU_a=10.0, LU_b=10.0)
    distance = platform.tap_distance(rules, TAP_WIDTH)
    assert distance == pytest.approx(8.64)
    assert distance <= 10.0 - TAP_WIDTH


def test_tap_distance_just_past_the_smallest_room():
    # Two tap widths (1.92 um) is the least distance taken
    assert platform.tap_distance(load_rules().replaced(LU_a=2.88, LU_b=2.88), TAP_WIDTH) == pytest.approx(1.92)
    with pytest.raises(platform.PlatformError, match="leave 1.44 um for a tap 0.96 um wide"):
        platform.tap_distance(load_rules().replaced(LU_a=2.87, LU_b=2.88), TAP_WIDTH)


def test_tap_distance_without_a_rule():
    with pytest.raises(platform.PlatformError, match="rule LU.b is missing"):
        platform.tap_distance(load_rules().without("LU.b"), TAP_WIDTH)


# ------------------------------------------------------------------------------
# LEF size and configuration
# ------------------------------------------------------------------------------

def test_lef_size_of_the_tap():
    assert platform.lef_size(ROOT / "lef" / "tl_tap_1.lef", "tl_tap_1") == (0.96, 2.1)


@pytest.mark.parametrize("text, message", [
    ("MACRO tl_tap_1\n  CLASS CORE ;\nEND tl_tap_1\n", "no SIZE of MACRO tl_tap_1"),
    ("MACRO tl_tap_1\n  SIZE wide BY 2.1 ;\nEND tl_tap_1\n", "SIZE of tl_tap_1 is not a number"),
    ("MACRO tl_tap_1\n  SIZE 0 BY 2.1 ;\nEND tl_tap_1\n", "SIZE of tl_tap_1 is not positive"),
    ("MACRO tl_other\n  SIZE 0.96 BY 2.1 ;\nEND tl_other\n", "no SIZE of MACRO tl_tap_1"),
])
def test_lef_size_refusals(tmp_path, text, message):
    path = tmp_path / "tl_tap_1.lef"
    path.write_text(text)
    with pytest.raises(platform.PlatformError, match=message):
        platform.lef_size(path, "tl_tap_1")


def test_lef_size_missing_file(tmp_path):
    with pytest.raises(platform.PlatformError, match="LEF of tl_tap_1 not found"):
        platform.lef_size(tmp_path / "tl_tap_1.lef", "tl_tap_1")


def test_tap_from_the_configuration():
    assert platform.library_config(ROOT / "signoff" / "tarn.toml") == "tl_tap_1"


@pytest.mark.parametrize("text, message", [
    ("[library]\ncells = []\n", "names no tap cell"),
    ("[library\ntap = 1\n", "cannot be read"),
    ("[library]\ntap = 3\n", "names no tap cell"),
])
def test_configuration_refusals(tmp_path, text, message):
    path = tmp_path / "tarn.toml"
    path.write_text(text)
    with pytest.raises(platform.PlatformError, match=message):
        platform.library_config(path)


def test_configuration_missing(tmp_path):
    with pytest.raises(platform.PlatformError, match="signoff configuration not found"):
        platform.library_config(tmp_path / "tarn.toml")


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def gds_folder(tmp_path_factory):
    """Layouts of the cells, the filler from its PCell until the library has one."""
    folder = tmp_path_factory.mktemp("gds")
    for name in ("tl_inv_1", "tl_tap_1"):
        write(build_cell(name), folder / f"{name}.gds")
    layout = new_layout()
    top = layout.create_cell("tl_fill_1")
    cells = Assembly(layout, top)
    cells.place("FillCell", {"sites": 1}, flatten=True)
    cells.finish()
    write(layout, folder / "tl_fill_1.gds")
    return folder


@pytest.fixture(scope="module")
def fill_lef(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fill")
    shutil.copy(CASES / "tl_fill_1_stand_in.lef", folder / "tl_fill_1.lef")
    return folder


def assemble(out, gds, fill_lef, kit=KIT, cells=CELLS, tap="tl_tap_1", own=OWN, lef=(ROOT / "lef",)):
    return platform.assemble(out, kit, own, [*lef, fill_lef], [gds],
                             ROOT / "lib" / "tarn_lattice_tt_1p20V_25C.lib", cells, tap)


def test_assembled_platform(tmp_path, gds_folder, fill_lef):
    out = tmp_path / "platform"
    distance, renamed = assemble(out, gds_folder, fill_lef)
    assert distance == pytest.approx(18.72)
    assert renamed == []

    # Kit files where they lie, project files from block/platform
    assert (out / "lef" / "sg13g2_tech.lef").resolve() == (KIT / "lef" / "sg13g2_tech.lef").resolve()
    assert (out / "drc").is_symlink() and (out / "drc").resolve() == (KIT / "drc").resolve()
    for name in platform.OWN_FILES:
        assert (out / name).resolve() == (OWN / name).resolve()
    # The library's own filler comes before the stand-in's folder
    for name in ["tl_inv_1", "tl_tap_1", "tl_fill_1", "tarn_site"]:
        assert (out / "lef" / f"{name}.lef").resolve() == (ROOT / "lef" / f"{name}.lef").resolve()

    # KLayout technology with the layer map by full path
    lyt = (out / "sg13g2.lyt").read_text()
    maps = re.findall(r"<map-file>([^<]*)</map-file>", lyt)
    assert len(maps) == 1 and Path(maps[0]).is_absolute() and Path(maps[0]).is_file()
    assert lyt.startswith("<?xml") and "Generated by tarn/platform.py" in lyt.splitlines()[1]

    values = dict(re.findall(r"^export (\w+)\s*=\s*(.*)$", (out / "library.mk").read_text(), re.M))
    assert values == {"TARN_CELLS": "tl_inv_1 tl_tap_1 tl_fill_1", "TARN_SITE": "TarnSite", "TARN_TAP_CELL": "tl_tap_1",
                      "TARN_TAP_DISTANCE": "18.72", "TARN_RAIL_WIDTH": "0.3"}

    merged = db.Layout()
    merged.read(str(out / platform.LIBRARY_GDS))
    assert sorted(cell.name for cell in merged.top_cells()) == sorted(CELLS)


def test_assembly_runs_again_over_its_links(tmp_path, gds_folder, fill_lef):
    out = tmp_path / "platform"
    assemble(out, gds_folder, fill_lef)
    assemble(out, gds_folder, fill_lef, cells=["tl_fill_1", "tl_tap_1", "tl_inv_1"])
    assert "TARN_CELLS        = tl_fill_1 tl_tap_1 tl_inv_1" in (out / "library.mk").read_text()


def test_missing_kit_file(tmp_path, gds_folder, fill_lef):
    kit = tmp_path / "kit"
    shutil.copytree(KIT, kit, symlinks=True, ignore=shutil.ignore_patterns("*.gds", "*.lib", "*.cdl", "sg13g2.map"))
    with pytest.raises(platform.PlatformError, match=r"sg13g2\.map: not found"):
        assemble(tmp_path / "platform", gds_folder, fill_lef, kit=kit)


def test_kit_lyt_without_a_map(tmp_path, gds_folder, fill_lef):
    kit = tmp_path / "kit"
    shutil.copytree(KIT, kit, symlinks=True, ignore=shutil.ignore_patterns("*.gds", "*.lib", "*.cdl"))
    lyt = kit / "sg13g2.lyt"
    text = lyt.read_text()
    lyt.unlink()
    lyt.write_text(re.sub(r"<map-file>[^<]*</map-file>", "", text))
    with pytest.raises(platform.PlatformError, match="no single <map-file> element"):
        assemble(tmp_path / "platform", gds_folder, fill_lef, kit=kit)


def test_missing_cell_lef(tmp_path, gds_folder, fill_lef):
    for name in ("tarn_site.lef", "tl_tap_1.lef"):
        shutil.copy(ROOT / "lef" / name, tmp_path)
    with pytest.raises(platform.PlatformError, match="LEF tl_inv_1.lef not found"):
        assemble(tmp_path / "platform", gds_folder, fill_lef, lef=(tmp_path,))


def test_tap_not_among_the_cells(tmp_path, gds_folder, fill_lef):
    with pytest.raises(platform.PlatformError, match="tap cell tl_tap_1 is not among the cells"):
        assemble(tmp_path / "platform", gds_folder, fill_lef, cells=["tl_inv_1", "tl_fill_1"])


def test_fill_not_among_the_cells(tmp_path, gds_folder, fill_lef):
    with pytest.raises(platform.PlatformError, match="fill cell tl_fill_1 of FILL_CELLS is not among the cells"):
        assemble(tmp_path / "platform", gds_folder, fill_lef, cells=["tl_inv_1", "tl_tap_1"])


@pytest.mark.parametrize("line", ["", "export FILL_CELLS =\n", "export FILL_CELLS = a\nexport FILL_CELLS = b\n"])
def test_fill_cells_line_refusals(tmp_path, gds_folder, fill_lef, line):
    own = tmp_path / "own"
    shutil.copytree(OWN, own)
    text = (own / "config.mk").read_text()
    (own / "config.mk").write_text(re.sub(r"^export FILL_CELLS.*\n", line, text, flags=re.M))
    with pytest.raises(platform.PlatformError, match="no single FILL_CELLS line naming a cell"):
        assemble(tmp_path / "platform", gds_folder, fill_lef, own=own)


def test_command_line_refusal(tmp_path, capsys, gds_folder, fill_lef):
    status = platform.main(["--out", str(tmp_path / "platform"), "--kit", str(KIT), "--own", str(OWN),
                            "--lef", str(ROOT / "lef"), "--lef", str(fill_lef), "--gds", str(gds_folder),
                            "--liberty", str(ROOT / "lib" / "tarn_lattice_tt_1p20V_25C.lib"),
                            "--config", str(ROOT / "signoff" / "tarn.toml"), "tl_tap_1", "tl_fill_1", "tl_missing_1"])
    assert status == 1
    assert "LEF tl_missing_1.lef not found" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Flow budget
# ------------------------------------------------------------------------------

def record(tmp_path, text):
    path = tmp_path / "core_seconds.txt"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, spent", [
    ("250.5 49.5\n", 300.0),
    ("Command exited with non-zero status 2\n12.0 3.0\n", 15.0),
])
def test_flow_time_read(tmp_path, text, spent):
    assert flowtime.read(record(tmp_path, text)) == pytest.approx(spent)


@pytest.mark.parametrize("text, message", [
    ("", "empty time record"),
    ("12.0\n", "expected 'user system' seconds"),
    ("12.0 fast\n", "cannot read"),
    ("12.0 -1.0\n", "are not times"),
    ("nan 1.0\n", "are not times"),
])
def test_flow_time_refusals(tmp_path, text, message):
    with pytest.raises(flowtime.FlowTimeError, match=message):
        flowtime.read(record(tmp_path, text))


def test_flow_time_missing(tmp_path):
    with pytest.raises(flowtime.FlowTimeError, match="no time record"):
        flowtime.read(tmp_path / "core_seconds.txt")


@pytest.mark.parametrize("text, status", [("390.0 10.0\n", 0), ("390.0 10.1\n", 1), ("10.1 390.0\n", 1)])
def test_flow_time_budget(tmp_path, capsys, text, status):
    assert flowtime.main([str(record(tmp_path, text))]) == status
    assert ("over" in capsys.readouterr().out) == bool(status)


# ------------------------------------------------------------------------------
# Flow scripts in OpenROAD
# ------------------------------------------------------------------------------

NETLIST = """module top (input a, output y);
  tl_inv_1 u (.A(a), .Y(y));
endmodule
"""


def openroad(tmp_path, body, core, die=None, distance=18.72):
    """Runs body after a floorplan with the given core; returns the key value lines and the log."""
    (tmp_path / "top.v").write_text(NETLIST)
    x0, y0, x1, y1 = core
    die = die or (x0 - 2.1, y0 - 2.1, x1 + 2.1, y1 + 2.1)
    script = f"""
read_lef {KIT / 'lef' / 'sg13g2_tech.lef'}
read_lef {ROOT / 'lef' / 'tarn_site.lef'}
read_lef {ROOT / 'lef' / 'tl_inv_1.lef'}
read_lef {ROOT / 'lef' / 'tl_tap_1.lef'}
read_liberty {ROOT / 'lib' / 'tarn_lattice_tt_1p20V_25C.lib'}
read_verilog top.v
link_design top
initialize_floorplan -die_area {{{' '.join(map(str, die))}}} -core_area {{{x0} {y0} {x1} {y1}}} -site TarnSite
set block [ord::get_db_block]
{body}
"""
    (tmp_path / "test.tcl").write_text(script)
    environment = dict(os.environ, PLATFORM_DIR=str(OWN), TARN_TAP_CELL="tl_tap_1",
                       TARN_TAP_DISTANCE=str(distance))
    done = subprocess.run(["openroad", "-no_splash", "-no_init", "-exit", "test.tcl"], cwd=tmp_path,
                          env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          stdin=subprocess.DEVNULL, timeout=120)
    lines = [line.split() for line in done.stdout.splitlines() if line.startswith("= ")]
    return done.returncode, lines, done.stdout


TRACKS = """
source $::env(PLATFORM_DIR)/make_tracks.tcl
set row [lindex [$block getRows] 0]
puts "= row [$row getOrigin]"
foreach grid [$block getTrackGrids] {
  puts "= [[$grid getTechLayer] getName] [llength [$grid getGridX]] [lrange [$grid getGridX] 0 1] [lrange [$grid getGridY] 0 1]"
}
"""


@pytest.mark.parametrize("die", [(0.0, 0.0, 40.0, 30.0), (0.13, 0.07, 40.13, 30.07)])
def test_tracks_on_the_cells_grid(tmp_path, die):
    status, lines, log = openroad(tmp_path, TRACKS, (2.4, 4.2, 36.0, 25.2), die)
    assert status == 0, log
    row_x, row_y = (int(value) for value in lines[0][2:4])
    grids = {line[1]: [int(value) for value in line[3:7]] for line in lines[1:]}
    assert sorted(grids) == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    for layer, (x, next_x, y, next_y) in grids.items():
        assert next_x - x == 480 and next_y - y == 420, layer
        # Site column centres in x, the row origin in y
        assert (x - row_x - 240) % 480 == 0, layer
        assert (y - row_y) % 420 == 0, layer


COLUMNS = """
source $::env(PLATFORM_DIR)/tap_columns.tcl
cut_rows
place_endcaps -left_edge tl_tap_1 -right_edge tl_tap_1
tarn_place_tap_columns
foreach row [$block getRows] {
  set taps {}
  foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] == "tl_tap_1" && [lindex [$inst getLocation] 1] == [lindex [$row getOrigin] 1] } {
      lappend taps [lindex [$inst getLocation] 0]
    }
  }
  puts "= row [$row getOrigin] [[$row getBBox] xMax] [lsort -integer $taps]"
}
"""


def tap_rows(lines):
    return [(int(line[2]), int(line[4]), [int(value) for value in line[5:]]) for line in lines if line[1] == "row"]


@pytest.mark.parametrize("width, columns", [(100.32, 3), (37.44 + 2.88, 2), (37.44 + 2.88 - 0.48, 1), (2.88, 1)])
def test_tap_columns(tmp_path, width, columns):
    status, lines, log = openroad(tmp_path, COLUMNS, (2.4, 4.2, round(2.4 + width, 2), 25.2))
    assert status == 0, log
    rows = tap_rows(lines)
    assert len(rows) == 10
    for left, right, taps in rows:
        # End caps at both ends, two taps in each column, 37.44 um apart
        assert taps[0] == left and taps[-1] == right - 960
        inner = taps[:-1]
        assert inner == [left + 37440 * column + offset for column in range(columns) for offset in (0, 960)]
        # No point of the row further than LU.a less half a tap from a tie
        gaps = [second - first for first, second in zip(taps, taps[1:])]
        assert max(gaps) / 2 <= (LU - TAP_WIDTH / 2) * 1000


def test_tap_columns_in_a_row_too_short(tmp_path):
    status, _, log = openroad(tmp_path, COLUMNS, (2.4, 4.2, 2.4 + 2.88 - 0.48, 25.2))
    assert status != 0
    assert "hold no tap column" in log


def test_tap_cell_missing(tmp_path):
    body = COLUMNS.replace("source", "set ::env(TARN_TAP_CELL) tl_nothing\nsource", 1)
    status, _, log = openroad(tmp_path, body, (2.4, 4.2, 60.0, 25.2))
    assert status != 0
    assert "no tap cell tl_nothing" in log


CLOCKS = """
source $::env(PLATFORM_DIR)/no_buffers.tcl
{sdc}
clock_tree_synthesis -sink_clustering_enable
puts "= done"
"""


def test_virtual_clock_skips_the_tree(tmp_path):
    status, lines, log = openroad(tmp_path, CLOCKS.format(sdc="create_clock -name tile -period 10"),
                                  (2.4, 4.2, 30.0, 25.2))
    assert status == 0, log
    assert "clock_tree_synthesis skipped, every clock is virtual" in log
    assert ["=", "done"] in lines


def test_clock_on_a_port_stops_the_flow(tmp_path):
    status, lines, log = openroad(tmp_path, CLOCKS.format(sdc="create_clock -name tile -period 10 [get_ports a]"),
                                  (2.4, 4.2, 30.0, 25.2))
    assert status != 0
    assert "clock tile drives pins, and the library has no buffer" in log
    assert ["=", "done"] not in lines
