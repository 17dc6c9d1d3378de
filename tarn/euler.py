# ==============================================================================
# tarn/euler.py : Euler-path gate order of a cell's transistors
# ==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
KINDS = ("n", "p")
PARAMETERS = ("w", "l", "ng", "m")

# Exact search, limited by count. Random networks took at most about 5,000
# visits at 12 devices a row and 130,000 at 16.
ROW_LIMIT = 16
VISIT_LIMIT = 200_000

# Width and length in um, suffix u or n, a bare number in metres
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([un]?)$", re.IGNORECASE)
SCALE = {"": 1e6, "u": 1.0, "n": 1e-3}
SIZE_RANGE = (0.01, 100.0)

INLINE_COMMENT = re.compile(r"(;|(^|\s)\$).*$")


class EulerError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float


@dataclass(frozen=True)
class Slot:
    device: Device
    left: str
    right: str

    @property
    def gate(self):
        return self.device.gate


@dataclass(frozen=True)
class Column:
    n: Slot | None
    p: Slot | None

    @property
    def split(self) -> bool:
        return self.n is not None and self.p is not None and self.n.gate != self.p.gate

    def slot(self, kind):
        if kind not in KINDS:
            raise ValueError(f"row kind {kind!r} is neither 'n' nor 'p'")
        return self.n if kind == "n" else self.p


@dataclass(frozen=True)
class Placement:
    cell: str
    columns: tuple[Column, ...]
    visits: int = field(default=0, compare=False)

    def breaks(self, kind) -> list[int]:
        """Indices i where columns i and i + 1 share no diffusion in the row."""
        if kind not in KINDS:
            raise ValueError(f"row kind {kind!r} is neither 'n' nor 'p'")
        slots = [column.slot(kind) for column in self.columns]
        return [index for index, (left, right) in enumerate(zip(slots, slots[1:]))
                if left is None or right is None or left.right != right.left]

    @property
    def break_count(self) -> int:
        return len(self.breaks("n")) + len(self.breaks("p"))

    @property
    def split_count(self) -> int:
        return sum(column.split for column in self.columns)

    def table(self):
        """The columns as aligned text, one line each."""
        rows = [("Column", "N device", "N left", "N gate", "N right",
                 "P device", "P left", "P gate", "P right")]
        for index, column in enumerate(self.columns):
            cells = [str(index)]
            for slot in (column.n, column.p):
                cells += ([slot.device.name, slot.left, slot.gate, slot.right] if slot
                          else ["-", "", "", ""])
            rows.append(tuple(cells))
        widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
        return "\n".join("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()
                         for row in rows)


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def logical_lines(text, path):
    """Lines with their line numbers, comments dropped and + continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = INLINE_COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise EulerError(f"{path}:{number}: continuation line with no line before it")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def subckt_body(path, cell):
    path = Path(path)
    if not path.is_file():
        raise EulerError(f"schematic {path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise EulerError(f"schematic {path} cannot be read: {error}") from None

    body, found, current = [], 0, None
    for number, line in logical_lines(text, path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1] if len(words) > 1 else ""
            if current is not None and cell.lower() in (current.lower(), name.lower()):
                raise EulerError(f"{path}:{number}: .SUBCKT {name} is nested inside .SUBCKT {current}")
            if name.lower() == cell.lower():
                found += 1
            current = name
        elif keyword == ".ends":
            current = None
        elif current is not None and current.lower() == cell.lower():
            body.append((number, words))

    if not found:
        raise EulerError(f"schematic {path} has no .SUBCKT {cell}")
    if found > 1:
        raise EulerError(f"schematic {path} defines .SUBCKT {cell} {found} times")
    if current is not None and current.lower() == cell.lower():
        raise EulerError(f"schematic {path} has no .ENDS after .SUBCKT {cell}")
    return body


def size(text, key, name, where):
    match = NUMBER.match(text)
    if not match:
        raise EulerError(f"{where}: {name} has {key}={text}, not a number with a u or n suffix")
    value = round(float(match.group(1)) * SCALE[match.group(2).lower()], 6)
    low, high = SIZE_RANGE
    if not low <= value <= high:
        raise EulerError(f"{where}: {name} has {key}={text}, which is {value:g} um, "
                         f"outside {low:g} to {high:g} um")
    return value


def count(text, key, name, where):
    if not re.fullmatch(r"\d+", text):
        raise EulerError(f"{where}: {name} has {key}={text}, not a whole number")
    if int(text) != 1:
        meaning = "fingers" if key == "ng" else "parallel devices"
        raise EulerError(f"{where}: {name} has {key}={text}, and {meaning} are not placed; "
                         f"write each one as its own device with {key}=1")
    return 1


def device(words, where):
    name = words[0]
    positional, parameters = [], {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            key = key.lower()
            if not key or not value:
                raise EulerError(f"{where}: {name} has the garbled parameter {word!r}")
            if key not in PARAMETERS:
                raise EulerError(f"{where}: {name} has the parameter {key}, not one of {', '.join(PARAMETERS)}")
            if key in parameters:
                raise EulerError(f"{where}: {name} gives {key} twice")
            parameters[key] = value
        elif parameters:
            raise EulerError(f"{where}: {name} has {word!r} after its parameters")
        else:
            positional.append(word)

    if len(positional) != 5:
        raise EulerError(f"{where}: {name} has {len(positional)} words before its parameters, "
                         f"not drain, gate, source, bulk and model")
    drain, gate, source, bulk, model = positional
    if model.lower() not in MODELS:
        raise EulerError(f"{where}: {name} uses the model {model}, not one of {', '.join(MODELS)}")
    for key in ("w", "l"):
        if key not in parameters:
            raise EulerError(f"{where}: {name} has no {key}=")
    for key in ("ng", "m"):
        count(parameters.get(key, "1"), key, name, where)
    return Device(name, MODELS[model.lower()], drain, gate, source, bulk,
                  size(parameters["w"], "w", name, where), size(parameters["l"], "l", name, where))


def read_network(path, cell) -> list[Device]:
    """Transistors of .SUBCKT cell in schematic order."""
    devices = []
    for number, words in subckt_body(path, cell):
        where = f"{path}:{number}"
        letter = words[0][0].lower()
        if letter == ".":
            raise EulerError(f"{where}: control line {words[0]} inside .SUBCKT {cell}")
        if letter not in "mx":
            raise EulerError(f"{where}: element {words[0]} is not a transistor")
        devices.append(device(words, where))

    # Names that differ only in case are one name to SPICE
    seen = set()
    for item in devices:
        if item.name.lower() in seen:
            raise EulerError(f"schematic {path}: device {item.name} is named twice in .SUBCKT {cell}")
        seen.add(item.name.lower())
    spellings = {}
    for item in devices:
        for net in (item.drain, item.gate, item.source, item.bulk):
            spellings.setdefault(net.lower(), set()).add(net)
    for names in spellings.values():
        if len(names) > 1:
            raise EulerError(f"schematic {path}: nets {' and '.join(sorted(names))} in .SUBCKT {cell} "
                             f"differ only in case")
    return devices


# ------------------------------------------------------------------------------
# Row search
# ------------------------------------------------------------------------------

def trail_cover(edges):
    """Fewest trails covering the edges, given as ((net, net), count), and the
    nets a fewest cover can start from.

    Each connected group of nets takes one trail, or half its odd-degree nets
    where it has more than two. A cover can start at a net of odd degree, or
    at any net of a group without one.
    """
    parent, degree = {}, {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for (first, second), number in edges:
        degree[first] = degree.get(first, 0) + number
        degree[second] = degree.get(second, 0) + number
        parent[root(first)] = root(second)
    odd = {}
    for net, value in degree.items():
        odd[root(net)] = odd.get(root(net), 0) + value % 2
    trails = sum(max(1, value // 2) for value in odd.values())
    free = frozenset(net for net, value in degree.items() if value % 2 or not odd[root(net)])
    return trails, free


class Row:
    """Fewest breaks of one row, and every move that keeps to them.

    A state is the devices still to place (a count for each class of
    interchangeable devices), the right net of the last slot and the empty slots
    used so far. Devices with the same gate, diffusion nets, size and bulk form
    one class, so their order never multiplies the states.
    """

    START = None
    EMPTY = ""

    def __init__(self, kind, devices, columns):
        self.kind = kind
        self.empties = columns - len(devices)
        classes = {}
        for item in devices:
            key = (tuple(sorted((item.drain, item.source))), item.gate, item.width, item.length, item.bulk)
            classes.setdefault(key, []).append(item)
        self.keys = sorted(classes)
        self.members = [sorted(classes[key], key=lambda item: item.name) for key in self.keys]
        self.start = (tuple(len(members) for members in self.members), self.START, 0)
        self.remaining = {}
        self.covers = {}
        self.kept = {}
        self.gates = {}

    def moves(self, state):
        """(move, next state, breaks); a move is (class, left, right), or None for an empty slot."""
        counts, end, used = state
        result = []
        for index, number in enumerate(counts):
            if not number:
                continue
            rest = counts[:index] + (number - 1,) + counts[index + 1:]
            first, second = self.keys[index][0]
            for left, right in {(first, second), (second, first)}:
                cost = 0 if end is self.START or end == left else 1
                result.append(((index, left, right), (rest, right, used), cost))
        if used < self.empties:
            result.append((None, (counts, self.EMPTY, used + 1), 0 if end is self.START else 1))
        return result

    def fewest(self, state):
        """Fewest breaks still to come, from the trails that cover the devices left.

        The devices left need at least one trail for each connected group of
        nets, or half its odd-degree nets where it has more than two. Every
        slot still to place adds one adjacency, and a trail adds a break at its
        start. The first trail continues the last slot for free when its right
        net has odd degree, or lies in a group without odd nets, because a
        fewest-trail cover can then start there. Starting a trail anywhere else
        costs a trail more and gains nothing.
        """
        if state in self.remaining:
            return self.remaining[state]
        counts, end, used = state
        devices, trails, free = self.trails(counts)
        slots = devices + self.empties - used
        if not slots:
            best = 0
        else:
            adjacencies = slots - 1 if end is self.START else slots
            best = adjacencies - (devices - trails) - (end in free)
        self.remaining[state] = best
        return best

    def trails(self, counts):
        """Devices left, fewest trails covering them, and the nets a fewest cover can start from."""
        if counts not in self.covers:
            edges = [(key[0], number) for number, key in zip(counts, self.keys) if number]
            self.covers[counts] = (sum(counts), *trail_cover(edges))
        return self.covers[counts]

    def options(self, state):
        """Moves that keep to the fewest breaks, as (order key, gate, move, next state), sorted."""
        if state not in self.kept:
            target = self.fewest(state)
            kept = [(self.order_key(move), self.gate(move), move, successor)
                    for move, successor, cost in self.moves(state)
                    if cost + self.fewest(successor) == target]
            self.kept[state] = sorted(kept, key=lambda option: option[0])
        return self.kept[state]

    def held(self, counts):
        """Devices left for each gate net."""
        if counts not in self.gates:
            held = {}
            for number, key in zip(counts, self.keys):
                if number:
                    held[key[1]] = held.get(key[1], 0) + number
            self.gates[counts] = held
        return self.gates[counts]

    def gate(self, move):
        return None if move is None else self.keys[move[0]][1]

    def order_key(self, move):
        if move is None:
            return (1,)
        _, gate, width, length, bulk = self.keys[move[0]]
        return (0, move[1], move[2], gate, width, length, bulk)


class Search:
    """Depth-first search of both rows for an order within a split budget.

    Only moves that keep each row at its fewest breaks are taken, because the
    rows never constrain each other's breaks. Moves are tried in order-key
    order, so the first order found within the budget is the smallest. A pair
    of row states that failed with some budget is not searched again with that
    budget or less. The bound on the splits still to come is the columns left
    with both slots filled, less the gate nets that both rows still hold.
    """

    def __init__(self, row_n, row_p, limit, cell):
        self.row_n, self.row_p, self.limit, self.cell = row_n, row_p, limit, cell
        self.failed = {}
        self.visits = 0

    def bound(self, state_n, state_p):
        held_n, held_p = self.row_n.held(state_n[0]), self.row_p.held(state_p[0])
        common = sum(min(number, held_p.get(gate, 0)) for gate, number in held_n.items())
        return min(sum(held_n.values()), sum(held_p.values())) - common

    def first(self, state_n, state_p, budget):
        """Smallest list of (N move, P move) from the two states within budget, or None."""
        options_n, options_p = self.row_n.options(state_n), self.row_p.options(state_p)
        if not options_n and not options_p:
            return []
        if self.failed.get((state_n, state_p), -1) >= budget:
            return None
        self.visits += 1
        if self.visits > self.limit:
            raise EulerError(f"{self.cell}: the search visited more than {self.limit} states "
                             f"without an answer")

        for _, gate_n, move_n, next_n in options_n:
            for _, gate_p, move_p, next_p in options_p:
                rest = budget - (gate_n is not None and gate_p is not None and gate_n != gate_p)
                if rest < self.bound(next_n, next_p):
                    continue
                tail = self.first(next_n, next_p, rest)
                if tail is not None:
                    return [(move_n, move_p)] + tail
        self.failed[state_n, state_p] = max(budget, self.failed.get((state_n, state_p), -1))
        return None


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def arrange(cell, devices, visit_limit=VISIT_LIMIT) -> Placement:
    """Gate order of the devices with the fewest breaks, then the fewest split columns.

    Ties go to the order whose columns, read from the left, sort first by
    (left net, right net, gate, width, length, bulk) of the N slot, then of the
    P slot, with empty slots last and names compared by code point. Interchangeable devices take their names in sorted order from
    the left. Nothing depends on the order of the schematic's lines.
    """
    if not devices:
        raise EulerError(f"{cell} has no transistors to place")
    rows = {kind: [item for item in devices if item.kind == kind] for kind in KINDS}
    for kind, members in rows.items():
        if len(members) > ROW_LIMIT:
            raise EulerError(f"{cell} has {len(members)} {kind.upper()} devices, more than the "
                             f"{ROW_LIMIT} that the exact search takes in one row")
    columns = max(len(members) for members in rows.values())
    row_n, row_p = Row("n", rows["n"], columns), Row("p", rows["p"], columns)

    # Split budget from its lower bound up, the first order found is the answer
    search = Search(row_n, row_p, visit_limit, cell)
    chosen = None
    for budget in range(search.bound(row_n.start, row_p.start), columns + 1):
        chosen = search.first(row_n.start, row_p.start, budget)
        if chosen is not None:
            break
    if chosen is None:
        raise EulerError(f"{cell}: the search found no order, which is a fault of tarn/euler.py")

    # Device names within each class, from the left
    queues = {kind: [list(members) for members in row.members] for kind, row in (("n", row_n), ("p", row_p))}

    def slot(kind, move):
        if move is None:
            return None
        index, left, right = move
        return Slot(queues[kind][index].pop(0), left, right)

    placed = tuple(Column(slot("n", move_n), slot("p", move_p)) for move_n, move_p in chosen)
    return Placement(cell, placed, search.visits)


def place(path, cell, visit_limit=VISIT_LIMIT) -> Placement:
    return arrange(cell, read_network(path, cell), visit_limit)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def report(placement):
    breaks = {kind: placement.breaks(kind) for kind in KINDS}
    lines = [f"{placement.cell}: columns {len(placement.columns)}, breaks {placement.break_count} "
             f"(N {len(breaks['n'])}, P {len(breaks['p'])}), split columns {placement.split_count}",
             "", placement.table(), ""]
    for kind in KINDS:
        after = ", ".join(str(index) for index in breaks[kind]) or "none"
        lines.append(f"{kind.upper()} breaks after columns: {after}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gate order of a cell's transistors by Euler paths.")
    parser.add_argument("schematic", help="SPICE file holding the .SUBCKT")
    parser.add_argument("cell", help=".SUBCKT name")
    args = parser.parse_args(argv)
    try:
        placement = place(args.schematic, args.cell)
    except EulerError as error:
        print(f"euler: {error}", file=sys.stderr)
        return 1
    print(report(placement))
    return 0


if __name__ == "__main__":
    sys.exit(main())
