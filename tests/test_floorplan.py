# ==============================================================================
# tests/test_floorplan.py : Routable column order of paired devices
# ==============================================================================

import random
import subprocess
import sys
from pathlib import Path

import pytest

from tarn import floorplan
from tarn.euler import Device, EulerError, read_network
from tarn.floorplan import FloorplanError, finger_count, place
from tarn.template import TEMPLATE

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "floorplan_cases.spice"
MUX4 = ROOT / "cells" / "tl_mux4_1.spice"
LATCH = ROOT / "cells" / "tl_cfglat_1.spice"

# Columns of the five-track tl_mux4_1 as drawn: N device, P device, finger,
# then the left and right diffusion nets of the N row and of the P row
DRAWN_MUX4 = [
    ("XMN0", "XMP0", 1, "VSS",  "S0_B",   "VDD",  "S0_B"),
    ("XMN4", "XMP4", 1, "A2",   "HIGH",   "A2",   "HIGH"),
    ("XMN2", "XMP2", 1, "A0",   "LOW",    "A0",   "LOW"),
    ("XMN5", "XMP5", 1, "HIGH", "A3",     "HIGH", "A3"),
    ("XMN3", "XMP3", 1, "A1",   "LOW",    "A1",   "LOW"),
    ("XMN6", "XMP6", 1, "LOW",  "TREE",   "LOW",  "TREE"),
    ("XMN7", "XMP7", 1, "HIGH", "TREE",   "HIGH", "TREE"),
    ("XMN1", "XMP1", 1, "S1_B", "VSS",    "S1_B", "VDD"),
    ("XMN8", "XMP8", 1, "VSS",  "TREE_B", "VDD",  "TREE_B"),
    ("XMN9", "XMP9", 1, "X",    "VSS",    "X",    "VDD"),
    ("XMN9", "XMP9", 2, "VSS",  "X",      "VDD",  "X"),
    ("XMN9", "XMP9", 3, "X",    "VSS",    "X",    "VDD"),
]


@pytest.fixture(scope="module")
def mux4():
    return place(MUX4, "tl_mux4_1")


def cost_of(cell, devices, rows, tracks=floorplan.GAP_TRACKS):
    """Cost of a given column order, replayed through the search's own rules."""
    search = floorplan.Search(cell, floorplan.units(cell, devices), tracks, floorplan.VISIT_LIMIT)
    state = floorplan.State((), tuple(len(members) for members in search.members), None, 0, 0, 0, {},
                            dict(search.terminals), tuple(((), 0, "before") for _ in search.selects))
    for n_name, p_name, _, n_left, n_right, _, _ in rows:
        index = next(number for number, members in enumerate(search.members)
                     if members[0].key == (n_name, p_name))
        flipped = search.members[index][0].n_nets != (n_left, n_right)
        state = search.step(state, index, flipped)
        assert state is not None
    return search.cost(state)


# ------------------------------------------------------------------------------
# MUX4
# ------------------------------------------------------------------------------

def test_search_returns_the_drawn_mux4_order(mux4):
    assert mux4.rows() == DRAWN_MUX4
    assert floorplan.columns(MUX4, "tl_mux4_1") == DRAWN_MUX4


def test_mux4_breaks_spans_and_cost(mux4):
    assert mux4.placement.breaks("n") == mux4.placement.breaks("p") == [0, 1, 2, 3, 5, 6, 8]
    assert (mux4.placement.break_count, mux4.wire, mux4.crowded, mux4.edges) == (14, 28, 0, 0)
    spans = {net: span for net, span in mux4.spans.items() if span[0] < span[1]}
    assert spans == {"S0_B": (2, 3), "HIGH": (4, 12), "LOW": (6, 10), "TREE": (12, 17),
                     "S1_B": (13, 14), "X": (18, 22), "TREE_B": (18, 23)}
    assert max(len(mux4.over(where)) for where in range(25)) == 2


def test_mirror_image_ties_and_the_left_inverter_is_taken(mux4):
    devices = read_network(MUX4, "tl_mux4_1")
    mirror = [(n, p, finger, n_right, n_left, p_right, p_left)
              for n, p, finger, n_left, n_right, p_left, p_right in reversed(DRAWN_MUX4)]
    assert cost_of("tl_mux4_1", devices, mirror) == cost_of("tl_mux4_1", devices, DRAWN_MUX4)
    assert mux4.rows()[0][0] == "XMN0"


def test_low_and_high_exchanged_tie_and_high_is_taken_first(mux4):
    devices = read_network(MUX4, "tl_mux4_1")
    image = DRAWN_MUX4[:1] + [
        ("XMN2", "XMP2", 1, "A0",   "LOW",  "A0",   "LOW"),
        ("XMN4", "XMP4", 1, "A2",   "HIGH", "A2",   "HIGH"),
        ("XMN3", "XMP3", 1, "LOW",  "A1",   "LOW",  "A1"),
        ("XMN5", "XMP5", 1, "A3",   "HIGH", "A3",   "HIGH"),
        ("XMN7", "XMP7", 1, "HIGH", "TREE", "HIGH", "TREE"),
        ("XMN6", "XMP6", 1, "LOW",  "TREE", "LOW",  "TREE"),
    ] + DRAWN_MUX4[7:]
    assert cost_of("tl_mux4_1", devices, image) == cost_of("tl_mux4_1", devices, DRAWN_MUX4) == (14, 28, 0, 0)
    assert mux4.rows()[1][4] == "HIGH"


def test_output_inverter_is_three_fingers(mux4):
    fingers = [column for column in mux4.placement.columns if column.n.device.name == "XMN9"]
    assert [(column.n.device.width, column.p.device.width) for column in fingers] == [(0.30, 0.49)] * 3
    assert [unit.fingers for unit in mux4.units if unit.n.name == "XMN9"] == [3, 3, 3]


def test_track_limit_one_track_refused():
    with pytest.raises(FloorplanError, match="no column order keeps to 1 Metal1 track"):
        place(MUX4, "tl_mux4_1", tracks=1)


def test_track_limit_two_tracks_accepted():
    assert place(MUX4, "tl_mux4_1", tracks=2).rows() == DRAWN_MUX4


def test_visit_limit(mux4):
    assert place(MUX4, "tl_mux4_1", visit_limit=mux4.visits).rows() == DRAWN_MUX4
    with pytest.raises(FloorplanError, match=f"visited more than {mux4.visits - 1} states"):
        place(MUX4, "tl_mux4_1", visit_limit=mux4.visits - 1)
    with pytest.raises(FloorplanError, match="visited more than 10 states"):
        place(MUX4, "tl_mux4_1", visit_limit=10)


# ------------------------------------------------------------------------------
# Pairs, fingers and selects
# ------------------------------------------------------------------------------

def test_lone_device_is_refused():
    with pytest.raises(FloorplanError, match=r"no transmission-gate or common-gate partner for "
                                             r"XMN2 \(N, gate Y, Z/VSS\)"):
        place(SMALL, "floorplan_lone")


def test_series_stack_is_refused():
    with pytest.raises(FloorplanError, match=r"partner for XMN1 \(N, gate CLK, Y/n1\), "
                                             r"XMP1 \(P, gate CLK_B, Y/p1\)"):
        place(CASES / "euler_clkinv_1.spice", "euler_clkinv_1")


def test_select_outside_its_run_is_refused():
    with pytest.raises(FloorplanError, match="XMN2/XMP2 uses the select S outside"):
        place(SMALL, "floorplan_outside")


def test_field_takes_a_break_between_the_polarities():
    plan = place(SMALL, "floorplan_mux2")
    assert plan.rows() == [("XMN1", "XMP1", 1, "Y", "A0", "Y", "A0"),
                           ("XMN2", "XMP2", 1, "Y", "A1", "Y", "A1"),
                           ("XMN0", "XMP0", 1, "S_B", "VSS", "S_B", "VDD")]
    assert plan.placement.breaks("n") == plan.placement.breaks("p") == [0, 1]


def inverter(n_width, p_width):
    return (Device("XMN", "n", "Y", "A", "VSS", "VSS", n_width, 0.13),
            Device("XMP", "p", "Y", "A", "VDD", "VDD", p_width, 0.13))


def test_fingers_at_the_band_limits():
    n_max, p_max = TEMPLATE.n_width_max, TEMPLATE.p_width_max
    assert finger_count(*inverter(n_max, p_max)) == 1
    assert finger_count(*inverter(round(n_max + 0.005, 3), p_max)) == 2
    assert finger_count(*inverter(n_max, round(p_max + 0.005, 3))) == 2
    assert finger_count(*inverter(round(2 * n_max, 3), round(3 * p_max, 3))) == 3


def test_fingers_share_the_width_equally():
    n_max, p_max = TEMPLATE.n_width_max, TEMPLATE.p_width_max
    found = floorplan.units("wide", list(inverter(round(n_max + 0.005, 3), p_max)))
    assert [(unit.finger, unit.fingers) for unit in found] == [(1, 2), (2, 2)]
    assert found[0].n.width == round((n_max + 0.005) / 2, 6)
    assert found[0].p.width == round(p_max / 2, 6)


# ------------------------------------------------------------------------------
# Faulty input
# ------------------------------------------------------------------------------

def test_garbled_schematic_fails():
    with pytest.raises(EulerError, match=r"XMN1 has w=0\.50x, not a number"):
        place(CASES / "euler_faults.spice", "bad_width")


def test_missing_schematic_fails():
    with pytest.raises(EulerError, match=r"floorplan_absent\.spice is missing"):
        place(CASES / "floorplan_absent.spice", "floorplan_absent")


def test_cell_without_transistors_fails():
    with pytest.raises(EulerError, match="empty_cell has no transistors to place"):
        place(CASES / "euler_faults.spice", "empty_cell")


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def random_network(generator):
    devices = []
    for number in range(generator.randint(2, 6)):
        if generator.random() < 0.4:
            left, right = generator.sample("abcde", 2)
            n_gate, p_gate = generator.choice([("s", "s_b"), ("s_b", "s"), ("t", "t_b"), ("t_b", "t")])
            devices += [Device(f"XMN{number}", "n", left, n_gate, right, "VSS", 0.3, 0.13),
                        Device(f"XMP{number}", "p", left, p_gate, right, "VDD", 0.3, 0.13)]
        else:
            output, gate = generator.choice(["a", "b", "c", "s_b", "t_b"]), generator.choice("abcdest")
            if gate != output:
                devices += [Device(f"XMN{number}", "n", output, gate, "VSS", "VSS", 0.3, 0.13),
                            Device(f"XMP{number}", "p", output, gate, "VDD", "VDD", 0.3, 0.13)]
    return devices


def test_bound_on_breaks_never_changes_the_answer():
    generator = random.Random(5)
    outcomes = {"placed": 0, "no order": 0}
    for trial in range(150):
        devices = random_network(generator)
        tracks = 1 + trial % 2
        try:
            found = floorplan.units("random", devices)
            bounded = floorplan.Search("random", found, tracks, floorplan.VISIT_LIMIT)
            plain = floorplan.Search("random", found, tracks, floorplan.VISIT_LIMIT)
            plain.fewest_breaks = lambda state: 0
            first, second = bounded.run(), plain.run()
        except FloorplanError:
            continue
        assert (first is None) == (second is None)
        if first is None:
            outcomes["no order"] += 1
        else:
            assert (first[0], first[1].order) == (second[0], second[1].order)
            outcomes["placed"] += 1
    assert outcomes["placed"] > 60 and outcomes["no order"] > 3, outcomes


# ------------------------------------------------------------------------------
# Latch
# ------------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, raises=FloorplanError,
                   reason="the latch's clocked feedback inverter (XMN4 on GATE_B, XMP4 on GATE) is "
                          "neither a transmission gate nor a common-gate column, and its buffer "
                          "fingers are unequal")
def test_search_returns_the_drawn_latch_order():
    from tarn.cells.cfglat import five_placement
    drawn, seen = [], {}
    for column in five_placement():
        name = column.n.device.name
        seen[name] = seen.get(name, 0) + 1
        drawn.append((name, column.p.device.name, seen[name], column.n.left, column.n.right,
                      column.p.left, column.p.right, column.n.device.width, column.p.device.width))
    plan = place(LATCH, "tl_cfglat_1")
    found = [row + (column.n.device.width, column.p.device.width)
             for row, column in zip(plan.rows(), plan.placement.columns)]
    assert found == drawn


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "tarn.floorplan", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_line_reports_the_mux4(mux4):
    result = run("cells/tl_mux4_1.spice", "tl_mux4_1")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith(f"tl_mux4_1: columns 12, breaks 14 (N 7, P 7), Metal1 28 half columns")
    assert f"visits {mux4.visits}" in result.stdout
    assert "N breaks after columns: 0, 1, 2, 3, 5, 6, 8" in result.stdout
    assert "   6  2  HIGH TREE" in result.stdout


def test_command_line_fails_on_a_refused_network():
    result = run("cells/tl_mux4_1.spice", "tl_mux4_1", "--tracks", "1")
    assert result.returncode == 1
    assert result.stderr.startswith("floorplan: tl_mux4_1: no column order keeps to 1 Metal1 track")
