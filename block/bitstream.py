# ==============================================================================
# block/bitstream.py : frames that configure a set of tile paths
# ==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from block.switchbox import BUILD, SELECTS, SIDES, TILE, TileError, address, pattern, port, read_tile, relative

PORT = re.compile(r"([A-Za-z]+)_(IN|OUT)\[(\d+)\]")


class BitstreamError(Exception):
    """A path set that the tile cannot make, or a garbled one."""


@dataclass(frozen=True)
class Route:
    source: tuple   # incoming (side, track)
    target: tuple   # outgoing (side, track)
    line: int       # line of the path file, 0 when given directly


def incoming(side, track):
    return port(side, "IN", track)


def outgoing(side, track):
    return port(side, "OUT", track)


def route_text(route):
    return f"{incoming(*route.source)} -> {outgoing(*route.target)}"


def line_index(tile, side, track):
    """Position of a track in the bench's flat line vectors: side number times tracks plus track."""
    return SIDES.index(side) * tile.tracks + track


# ------------------------------------------------------------------------------
# Path files
# ------------------------------------------------------------------------------

def check_port(tile, text, side, direction, track, where):
    if side not in SIDES:
        raise BitstreamError(f"{where}: {text} names side {side}, which is not one of N, E, S and W")
    if track >= tile.tracks:
        raise BitstreamError(f"{where}: {text} is past the tile's tracks {side}_{direction}[0] to "
                             f"{side}_{direction}[{tile.tracks - 1}]")


def parse_path(tile, text, where, number=0):
    """One path written as N_IN[i] -> E_OUT[j]."""
    parts = [part.strip() for part in text.split("->")]
    ports = [PORT.fullmatch(part) for part in parts]
    if len(parts) != 2 or not all(ports):
        raise BitstreamError(f"{where}: cannot read {text.strip()!r}; a path is written N_IN[0] -> E_OUT[0]")
    (source_side, source_direction, source_track), (target_side, target_direction, target_track) = \
        (match.groups() for match in ports)
    if source_direction != "IN" or target_direction != "OUT":
        raise BitstreamError(f"{where}: {text.strip()!r} must run from an incoming track (_IN) "
                             f"to an outgoing track (_OUT)")
    check_port(tile, parts[0], source_side, "IN", int(source_track), where)
    check_port(tile, parts[1], target_side, "OUT", int(target_track), where)
    return Route((source_side, int(source_track)), (target_side, int(target_track)), number)


def read_paths(tile, path):
    """The routes of a path file: one path a line, # starts a comment."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BitstreamError(f"path file {path}: cannot read it ({error.strerror or error})") from None
    routes = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0]
        if line.strip():
            routes.append(parse_path(tile, line, f"{path.name} line {number}", number))
    if not routes:
        raise BitstreamError(f"path file {path}: no path in it")
    return routes


# ------------------------------------------------------------------------------
# Frames
# ------------------------------------------------------------------------------

def located(route):
    return f"line {route.line}: " if route.line else ""


def selects(tile, routes):
    """Select value (A index) of every outgoing track; tracks with no route take A0."""
    table = pattern(tile)
    chosen = {}
    for route in routes:
        inputs = table[route.target]
        if route.source not in inputs:
            offered = ", ".join(incoming(*source) for source in inputs)
            raise BitstreamError(f"{located(route)}{route_text(route)} is not in the connection pattern; "
                                 f"{outgoing(*route.target)} takes {offered}")
        if route.target in chosen and chosen[route.target][1].source != route.source:
            first = chosen[route.target][1]
            raise BitstreamError(f"{located(route)}{outgoing(*route.target)} is driven by both "
                                 f"{incoming(*first.source)} and {incoming(*route.source)}; "
                                 f"an outgoing track has one driver")
        chosen[route.target] = (inputs.index(route.source), route)
    return {target: chosen[target][0] if target in chosen else 0 for target in table}


def frames(tile, routes):
    """Every frame as (column, FRAME_DATA word); every column is written, so no bit is left at random."""
    values = selects(tile, routes)
    words = [0] * tile.columns
    for (side, track), value in values.items():
        for position, select in enumerate(SELECTS):
            row, column = address(tile, side, track, select)
            if value >> position & 1:
                words[column] |= 1 << row
    return list(enumerate(words))


def decode(tile, written):
    """Incoming (side, track) that each outgoing track follows after the frames are written."""
    words = dict(written)
    table = pattern(tile)
    result = {}
    for (side, track), inputs in table.items():
        value = 0
        for position, select in enumerate(SELECTS):
            row, column = address(tile, side, track, select)
            value |= (words[column] >> row & 1) << position
        result[side, track] = inputs[value]
    return result


# ------------------------------------------------------------------------------
# Bitstream file
# ------------------------------------------------------------------------------

def text(tile, routes, source="", output_name="paths.bits"):
    """The bitstream: frames in writing order, then the configured paths for the testbench."""
    rule = "// " + "=" * 78
    origin = f" from {relative(source)}" if source else ""
    lines = [rule, f"// {output_name} : generated by block/bitstream.py{origin}, do not edit", rule, "",
             f"// Tile {tile.name}, {tile.tracks} tracks a side",
             "// frame COLUMN DATA: FRAME_DATA, most significant bit first, written while FRAME_STROBE[COLUMN] is high"]
    lines += [f"frame {column} {word:0{tile.rows}b}" for column, word in frames(tile, routes)]
    lines += ["", "// path IN OUT: line numbers, side number (N 0, E 1, S 2, W 3) times tracks plus track"]
    seen = set()
    for route in routes:
        key = (route.source, route.target)
        if key in seen:
            continue
        seen.add(key)
        lines.append(f"path {line_index(tile, *route.source)} {line_index(tile, *route.target)}"
                     f"  // {route_text(route)}")
    return "\n".join(lines) + "\n"


def write(tile, paths, out):
    routes = read_paths(tile, paths)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(tile, routes, paths, out.name))
    return out, routes


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="block.bitstream", description="Writes the frames for a set of paths.")
    parser.add_argument("--tile", default=str(TILE), help="tile description (TOML)")
    parser.add_argument("--out", help="bitstream to write; default build/block/bits/NAME.bits")
    parser.add_argument("paths", help="path file, one N_IN[i] -> E_OUT[j] a line")
    arguments = parser.parse_args(argv)

    out = arguments.out or BUILD / "bits" / f"{Path(arguments.paths).stem}.bits"
    try:
        tile = read_tile(arguments.tile)
        out, routes = write(tile, arguments.paths, out)
    except (TileError, BitstreamError) as error:
        print(f"block.bitstream: {error}", file=sys.stderr)
        return 1
    print(f"{relative(out)}: {tile.columns} frames, {len(routes)} paths")
    return 0


if __name__ == "__main__":
    sys.exit(main())
