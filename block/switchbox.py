# ==============================================================================
# block/switchbox.py : switch-box tile as a mapped Verilog netlist
# ==============================================================================

import argparse
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TILE = ROOT / "block" / "switchbox.toml"
CONFIG = ROOT / "signoff" / "tarn.toml"
BUILD = ROOT / "build" / "block"

# Clockwise, so a side's neighbours are the next and previous entries
SIDES = ("N", "E", "S", "W")
SELECTS = ("S0", "S1")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")

# LEF classes of the row cells that the flow places, never the netlist
FLOW_CLASSES = ("CORE WELLTAP", "CORE SPACER")

KIT_VERILOG = ("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
               "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v")


class TileError(Exception):
    """A tile description, cell or library that the generator cannot use."""


# ------------------------------------------------------------------------------
# Tile description
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Tile:
    name: str
    tracks: int
    source: Path

    @property
    def lines(self):
        return len(SIDES) * self.tracks

    @property
    def rows(self):
        return len(SELECTS) * self.tracks

    @property
    def columns(self):
        return len(SIDES)


def read_tile(path):
    """The tile of a description file, checked side by side."""
    path = Path(path)
    where = f"tile description {path}"
    try:
        text = path.read_text()
    except OSError as error:
        raise TileError(f"{where}: cannot read it ({error.strerror or error})") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TileError(f"{where}: not valid TOML ({error})") from None

    unknown = sorted(set(table) - {"name", "tracks"})
    if unknown:
        raise TileError(f"{where}: unknown key {', '.join(unknown)}; it holds name and [tracks]")
    name = table.get("name", "switchbox")
    if not isinstance(name, str) or not NAME.match(name):
        raise TileError(f"{where}: name {name!r} is not a Verilog module name")
    tracks = table.get("tracks")
    if not isinstance(tracks, dict):
        raise TileError(f"{where}: no [tracks] table with a track count for each of N, E, S and W")

    unknown = sorted(set(tracks) - set(SIDES))
    if unknown:
        raise TileError(f"{where}: side {', '.join(unknown)} is not one of N, E, S and W")
    counts = {}
    for side in SIDES:
        if side not in tracks:
            raise TileError(f"{where}: side {side} is missing; a switch box needs tracks on N, E, S and W")
        count = tracks[side]
        if isinstance(count, bool) or not isinstance(count, int):
            raise TileError(f"{where}: side {side} has track count {count!r}, which is not a whole number")
        if count < 1:
            raise TileError(f"{where}: side {side} has {count} tracks; every side needs at least one")
        counts[side] = count
    if len(set(counts.values())) > 1:
        listed = ", ".join(f"{side} {count}" for side, count in counts.items())
        raise TileError(f"{where}: the sides differ in track count ({listed}); "
                        f"the connection pattern needs the same count on every side")
    return Tile(name, counts["N"], path)


# ------------------------------------------------------------------------------
# Connection pattern
# ------------------------------------------------------------------------------

def port(side, direction, track):
    return f"{side}_{direction}[{track}]"


def sources(tile, side, track):
    """Incoming (side, track) on A0 to A3 of the MUX4 that drives one outgoing track.

    A disjoint pattern joins track t of every side to track t of the other
    three, and A3 adds the opposite side's next track, so that a signal going
    straight across can change track.
    """
    index = SIDES.index(side)
    opposite = SIDES[(index + 2) % 4]
    following = SIDES[(index + 1) % 4]
    preceding = SIDES[(index + 3) % 4]
    return ((opposite, track), (following, track), (preceding, track),
            (opposite, (track + 1) % tile.tracks))


def pattern(tile):
    """Every outgoing (side, track) with the incoming tracks on its MUX4, checked."""
    table = {(side, track): sources(tile, side, track) for side in SIDES for track in range(tile.tracks)}
    used = set()
    for (side, track), inputs in table.items():
        for source_side, source_track in inputs:
            if source_side == side:
                raise TileError(f"{port(side, 'OUT', track)} takes {port(source_side, 'IN', source_track)} "
                                f"from its own side")
            used.add((source_side, source_track))
    unused = [port(side, "IN", track) for side in SIDES for track in range(tile.tracks) if (side, track) not in used]
    if unused:
        raise TileError(f"incoming tracks {', '.join(unused)} reach no MUX4")
    return table


def address(tile, side, track, select):
    """(row, column) of the latch that holds one select: D = FRAME_DATA[row], GATE from FRAME_STROBE[column]."""
    return len(SELECTS) * track + SELECTS.index(select), SIDES.index(side)


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

# Pins of each role, as inputs and outputs
ROLES = {
    "mux": (("A0", "A1", "A2", "A3", "S0", "S1"), ("X",)),
    "bit": (("D", "GATE"), ("Q",)),
    "inverter": (("A",), ("Y",)),
}


@dataclass(frozen=True)
class Cells:
    label: str
    names: dict        # role: cell
    models: tuple      # Verilog files that hold the cells' modules
    simulation: tuple  # Verilog files that a simulation reads


def module_pins(path, cell):
    """{pin: direction} of one module, read from a Verilog file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TileError(f"{cell}: cannot read {path} ({error.strerror or error})") from None
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    match = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise TileError(f"{cell}: no module {cell} in {path}")
    listed = [name.strip() for name in match.group(1).split(",") if name.strip()]
    pins = {}
    for direction, names in re.findall(r"\b(input|output|inout)\b([^;]*);", match.group(2)):
        for name in names.replace("wire", " ").replace("reg", " ").split(","):
            pins[name.strip()] = direction
    undeclared = [name for name in listed if name not in pins]
    if undeclared:
        raise TileError(f"{cell}: port {', '.join(undeclared)} of {path} has no direction")
    return {name: pins[name] for name in listed}


def check_pins(cell, role, path):
    """Fails unless the cell's pins are exactly those of its role."""
    inputs, outputs = ROLES[role]
    pins = module_pins(path, cell)
    wanted = {**{pin: "input" for pin in inputs}, **{pin: "output" for pin in outputs}}
    wrong = [f"{pin} ({pins.get(pin, 'missing')}, not {direction})"
             for pin, direction in wanted.items() if pins.get(pin) != direction]
    extra = sorted(set(pins) - set(wanted))
    if wrong or extra:
        faults = wrong + [f"{pin} is not a pin of a {role}" for pin in extra]
        raise TileError(f"{cell} in {path} cannot serve as the {role}: {'; '.join(faults)}")


def library_cells(config=CONFIG, root=ROOT):
    """The library's own cells, each checked against its role."""
    names = {"mux": "tl_mux4_1", "bit": "tl_cfglat_1", "inverter": "tl_inv_1"}
    models = tuple(Path(root) / "verilog" / f"{cell}.v" for cell in names.values())
    for (role, cell), model in zip(names.items(), models):
        check_pins(cell, role, model)
    check_row_cells(names, config, root)
    return Cells("tarn", names, models, models)


def kit_cells(pdk_root=None):
    """The same roles from sg13g2_stdcell, read where the kit lies."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TileError("PDK_ROOT is not set, so sg13g2_stdcell cannot be read")
    names = {"mux": "sg13g2_mux4_1", "bit": "sg13g2_dlhq_1", "inverter": "sg13g2_inv_1"}
    files = tuple(Path(pdk_root) / name for name in KIT_VERILOG)
    for role, cell in names.items():
        check_pins(cell, role, files[0])
    return Cells("stdcell", names, files[:1], files)


def lef_class(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TileError(f"{cell}: cannot read its LEF {path} ({error.strerror or error})") from None
    match = re.search(rf"\bMACRO\s+{re.escape(cell)}\b.*?\bCLASS\s+([^;]+);", text, re.S)
    if not match:
        raise TileError(f"{cell}: {path} gives no CLASS for MACRO {cell}")
    return " ".join(match.group(1).split())


def check_row_cells(names, config=CONFIG, root=ROOT):
    """Fails unless every row cell of the library has a role or is placed by the flow.

    The routed check requires every row cell in the tile, so a cell added to
    the library stops the generator until the tile gives it a role.
    """
    try:
        library = tomllib.loads(Path(config).read_text()).get("library", {})
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TileError(f"cannot read the library's cells from {config} ({error})") from None
    cells = library.get("cells")
    patterns = [entry for entry in library.get("lef", []) if "{cell}" in entry]
    if not cells or not patterns:
        raise TileError(f"{config}: [library] gives no cells or no LEF path with {{cell}}")

    for cell in names.values():
        if cell not in cells:
            raise TileError(f"{cell} serves in the tile but is not a cell of {config}")
    for cell in cells:
        if cell in names.values():
            continue
        kind = lef_class(Path(root) / patterns[0].format(cell=cell), cell)
        if kind not in FLOW_CLASSES:
            raise TileError(f"{cell} (CLASS {kind}) is a row cell of {config} with no role in the tile; "
                            f"the routed check needs every row cell placed")


def cells_of(label, config=CONFIG, root=ROOT, pdk_root=None):
    if label == "tarn":
        return library_cells(config, root)
    if label == "stdcell":
        return kit_cells(pdk_root)
    raise TileError(f"cells {label!r} are not known; use tarn or stdcell")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def instance(cell, name, pins):
    joined = ", ".join(f".{pin}({net})" for pin, net in pins.items())
    return f"  {cell:<14} {name:<12} ({joined});"


def counts(tile):
    """Instances of each role."""
    return {"mux": tile.lines, "bit": len(SELECTS) * tile.lines, "inverter": 2 * tile.columns}


def netlist(tile, cells, output_name="switchbox.v"):
    """The mapped structural Verilog of the tile."""
    mux, bit, inverter = (cells.names[role] for role in ("mux", "bit", "inverter"))
    table = pattern(tile)
    top = tile.tracks - 1
    rule = "// " + "=" * 78
    lines = [rule,
             f"// {output_name} : generated by block/switchbox.py from {relative(tile.source)}, do not edit",
             rule, "",
             f"// Cells: {mux}, {bit}, {inverter}", "",
             f"module {tile.name} ("]
    ports = [f"{side}_{direction}" for side in SIDES for direction in ("IN", "OUT")]
    ports += ["FRAME_DATA", "FRAME_STROBE"]
    lines += [f"    {name}{',' if number < len(ports) - 1 else ''}" for number, name in enumerate(ports)]
    lines += [");"]

    # Ports
    for side in SIDES:
        lines += [f"  input  [{top}:0] {side}_IN;", f"  output [{top}:0] {side}_OUT;"]
    lines += [f"  input  [{tile.rows - 1}:0] FRAME_DATA;", f"  input  [{tile.columns - 1}:0] FRAME_STROBE;", ""]

    # Nets
    lines += [f"  wire   [{tile.columns - 1}:0] strobe_b;", f"  wire   [{tile.columns - 1}:0] gate;"]
    lines += [f"  wire   [{tile.rows - 1}:0] select_{side};" for side in SIDES]

    # Strobe buffers, which bound the slew on the latches' GATE
    lines += ["", "  // Frame strobes"]
    for column in range(tile.columns):
        lines.append(instance(inverter, f"strobe_{column}",
                              {"A": f"FRAME_STROBE[{column}]", "Y": f"strobe_b[{column}]"}))
        lines.append(instance(inverter, f"gate_{column}", {"A": f"strobe_b[{column}]", "Y": f"gate[{column}]"}))

    # Configuration bits
    lines += ["", "  // Select bits"]
    for side in SIDES:
        for track in range(tile.tracks):
            for select in SELECTS:
                row, column = address(tile, side, track, select)
                lines.append(instance(bit, f"bit_{side}{track}_{select}",
                                      {"D": f"FRAME_DATA[{row}]", "GATE": f"gate[{column}]",
                                       "Q": f"select_{side}[{row}]"}))

    # Track multiplexers
    lines += ["", "  // Track multiplexers"]
    for side in SIDES:
        for track in range(tile.tracks):
            pins = {f"A{number}": port(source_side, "IN", source_track)
                    for number, (source_side, source_track) in enumerate(table[side, track])}
            for select in SELECTS:
                row, _ = address(tile, side, track, select)
                pins[select] = f"select_{side}[{row}]"
            pins["X"] = port(side, "OUT", track)
            lines.append(instance(mux, f"mux_{side}{track}", pins))

    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def write(tile, cells, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(netlist(tile, cells, out.name))
    return out


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="block.switchbox", description="Writes the switch-box tile's netlist.")
    parser.add_argument("--tile", default=str(TILE), help="tile description (TOML)")
    parser.add_argument("--cells", default="tarn", choices=("tarn", "stdcell"), help="cells of the tile")
    parser.add_argument("--out", help="netlist to write; default build/block/switchbox[_stdcell].v")
    arguments = parser.parse_args(argv)

    suffix = "" if arguments.cells == "tarn" else f"_{arguments.cells}"
    out = Path(arguments.out or BUILD / f"switchbox{suffix}.v")
    try:
        tile = read_tile(arguments.tile)
        cells = cells_of(arguments.cells)
        write(tile, cells, out)
    except TileError as error:
        print(f"block.switchbox: {error}", file=sys.stderr)
        return 1
    number = counts(tile)
    listed = ", ".join(f"{number[role]} {cells.names[role]}" for role in ("mux", "bit", "inverter"))
    print(f"{relative(out)}: {listed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
