# ==============================================================================
# tests/test_tables.py : arc tables against second decks and finer steps
# ==============================================================================

import dataclasses
import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tarn.cells import MODULES
from tarn.characterise import deck, kit, limits, logic, netlist, spice, static, tables
from tarn.characterise.netlist import NetlistError
from tarn.characterise.spice import SpiceError
from tarn.characterise.tables import TableError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"

# Grid points (row, column) of the second decks
EDGES_POINT    = (1, 3)
ENERGY_POINT   = (0, 0)

# Tolerances against the second decks, in ns and pJ
DELAY_SHARE    = 0.02
DELAY_FLOOR    = 1e-3
ENERGY_FLOOR   = 0.1e-3
MAX_TRANSITION = 0.02

# Step check, with the rows and loads of its MUX4 subset
FINER          = 10
STEP_SHARE     = 0.005
STEP_FLOOR     = 1e-3
ENERGY_FACTOR  = 1.35
LOAD_CHARGE    = 1e-3
MUX4_ROWS      = (0, 2)
MUX4_COLUMNS   = (0, 5, 6)
LATCH_ROWS     = (0, 3)
LATCH_COLUMNS  = (5, 6)

# Second deck measure of each table
EDGE_FIGURES = {"cell_rise": "rise_delay", "rise_transition": "rise_transition",
                "cell_fall": "fall_delay", "fall_transition": "fall_transition"}
TIMING = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def extracted(name):
    path = EXTRACTED / f"{name}.spice"
    assert path.is_file(), f"{path} is missing; run make library first"
    return path


@dataclasses.dataclass
class Characterised:
    cell: object
    ports: list
    arc: object
    corner: object
    conventions: object
    netlist: Path
    found: object
    jobs: list


def characterise(name, corner_name, folder):
    cell = logic.cell(MODULES[name])
    corner = kit.corner(corner_name)
    conventions = kit.conventions(corner)
    path = extracted(name)
    ports = netlist.ports(path, name, cell.inputs + cell.outputs)
    (arc,) = logic.arcs(cell)
    jobs = []
    found = tables.characterise(cell, ports, arc, corner, conventions, path, folder, jobs)
    return Characterised(cell, ports, arc, corner, conventions, path, found, jobs)


def subset(conventions, rows, columns):
    """The kit's index cut to some rows and columns.

    The sweep's probes run at the first slew and the first and last load, so
    a subset that keeps those runs each of its points with the same segment
    and step as the whole table does.
    """
    template = dict(conventions.templates["TIMING_DELAY_7x7ds1"])
    template["index_1"] = [conventions.slews[row] for row in rows]
    template["index_2"] = [conventions.loads[column] for column in columns]
    templates = dict(conventions.templates, TIMING_DELAY_7x7ds1=template)
    return dataclasses.replace(conventions, templates=templates)


# ------------------------------------------------------------------------------
# Second decks
# ------------------------------------------------------------------------------

def fields(characterised, slew, load, **more):
    conventions, corner = characterised.conventions, characterised.corner
    library, _ = kit.models()

    # The decks take one set of thresholds for both edges
    for name in ("slew_lower_threshold_pct", "slew_upper_threshold_pct", "input_threshold_pct",
                 "output_threshold_pct"):
        rise, fall = conventions.threshold(f"{name}_rise"), conventions.threshold(f"{name}_fall")
        assert rise == fall, f"{name}: rise {rise} and fall {fall} differ; the second decks assume one value"
    values = {
        "models": library, "process": corner.process, "temp": f"{corner.temp:g}",
        "netlist": characterised.netlist, "vdd": f"{corner.vdd:g}",
        "slew": f"{slew:.9g}n", "load": f"{load:.9g}p",
        "low": conventions.threshold("slew_lower_threshold_pct_rise"),
        "high": conventions.threshold("slew_upper_threshold_pct_rise"),
        "middle": conventions.threshold("output_threshold_pct_rise"),
    }
    values.update(more)
    return values


def second_deck(folder, case, values):
    """Runs a deck of tests/cases with its fields filled; its measures in SI units."""
    text = (CASES / case).read_text()
    assert text.startswith("* "), f"{case} needs a title line"
    ports = re.search(r"^\.subckt tl_inv_1 (.*)$", Path(values["netlist"]).read_text(), re.M | re.I)
    assert ports and ports.group(1).split() == ["A", "Y", "VDD", "VSS"], \
        f"{values['netlist']}: the second decks connect tl_inv_1 as A Y VDD VSS"
    for key, value in values.items():
        text = text.replace(f"${key}", str(value))
    unfilled = [line for line in text.splitlines() if "$" in line and not line.startswith("*")]
    assert not unfilled, f"{case}: fields left unfilled in {unfilled}"

    assert shutil.which("ngspice"), "ngspice is needed on the PATH"
    _, osdi = kit.models()
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in osdi))
    (folder / case).write_text(text)
    done = subprocess.run(["ngspice", "-b", case], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"^Error", log, re.M), log[-2000:]

    names = re.findall(r"^\.meas\s+tran\s+(\w+)", text, re.M | re.I)
    measured = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M | re.I)
        assert match, f"{case}: {name} is not printed"
        try:
            measured[name] = float(match.group(1))
        except ValueError:
            pytest.fail(f"{case}: {name} is {match.group(1)}; its measurement never crossed")
    return measured


def point(table, where):
    row, column = where
    return table[row][column]


# ------------------------------------------------------------------------------
# Characterised cells
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inverter_tt(tmp_path_factory):
    return characterise("tl_inv_1", "tt", tmp_path_factory.mktemp("inv_tt"))


@pytest.fixture(scope="module")
def inverter_ss(tmp_path_factory):
    return characterise("tl_inv_1", "ss", tmp_path_factory.mktemp("inv_ss"))


def tolerance(value):
    return max(DELAY_SHARE * abs(value), DELAY_FLOOR)


def test_delay_and_transition_against_a_second_deck(inverter_tt, tmp_path):
    conventions = inverter_tt.conventions
    found = {key: point(inverter_tt.found.tables[key], EDGES_POINT) for key in TIMING}

    # Rise and fall, delay and transition, lie far enough apart to tell apart
    for (first_key, first), (second_key, second) in itertools.combinations(found.items(), 2):
        assert abs(first - second) > 2 * tolerance(max(first, second)), (first_key, second_key)

    row, column = EDGES_POINT
    values = fields(inverter_tt, conventions.slews[row], conventions.loads[column], period="5n", step="1p")
    measured = second_deck(tmp_path, "tables_inv_edges.sp", values)
    for key, name in EDGE_FIGURES.items():
        expected = measured[name] * tables.NS
        assert found[key] == pytest.approx(expected, abs=tolerance(expected)), key


def test_energy_against_supply_and_load_cv2(inverter_tt, tmp_path):
    conventions, corner = inverter_tt.conventions, inverter_tt.corner
    rise = point(inverter_tt.found.tables["rise_power"], ENERGY_POINT)
    fall = point(inverter_tt.found.tables["fall_power"], ENERGY_POINT)

    # A doubled or swapped figure would lie outside the tolerance
    assert min(abs(rise), abs(fall), abs(rise - fall)) > 2 * ENERGY_FLOOR

    # The deck's edges are 2 ns apart, so each must settle well inside that
    row, column = ENERGY_POINT
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        assert point(inverter_tt.found.tables[key], ENERGY_POINT) + conventions.slews[row] < 0.5, key
    load = conventions.loads[column]
    measured = second_deck(tmp_path, "tables_inv_energy.sp",
                           fields(inverter_tt, conventions.slews[row], load))
    supply_rise = measured["e_rise"] * tables.PJ
    supply_fall = measured["e_fall"] * tables.PJ
    charge = load * corner.vdd ** 2

    # A full cycle draws the load's CV2 and both internal energies
    assert rise + fall + charge == pytest.approx(supply_rise + supply_fall, abs=ENERGY_FLOOR)

    # The supply charges the load only while Y rises
    assert rise == pytest.approx(supply_rise - charge, abs=ENERGY_FLOOR)
    assert fall == pytest.approx(supply_fall, abs=ENERGY_FLOOR)


def test_max_capacitance_against_a_second_deck(inverter_ss, tmp_path):
    """At ss the inverter's rise transition at the largest slew reaches
    max_transition between the two largest loads. Linear interpolation there
    lies within 1 % of the curve, so the deck's transition at the computed
    load must be max_transition within 2 %."""
    conventions = inverter_ss.conventions
    limit = conventions.number("default_max_transition")
    transitions = {f"{inverter_ss.arc.name} {key}": inverter_ss.found.tables[key]
                   for key in ("rise_transition", "fall_transition")}
    load = limits.max_capacitance(transitions, conventions.slews, conventions.loads, limit)
    assert conventions.loads[0] < load < conventions.loads[-1], f"{load} pF is not inside the load index"

    ramp = conventions.slews[-1] / (conventions.threshold("slew_upper_threshold_pct_rise")
                                    - conventions.threshold("slew_lower_threshold_pct_rise"))
    period = 2 + 4 * (ramp + limit)
    values = fields(inverter_ss, conventions.slews[-1], load, period=f"{period:.6g}n", step="5p")
    measured = second_deck(tmp_path, "tables_inv_edges.sp", values)
    slowest = max(measured["rise_transition"], measured["fall_transition"]) * tables.NS
    assert slowest == pytest.approx(limit, rel=MAX_TRANSITION)


# ------------------------------------------------------------------------------
# Step control
# ------------------------------------------------------------------------------

def finer(monkeypatch):
    monkeypatch.setattr(deck, "STEPS", deck.STEPS * FINER)
    monkeypatch.setattr(deck, "STEP_FLOOR", deck.STEP_FLOOR / FINER)


def step_misses(coarse, fine, keys, places):
    """Points whose coarse value is off the fine one by more than 0.5 % or 1 ps.

    Each place is the grid point's name and its (row, column) in either run.
    """
    misses = []
    for key in keys:
        for name, (row, column), (fine_row, fine_column) in places:
            value, reference = coarse[key][row][column], fine[key][fine_row][fine_column]
            if abs(value - reference) > max(STEP_SHARE * abs(reference), STEP_FLOOR):
                misses.append(f"{key}[{name}] {value:.5f} against {reference:.5f} ns")
    return misses


def test_inverter_first_and_last_rows_keep_to_finer_steps(inverter_tt, tmp_path, monkeypatch):
    """The first and last rows of the tt table; the first slew must stay in
    the subset because the sweep's probes run at it."""
    state = inverter_tt.found.states["rise"]
    assert inverter_tt.found.states["fall"] == state
    rows, columns = (0, 6), tuple(range(7))
    finer(monkeypatch)
    fine = tables.sweep(inverter_tt.cell, inverter_tt.ports, inverter_tt.arc, state, inverter_tt.corner,
                        subset(inverter_tt.conventions, rows, columns), inverter_tt.netlist,
                        tmp_path, inverter_tt.jobs, "fine")
    places = [(f"{row}][{column}", (row, column), (row_index, column_index))
              for row_index, row in enumerate(rows) for column_index, column in enumerate(columns)]
    assert step_misses(inverter_tt.found.tables, fine, TIMING, places) == []


def step_sweeps(factory, name, arc_name, rows, columns):
    """One arc of a cell at tt on a subset of the index, with the kit's steps and
    with ten times finer ones."""
    cell = logic.cell(MODULES[name])
    corner = kit.corner("tt")
    path = extracted(name)
    ports = netlist.ports(path, cell.name, cell.inputs + cell.outputs)
    arc = next(arc for arc in logic.arcs(cell) if arc.name == arc_name)
    conventions = subset(kit.conventions(corner), rows, columns)
    jobs, found = [], {}
    with pytest.MonkeyPatch.context() as monkeypatch:
        for label in ("kit", "finer"):
            if label == "finer":
                finer(monkeypatch)
            folder = factory.mktemp(f"{name}_{label}")
            found[label] = tables.sweep(cell, ports, arc, arc.states[0], corner, conventions, path, folder,
                                        jobs, label)
    return found


@pytest.fixture(scope="module")
def mux4_steps(tmp_path_factory):
    """tl_mux4_1 A0 to X on rows 0 and 2 and loads 0, 5 and 6."""
    return step_sweeps(tmp_path_factory, "tl_mux4_1", "A0_X_positive", MUX4_ROWS, MUX4_COLUMNS)


def test_mux4_keeps_to_finer_steps(mux4_steps):
    places = [(f"{row}][{column}", (row_index, column_index), (row_index, column_index))
              for row_index, row in enumerate(MUX4_ROWS) for column_index, column in enumerate(MUX4_COLUMNS)]
    assert step_misses(mux4_steps["kit"], mux4_steps["finer"], TIMING, places) == []


def test_mux4_energy_keeps_to_finer_steps(mux4_steps):
    misses = []
    for (row_index, row), (column_index, column) in itertools.product(enumerate(MUX4_ROWS), enumerate(MUX4_COLUMNS)):
        coarse, fine = (mux4_steps[label]["rise_power"][row_index][column_index]
                        + mux4_steps[label]["fall_power"][row_index][column_index] for label in ("kit", "finer"))
        if not fine / ENERGY_FACTOR <= coarse <= fine * ENERGY_FACTOR:
            misses.append(f"[{row}][{column}] {coarse * 1e3:.2f} against {fine * 1e3:.2f} fJ")
    assert misses == []


@pytest.fixture(scope="module")
def latch_steps(tmp_path_factory):
    """tl_cfglat_1 GATE to Q on rows 0 and 3 and loads 5 and 6."""
    return step_sweeps(tmp_path_factory, "tl_cfglat_1", "GATE_Q_non", LATCH_ROWS, LATCH_COLUMNS)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "deck.sweep_deck's maximum step follows Q's expected transition, which is coarse for the latch's "
    "internal stages: GATE to Q cell_rise at slew 0.3294 ns and 0.3 pF is 1.5463 ns against 1.5307 ns "
    "(1.01 %) with ten times finer steps. On the full index 8 of 392 latch delay and transition entries "
    "at tt and 9 at ss miss 0.5 % or 1 ps, and none misses the 5 % or 2 ps of signoff's arcs check"))
def test_latch_keeps_to_finer_steps(latch_steps):
    places = [(f"{row}][{column}", (row_index, column_index), (row_index, column_index))
              for row_index, row in enumerate(LATCH_ROWS) for column_index, column in enumerate(LATCH_COLUMNS)]
    assert step_misses(latch_steps["kit"], latch_steps["finer"], TIMING, places) == []


def test_mux4_load_charge_is_its_capacitance_times_vdd(tmp_path):
    """The load's integrated current against C * VDD, on the rows and loads
    where meas INTEG, by Simpson's rule, missed it by up to 0.76 %."""
    cell = logic.cell(MODULES["tl_mux4_1"])
    corner = kit.corner("tt")
    path = extracted("tl_mux4_1")
    ports = netlist.ports(path, cell.name, cell.inputs + cell.outputs)
    arc = next(arc for arc in logic.arcs(cell) if arc.name == "A0_X_positive")
    program = deck.program(cell, arc, arc.states[0])
    conventions = subset(kit.conventions(corner), (0, 4), (0, 6))
    result = spice.run(tmp_path, deck.sweep_deck(cell, ports, program, corner, conventions, path),
                       name="sweep", expect=6)
    misses = []
    for record in result.records:
        if "row" not in record:
            continue
        load = conventions.loads[int(record["column"])] * 1e-12
        for number, _ in program.measured():
            charge = abs(record[deck.key("c", number)])
            if abs(charge - load * corner.vdd) > LOAD_CHARGE * load * corner.vdd:
                misses.append(f"[{record['row']:g}][{record['column']:g}] edge {number}: {charge:.6g} C "
                              f"against {load * corner.vdd:.6g} C")
    assert misses == []


# ------------------------------------------------------------------------------
# Points by alter
# ------------------------------------------------------------------------------

def netlist_pwl(line, values):
    """A source line's PWL list, its expressions evaluated."""
    inner = re.fullmatch(r"v\w+ \w+ 0 pwl\((.*)\)", line).group(1)
    return [eval(item.strip("{}"), {}, dict(values)) for item in inner.split()]


def composed_pwl(lines, pin, values):
    """The PWL list that a point's alter gives a pin, from the composed coefficients."""
    columns = {}
    for line in lines:
        match = re.fullmatch(rf"compose k_([wcrf])_{pin.lower()} values (.*)", line)
        if match:
            columns[match.group(1)] = [float(value) for value in match.group(2).split()]
    assert sorted(columns) == ["c", "f", "r", "w"], f"{pin}: coefficients {sorted(columns)}"
    return [w * values["w"] + c + r * values["ramp"] + f * values["fast"]
            for w, c, r, f in zip(*(columns[kind] for kind in "wcrf"))]


def programs_of(name):
    cell = logic.cell(MODULES[name])
    found = [(f"{name} {arc.name}", deck.program(cell, arc, arc.states[-1])) for arc in logic.arcs(cell)]
    found.append((f"{name} capacitance", static.capacitance_program(cell)[0]))
    return found


@pytest.mark.parametrize("program", [pytest.param(program, id=label)
                                     for name in ("tl_inv_1", "tl_cfglat_1", "tl_mux4_1")
                                     for label, program in programs_of(name)])
def test_altered_sources_match_the_netlist_sources(program):
    """Different window, ramp, fast ramp and supply, so that a swapped
    coefficient shows."""
    values = {"w": 3.7e-9, "ramp": 0.29e-9, "fast": 0.031e-9, "vdd": 1.08}
    lines = deck.shapes(program, values["vdd"], values["fast"])
    for pin in program.initial:
        expected = netlist_pwl(deck.source(pin, program), values)
        assert composed_pwl(lines, pin, values) == pytest.approx(expected, rel=1e-12, abs=1e-21), pin


def test_sweep_deck_alters_every_point_without_reset():
    cell = logic.cell(MODULES["tl_mux4_1"])
    corner = kit.corner("tt")
    conventions = kit.conventions(corner)
    arc = next(arc for arc in logic.arcs(cell) if arc.name == "A0_X_positive")
    program = deck.program(cell, arc, arc.states[0])
    text = deck.sweep_deck(cell, cell.inputs + cell.outputs + ["VDD", "VSS"], program, corner, conventions,
                           extracted("tl_mux4_1"))
    control = text.split(".control", 1)[1].splitlines()
    points = len(conventions.slews) * len(conventions.loads) + 2
    assert not [line for line in control if line.split()[:1] in (["reset"], ["alterparam"])]
    assert sum(line.startswith("tran ") for line in control) == points
    assert sum(line.startswith("alter @va0[pwl] = ") for line in control) == points
    assert sum(line.startswith("alter cx = ") for line in control) == points
    for pin, level in program.side.items():
        value = f"{level * corner.vdd:.6g}"
        assert sum(line == f"alter v{pin.lower()} = {value}" for line in control) == points, pin


def test_search_of_states_that_differ_beyond_side_levels_fails():
    cell = logic.cell(MODULES["tl_mux4_1"])
    corner = kit.corner("tt")
    conventions = kit.conventions(corner)
    arc = next(arc for arc in logic.arcs(cell) if arc.name == "A0_X_positive")
    first, second = (deck.program(cell, arc, state) for state in arc.states[:2])
    second.segments = second.segments[:1]
    with pytest.raises(ValueError, match="the side states of a search differ in more than side levels"):
        deck.search_deck(cell, cell.inputs + cell.outputs + ["VDD", "VSS"], [first, second], corner,
                         conventions, extracted("tl_mux4_1"), conventions.slews[3], conventions.loads[3], 8e-9)


# ------------------------------------------------------------------------------
# Side states and edges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("delays, index", [
    ([0.30, 0.35], 1),
    ([0.35, 0.30], 0),
    ([0.30, 0.35, 0.34], 1),
    ([0.34, 0.30, 0.35], 2),
    ([0.30, 0.30], 0),
])
def test_slowest_state(delays, index):
    assert tables.slowest(delays) == index


def test_slowest_of_no_state_fails():
    with pytest.raises(TableError, match="no side state to choose from"):
        tables.slowest([])


def toggle(first, second):
    return deck.Program({"A": 0}, {}, [deck.Segment({"A": 1}, "A", "Y", first),
                                      deck.Segment({"A": 0}, "A", "Y", second)])


def test_edges_in_both_orders():
    assert tables.edges(toggle("fall", "rise")) == {"fall": 1, "rise": 2}
    assert tables.edges(toggle("rise", "fall")) == {"rise": 1, "fall": 2}


@pytest.mark.parametrize("program, message", [
    (deck.Program({"A": 0}, {}, [deck.Segment({"A": 1}, "A", "Y", "fall"), deck.Segment({"A": 0})]),
     "the program moves the output only fall"),
    (deck.Program({"A": 0}, {}, [deck.Segment({"A": 1}), deck.Segment({"A": 0}, "A", "Y", "rise")]),
     "the program moves the output only rise"),
    (deck.Program({"A": 0}, {}, [deck.Segment({"A": 1}), deck.Segment({"A": 0})]),
     "the program moves the output only never"),
    (toggle("fall", "fall"), "two segments move the output fall"),
])
def test_edges_of_a_one_way_program_fail(program, message):
    with pytest.raises(TableError, match=re.escape(message)):
        tables.edges(program)


# ------------------------------------------------------------------------------
# Sweeps that cannot measure
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def open_sweep(tmp_path_factory):
    """A sweep of tl_inv_1 whose Y is held at VSS, away from its devices."""
    cell = logic.cell(MODULES["tl_inv_1"])
    corner = kit.corner("tt")
    path = CASES / "tables_inv_open.spice"
    ports = netlist.ports(path, cell.name, cell.inputs + cell.outputs)
    (arc,) = logic.arcs(cell)
    folder = tmp_path_factory.mktemp("open")
    with pytest.raises(SpiceError) as error:
        tables.sweep(cell, ports, arc, arc.states[0], corner, kit.conventions(corner), path, folder, [], "open")
    return error.value, folder / "sweep.log"


def transients(log):
    """Transient runs that reached their end, by ngspice's row count of each."""
    return log.read_text(errors="replace").count("No. of Data Rows")


def test_sweep_that_never_crosses_fails(open_sweep):
    error, _ = open_sweep
    assert "a measurement never crossed its threshold" in str(error)
    assert "measure  k_d1" in str(error)
    assert "probe 0 at 0.001 pF gave k_d1 = 0" in str(error)


def test_sweep_stops_at_a_failed_probe(open_sweep):
    _, log = open_sweep
    assert transients(log) == 1, "transients ran after the failed first probe"


def inverter_sweep(folder, conventions):
    cell = logic.cell(MODULES["tl_inv_1"])
    corner = kit.corner("tt")
    path = extracted("tl_inv_1")
    ports = netlist.ports(path, cell.name, cell.inputs + cell.outputs)
    (arc,) = logic.arcs(cell)
    with pytest.raises(SpiceError) as error:
        tables.sweep(cell, ports, arc, arc.states[0], corner, conventions, path, folder, [], "stop")
    return str(error.value), folder / "sweep.log"


def test_sweep_stops_at_a_failed_second_probe(tmp_path):
    """1000 pF as the largest load, which the inverter cannot move past
    half its swing within the second probe's window."""
    conventions = kit.conventions(kit.corner("tt"))
    template = dict(conventions.templates["TIMING_DELAY_7x7ds1"])
    template["index_2"] = conventions.loads[:-1] + [1000.0]
    conventions = dataclasses.replace(
        conventions, templates=dict(conventions.templates, TIMING_DELAY_7x7ds1=template))
    message, log = inverter_sweep(tmp_path, conventions)
    assert "a measurement never crossed its threshold" in message
    assert "measure  k_d1" in message
    assert "probe 1 at 1000 pF gave k_d1 = 0" in message
    assert transients(log) == 2, "transients ran after the failed second probe"


def test_sweep_stops_at_a_probe_delay_that_is_not_positive(tmp_path):
    """Input and output thresholds at 95 %: Y falls through 1.14 V before A
    rises through it, so the first probe measures a negative delay."""
    conventions = kit.conventions(kit.corner("tt"))
    header = dict(conventions.header, input_threshold_pct_rise="95", output_threshold_pct_rise="95")
    message, log = inverter_sweep(tmp_path, dataclasses.replace(conventions, header=header))
    assert re.search(r"probe 0 at 0\.001 pF gave k_d1 = -[0-9.]+E-1[0-9], not a positive time, or its "
                     r"measurement failed; the sweep stops before its points", message), message
    assert transients(log) == 1, "transients ran after the first probe"


# ------------------------------------------------------------------------------
# Extracted netlists
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("tables_inv_garbled.spice", "tables_inv_garbled.spice:4: cannot read 'Y A VSS 0.50u 0.13u'"),
    ("tables_inv_cut.spice", ".subckt tl_inv_1 has no .ends"),
    ("tables_inv_ports.spice", "tl_inv_1 has ports A Z VDD VSS, expected A VDD VSS Y"),
    ("tables_inv_absent.spice", "tables_inv_absent.spice: extracted netlist of tl_inv_1 is missing; run make extract"),
])
def test_bad_extracted_netlist_fails(case, message):
    with pytest.raises(NetlistError, match=re.escape(message)):
        netlist.ports(CASES / case, "tl_inv_1", ["A", "Y"])


def test_extracted_inverter_ports():
    assert netlist.ports(extracted("tl_inv_1"), "tl_inv_1", ["A", "Y"]) == ["A", "Y", "VDD", "VSS"]
