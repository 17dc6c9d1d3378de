# ==============================================================================
# tests/test_tile_sta.py : hop delay and area of the routed tile
# ==============================================================================

import bisect
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from block import area, timing
from block.area import AreaError
from block.timing import TimingError
from tarn import liberty
from tarn.platform import lef_size

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sta"
HOP_NETLIST = CASES / "hop.v"
HOP_SPEF = CASES / "hop.spef"
TYPICAL = ROOT / "lib" / "tarn_lattice_tt_1p20V_25C.lib"
KIT_TECH = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

# Off the index on both axes, so the hand sum interpolates in each, and
# where the MUX4's rise and fall delays differ by about 10 %, so that a
# swapped edge misses the hand sum
SLEW = 0.03


@pytest.fixture(scope="module")
def library():
    return liberty.read(TYPICAL)


@pytest.fixture(scope="module")
def load(library):
    return timing.track_load(library)


@pytest.fixture(scope="module")
def hop_report(tmp_path_factory, load):
    folder = tmp_path_factory.mktemp("sta")
    return timing.run(TYPICAL, HOP_NETLIST, HOP_SPEF, SLEW, load, folder, top="hop")


def report_text(name="good.txt"):
    return (CASES / name).read_text()


def edited(text, old, new):
    assert old in text
    return text.replace(old, new)


# ------------------------------------------------------------------------------
# Report parser
# ------------------------------------------------------------------------------

def test_report_parses():
    report = timing.parse(report_text())
    assert len(report.hops) == 6
    assert (report.slew, report.load) == (0.0966, 0.0100699)
    assert report.worst("rise").delay == 0.359962
    assert report.worst("fall").delay == 0.28380
    assert report.worst().name() == "E_IN[1] -> W_OUT[0] (mux_W0/A3, mux_W0/X)"


@pytest.mark.parametrize("first, second", [(0.31, 0.32), (0.32, 0.31)])
def test_worst_hop_is_the_greatest_in_either_order(first, second):
    text = report_text("two_hops.txt").replace("FIRST", str(first)).replace("SECOND", str(second))
    report = timing.parse(text)
    assert report.worst("rise").delay == 0.32
    assert report.worst("rise").source == ("N_IN[0]" if first > second else "S_IN[0]")


@pytest.mark.parametrize("old, new, message", [
    ("tarn done\n", "", "stopped before its end"),
    ("delay=0.359962", "delay=0.35x", "hop delay is not a number"),
    ("delay=0.359962", "delay=nan", "hop delay is not finite"),
    ("delay=0.359962", "delay=0", "not positive"),
    ("delay=0.359962", "delay=-0.1", "not positive"),
    ("start=rise end=rise delay=0.359962", "start=rise delay=0.359962", "cannot read the line"),
    ("tarn parasitics unannotated=0 partial=0\n", "", "no parasitic annotation"),
    ("unannotated=0", "unannotated=1", "1 drivers unannotated"),
    ("partial=0", "partial=1", "1 partly"),
    ("tarn conditions slew=0.0966 load=0.0100699\n", "", "no conditions"),
    ("tarn done\n", "tarn done\nError: late\n", "line after the end"),
    ("tarn done\n", "Error: cannot read file\ntarn done\n", "cannot read the line"),
])
def test_garbled_report_fails(old, new, message):
    with pytest.raises(TimingError, match=message):
        timing.parse(edited(report_text(), old, new))


def test_report_without_hops_fails():
    text = "\n".join(line for line in report_text().splitlines() if not line.startswith("tarn hop"))
    with pytest.raises(TimingError, match=r"no path from a \*_IN port"):
        timing.parse(text)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_report_without_one_edge_fails(edge):
    text = "\n".join(line for line in report_text().splitlines() if f"end={edge}" not in line)
    with pytest.raises(TimingError, match=f"no hop ends on a {edge} edge"):
        timing.parse(text)


def test_empty_report_fails():
    with pytest.raises(TimingError, match="stopped before its end"):
        timing.parse("")


# ------------------------------------------------------------------------------
# Running OpenSTA
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("which", ["Liberty", "netlist", "SPEF"])
def test_missing_input_fails(tmp_path, which, load):
    files = {"Liberty": TYPICAL, "netlist": HOP_NETLIST, "SPEF": HOP_SPEF}
    files[which] = tmp_path / "missing"
    with pytest.raises(TimingError, match=f"{which} .*missing not found"):
        timing.run(files["Liberty"], files["netlist"], files["SPEF"], SLEW, load, tmp_path, top="hop")


def test_missing_tool_fails(tmp_path, monkeypatch, load):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TimingError, match="sta is not on the PATH"):
        timing.run(TYPICAL, HOP_NETLIST, HOP_SPEF, SLEW, load, tmp_path, top="hop")


def test_spef_missing_a_net_fails(tmp_path, load):
    text = HOP_SPEF.read_text()
    start = text.index("*D_NET *7 ")
    spef = tmp_path / "partial.spef"
    spef.write_text(text[:start])
    with pytest.raises(TimingError, match="1 drivers unannotated"):
        timing.run(TYPICAL, HOP_NETLIST, spef, SLEW, load, tmp_path, top="hop")


def test_garbled_spef_fails_in_opensta(tmp_path, load):
    spef = tmp_path / "garbled.spef"
    spef.write_text(edited(HOP_SPEF.read_text(), "*D_NET *2 0.012", "*D_NET *2 0.012 }"))
    with pytest.raises(TimingError, match="OpenSTA failed"):
        timing.run(TYPICAL, HOP_NETLIST, spef, SLEW, load, tmp_path, top="hop")


def test_unknown_top_fails(tmp_path, load):
    with pytest.raises(TimingError, match="OpenSTA failed"):
        timing.run(TYPICAL, HOP_NETLIST, HOP_SPEF, SLEW, load, tmp_path, top="nokit")


def test_track_load_is_the_largest_data_pin(library):
    pins = [float(library.child("cell", "tl_mux4_1").child("pin", pin).get("capacitance"))
            for pin in ("A0", "A1", "A2", "A3")]
    assert timing.track_load(library) == max(pins)
    assert max(pins) > min(pins)


def test_kit_liberty_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TimingError, match="PDK_ROOT is not set"):
        timing.liberty_files("stdcell")


# ------------------------------------------------------------------------------
# Hand sum
# ------------------------------------------------------------------------------

def by_hand(library, edge, slew, load):
    """W_IN to E_OUT of tests/cases/sta/hop.spef, worked out from its values."""
    cell = library.child("cell", "tl_mux4_1")
    pin_a3 = float(cell.child("pin", "A3").get("capacitance"))

    # W_IN: 300 ohm to node 1 (10 fF, 2 fF coupling), 300 ohm to A3 (5 fF and the pin)
    at_pin = 0.005 + pin_a3
    wire_in = 300 * (0.010 + 0.002 + at_pin) + 300 * at_pin

    # E_OUT: X (2 fF), 50 ohm to node 1 (6 fF), 50 ohm to the port (4 fF and the load)
    at_port = 0.004 + load
    wire_out = 50 * (0.006 + at_port) + 50 * at_port
    total = 0.002 + 0.006 + at_port

    arc = next(group for group in cell.child("pin", "X").children("timing") if group.get("related_pin") == "A3")
    table = liberty.table(arc.children(f"cell_{edge}")[0], library)
    assert table.variables == ["input_net_transition", "total_output_net_capacitance"]
    slews, loads = table.indices
    row = bisect.bisect_right(slews, slew) - 1
    column = bisect.bisect_right(loads, total) - 1
    across = (total - loads[column]) / (loads[column + 1] - loads[column])
    down = (slew - slews[row]) / (slews[row + 1] - slews[row])
    values = table.values
    near = values[row][column] + across * (values[row][column + 1] - values[row][column])
    far = values[row + 1][column] + across * (values[row + 1][column + 1] - values[row + 1][column])
    delay = near + down * (far - near)
    return wire_in * 1e-3, delay, wire_out * 1e-3


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hop_matches_the_hand_sum(hop_report, library, load, edge):
    hop = hop_report.worst(edge)
    assert (hop.source, hop.target, hop.start, hop.end) == ("W_IN", "E_OUT", edge, edge)
    assert hop.through == ["mux/A3", "mux/X"]
    hand = by_hand(library, edge, SLEW, load)
    assert hand[0] > 0.005 and hand[2] > 0.001
    assert hop.delay == pytest.approx(sum(hand), rel=timing.TOLERANCE)

    # Twice the cell delay or the other edge's table would not pass
    other = by_hand(library, "fall" if edge == "rise" else "rise", SLEW, load)
    assert abs(hop.delay / sum(other) - 1) > 2 * timing.TOLERANCE
    assert abs(hop.delay / (hand[0] + 2 * hand[1] + hand[2]) - 1) > 2 * timing.TOLERANCE


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_product_hand_sum_agrees(hop_report, library, load, edge):
    hop = hop_report.worst(edge)
    parts = timing.hand_sum(hop, library, timing.read_spef(HOP_SPEF), SLEW, load)
    assert parts == pytest.approx(by_hand(library, edge, SLEW, load), rel=1e-9)


@pytest.mark.parametrize("delay", [1.019, 0.981])
def test_hand_check_passes_within_tolerance(delay):
    assert abs(timing.check_hand(delay, 1.0, "case")) < timing.TOLERANCE


@pytest.mark.parametrize("delay", [1.021, 0.979, 2.0, 0.5])
def test_hand_check_fails_past_tolerance(delay):
    with pytest.raises(TimingError, match="differs from the hand sum"):
        timing.check_hand(delay, 1.0, "case")


def test_hand_sum_through_two_cells_fails(library, load):
    hop = timing.Hop("W_IN", "E_OUT", "rise", "rise", 0.4, ["mux/A3", "mux/X", "other/A", "other/Y"])
    with pytest.raises(TimingError, match="through one cell"):
        timing.hand_sum(hop, library, timing.read_spef(HOP_SPEF), SLEW, load)


@pytest.mark.parametrize("old, new, message", [
    ("*C_UNIT 1 PF", "*C_UNIT 1 XF", "cannot read"),
    ("2 *1:1 *8:A3 300", "2 *1:1 *8:A3 ohm", "cannot read the resistance"),
    ("1 W_IN 0.005", "1 W_IN 0.005 0.1 0.2", "cannot read the capacitance"),
    ("*CONN\n*P W_IN I", "*CONN\n*Q W_IN I", "cannot read"),
])
def test_garbled_spef_fails_in_the_hand_sum(tmp_path, old, new, message):
    spef = tmp_path / "garbled.spef"
    spef.write_text(edited(HOP_SPEF.read_text(), old, new))
    with pytest.raises(TimingError, match=message):
        timing.read_spef(spef)


def test_looped_net_fails(tmp_path, library, load):
    spef = tmp_path / "loop.spef"
    spef.write_text(edited(HOP_SPEF.read_text(), "2 *1:1 *8:A3 300\n", "2 *1:1 *8:A3 300\n3 W_IN *8:A3 900\n"))
    hop = timing.Hop("W_IN", "E_OUT", "rise", "rise", 0.4, ["mux/A3", "mux/X"])
    with pytest.raises(TimingError, match="loop"):
        timing.hand_sum(hop, library, timing.read_spef(spef), SLEW, load)


def test_missing_spef_fails(tmp_path):
    with pytest.raises(TimingError, match="not found"):
        timing.read_spef(tmp_path / "missing.spef")


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

def test_area_report_parses():
    areas = area.parse(report_text("area_good.txt"))
    figures = dict(areas.figures("tarn"))
    assert figures["tarn.die_um2"] == "2007.5"
    assert figures["tarn.core_um2"] == "1589.6"
    assert figures["tarn.cells_um2"] == "741.9"
    assert figures["tarn.taps_um2"] == "114.9"
    assert figures["tarn.utilisation_pct"] == "53.9"
    assert figures["tarn.count.tl_mux4_1"] == "16"


def test_cell_area_matches_the_liberty(library):
    # Records of make tile-sta on the tile of commit 3903640
    areas = area.parse(report_text("area_tile.txt"))
    by_liberty = sum(float(library.child("cell", master.name).get("area")) * master.count
                     for master in areas.masters if master.kind == area.LOGIC)
    assert areas.total(area.LOGIC) == pytest.approx(by_liberty, rel=1e-6)


@pytest.mark.parametrize("old, new, message", [
    ("tarn done\n", "", "stopped before its end"),
    ("tarn die 0.0000 0.0000 44.8050 44.8050\n", "", "no die outline"),
    ("tarn core 2.4000 2.1000 42.2400 42.0000\n", "", "no core outline"),
    ("tarn core 2.4000 2.1000 42.2400 42.0000", "tarn core 2.4000 2.1000 44.8100 42.0000", "not inside the die"),
    ("tarn core 2.4000 2.1000 42.2400 42.0000", "tarn core 2.4000 2.1000 2.4000 42.0000", "outline is empty"),
    ("width=11.5200", "width=11.52.0", "width is not a number"),
    ("width=11.5200", "width=0.0000", "has no area"),
    ("class=CORE_SPACER", "class=PAD", "class PAD"),
    ("count=16", "count=sixteen", "cannot read the line"),
    ("tarn done\n", "tarn done\nError: late\n", "line after the end"),
])
def test_garbled_area_report_fails(old, new, message):
    with pytest.raises(AreaError, match=message):
        area.parse(edited(report_text("area_good.txt"), old, new))


def test_area_without_logic_cells_fails():
    text = "\n".join(line for line in report_text("area_good.txt").splitlines() if "class=CORE " not in line)
    with pytest.raises(AreaError, match="no placed cell of class CORE"):
        area.parse(text)


def test_missing_database_fails(tmp_path):
    with pytest.raises(AreaError, match="not found"):
        area.run(tmp_path / "missing.odb", tmp_path)


def test_area_of_a_placed_case(tmp_path):
    tech = Path(os.environ["PDK_ROOT"]) / KIT_TECH
    lefs = [tech, ROOT / "lef" / "tarn_site.lef"] + [ROOT / "lef" / f"{cell}.lef" for cell in
                                                     ("tl_mux4_1", "tl_inv_1", "tl_tap_1", "tl_fill_1")]
    odb = tmp_path / "case.odb"
    script = tmp_path / "write.tcl"
    script.write_text("".join(f"read_lef {lef}\n" for lef in lefs) +
                      f"read_def {CASES / 'area.def'}\nwrite_db {odb}\n")
    subprocess.run([shutil.which("openroad"), "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                   check=True, capture_output=True, stdin=subprocess.DEVNULL, timeout=120)
    areas = area.run(odb, tmp_path)

    # Two rows of 30 sites from (0.96, 2.1) in a 16 x 7 um die
    assert areas.die == (0, 0, 16.0, 7.0)
    assert areas.core == pytest.approx((0.96, 2.1, 0.96 + 30 * 0.48, 2.1 + 2 * 2.1))
    sizes = {cell: lef_size(ROOT / "lef" / f"{cell}.lef", cell) for cell in
             ("tl_mux4_1", "tl_inv_1", "tl_tap_1", "tl_fill_1")}
    size = {cell: width * height for cell, (width, height) in sizes.items()}
    assert areas.total(area.LOGIC) == pytest.approx(size["tl_mux4_1"] + size["tl_inv_1"])
    assert areas.total(*area.TAPS) == pytest.approx(4 * size["tl_tap_1"])
    assert areas.total(area.FILL) == pytest.approx(3 * size["tl_fill_1"])
