# ==============================================================================
# tarn/access.py : hit-points of signal pins by OpenROAD pin access
# ==============================================================================

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from tarn.lef import SITE, SITE_FILE
from tarn.rules import RuleError
from tarn.template import KIT_LEF, TEMPLATE, kit_file

TOOL          = "openroad"
SCRIPT        = Path(__file__).with_name("access.tcl")
TIMEOUT       = 300   # s, against about 1 s for one cell

PIN_LAYER     = "Metal2"
UPPER_LAYER   = "Metal3"
MINIMUM       = 2
MARGIN_SITES  = 2
POWER_KINDS   = ("POWER", "GROUND")

# Routing grid of a tile, relative to a core origin on the site grid
X_OFFSET      = TEMPLATE.column_x(0)
X_PITCH       = TEMPLATE.site_width
Y_OFFSET      = 0.0
Y_PITCH       = TEMPLATE.track_pitch


class AccessError(Exception):
    """One or more faults of a run, each a sentence."""

    def __init__(self, faults):
        self.faults = [faults] if isinstance(faults, str) else list(faults)
        super().__init__("; ".join(self.faults))


@dataclass
class Pin:
    name: str
    kind: str
    points: list = field(default_factory=list)     # (x, y, layer, up) in master dbu
    preferred: list = field(default_factory=list)  # (x, y) in master dbu


@dataclass
class Report:
    units: int = None
    site: tuple = None        # name, width, height
    master: tuple = None      # name, width, height, site, pin count
    layers: dict = field(default_factory=dict)   # name: (direction, pitch)
    tracks: dict = field(default_factory=dict)   # name: ((origin, count, step) x, same y)
    origin: tuple = None
    orient: str = None
    pins: dict = field(default_factory=dict)
    ended: bool = False


@dataclass
class Result:
    cell: str
    pin: str
    hits: list      # (x, y) in um, relative to the cell origin
    others: list    # access points off the grid or without a Via2

    @property
    def passed(self):
        return len(self.hits) >= MINIMUM


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

def um(value, units):
    return f"{value / units:.3f}".rstrip("0").rstrip(".")


def dbu(value_um, units):
    return int(round(value_um * units))


def on_pattern(value, pattern):
    origin, count, step = pattern
    index, rest = divmod(value - origin, step)
    return rest == 0 and 0 <= index < count


# ------------------------------------------------------------------------------
# OpenROAD output
# ------------------------------------------------------------------------------

def integers(words, count, line):
    if len(words) != count:
        raise AccessError(f"OpenROAD line {line!r} has {len(words)} values, not {count}")
    try:
        return [int(word) for word in words]
    except ValueError:
        raise AccessError(f"OpenROAD line {line!r} has a value that is not an integer") from None


def read_line(report, words, line):
    key, values = words[0], words[1:]

    if key == "units":
        (report.units,) = integers(values, 1, line)
    elif key == "site" and len(values) == 3:
        report.site = (values[0], *integers(values[1:], 2, line))
    elif key == "master" and len(values) == 5:
        width, height = integers(values[1:3], 2, line)
        (count,) = integers(values[4:], 1, line)
        report.master = (values[0], width, height, values[3], count)
    elif key == "layer" and len(values) == 3:
        report.layers[values[0]] = (values[1], *integers(values[2:], 1, line))
    elif key == "tracks" and len(values) == 9 and values[1] == "x" and values[5] == "y":
        report.tracks[values[0]] = (tuple(integers(values[2:5], 3, line)), tuple(integers(values[6:9], 3, line)))
    elif key == "instance" and len(values) == 3:
        report.origin = tuple(integers(values[:2], 2, line))
        report.orient = values[2]
    elif key == "pin" and len(values) == 3:
        integers(values[2:], 1, line)
        if values[0] in report.pins:
            raise AccessError(f"OpenROAD reported pin {values[0]} twice")
        report.pins[values[0]] = Pin(values[0], values[1])
    elif key == "point" and len(values) == 5 and values[4] in ("0", "1"):
        pin = known_pin(report, values[0], line)
        x, y = integers(values[1:3], 2, line)
        pin.points.append((x, y, values[3], values[4] == "1"))
    elif key == "preferred" and len(values) == 3:
        pin = known_pin(report, values[0], line)
        pin.preferred.append(tuple(integers(values[1:], 2, line)))
    elif key == "end" and not values:
        report.ended = True
    else:
        raise AccessError(f"OpenROAD line {line!r} cannot be parsed")


def known_pin(report, name, line):
    if name not in report.pins:
        raise AccessError(f"OpenROAD line {line!r} names pin {name}, which it did not report")
    return report.pins[name]


def tool_faults(text):
    """Errors of OpenROAD and of the script, as written in its output."""
    faults = []
    for line in text.splitlines():
        if line.startswith("ACCESS error "):
            faults.append(line[len("ACCESS error "):])
        elif "[ERROR" in line or line.startswith("Error:"):
            faults.append(line.strip())
        elif "LEFPARS" in line:
            found = re.search(r"ERROR \(LEFPARS-\d+\): (.*)", line)
            faults.append(found.group(1) if found else line.strip())
        elif re.match(r"Signal \d+ received", line):
            faults.append(f"OpenROAD crashed ({line.strip()})")
    return faults


def parse(text):
    """Report of one run, or AccessError for any line or section that is wrong or missing."""
    faults = tool_faults(text)
    if faults:
        raise AccessError(faults)

    report = Report()
    for line in text.splitlines():
        if not line.startswith("ACCESS"):
            continue
        words = line.split()
        if words[0] != "ACCESS" or len(words) < 2:
            raise AccessError(f"OpenROAD line {line!r} cannot be parsed")
        if report.ended:
            raise AccessError(f"OpenROAD line {line!r} follows the end of the report")
        read_line(report, words[1:], line)

    # every section present
    missing = [f"ACCESS {name}" for name, value in (("units", report.units), ("site", report.site),
                                                    ("master", report.master), ("instance", report.origin))
               if value is None]
    missing += [f"ACCESS layer {name}" for name in (PIN_LAYER, UPPER_LAYER) if name not in report.layers]
    missing += [f"ACCESS tracks {name}" for name in (PIN_LAYER, UPPER_LAYER) if name not in report.tracks]
    if not report.ended:
        missing.append("ACCESS end")
    if "Complete pin access" not in text:
        missing.append("the pin access summary (DRT-0166)")
    if missing:
        raise AccessError(f"OpenROAD output lacks {', '.join(missing)}")
    if report.units <= 0:
        raise AccessError(f"OpenROAD reported {report.units} database units per um")
    if len(report.pins) != report.master[4]:
        raise AccessError(f"OpenROAD reported {len(report.pins)} of the {report.master[4]} pins of {report.master[0]}")
    return report


# ------------------------------------------------------------------------------
# Cell LEF
# ------------------------------------------------------------------------------

def lef_pins(path, cell):
    """{pin: USE} of MACRO cell, read by keyword only."""
    words = []
    for line in path.read_text(errors="replace").splitlines():
        words += line.split("#", 1)[0].replace(";", " ; ").split()

    pins, inside, pin = {}, False, None
    for index, word in enumerate(words):
        following = words[index + 1] if index + 1 < len(words) else None
        if word == "MACRO":
            inside = following == cell
        elif not inside:
            continue
        elif word == "END" and following == cell:
            break
        elif word == "PIN" and pin is None:
            pin = following
            pins[pin] = "SIGNAL"
        elif word == "USE" and pin is not None:
            pins[pin] = following
        elif word == "END" and pin is not None and following == pin:
            pin = None
    return pins


# ------------------------------------------------------------------------------
# Checks and count
# ------------------------------------------------------------------------------

def check_setup(report, cell):
    units = report.units
    faults = []
    name, width, height, site, _ = report.master
    _, site_width, site_height = report.site
    if name != cell:
        faults.append(f"OpenROAD reported the master {name}, not {cell}")
    if site != SITE:
        faults.append(f"{cell} sits on the site {site}, not {SITE}")
    if width % site_width:
        faults.append(f"{cell} is {um(width, units)} um wide, off the {um(site_width, units)} um site grid")
    if height != site_height:
        faults.append(f"{cell} is {um(height, units)} um high, not the site height of {um(site_height, units)} um")
    if report.orient != "R0":
        faults.append(f"the instance of {cell} was placed {report.orient}, not R0")

    # the kit's pitches and the tile's tracks
    for layer, pitch, offset, axis in ((PIN_LAYER, X_PITCH, X_OFFSET, 0), (UPPER_LAYER, Y_PITCH, Y_OFFSET, 1)):
        kit_pitch = report.layers[layer][1]
        if kit_pitch != dbu(pitch, units):
            faults.append(f"the kit's {layer} pitch is {um(kit_pitch, units)} um, not {pitch:g} um")
        origin, _, step = report.tracks[layer][axis]
        if step != dbu(pitch, units) or (origin - dbu(offset, units)) % dbu(pitch, units):
            faults.append(f"OpenROAD made {layer} tracks from {um(origin, units)} um at a pitch of "
                          f"{um(step, units)} um, not at an offset of {offset:g} um and a pitch of {pitch:g} um")
    if faults:
        raise AccessError(faults)


def count(report, cell, expected):
    """Results of the signal pins in OpenROAD's order."""
    units = report.units
    faults = []

    # pins against the cell's LEF
    for name, use in expected.items():
        pin = report.pins.get(name)
        if pin is None:
            faults.append(f"OpenROAD did not report pin {name} of {cell}")
        elif (use in POWER_KINDS) != (pin.kind in POWER_KINDS):
            faults.append(f"pin {name} of {cell} has USE {use} in the LEF, but OpenROAD read {pin.kind}")
    faults += [f"OpenROAD reported pin {name}, which the LEF of {cell} does not have"
               for name in report.pins if name not in expected]

    # preferred points among the access points
    for pin in report.pins.values():
        if pin.kind in POWER_KINDS:
            continue
        points = {(x, y) for x, y, _, _ in pin.points}
        faults += [f"the preferred access point of {pin.name} at ({um(x, units)}, {um(y, units)}) "
                   f"is not among its access points" for x, y in pin.preferred if (x, y) not in points]
    if faults:
        raise AccessError(faults)

    x_tracks = report.tracks[PIN_LAYER][0]
    y_tracks = report.tracks[UPPER_LAYER][1]
    origin_x, origin_y = report.origin
    results = []
    for pin in report.pins.values():
        if pin.kind in POWER_KINDS:
            continue
        hits, others = set(), set()
        for x, y, layer, up in pin.points:
            gridded = on_pattern(origin_x + x, x_tracks) and on_pattern(origin_y + y, y_tracks)
            spot = (x / units, y / units)
            if layer == PIN_LAYER and up and gridded:
                hits.add(spot)
            else:
                others.add(spot)
        results.append(Result(cell, pin.name, sorted(hits), sorted(others - hits)))
    return results


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def tcl_word(value):
    return "{" + str(value) + "}"


def script_text(cell, tech, site_lef, cell_lef):
    settings = {
        "tech_lef": tech.resolve(), "site_lef": site_lef.resolve(), "cell_lef": cell_lef.resolve(),
        "cell": cell, "site": SITE, "margin": MARGIN_SITES,
        "pin_layer": PIN_LAYER, "upper_layer": UPPER_LAYER,
        "x_offset": X_OFFSET, "x_pitch": X_PITCH, "y_offset": Y_OFFSET, "y_pitch": Y_PITCH,
    }
    head = ["# Generated by tarn/access.py from tarn/access.tcl for " + cell, ""]
    head += [f"set {name} {tcl_word(value)}" for name, value in settings.items()]
    return "\n".join(head) + "\n\n" + SCRIPT.read_text()


def run_tool(tool, folder):
    """OpenROAD's output of access.tcl in folder, kept in openroad.log."""
    found = shutil.which(tool)
    if found is None:
        raise AccessError(f"{tool} is not on the PATH, so no pin was counted")
    command = [found, "-no_init", "-no_splash", "-threads", "1", "-exit", "access.tcl"]
    log = folder / "openroad.log"
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as expired:
        log.write_bytes(expired.stdout or b"")
        raise AccessError(f"{tool} did not finish within {TIMEOUT} s; see {log}") from None
    text = done.stdout.decode(errors="replace")
    log.write_text(text)

    if done.returncode < 0:
        raise AccessError(f"{tool} was killed by signal {-done.returncode}; see {log}")
    if done.returncode != 0:
        faults = tool_faults(text) or ["it wrote no error message"]
        raise AccessError([f"{tool} exited with status {done.returncode}", *faults, f"see {log}"])
    return text


def check_cell(cell, lef_folder, out, tech, tool=TOOL):
    site_lef = lef_folder / SITE_FILE
    cell_lef = lef_folder / f"{cell}.lef"
    missing = [f"{label} {path} is missing" for label, path in
               (("technology LEF", tech), ("site LEF", site_lef), ("LEF", cell_lef)) if not path.is_file()]
    if missing:
        raise AccessError(missing)

    folder = out / cell
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "access.tcl").write_text(script_text(cell, tech, site_lef, cell_lef))

    text = run_tool(tool, folder)
    try:
        report = parse(text)
        check_setup(report, cell)
        results = count(report, cell, lef_pins(cell_lef, cell))
    except AccessError as error:
        raise AccessError(error.faults + [f"see {folder / 'openroad.log'}"]) from None
    (folder / "hits.txt").write_text(hits_text(cell, results))
    return results


def hits_text(cell, results):
    rule = "# " + "=" * 78
    lines = [rule, f"# hits.txt : hit-points of {cell}", rule, "#",
             "# Generated by tarn/access.py from OpenROAD pin_access, in um from the cell origin.", ""]
    for result in results:
        spots = " ".join(f"({x:g}, {y:g})" for x, y in result.hits) or "none"
        others = " ".join(f"({x:g}, {y:g})" for x, y in result.others) or "none"
        lines += [f"{result.pin} hits {spots}", f"{result.pin} not counted {others}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def kit_tech():
    try:
        return kit_file(KIT_LEF)
    except RuleError as error:
        raise AccessError(f"technology LEF not found ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tarn.access",
                                     description="Count the hit-points of signal pins with OpenROAD pin access.")
    parser.add_argument("--lef", type=Path, default=Path("lef"), help=f"folder of NAME.lef and {SITE_FILE}")
    parser.add_argument("--out", type=Path, default=Path("build/access"), help="folder for the run folders")
    parser.add_argument("--tech", type=Path, help="technology LEF (default the kit's under $PDK_ROOT)")
    parser.add_argument("--openroad", default=TOOL, help=f"OpenROAD command (default {TOOL})")
    parser.add_argument("cells", nargs="+", help="cells to count")
    args = parser.parse_args(argv)

    try:
        tech = args.tech or kit_tech()
    except AccessError as error:
        print(f"tarn.access: {error}", file=sys.stderr)
        return 1

    width = max(len(cell) for cell in args.cells)
    failed = False
    for cell in args.cells:
        try:
            results = check_cell(cell, args.lef, args.out, tech, args.openroad)
        except AccessError as error:
            failed = True
            print(f"{cell:<{width}}  {'-':<6} {'-':>2}  fail", flush=True)
            for fault in error.faults:
                print(f"tarn.access: {cell}: {fault}", file=sys.stderr)
            continue
        if not results:
            print(f"{cell:<{width}}  {'-':<6} {'-':>2}  no signal pins")
        for result in results:
            failed |= not result.passed
            print(f"{cell:<{width}}  {result.pin:<6} {len(result.hits):>2}  {'pass' if result.passed else 'fail'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
