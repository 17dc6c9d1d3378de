# ==============================================================================
# tarn/platform.py : assembles the tile's ORFS platform in build/
# ==============================================================================

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

from tarn import gdsmerge
from tarn.rules import RuleError, load_rules
from tarn.template import TEMPLATE, snap_down

# Kit files of the stock ORFS platform, linked where they lie
KIT_FILES = ["lef/sg13g2_tech.lef", "sg13g2.lyp", "sg13g2.map", "setRC.tcl", "rcx_patterns.rules", "drc"]
KIT_LYT = "sg13g2.lyt"

OWN_FILES = ["config.mk", "pdn.tcl", "tapcell.tcl", "tap_columns.tcl", "make_tracks.tcl", "fastroute.tcl",
             "no_buffers.tcl"]
SITE_LEF = "tarn_site.lef"
LIBRARY_GDS = "gds/tarn_lattice.gds"


class PlatformError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Values for the flow
# ------------------------------------------------------------------------------

def tap_distance(rules, tap_width, site_width=TEMPLATE.site_width):
    """Tap distance for tl_tap_1, from LU.a and LU.b.

    The tap columns repeat at twice the distance, so no point of a row lies
    further than the distance and half a tap from a tap's centre. One tap
    width is taken off the rule, which keeps that within LU.a and LU.b.
    """
    try:
        limit = min(rules["LU.a"], rules["LU.b"])
    except RuleError as error:
        raise PlatformError(f"tap distance: {error}") from None
    distance = snap_down(limit - tap_width, site_width)
    if distance < 2 * tap_width:
        raise PlatformError(f"tap distance: LU.a and LU.b ({limit:g} um) leave {distance:g} um "
                            f"for a tap {tap_width:g} um wide")
    return distance


def lef_size(path, cell):
    """Width and height of a macro in its LEF."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise PlatformError(f"{path}: LEF of {cell} not found") from None
    block = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\b", text, re.M | re.S)
    size = block and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block.group(1), re.M)
    if not size:
        raise PlatformError(f"{path}: no SIZE of MACRO {cell}")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise PlatformError(f"{path}: SIZE of {cell} is not a number") from None
    if not (math.isfinite(width) and math.isfinite(height) and width > 0 and height > 0):
        raise PlatformError(f"{path}: SIZE of {cell} is not positive")
    return width, height


def fill_cells(config):
    """FILL_CELLS of the project's platform configuration."""
    try:
        text = Path(config).read_text()
    except FileNotFoundError:
        raise PlatformError(f"{config}: platform configuration not found") from None
    found = re.findall(r"^export[ \t]+FILL_CELLS[ \t]*\??=[ \t]*(.*)$", text, re.M)
    if len(found) != 1 or not found[0].split():
        raise PlatformError(f"{config}: no single FILL_CELLS line naming a cell")
    return found[0].split()


def library_config(path):
    """Tap cell named in the signoff configuration's [library]."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise PlatformError(f"{path}: signoff configuration not found") from None
    except tomllib.TOMLDecodeError as error:
        raise PlatformError(f"{path}: cannot be read ({error})") from None
    tap = data.get("library", {}).get("tap")
    if not isinstance(tap, str) or not tap:
        raise PlatformError(f"{path}: [library] names no tap cell")
    return tap


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def find(name, folders, what):
    for folder in folders:
        path = Path(folder) / name
        if path.is_file():
            return path
    raise PlatformError(f"{what} {name} not found in {', '.join(str(folder) for folder in folders)}")


def link(source, target):
    source = Path(source)
    if not source.exists():
        raise PlatformError(f"{source}: not found")
    target.parent.mkdir(parents=True, exist_ok=True)
    if target.is_symlink() or target.exists():
        target.unlink()
    target.symlink_to(source.absolute())


def write_lyt(kit, out):
    """The kit's KLayout technology with its layer map named by full path.

    ORFS looks for the map in platforms/PLATFORM of its own tree only, so a
    platform elsewhere would stream the DEF with the relative name of the
    template, which does not resolve from the flow's objects folder.
    """
    template = Path(kit) / KIT_LYT
    try:
        text = template.read_text()
    except FileNotFoundError:
        raise PlatformError(f"{template}: not found") from None
    if len(re.findall(r"<map-file>[^<]*</map-file>", text)) != 1:
        raise PlatformError(f"{template}: no single <map-file> element")
    layer_map = (out / "sg13g2.map").resolve()
    text = re.sub(r"<map-file>[^<]*</map-file>", f"<map-file>{layer_map}</map-file>", text)
    header = f"<!-- Generated by tarn/platform.py from {template} -->\n"
    text = re.sub(r"^(<\?xml[^>]*\?>\n)?", lambda match: (match.group(1) or "") + header, text, count=1)
    (out / KIT_LYT).write_text(text)


def write_library_mk(out, cells, tap, distance):
    lines = [
        "# " + "=" * 78,
        "# library.mk : cells and values of the tarn-lattice platform",
        "# " + "=" * 78,
        "#",
        "# Generated by tarn/platform.py from the library and the kit's rules.",
        "",
        f"export TARN_CELLS        = {' '.join(cells)}",
        f"export TARN_SITE         = TarnSite",
        f"export TARN_TAP_CELL     = {tap}",
        f"export TARN_TAP_DISTANCE = {distance:g}",
        f"export TARN_RAIL_WIDTH   = {TEMPLATE.rail_width:g}",
        "",
    ]
    (out / "library.mk").write_text("\n".join(lines))


def assemble(out, kit, own, lef, gds, liberty, cells, tap, rules=None):
    out = Path(out)
    if not cells:
        raise PlatformError("no cell for the platform")
    if tap not in cells:
        raise PlatformError(f"the tap cell {tap} is not among the cells")
    for fill in fill_cells(Path(own) / "config.mk"):
        if fill not in cells:
            raise PlatformError(f"the fill cell {fill} of FILL_CELLS is not among the cells")
    out.mkdir(parents=True, exist_ok=True)

    for name in KIT_FILES:
        link(Path(kit) / name, out / name)
    write_lyt(kit, out)
    for name in OWN_FILES:
        link(Path(own) / name, out / name)

    link(find(SITE_LEF, lef, "site LEF"), out / "lef" / SITE_LEF)
    for cell in cells:
        link(find(f"{cell}.lef", lef, "LEF"), out / "lef" / f"{cell}.lef")
    link(liberty, out / "lib" / Path(liberty).name)

    layout, renamed = gdsmerge.merge({cell: find(f"{cell}.gds", gds, "layout") for cell in cells})
    gdsmerge.write(layout, out / LIBRARY_GDS)

    tap_width, _ = lef_size(out / "lef" / f"{tap}.lef", tap)
    distance = tap_distance(rules if rules is not None else load_rules(), tap_width)
    write_library_mk(out, cells, tap, distance)
    return distance, renamed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tarn.platform",
                                     description="Assemble the tile's ORFS platform from the kit's and the project's files.")
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    parser.add_argument("--out", type=Path, default=Path("build/platform"), help="platform folder")
    parser.add_argument("--kit", type=Path, default=Path(flow_home) / "platforms" / "ihp-sg13g2",
                        help="the kit's ORFS platform")
    parser.add_argument("--own", type=Path, default=Path("block/platform"), help="the project's platform files")
    parser.add_argument("--lef", type=Path, action="append", help="folder of LEF files, searched in order (default lef)")
    parser.add_argument("--gds", type=Path, action="append", help="folder of GDS files, searched in order (default build/gds)")
    parser.add_argument("--liberty", type=Path, default=Path("lib/tarn_lattice_tt_1p20V_25C.lib"))
    parser.add_argument("--config", type=Path, default=Path("signoff/tarn.toml"), help="signoff configuration")
    parser.add_argument("cells", nargs="+", help="cells of the platform")
    args = parser.parse_args(argv)
    try:
        tap = library_config(args.config)
        distance, renamed = assemble(args.out, args.kit, args.own, args.lef or [Path("lef")],
                                     args.gds or [Path("build/gds")], args.liberty, args.cells, tap)
    except (PlatformError, gdsmerge.MergeError, RuleError) as error:
        print(f"platform: {error}", file=sys.stderr)
        return 1
    for top, old, new in renamed:
        print(f"platform: {top}: subcell {old} renamed {new}")
    print(f"platform: {args.out}: {len(args.cells)} cells, tap {tap} at distance {distance:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
