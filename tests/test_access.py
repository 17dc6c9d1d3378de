# ==============================================================================
# tests/test_access.py : hit-point count by OpenROAD pin access
# ==============================================================================

import shutil
import stat
from pathlib import Path

import pytest

from tarn import access

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "access"
LEF = ROOT / "lef"


# ------------------------------------------------------------------------------
# Running the count
# ------------------------------------------------------------------------------

def lef_folder(tmp_path, *cells):
    """Site LEF and the named case LEFs in one folder."""
    folder = tmp_path / "lef"
    folder.mkdir(exist_ok=True)
    shutil.copy(LEF / "tarn_site.lef", folder)
    for cell in cells:
        shutil.copy(CASES / f"{cell}.lef", folder)
    return folder


def run(tmp_path, capsys, cells, folder=None, extra=()):
    """Exit status, stdout rows split in words and stderr."""
    folder = folder or lef_folder(tmp_path, *cells)
    argv = ["--lef", str(folder), "--out", str(tmp_path / "access"), *extra, *cells]
    status = access.main(argv)
    captured = capsys.readouterr()
    rows = [line.split() for line in captured.out.splitlines()]
    return status, rows, captured.err


def counted(tmp_path, cell, folder=None):
    folder = folder or lef_folder(tmp_path, cell)
    tech = access.kit_tech()
    return {result.pin: result for result in access.check_cell(cell, folder, tmp_path / "access", tech)}


def fake_tool(tmp_path, body):
    """A stand-in for openroad that runs the shell lines given."""
    path = tmp_path / "fake_openroad"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


# ------------------------------------------------------------------------------
# Cells of the library
# ------------------------------------------------------------------------------

def test_inverter_by_hand(tmp_path, capsys):
    # tl_inv_1 is four sites (1.92 um) wide and one five-track row (2.10 um)
    # high. It is placed at x 0.96 um, two sites into a row whose origin is
    # (0, 0), so its column centres sit on the Metal2 tracks at 0.24 + 0.48 k
    # um. Pin A (x 0.14 to 0.34) is centred on column 0 at 0.24 um and pin Y
    # (x 1.10 to 1.30) on column 2 at 1.20 um. Both run from y 0.69 to 1.41 um.
    # The row holds the Metal3 tracks at 0.42 k um for k = 0 to 5, and those
    # inside that span are 0.84 um (k = 2) and 1.26 um (k = 3), because 0.42
    # lies below 0.69 and 1.68 above 1.41. Each pin therefore has two
    # hit-points and passes.
    text = (LEF / "tl_inv_1.lef").read_text()
    assert "  SIZE 1.92 BY 2.1 ;\n" in text
    assert "RECT 0.14 0.69 0.34 1.41 ;" in text
    assert "RECT 1.1 0.69 1.3 1.41 ;" in text

    status, rows, error = run(tmp_path, capsys, ["tl_inv_1"], folder=LEF)
    assert status == 0, error
    assert rows == [["tl_inv_1", "A", "2", "pass"], ["tl_inv_1", "Y", "2", "pass"]]

    results = counted(tmp_path, "tl_inv_1", folder=LEF)
    assert sorted(results) == ["A", "Y"]
    assert results["A"].hits == [(0.24, 0.84), (0.24, 1.26)]
    assert results["Y"].hits == [(1.2, 0.84), (1.2, 1.26)]


def test_inverter_run_folder(tmp_path, capsys):
    run(tmp_path, capsys, ["tl_inv_1"], folder=LEF)
    folder = tmp_path / "access" / "tl_inv_1"
    assert "ACCESS end" in (folder / "openroad.log").read_text()
    assert "pin_access" in (folder / "access.tcl").read_text()
    assert "A hits (0.24, 0.84) (0.24, 1.26)" in (folder / "hits.txt").read_text()


def test_tap_has_only_power_pins(tmp_path, capsys):
    status, rows, error = run(tmp_path, capsys, ["tl_tap_1"], folder=LEF)
    assert status == 0, error
    assert rows == [["tl_tap_1", "-", "-", "no", "signal", "pins"]]


def test_power_pins_not_counted(tmp_path, capsys):
    status, rows, _ = run(tmp_path, capsys, ["access_full_1"])
    assert status == 0
    assert [row[1] for row in rows] == ["A", "Y"]


# ------------------------------------------------------------------------------
# Pins around the limit of two
# ------------------------------------------------------------------------------

def test_one_crossing_fails(tmp_path, capsys):
    # A runs from 0.69 to 0.99 um and crosses the track at 0.84 um only
    status, rows, _ = run(tmp_path, capsys, ["access_short_1"])
    assert status == 1
    assert rows == [["access_short_1", "A", "1", "fail"], ["access_short_1", "Y", "2", "pass"]]


def test_off_grid_points_not_counted(tmp_path):
    # A runs from 0.60 to 1.10 um, across the track at 0.84 um only.
    # OpenROAD adds access points between the tracks, which a raw count
    # would take as a second hit-point.
    results = counted(tmp_path, "access_offgrid_1")
    assert results["A"].hits == [(0.24, 0.84)]
    assert len(results["A"].hits) + len(results["A"].others) >= 2
    assert all(y not in (0.42, 0.84, 1.26) for _, y in results["A"].others)
    assert not results["A"].passed


def test_ends_on_tracks_passes(tmp_path, capsys):
    # A runs from 0.84 to 1.26 um, both ends on a track
    status, rows, _ = run(tmp_path, capsys, ["access_edge_1"])
    assert status == 0
    assert rows[0] == ["access_edge_1", "A", "2", "pass"]


def test_five_nm_short_fails(tmp_path, capsys):
    # A runs from 0.845 to 1.26 um and misses the track at 0.84 um
    status, rows, _ = run(tmp_path, capsys, ["access_edge_2"])
    assert status == 1
    assert rows[0] == ["access_edge_2", "A", "1", "fail"]


def test_pin_between_columns_fails(tmp_path):
    # A is centred at x 0.48 um, halfway between the tracks at 0.24 and 0.72 um
    results = counted(tmp_path, "access_column_1")
    assert results["A"].hits == []
    assert results["A"].others
    assert {x for x, _ in results["A"].others} == {0.48}


@pytest.mark.parametrize("cell, failing", [("access_mixed_1", "A"), ("access_mixed_2", "Y")])
def test_short_pin_in_either_place(tmp_path, capsys, cell, failing):
    status, rows, _ = run(tmp_path, capsys, [cell])
    assert status == 1
    verdicts = {row[1]: (row[2], row[3]) for row in rows}
    assert verdicts[failing] == ("1", "fail")
    assert [verdict for pin, verdict in verdicts.items() if pin != failing] == [("2", "pass")]


@pytest.mark.parametrize("cells", [["access_full_1", "access_short_1"], ["access_short_1", "access_full_1"]])
def test_failing_cell_in_either_order(tmp_path, capsys, cells):
    status, rows, _ = run(tmp_path, capsys, cells)
    assert status == 1
    assert {row[0] for row in rows} == set(cells)


# ------------------------------------------------------------------------------
# Cell height against the site
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("height", ["2.52", "2.105", "2.095"])
def test_cell_off_the_site_height(tmp_path, capsys, height):
    # the six-track height, and 5 nm either side of the five-track site
    folder = lef_folder(tmp_path)
    text = (CASES / "access_full_1.lef").read_text()
    assert "  SIZE 0.96 BY 2.1 ;\n" in text
    (folder / "access_full_1.lef").write_text(text.replace("SIZE 0.96 BY 2.1 ;", f"SIZE 0.96 BY {height} ;"))
    status, rows, error = run(tmp_path, capsys, ["access_full_1"], folder=folder)
    expect_failure(status, rows, error, "access_full_1",
                   f"access_full_1 is {height} um high, not the site height of 2.1 um")


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def expect_failure(status, rows, error, cell, message):
    assert status == 1
    assert rows == [[cell, "-", "-", "fail"]]
    assert message in error, error


def test_missing_lef(tmp_path, capsys):
    folder = lef_folder(tmp_path)
    status, rows, error = run(tmp_path, capsys, ["access_absent_1"], folder=folder)
    expect_failure(status, rows, error, "access_absent_1", f"LEF {folder / 'access_absent_1.lef'} is missing")


def test_missing_site_lef(tmp_path, capsys):
    folder = lef_folder(tmp_path, "access_full_1")
    (folder / "tarn_site.lef").unlink()
    status, rows, error = run(tmp_path, capsys, ["access_full_1"], folder=folder)
    expect_failure(status, rows, error, "access_full_1", "site LEF")


def test_missing_technology_lef(tmp_path, capsys):
    status, rows, error = run(tmp_path, capsys, ["access_full_1"], extra=["--tech", str(tmp_path / "tech.lef")])
    expect_failure(status, rows, error, "access_full_1", f"technology LEF {tmp_path / 'tech.lef'} is missing")


def test_wrong_kit(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    status, rows, error = run(tmp_path, capsys, ["access_full_1"])
    assert status == 1
    assert rows == []
    assert "technology LEF not found" in error


def test_garbled_lef(tmp_path, capsys):
    status, rows, error = run(tmp_path, capsys, ["access_garbled_1"])
    expect_failure(status, rows, error, "access_garbled_1", "Lef parser has encountered an error")
    assert "on token zz" in error


def test_cell_missing_from_lef(tmp_path, capsys):
    status, rows, error = run(tmp_path, capsys, ["access_misnamed_1"])
    expect_failure(status, rows, error, "access_misnamed_1", "no MACRO access_misnamed_1 in")


# ------------------------------------------------------------------------------
# Tool failures
# ------------------------------------------------------------------------------

def test_missing_tool(tmp_path, capsys):
    status, rows, error = run(tmp_path, capsys, ["access_full_1"], extra=["--openroad", "nokit-openroad"])
    expect_failure(status, rows, error, "access_full_1", "nokit-openroad is not on the PATH")


def test_crash_by_signal(tmp_path, capsys):
    tool = fake_tool(tmp_path, "echo 'ACCESS units 1000'\nkill -SEGV $$")
    status, rows, error = run(tmp_path, capsys, ["access_full_1"], extra=["--openroad", tool])
    expect_failure(status, rows, error, "access_full_1", "was killed by signal 11")


def test_crash_caught_by_openroad(tmp_path, capsys):
    tool = fake_tool(tmp_path, "echo 'ACCESS units 1000'\necho 'Signal 11 received'\nexit 1")
    status, rows, error = run(tmp_path, capsys, ["access_full_1"], extra=["--openroad", tool])
    expect_failure(status, rows, error, "access_full_1", "OpenROAD crashed (Signal 11 received)")


def test_silent_failure(tmp_path, capsys):
    tool = fake_tool(tmp_path, "exit 3")
    status, rows, error = run(tmp_path, capsys, ["access_full_1"], extra=["--openroad", tool])
    expect_failure(status, rows, error, "access_full_1", "exited with status 3")


def test_empty_output(tmp_path, capsys):
    tool = fake_tool(tmp_path, "exit 0")
    status, rows, error = run(tmp_path, capsys, ["access_full_1"], extra=["--openroad", tool])
    expect_failure(status, rows, error, "access_full_1", "OpenROAD output lacks ACCESS units, ACCESS site, ACCESS master, ACCESS instance")


def test_time_out(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(access, "TIMEOUT", 1)
    tool = fake_tool(tmp_path, "exec sleep 30")
    status, rows, error = run(tmp_path, capsys, ["access_full_1"], extra=["--openroad", tool])
    expect_failure(status, rows, error, "access_full_1", "did not finish within 1 s")


# ------------------------------------------------------------------------------
# Parsing the real output of tl_inv_1
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def output(tmp_path_factory):
    out = tmp_path_factory.mktemp("access")
    access.check_cell("tl_inv_1", LEF, out, access.kit_tech())
    return (out / "tl_inv_1" / "openroad.log").read_text()


def results(text, expected=None):
    report = access.parse(text)
    access.check_setup(report, "tl_inv_1")
    found = access.count(report, "tl_inv_1", expected or access.lef_pins(LEF / "tl_inv_1.lef", "tl_inv_1"))
    return {result.pin: result for result in found}


def without(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start))


def test_output_parses(output):
    found = results(output)
    assert [len(found[pin].hits) for pin in ("A", "Y")] == [2, 2]


@pytest.mark.parametrize("start, message", [
    ("ACCESS end", "OpenROAD output lacks ACCESS end"),
    ("ACCESS units", "OpenROAD output lacks ACCESS units"),
    ("ACCESS tracks Metal3", "OpenROAD output lacks ACCESS tracks Metal3"),
    ("ACCESS layer Metal2", "OpenROAD output lacks ACCESS layer Metal2"),
    ("[INFO DRT-0166]", "lacks the pin access summary \\(DRT-0166\\)"),
])
def test_missing_line(output, start, message):
    with pytest.raises(access.AccessError, match=message):
        results(without(output, start))


def test_missing_pin(output):
    text = without(output, "ACCESS pin VDD")
    with pytest.raises(access.AccessError, match="OpenROAD reported 3 of the 4 pins of tl_inv_1"):
        results(text)


def test_pin_not_reported(output):
    report = access.parse(output)
    del report.pins["Y"]
    expected = access.lef_pins(LEF / "tl_inv_1.lef", "tl_inv_1")
    with pytest.raises(access.AccessError, match="OpenROAD did not report pin Y of tl_inv_1"):
        access.count(report, "tl_inv_1", expected)


def test_pin_not_in_lef(output):
    expected = access.lef_pins(LEF / "tl_inv_1.lef", "tl_inv_1")
    del expected["A"]
    with pytest.raises(access.AccessError, match="OpenROAD reported pin A, which the LEF of tl_inv_1 does not have"):
        results(output, expected)


def test_point_of_unknown_pin(output):
    text = output.replace("ACCESS end", "ACCESS point B 240 840 Metal2 1\nACCESS end")
    with pytest.raises(access.AccessError, match="names pin B, which it did not report"):
        results(text)


@pytest.mark.parametrize("old, new, message", [
    ("ACCESS point A 240 840 Metal2 1", "ACCESS point A 240 eight Metal2 1", "not an integer"),
    ("ACCESS point A 240 840 Metal2 1", "ACCESS point A 240 840 Metal2", "cannot be parsed"),
    ("ACCESS end", "ACCESS mystery 1\nACCESS end", "cannot be parsed"),
    ("ACCESS end", "ACCESS end\nACCESS point A 240 840 Metal2 1", "follows the end"),
    ("ACCESS units", "ACCESSunits", "cannot be parsed"),
    ("ACCESS end", "[ERROR DRT-0000] made up for the test\nACCESS end", r"\[ERROR DRT-0000\]"),
])
def test_garbled_line(output, old, new, message):
    assert old in output
    with pytest.raises(access.AccessError, match=message):
        results(output.replace(old, new, 1))


def test_truncated_output(output):
    with pytest.raises(access.AccessError, match="OpenROAD output lacks"):
        results(output[: len(output) // 2])


def test_tracks_off_the_grid(output):
    # Metal3 tracks at a y offset of 0.21 um, as in the stock platform's probe
    line = next(line for line in output.splitlines() if line.startswith("ACCESS tracks Metal3"))
    words = line.split()
    words[-3] = "210"
    with pytest.raises(access.AccessError, match="not at an offset of 0 um and a pitch of 0.42 um"):
        results(output.replace(line, " ".join(words)))


def test_points_without_via_or_off_layer(output):
    # on-grid points that are planar only, or on Metal1, are no hit-points
    extra = "ACCESS point A 240 420 Metal2 0\nACCESS point A 240 1680 Metal1 1\nACCESS end"
    found = results(output.replace("ACCESS end", extra))
    assert found["A"].hits == [(0.24, 0.84), (0.24, 1.26)]
    assert (0.24, 0.42) in found["A"].others
    assert (0.24, 1.68) in found["A"].others


def test_preferred_point_checked(output):
    text = output.replace("ACCESS preferred A 240 840", "ACCESS preferred A 240 900")
    with pytest.raises(access.AccessError, match="preferred access point of A at"):
        results(text)
