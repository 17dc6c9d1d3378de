# ==============================================================================
# tests/test_liberty.py : Liberty reader on own cases and the kit
# ==============================================================================

import os
import re
from pathlib import Path

import pytest

from tarn import liberty
from tarn.rules import DEFAULT_PDK_ROOT, KIT

CASES = Path(__file__).parent / "cases"
KIT_LIBERTY = ("sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib")


def kit_liberty(name):
    root = Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)
    path = root / KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / name
    assert path.is_file(), f"{path}: the kit's Liberty is needed for this test"
    return path


def small():
    return liberty.read(CASES / "liberty_small.lib")


# ------------------------------------------------------------------------------
# Own case
# ------------------------------------------------------------------------------

def test_small_library_groups_and_attributes():
    library = small()
    assert library.kind == "library" and library.name == "tarn_small"
    assert library.get("time_unit") == "1ns"
    assert library.get("comment") == "a string with // and /* inside"
    assert library.arguments("capacitive_load_unit") == ["1", "pf"]
    assert [cell.name for cell in library.children("cell")] == ["tl_inv_1", "tl_cfglat_1"]
    latch = library.child("cell", "tl_cfglat_1").children("latch")[0]
    assert latch.names == ["IQ", "IQN"] and latch.get("data_in") == "D"
    assert library.child("cell", "tl_cfglat_1").get("area") == "10.08"


def test_small_library_lines():
    library = small()
    inverter = library.child("cell", "tl_inv_1")
    assert inverter.line == 21
    assert inverter.child("pin", "Y").line == 27
    assert inverter.child("pin", "Y").line_of("function") == 29


def test_tables_take_own_or_template_indices():
    timing = small().child("cell", "tl_inv_1").child("pin", "Y").children("timing")[0]
    library = small()
    rise = liberty.table(timing.children("cell_rise")[0], library)
    fall = liberty.table(timing.children("cell_fall")[0], library)
    assert rise.variables == ["input_net_transition", "total_output_net_capacitance"]
    assert rise.indices == [[0.01, 0.1], [0.001, 0.01, 0.1]]
    assert fall.indices == [[0.02, 0.2], [0.002, 0.02, 0.2]]
    assert rise.at([0, 2]) == 0.013 and rise.at([1, 0]) == 0.021
    assert fall.at([1, 2]) == 0.043


def test_one_axis_and_scalar_tables():
    library = small()
    timing = library.child("cell", "tl_cfglat_1").child("pin", "GATE").children("timing")[0]
    width = liberty.table(timing.children("rise_constraint")[0], library)
    assert width.values == [0.15, 0.25, 0.35] and width.at([2]) == 0.35
    power = library.child("cell", "tl_inv_1").child("pin", "Y").children("internal_power")[0]
    scalar = liberty.table(power.children("rise_power")[0], library)
    assert scalar.variables == [] and scalar.values == 0.5


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, line, message", [
    ("liberty_unclosed.lib", 26, r"pin \(Y\) opens inside pin \(A\) of line 23, which is not closed"),
    ("liberty_unreadable.lib", 22, r"cannot read 'area' followed by '4.032'"),
    ("liberty_rows.lib", 34, r"cell_rise holds 1 row for 2 in index_1"),
    ("liberty_columns.lib", 40, r"cell_fall row 2 holds 2 values for 3 in index_2"),
    ("liberty_number.lib", 40, r"cell_fall values holds something that is not a number: '0.031, 0.O32, 0.033'"),
    ("liberty_stray.lib", 68, r"latch \(IQ, IQN\) opens in library \(tarn_small\).*one too many"),
    ("liberty_string.lib", 29, r"string is not closed on its line"),
    ("liberty_template.lib", 37, r"cell_fall \(delay_3x3\) names no lu_table_template"),
])
def test_garbled_case_fails_with_file_and_line(case, line, message):
    with pytest.raises(liberty.LibertyError, match=rf"{re.escape(case)}:{line}: {message}"):
        liberty.read(CASES / case)


END = '      enable : "GATE";\n    }\n  }\n}\n'

EDITS = [
    (END, END[:-2], r":5: library \(tarn_small\) is not closed by the end of the file"),
    (END, END + "/* open\n", r":73: comment is not closed by the end of the file"),
    ("  delay_model : table_lookup;", "  delay_model : table_lookup", r":7: expected ';' after 'table_lookup'"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,,pf);", r":7: argument missing before ','"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1 pf);", r":7: ',' missing before 'pf'"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,pf)",
     r":7: expected ';' or '\{' after capacitive_load_unit \(...\), found 'time_unit'"),
    ("  time_unit : \"1ns\";", "  time_unit : \"1ns\";\n  time_unit : \"1ps\";", r":9: time_unit is given twice"),
    ("    area : 4.032;", "    area : 4.032; \\ x", r":22: cannot read '\\\\ x'"),
    ("\"0.031, 0.032, 0.033\"", "\"0.031, nan, 0.033\"", r":40: .* not a number"),
    ("\"0.031, 0.032, 0.033\"", "\"0.031, 0.032, \"", r":40: .* not a number"),
    ("values (\"0.5\");", "values (\"0.5, 0.6\");", r":49: scalar rise_power holds 2 values, not one"),
    ("values (\"0.15, 0.25, \\\n0.35\");", "values (\"0.15, 0.25\");", r":62: rise_constraint holds 2 values for 3"),
    ("rise_constraint (width_3) {", "rise_constraint (width_3) {\n          index_2 (\"1, 2\");",
     r":63: rise_constraint has index_2, which its template width_3 lacks"),
    ("library (tarn_small) {", "cell (tarn_small) {", r":5: cell \(tarn_small\) opens in no group, not in a library"),
    ("library (tarn_small) {", "technology (tarn_small) {", r":11: lu_table_template \(delay_2x3\) opens in technology"),
    (END, END + "library (second) {\n}\n", r": expected one library group, found 2 groups"),
]


@pytest.mark.parametrize("old, new, message", EDITS)
def test_garbled_edit_fails_with_file_and_line(tmp_path, old, new, message):
    text = (CASES / "liberty_small.lib").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(liberty.LibertyError, match=re.escape(str(path)) + message):
        liberty.read(path)


def test_missing_file_fails_clearly(tmp_path):
    with pytest.raises(liberty.LibertyError, match="nokit.lib: no such file"):
        liberty.read(tmp_path / "nokit.lib")


def test_empty_text_fails_clearly():
    with pytest.raises(liberty.LibertyError, match="expected one library group, found 0 groups"):
        liberty.parse("/* nothing */\n", "empty.lib")


def test_top_group_other_than_library_fails_clearly():
    with pytest.raises(liberty.LibertyError, match="top.lib:2: the top group is technology, not library"):
        liberty.parse("\ntechnology (nokit) {\n  area : 1;\n}\n", "top.lib")


# ------------------------------------------------------------------------------
# Kit Liberty
# ------------------------------------------------------------------------------

def values_in_text(text, cell, table):
    """The rows of a cell's first table of that kind, read from the text with a plain search."""
    start = text.index(f"cell ({cell})")
    block = text[text.index(f"{table} (", start):]
    block = block[block.index("values"):]
    block = block[:block.index(");")]
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', block)]


@pytest.mark.parametrize("name", KIT_LIBERTY)
def test_kit_liberty_is_read_whole(name):
    path = kit_liberty(name)
    text = path.read_text()
    library = liberty.read(path)
    assert library.name == name.removesuffix(".lib")
    cells = library.children("cell")
    assert len(cells) == len(re.findall(r"^\s*cell\s*\(", text, re.M))
    tables = [group for group in library.walk() if group.arguments("values") is not None]
    assert len(tables) == text.count("values (")

    # Spot values against a plain search of the text
    for cell, kind in (("sg13g2_inv_1", "cell_rise"), ("sg13g2_mux4_1", "cell_fall"),
                       ("sg13g2_dlhq_1", "fall_constraint")):
        group = next(found for found in library.child("cell", cell).walk() if found.kind == kind)
        table = liberty.table(group, library)
        assert table.values == values_in_text(text, cell, kind)
    latch = library.child("cell", "sg13g2_dlhq_1").children("latch")[0]
    assert latch.names == ["IQ", "IQN"] and latch.get("enable") == "GATE"
    width = next(found for found in library.child("cell", "sg13g2_dlhq_1").walk()
                 if found.kind == "timing" and found.get("timing_type") == "min_pulse_width")
    assert len(liberty.table(width.children("rise_constraint")[0], library).values) == 4
