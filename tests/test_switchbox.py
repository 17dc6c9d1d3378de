# ==============================================================================
# tests/test_switchbox.py : tile description, pattern and netlist
# ==============================================================================

import os
import re
import subprocess
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from block import switchbox
from block.switchbox import SIDES, TileError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "switchbox"
INSTANCE = re.compile(r"^\s+(\w+)\s+(\w+)\s+\((.*)\);$", re.M)


def tile(name="switchbox"):
    path = ROOT / "block" / "switchbox.toml" if name == "switchbox" else CASES / f"{name}.toml"
    return switchbox.read_tile(path)


def instances(text):
    """{instance: (cell, {pin: net})} of a netlist."""
    found = {}
    for cell, name, pins in INSTANCE.findall(text):
        found[name] = (cell, dict(re.findall(r"\.(\w+)\(([^)]*)\)", pins)))
    return found


@pytest.fixture(scope="module")
def library():
    return switchbox.cells_of("tarn")


@pytest.fixture(scope="module")
def netlist(library):
    return instances(switchbox.netlist(tile(), library))


# ------------------------------------------------------------------------------
# Tile description
# ------------------------------------------------------------------------------

def test_description_of_the_tile():
    described = tile()
    assert (described.name, described.tracks, described.lines, described.rows, described.columns) == \
        ("switchbox", 4, 16, 8, 4)


@pytest.mark.parametrize("case, message", [
    ("missing_side", "side W is missing; a switch box needs tracks on N, E, S and W"),
    ("zero_tracks", "side E has 0 tracks; every side needs at least one"),
    ("negative_tracks", "side S has -2 tracks; every side needs at least one"),
    ("text_tracks", "side E has track count 'four', which is not a whole number"),
    ("fraction_tracks", "side W has track count 2.5, which is not a whole number"),
    ("unequal_tracks", r"differ in track count \(N 4, E 3, S 4, W 4\)"),
    ("unknown_side", "side U is not one of N, E, S and W"),
    ("no_tracks", r"no \[tracks\] table"),
    ("garbled", "not valid TOML"),
    ("bad_name", "'switch box' is not a Verilog module name"),
    ("absent", "cannot read it"),
])
def test_broken_description_fails_clearly(case, message):
    with pytest.raises(TileError, match=message) as raised:
        tile(case)
    assert f"{case}.toml" in str(raised.value)


def test_command_line_reports_a_broken_description(tmp_path, capsys):
    status = switchbox.main(["--tile", str(CASES / "zero_tracks.toml"), "--out", str(tmp_path / "tile.v")])
    assert status == 1
    assert "side E has 0 tracks" in capsys.readouterr().err
    assert not (tmp_path / "tile.v").exists()


# ------------------------------------------------------------------------------
# Connection pattern
# ------------------------------------------------------------------------------

def test_pattern_by_hand():
    table = switchbox.pattern(tile())
    assert table["N", 0] == (("S", 0), ("E", 0), ("W", 0), ("S", 1))
    assert table["E", 2] == (("W", 2), ("S", 2), ("N", 2), ("W", 3))
    assert table["W", 3] == (("E", 3), ("N", 3), ("S", 3), ("E", 0))


@pytest.mark.parametrize("name", ["switchbox", "two_tracks"])
def test_every_incoming_track_feeds_four_muxes_of_other_sides(name):
    described = tile(name)
    table = switchbox.pattern(described)
    uses = Counter(source for inputs in table.values() for source in inputs)
    assert set(uses) == {(side, track) for side in SIDES for track in range(described.tracks)}
    assert set(uses.values()) == {4}
    for (side, _), inputs in table.items():
        assert len(set(inputs)) == 4
        assert all(source_side != side for source_side, _ in inputs)


def test_pattern_check_catches_an_unused_track(monkeypatch):
    monkeypatch.setattr(switchbox, "sources", lambda described, side, track: ((SIDES[(SIDES.index(side) + 2) % 4], 0),) * 4)
    with pytest.raises(TileError, match=r"incoming tracks N_IN\[1\], N_IN\[2\], N_IN\[3\], E_IN\[1\]"):
        switchbox.pattern(tile())


def test_pattern_check_catches_a_track_from_its_own_side(monkeypatch):
    monkeypatch.setattr(switchbox, "sources", lambda described, side, track: ((side, track),) * 4)
    with pytest.raises(TileError, match=r"N_OUT\[0\] takes N_IN\[0\] from its own side"):
        switchbox.pattern(tile())


def test_addressing_by_hand():
    described = tile()
    assert switchbox.address(described, "N", 0, "S0") == (0, 0)
    assert switchbox.address(described, "E", 2, "S1") == (5, 1)
    assert switchbox.address(described, "W", 3, "S1") == (7, 3)


# ------------------------------------------------------------------------------
# Netlist of the library's cells
# ------------------------------------------------------------------------------

def test_cell_counts(netlist):
    assert Counter(cell for cell, _ in netlist.values()) == {"tl_mux4_1": 16, "tl_cfglat_1": 32, "tl_inv_1": 8}


def test_every_row_cell_of_the_library_is_placed(netlist):
    library = tomllib.loads((ROOT / "signoff" / "tarn.toml").read_text())["library"]
    placed = {cell for cell, _ in netlist.values()}
    flow = {cell for cell in library["cells"]
            if switchbox.lef_class(ROOT / "lef" / f"{cell}.lef", cell) in switchbox.FLOW_CLASSES}
    assert "tl_tap_1" in flow
    assert placed == set(library["cells"]) - flow


def test_mux_inputs_and_selects(netlist):
    assert netlist["mux_E2"] == ("tl_mux4_1", {"A0": "W_IN[2]", "A1": "S_IN[2]", "A2": "N_IN[2]", "A3": "W_IN[3]",
                                               "S0": "select_E[4]", "S1": "select_E[5]", "X": "E_OUT[2]"})


def test_latch_addressing_and_strobe_buffers(netlist):
    assert netlist["bit_E2_S1"] == ("tl_cfglat_1", {"D": "FRAME_DATA[5]", "GATE": "gate[1]", "Q": "select_E[5]"})
    assert netlist["strobe_1"] == ("tl_inv_1", {"A": "FRAME_STROBE[1]", "Y": "strobe_b[1]"})
    assert netlist["gate_1"] == ("tl_inv_1", {"A": "strobe_b[1]", "Y": "gate[1]"})


def test_every_net_has_one_driver_and_a_load(netlist):
    drivers, loads = Counter(), Counter()
    outputs = {"X", "Q", "Y"}
    for _, pins in netlist.values():
        for pin, net in pins.items():
            (drivers if pin in outputs else loads)[net] += 1
    inputs = {f"{side}_IN[{track}]" for side in SIDES for track in range(4)}
    inputs |= {f"FRAME_DATA[{row}]" for row in range(8)} | {f"FRAME_STROBE[{column}]" for column in range(4)}
    assert set(drivers.values()) == {1}
    assert set(loads) - set(drivers) == inputs
    assert set(drivers) - set(loads) == {f"{side}_OUT[{track}]" for side in SIDES for track in range(4)}


def test_header_names_the_generator(library, tmp_path):
    out = switchbox.write(tile(), library, tmp_path / "switchbox.v")
    first = out.read_text().splitlines()[1]
    assert first == "// switchbox.v : generated by block/switchbox.py from block/switchbox.toml, do not edit"


def test_two_track_tile_scales():
    text = switchbox.netlist(tile("two_tracks"), switchbox.cells_of("tarn"))
    assert Counter(cell for cell, _ in instances(text).values()) == {"tl_mux4_1": 8, "tl_cfglat_1": 16,
                                                                     "tl_inv_1": 8}
    assert "input  [3:0] FRAME_DATA;" in text and "input  [1:0] N_IN;" in text


# ------------------------------------------------------------------------------
# Row cells of the library
# ------------------------------------------------------------------------------

NAMES = {"mux": "tl_mux4_1", "bit": "tl_cfglat_1", "inverter": "tl_inv_1"}


def test_filler_and_tap_are_left_to_the_flow():
    switchbox.check_row_cells(NAMES, CASES / "library_fill.toml", CASES)


@pytest.mark.parametrize("case, message", [
    ("buf", r"tl_buf_1 \(CLASS CORE\) is a row cell of .* with no role in the tile"),
    ("nomux", "tl_mux4_1 serves in the tile but is not a cell of"),
    ("noclass", "gives no CLASS for MACRO tl_tiehi"),
    ("nolef", "tl_tielo: cannot read its LEF"),
])
def test_library_that_the_tile_does_not_cover_fails(case, message):
    with pytest.raises(TileError, match=message):
        switchbox.check_row_cells(NAMES, CASES / f"library_{case}.toml", CASES)


# ------------------------------------------------------------------------------
# Netlist of sg13g2_stdcell cells
# ------------------------------------------------------------------------------

def test_kit_tile_is_the_same_circuit(netlist):
    kit = instances(switchbox.netlist(tile(), switchbox.cells_of("stdcell")))
    renamed = {"sg13g2_mux4_1": "tl_mux4_1", "sg13g2_dlhq_1": "tl_cfglat_1", "sg13g2_inv_1": "tl_inv_1"}
    assert {name: (renamed[cell], pins) for name, (cell, pins) in kit.items()} == netlist


def test_kit_pins_are_read_from_the_kit():
    cells = switchbox.cells_of("stdcell")
    assert cells.models[0].name == "sg13g2_stdcell.v" and cells.models[0].is_file()
    assert switchbox.module_pins(cells.models[0], "sg13g2_dlhq_1") == {"Q": "output", "D": "input", "GATE": "input"}


@pytest.mark.parametrize("cell, role, message", [
    ("sg13g2_mux4_1", "mux", r"X \(missing, not output\); Z is not a pin of a mux"),
    ("sg13g2_dlhq_1", "bit", "RESET_B is not a pin of a bit"),
    ("sg13g2_undeclared_1", "inverter", "port A of .* has no direction"),
    ("sg13g2_nand2_1", "inverter", "no module sg13g2_nand2_1"),
])
def test_cell_with_other_pins_fails(cell, role, message):
    with pytest.raises(TileError, match=message):
        switchbox.check_pins(cell, role, CASES / "kit_renamed.v")


def test_kit_needs_its_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TileError, match="PDK_ROOT is not set"):
        switchbox.cells_of("stdcell")
    with pytest.raises(TileError, match="cannot read .*sg13g2_stdcell.v"):
        switchbox.kit_cells("/nokit")


def test_unknown_cell_set_fails():
    with pytest.raises(TileError, match="cells 'nokit' are not known"):
        switchbox.cells_of("nokit")


# ------------------------------------------------------------------------------
# Netlist in OpenROAD
# ------------------------------------------------------------------------------

LINK = """
read_lef {tech}
read_lef {root}/lef/tarn_site.lef
foreach cell {{{cells}}} {{ read_lef {root}/lef/$cell.lef }}
read_verilog {netlist}
link_design switchbox
set block [ord::get_db_block]
puts "linked [llength [$block getInsts]] [llength [$block getBTerms]]"
"""


def test_netlist_links_in_openroad(tmp_path, library):
    netlist = switchbox.write(tile(), library, tmp_path / "switchbox.v")
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    script = tmp_path / "link.tcl"
    script.write_text(LINK.format(tech=tech, root=ROOT, cells=" ".join(library.names.values()), netlist=netlist))
    done = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                          timeout=120, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "linked 56 44" in done.stdout, done.stdout + done.stderr
