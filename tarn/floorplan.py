# ==============================================================================
# tarn/floorplan.py : Routable column order of paired N and P devices
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass, replace

from tarn.euler import Column, Device, EulerError, Placement, Slot, read_network, trail_cover
from tarn.template import TEMPLATE

# Metal1 tracks of the N to P gap beside the two poly bars, at five tracks
GAP_TRACKS = 2

# The MUX4 takes 8,371 visits at two tracks and 78,457 at three
VISIT_LIMIT = 200_000

TRANSMISSION = "transmission"
COMMON = "common"


class FloorplanError(EulerError):
    pass


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    """One column: a transmission gate, or an N and a P device on one gate net.

    The nets are the (left, right) diffusion nets of each row before a flip.
    """
    kind: str
    n: Device
    p: Device
    finger: int
    fingers: int
    n_nets: tuple
    p_nets: tuple

    @property
    def key(self):
        return (self.n.name, self.p.name)

    def nets(self, flipped):
        if flipped:
            return self.n_nets[::-1], self.p_nets[::-1]
        return self.n_nets, self.p_nets

    def terminals(self):
        """Nets of both rows' diffusions, and of the gate where it is common."""
        return [*self.n_nets, *self.p_nets] + ([self.n.gate] if self.kind == COMMON else [])


def diffusion(device):
    return frozenset((device.drain, device.source))


def pairs(cell, devices):
    """N and P devices paired, transmission gates first and then common gates.

    Candidates are taken in name order, and a common-gate partner that shares
    a diffusion net (an inverter's output) is taken before one that does not.
    """
    free_n = sorted((item for item in devices if item.kind == "n"), key=lambda item: item.name)
    free_p = sorted((item for item in devices if item.kind == "p"), key=lambda item: item.name)
    found = []
    for n in list(free_n):
        for p in free_p:
            if diffusion(n) == diffusion(p) and n.gate != p.gate:
                found.append((TRANSMISSION, n, p))
                free_n.remove(n)
                free_p.remove(p)
                break
    candidates = sorted(((not diffusion(n) & diffusion(p), n.name, p.name), n, p)
                        for n in free_n for p in free_p if n.gate == p.gate)
    for _, n, p in candidates:
        if n in free_n and p in free_p:
            found.append((COMMON, n, p))
            free_n.remove(n)
            free_p.remove(p)

    alone = free_n + free_p
    if alone:
        names = ", ".join(f"{item.name} ({item.kind.upper()}, gate {item.gate}, {item.drain}/{item.source})"
                          for item in alone)
        raise FloorplanError(f"{cell}: no transmission-gate or common-gate partner for {names}, "
                             f"so the floor plan cannot place them")
    return found


def finger_count(n, p, template=TEMPLATE):
    """Fewest equal fingers, the same in both rows, that fit both bands."""
    return max(1, *(math.ceil(round(item.width / limit, 9))
                    for item, limit in ((n, template.n_width_max), (p, template.p_width_max))))


def units(cell, devices, template=TEMPLATE):
    if not devices:
        raise FloorplanError(f"{cell} has no transistors to place")
    found = []
    for kind, n, p in pairs(cell, devices):
        if kind == TRANSMISSION:
            n_nets = p_nets = tuple(sorted(diffusion(n)))
        else:
            # A net of both rows on one side, else the two bulk nets
            shared = sorted(diffusion(n) & diffusion(p))
            if shared:
                left_n = left_p = shared[0]
            elif n.bulk in diffusion(n) and p.bulk in diffusion(p):
                left_n, left_p = n.bulk, p.bulk
            else:
                left_n, left_p = n.source, p.source
            n_nets = (left_n, n.drain if n.source == left_n else n.source)
            p_nets = (left_p, p.drain if p.source == left_p else p.source)
        count = finger_count(n, p, template)
        n_finger = replace(n, width=round(n.width / count, 6))
        p_finger = replace(p, width=round(p.width / count, 6))
        found += [Unit(kind, n_finger, p_finger, finger, count, n_nets, p_nets)
                  for finger in range(1, count + 1)]
    return found


# ------------------------------------------------------------------------------
# Selects
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Select:
    """A select net and its complement, on the gates of transmission gates."""
    nets: frozenset
    gates: tuple
    inverters: tuple
    output: str | None

    def role(self, unit):
        if unit.key in self.gates:
            return "gate"
        if unit.key in self.inverters:
            return "inverter"
        return None


def selects(cell, found):
    """Selects with their transmission gates, and the inverters from one net to the other."""
    result = []
    for nets in sorted({frozenset((unit.n.gate, unit.p.gate)) for unit in found
                        if unit.kind == TRANSMISSION}, key=sorted):
        gates = sorted({unit.key for unit in found
                        if unit.kind == TRANSMISSION and {unit.n.gate, unit.p.gate} == nets})
        inverters = [unit for unit in found if unit.kind == COMMON and unit.n.gate in nets
                     and nets - {unit.n.gate} <= set(unit.n_nets) & set(unit.p_nets)]
        if len({unit.key for unit in inverters}) > 1:
            raise FloorplanError(f"{cell}: the select {'/'.join(sorted(nets))} has more than one "
                                 f"inverter, and only one can stand at the end of its run")
        output = next(iter(nets - {inverters[0].n.gate})) if inverters else None
        result.append(Select(nets, tuple(gates), tuple({unit.key for unit in inverters}), output))

    # The poly bars reach nothing but the select's own gates and inverter
    for select in result:
        for unit in found:
            touched = {unit.n.gate, unit.p.gate, *unit.n_nets, *unit.p_nets} & select.nets
            if touched and not select.role(unit):
                raise FloorplanError(f"{cell}: {unit.n.name}/{unit.p.name} uses the select "
                                     f"{', '.join(sorted(touched))} outside its transmission gates "
                                     f"and inverter, where the poly bars do not reach")
    return result


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# Places along the cell in half columns: boundary b (left of column b) and column c
def boundary_place(boundary):
    return 2 * boundary


def column_place(column):
    return 2 * column + 1


@dataclass(frozen=True)
class State:
    order: tuple
    counts: tuple
    ends: tuple | None
    breaks: int
    crowded: int
    edges: int
    spans: dict
    left: dict
    blocks: tuple

    def wire(self):
        """Metal1 length so far, the open spans taken to the last boundary."""
        end = boundary_place(len(self.order))
        return sum((last if self.left[net] == 0 else end) - first
                   for net, (first, last) in self.spans.items())


class Search:
    """Depth-first search of unit orders and flips, bounded by the best order found.

    The children of a state are tried in the order of their column key, and a
    state whose cost already reaches the best is dropped, so the order returned
    is the least by key among those of least cost.
    """

    def __init__(self, cell, found, tracks, visit_limit):
        self.cell, self.tracks, self.limit = cell, tracks, visit_limit
        self.selects = selects(cell, found)
        classes = {}
        for unit in found:
            classes.setdefault(unit.key, []).append(unit)
        self.members = [classes[key] for key in sorted(classes)]
        self.supplies = {unit.n.bulk for unit in found} | {unit.p.bulk for unit in found}

        # Nets on Metal1 tracks: all but the supplies and the selects in poly,
        # and each inverter's output, joined to its run's end by one more terminal
        quiet = self.supplies.union(*(select.nets for select in self.selects))
        self.terminals = {}
        for unit in found:
            for net in unit.terminals():
                if net not in quiet or net in {select.output for select in self.selects}:
                    self.terminals[net] = self.terminals.get(net, 0) + 1
        for select in self.selects:
            if select.output:
                self.terminals[select.output] += 1
        self.tracked = {net for net in self.terminals
                        if sum(net in unit.terminals() for unit in found) > 1}
        self.block_sizes = [sum(len(classes[key]) for key in (*select.gates, *select.inverters))
                            for select in self.selects]
        self.visits = 0
        self.best = None
        self.bounds = {}

    def run(self):
        start = State((), tuple(len(members) for members in self.members), None, 0, 0, 0, {},
                      dict(self.terminals), tuple(((), 0, "before") for _ in self.selects))
        self.extend(start)
        return self.best

    def cost(self, state):
        """Cost so far, with the breaks still to come at their least."""
        return (state.breaks + self.fewest_breaks(state), state.wire(), state.crowded, state.edges)

    def fewest_breaks(self, state):
        """Breaks still to come: a row needs a trail for each connected group of
        nets of the units left, or half its odd-degree nets where it has more
        than two, and each trail but one that continues the last column breaks."""
        key = (state.counts, state.ends)
        if key not in self.bounds:
            total = 0
            for row in (0, 1):
                edges = [(members[0].nets(False)[row], number)
                         for number, members in zip(state.counts, self.members) if number]
                trails, starts = trail_cover(edges)
                end = None if state.ends is None else state.ends[row]
                total += max(0, trails - (end is None or end in starts))
            self.bounds[key] = total
        return self.bounds[key]

    def extend(self, state):
        self.visits += 1
        if self.visits > self.limit:
            raise FloorplanError(f"{self.cell}: the floor plan search visited more than "
                                 f"{self.limit} states without finishing")
        cost = self.cost(state)
        if self.best is not None and cost >= self.best[0]:
            return
        if not any(state.counts):
            self.best = (cost, state)
            return
        children = []
        for index, number in enumerate(state.counts):
            if number:
                unit = self.members[index][0]
                children += [(self.column_key(unit, flipped), index, flipped) for flipped in (False, True)]
        for _, index, flipped in sorted(children):
            following = self.step(state, index, flipped)
            if following is not None:
                self.extend(following)

    @staticmethod
    def column_key(unit, flipped):
        (n_left, n_right), (p_left, p_right) = unit.nets(flipped)
        return (n_right, n_left, p_right, p_left, unit.n.name, unit.p.name)

    def step(self, state, index, flipped):
        """State after one more unit of class index, or None where a rule refuses it."""
        unit = self.members[index][0]
        n_nets, p_nets = unit.nets(flipped)
        column = len(state.order)
        breaks_n = state.ends is not None and state.ends[0] != n_nets[0]
        breaks_p = state.ends is not None and state.ends[1] != p_nets[0]
        counts = state.counts[:index] + (state.counts[index] - 1,) + state.counts[index + 1:]
        last = not any(counts)
        crowded, edges = state.crowded, state.edges
        if column == 0:
            edges += (n_nets[0] not in self.supplies) + (p_nets[0] not in self.supplies)
        if last:
            edges += (n_nets[1] not in self.supplies) + (p_nets[1] not in self.supplies)

        # Select blocks: one contiguous run with the inverter at one end, and
        # one field between the polarities at a break in both rows
        blocks, links = [], []
        for number, (select, (tokens, placed, status)) in enumerate(zip(self.selects, state.blocks)):
            role = select.role(unit)
            if role is None:
                if status == "open" and placed < self.block_sizes[number]:
                    return None
                blocks.append((tokens, placed, "closed" if status == "open" else status))
                continue
            if status == "closed":
                return None
            token = "inverter" if role == "inverter" else unit.n.gate
            if tokens and tokens[-1] != token:
                if "inverter" in (token, tokens[-1]):
                    links.append((select.output, column_place(column - (token == "inverter"))))
                elif not (breaks_n and breaks_p):
                    return None
                else:
                    crowded += sum(net not in self.tracked for net in (*state.ends, n_nets[0], p_nets[0]))
                tokens += (token,)
                gates = [item for item in tokens if item != "inverter"]
                if "inverter" in tokens[1:-1] or len(tokens) - len(gates) > 1 or len(gates) > 2:
                    return None
            elif not tokens:
                tokens = (token,)
            blocks.append((tokens, placed + 1, "open"))

        # Metal1 spans, at most tracks of them over the new column and boundary
        spans, left = dict(state.spans), dict(state.left)
        places = [(n_nets[0], boundary_place(column)), (p_nets[0], boundary_place(column)),
                  (n_nets[1], boundary_place(column + 1)), (p_nets[1], boundary_place(column + 1))]
        if unit.kind == COMMON:
            places.append((unit.n.gate, column_place(column)))
        for net, where in places + links:
            if net in left:
                left[net] -= 1
                first, far = spans.get(net, (where, where))
                spans[net] = (min(first, where), max(far, where))
        end = boundary_place(column + 1)
        reach = {net: (first, far if left[net] == 0 else end) for net, (first, far) in spans.items()}
        for where in range(boundary_place(column), end + 1):
            if crossing(reach, where) > self.tracks:
                return None

        return State(state.order + ((index, flipped),), counts, (n_nets[1], p_nets[1]),
                     state.breaks + breaks_n + breaks_p, crowded, edges, spans, left, tuple(blocks))


def crossing(spans, where):
    """Spans over a place, a net at one place alone taking no track."""
    return sum(1 for first, last in spans.values() if first <= where <= last and first < last)


# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Floorplan:
    placement: Placement
    units: tuple
    spans: dict
    wire: int
    crowded: int
    edges: int
    tracks: int

    @property
    def cell(self):
        return self.placement.cell

    @property
    def visits(self):
        return self.placement.visits

    def rows(self):
        """(N name, P name, finger, N left, N right, P left, P right) a column."""
        return [(column.n.device.name, column.p.device.name, finger,
                 column.n.left, column.n.right, column.p.left, column.p.right)
                for column, finger in zip(self.placement.columns, (unit.finger for unit in self.units))]

    def over(self, where):
        """Nets whose spans pass a place."""
        return sorted(net for net, (first, last) in self.spans.items() if first <= where <= last and first < last)


def arrange(cell, devices, tracks=GAP_TRACKS, visit_limit=VISIT_LIMIT, template=TEMPLATE) -> Floorplan:
    """Column order of least cost, refusing any that breaks the track limit or the select rules.

    The cost is, in this order: the diffusion breaks, counted in each row as
    in tarn/euler.py; the Metal1 length, the summed spans in half columns;
    the Cont places beside a field whose net has no track, where the Cont
    row is wanted for the select's crossing; and the Cont places at the cell
    edges on a signal net rather than a supply. Ties, the mirror image among
    them, go to the order whose columns, read from the left, sort first by
    (N right net, N left net, P right net, P left net, N name, P name).
    Eight orders of tl_mux4_1 tie on cost (its mirror image, its S0
    polarities swapped and its LOW and HIGH branches exchanged), and this
    rule was chosen because it takes the one that tarn/cells/mux4.py draws.
    """
    found = units(cell, devices, template)
    search = Search(cell, found, tracks, visit_limit)
    best = search.run()
    if best is None:
        raise FloorplanError(f"{cell}: no column order keeps to {tracks} Metal1 track(s) in the gap "
                             f"and to one run with one field for each select")
    (_, wire, crowded, edges), state = best

    columns, placed, used = [], [], {}
    for index, flipped in state.order:
        members = search.members[index]
        unit = members[used.get(index, 0)]
        used[index] = used.get(index, 0) + 1
        n_nets, p_nets = unit.nets(flipped)
        columns.append(Column(Slot(unit.n, *n_nets), Slot(unit.p, *p_nets)))
        placed.append(unit)
    placement = Placement(cell, tuple(columns), search.visits)
    return Floorplan(placement, tuple(placed), dict(state.spans), wire, crowded, edges, tracks)


def place(path, cell, tracks=GAP_TRACKS, visit_limit=VISIT_LIMIT) -> Floorplan:
    return arrange(cell, read_network(path, cell), tracks, visit_limit)


def columns(path, cell, tracks=GAP_TRACKS):
    """(N name, P name, finger, N left, N right, P left, P right) of each column, left to right."""
    return place(path, cell, tracks).rows()


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def report(plan):
    placement = plan.placement
    breaks = {kind: placement.breaks(kind) for kind in ("n", "p")}
    lines = [f"{plan.cell}: columns {len(placement.columns)}, breaks {placement.break_count} "
             f"(N {len(breaks['n'])}, P {len(breaks['p'])}), Metal1 {plan.wire} half columns, "
             f"untracked nets beside fields {plan.crowded}, signal nets at the edges {plan.edges}, "
             f"visits {plan.visits}", ""]
    table = placement.table().splitlines()
    width = max(len(line) for line in table)
    lines.append(f"{table[0]:{width}}  Finger  N width  P width")
    for line, unit in zip(table[1:], plan.units):
        lines.append(f"{line:{width}}  {f'{unit.finger} of {unit.fingers}':6}  "
                     f"{unit.n.width:<7g}  {unit.p.width:g}")
    lines.append("")
    for kind in ("n", "p"):
        after = ", ".join(str(index) for index in breaks[kind]) or "none"
        lines.append(f"{kind.upper()} breaks after columns: {after}")
    lines += ["", f"Spans on the {plan.tracks} gap track(s):"]
    for net, (first, last) in sorted(plan.spans.items(), key=lambda item: (item[1], item[0])):
        if first < last:
            lines.append(f"  {net:8} from {place_name(first)} to {place_name(last)}")
    lines += ["", "Spans over each boundary:"]
    for boundary in range(len(placement.columns) + 1):
        nets = plan.over(boundary_place(boundary))
        lines.append(f"  {boundary:2}  {len(nets)}  {' '.join(nets)}".rstrip())
    return "\n".join(lines)


def place_name(where):
    return f"boundary {where // 2}" if where % 2 == 0 else f"column {where // 2}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Routable column order of a cell's paired devices.")
    parser.add_argument("schematic", help="SPICE file holding the .SUBCKT")
    parser.add_argument("cell", help=".SUBCKT name")
    parser.add_argument("--tracks", type=int, default=GAP_TRACKS, help="Metal1 tracks in the N to P gap")
    args = parser.parse_args(argv)
    try:
        plan = place(args.schematic, args.cell, args.tracks)
    except EulerError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    print(report(plan))
    return 0


if __name__ == "__main__":
    sys.exit(main())
