# ==============================================================================
# tarn/lef.py : LEF abstracts of the cells and the row site
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from tarn import layers
from tarn.template import TEMPLATE

SITE = "TarnSite"
SITE_FILE = "tarn_site.lef"
TAPS = ("tl_tap_1",)
FILLERS = ("tl_fill_1",)

USES = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT", "T": "OUTPUT TRISTATE"}

# LEF layer, drawn metal, pin shape, pin label
PIN_LAYERS = (
    ("Metal1", layers.METAL1, layers.METAL1_PIN, layers.METAL1_TXT),
    ("Metal2", layers.METAL2, layers.METAL2_PIN, layers.METAL2_TXT),
)
OBS_LAYERS = ("Metal1", "Metal2")
RAIL_LAYER = "Metal1"

NM_PER_UM = 1000


class LefError(Exception):
    """One or more faults of a cell, each a sentence."""

    def __init__(self, faults):
        self.faults = [faults] if isinstance(faults, str) else list(faults)
        super().__init__("; ".join(self.faults))


@dataclass
class Abstract:
    name: str
    width: int
    height: int
    pins: dict = field(default_factory=dict)         # name: {LEF layer: Region}
    obstructions: dict = field(default_factory=dict)  # LEF layer: Region


@dataclass
class Port:
    name: str
    direction: str


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

def nm(value_um):
    return int(round(value_um * NM_PER_UM))


def um(value_nm):
    """Integer nanometres as um with at most three decimals, no float rounding."""
    sign = "-" if value_nm < 0 else ""
    whole, part = divmod(abs(int(value_nm)), NM_PER_UM)
    text = f"{whole}.{part:03d}".rstrip("0").rstrip(".")
    return sign + text


def point(x, y):
    return f"({um(x)}, {um(y)})"


def box_text(box):
    return f"{point(box.left, box.bottom)} to {point(box.right, box.top)}"


def layer_text(pair):
    return f"{pair[0]}/{pair[1]}"


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def read_ports(path, name):
    """Ports of .SUBCKT name in order, each with its LEF direction from *.PININFO."""
    if not path.is_file():
        raise LefError(f"schematic {path} is missing")

    ports, pininfo, inside = None, [], False
    for line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports, inside = [word for word in words[2:] if "=" not in word and word.lower() != "params:"], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == "*.pininfo":
            pininfo += words[1:]
    if ports is None:
        raise LefError(f"schematic {path} has no .SUBCKT {name}")
    if not pininfo:
        raise LefError(f"schematic {path} has no *.PININFO line inside .SUBCKT {name}")

    faults, letters, named = [], {}, set()
    for entry in pininfo:
        port, colon, letter = entry.rpartition(":")
        if not colon or not port:
            faults.append(f"PININFO entry {entry!r} in {path} is not of the form NAME:LETTER")
            continue
        if port not in ports:
            faults.append(f"PININFO names {port}, which is no port of .SUBCKT {name} in {path}")
        elif port in named:
            faults.append(f"PININFO gives {port} twice in {path}")
        elif letter.upper() not in DIRECTIONS:
            faults.append(f"PININFO gives {port} the direction letter {letter!r} in {path}, "
                          f"which is none of {', '.join(DIRECTIONS)}")
        else:
            letters[port] = letter.upper()
        named.add(port)
    faults += [f"port {port} of .SUBCKT {name} has no PININFO direction in {path}"
               for port in ports if port not in named]
    if faults:
        raise LefError(faults)
    return [Port(port, DIRECTIONS[letters[port]]) for port in ports]


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def load_layout(path, name):
    if not path.is_file():
        raise LefError(f"layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"layout {path} cannot be read ({error})") from None
    if abs(layout.dbu - layers.DBU) > 1e-12:
        raise LefError(f"layout {path} has a database unit of {layout.dbu:g} um, not {layers.DBU:g} um")

    tops = layout.top_cells()
    if not tops:
        raise LefError(f"layout {path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LefError(f"layout {path} has {len(tops)} top cells ({names}), not one")
    if tops[0].name != name:
        raise LefError(f"layout {path} has the top cell {tops[0].name}, not {name}")
    return layout, tops[0]


def shapes(layout, top, pair):
    """Flattened polygons of one layer."""
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def texts(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return []
    found = [(text.string, text.x, text.y) for text in db.Texts(top.begin_shapes_rec(index)).each()]
    return sorted(found)


def outline(layout, top, path):
    boundary = shapes(layout, top, layers.BOUNDARY)
    where = f"prBoundary.boundary ({layer_text(layers.BOUNDARY)})"
    if boundary.is_empty():
        raise LefError(f"layout {path} has no boundary on {where}")
    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(f"the boundary of {path} on {where} is not one rectangle")

    box = boundary.bbox()
    site_width, height = nm(TEMPLATE.site_width), nm(TEMPLATE.height)
    faults = []
    if box.left != 0 or box.bottom != 0:
        faults.append(f"the boundary of {path} starts at {point(box.left, box.bottom)}, not at (0, 0)")
    if box.height() != height:
        faults.append(f"the boundary of {path} is {um(box.height())} um high, "
                      f"not the template height of {um(height)} um")
    if box.width() % site_width:
        faults.append(f"the boundary of {path} is {um(box.width())} um wide, "
                      f"which is off the {um(site_width)} um site grid")
    if faults:
        raise LefError(faults)
    return box


def read_pins(layout, top, path):
    """{pin name: {LEF layer: Region}}, each pin shape matched to exactly one label."""
    pins, faults = {}, []
    for lef_layer, metal_pair, pin_pair, text_pair in PIN_LAYERS:
        metal = shapes(layout, top, metal_pair)
        pieces = list(shapes(layout, top, pin_pair).each_merged())
        labels = texts(layout, top, text_pair)

        # labels onto pin shapes
        names = [set() for _ in pieces]
        for text, x, y in labels:
            under = [index for index, piece in enumerate(pieces) if piece.inside(db.Point(x, y))]
            if not under:
                faults.append(f"the pin label {text} at {point(x, y)} on {layer_text(text_pair)} "
                              f"has no {lef_layer} pin shape ({layer_text(pin_pair)}) under it")
            for index in under:
                names[index].add(text)

        # every pin shape named once, and on its metal
        for piece, found in zip(pieces, names):
            where = box_text(piece.bbox())
            if not found:
                faults.append(f"the {lef_layer} pin shape ({layer_text(pin_pair)}) at {where} "
                              f"has no label on {layer_text(text_pair)}")
                continue
            if len(found) > 1:
                faults.append(f"the {lef_layer} pin shape at {where} carries several labels ({', '.join(sorted(found))})")
                continue
            if not (db.Region(piece) - metal).is_empty():
                faults.append(f"the {lef_layer} pin shape of {next(iter(found))} at {where} "
                              f"is not wholly on {lef_layer} ({layer_text(metal_pair)})")
            layer_pins = pins.setdefault(next(iter(found)), {})
            layer_pins[lef_layer] = layer_pins.get(lef_layer, db.Region()) + db.Region(piece)

    if faults:
        raise LefError(faults)
    return pins


def check_rails(pins, box, path):
    half = nm(TEMPLATE.rail_width) // 2
    faults = []
    for name, centre in (("VSS", box.bottom), ("VDD", box.top)):
        rail = db.Box(box.left, centre - half, box.right, centre + half)
        region = pins.get(name, {}).get(RAIL_LAYER, db.Region())
        if not (db.Region(rail) - region).is_empty():
            faults.append(f"layout {path} has no {name} rail (a {RAIL_LAYER} pin shape labelled {name} "
                          f"covering {box_text(rail)})")
    if faults:
        raise LefError(faults)


def read_obstructions(layout, top, pins):
    """Metal that is no pin shape, with Via1 on both of its metals."""
    via = shapes(layout, top, layers.VIA1)
    found = {}
    for lef_layer, metal_pair, _, _ in PIN_LAYERS:
        if lef_layer not in OBS_LAYERS:
            continue
        pinned = db.Region()
        for by_layer in pins.values():
            pinned += by_layer.get(lef_layer, db.Region())
        found[lef_layer] = ((shapes(layout, top, metal_pair) + via) - pinned).merged()
    return found


def read_abstract(gds, name):
    path = gds / f"{name}.gds"
    layout, top = load_layout(path, name)
    box = outline(layout, top, path)
    pins = read_pins(layout, top, path)
    check_rails(pins, box, path)
    return Abstract(name, box.width(), box.height(), pins, read_obstructions(layout, top, pins))


def match_ports(abstract, ports, path):
    names = [port.name for port in ports]
    faults = [f"schematic port {name} has no pin in the layout" for name in names if name not in abstract.pins]
    faults += [f"layout pin {name} is not in the port list of {path}" for name in sorted(abstract.pins) if name not in names]
    if faults:
        raise LefError(faults)


# ------------------------------------------------------------------------------
# Rectangles
# ------------------------------------------------------------------------------

def rectangles(region):
    """Merged region as boxes in a fixed order, horizontal slabs joined upwards."""
    boxes, others = [], []
    for polygon in region.merged().each_merged():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if piece.is_box():
                boxes.append(piece.bbox())
            else:
                others.append(piece)

    # join slabs of equal x span that touch
    boxes.sort(key=lambda box: (box.left, box.right, box.bottom, box.top))
    joined = []
    for box in boxes:
        last = joined[-1] if joined else None
        if last and (last.left, last.right, last.top) == (box.left, box.right, box.bottom):
            joined[-1] = db.Box(last.left, last.bottom, last.right, box.top)
        else:
            joined.append(box)
    joined.sort(key=lambda box: (box.bottom, box.left, box.top, box.right))
    others.sort(key=lambda piece: str(piece))
    return joined, others


def shape_lines(region, indent):
    boxes, others = rectangles(region)
    lines = [f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;" for box in boxes]
    for piece in others:
        corners = " ".join(f"{um(corner.x)} {um(corner.y)}" for corner in piece.each_point())
        lines.append(f"{indent}POLYGON {corners} ;")
    return lines


# ------------------------------------------------------------------------------
# LEF text
# ------------------------------------------------------------------------------

def header(file_name, description, source):
    rule = "# " + "=" * 78
    return [
        rule,
        f"# {file_name} : {description}",
        rule,
        "#",
        f"# Generated by tarn/lef.py from {source}.",
        "# Do not edit this file, because every build writes it again.",
        "",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ]


def site_lef():
    lines = header(SITE_FILE, "row site of the tarn-lattice cells", "the row template in tarn/template.py")
    lines += [
        f"SITE {SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {um(nm(TEMPLATE.site_width))} BY {um(nm(TEMPLATE.height))} ;",
        f"END {SITE}",
        "",
        "END LIBRARY",
    ]
    return "\n".join(lines) + "\n"


def macro_class(name, ports, taps=TAPS, fillers=FILLERS):
    """LEF class of a macro, or LefError for a role that the cell cannot take."""
    if name in taps and name in fillers:
        raise LefError(f"{name} is named both as a well tap and as a filler")
    if name in fillers:
        signals = [port.name for port in ports if port.name not in USES]
        if signals:
            raise LefError(f"the filler {name} has the signal pins {', '.join(signals)}; "
                           f"a CORE SPACER carries only {' and '.join(USES)}")
        return "CORE SPACER"
    return "CORE WELLTAP" if name in taps else "CORE"


def macro_lef(abstract, ports, taps=TAPS, fillers=FILLERS):
    name = abstract.name
    kind = macro_class(name, ports, taps, fillers)
    lines = header(f"{name}.lef", f"LEF abstract of {name}", f"the layout {name}.gds and the schematic {name}.spice")
    lines += [
        f"MACRO {name}",
        f"  CLASS {kind} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(abstract.width)} BY {um(abstract.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]

    # pins in the schematic's order
    for port in ports:
        lines += [
            f"  PIN {port.name}",
            f"    DIRECTION {port.direction} ;",
            f"    USE {USES.get(port.name, 'SIGNAL')} ;",
        ]
        if port.name in USES:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for lef_layer, region in sorted(abstract.pins[port.name].items()):
            lines.append(f"      LAYER {lef_layer} ;")
            lines += shape_lines(region, "        ")
        lines += ["    END", f"  END {port.name}"]

    # internal wiring
    filled = [(lef_layer, region) for lef_layer, region in abstract.obstructions.items() if not region.is_empty()]
    if filled:
        lines.append("  OBS")
        for lef_layer, region in filled:
            lines.append(f"    LAYER {lef_layer} ;")
            lines += shape_lines(region, "      ")
        lines.append("  END")

    lines += [f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def cell_lef(name, gds, schematics, taps=TAPS, fillers=FILLERS):
    """LEF text of one cell, or LefError with every fault found."""
    schematic = schematics / f"{name}.spice"
    faults, abstract, ports = [], None, None
    try:
        abstract = read_abstract(gds, name)
    except LefError as error:
        faults += error.faults
    try:
        ports = read_ports(schematic, name)
    except LefError as error:
        faults += error.faults
    if not faults:
        try:
            match_ports(abstract, ports, schematic)
        except LefError as error:
            faults += error.faults
    if faults:
        raise LefError(faults)
    return macro_lef(abstract, ports, taps, fillers)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tarn.lef", description="Write LEF abstracts of tarn-lattice cells.")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of NAME.gds layouts")
    parser.add_argument("--schematics", type=Path, default=Path("cells"), help="folder of NAME.spice schematics")
    parser.add_argument("--out", type=Path, default=Path("build/lef"), help="folder for the LEF files")
    parser.add_argument("--tap", action="append", help=f"a well tap cell (default {', '.join(TAPS)})")
    parser.add_argument("--filler", action="append", help=f"a filler cell (default {', '.join(FILLERS)})")
    parser.add_argument("cells", nargs="*", help="cells to write (default every layout in --gds)")
    args = parser.parse_args(argv)

    names = args.cells or sorted(path.stem for path in args.gds.glob("*.gds"))
    if not names:
        print(f"tarn.lef: no layouts in {args.gds}", file=sys.stderr)
        return 1
    taps = tuple(args.tap) if args.tap else TAPS
    fillers = tuple(args.filler) if args.filler else FILLERS

    written, failed = {}, False
    for name in names:
        try:
            written[f"{name}.lef"] = cell_lef(name, args.gds, args.schematics, taps, fillers)
        except LefError as error:
            failed = True
            for fault in error.faults:
                print(f"tarn.lef: {name}: {fault}", file=sys.stderr)
    if failed:
        print("tarn.lef: no LEF written", file=sys.stderr)
        return 1

    # every cell good, so write all of them
    written[SITE_FILE] = site_lef()
    args.out.mkdir(parents=True, exist_ok=True)
    for file_name, text in written.items():
        (args.out / file_name).write_text(text, encoding="ascii")
        print(f"tarn.lef: wrote {args.out / file_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
