# ==============================================================================
# tests/test_height.py : row height decision from the study builds
# ==============================================================================

import json
import re

import pytest

from tarn import height
from tarn.height import CELLS, CHECKS, HEIGHTS, StudyError, decide, main, read_drawing
from tarn.template import TRACKS

PINS = {"tl_cfglat_1": ("D", "GATE", "Q"), "tl_mux4_1": ("A0", "A1", "A2", "A3", "S0", "S1", "X")}


def write_run(folder, tracks, widths, failing=(), hits=None, skip_check=None):
    """One study height: a report, a hit-point listing and a LEF a cell."""
    where = folder / str(tracks)
    (where / "signoff").mkdir(parents=True)
    (where / "lef").mkdir()
    checks = {}
    for check in CHECKS:
        if check == skip_check:
            continue
        if check == "abutment":
            names = [f"rows_{tracks * 0.42:.2f}um"]
        else:
            names = [cell for cell in CELLS] + ["tl_tap_1"]
        checks[check] = {"status": "pass", "items": [
            {"name": name, "status": "fail" if (check, name) in failing else "pass"} for name in names]}
    (where / "signoff" / "report.json").write_text(json.dumps({"checks": checks}))
    lines = []
    for cell in CELLS:
        for pin in PINS[cell]:
            count = (hits or {}).get((cell, pin), 2)
            lines.append(f"{cell}  {pin}  {count}  {'pass' if count >= 2 else 'fail'}")
    (where / "access.txt").write_text("\n".join(lines) + "\n")
    for cell, width in widths.items():
        (where / "lef" / f"{cell}.lef").write_text(f"MACRO {cell}\n  CLASS CORE ;\n  SIZE {width} BY {tracks * 0.42:.2f} ;\nEND {cell}\n")
    return folder


def drawings(folder):
    return [read_drawing(folder, tracks, cell) for tracks in (5, 6) for cell in CELLS]


def study(tmp_path, five_width, six_width, five=None, six=None):
    """The MUX4 of each height at its width, with a fault or two of each height."""
    write_run(tmp_path, 5, {"tl_cfglat_1": 5.76, "tl_mux4_1": five_width}, **(five or {}))
    write_run(tmp_path, 6, {"tl_cfglat_1": 5.76, "tl_mux4_1": six_width}, **(six or {}))
    return drawings(tmp_path)


# ------------------------------------------------------------------------------
# Decision
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("five, six, chosen", [
    (12.0, 11.0, 5),    # 25.2 um2 against 27.72 um2
    (12.0, 10.0, 6),    # 25.2 um2 against 25.2 um2, the taller on a tie
    (12.0, 9.96, 6),    # 25.2 um2 against 25.0992 um2
    (11.04, 9.6, 5),    # 23.184 um2 against 24.192 um2
])
def test_smaller_mux4_decides(tmp_path, five, six, chosen):
    assert decide(study(tmp_path, five, six)) == chosen


def test_unequal_areas_in_both_orders(tmp_path):
    assert decide(study(tmp_path / "a", 11.04, 11.04)) == 5
    assert decide(study(tmp_path / "b", 14.4, 9.6)) == 6


@pytest.mark.parametrize("five", [
    {"failing": {("drc", "tl_mux4_1")}},
    {"failing": {("lvs", "tl_cfglat_1")}},
    {"failing": {("abutment", "rows_2.10um")}},
    {"failing": {("lef", "tl_mux4_1")}},
    {"hits": {("tl_cfglat_1", "GATE"): 1}},
    {"hits": {("tl_mux4_1", "S1"): 0}},
])
def test_a_fault_at_five_leaves_six(tmp_path, five):
    assert decide(study(tmp_path, 9.0, 12.0, five=five)) == 6


def test_abutment_item_of_another_cell_is_its_own(tmp_path):
    write_run(tmp_path, 5, {"tl_cfglat_1": 5.76, "tl_mux4_1": 9.0}, failing={("abutment", "rows_2.10um")})
    path = tmp_path / "5" / "signoff" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["abutment"]["items"] = [{"name": "rows_2.10um", "status": "pass"},
                                             {"name": "tl_mux4_1", "status": "error"}]
    path.write_text(json.dumps(report))
    assert read_drawing(tmp_path, 5, "tl_cfglat_1").clean
    assert read_drawing(tmp_path, 5, "tl_mux4_1").faults == ("abutment tl_mux4_1: error",)


def test_nothing_clean_is_no_decision(tmp_path):
    found = study(tmp_path, 9.0, 12.0, five={"failing": {("drc", "tl_mux4_1")}},
                  six={"hits": {("tl_mux4_1", "X"): 1}})
    with pytest.raises(StudyError, match="no height has a clean MUX4"):
        decide(found)


def test_faults_are_named(tmp_path):
    found = study(tmp_path, 9.0, 12.0, five={"failing": {("drc", "tl_mux4_1")}, "hits": {("tl_mux4_1", "S1"): 1}})
    mux = next(drawing for drawing in found if drawing.tracks == 5 and drawing.cell == "tl_mux4_1")
    assert mux.faults == ("drc tl_mux4_1: fail", "pin S1 has 1 hit-points")
    assert (mux.area, mux.drawn_area) == (18.9, 21.6)


# ------------------------------------------------------------------------------
# Missing and garbled study folders
# ------------------------------------------------------------------------------

def test_missing_report(tmp_path):
    write_run(tmp_path, 5, {"tl_cfglat_1": 5.76, "tl_mux4_1": 9.0})
    (tmp_path / "5" / "signoff" / "report.json").unlink()
    with pytest.raises(StudyError, match="no sign-off report"):
        drawings(tmp_path)


def test_check_not_run(tmp_path):
    write_run(tmp_path, 5, {"tl_cfglat_1": 5.76, "tl_mux4_1": 9.0}, skip_check="lef")
    with pytest.raises(StudyError, match="check lef was not run"):
        read_drawing(tmp_path, 5, "tl_mux4_1")


def test_garbled_report(tmp_path):
    write_run(tmp_path, 5, {"tl_cfglat_1": 5.76, "tl_mux4_1": 9.0})
    (tmp_path / "5" / "signoff" / "report.json").write_text("{\"checks\": ")
    with pytest.raises(StudyError, match="cannot be read"):
        read_drawing(tmp_path, 5, "tl_mux4_1")


def test_cell_missing_from_a_check(tmp_path):
    write_run(tmp_path, 5, {"tl_cfglat_1": 5.76, "tl_mux4_1": 9.0})
    path = tmp_path / "5" / "signoff" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["lvs"]["items"] = [item for item in report["checks"]["lvs"]["items"]
                                        if item["name"] != "tl_mux4_1"]
    path.write_text(json.dumps(report))
    assert read_drawing(tmp_path, 5, "tl_mux4_1").faults == ("lvs has no item for tl_mux4_1",)


def test_garbled_access_line(tmp_path):
    write_run(tmp_path, 5, {"tl_cfglat_1": 5.76, "tl_mux4_1": 9.0})
    with (tmp_path / "5" / "access.txt").open("a") as listing:
        listing.write("tl_mux4_1 X two pass\n")
    with pytest.raises(StudyError, match=re.escape("cannot read 'tl_mux4_1 X two pass'")):
        read_drawing(tmp_path, 5, "tl_mux4_1")


def test_cell_missing_from_the_access_listing(tmp_path):
    write_run(tmp_path, 5, {"tl_cfglat_1": 5.76, "tl_mux4_1": 9.0})
    path = tmp_path / "5" / "access.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "mux4" not in line))
    with pytest.raises(StudyError, match="no line for tl_mux4_1"):
        read_drawing(tmp_path, 5, "tl_mux4_1")


def test_lef_without_size(tmp_path):
    write_run(tmp_path, 5, {"tl_cfglat_1": 5.76, "tl_mux4_1": 9.0})
    (tmp_path / "5" / "lef" / "tl_mux4_1.lef").write_text("MACRO tl_mux4_1\nEND tl_mux4_1\n")
    with pytest.raises(StudyError, match="no SIZE of MACRO tl_mux4_1"):
        read_drawing(tmp_path, 5, "tl_mux4_1")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

# MUX4 widths at five and six tracks that make each height win, the line that
# announces it, and the table row of the height that loses
WINNERS = {
    5: ((9.0, 12.0), "height: 5 tracks (2.10 um), by the smaller tl_mux4_1",
        r"^tl_mux4_1 +6 +12\.00 +30\.2400 +33\.8400  clean$"),
    6: ((14.4, 9.6), "height: 6 tracks (2.52 um), by the smaller tl_mux4_1",
        r"^tl_mux4_1 +5 +14\.40 +30\.2400 +34\.5600  clean$"),
}


def other_height():
    assert TRACKS in HEIGHTS, f"the library's {TRACKS} tracks are not a height of the study"
    return next(tracks for tracks in HEIGHTS if tracks != TRACKS)


def test_command_fails_when_the_study_disagrees_with_the_template(tmp_path, capsys):
    other = other_height()
    study(tmp_path, *WINNERS[other][0])
    assert main([str(tmp_path)]) == 1
    assert f"the study chooses {other} tracks but the template is fixed at {TRACKS}" in capsys.readouterr().err


def test_command_prints_the_table(tmp_path, capsys):
    widths, chosen, loser = WINNERS[TRACKS]
    study(tmp_path, *widths)
    assert main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert chosen in out
    assert re.search(loser, out, re.M)


@pytest.mark.parametrize("fixed", HEIGHTS)
def test_command_holds_the_template_of_either_height(tmp_path, capsys, monkeypatch, fixed):
    monkeypatch.setattr(height, "TRACKS", fixed)
    for tracks in HEIGHTS:
        study(tmp_path / str(tracks), *WINNERS[tracks][0])
        assert main([str(tmp_path / str(tracks))]) == (0 if tracks == fixed else 1)
        captured = capsys.readouterr()
        assert WINNERS[tracks][1] in captured.out
        disagrees = f"the study chooses {tracks} tracks but the template is fixed at {fixed}"
        assert (disagrees in captured.err) == (tracks != fixed)


def test_command_fails_on_a_missing_folder(tmp_path, capsys):
    assert main([str(tmp_path / "absent")]) == 1
    assert "no sign-off report" in capsys.readouterr().err
