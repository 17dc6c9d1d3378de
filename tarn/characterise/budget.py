# ==============================================================================
# tarn/characterise/budget.py : core-seconds of the first-release library
# ==============================================================================

import argparse
import csv
import math
import sys
from pathlib import Path

BUDGET = 2400.0              # core-seconds, the first-release library at two corners
FIELDS = ["cell", "corner", "processes", "core_seconds"]

# Cells of the first release not characterised yet, each as a measured cell
# times a factor: the ratio of their sweeps and constraint tables
PLANNED = {
    "tl_cfgff_1": ("tl_cfglat_1", 3.0, "one clock arc, and setup and hold of D, SI and SE against the latch's one pair"),
    "tl_mux2_1":  ("tl_mux4_1", 0.4, "three arcs and about half the devices of the MUX4's eight arcs"),
    "tl_ebufn_1": ("tl_inv_1", 4.0, "a data arc and two enable arcs of a two-stage cell"),
    "tl_buf_1":   ("tl_inv_1", 1.5, "one arc of a two-stage cell"),
    "tl_tiehi":   ("tl_inv_1", 0.2, "leakage only"),
    "tl_tielo":   ("tl_inv_1", 0.2, "leakage only"),
    "tl_fill_1":  ("tl_inv_1", 0.0, "no devices"),
}


class BudgetError(ValueError):
    pass


def write(path, plans):
    """The characteriser's record, one row a cell and corner."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(FIELDS)
        for plan in plans:
            writer.writerow([plan.name, plan.corner.name, len(plan.jobs), f"{plan.core_seconds:.1f}"])


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no core-seconds record; run make liberty")
    with open(path, newline="") as source:
        rows = list(csv.reader(source))
    if not rows or rows[0] != FIELDS:
        raise BudgetError(f"{path}: header is not {','.join(FIELDS)}")
    measured = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(FIELDS):
            raise BudgetError(f"{path}:{number}: expected {len(FIELDS)} fields, found {len(row)}")
        cell, corner, processes, seconds = row
        try:
            value = float(seconds)
            int(processes)
        except ValueError:
            raise BudgetError(f"{path}:{number}: cannot read {row}") from None
        if not math.isfinite(value) or value < 0:
            raise BudgetError(f"{path}:{number}: core-seconds {seconds} are not a count")
        if (cell, corner) in measured:
            raise BudgetError(f"{path}:{number}: {cell} at {corner} appears twice")
        measured[(cell, corner)] = value
    if not measured:
        raise BudgetError(f"{path}: no rows")
    return measured


def estimate(measured, planned=PLANNED):
    """Measured cells as they are, planned ones scaled from their stand-in, every corner."""
    corners = sorted({corner for _, corner in measured})
    cells = sorted({cell for cell, _ in measured})
    for cell in cells:
        for corner in corners:
            if (cell, corner) not in measured:
                raise BudgetError(f"{cell} has no figure at {corner}")
    rows = [(cell, "measured", sum(measured[(cell, corner)] for corner in corners)) for cell in cells]
    for cell, (stand_in, factor, _) in planned.items():
        if cell in cells:
            continue
        if stand_in not in cells:
            raise BudgetError(f"{cell} is scaled from {stand_in}, which was not characterised")
        rows.append((cell, f"{factor:g} x {stand_in}",
                     factor * sum(measured[(stand_in, corner)] for corner in corners)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the characterisation budget.")
    parser.add_argument("record", help="core-seconds record written by tarn.characterise")
    parser.add_argument("--budget", type=float, default=BUDGET)
    args = parser.parse_args(argv)
    try:
        rows = estimate(read(args.record))
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    total = sum(seconds for _, _, seconds in rows)
    print(f"{'cell':<14} {'from':<20} {'core-seconds':>12}")
    for cell, source, seconds in rows:
        print(f"{cell:<14} {source:<20} {seconds:>12.1f}")
    print(f"{'library':<14} {'two corners':<20} {total:>12.1f}  (budget {args.budget:g})")
    if total > args.budget:
        print(f"budget: the first-release library would take {total:.0f} core-seconds, "
              f"over {args.budget:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
