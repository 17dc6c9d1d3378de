# ==============================================================================
# tests/test_gdsmerge.py : one library GDS with unique subcell names
# ==============================================================================

from pathlib import Path

import klayout.db as db
import pytest

from tarn import gdsmerge
from tarn.build import build_cell, write

METAL1 = (8, 0)
METAL2 = (10, 0)


def cell_file(folder, top, children=(), dbu=0.001):
    """A GDS whose top holds one box of its own and one instance of each child."""
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(top)
    cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    for index, (name, width) in enumerate(children):
        child = layout.create_cell(name)
        child.shapes(layout.layer(*METAL2)).insert(db.DBox(0, 0, width, 0.5))
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, 2 + index)))
    path = Path(folder) / f"{top}.gds"
    layout.write(str(path))
    return path


def flat(layout, name):
    """Every shape under a cell, by layer, in database units."""
    cell = layout.cell(name)
    return {(info.layer, info.datatype): db.Region(cell.begin_shapes_rec(index))
            for index, info in zip(layout.layer_indexes(), layout.layer_infos())
            if not db.Region(cell.begin_shapes_rec(index)).is_empty()}


def same(first, second):
    return first.keys() == second.keys() and all((first[key] ^ second[key]).is_empty() for key in first)


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def names(layout):
    return sorted(cell.name for cell in layout.each_cell())


# ------------------------------------------------------------------------------
# Renaming
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("tl_a", "tl_b"), ("tl_b", "tl_a")])
def test_same_subcell_in_two_files_is_renamed_in_both(tmp_path, order):
    paths = {"tl_a": cell_file(tmp_path, "tl_a", [("frame", 1.0)]),
             "tl_b": cell_file(tmp_path, "tl_b", [("frame", 3.0)])}
    merged, renamed = gdsmerge.merge({name: paths[name] for name in order})
    assert names(merged) == ["tl_a", "tl_a__frame", "tl_b", "tl_b__frame"]
    assert sorted(renamed) == [("tl_a", "frame", "tl_a__frame"), ("tl_b", "frame", "tl_b__frame")]
    for name, path in paths.items():
        assert same(flat(merged, name), flat(read(path), name))


def test_written_file_keeps_both_frames(tmp_path):
    """Read back as one file, the two frames stay apart, unlike two files read in turn."""
    paths = {"tl_a": cell_file(tmp_path, "tl_a", [("frame", 1.0)]),
             "tl_b": cell_file(tmp_path, "tl_b", [("frame", 3.0)])}
    merged, _ = gdsmerge.merge(paths)
    gdsmerge.write(merged, tmp_path / "library.gds")
    back = read(tmp_path / "library.gds")

    naive = db.Layout()
    for path in paths.values():
        naive.read(str(path))
    assert not same(flat(naive, "tl_a"), flat(read(paths["tl_a"]), "tl_a"))
    for name, path in paths.items():
        assert same(flat(back, name), flat(read(path), name))


def test_subcell_named_like_another_top_is_renamed(tmp_path):
    paths = {"tl_a": cell_file(tmp_path, "tl_a"),
             "tl_b": cell_file(tmp_path, "tl_b", [("tl_a", 2.0)])}
    merged, renamed = gdsmerge.merge(paths)
    assert renamed == [("tl_b", "tl_a", "tl_b__tl_a")]
    assert same(flat(merged, "tl_a"), flat(read(paths["tl_a"]), "tl_a"))
    assert same(flat(merged, "tl_b"), flat(read(paths["tl_b"]), "tl_b"))


def test_new_name_that_is_taken_gets_a_count(tmp_path):
    paths = {"tl_a": cell_file(tmp_path, "tl_a", [("frame", 1.0)]),
             "tl_b": cell_file(tmp_path, "tl_b", [("frame", 2.0)]),
             "tl_c": cell_file(tmp_path, "tl_c", [("tl_a__frame", 3.0)])}
    merged, renamed = gdsmerge.merge(paths)
    assert ("tl_a", "frame", "tl_a__frame_2") in renamed
    assert len(set(names(merged))) == len(names(merged))
    for name, path in paths.items():
        assert same(flat(merged, name), flat(read(path), name))


def test_unique_subcells_keep_their_names(tmp_path):
    paths = {"tl_a": cell_file(tmp_path, "tl_a", [("tl_a_frame", 1.0)]),
             "tl_b": cell_file(tmp_path, "tl_b", [("tl_b_frame", 2.0)])}
    merged, renamed = gdsmerge.merge(paths)
    assert renamed == []
    assert names(merged) == ["tl_a", "tl_a_frame", "tl_b", "tl_b_frame"]


def test_library_cells_merge_as_drawn(tmp_path):
    cells = ["tl_inv_1", "tl_tap_1", "tl_cfglat_1", "tl_mux4_1"]
    paths = {}
    for name in cells:
        paths[name] = tmp_path / f"{name}.gds"
        write(build_cell(name), paths[name])
    merged, _ = gdsmerge.merge(paths)
    assert len(set(names(merged))) == len(names(merged))
    for name in cells:
        assert same(flat(merged, name), flat(read(paths[name]), name))


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(gdsmerge.MergeError, match="layout of tl_a not found"):
        gdsmerge.merge({"tl_a": tmp_path / "tl_a.gds"})


def test_garbled_file(tmp_path):
    path = tmp_path / "tl_a.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 8)
    with pytest.raises(gdsmerge.MergeError, match="cannot be read as GDS"):
        gdsmerge.merge({"tl_a": path})


def test_top_cell_of_another_name(tmp_path):
    path = cell_file(tmp_path, "tl_other")
    with pytest.raises(gdsmerge.MergeError, match="top cell must be tl_a alone, found tl_other"):
        gdsmerge.merge({"tl_a": path})


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    layout.create_cell("tl_a")
    layout.create_cell("stray")
    path = tmp_path / "tl_a.gds"
    layout.write(str(path))
    with pytest.raises(gdsmerge.MergeError, match="top cell must be tl_a alone"):
        gdsmerge.merge({"tl_a": path})


def test_different_units(tmp_path):
    paths = {"tl_a": cell_file(tmp_path, "tl_a"), "tl_b": cell_file(tmp_path, "tl_b", dbu=0.0005)}
    with pytest.raises(gdsmerge.MergeError, match="different database units"):
        gdsmerge.merge(paths)


def test_no_cells():
    with pytest.raises(gdsmerge.MergeError, match="no cell"):
        gdsmerge.merge({})


def test_command_line(tmp_path, capsys):
    cell_file(tmp_path, "tl_a", [("frame", 1.0)])
    cell_file(tmp_path, "tl_b", [("frame", 2.0)])
    out = tmp_path / "merged" / "library.gds"
    assert gdsmerge.main(["--gds", str(tmp_path), "--out", str(out), "tl_a", "tl_b"]) == 0
    assert "2 subcells renamed" in capsys.readouterr().out
    assert names(read(out)) == ["tl_a", "tl_a__frame", "tl_b", "tl_b__frame"]

    assert gdsmerge.main(["--gds", str(tmp_path), "--out", str(out), "tl_a", "tl_missing"]) == 1
    assert "layout of tl_missing not found" in capsys.readouterr().err
