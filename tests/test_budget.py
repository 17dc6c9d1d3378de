# ==============================================================================
# tests/test_budget.py : the characterisation budget check
# ==============================================================================

import pytest

from tarn.characterise import budget

HEADER = "cell,corner,processes,core_seconds\n"


def record(tmp_path, rows):
    path = tmp_path / "core_seconds.csv"
    path.write_text(HEADER + "".join(f"{row}\n" for row in rows))
    return path


def central(inverter=10.0, latch=50.0, mux=300.0):
    return [f"tl_inv_1,{corner},4,{inverter}" for corner in ("tt", "ss")] + \
           [f"tl_cfglat_1,{corner},9,{latch}" for corner in ("tt", "ss")] + \
           [f"tl_mux4_1,{corner},20,{mux}" for corner in ("tt", "ss")] + \
           [f"tl_tap_1,{corner},0,0.0" for corner in ("tt", "ss")]


def total(path):
    return sum(seconds for _, _, seconds in budget.estimate(budget.read(path)))


def test_estimate_scales_the_planned_cells(tmp_path):
    path = record(tmp_path, central())
    rows = {cell: seconds for cell, _, seconds in budget.estimate(budget.read(path))}
    assert rows["tl_mux4_1"] == pytest.approx(600)
    assert rows["tl_cfgff_1"] == pytest.approx(3.0 * 100)
    assert rows["tl_mux2_1"] == pytest.approx(0.4 * 600)
    assert rows["tl_fill_1"] == 0
    assert set(rows) == {"tl_inv_1", "tl_cfglat_1", "tl_mux4_1", "tl_tap_1"} | set(budget.PLANNED)


def test_a_library_just_over_the_budget_fails(tmp_path, capsys):
    path = record(tmp_path, central())
    base = total(path)
    # the MUX4 counts 1 + 0.4 times (its own and the MUX2's), at two corners
    step = (budget.BUDGET - base) / (2 * 1.4)
    under = record(tmp_path, central(mux=300.0 + step - 0.01))
    assert budget.main([str(under)]) == 0
    over = record(tmp_path, central(mux=300.0 + step + 0.01))
    assert budget.main([str(over)]) == 1
    assert "over 2400" in capsys.readouterr().err


def test_a_cell_characterised_at_one_corner_fails(tmp_path):
    path = record(tmp_path, central()[:-1])
    with pytest.raises(budget.BudgetError, match="tl_tap_1 has no figure at ss"):
        budget.estimate(budget.read(path))


def test_a_planned_cell_without_its_stand_in_fails(tmp_path):
    path = record(tmp_path, [row for row in central() if not row.startswith("tl_cfglat_1")])
    with pytest.raises(budget.BudgetError, match="tl_cfgff_1 is scaled from tl_cfglat_1"):
        budget.estimate(budget.read(path))


@pytest.mark.parametrize("rows, message", [
    (["tl_inv_1,tt,4"], "expected 4 fields"),
    (["tl_inv_1,tt,4,fast"], "cannot read"),
    (["tl_inv_1,tt,4,-1"], "not a count"),
    (["tl_inv_1,tt,4,nan"], "not a count"),
    (["tl_inv_1,tt,4,1", "tl_inv_1,tt,4,1"], "appears twice"),
    ([], "no rows"),
])
def test_a_garbled_record_fails(tmp_path, rows, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.read(record(tmp_path, rows))


def test_a_missing_record_or_header_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="no core-seconds record"):
        budget.read(tmp_path / "absent.csv")
    path = tmp_path / "bad.csv"
    path.write_text("cell,seconds\n")
    with pytest.raises(budget.BudgetError, match="header"):
        budget.read(path)
    assert budget.main([str(tmp_path / "absent.csv")]) == 1
