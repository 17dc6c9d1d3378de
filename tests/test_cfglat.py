# ==============================================================================
# tests/test_cfglat.py : tl_cfglat_1 column order
# ==============================================================================

import pytest

from tarn.cells import cfglat
from tarn.euler import Placement, place, read_network
from tarn.pcells import PCellError


def test_every_device_is_placed_once():
    devices = read_network(cfglat.SCHEMATIC, cfglat.NAME)
    placed = [slot.device.name for column in cfglat.placement() for slot in (column.n, column.p)]
    assert sorted(placed) == sorted(device.name for device in devices)
    assert len(devices) == 12


def test_hand_order_has_as_few_breaks_as_euler_placement():
    hand = Placement(cfglat.NAME, cfglat.placement())
    found = place(cfglat.SCHEMATIC, cfglat.NAME)
    assert hand.break_count == found.break_count == 2
    assert (hand.split_count, found.split_count) == (2, 0)
    # place() breaks the rows at different columns, which the hand order avoids
    assert found.breaks("n") != found.breaks("p")
    assert hand.breaks("n") == hand.breaks("p") == [1]


def test_feedback_break_sits_between_the_input_gate_and_the_feedback_clock():
    columns = cfglat.placement()
    assert cfglat.FEEDBACK_BREAK == 3
    for row in ("n", "p"):
        assert getattr(columns[2], row).right == getattr(columns[3], row).left == "STORE"
    assert [index for index, column in enumerate(columns) if column.split] == [2, 3]
    parameters, _, _ = cfglat.spaced_pair()
    assert parameters["n_nets"].split()[3] == parameters["p_nets"].split()[3] == "STORE|STORE"


def test_placement_names_a_device_the_schematic_lacks():
    devices = {device.name: device for device in read_network(cfglat.SCHEMATIC, cfglat.NAME)}
    del devices["XMN6"]
    with pytest.raises(PCellError, match="no device XMN6"):
        cfglat.placement(devices)
