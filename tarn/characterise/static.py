# ==============================================================================
# tarn/characterise/static.py : leakage power and pin capacitance
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

from tarn.characterise import deck, kit, logic, spice, tables

# Leakage walk: each step is held this long, read half-way and near its end.
# The inner node of a clocked inverter's stack floats while its clock is off
# and settles by leakage alone, over microseconds at tt.
HOLD          = 1e-3
LEAD          = 0.02
SETTLED       = 0.02       # largest change between the two readings, as a share
SETTLED_WATTS = 1e-14      # and in watts, for powers near zero

# Capacitance walk: each edge gets a segment this long, and the maximum time
# step is the input ramp over EDGE_STEPS. The charges of the central cells at
# tt are then within 0.5 % of those at 25 steps.
EDGE_WINDOW   = 2e-9
EDGE_STEPS    = 12

# An output level must lie within this share of its rail
RAIL          = 0.1

PW            = 1e12
PF            = 1e12


class StaticError(RuntimeError):
    pass


@dataclass
class Leakage:
    states: list                  # each: {"when": str, "value": pW}
    cell_leakage_power: float     # mean of the states, pW
    largest: dict                 # the state of the greatest value


def check_netlist(netlist, cell):
    if not Path(netlist).is_file():
        raise StaticError(f"{netlist}: extracted netlist of {cell.name} is missing; run make extract")


def echo(label, names):
    """A RESULT line; each key prints its own measurement vector."""
    return f'echo "{spice.RECORD} {label} ' + " ".join(f"{key}=$&{vector}" for key, vector in names.items()) + '"'


def numbered(records, label, keys, count, log):
    """Records by their number under label, each once and with its keys."""
    found = {}
    for record in records:
        missing = [key for key in (label, *keys) if key not in record]
        if missing:
            raise StaticError(f"{log}: a record lacks {', '.join(missing)}: {record}")
        number = record[label]
        if number != int(number) or not 0 <= number < count:
            raise StaticError(f"{log}: record names {label} {number:g}, not one of 0 to {count - 1}")
        if int(number) in found:
            raise StaticError(f"{log}: {label} {int(number)} is recorded twice")
        found[int(number)] = record
    return found


def rail(value, level, vdd):
    return abs(value - level * vdd) <= RAIL * vdd


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

def leakage_steps(cell, state):
    """Input levels, step by step, that bring the cell into a leakage state.

    A latch's closed state is entered by writing the stored level with the
    enable high, dropping the enable, then setting the data input.
    """
    levels = dict(state["inputs"])
    if state["stored"] is None:
        return [levels]
    enable, data = cell.latch["enable"], cell.latch["data_in"]
    return [{**levels, enable: 1, data: state["stored"]},
            {**levels, enable: 0, data: state["stored"]},
            levels]


def leakage_program(cell, states):
    """One program walking through every state; returns it and each state's last segment."""
    steps = [leakage_steps(cell, state) for state in states]
    initial = dict(steps[0][0])
    segments, ends, current = [], [], dict(initial)
    for state_steps in steps:
        for levels in state_steps:
            changes = {pin: level for pin, level in levels.items() if current[pin] != level}
            segments.append(deck.Segment(changes, length="w"))
            current.update(levels)
        ends.append(len(segments))
    return deck.Program(initial, {}, segments), ends


def leakage_deck(cell, ports, states, corner, conventions, netlist):
    """The walk through every state; k_power is the power given by VDD and every input."""
    program, ends = leakage_program(cell, states)
    fast = conventions.slews[0] * 1e-9 / deck.ramp_share(conventions)
    text = deck.circuit(cell, ports, program, corner, netlist, fast)

    # Power of the sources
    # VSS and the loads' current probes sit at 0 V and give none
    nodes = ["vdd"] + [pin.lower() for pin in cell.inputs]
    power = " ".join(f"- v({node})*i(v{node})" for node in nodes)

    # Gear integration, because trapezoidal integration leaves the supply
    # current ringing by about 1 uA from step to step after an edge
    lines = [".options method=gear", ".control", "set noaskquit",
             f"alterparam w = {HOLD:.6g}", f"alterparam cl = {conventions.loads[0] * 1e-12:.6g}", "reset",
             f"tran {HOLD / 100:.6g} {(len(program.segments) + 0.3) * HOLD:.6g} 0 {HOLD / 20:.6g}",
             f"let k_power = {power}"]
    outputs = [pin.lower() for pin in cell.outputs]
    for number, (state, end) in enumerate(zip(states, ends)):
        stop = (end + 0.25) * HOLD
        at = stop - LEAD * HOLD
        lines.append(f"meas tran k_a{number} FIND k_power AT={stop - 0.5 * HOLD:.6g}")
        lines.append(f"meas tran k_b{number} FIND k_power AT={at:.6g}")
        names = {"a": f"k_a{number}", "b": f"k_b{number}"}
        for pin in outputs:
            lines.append(f"meas tran k_v{number}_{pin} FIND v({pin}) AT={at:.6g}")
            names[f"v_{pin}"] = f"k_v{number}_{pin}"
        lines.append(echo(f"state={number}", names))
    lines += ["quit", ".endc", ".end", ""]
    return text + "\n".join(lines)


def read_leakage(cell, states, records, vdd, log="leakage"):
    """Leakage of each state in pW: the power given by VDD and every input source.

    Records a and b hold that power in W, read half-way through the state's
    last step and near its end, positive when the cell draws it. ngspice
    counts a source's current into its positive node, so a source at v gives
    -v * i. An input held high feeds leakage through the transmission gates
    that it drives and through gate oxide, so the inputs count as well as
    VDD. An input held low gives none.
    """
    by_state = numbered(records, "state", ("a", "b"), len(states), log)
    found = []
    for number, state in enumerate(states):
        when = logic.state_when(cell, state)
        record = by_state.get(number)
        if record is None:
            raise StaticError(f"{log}: no record of leakage state {number} ({when})")
        drawn, earlier = record["b"], record["a"]
        if drawn <= 0:
            raise StaticError(f"{log}: state {when} draws {drawn:g} W from its sources, not a positive power")
        if abs(drawn - earlier) > max(SETTLED * drawn, SETTLED_WATTS):
            raise StaticError(f"{log}: state {when} has not settled ({earlier:g} W half-way, "
                              f"{drawn:g} W at the end of its hold)")
        expected = logic.outputs(cell, state["inputs"], state["stored"])
        for pin, level in expected.items():
            key = f"v_{pin.lower()}"
            if key not in record:
                raise StaticError(f"{log}: state {when} has no level of {pin}")
            if not rail(record[key], level, vdd):
                raise StaticError(f"{log}: in state {when} {pin} is {record[key]:g} V, not {int(level)}")
        found.append({"when": when, "value": drawn * PW})
    return found


def summary(found):
    """The mean and the state of the greatest value; the first of equal ones."""
    if not found:
        raise StaticError("no leakage state to summarise")
    largest = found[0]
    for state in found[1:]:
        if state["value"] > largest["value"]:
            largest = state
    return Leakage(found, sum(state["value"] for state in found) / len(found), largest)


def leakage(cell, ports, corner, netlist, folder, jobs, conventions=None):
    """Leakage power of every state, one ngspice process for the cell."""
    check_netlist(netlist, cell)
    if conventions is None:
        conventions = kit.conventions(corner)
    states = logic.leakage_states(cell)
    text = leakage_deck(cell, ports, states, corner, conventions, netlist)
    result = spice.run(Path(folder) / "leakage", text, name="leakage", expect=len(states))
    jobs.append(tables.Job(cell.name, corner.name, "leakage", result.core_seconds))
    return summary(read_leakage(cell, states, result.records, corner.vdd, result.log))


# ------------------------------------------------------------------------------
# Pin capacitance
# ------------------------------------------------------------------------------

def pin_arc(cell, pin):
    for arc in logic.arcs(cell):
        if arc.related == pin:
            return arc
    raise StaticError(f"{cell.name}: input {pin} moves no output, so it has no arc to measure in")


def capacitance_program(cell):
    """Each input's own arc program in turn, in the arc's first side state.

    Every edge of the measured pin within its program is recorded. A segment
    before each program sets the levels that it starts from.
    """
    levels = {pin: 0 for pin in cell.inputs}
    initial = dict(levels)
    segments, edges = [], []
    for pin in cell.inputs:
        arc = pin_arc(cell, pin)
        program = deck.program(cell, arc, arc.states[0])
        start = {**levels, **program.initial, **program.side}
        segments.append(deck.Segment({name: level for name, level in start.items() if levels[name] != level},
                                     length="w"))
        levels = start
        for segment in program.segments:
            segments.append(deck.Segment(dict(segment.changes), output=segment.output,
                                         direction=segment.direction, length="w"))
            if pin in segment.changes and segment.changes[pin] != levels[pin]:
                edges.append((pin, len(segments), "rise" if segment.changes[pin] else "fall", segment))
            levels = {**levels, **segment.changes}
    return deck.Program(initial, {}, segments), edges


def capacitance_deck(cell, ports, corner, conventions, netlist):
    program, edges = capacitance_program(cell)
    ramp = conventions.slews[0] * 1e-9 / deck.ramp_share(conventions)
    load = conventions.loads[0] * 1e-12
    text = deck.circuit(cell, ports, program, corner, netlist, ramp)

    # Trapezoidal integration here, because with Gear the charge came out
    # about 5 % short at four steps a ramp. meas INTEG takes Simpson's rule
    # over equal steps, which differed from a trapezoid sum of the same
    # current by up to 0.65 % on tl_mux4_1 at tt.
    lines = [".control", "set noaskquit",
             f"alterparam w = {EDGE_WINDOW:.6g}", f"alterparam cl = {load:.6g}", "reset",
             f"tran {ramp / EDGE_STEPS:.6g} {(len(program.segments) + 0.3) * EDGE_WINDOW:.6g} 0 "
             f"{ramp / EDGE_STEPS:.6g}"]
    for number, (pin, segment_number, direction, segment) in enumerate(edges):
        begin = (segment_number - 0.75) * EDGE_WINDOW
        end = begin + EDGE_WINDOW
        lines.append(f"meas tran q{number} INTEG i(v{pin.lower()}) FROM={begin:.6g} TO={end:.6g}")
        names = {"q": f"q{number}"}
        if segment.output:
            lines.append(f"meas tran v{number} FIND v({segment.output.lower()}) AT={end - LEAD * EDGE_WINDOW:.6g}")
            names["v_out"] = f"v{number}"
        lines.append(echo(f"edge={number}", names))
    lines += ["quit", ".endc", ".end", ""]
    return text + "\n".join(lines), edges


def read_capacitance(cell, edges, records, vdd, log="capacitance"):
    """Rise and fall capacitance of each input in pF: charge over swing.

    The charge drawn from the pin's source is -INTEG i(vpin), positive on a
    rise and negative on a fall. A pin with more edges of one direction in
    its program takes their mean.
    """
    by_edge = numbered(records, "edge", ("q",), len(edges), log)
    charges = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    for number, (pin, _, direction, segment) in enumerate(edges):
        record = by_edge.get(number)
        if record is None:
            raise StaticError(f"{log}: no record of {pin} {direction} (edge {number})")
        if segment.output:
            if "v_out" not in record:
                raise StaticError(f"{log}: {pin} {direction} (edge {number}) has no level of {segment.output}")
            level = 1 if segment.direction == "rise" else 0
            if not rail(record["v_out"], level, vdd):
                raise StaticError(f"{log}: {pin} {direction} (edge {number}) left {segment.output} at "
                                  f"{record['v_out']:g} V, not {level}")
        drawn = -record["q"] if direction == "rise" else record["q"]
        if drawn <= 0:
            raise StaticError(f"{log}: {pin} {direction} (edge {number}) moves {-record['q']:g} C "
                              "the wrong way")
        charges[pin][direction].append(drawn / vdd * PF)
    found = {}
    for pin, directions in charges.items():
        for direction, values in directions.items():
            if not values:
                raise StaticError(f"{log}: {pin} has no {direction} edge")
        rise = sum(directions["rise"]) / len(directions["rise"])
        fall = sum(directions["fall"]) / len(directions["fall"])
        found[pin] = {"rise": rise, "fall": fall, "capacitance": (rise + fall) / 2}
    return found


def capacitance(cell, ports, corner, conventions, netlist, folder, jobs):
    """Pin capacitance of every input, one ngspice process for the cell.

    Each input is ramped at the smallest slew of the kit's index, the outputs
    carry the smallest load, and the side state is that of the pin's first arc.
    """
    check_netlist(netlist, cell)
    text, edges = capacitance_deck(cell, ports, corner, conventions, netlist)
    result = spice.run(Path(folder) / "capacitance", text, name="capacitance", expect=len(edges))
    jobs.append(tables.Job(cell.name, corner.name, "capacitance", result.core_seconds))
    return read_capacitance(cell, edges, result.records, corner.vdd, result.log)
