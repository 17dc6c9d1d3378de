# ==============================================================================
# tests/test_limits.py : max_capacitance from transition tables
# ==============================================================================

import math
import re

import pytest

from tarn.characterise.limits import LimitError, max_capacitance

SLEWS = [0.1, 1.0, 2.0]
LOADS = [0.01, 0.1, 0.2, 0.3]
LIMIT = 2.5


def table(last_row):
    """Three rows; only the last, at the largest slew, decides."""
    lower = [0.1 * (column + 1) for column in range(len(last_row))]
    return [lower, [value + 0.05 for value in lower], list(last_row)]


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

def test_interpolates_in_load_between_the_grid_loads():
    assert max_capacitance([table([0.5, 1.5, 2.0, 3.0])], SLEWS, LOADS, LIMIT) == pytest.approx(0.25)


def test_reaches_the_limit_exactly_at_a_grid_load():
    assert max_capacitance([table([0.5, 1.5, 2.5, 3.0])], SLEWS, LOADS, LIMIT) == 0.2
    assert max_capacitance([table([0.5, 1.5, 2.0, 2.5])], SLEWS, LOADS, LIMIT) == 0.3


@pytest.mark.parametrize("last, expected", [
    (2.4999, 0.3),                                      # reaches it just beyond the last load
    (2.5001, 0.2 + 0.1 * 0.5 / 0.5001),                 # just inside the last load
])
def test_limit_next_to_the_last_load(last, expected):
    assert max_capacitance([table([0.5, 1.5, 2.0, last])], SLEWS, LOADS, LIMIT) == pytest.approx(expected, rel=1e-12)


def test_only_the_largest_slew_row_counts():
    # the first row crosses the limit early; the last row never does
    rows = [[0.5, 3.0, 4.0, 5.0], [0.6, 3.1, 4.1, 5.1], [0.7, 1.0, 1.5, 2.0]]
    assert max_capacitance([rows], SLEWS, LOADS, LIMIT) == 0.3


def test_least_of_unequal_tables_in_both_orders():
    wide = table([0.5, 1.5, 2.0, 3.0])       # 0.25 pF
    narrow = table([0.5, 2.0, 3.0, 4.0])     # 0.15 pF
    assert max_capacitance([wide, narrow], SLEWS, LOADS, LIMIT) == pytest.approx(0.15)
    assert max_capacitance([narrow, wide], SLEWS, LOADS, LIMIT) == pytest.approx(0.15)
    labelled = {"A_Y rise_transition": narrow, "A_Y fall_transition": wide}
    assert max_capacitance(labelled, SLEWS, LOADS, LIMIT) == pytest.approx(0.15)


# ------------------------------------------------------------------------------
# Refused tables and indices
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tables, message", [
    ([table([0.5, 1.5, 1.4, 3.0])], "transition falls or stays from 1.5 to 1.4 ns between loads 0.1 and 0.2 pF"),
    ([table([0.5, 1.5, 1.5, 3.0])], "transition falls or stays from 1.5 to 1.5 ns"),
    ([table([0.5, 1.5, "2.O", 3.0])], "transition table 0 row 2: '2.O' is not a number"),
    ([table([0.5, 1.5, math.nan, 3.0])], "transition table 0 row 2: nan is not finite"),
    ([table([0.0, 1.5, 2.0, 3.0])], "transition 0 ns at load 0.01 pF is not positive"),
    ([table([0.5, 1.5, 2.0])], "transition table 0 row 0 has 3 values, the load index 4"),
    ([table([0.5, 1.5, 2.0, 3.0])[:2]], "transition table 0 has 2 rows, the slew index 3"),
    ([[None, None, None]], "transition table 0 row 0 is not a list"),
    ([7], "transition table 0 is not a table"),
    ([], "no transition table"),
    ({"X rise_transition": table([0.5, 1.5, 1.4, 3.0])}, "X rise_transition: transition falls"),
    ([table([2.6, 3.0, 4.0, 5.0])], "transition 2.6 ns at the smallest load 0.01 pF already exceeds max_transition 2.5 ns"),
])
def test_garbled_table_fails(tables, message):
    with pytest.raises(LimitError, match=re.escape(message)):
        max_capacitance(tables, SLEWS, LOADS, LIMIT)


@pytest.mark.parametrize("slews, loads, limit, message", [
    ([0.1, 2.0, 1.0], LOADS, LIMIT, "slew index is not increasing (2 then 1)"),
    (SLEWS, [0.01, 0.2, 0.1, 0.3], LIMIT, "load index is not increasing (0.2 then 0.1)"),
    (SLEWS, [0.3], LIMIT, "load index has 1 values, at least 2 needed"),
    (SLEWS, [0.0, 0.1, 0.2, 0.3], LIMIT, "load index starts at 0 pF, not above 0"),
    (SLEWS, LOADS, -2.5, "max_transition -2.5 ns is not positive"),
    (SLEWS, LOADS, "2.5 ns", "max_transition: '2.5 ns' is not a number"),
])
def test_garbled_index_fails(slews, loads, limit, message):
    with pytest.raises(LimitError, match=re.escape(message)):
        max_capacitance([table([0.5, 1.5, 2.0, 3.0])], slews, loads, limit)
