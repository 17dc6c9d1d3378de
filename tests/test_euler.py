# ==============================================================================
# tests/test_euler.py : Euler-path placement of cell schematics
# ==============================================================================

import itertools
import random
import subprocess
import sys
from pathlib import Path

import pytest

from tarn import euler
from tarn.euler import Column, Device, EulerError, Placement, Slot, arrange, place, read_network

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = CASES / "euler_faults.spice"
SIZES = CASES / "euler_sizes.spice"


def case(name):
    return CASES / f"{name}.spice"


def layout(placement):
    """Columns as (N name, N left, N right, P name, P left, P right), '-' for an empty slot."""
    rows = []
    for column in placement.columns:
        row = ()
        for slot in (column.n, column.p):
            row += (slot.device.name, slot.left, slot.right) if slot else ("-", "", "")
        rows.append(row)
    return rows


def assert_complete(placement, devices):
    """Every device exactly once, in its own row, between its own nets."""
    for kind in ("n", "p"):
        slots = [column.slot(kind) for column in placement.columns if column.slot(kind)]
        assert sorted(slot.device.name for slot in slots) == sorted(
            item.name for item in devices if item.kind == kind)
        for slot in slots:
            assert slot.device.kind == kind
            assert sorted((slot.left, slot.right)) == sorted((slot.device.drain, slot.device.source))
    assert all(column.n or column.p for column in placement.columns)
    assert len(placement.columns) == max(sum(item.kind == kind for item in devices) for kind in "np")


# ------------------------------------------------------------------------------
# Schematic reader
# ------------------------------------------------------------------------------

def test_reads_the_inverter_cell():
    devices = read_network(ROOT / "cells" / "tl_inv_1.spice", "tl_inv_1")
    assert devices == [Device("XMN", "n", "Y", "A", "VSS", "VSS", 0.5, 0.13),
                       Device("XMP", "p", "Y", "A", "VDD", "VDD", 0.74, 0.13)]


def test_reads_continuations_and_upper_case():
    devices = {item.name: item for item in read_network(case("euler_nand2_2"), "euler_nand2_1")}
    assert devices["XMP1"] == Device("XMP1", "p", "VDD", "A", "Y", "VDD", 0.74, 0.13)
    assert devices["XMN2"].kind == "n"


@pytest.mark.parametrize("cell, width", [("at_low", 0.01), ("at_high", 100.0)])
def test_width_at_the_range_ends(cell, width):
    assert read_network(SIZES, cell)[0].width == width


@pytest.mark.parametrize("cell, message", [
    ("below_low", r"w=9\.9n, which is 0\.0099 um, outside 0\.01 to 100 um"),
    ("above_high", r"w=100\.01u, which is 100\.01 um, outside 0\.01 to 100 um"),
])
def test_width_just_past_the_range(cell, message):
    with pytest.raises(EulerError, match=message):
        read_network(SIZES, cell)


def test_bare_numbers_are_metres_and_comments_are_dropped():
    devices = read_network(SIZES, "metres")
    assert [(item.width, item.length) for item in devices] == [(0.5, 0.13), (0.74, 0.13)]


@pytest.mark.parametrize("cell, message", [
    ("bad_nodes", r":5: XMN1 has 4 words before its parameters, not drain, gate, source, bulk and model"),
    ("bad_model", r":9: XMN1 uses the model sg13_hv_nmos, not one of sg13_lv_nmos, sg13_lv_pmos"),
    ("bad_width", r":13: XMN1 has w=0\.50x, not a number with a u or n suffix"),
    ("bad_unit", r":17: XMN1 has w=0\.50, which is 500000 um"),
    ("no_length", r":21: XMN1 has no l="),
    ("bad_multiplier", r":25: XMN1 has m=2, and parallel devices are not placed"),
    ("bad_fingers", r":29: XMN1 has ng=2, and fingers are not placed"),
    ("bad_count", r":33: XMN1 has m=one, not a whole number"),
    ("bad_parameter", r":37: XMN1 has the parameter ad, not one of w, l, ng, m"),
    ("bad_equals", r":41: XMN1 has the garbled parameter 'w='"),
    ("bad_order", r":45: XMN1 has 'VSS' after its parameters"),
    ("bad_twice", r":49: XMN1 gives w twice"),
    ("bad_element", r":53: element R1 is not a transistor"),
    ("bad_control", r":57: control line \.param inside \.SUBCKT bad_control"),
    ("same_name", r"device xmn1 is named twice in \.SUBCKT same_name"),
    ("same_net", r"nets Y and y in \.SUBCKT same_net differ only in case"),
    ("defined_twice", r"defines \.SUBCKT defined_twice 2 times"),
    ("nested_outer", r"\.SUBCKT nested_inner is nested inside \.SUBCKT nested_outer"),
    ("no_ends", r"has no \.ENDS after \.SUBCKT no_ends"),
    ("absent", r"euler_faults\.spice has no \.SUBCKT absent"),
])
def test_faulty_schematic_fails_clearly(cell, message):
    with pytest.raises(EulerError, match=message):
        read_network(FAULTS, cell)


def test_missing_schematic_fails_clearly():
    with pytest.raises(EulerError, match=r"schematic .*euler_absent\.spice is missing"):
        place(case("euler_absent"), "euler_absent")


def test_missing_subckt_fails_clearly():
    with pytest.raises(EulerError, match=r"euler_nand2_1\.spice has no \.SUBCKT euler_nand3_1"):
        place(case("euler_nand2_1"), "euler_nand3_1")


def test_unreadable_and_leading_continuation_fail(tmp_path):
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe.SUBCKT x\n.ENDS\n")
    with pytest.raises(EulerError, match="cannot be read"):
        read_network(binary, "x")
    leading = tmp_path / "leading.spice"
    leading.write_text("+ XMN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n")
    with pytest.raises(EulerError, match=r"leading\.spice:1: continuation line with no line before it"):
        read_network(leading, "x")


def test_cell_without_transistors_fails():
    with pytest.raises(EulerError, match="empty_cell has no transistors to place"):
        place(FAULTS, "empty_cell")
    with pytest.raises(EulerError, match="tl_tap_1 has no transistors to place"):
        place(ROOT / "cells" / "tl_tap_1.spice", "tl_tap_1")


# ------------------------------------------------------------------------------
# Placements worked out by hand
# ------------------------------------------------------------------------------

def test_repository_inverter():
    placement = place(ROOT / "cells" / "tl_inv_1.spice", "tl_inv_1")
    assert layout(placement) == [("XMN", "VSS", "Y", "XMP", "VDD", "Y")]
    assert (placement.break_count, placement.split_count) == (0, 0)


def test_inverter_chain_has_a_common_path():
    placement = place(case("euler_buf_1"), "euler_buf_1")
    assert layout(placement) == [("XMN2", "X", "VSS", "XMP2", "X", "VDD"),
                                 ("XMN1", "VSS", "n1", "XMP1", "VDD", "n1")]
    assert (placement.break_count, placement.split_count) == (0, 0)


def test_nand_has_a_common_path():
    placement = place(case("euler_nand2_1"), "euler_nand2_1")
    assert layout(placement) == [("XMN2", "VSS", "n1", "XMP2", "VDD", "Y"),
                                 ("XMN1", "n1", "Y", "XMP1", "Y", "VDD")]
    assert (placement.break_count, placement.split_count) == (0, 0)


# Hand counts are in the comments of each schematic
@pytest.mark.parametrize("name, breaks_n, breaks_p, splits", [
    ("euler_ao21_1", 0, 1, 0),
    ("euler_inv3_1", 1, 1, 0),
    ("euler_order_1", 0, 0, 2),
    ("euler_keeper_1", 1, 0, 0),
    ("euler_tgate_1", 0, 0, 1),
    ("euler_tgate_2", 1, 1, 1),
    ("euler_clkinv_1", 0, 0, 1),
    ("euler_mux4_1", 4, 4, 0),
])
def test_break_and_split_counts(name, breaks_n, breaks_p, splits):
    placement = place(case(name), name)
    assert_complete(placement, read_network(case(name), name))
    assert (len(placement.breaks("n")), len(placement.breaks("p"))) == (breaks_n, breaks_p)
    assert placement.break_count == breaks_n + breaks_p
    assert placement.split_count == splits


def test_breaks_come_before_splits():
    # The common gate order B A C would cost 1 break and no split
    placement = place(case("euler_order_1"), "euler_order_1")
    gates = [(column.n.gate, column.p.gate) for column in placement.columns]
    assert placement.break_count == 0
    assert gates == [("C", "C"), ("B", "A"), ("A", "B")]


def test_transmission_gate_is_one_split_column():
    placement = place(case("euler_tgate_1"), "euler_tgate_1")
    (column,) = placement.columns
    assert column.split and (column.n.gate, column.p.gate) == ("S", "S_B")


def test_clocked_inverter_splits_only_the_clocked_column():
    placement = place(case("euler_clkinv_1"), "euler_clkinv_1")
    split = [(column.n.gate, column.p.gate) for column in placement.columns if column.split]
    common = [column.n.gate for column in placement.columns if not column.split]
    assert split == [("CLK", "CLK_B")]
    assert common == ["A"]


def test_single_device_column_where_the_counts_differ():
    placement = place(case("euler_keeper_1"), "euler_keeper_1")
    assert layout(placement) == [("XMN1", "VSS", "Y", "XMP1", "Y", "VDD"),
                                 ("-", "", "", "XMP2", "VDD", "A")]
    assert placement.breaks("n") == [0] and placement.breaks("p") == []


def test_row_without_devices_breaks_between_every_column():
    devices = [Device("XMP1", "p", "Y", "A", "VDD", "VDD", 0.74, 0.13),
               Device("XMP2", "p", "Y", "B", "VDD", "VDD", 0.74, 0.13)]
    placement = arrange("pull_up", devices)
    assert layout(placement) == [("-", "", "", "XMP1", "VDD", "Y"), ("-", "", "", "XMP2", "Y", "VDD")]
    assert (placement.breaks("n"), placement.breaks("p"), placement.split_count) == ([0], [], 0)


def test_interchangeable_devices_take_names_from_the_left():
    placement = place(case("euler_wide_1"), "euler_wide_1")
    assert [column.n.device.name for column in placement.columns] == ["XMN_A", "XMN_B"]
    assert [column.p.device.name for column in placement.columns] == ["XMP_A", "XMP_B"]
    assert placement.break_count == 0


# ------------------------------------------------------------------------------
# Order of the schematic lines
# ------------------------------------------------------------------------------

def test_two_input_orders_give_the_same_placement():
    # The second file swaps drain and source, so only the placed nets compare
    first = place(case("euler_nand2_1"), "euler_nand2_1")
    second = place(case("euler_nand2_2"), "euler_nand2_1")
    assert layout(first) == layout(second) == [("XMN2", "VSS", "n1", "XMP2", "VDD", "Y"),
                                               ("XMN1", "n1", "Y", "XMP1", "Y", "VDD")]


CELLS = ["euler_buf_1", "euler_nand2_1", "euler_ao21_1", "euler_inv3_1", "euler_order_1",
         "euler_keeper_1", "euler_tgate_2", "euler_clkinv_1", "euler_mux4_1", "euler_wide_1"]


@pytest.mark.parametrize("name", CELLS)
def test_reversed_device_lines_give_the_same_placement(name, tmp_path):
    lines = case(name).read_text().splitlines()
    devices = [index for index, line in enumerate(lines) if line.upper().startswith("XM")]
    reordered = list(lines)
    for index, line in zip(devices, reversed([lines[index] for index in devices])):
        reordered[index] = line
    assert reordered != lines
    copy = tmp_path / f"{name}.spice"
    copy.write_text("\n".join(reordered) + "\n")
    assert layout(place(copy, name)) == layout(place(case(name), name))


# ------------------------------------------------------------------------------
# Second method: every order of small random networks
# ------------------------------------------------------------------------------

def row_orders(devices, columns):
    for positions in itertools.combinations(range(columns), len(devices)):
        for order in itertools.permutations(devices):
            for flips in itertools.product((False, True), repeat=len(devices)):
                slots = [None] * columns
                for position, item, flip in zip(positions, order, flips):
                    ends = (item.source, item.drain) if flip else (item.drain, item.source)
                    slots[position] = Slot(item, *ends)
                yield slots


def order_key(slot):
    if slot is None:
        return (1,)
    item = slot.device
    return (0, slot.left, slot.right, item.gate, item.width, item.length, item.bulk)


def exhaustive(devices, columns):
    """Fewest breaks, fewest splits and smallest key sequence over every order in the given columns."""
    rows = {}
    for kind in "np":
        orders = list(row_orders([item for item in devices if item.kind == kind], columns))
        counts = [sum(a is None or b is None or a.right != b.left for a, b in zip(order, order[1:]))
                  for order in orders]
        fewest = min(counts)
        rows[kind] = fewest, [order for order, count in zip(orders, counts) if count == fewest]
    best = None
    for order_n in rows["n"][1]:
        for order_p in rows["p"][1]:
            if any(a is None and b is None for a, b in zip(order_n, order_p)):
                continue
            splits = sum(a is not None and b is not None and a.device.gate != b.device.gate
                         for a, b in zip(order_n, order_p))
            keys = tuple((order_key(a), order_key(b)) for a, b in zip(order_n, order_p))
            cost = (rows["n"][0] + rows["p"][0], splits, keys)
            best = cost if best is None or cost < best else best
    return best


def random_network(generator):
    devices = []
    for kind, rail in (("n", "VSS"), ("p", "VDD")):
        for index in range(generator.randint(1, 4)):
            if generator.random() < 0.9:
                drain, source = generator.sample([rail, "Y", "a", "b"], 2)
            else:
                drain = source = generator.choice([rail, "a"])
            width = generator.choice([0.5, 0.5, 0.74])
            devices.append(Device(f"M{kind.upper()}{index}", kind, drain, generator.choice("ABC"),
                                  source, rail, width, 0.13))
    generator.shuffle(devices)
    return devices


def test_search_matches_every_order_of_random_networks():
    generator = random.Random(20260)
    for _ in range(80):
        devices = random_network(generator)
        placement = arrange("random", devices)
        assert_complete(placement, devices)
        columns = len(placement.columns)
        keys = tuple((order_key(column.n), order_key(column.p)) for column in placement.columns)
        found = (placement.break_count, placement.split_count, keys)
        assert found == exhaustive(devices, columns), devices

        # One column more never does better
        wider = exhaustive(devices, columns + 1)
        assert wider[:2] > found[:2], devices


# ------------------------------------------------------------------------------
# Search limits
# ------------------------------------------------------------------------------

def chain_and_stack(count):
    """count N devices in series and count P devices in parallel."""
    devices = []
    for index in range(count):
        gate = f"G{index:02d}"
        devices.append(Device(f"XMN{index:02d}", "n", f"n{index}", gate, f"n{index + 1}", "VSS", 0.5, 0.13))
        devices.append(Device(f"XMP{index:02d}", "p", "Y", gate, "VDD", "VDD", 0.74, 0.13))
    return devices


def test_row_limit():
    placement = arrange("row_16", chain_and_stack(euler.ROW_LIMIT))
    assert euler.ROW_LIMIT == 16
    assert (len(placement.columns), placement.break_count, placement.split_count) == (16, 0, 0)
    with pytest.raises(EulerError, match="row_17 has 17 N devices, more than the 16"):
        arrange("row_17", chain_and_stack(euler.ROW_LIMIT + 1))


def test_visit_limit():
    name = "euler_mux4_1"
    placement = place(case(name), name)
    assert placement.visits > 1
    assert place(case(name), name, visit_limit=placement.visits) == placement
    with pytest.raises(EulerError, match=f"visited more than {placement.visits - 1} states"):
        place(case(name), name, visit_limit=placement.visits - 1)


# ------------------------------------------------------------------------------
# Placement records
# ------------------------------------------------------------------------------

def slot(name, left, right, gate="A", kind="n"):
    return Slot(Device(name, kind, left, gate, right, "VSS", 0.5, 0.13), left, right)


def test_breaks_count_empty_slots_and_net_changes():
    placement = Placement("x", (
        Column(slot("M1", "VSS", "Y"), slot("P1", "VDD", "Y", kind="p")),
        Column(slot("M2", "Y", "a"), None),
        Column(None, slot("P2", "Y", "VDD", kind="p")),
        Column(None, slot("P3", "VDD", "b", kind="p")),
        Column(slot("M3", "b", "VSS"), slot("P4", "b", "c", kind="p")),
    ))
    assert placement.breaks("n") == [1, 2, 3]
    assert placement.breaks("p") == [0, 1]
    assert placement.break_count == 5


def test_split_needs_both_slots_and_different_gates():
    assert Column(slot("M1", "a", "b", "S"), slot("P1", "a", "b", "S_B", "p")).split
    assert not Column(slot("M1", "a", "b", "S"), slot("P1", "a", "b", "S", "p")).split
    assert not Column(slot("M1", "a", "b", "S"), None).split
    assert not Column(None, slot("P1", "a", "b", "S_B", "p")).split


def test_breaks_refuse_an_unknown_row():
    with pytest.raises(ValueError, match="neither 'n' nor 'p'"):
        Placement("x", ()).breaks("N")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "tarn.euler", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_columns_and_breaks():
    result = run("cells/tl_inv_1.spice", "tl_inv_1")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "tl_inv_1: columns 1, breaks 0 (N 0, P 0), split columns 0"
    assert lines[3].split() == ["0", "XMN", "VSS", "A", "Y", "XMP", "VDD", "A", "Y"]


def test_command_prints_break_positions():
    result = run("tests/cases/euler_ao21_1.spice", "euler_ao21_1")
    assert result.returncode == 0, result.stderr
    assert "breaks 1 (N 0, P 1)" in result.stdout
    assert "P breaks after columns: 0" in result.stdout


def test_command_fails_on_a_missing_schematic():
    result = run("cells/tl_none_1.spice", "tl_none_1")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.strip() == "euler: schematic cells/tl_none_1.spice is missing"
