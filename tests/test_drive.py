# ==============================================================================
# tests/test_drive.py : MUX4 delay and slew against the kit's
# ==============================================================================

from pathlib import Path

import pytest

from tarn import drive, liberty
from tarn.characterise import kit

ROOT = Path(__file__).resolve().parents[1]

HEADER = """library (drive_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108");
  }
  lu_table_template (constraint_3x5) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108");
  }
"""
OTHER_LOADS = '          index_2 ("0.001, 0.0234, 0.040, 0.0648, 0.108");\n'

# cell_rise, cell_fall, rise_transition, fall_transition at [2][2]
KIT = (0.25, 0.2, 0.1, 0.08)
AT_LIMIT = (0.3, 0.24, 0.12, 0.096)


# ------------------------------------------------------------------------------
# Case text
# ------------------------------------------------------------------------------

def tables(values, index=""):
    """Four tables, each holding its value at [2][2] and a step of 1 ps from one entry to the next."""
    text = ""
    for kind, value in zip(drive.TABLES, values):
        entries = [[f"{value + 0.001 * (5 * row + column - 12):.6f}" for column in range(5)] for row in range(3)]
        rows = ", ".join(f'"{", ".join(row)}"' for row in entries)
        text += f"        {kind} (delay_3x5) {{\n{index}          values ({rows});\n        }}\n"
    return text


def timing(values, related="A0", when=None, index=""):
    condition = f'        when : "{when}";\n' if when else ""
    return (f'      timing () {{\n        related_pin : "{related}";\n{condition}'
            f"{tables(values, index)}      }}\n")


def cell(name, *timings, pin="X"):
    return f"  cell ({name}) {{\n    pin ({pin}) {{\n      direction : output;\n{''.join(timings)}    }}\n  }}\n"


def library(path, *cells):
    path.write_text(HEADER + "".join(cells) + "}\n")
    return path


def pair(tmp_path, ours, theirs=None):
    """Our file with the cell ours, the kit's with the cell theirs (default: the kit's figures)."""
    theirs = theirs if theirs is not None else cell("kit_mux4", timing(KIT))
    return library(tmp_path / "ours.lib", ours), library(tmp_path / "kit.lib", theirs)


def compare(paths, point=(2, 2)):
    return drive.compare(*paths, point, cell="our_mux4", kit_cell="kit_mux4")


# ------------------------------------------------------------------------------
# Committed Liberty against the kit
# ------------------------------------------------------------------------------

def test_mux4_drives_like_the_kit():
    corner = kit.corner("tt")
    figures, _ = drive.compare(drive.ours_of(ROOT / "lib", corner), kit.kit_liberty(corner), (2, 2))
    assert drive.misses(figures) == [], "\n".join(
        f"{figure.table}: {figure.ours:.3f} ns against {figure.kit:.3f} ns, {figure.ratio:.2f} times"
        for figure in drive.misses(figures))


def test_the_command_prints_both_points_at_a_corner(capsys):
    assert drive.main(["--corner", "tt"]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[2:]]
    assert [(row[0], row[1], row[4]) for row in rows] == [
        ("tt", point, table) for point in ("[2][2]", "[0][4]") for table in drive.TABLES]
    assert [row[2:4] for row in rows[:4]] == [["0.174", "0.039"]] * 4


def test_the_command_fails_without_our_liberty(tmp_path, capsys):
    assert drive.main(["--corner", "tt", "--lib", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Ratios and the limit
# ------------------------------------------------------------------------------

def test_a_ratio_is_ours_over_the_kit(tmp_path):
    paths = pair(tmp_path, cell("our_mux4", timing((0.45, 0.2, 0.1, 0.08))))
    figures, index = compare(paths)
    assert (figures[0].table, figures[0].ours, figures[0].kit) == ("cell_rise", 0.45, 0.25)
    assert figures[0].ratio == pytest.approx(1.8)              # 0.45 / 0.25
    assert index == {drive.SLEW: 0.174, drive.LOAD: 0.039}

    figures, index = compare(paths, (0, 4))
    assert (figures[0].ours, figures[0].kit) == (0.442, 0.242)
    assert index == {drive.SLEW: 0.0186, drive.LOAD: 0.108}


def test_at_the_limit_passes(tmp_path):
    figures, _ = compare(pair(tmp_path, cell("our_mux4", timing(AT_LIMIT))))
    assert drive.misses(figures) == []


@pytest.mark.parametrize("table", range(4))
def test_just_past_the_limit_fails(tmp_path, table):
    values = list(AT_LIMIT)
    values[table] += 0.000001
    figures, _ = compare(pair(tmp_path, cell("our_mux4", timing(values))))
    assert [figure.table for figure in drive.misses(figures)] == [drive.TABLES[table]]


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_timing_group_is_taken(tmp_path, order):
    groups = [timing((0.3, 0.2, 0.1, 0.08), when="S0"), timing((0.25, 0.24, 0.12, 0.07), when="!S0")]
    figures, _ = compare(pair(tmp_path, cell("our_mux4", *groups[::order])))
    assert [figure.ours for figure in figures] == [0.3, 0.24, 0.12, 0.08]


@pytest.mark.parametrize("order", [1, -1])
def test_the_kit_s_worst_timing_group_is_taken(tmp_path, order):
    groups = [timing((0.25, 0.1, 0.1, 0.08), when="S0"), timing((0.2, 0.2, 0.05, 0.08), when="!S0")]
    figures, _ = compare(pair(tmp_path, cell("our_mux4", timing(KIT)), cell("kit_mux4", *groups[::order])))
    assert [figure.kit for figure in figures] == list(KIT)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ours, theirs, message", [
    (cell("other_mux4", timing(KIT)), None, "no cell our_mux4"),
    (cell("our_mux4", timing(KIT)), cell("other_mux4", timing(KIT)), "no cell kit_mux4"),
    (cell("our_mux4", timing(KIT), pin="Y"), None, "has no pin X"),
    (cell("our_mux4", timing(KIT)), cell("kit_mux4", timing(KIT), pin="Y"), "has no pin X"),
    (cell("our_mux4", timing(KIT, related="A1")), None, "no timing arc from A0 to X"),
    (cell("our_mux4", timing(KIT)), cell("kit_mux4", timing(KIT, related="A1")), "no timing arc from A0 to X"),
])
def test_a_missing_cell_pin_or_arc_fails(tmp_path, ours, theirs, message):
    with pytest.raises(drive.DriveError, match=message):
        compare(pair(tmp_path, ours, theirs))


def test_a_missing_table_fails(tmp_path):
    text = cell("our_mux4", timing(KIT))
    start = text.index("        fall_transition")
    paths = pair(tmp_path, text[:start] + text[text.index("        }\n", start) + 10:])
    with pytest.raises(drive.DriveError, match="0 fall_transition tables"):
        compare(paths)


def test_a_kit_table_with_a_different_index_fails(tmp_path):
    paths = pair(tmp_path, cell("our_mux4", timing(KIT)), cell("kit_mux4", timing(KIT, index=OTHER_LOADS)))
    with pytest.raises(drive.DriveError, match=r"puts \[2\]\[2\] at slew 0.174 and load 0.039"):
        compare(paths)


def test_a_timing_group_with_a_different_index_fails(tmp_path):
    groups = [timing(KIT, when="S0"), timing(KIT, when="!S0", index=OTHER_LOADS)]
    with pytest.raises(drive.DriveError, match="load 0.04 at"):
        compare(pair(tmp_path, cell("our_mux4", *groups)))


def test_a_garbled_or_absent_file_fails(tmp_path):
    ours, theirs = pair(tmp_path, cell("our_mux4", timing(KIT)))
    theirs.write_text(theirs.read_text().replace("values (", "values ((", 1))
    with pytest.raises(liberty.LibertyError):
        drive.compare(ours, theirs, (2, 2), cell="our_mux4", kit_cell="kit_mux4")
    with pytest.raises(liberty.LibertyError, match="no such file"):
        drive.compare(ours, tmp_path / "absent.lib", (2, 2), cell="our_mux4", kit_cell="kit_mux4")


def test_a_kit_value_that_is_not_a_time_fails(tmp_path):
    paths = pair(tmp_path, cell("our_mux4", timing(KIT)), cell("kit_mux4", timing((0.25, 0.0, 0.1, 0.08))))
    with pytest.raises(drive.DriveError, match="cell_fall is 0.0"):
        compare(paths)


def test_a_table_not_indexed_by_slew_and_load_fails(tmp_path):
    text = cell("our_mux4", timing(KIT)).replace("cell_fall (delay_3x5)", "cell_fall (constraint_3x5)")
    with pytest.raises(drive.DriveError, match="cell_fall is indexed by related_pin_transition"):
        compare(pair(tmp_path, text))


def test_a_point_off_the_index_fails(tmp_path):
    with pytest.raises(drive.DriveError, match="too few for"):
        compare(pair(tmp_path, cell("our_mux4", timing(KIT))), (3, 2))
