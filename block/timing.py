# ==============================================================================
# block/timing.py : hop delays of the routed tile in OpenSTA
# ==============================================================================

import argparse
import bisect
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from tarn import liberty
from tarn.liberty import LibertyError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "block" / "sta.tcl"
BUILD = ROOT / "build" / "block"
TOP = "switchbox"

# Input transition on the tracks: the second point of the Liberty's index
SLEW = 0.0966

# The load on each outgoing track is the largest data-pin capacitance of
# the library's MUX4 at the same corner, for the kit's tile too
LOAD_CELL = "tl_mux4_1"
LOAD_PINS = ("A0", "A1", "A2", "A3")

# Largest difference allowed between OpenSTA and the hand sum of a hop. The
# resized MUX4's rise and fall delays lie within 5 % of each other at the
# tile's slew, so a wider tolerance would pass a swapped edge.
TOLERANCE = 0.02

TIMEOUT = 600

LIBRARY = {
    "tt": ROOT / "lib" / "tarn_lattice_tt_1p20V_25C.lib",
    "ss": ROOT / "lib" / "tarn_lattice_ss_1p08V_125C.lib",
}
KIT_LIBERTY = {
    "tt": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
}
CORNERS = ("tt", "ss")
EDGES = ("rise", "fall")

HOP = re.compile(r"tarn hop from=(\S+) to=(\S+) start=(rise|fall) end=(rise|fall) "
                 r"delay=(\S+) through=(\S*)$")
PARASITICS = re.compile(r"tarn parasitics unannotated=(\d+) partial=(\d+)$")
CONDITIONS = re.compile(r"tarn conditions slew=(\S+) load=(\S+)$")
DONE = "tarn done"


class TimingError(Exception):
    """A timing run that failed, could not run or left an unreadable report."""


@dataclass
class Hop:
    source: str
    target: str
    start: str
    end: str
    delay: float
    through: list

    def name(self):
        pins = f" ({', '.join(self.through)})" if self.through else ""
        return f"{self.source} -> {self.target}{pins}"


@dataclass
class Report:
    unannotated: int
    partial: int
    slew: float
    load: float
    hops: list = field(default_factory=list)

    def worst(self, edge=None):
        """Greatest hop delay, of one output edge or of both."""
        found = [hop for hop in self.hops if edge is None or hop.end == edge]
        if not found:
            raise TimingError(f"no hop ends on a {edge} edge" if edge else "no hop in the report")
        return max(found, key=lambda hop: (hop.delay, hop.source, hop.target))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def number(text, what, line):
    try:
        value = float(text)
    except ValueError:
        raise TimingError(f"{what} is not a number in {line!r}") from None
    if not math.isfinite(value):
        raise TimingError(f"{what} is not finite in {line!r}")
    return value


def parse(text):
    """Records of block/sta.tcl, checked for the parasitics and both edges."""
    parasitics = conditions = None
    hops, done = [], False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("Warning"):
            continue
        if done:
            raise TimingError(f"line after the end of the run: {line!r}")
        if line == DONE:
            done = True
            continue
        if match := HOP.match(line):
            source, target, start, end, delay, through = match.groups()
            delay = number(delay, "hop delay", line)
            if delay <= 0:
                raise TimingError(f"hop delay is not positive in {line!r}")
            hops.append(Hop(source, target, start, end, delay, through.split(",") if through else []))
        elif match := PARASITICS.match(line):
            parasitics = int(match.group(1)), int(match.group(2))
        elif match := CONDITIONS.match(line):
            conditions = (number(match.group(1), "slew", line), number(match.group(2), "load", line))
        else:
            raise TimingError(f"cannot read the line {line!r}")

    if not done:
        raise TimingError("the run stopped before its end (no 'tarn done')")
    if parasitics is None:
        raise TimingError("no parasitic annotation in the report")
    if conditions is None:
        raise TimingError("no conditions in the report")
    unannotated, partial = parasitics
    if unannotated or partial:
        raise TimingError(f"the SPEF leaves {unannotated} drivers unannotated and {partial} partly "
                          "annotated, so wire delays are missing")
    if not hops:
        raise TimingError("no path from a *_IN port to a *_OUT port")
    report = Report(unannotated, partial, *conditions, hops)
    for edge in EDGES:
        report.worst(edge)
    return report


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def tool(name):
    found = shutil.which(name)
    if not found:
        raise TimingError(f"{name} is not on the PATH; the tile's timing needs OpenSTA")
    return found


def run(liberty_file, netlist, spef, slew, load, folder, top=TOP, script=SCRIPT):
    """OpenSTA on a routed tile; the parsed report and the run's log."""
    for what, path in (("Liberty", liberty_file), ("netlist", netlist), ("SPEF", spef), ("script", script)):
        if not Path(path).is_file():
            raise TimingError(f"{what} {path} not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, TILE_LIBERTY=str(liberty_file), TILE_NETLIST=str(netlist),
                       TILE_SPEF=str(spef), TILE_TOP=top, TILE_SLEW=f"{slew:g}", TILE_LOAD=f"{load:g}",
                       TILE_REPORT=str(folder))
    command = [tool("sta"), "-no_init", "-no_splash", "-exit", str(script)]
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise TimingError(f"OpenSTA ran past {TIMEOUT} s") from None
    log = folder / "sta.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-5:])
        raise TimingError(f"OpenSTA failed ({result.returncode}), see {log}:\n{tail}")
    try:
        report = parse(result.stdout)
    except TimingError as error:
        raise TimingError(f"{log}: {error}") from None
    if not (math.isclose(report.slew, slew, rel_tol=1e-4) and math.isclose(report.load, load, rel_tol=1e-4)):
        raise TimingError(f"{log}: OpenSTA ran at slew {report.slew:g} and load {report.load:g}, "
                          f"not {slew:g} and {load:g}")
    return report


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def cell(library, name):
    found = library.child("cell", name)
    if found is None:
        raise TimingError(f"{library.path}: no cell {name}")
    return found


def pin_capacitance(library, cell_name, pin_name):
    pin = cell(library, cell_name).child("pin", pin_name)
    if pin is None or pin.get("capacitance") is None:
        raise TimingError(f"{library.path}: no capacitance of {cell_name}/{pin_name}")
    value = number(pin.get("capacitance"), f"capacitance of {cell_name}/{pin_name}", pin.get("capacitance"))
    if value <= 0:
        raise TimingError(f"{library.path}: capacitance of {cell_name}/{pin_name} is not positive")
    return value


def track_load(library):
    """Largest data-pin capacitance of the MUX4, in pF."""
    return max(pin_capacitance(library, LOAD_CELL, pin) for pin in LOAD_PINS)


def interpolate(table, slew, load):
    """Table value at an input slew and output load, linear past the ends."""
    axes = {"input_net_transition": slew, "total_output_net_capacitance": load}
    if len(table.variables) != 2 or set(table.variables) != set(axes):
        raise TimingError(f"{table.group.where()}: table axes {table.variables} are not slew and load")
    points = [axes[variable] for variable in table.variables]

    def bracket(index, value):
        position = min(max(bisect.bisect_right(index, value), 1), len(index) - 1)
        low, high = index[position - 1], index[position]
        return position - 1, (value - low) / (high - low)

    (row, row_part), (column, column_part) = (bracket(index, value)
                                              for index, value in zip(table.indices, points))
    corners = [[table.values[row + down][column + across] for across in (0, 1)] for down in (0, 1)]
    near = corners[0][0] + (corners[0][1] - corners[0][0]) * column_part
    far = corners[1][0] + (corners[1][1] - corners[1][0]) * column_part
    return near + (far - near) * row_part


def cell_delay(library, cell_name, input_pin, output_pin, edge, slew, load):
    """Delay of one arc from its Liberty table."""
    pin = cell(library, cell_name).child("pin", output_pin)
    arcs = [timing for timing in (pin.children("timing") if pin else []) if timing.get("related_pin") == input_pin]
    if len(arcs) != 1:
        raise TimingError(f"{library.path}: {len(arcs)} arcs from {cell_name}/{input_pin} to {output_pin}")
    tables = arcs[0].children(f"cell_{edge}")
    if len(tables) != 1:
        raise TimingError(f"{library.path}: no single cell_{edge} of {cell_name} {input_pin} to {output_pin}")
    return interpolate(liberty.table(tables[0], library), slew, load)


# ------------------------------------------------------------------------------
# SPEF
# ------------------------------------------------------------------------------

UNITS = {"C": {"PF": 1.0, "FF": 1e-3}, "R": {"OHM": 1.0, "KOHM": 1e3}}


@dataclass
class Net:
    name: str
    ports: dict = field(default_factory=dict)      # port: direction
    pins: dict = field(default_factory=dict)       # instance/pin: (direction, cell)
    capacitance: dict = field(default_factory=dict)  # node: pF to ground
    couplings: list = field(default_factory=list)    # (node, node, pF)
    resistors: list = field(default_factory=list)    # (node, node, ohm)


def read_spef(path):
    """Nets of a SPEF, with node names resolved, C in pF and R in ohm."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise TimingError(f"SPEF {path} not found") from None
    names, units, nets = {}, {}, {}
    divider = "/"
    net = section = None

    def resolve(token):
        head, colon, tail = token.partition(":")
        head = names.get(head, head)
        if not colon:
            return head
        # An instance's pin takes the hierarchy divider, a net's inner node keeps its colon
        return f"{head}/{tail}" if tail and not tail.isdigit() else f"{head}:{tail}"

    for line_number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        where = f"{path}:{line_number}"
        key = words[0]
        if key in ("*C_UNIT", "*R_UNIT"):
            if len(words) != 3 or words[2].upper() not in UNITS[key[1]]:
                raise TimingError(f"{where}: cannot read {line.strip()!r}")
            units[key[1]] = float(words[1]) * UNITS[key[1]][words[2].upper()]
        elif key == "*DIVIDER" and len(words) == 2:
            divider = words[1]
        elif key == "*NAME_MAP":
            section = "names"
        elif key in ("*PORTS", "*POWER_NETS", "*GROUND_NETS"):
            section = key
        elif section == "names" and re.fullmatch(r"\*\d+", key):
            if len(words) != 2:
                raise TimingError(f"{where}: cannot read the name map line {line.strip()!r}")
            names[key] = words[1].replace(divider, "/")
        elif key == "*D_NET":
            if len(words) != 3:
                raise TimingError(f"{where}: cannot read {line.strip()!r}")
            net = Net(names.get(words[1], words[1]))
            nets[net.name] = net
            section = "net"
        elif key in ("*CONN", "*CAP", "*RES"):
            if net is None:
                raise TimingError(f"{where}: {key} outside a *D_NET")
            section = key
        elif key == "*END":
            net, section = None, None
        elif net is not None and section == "*CONN" and key in ("*P", "*I"):
            if len(words) < 3:
                raise TimingError(f"{where}: cannot read {line.strip()!r}")
            node = resolve(words[1])
            if key == "*P":
                net.ports[node] = words[2]
            else:
                cell_name = words[words.index("*D") + 1] if "*D" in words[3:-1] else None
                net.pins[node] = (words[2], cell_name)
        elif net is not None and section == "*CAP":
            try:
                value = float(words[-1]) * units["C"]
            except (ValueError, KeyError):
                raise TimingError(f"{where}: cannot read the capacitance {line.strip()!r}") from None
            if len(words) == 3:
                node = resolve(words[1])
                net.capacitance[node] = net.capacitance.get(node, 0.0) + value
            elif len(words) == 4:
                net.couplings.append((resolve(words[1]), resolve(words[2]), value))
            else:
                raise TimingError(f"{where}: cannot read the capacitance {line.strip()!r}")
        elif net is not None and section == "*RES":
            try:
                value = float(words[3]) * units["R"]
            except (ValueError, KeyError, IndexError):
                raise TimingError(f"{where}: cannot read the resistance {line.strip()!r}") from None
            net.resistors.append((resolve(words[1]), resolve(words[2]), value))
        elif section in ("net", "*CONN", "*CAP", "*RES"):
            raise TimingError(f"{where}: cannot read {line.strip()!r} in a *D_NET")
    if not nets:
        raise TimingError(f"SPEF {path} holds no *D_NET")
    return nets


def node_capacitance(net, library, load):
    """Capacitance at each node of a net in pF: wire, coupling, pins and the port load."""
    nodes = set(net.ports) | set(net.pins)
    for first, second, _ in net.resistors:
        nodes.update((first, second))
    nodes.update(net.capacitance)

    # Coupling is taken to ground at this net's own node
    total = {node: 0.0 for node in nodes}
    for node, value in net.capacitance.items():
        total[node] += value
    for first, second, value in net.couplings:
        own = first if first in nodes else second if second in nodes else None
        if own is None:
            raise TimingError(f"net {net.name}: coupling between {first} and {second} touches neither node")
        total[own] += value
    for node, (direction, cell_name) in net.pins.items():
        if direction == "I":
            if cell_name is None:
                raise TimingError(f"net {net.name}: no cell named for the pin {node}")
            total[node] += pin_capacitance(library, cell_name, node.rsplit("/", 1)[1])
    for node, direction in net.ports.items():
        if direction == "O":
            total[node] += load
    return total


def elmore(net, source, target, capacitance):
    """Elmore delay in ns from one node of a tree-shaped net to another."""
    neighbours = {}
    for first, second, value in net.resistors:
        neighbours.setdefault(first, []).append((second, value))
        neighbours.setdefault(second, []).append((first, value))
    if source not in neighbours and source != target:
        raise TimingError(f"net {net.name}: no resistor at {source}")

    parent, order, stack = {source: None}, [], [source]
    while stack:
        node = stack.pop()
        order.append(node)
        for other, value in neighbours.get(node, []):
            if other in parent:
                if parent[node] is None or parent[node][0] != other:
                    raise TimingError(f"net {net.name}: resistors form a loop at {other}")
                continue
            parent[other] = (node, value)
            stack.append(other)
    if target not in parent:
        raise TimingError(f"net {net.name}: {target} is not reached from {source}")

    downstream = {node: capacitance.get(node, 0.0) for node in order}
    for node in reversed(order[1:]):
        downstream[parent[node][0]] += downstream[node]
    delay, node = 0.0, target
    while parent[node] is not None:
        above, value = parent[node]
        delay += value * downstream[node]
        node = above
    return delay * 1e-12 / 1e-9


def hand_sum(hop, library, nets, slew, load):
    """Wire, cell and wire delay of a hop through one cell, in ns.

    The cell is looked up at the stated input slew and the output net's whole
    capacitance, and each wire by its Elmore delay, an upper bound of the
    wire's 50 % delay.
    """
    if len(hop.through) != 2:
        raise TimingError(f"hop {hop.name()}: the hand sum takes a hop through one cell")
    input_pin, output_pin = hop.through
    instance, input_name = input_pin.rsplit("/", 1)
    if output_pin.rsplit("/", 1)[0] != instance:
        raise TimingError(f"hop {hop.name()}: the two pins are not on one cell")
    incoming = next((net for net in nets.values() if hop.source in net.ports), None)
    outgoing = next((net for net in nets.values() if hop.target in net.ports), None)
    if incoming is None or outgoing is None:
        raise TimingError(f"hop {hop.name()}: no SPEF net at {hop.source if incoming is None else hop.target}")
    if input_pin not in incoming.pins or output_pin not in outgoing.pins:
        raise TimingError(f"hop {hop.name()}: the SPEF nets do not reach the cell's pins")
    cell_name = incoming.pins[input_pin][1]

    incoming_caps = node_capacitance(incoming, library, load)
    outgoing_caps = node_capacitance(outgoing, library, load)
    wire_in = elmore(incoming, hop.source, input_pin, incoming_caps)
    delay = cell_delay(library, cell_name, input_name, output_pin.rsplit("/", 1)[1], hop.end, slew,
                       sum(outgoing_caps.values()))
    wire_out = elmore(outgoing, output_pin, hop.target, outgoing_caps)
    return wire_in, delay, wire_out


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def liberty_files(cells, pdk_root=None):
    if cells == "tarn":
        return dict(LIBRARY)
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TimingError("PDK_ROOT is not set, so the kit's Liberty cannot be read")
    return {corner: Path(pdk_root) / path for corner, path in KIT_LIBERTY.items()}


def read_liberty(path):
    try:
        return liberty.read(path)
    except LibertyError as error:
        raise TimingError(str(error)) from None


def check_hand(delay, hand, what, tolerance=TOLERANCE):
    """Relative difference of OpenSTA's delay from the hand sum, held to the tolerance."""
    if not (hand > 0 and math.isfinite(hand)):
        raise TimingError(f"{what}: hand sum {hand!r} is not a positive delay")
    error = delay / hand - 1
    if abs(error) > tolerance:
        raise TimingError(f"{what}: OpenSTA's worst hop {delay:.4f} ns differs from the hand sum "
                          f"{hand:.4f} ns by {100 * error:+.1f} %, more than {100 * tolerance:g} %")
    return error


def corner_figures(label, corner, liberty_file, views, out, slew, load, top=TOP):
    folder = Path(out) / f"{label}_{corner}"
    report = run(liberty_file, Path(views) / "6_final.v", Path(views) / "6_final.spef", slew, load,
                 folder, top)
    worst = report.worst()
    parts = hand_sum(worst, read_liberty(liberty_file), read_spef(Path(views) / "6_final.spef"), slew, load)
    hand = sum(parts)
    error = check_hand(worst.delay, hand, f"{label} at {corner}")
    prefix = f"{label}.{corner}"
    figures = [
        (f"{prefix}.slew_ns", f"{slew:g}"),
        (f"{prefix}.load_pf", f"{load:.6g}"),
        (f"{prefix}.hops", str(len(report.hops))),
    ]
    for edge in EDGES:
        hop = report.worst(edge)
        figures += [(f"{prefix}.hop_{edge}_ns", f"{hop.delay:.4f}"), (f"{prefix}.hop_{edge}_path", hop.name())]
    figures += [
        (f"{prefix}.hop_ns", f"{worst.delay:.4f}"),
        (f"{prefix}.hand_ns", f"{hand:.4f}"),
        (f"{prefix}.hand_wire_in_ns", f"{parts[0]:.4f}"),
        (f"{prefix}.hand_cell_ns", f"{parts[1]:.4f}"),
        (f"{prefix}.hand_wire_out_ns", f"{parts[2]:.4f}"),
        (f"{prefix}.hand_difference_pct", f"{100 * error:+.2f}"),
    ]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m block.timing",
                                     description="Worst track-to-track hop delay of the routed tile.")
    parser.add_argument("--cells", choices=("tarn", "stdcell"), default="tarn",
                        help="the tile's cells: the library's or the kit's sg13g2_stdcell")
    parser.add_argument("--views", type=Path, default=BUILD, help="folder of 6_final.v and 6_final.spef")
    parser.add_argument("--out", type=Path, default=BUILD / "sta", help="folder of the reports and figures")
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--slew", type=float, default=SLEW, help="input transition in ns")
    parser.add_argument("--corner", choices=CORNERS, action="append", help="one corner (default: all)")
    args = parser.parse_args(argv)
    label = "tarn" if args.cells == "tarn" else "kit"

    figures = []
    try:
        files = liberty_files(args.cells)
        for corner in args.corner or CORNERS:
            load = track_load(read_liberty(LIBRARY[corner]))
            figures += corner_figures(label, corner, files[corner], args.views, args.out, args.slew, load,
                                      args.top)
    except TimingError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1

    lines = [f"{name} = {value}" for name, value in figures]
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / f"{label}_hops.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
