# ==============================================================================
# tests/test_characterise.py : kit conventions, ngspice runner, arcs, Liberty
# ==============================================================================

import os
import resource
import subprocess
import sys
from pathlib import Path

import pytest

import tarn.liberty
from tarn.cells import MODULES
from tarn.characterise import kit, liberty, logic, spice
from tarn.characterise.__main__ import cores, main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------------
# Kit conventions
# ------------------------------------------------------------------------------

def test_corners_are_the_specification_s():
    names = [(corner.name, corner.section, corner.library) for corner in kit.corners()]
    assert names == [("tt", "mos_tt", "tarn_lattice_tt_1p20V_25C"),
                     ("ss", "mos_ss", "tarn_lattice_ss_1p08V_125C")]


def test_conventions_are_read_from_the_kit():
    conventions = kit.conventions(kit.corner("tt"))
    assert len(conventions.slews) == 7 and len(conventions.loads) == 7
    assert len(conventions.constraint_slews) == 4
    assert conventions.slews[0] < conventions.slews[-1]
    assert conventions.threshold("slew_lower_threshold_pct_rise") == pytest.approx(0.2)
    assert conventions.threshold("slew_upper_threshold_pct_fall") == pytest.approx(0.8)
    assert conventions.number("default_max_transition") == pytest.approx(conventions.slews[-1])


def test_a_negative_temperature_is_spelt_as_the_kit_does():
    assert kit.Corner("ff", "ff", 1.32, -40).tag == "1p32V_m40C"


def test_missing_kit_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no Liberty"):
        kit.conventions(kit.corner("tt"), root=tmp_path / "nokit")
    with pytest.raises(kit.KitError, match="models are missing"):
        kit.models(root=tmp_path / "nokit")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "high"\ntemp = 25\n')
    with pytest.raises(kit.KitError, match="garbles"):
        kit.corners(path)
    path.write_text('[[corner]]\nname = "tt"\nprocess = "xx"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(kit.KitError, match="unknown process"):
        kit.corners(path)
    path.write_text("[[corner]\n")
    with pytest.raises(kit.KitError):
        kit.corners(path)
    with pytest.raises(kit.KitError, match="no such file"):
        kit.corners(tmp_path / "absent.toml")
    with pytest.raises(kit.KitError, match="no corner named"):
        kit.corner("ff")


def test_a_kit_header_without_a_threshold_fails(tmp_path):
    source = kit.kit_liberty(kit.corner("tt"))
    text = source.read_text().split("  cell (", 1)[0]
    folder = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    folder.mkdir(parents=True)
    (folder / source.name).write_text(text.replace("slew_upper_threshold_pct_rise", "slew_upper_rise"))
    with pytest.raises(kit.KitError, match="slew_upper_threshold_pct_rise"):
        kit.conventions(kit.corner("tt"), root=tmp_path)


# ------------------------------------------------------------------------------
# ngspice runner
# ------------------------------------------------------------------------------

def test_records_are_read():
    lines = ["Circuit: x", "RESULT row=1 column=2 k_d1=1.5E-11", "ngspice-45 done"]
    assert spice.parse(lines) == [{"row": 1.0, "column": 2.0, "k_d1": 1.5e-11}]


@pytest.mark.parametrize("line, message", [
    ("RESULT k_d1=", "never crossed"),
    ("RESULT k_d1=nan", "nan"),
    ("RESULT k_d1 1.0", "cannot read"),
    ("RESULT", "empty record"),
    ("Error: measure  k_d2  trig(TRIG) : out of interval", "never crossed"),
    ("doAnalyses: TRAN:  Timestep too small; time = 6.5e-09", "Timestep too small"),
])
def test_a_failed_run_fails(line, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse(["RESULT k_d1=1", line])


DECK = """* runner test
.param vdd=1.2
v1 a 0 {vdd}
r1 a 0 1k
.control
op
let current = -i(v1)
echo "RESULT current=$&current"
quit
.endc
.end
"""


def test_core_seconds_agree_with_the_operating_system(tmp_path):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = spice.run(tmp_path, DECK, expect=1)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    measured = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    assert result.records[0]["current"] == pytest.approx(1.2e-3)
    assert result.core_seconds > 0
    assert result.core_seconds == pytest.approx(measured, abs=0.02)


def test_a_deck_error_and_a_wrong_count_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="2 expected"):
        spice.run(tmp_path / "count", DECK, expect=2)
    broken = DECK.replace("r1 a 0 1k", "x1 a 0 nosuchcell")
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path / "broken", broken, expect=1)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "NGSPICE", "nokit-ngspice")
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(tmp_path, DECK)


# ------------------------------------------------------------------------------
# Arcs and states
# ------------------------------------------------------------------------------

def arcs_of(name):
    return {arc.name: arc for arc in logic.arcs(logic.cell(MODULES[name]))}


def test_inverter_has_one_negative_arc():
    found = arcs_of("tl_inv_1")
    assert list(found) == ["A_Y_negative"]
    assert found["A_Y_negative"].when == ""


def test_mux4_select_arcs_carry_both_senses_with_conditions():
    found = arcs_of("tl_mux4_1")
    assert sorted(found) == sorted(["A0_X_positive", "A1_X_positive", "A2_X_positive", "A3_X_positive",
                                    "S0_X_positive", "S0_X_negative", "S1_X_positive", "S1_X_negative"])
    assert found["S0_X_positive"].when == "!A2&A3&S1|!A0&A1&!S1"
    assert found["S1_X_negative"].when == "A1&!A3&S0|A0&!A2&!S0"
    assert len(found["A0_X_positive"].states) == 8
    assert all(state["inputs"]["S0"] == 0 and state["inputs"]["S1"] == 0
               for state in found["A0_X_positive"].states)


def test_latch_arcs_and_leakage_states():
    found = arcs_of("tl_cfglat_1")
    assert [(arc.kind, arc.sense) for arc in found.values()] == [
        ("combinational", "positive_unate"), ("rising_edge", "non_unate")]
    cell = logic.cell(MODULES["tl_cfglat_1"])
    whens = [logic.state_when(cell, state) for state in logic.leakage_states(cell)]
    assert whens == ["!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE&!Q", "D&!GATE&!Q", "D&!GATE&Q", "D&GATE&Q"]


def test_cover_is_exact():
    names = ["A", "B", "C"]
    states = [state for state in logic.assignments(names) if (state["A"] and not state["B"]) or state["C"]]
    cubes = logic.cover(states, names)
    covered = [state for state in logic.assignments(names)
               if any(all(state[name] == level for name, level in cube.items()) for cube in cubes)]
    assert covered == states
    assert logic.when_text(states, names) in ("C|A&!B", "A&!B|C")


@pytest.mark.parametrize("function", ["A +", "A & (B", "A $ B", "Z"])
def test_a_garbled_function_fails(function):
    with pytest.raises((logic.LogicError, SyntaxError)):
        predicate = logic.compile_function(function, ["A", "B"])
        predicate({"A": 1, "B": 0})


# ------------------------------------------------------------------------------
# Liberty writer
# ------------------------------------------------------------------------------

def test_area_is_read_from_the_lef(tmp_path):
    assert liberty.area(ROOT / "lef" / "tl_inv_1.lef") == pytest.approx(1.92 * 2.1)
    path = tmp_path / "x.lef"
    path.write_text("MACRO x\n  SIZE 1 BY 2 ;\n  SIZE 1 BY 2 ;\n")
    with pytest.raises(liberty.LibertyError, match="one SIZE"):
        liberty.area(path)
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.area(tmp_path / "absent.lef")


def test_a_table_of_the_wrong_shape_or_value_fails():
    writer = liberty.Writer()
    with pytest.raises(liberty.LibertyError, match="shape"):
        writer.table("cell_rise", liberty.DELAY, [[1.0, 2.0]], [0.1], [0.1, 0.2, 0.3])
    with pytest.raises(liberty.LibertyError, match="finite"):
        writer.table("cell_rise", liberty.DELAY, [[float("nan")]], [0.1], [0.1])


def test_the_command_fails_on_a_missing_netlist(tmp_path, capsys):
    status = main(["tl_inv_1", "--corner", "tt", "--extracted", str(tmp_path / "absent"),
                   "--lef", str(ROOT / "lef"), "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")])
    assert status == 1
    assert "extracted netlist of tl_inv_1 is missing" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_cells_without_pins_are_kept_out_of_use(tmp_path):
    status = main(["tl_fill_1", "tl_tap_1", "--corner", "tt", "--extracted", str(tmp_path / "absent"),
                   "--lef", str(ROOT / "lef"), "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")])
    assert status == 0
    library = tarn.liberty.read(tmp_path / "lib" / "tarn_lattice_tt_1p20V_25C.lib")
    filler, tap = library.child("cell", "tl_fill_1"), library.child("cell", "tl_tap_1")

    # one site of 0.48 by 2.10 um, and two
    assert float(filler.get("area")) == pytest.approx(0.48 * 2.10)
    assert float(tap.get("area")) == pytest.approx(0.96 * 2.10)
    for cell in (filler, tap):
        assert cell.get("dont_touch") == "true" and cell.get("dont_use") == "true"
        assert cell.children("pin") == [] and cell.get("cell_leakage_power") is None
    assert filler.get("is_filler_cell") == "true"
    assert tap.get("is_filler_cell") is None


def test_a_cell_without_pins_needs_its_lef(tmp_path, capsys):
    status = main(["tl_fill_1", "--corner", "tt", "--lef", str(tmp_path / "absent"),
                   "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")])
    assert status == 1
    assert "tl_fill_1.lef: LEF abstract is missing" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_the_command_fails_on_an_unknown_cell(tmp_path, capsys):
    assert main(["tl_nokit_1", "--out", str(tmp_path)]) == 1
    assert "no cell named tl_nokit_1" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Workers
# ------------------------------------------------------------------------------

def test_workers_are_the_cores_the_process_may_run_on(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 3}, raising=False)
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    assert cores() == 2


def test_workers_fall_back_to_the_core_count(monkeypatch):
    monkeypatch.delattr(os, "sched_getaffinity", raising=False)
    monkeypatch.setattr(os, "cpu_count", lambda: 5)
    assert cores() == 5
    monkeypatch.setattr(os, "cpu_count", lambda: None)
    assert cores() == 1


def test_workers_follow_an_affinity_mask():
    script = ("import os; os.sched_setaffinity(0, {min(os.sched_getaffinity(0))}); "
              "from tarn.characterise.__main__ import cores; print(cores())")
    found = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, check=True)
    assert found.stdout.strip() == "1"


def test_the_command_runs_on_the_allowed_cores(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {1, 2, 5}, raising=False)
    status = main(["tl_fill_1", "--corner", "tt", "--lef", str(ROOT / "lef"),
                   "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")])
    assert status == 0
    assert capsys.readouterr().out.rstrip().endswith("on 3 workers")
