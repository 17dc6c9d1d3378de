# ==============================================================================
# tests/test_cfglat.py : tl_cfglat_1 column order and schematic reader
# ==============================================================================

import pytest

from tarn.cells import cfglat
from tarn.pcells import PCellError

LINE = "XMN1 GATE_B GATE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1"


def schematic(tmp_path, *lines, cell=cfglat.NAME):
    path = tmp_path / "cell.spice"
    path.write_text("\n".join([f".subckt {cell} D GATE Q VDD VSS", *lines, f".ends {cell}", ""]))
    return path


def test_every_device_is_placed_once():
    devices = cfglat.read_devices()
    placed = [slot.device.name for column in cfglat.placement() for slot in (column.n, column.p)]
    assert sorted(placed) == sorted(devices)
    assert len(devices) == 12


def test_neighbouring_columns_meet_on_one_net_except_at_the_buffer_break():
    columns = cfglat.placement()
    for row in ("n", "p"):
        joined = [index for index in range(1, len(columns))
                  if getattr(columns[index - 1], row).right == getattr(columns[index], row).left]
        assert joined == [1, 3, 4, 5]

    # STORE on both sides of the break that the feedback wire spans
    assert cfglat.FEEDBACK_BREAK == 3
    assert columns[2].n.right == columns[3].n.left == "STORE"
    parameters, _, _ = cfglat.spaced_pair()
    assert parameters["n_nets"].split()[3] == "STORE|STORE"


def test_split_gate_columns_are_the_input_gate_and_the_feedback_clock():
    split = [index for index, column in enumerate(cfglat.placement())
             if column.n.device.gate != column.p.device.gate]
    assert split == [2, 3]


def test_schematic_reader_takes_sizes(tmp_path):
    device = cfglat.read_devices(schematic(tmp_path, LINE))["XMN1"]
    assert (device.kind, device.drain, device.gate, device.width, device.length) == ("n", "GATE_B", "GATE", 0.3, 0.13)


@pytest.mark.parametrize("line, message", [
    ("XMN1 GATE_B GATE VSS VSS sg13_hv_nmos w=0.30u l=0.13u", "cannot read the device line"),
    ("XMN1 GATE_B GATE VSS VSS sg13_lv_nmos l=0.13u", "cannot read the device line"),
    ("XMN1 GATE_B GATE VSS", "cannot read the device line"),
    ("XMN1 GATE_B GATE VSS VSS sg13_lv_nmos w=wide l=0.13u", "'wide' is not a size"),
])
def test_garbled_device_line_fails_clearly(tmp_path, line, message):
    with pytest.raises(PCellError, match=message):
        cfglat.read_devices(schematic(tmp_path, line))


def test_missing_schematic_or_subckt_fails_clearly(tmp_path):
    with pytest.raises(PCellError, match="is missing"):
        cfglat.read_devices(tmp_path / "none.spice")
    with pytest.raises(PCellError, match="has no .subckt tl_cfglat_1"):
        cfglat.read_devices(schematic(tmp_path, LINE, cell="other_1"))


def test_placement_names_a_device_the_schematic_lacks(tmp_path):
    with pytest.raises(PCellError, match="no device XMN6"):
        cfglat.placement(cfglat.read_devices(schematic(tmp_path, LINE)))
