# ==============================================================================
# tarn/drive.py : delay and slew of a cell against the kit's
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from tarn import liberty
from tarn.characterise import kit

ROOT = Path(__file__).resolve().parents[1]

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"

# Positions of input slew and load on the kit's 7 x 7 index
POINTS = ((2, 2), (0, 4))
LIMIT = 1.2                  # ours over the kit's, each table

CELL, KIT_CELL, RELATED, PIN = "tl_mux4_1", "sg13g2_mux4_1", "A0", "X"


class DriveError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    table: str
    ours: float
    kit: float

    @property
    def ratio(self):
        return self.ours / self.kit


def label(point):
    return "".join(f"[{position}]" for position in point)


def entry(table, point):
    """The table's value at a (slew, load) point, with the index values there."""
    positions = {SLEW: point[0], LOAD: point[1]}
    where = f"{table.group.where()}: {table.group.kind}"
    if sorted(table.variables) != sorted(positions):
        raise DriveError(f"{where} is indexed by {', '.join(table.variables) or 'nothing'}, not slew and load")
    for variable, index in zip(table.variables, table.indices):
        if positions[variable] >= len(index):
            raise DriveError(f"{where} has {len(index)} points of {variable}, too few for {label(point)}")
    chosen = [positions[variable] for variable in table.variables]
    at = {variable: index[positions[variable]] for variable, index in zip(table.variables, table.indices)}
    return table.at(chosen), at


def same_index(first, second):
    return all(math.isclose(first[key], second[key], rel_tol=1e-9) for key in (SLEW, LOAD))


def arc(path, cell, related, pin, point):
    """The worst value of each table over the timing groups of one arc, and the index values at the point."""
    library = liberty.read(path)
    group = library.child("cell", cell)
    if group is None:
        raise DriveError(f"{path}: no cell {cell}")
    output = group.child("pin", pin)
    if output is None:
        raise DriveError(f"{group.where()}: {cell} has no pin {pin}")
    timings = [timing for timing in output.children("timing") if related in timing.get("related_pin", "").split()]
    if not timings:
        raise DriveError(f"{output.where()}: {cell} has no timing arc from {related} to {pin}")

    worst, at = {}, None
    for timing in timings:
        for kind in TABLES:
            found = timing.children(kind)
            if len(found) != 1:
                raise DriveError(f"{timing.where()}: {cell} arc {related} to {pin} has "
                                 f"{len(found)} {kind} tables, not one")
            value, index = entry(liberty.table(found[0], library), point)
            if at is None:
                at = index
            elif not same_index(at, index):
                raise DriveError(f"{found[0].where()}: {kind} of {cell} is at slew {index[SLEW]} and load "
                                 f"{index[LOAD]} at {label(point)}, other tables at {at[SLEW]} and {at[LOAD]}")
            worst[kind] = max(worst.get(kind, value), value)
    return worst, at


def compare(ours, theirs, point, cell=CELL, kit_cell=KIT_CELL, related=RELATED, pin=PIN):
    """Each table of one arc, ours against the kit's, at one point of the index."""
    our_values, our_index = arc(ours, cell, related, pin, point)
    kit_values, kit_index = arc(theirs, kit_cell, related, pin, point)
    if not same_index(our_index, kit_index):
        raise DriveError(f"{ours} puts {label(point)} at slew {our_index[SLEW]} and load {our_index[LOAD]}, "
                         f"{theirs} at {kit_index[SLEW]} and {kit_index[LOAD]}")
    for kind in TABLES:
        if kit_values[kind] <= 0:
            raise DriveError(f"{theirs}: {kit_cell} {kind} is {kit_values[kind]} at {label(point)}, not a time")
    figures = [Figure(kind, our_values[kind], kit_values[kind]) for kind in TABLES]
    return figures, our_index


def misses(figures, limit=LIMIT):
    """Tables whose ratio passes the limit."""
    # Decimal figures do not divide exactly in binary, so the limit is allowed a rounding
    return [figure for figure in figures if figure.ratio > limit * (1 + 1e-9)]


def ours_of(folder, corner):
    return Path(folder) / f"{corner.library}.lib"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tarn.drive",
                                     description=f"Print {CELL} {RELATED} to {PIN} against {KIT_CELL}.")
    parser.add_argument("--corner", action="append", help="corner names (default: every corner)")
    parser.add_argument("--lib", default=ROOT / "lib", help="folder of the library's Liberty files")
    args = parser.parse_args(argv)

    rows = []
    try:
        corners = [kit.corner(name) for name in args.corner] if args.corner else kit.corners()
        for corner in corners:
            for point in POINTS:
                figures, index = compare(ours_of(args.lib, corner), kit.kit_liberty(corner), point)
                rows += [(corner.name, label(point), index, figure) for figure in figures]
    except (DriveError, liberty.LibertyError, kit.KitError) as error:
        print(f"drive: {error}", file=sys.stderr)
        return 1

    print(f"{CELL} {RELATED} to {PIN} against {KIT_CELL}, times in ns")
    print(f"{'corner':<7}{'point':<8}{'slew':>7}{'load':>8}  {'table':<16}{'ours':>8}{'kit':>8}{'ratio':>7}")
    for corner, point, index, figure in rows:
        print(f"{corner:<7}{point:<8}{index[SLEW]:>7.4g}{index[LOAD]:>8.4g}  {figure.table:<16}"
              f"{figure.ours:>8.3f}{figure.kit:>8.3f}{figure.ratio:>7.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
