# ==============================================================================
# block/area.py : die, core and cell areas of the routed tile
# ==============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "block" / "area.tcl"
BUILD = ROOT / "build" / "block"
TIMEOUT = 300

# Master classes of the database, as OpenDB names them
LOGIC = "CORE"
TAPS = ("CORE_WELLTAP", "ENDCAP", "ENDCAP_PRE", "ENDCAP_POST")
FILL = "CORE_SPACER"

OUTLINE = re.compile(r"tarn (die|core) (\S+) (\S+) (\S+) (\S+)$")
MASTER = re.compile(r"tarn master name=(\S+) class=(\S+) width=(\S+) height=(\S+) count=(\d+)$")
DONE = "tarn done"


class AreaError(Exception):
    """An area run that failed, could not run or left an unreadable report."""


@dataclass
class Master:
    name: str
    kind: str
    width: float
    height: float
    count: int

    @property
    def area(self):
        return self.width * self.height * self.count


@dataclass
class Areas:
    die: tuple
    core: tuple
    masters: list = field(default_factory=list)

    @staticmethod
    def size(outline):
        x_low, y_low, x_high, y_high = outline
        return (x_high - x_low) * (y_high - y_low)

    def total(self, *kinds):
        return sum(master.area for master in self.masters if master.kind in kinds)

    def figures(self, label):
        die, core = self.size(self.die), self.size(self.core)
        logic, taps, fill = self.total(LOGIC), self.total(*TAPS), self.total(FILL)
        return [
            (f"{label}.die_um", f"{self.die[2] - self.die[0]:.2f} x {self.die[3] - self.die[1]:.2f}"),
            (f"{label}.die_um2", f"{die:.1f}"),
            (f"{label}.core_um", f"{self.core[2] - self.core[0]:.2f} x {self.core[3] - self.core[1]:.2f}"),
            (f"{label}.core_um2", f"{core:.1f}"),
            (f"{label}.cells_um2", f"{logic:.1f}"),
            (f"{label}.taps_um2", f"{taps:.1f}"),
            (f"{label}.fill_um2", f"{fill:.1f}"),
            (f"{label}.utilisation_pct", f"{100 * (logic + taps) / core:.1f}"),
        ] + [(f"{label}.count.{master.name}", str(master.count)) for master in sorted(self.masters, key=lambda master: master.name)]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def number(text, what, line):
    try:
        value = float(text)
    except ValueError:
        raise AreaError(f"{what} is not a number in {line!r}") from None
    if not math.isfinite(value):
        raise AreaError(f"{what} is not finite in {line!r}")
    return value


def parse(text):
    """Records of block/area.tcl, checked for outlines and placed cells."""
    outlines, masters, done = {}, [], False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("[WARNING") or line.startswith("[INFO"):
            continue
        if done:
            raise AreaError(f"line after the end of the run: {line!r}")
        if line == DONE:
            done = True
        elif match := OUTLINE.match(line):
            kind = match.group(1)
            if kind in outlines:
                raise AreaError(f"a second {kind} outline in {line!r}")
            outline = tuple(number(value, f"{kind} corner", line) for value in match.groups()[1:])
            if outline[2] <= outline[0] or outline[3] <= outline[1]:
                raise AreaError(f"the {kind} outline is empty in {line!r}")
            outlines[kind] = outline
        elif match := MASTER.match(line):
            name, kind, width, height, count = match.groups()
            width, height = number(width, "width", line), number(height, "height", line)
            if width <= 0 or height <= 0:
                raise AreaError(f"master {name} has no area in {line!r}")
            masters.append(Master(name, kind, width, height, int(count)))
        else:
            raise AreaError(f"cannot read the line {line!r}")

    if not done:
        raise AreaError("the run stopped before its end (no 'tarn done')")
    for kind in ("die", "core"):
        if kind not in outlines:
            raise AreaError(f"no {kind} outline in the report")
    die, core = outlines["die"], outlines["core"]
    if core[0] < die[0] or core[1] < die[1] or core[2] > die[2] or core[3] > die[3]:
        raise AreaError(f"the core {core} is not inside the die {die}")
    if not any(master.kind == LOGIC for master in masters):
        raise AreaError("no placed cell of class CORE in the tile")
    unknown = sorted({master.kind for master in masters} - {LOGIC, FILL, *TAPS})
    if unknown:
        raise AreaError(f"cells of class {', '.join(unknown)}, which the area does not sort")
    return Areas(die, core, masters)


def run(odb, folder, script=SCRIPT):
    """Areas of a routed database from OpenROAD, with the run's log."""
    odb = Path(odb)
    if not odb.is_file():
        raise AreaError(f"database {odb} not found")
    openroad = shutil.which("openroad")
    if not openroad:
        raise AreaError("openroad is not on the PATH; the tile's area needs OpenROAD")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
    try:
        result = subprocess.run(command, env=dict(os.environ, TILE_ODB=str(odb)),
                                capture_output=True, text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise AreaError(f"OpenROAD ran past {TIMEOUT} s") from None
    log = folder / f"{odb.stem}_area.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-5:])
        raise AreaError(f"OpenROAD failed ({result.returncode}), see {log}:\n{tail}")
    try:
        return parse(result.stdout)
    except AreaError as error:
        raise AreaError(f"{log}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m block.area", description="Areas of the routed tile.")
    parser.add_argument("--odb", type=Path, default=BUILD / "6_final.odb", help="routed database")
    parser.add_argument("--label", default="tarn", help="prefix of the figures")
    parser.add_argument("--out", type=Path, default=BUILD / "sta", help="folder of the log and figures")
    args = parser.parse_args(argv)
    try:
        areas = run(args.odb, args.out / args.label)
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    lines = [f"{name} = {value}" for name, value in areas.figures(args.label)]
    (args.out / f"{args.label}_area.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
