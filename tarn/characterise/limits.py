# ==============================================================================
# tarn/characterise/limits.py : output pin limits from the transition tables
# ==============================================================================

import math


class LimitError(ValueError):
    pass


def increasing(values, name):
    numbers = [number(value, name) for value in values]
    if len(numbers) < 2:
        raise LimitError(f"{name} index has {len(numbers)} values, at least 2 needed")
    for first, second in zip(numbers, numbers[1:]):
        if not second > first:
            raise LimitError(f"{name} index is not increasing ({first:g} then {second:g})")
    return numbers


def number(value, name):
    try:
        found = float(value)
    except (TypeError, ValueError):
        raise LimitError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(found):
        raise LimitError(f"{name}: {value!r} is not finite")
    return found


def largest_slew_row(table, slews, loads, label):
    """The table's row at the largest slew, checked against the index."""
    try:
        rows = list(table)
    except TypeError:
        raise LimitError(f"{label} is not a table") from None
    if len(rows) != len(slews):
        raise LimitError(f"{label} has {len(rows)} rows, the slew index {len(slews)}")
    for index, row in enumerate(rows):
        try:
            width = len(row)
        except TypeError:
            raise LimitError(f"{label} row {index} is not a list") from None
        if width != len(loads):
            raise LimitError(f"{label} row {index} has {width} values, the load index {len(loads)}")
    row = [number(value, f"{label} row {len(rows) - 1}") for value in rows[-1]]
    for column, (first, second) in enumerate(zip(row, row[1:])):
        if first <= 0:
            raise LimitError(f"{label}: transition {first:g} ns at load {loads[column]:g} pF is not positive")
        if not second > first:
            raise LimitError(f"{label}: transition falls or stays from {first:g} to {second:g} ns "
                             f"between loads {loads[column]:g} and {loads[column + 1]:g} pF")
    return row


def crossing(row, loads, max_transition, label):
    """The load at which one row reaches max_transition, or the largest load."""
    if row[0] > max_transition:
        raise LimitError(f"{label}: transition {row[0]:g} ns at the smallest load {loads[0]:g} pF "
                         f"already exceeds max_transition {max_transition:g} ns")
    for column, value in enumerate(row):
        if value == max_transition:
            return loads[column]
        if value > max_transition:
            below, above = row[column - 1], value
            share = (max_transition - below) / (above - below)
            return loads[column - 1] + share * (loads[column] - loads[column - 1])
    return loads[-1]


def max_capacitance(transition_tables, slews, loads, max_transition):
    """Greatest load of an output pin, in pF.

    Each transition table of the output is read along its row at the largest
    input slew. The load at which that row reaches max_transition is found by
    linear interpolation in load between the two grid loads around it, and is
    the grid load itself where the row equals it there. A row that stays below
    max_transition up to the largest load gives the largest load. The pin's
    figure is the least over every table, given as a list or as a mapping from
    a label to a table. Each row must rise strictly with load, and a row that
    exceeds max_transition at the smallest load fails.
    """
    slews = increasing(slews, "slew")
    loads = increasing(loads, "load")
    if loads[0] <= 0:
        raise LimitError(f"load index starts at {loads[0]:g} pF, not above 0")
    max_transition = number(max_transition, "max_transition")
    if max_transition <= 0:
        raise LimitError(f"max_transition {max_transition:g} ns is not positive")

    # Tables by label, as in A_Y_negative rise_transition
    if hasattr(transition_tables, "items"):
        tables = [(str(label), table) for label, table in transition_tables.items()]
    else:
        tables = [(f"transition table {index}", table) for index, table in enumerate(transition_tables)]
    if not tables:
        raise LimitError("no transition table")
    found = []
    for label, table in tables:
        row = largest_slew_row(table, slews, loads, label)
        found.append(crossing(row, loads, max_transition, label))
    return min(found)
