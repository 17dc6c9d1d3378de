# ==============================================================================
# tarn/characterise/logic.py : arcs, side states and leakage states of a cell
# ==============================================================================

import itertools
from dataclasses import dataclass, field

from tarn.liberty import Expression


class LogicError(ValueError):
    pass


def compile_function(function, names):
    """A Liberty function string as a predicate over a dict of levels."""
    try:
        expression = Expression(function.strip(), names, what="a pin or state")
    except ValueError as error:
        raise LogicError(f"function {error}") from None
    return expression.evaluate


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

def cube_text(cube, names):
    """A product of literals, as in !A0&A1; an empty cube is 1."""
    literals = [("" if cube[name] else "!") + name for name in names if name in cube]
    return "&".join(literals) if literals else "1"


def cover(states, names):
    """Prime implicants covering the given states, smallest cover found greedily."""
    states = [tuple(int(state[name]) for name in names) for state in states]
    if not states:
        return []
    terms = {state for state in states}
    primes = set()
    while terms:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(terms, key=str), 2):
            differ = [index for index in range(len(names)) if first[index] != second[index]]
            if len(differ) == 1 and "-" not in (first[differ[0]], second[differ[0]]):
                term = list(first)
                term[differ[0]] = "-"
                merged.add(tuple(term))
                used.update((first, second))
        primes |= terms - used
        terms = merged
    remaining, chosen = set(states), []
    while remaining:
        best = max(sorted(primes, key=str), key=lambda term: sum(
            all(bit == "-" or bit == value for bit, value in zip(term, state)) for state in remaining))
        chosen.append(best)
        remaining = {state for state in remaining
                     if not all(bit == "-" or bit == value for bit, value in zip(best, state))}
    return [{name: bool(bit) for name, bit in zip(names, term) if bit != "-"} for term in chosen]


def when_text(states, names):
    cubes = cover(states, names)
    return "|".join(cube_text(cube, names) for cube in cubes)


# ------------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------------

@dataclass
class Arc:
    """One timing arc and the side states its when allows."""
    pin: str
    related: str
    kind: str                   # combinational, rising_edge
    sense: str                  # positive_unate, negative_unate, non_unate
    states: list                # each: {"inputs": {...}, "stored": level or None}
    when: str = ""
    name: str = ""
    program: str = "toggle"     # toggle: related pin up then down; write: a latch write
    edges: dict = field(default_factory=dict)


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    functions: dict
    latch: dict = None

    @property
    def stored(self):
        return self.latch["state"] if self.latch else None


def cell(module):
    inputs = [pin for pin, direction in module.PINS.items() if direction == "input"]
    outputs = [pin for pin, direction in module.PINS.items() if direction == "output"]
    if set(module.FUNCTION) != set(outputs):
        raise LogicError(f"{module.NAME}: outputs {outputs} and functions {sorted(module.FUNCTION)} differ")
    latch = getattr(module, "LATCH", None)
    names = inputs + ([latch["state"]] if latch else [])
    functions = {pin: compile_function(text, names) for pin, text in module.FUNCTION.items()}
    if latch:
        for key in ("enable", "data_in"):
            if latch.get(key) not in inputs:
                raise LogicError(f"{module.NAME}: latch {key} must be one input pin, not {latch.get(key)!r}")
    return Cell(module.NAME, inputs, outputs, functions, latch)


def outputs(cell, levels, stored=None):
    """Output levels for inputs and, in a latch, the stored level before them."""
    state = dict(levels)
    if cell.latch:
        enable, data = cell.latch["enable"], cell.latch["data_in"]
        state[cell.stored] = levels[data] if levels[enable] else stored
        if state[cell.stored] is None:
            raise LogicError(f"{cell.name}: stored level needed while {enable} is low")
    return {pin: function(state) for pin, function in cell.functions.items()}


def assignments(names):
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def combinational_arcs(cell):
    arcs = []
    for pin in cell.outputs:
        for related in cell.inputs:
            others = [name for name in cell.inputs if name != related]
            groups = {"positive_unate": [], "negative_unate": []}
            for side in assignments(others):
                low = outputs(cell, {**side, related: 0})[pin]
                high = outputs(cell, {**side, related: 1})[pin]
                if low != high:
                    groups["positive_unate" if high else "negative_unate"].append(side)
            senses = [sense for sense, states in groups.items() if states]
            for sense in senses:
                states = groups[sense]
                when = when_text(states, others) if len(senses) > 1 else ""
                arcs.append(Arc(pin, related, "combinational", sense,
                                [{"inputs": state, "stored": None} for state in states], when))
    return arcs


def latch_arcs(cell):
    enable, data = cell.latch["enable"], cell.latch["data_in"]
    others = [name for name in cell.inputs if name not in (enable, data)]
    if others:
        raise LogicError(f"{cell.name}: a latch with inputs beyond {enable} and {data} is not handled")
    arcs = []
    for pin in cell.outputs:
        follows = outputs(cell, {enable: 1, data: 1})[pin]
        if follows != outputs(cell, {enable: 1, data: 0})[pin] and not follows:
            raise LogicError(f"{cell.name}: {pin} inverts the stored level, which is not handled")
        arcs.append(Arc(pin, data, "combinational", "positive_unate",
                        [{"inputs": {enable: 1}, "stored": None}]))
        arcs.append(Arc(pin, enable, "rising_edge", "non_unate",
                        [{"inputs": {}, "stored": None}], program="write"))
    return arcs


def arcs(cell):
    found = latch_arcs(cell) if cell.latch else combinational_arcs(cell)
    for arc in found:
        arc.name = f"{arc.related}_{arc.pin}_{arc.sense.split('_')[0]}"
    return found


# ------------------------------------------------------------------------------
# Leakage states
# ------------------------------------------------------------------------------

def leakage_states(cell):
    """Every input state; in a latch, each closed state with either stored level."""
    states = []
    for levels in assignments(cell.inputs):
        if cell.latch and not levels[cell.latch["enable"]]:
            for stored in (0, 1):
                states.append({"inputs": levels, "stored": stored})
        else:
            states.append({"inputs": levels, "stored": None})
    return states


def state_when(cell, state):
    names = list(cell.inputs)
    levels = dict(state["inputs"])
    if cell.latch:
        pin = cell.outputs[0]
        names.append(pin)
        levels[pin] = outputs(cell, state["inputs"], state["stored"])[pin]
    return cube_text(levels, names)
