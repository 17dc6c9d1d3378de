# ==============================================================================
# tarn/characterise/tables.py : delay, transition and energy tables of arcs
# ==============================================================================

from dataclasses import dataclass, field
from pathlib import Path

from tarn.characterise import deck, spice

# The grid point of the side-state search, and its segment length
MIDDLE        = 3
SEARCH_WINDOW = 8.0137e-9

NS = 1e9
PJ = 1e12


class TableError(RuntimeError):
    pass


@dataclass
class Job:
    """One ngspice process and what it cost."""
    cell: str
    corner: str
    name: str
    core_seconds: float = 0.0


@dataclass
class ArcTables:
    arc: object
    states: dict                              # direction to side state
    tables: dict = field(default_factory=dict)
    search: dict = field(default_factory=dict)  # direction to the delays of every state, ns


def edges(program):
    """Measured segment numbers by output direction."""
    found = {}
    for number, segment in program.measured():
        if segment.direction in found:
            raise TableError(f"two segments move the output {segment.direction}")
        found[segment.direction] = number
    if set(found) != {"rise", "fall"}:
        raise TableError(f"the program moves the output only {', '.join(found) or 'never'}")
    return found


def slowest(delays):
    """Index of the greatest delay; the first of equal ones."""
    if not delays:
        raise TableError("no side state to choose from")
    best = 0
    for index, delay in enumerate(delays):
        if delay > delays[best]:
            best = index
    return best


def search(cell, ports, arc, corner, conventions, netlist, folder, jobs):
    """The slowest side state of each output edge, at the middle grid point."""
    programs = [deck.program(cell, arc, state) for state in arc.states]
    numbers = edges(programs[0])
    text = deck.search_deck(cell, ports, programs, corner, conventions, netlist,
                            conventions.slews[MIDDLE], conventions.loads[MIDDLE], SEARCH_WINDOW)
    result = spice.run(folder, text, name="search", expect=len(programs))
    jobs.append(Job(cell.name, corner.name, f"{arc.name}/search", result.core_seconds))
    found, delays = {}, {}
    for direction, number in numbers.items():
        values = [record[deck.key("d", number)] for record in result.records]
        if min(values) <= 0:
            raise TableError(f"{result.log}: a {direction} delay is not positive")
        delays[direction] = [value * NS for value in values]
        found[direction] = arc.states[slowest(values)]
    return found, delays


def energy(record, number, vdd, rising):
    """Internal energy of a segment: supply energy less leakage and the load's CV2.

    The load's charge is integrated over the same time points as the supply's,
    not taken as C times VDD, because at the largest loads the internal energy
    is under 1 % of the supply's and only then do the two integrals' step
    errors cancel.
    """
    window = record["window"] if "window" in record else None
    if window is None:
        raise TableError("record has no window")
    supplied = -record[deck.key("q", number)] * vdd
    leakage = -(record[deck.key("a", number)] + record[deck.key("b", number)]) / 2 * vdd * window * (1 - deck.LEAD)
    charged = record[deck.key("c", number)] * vdd if rising else 0.0
    return supplied - leakage - charged


def stopped(log):
    """The deck's own line naming the probe that ended a sweep, if any."""
    if not log.is_file():
        return ""
    for line in log.read_text(errors="replace").splitlines():
        if deck.STOPPED in line:
            return line.strip().removeprefix("Error: ")
    return ""


def sweep(cell, ports, arc, state, corner, conventions, netlist, folder, jobs, label):
    program = deck.program(cell, arc, state)
    numbers = edges(program)
    text = deck.sweep_deck(cell, ports, program, corner, conventions, netlist)
    rows, columns = len(conventions.slews), len(conventions.loads)
    try:
        result = spice.run(folder, text, name="sweep", expect=rows * columns + 2)
    except spice.SpiceError as error:
        stop = stopped(Path(folder) / "sweep.log")
        if stop:
            raise spice.SpiceError(f"{error}\n{stop}") from None
        raise
    jobs.append(Job(cell.name, corner.name, f"{arc.name}/{label}", result.core_seconds))
    points = [record for record in result.records if "row" in record]
    tables = {key: [[None] * columns for _ in range(rows)] for key in
              ("cell_rise", "rise_transition", "rise_power", "cell_fall", "fall_transition", "fall_power")}
    for record in points:
        row, column = int(record["row"]), int(record["column"])
        for direction, number in numbers.items():
            delay, transition = record[deck.key("d", number)], record[deck.key("s", number)]
            if delay <= 0 or transition <= 0:
                raise TableError(f"{result.log}: point {row},{column} has a {direction} delay {delay:g} "
                                 f"or transition {transition:g} that is not positive")
            tables[f"cell_{direction}"][row][column] = delay * NS
            tables[f"{direction}_transition"][row][column] = transition * NS
            tables[f"{direction}_power"][row][column] = energy(record, number, corner.vdd,
                                                               direction == "rise") * PJ
    for key, table in tables.items():
        if any(value is None for row in table for value in row):
            raise TableError(f"{result.log}: {key} lacks points")
    return tables


def characterise(cell, ports, arc, corner, conventions, netlist, folder, jobs):
    states, delays = search(cell, ports, arc, corner, conventions, netlist, folder / arc.name, jobs)
    found = ArcTables(arc, states, search=delays)
    distinct = []
    for direction in ("rise", "fall"):
        if states[direction] not in distinct:
            distinct.append(states[direction])
    for number, state in enumerate(distinct):
        label = f"sweep{number}"
        tables = sweep(cell, ports, arc, state, corner, conventions, netlist,
                       folder / arc.name / label, jobs, label)
        for direction in ("rise", "fall"):
            if states[direction] is state:
                for key in (f"cell_{direction}", f"{direction}_transition", f"{direction}_power"):
                    found.tables[key] = tables[key]
    return found
