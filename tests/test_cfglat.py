# ==============================================================================
# tests/test_cfglat.py : tl_cfglat_1 column orders at both heights
# ==============================================================================

import json
import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from tarn import layers
from tarn.cells import cfglat
from tarn.drawing import Drawing, new_layout
from tarn.euler import Device, Placement, place, read_network
from tarn.pcells import RULES, PCellError
from tarn.template import fix_template


def test_every_device_is_placed_once():
    devices = read_network(cfglat.SCHEMATIC, cfglat.NAME)
    placed = [slot.device.name for column in cfglat.placement() for slot in (column.n, column.p)]
    assert sorted(placed) == sorted(device.name for device in devices)
    assert len(devices) == 12


def test_fixed_order_has_as_few_breaks_as_euler_placement():
    fixed = Placement(cfglat.NAME, cfglat.placement())
    found = place(cfglat.SCHEMATIC, cfglat.NAME)
    assert fixed.break_count == found.break_count == 2
    assert (fixed.split_count, found.split_count) == (2, 0)
    # place() breaks the rows at different columns, which the fixed order avoids
    assert found.breaks("n") != found.breaks("p")
    assert fixed.breaks("n") == fixed.breaks("p") == [1]


def test_placement_names_a_device_the_schematic_lacks():
    devices = {device.name: device for device in read_network(cfglat.SCHEMATIC, cfglat.NAME)}
    del devices["XMN6"]
    with pytest.raises(PCellError, match="no device XMN6"):
        cfglat.placement(devices)


# ------------------------------------------------------------------------------
# Five tracks, for the height study
# ------------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parents[1]
PROBE = ROOT / "tests" / "cases" / "cfglat_five_probe.py"
FIVE = fix_template(tracks=5)
FIX_SIX = fix_template(tracks=6)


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


@pytest.fixture(scope="module")
def six(tmp_path_factory):
    done = probe(tmp_path_factory.mktemp("six"), 6)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def test_feedback_break_sits_between_the_input_gate_and_the_feedback_clock(six):
    # Six tracks only; the five-track order shares STORE's diffusion instead
    assert (six["tracks"], six["sites"]) == (6, 12)
    columns = cfglat.placement()
    assert cfglat.FEEDBACK_BREAK == 3
    for row in ("n", "p"):
        assert getattr(columns[2], row).right == getattr(columns[3], row).left == "STORE"
    assert [index for index, column in enumerate(columns) if column.split] == [2, 3]
    assert six["pair"]["n_nets"].split()[3] == six["pair"]["p_nets"].split()[3] == "STORE|STORE"


def test_feedback_output_shares_the_store_diffusion_at_five_tracks(five):
    # No wire carries the feedback alone here, so the planted faults cut this diffusion
    columns = cfglat.five_placement()
    for row in ("n", "p"):
        clock, data = getattr(columns[cfglat.CLOCK], row), getattr(columns[cfglat.INPUT], row)
        assert (clock.device.name, data.device.name) == (f"XM{row.upper()}4", f"XM{row.upper()}2")
        assert clock.right == data.left == "STORE"
    assert cfglat.INPUT == cfglat.CLOCK + 1
    boundary = cfglat.INPUT
    assert five["pair"]["n_nets"].split()[boundary] == five["pair"]["p_nets"].split()[boundary] == "STORE"


def test_latch_and_tap_build_at_five_tracks(five):
    assert (five["tracks"], five["height"], five["sites"]) == (5, pytest.approx(2.10), 10)
    latch, tap = five["cells"]["tl_cfglat_1"], five["cells"]["tl_tap_1"]
    assert (latch["width"], latch["height"]) == (pytest.approx(4.80), pytest.approx(2.10))
    assert (tap["width"], tap["height"]) == (pytest.approx(0.96), pytest.approx(2.10))


def test_five_track_tap_island_holds_psd_k(five):
    assert min(five["cells"]["tl_tap_1"]["psd_areas"]) >= RULES["pSD.k"]


def test_five_track_latch_has_the_devices_of_its_schematic(five):
    placed = {}
    for row, name, gate, left, right, width in five["placement"]:
        placed.setdefault(name, []).append((row, gate, frozenset((left, right)), width))
    devices = read_network(cfglat.SCHEMATIC, cfglat.NAME)
    assert sorted(placed) == sorted(device.name for device in devices)
    for device in devices:
        fingers = placed[device.name]
        assert len(fingers) == len(cfglat.FINGERS.get(device.name, (device.width,)))
        assert {finger[:3] for finger in fingers} == {(device.kind, device.gate,
                                                        frozenset((device.drain, device.source)))}
        assert sum(finger[3] for finger in fingers) == pytest.approx(device.width)
    # One drawn gate a finger in each row
    latch = five["cells"]["tl_cfglat_1"]
    assert latch["n_gates"] == sum(row == "n" for row, *_ in five["placement"]) == 7
    assert latch["p_gates"] == sum(row == "p" for row, *_ in five["placement"]) == 7


def test_latch_refuses_a_height_it_is_not_drawn_at(tmp_path):
    done = probe(tmp_path, 7)
    assert done.returncode != 0
    assert "drawn at 5 and 6 tracks, not at 7" in done.stderr


def test_five_track_placement_names_a_device_the_schematic_lacks():
    devices = {device.name: device for device in read_network(cfglat.SCHEMATIC, cfglat.NAME)}
    del devices["XMP6"]
    with pytest.raises(PCellError, match="no device XMP6"):
        cfglat.five_placement(devices)


def test_five_track_placement_leaves_no_schematic_device_out():
    devices = {device.name: device for device in read_network(cfglat.SCHEMATIC, cfglat.NAME)}
    devices["XMN7"] = replace(devices["XMN5"], name="XMN7")
    with pytest.raises(PCellError, match="places no XMN7"):
        cfglat.five_placement(devices)


def buffer(kind, width):
    return Device(f"XM{kind.upper()}6", kind, "Q", "STORE_B", "VSS", "VSS", width, 0.13)


@pytest.mark.parametrize("fingers, message", [
    ({"XMN6": (0.26, 0.245)}, "add up to 0.505 um, not its 0.5 um"),
    ({"XMN6": (0.26, 0.235)}, "add up to 0.495 um, not its 0.5 um"),
    ({"XMN6": (0.335, 0.165)}, r"does not fit its band \(0.15 to 0.33 um\)"),
    ({"XMN6": (0.355, 0.145)}, r"does not fit its band"),
    ({"XMN6": (0.50,)}, r"drawn as 1 finger\(s\) but placed 2 time\(s\)"),
])
def test_finger_widths_just_past_each_limit(monkeypatch, fingers, message):
    monkeypatch.setattr(cfglat, "FINGERS", fingers)
    with pytest.raises(PCellError, match=message):
        cfglat.finger_widths(buffer("n", 0.50), 2, FIVE)


def test_finger_widths_at_the_limits(monkeypatch):
    monkeypatch.setattr(cfglat, "FINGERS", {"XMN6": (0.33, 0.17), "XMP6": (0.49, 0.21)})
    assert cfglat.finger_widths(buffer("n", 0.50), 2, FIVE) == [0.33, 0.17]
    assert cfglat.finger_widths(buffer("p", 0.70), 2, FIVE) == [0.49, 0.21]
    monkeypatch.setattr(cfglat, "FINGERS", {"XMN6": (0.35, 0.15)})
    assert cfglat.finger_widths(buffer("n", 0.50), 2, FIX_SIX) == [0.35, 0.15]


def test_five_track_gap_holds_two_metal1_tracks():
    assert cfglat.five_tracks(FIVE) == (pytest.approx(0.85), pytest.approx(1.05), pytest.approx(1.25))
    # M1.a + M1.b between the tracks: 1.38 um from the N Activ edge to the P one
    tight = replace(FIVE, pact_top=round(FIVE.nact_bottom + 1.38, 3))
    low, _, high = cfglat.five_tracks(tight)
    assert high - low == pytest.approx(RULES["M1.a"] + RULES["M1.b"])
    with pytest.raises(PCellError, match="fewer than two Metal1 tracks"):
        cfglat.five_tracks(replace(FIVE, pact_top=round(FIVE.nact_bottom + 1.375, 3)))


def bridged(x0, x1, left, right):
    layout = new_layout()
    cell = layout.create_cell("probe")
    cfglat.bridge(Drawing(layout, cell), x0, x1, 1.0, left, right)
    return db.Region(cell.shapes(layout.layer(*layers.METAL1))).bbox()


@pytest.mark.parametrize("x0, x1", [(1.0, 1.0), (1.1, 1.0), (1.0, 1.1)])
def test_bridge_reaches_the_metal1_area(x0, x1):
    box = bridged(x0, x1, 0.0, 3.0)
    assert box.width() * box.height() * 1e-6 >= RULES["M1.d"]
    assert box.left * 1e-3 <= min(x0, x1) - 0.145 + 1e-9 and box.right * 1e-3 >= max(x0, x1) + 0.145 - 1e-9


@pytest.mark.parametrize("left, right", [(0.785, 1.215), (0.855, 1.285)])
def test_bridge_just_fits_between_its_neighbours(left, right):
    box = bridged(1.0, 1.0, left, right)
    assert (box.left * 1e-3, box.right * 1e-3) == (pytest.approx(left), pytest.approx(right))


@pytest.mark.parametrize("left, right", [(0.79, 1.215), (0.785, 1.21), (0.86, 3.0), (0.0, 1.14)])
def test_bridge_just_past_its_neighbours(left, right):
    with pytest.raises(PCellError, match="does not fit between"):
        bridged(1.0, 1.0, left, right)


# ------------------------------------------------------------------------------
# Planted faults, at five tracks
# ------------------------------------------------------------------------------

FAULTS = ROOT / "tests" / "faults"


def planted(folder, patch=None):
    """tl_cfglat_1 built at five tracks from a copy of the sources, with a fault patch if given."""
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
    done = subprocess.run([sys.executable, "-m", "tarn.build", "--out", str(folder / "gds"), cfglat.NAME],
                          cwd=copy, env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    layout = db.Layout()
    layout.read(str(folder / "gds" / f"{cfglat.NAME}.gds"))
    return {(layout.get_info(index).layer, layout.get_info(index).datatype):
            db.Region(layout.top_cell().begin_shapes_rec(index)).merged() for index in layout.layer_indexes()}


def changed(before, after):
    assert sorted(before) == sorted(after)
    return [key for key in sorted(before) if not (before[key] ^ after[key]).is_empty()]


@pytest.mark.parametrize("name", ["cfglat_feedback_layout.patch", "cfglat_feedback_both.patch"])
def test_fault_patches_say_so(name):
    assert (FAULTS / name).read_text().splitlines()[0].startswith("Deliberate test bug")


def test_layout_fault_cuts_the_store_diffusion_beside_the_clock_gate(tmp_path):
    clean = planted(tmp_path / "clean")
    faulty = planted(tmp_path / "fault", "cfglat_feedback_layout.patch")
    assert changed(clean, faulty) == [layers.ACTIV]
    assert (faulty[layers.ACTIV] - clean[layers.ACTIV]).is_empty()

    # One cut in each row, which leaves the clock gate's drain apart
    cut = clean[layers.ACTIV] - faulty[layers.ACTIV]
    assert cut.count() == 2
    assert faulty[layers.ACTIV].count() == clean[layers.ACTIV].count() + 2

    # Between the clock gate and STORE's Cont
    _, pair, origin = cfglat.five_spaced_pair()
    gate = origin + pair.gate_x(cfglat.CLOCK) + RULES["Gat.a"] / 2
    store = origin + pair.diffusion("n", cfglat.INPUT).contact_x - RULES["Cnt.a"] / 2 - RULES["Cnt.c"]
    box = cut.bbox()
    assert gate < box.left * layers.DBU and box.right * layers.DBU <= store + 1e-9


def test_both_fault_draws_the_layout_fault_on_a_schematic_cut_alike(tmp_path):
    layout_only = planted(tmp_path / "layout", "cfglat_feedback_layout.patch")
    both = planted(tmp_path / "both", "cfglat_feedback_both.patch")
    assert changed(layout_only, both) == []
    devices = {device.name: device for device in
               read_network(tmp_path / "both" / "copy" / "cells" / f"{cfglat.NAME}.spice", cfglat.NAME)}
    outputs = {devices["XMN4"].drain, devices["XMP4"].drain}
    assert len(outputs) == 2 and not outputs & {"STORE", devices["XMN2"].drain, devices["XMP2"].drain}
