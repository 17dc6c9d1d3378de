# ==============================================================================
# tarn/height.py : row height decision from the study builds
# ==============================================================================

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from tarn.template import RAIL_WIDTH, TRACK_PITCH, TRACKS

HEIGHTS = (5, 6)
DECIDING = "tl_mux4_1"
CELLS = ("tl_cfglat_1", "tl_mux4_1")
CHECKS = ("drc", "abutment", "lvs", "lef")
STUDY_CELLS = ("tl_tap_1", "tl_cfglat_1", "tl_mux4_1")
ACCESS_LINE = re.compile(r"^(\S+)\s+(\S+)\s+(\d+|-)\s+(pass|fail|no signal pins)\s*$")


class StudyError(ValueError):
    pass


@dataclass(frozen=True)
class Drawing:
    cell: str
    tracks: int
    width: float
    faults: tuple

    @property
    def height(self):
        return round(self.tracks * TRACK_PITCH, 3)

    @property
    def area(self):
        """Boundary area, as the kit's LEF gives its cells'."""
        return round(self.width * self.height, 4)

    @property
    def drawn_area(self):
        """Bounding box with the rail halves beyond the boundary."""
        return round(self.width * (self.height + RAIL_WIDTH), 4)

    @property
    def clean(self):
        return not self.faults


# ------------------------------------------------------------------------------
# Study folders
# ------------------------------------------------------------------------------

def read_report(path):
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise StudyError(f"{path}: no sign-off report") from None
    except json.JSONDecodeError as error:
        raise StudyError(f"{path}: cannot be read ({error})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise StudyError(f"{path}: no checks")
    for name in CHECKS:
        if not isinstance(checks.get(name), dict) or not isinstance(checks[name].get("items"), list):
            raise StudyError(f"{path}: check {name} was not run")
    return checks


def owner(item, cells):
    """The cell that an item names, or None for a row of abutted cells."""
    name = str(item.get("name", ""))
    return next((cell for cell in cells if name == cell or name.startswith(cell + "/")), None)


def check_faults(checks, cell, cells=STUDY_CELLS):
    """Items of one cell, and abutment's rows, that did not pass, as 'check item'."""
    faults = []
    for name in CHECKS:
        items = checks[name]["items"]
        mine = [item for item in items if owner(item, cells) == cell
                or (name == "abutment" and owner(item, cells) is None)]
        if not mine:
            faults.append(f"{name} has no item for {cell}")
        faults += [f"{name} {item.get('name')}: {item.get('status')}" for item in mine if item.get("status") != "pass"]
    return faults


def read_access(path, cell):
    """Faults of a cell's pins in the hit-point listing; every pin needs two."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise StudyError(f"{path}: no hit-point listing") from None
    faults, pins = [], 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = ACCESS_LINE.match(line)
        if not match:
            raise StudyError(f"{path}:{number}: cannot read {line!r}")
        name, pin, hits, verdict = match.groups()
        if name != cell:
            continue
        pins += 1
        if verdict == "fail" or (verdict == "pass" and int(hits) < 2):
            faults.append(f"pin {pin} has {hits} hit-points")
    if not pins:
        raise StudyError(f"{path}: no line for {cell}")
    return faults


def read_width(path, cell):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise StudyError(f"{path}: no LEF") from None
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M | re.S)
    if not match:
        raise StudyError(f"{path}: no SIZE of MACRO {cell}")
    try:
        return float(match.group(1))
    except ValueError:
        raise StudyError(f"{path}: SIZE {match.group(1)!r} of {cell} is not a number") from None


def read_drawing(folder, tracks, cell):
    where = folder / str(tracks)
    faults = check_faults(read_report(where / "signoff" / "report.json"), cell)
    faults += read_access(where / "access.txt", cell)
    return Drawing(cell, tracks, read_width(where / "lef" / f"{cell}.lef", cell), tuple(faults))


# ------------------------------------------------------------------------------
# Decision
# ------------------------------------------------------------------------------

def decide(drawings):
    """Height of the smaller clean MUX4 whose latch is clean too; the taller one on a tie."""
    usable = []
    for tracks in sorted({drawing.tracks for drawing in drawings}):
        row = {drawing.cell: drawing for drawing in drawings if drawing.tracks == tracks}
        if all(cell in row and row[cell].clean for cell in CELLS):
            usable.append(row[DECIDING])
    if not usable:
        raise StudyError("no height has a clean MUX4 and latch with two hit-points on every pin")
    return min(usable, key=lambda drawing: (drawing.area, -drawing.tracks)).tracks


def report_lines(drawings, chosen):
    lines = [f"{'Cell':<12} {'Tracks':>6} {'Width':>6} {'Area':>8} {'Drawn':>8}  Result"]
    for drawing in sorted(drawings, key=lambda item: (item.cell, item.tracks)):
        result = "clean" if drawing.clean else "; ".join(drawing.faults)
        lines.append(f"{drawing.cell:<12} {drawing.tracks:>6} {drawing.width:>6.2f} {drawing.area:>8.4f} "
                     f"{drawing.drawn_area:>8.4f}  {result}")
    lines.append(f"height: {chosen} tracks ({chosen * TRACK_PITCH:.2f} um), by the smaller {DECIDING}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tarn.height",
                                     description="Choose the row height from the study builds.")
    parser.add_argument("folder", type=Path, help="study folder with one subfolder a track count")
    args = parser.parse_args(argv)
    try:
        drawings = [read_drawing(args.folder, tracks, cell) for tracks in HEIGHTS for cell in CELLS]
        chosen = decide(drawings)
    except StudyError as error:
        print(f"tarn.height: {error}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(drawings, chosen)))
    if chosen != TRACKS:
        print(f"tarn.height: the study chooses {chosen} tracks but the template is fixed at {TRACKS}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
