# ==============================================================================
# tests/test_static.py : leakage and pin capacitance of the characteriser
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tarn.cells import MODULES
from tarn.characterise import kit, logic, netlist, spice, static

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
VDD = 1.2

INV = logic.cell(MODULES["tl_inv_1"])
LATCH = logic.cell(MODULES["tl_cfglat_1"])
MUX4 = logic.cell(MODULES["tl_mux4_1"])


def extracted(name):
    path = EXTRACTED / f"{name}.spice"
    assert path.is_file(), f"{path} is missing; run make library first"
    return path


def run_case(folder, name, **fields):
    """Runs a deck of tests/cases in its own folder and returns the log."""
    assert shutil.which("ngspice"), "ngspice is needed on the PATH"
    library, osdi = kit.models()
    (folder / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in osdi))
    text = (CASES / name).read_text().format(models=library.parent, **fields)
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"^\s*error", log, re.I | re.M), log[-2000:]
    return log


def printed(text):
    return {name.lower(): float(value) for name, value in
            re.findall(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\b", text, re.M)}


def source_power(point, nodes):
    """Power in pW given by the sources on these nodes at an operating point.

    A source named v plus its node gives -v * i, because ngspice counts its
    current into its positive node.
    """
    return sum(-point[f"v({node})"] * point[f"i(v{node})"] for node in nodes) * 1e12


def devices(path):
    """Transistors of an extracted netlist: name, terminals (d g s b) and model."""
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and len(words) >= 6:
            found.append((words[0].lower(), [word.upper() for word in words[1:5]], words[5].lower()))
    return found


def wires(path, net):
    """Capacitors of an extracted netlist on one net, as (other net, farads)."""
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C") and net in (words[1], words[2]):
            other = words[2] if words[1] == net else words[1]
            found.append((other, float(words[3])))
    return found


@pytest.fixture(scope="module")
def inverter_tt(tmp_path_factory):
    """Leakage and capacitance of tl_inv_1 at tt, by the characteriser."""
    path = extracted("tl_inv_1")
    corner = kit.corner("tt")
    conventions = kit.conventions(corner)
    ports = netlist.ports(path, INV.name, INV.inputs + INV.outputs)
    folder = tmp_path_factory.mktemp("inverter")
    jobs = []
    leakage = static.leakage(INV, ports, corner, path, folder, jobs)
    capacitance = static.capacitance(INV, ports, corner, conventions, path, folder, jobs)
    return leakage, capacitance, jobs


# ------------------------------------------------------------------------------
# Against a DC operating point and the devices
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    """The inverter's supply current, input current and device figures at A=0 and A=1."""
    path = extracted("tl_inv_1")
    probes = " ".join(f"@n.xdut.{name}.n{model}[{figure}]" for name, _, model in devices(path)
                      for figure in ("ide", "cgg", "cgsol", "cgdol"))
    log = run_case(tmp_path_factory.mktemp("operating"), "static_inv_op.sp", netlist=path, probes=probes)
    parts = re.split(r"^POINT a=(\d)\s*$", log, flags=re.M)
    points = {int(parts[index]): printed(parts[index + 1]) for index in range(1, len(parts), 2)}
    assert set(points) == {0, 1}, log[-2000:]
    return points


def test_leakage_with_a_low_against_the_operating_point(inverter_tt, operating_points):
    """With A low, VDD feeds the off N devices through Y and the on P devices'
    gate leakage into A. Taking the off drain current alone gives about half."""
    leakage, _, _ = inverter_tt
    point = operating_points[0]
    state = next(state for state in leakage.states if state["when"] == "!A")

    # power of VDD and A, within 2 %; A at 0 V gives none
    assert point["v(a)"] == pytest.approx(0.0, abs=1e-6)
    assert state["value"] == pytest.approx(source_power(point, ["vdd", "a"]), rel=0.02)

    # by device: off N drain currents plus the gate current that A sinks, within 10 %
    off = sum(abs(point[f"@n.xdut.{name}.n{model}[ide]"]) for name, _, model in devices(extracted("tl_inv_1"))
              if "nmos" in model)
    by_device = VDD * (off + point["i(va)"]) * 1e12
    assert state["value"] == pytest.approx(by_device, rel=0.10)
    assert state["value"] > 1.5 * VDD * off * 1e12


def test_leakage_with_a_high_against_the_operating_point(inverter_tt, operating_points):
    """With A high, A feeds the devices' gate leakage as well as VDD."""
    leakage, _, _ = inverter_tt
    point = operating_points[1]
    state = next(state for state in leakage.states if state["when"] == "A")
    total = source_power(point, ["vdd", "a"])
    assert state["value"] == pytest.approx(total, rel=0.02)

    # A's share must stand clear of the 2 %, or the case cannot tell VDD alone from every source
    assert source_power(point, ["a"]) > 0.05 * total


def test_open_latch_leakage_against_the_operating_point(tmp_path):
    """With GATE high and D low, the inner node between the feedback
    inverter's two off P devices floats and settles by leakage alone, over
    microseconds. The walk's hold must reach the operating point."""
    path = extracted("tl_cfglat_1")
    corner = kit.corner("tt")
    ports = netlist.ports(path, LATCH.name, LATCH.inputs + LATCH.outputs)
    assert ports == ["D", "GATE", "Q", "VDD", "VSS"], "the case deck assumes this port order"
    leakage = static.leakage(LATCH, ports, corner, path, tmp_path / "walk", [])
    log = run_case(tmp_path, "static_latch_op.sp", netlist=path)
    parts = re.split(r"^POINT d=(\d)\s*$", log, flags=re.M)
    points = {int(parts[index]): printed(parts[index + 1]) for index in range(1, len(parts), 2)}
    assert set(points) == {0, 1}, log[-2000:]
    values = {state["when"]: state["value"] for state in leakage.states}
    for level, when in ((0, "!D&GATE&!Q"), (1, "D&GATE&Q")):
        assert points[level]["v(q)"] == pytest.approx(VDD * level, abs=0.01)
        total = source_power(points[level], ["vdd", "d", "gate"])
        assert values[when] == pytest.approx(total, rel=0.02)
        assert source_power(points[level], ["d", "gate"]) > 0.05 * total


def test_mux4_leakage_fed_by_its_inputs_against_the_operating_point(tmp_path):
    """In A0&A1&A2&!A3&!S0&S1 the high inputs feed leakage through the
    transmission gates into A3 and the inner nodes, about half of the whole.
    VDD alone gives about 58 pW of the 109 pW."""
    path = extracted("tl_mux4_1")
    corner = kit.corner("tt")
    ports = netlist.ports(path, MUX4.name, MUX4.inputs + MUX4.outputs)
    assert ports == ["A0", "A1", "A2", "A3", "S0", "S1", "X", "VDD", "VSS"], "the case deck assumes this port order"
    leakage = static.leakage(MUX4, ports, corner, path, tmp_path / "walk", [])
    log = run_case(tmp_path, "static_mux4_op.sp", netlist=path)
    assert "POINT" in log, log[-2000:]
    point = printed(log.split("POINT", 1)[1])
    assert point["v(x)"] == pytest.approx(VDD, abs=0.01)
    value = next(state["value"] for state in leakage.states if state["when"] == "A0&A1&A2&!A3&!S0&S1")
    inputs = ["a0", "a1", "a2", "a3", "s0", "s1"]
    total = source_power(point, ["vdd"] + inputs)
    assert value == pytest.approx(total, rel=0.05)
    assert source_power(point, inputs) > 0.25 * total


def test_leakage_deck_sums_vdd_and_every_input():
    conventions = kit.conventions(kit.corner("tt"))
    states = logic.leakage_states(MUX4)
    text = static.leakage_deck(MUX4, ["A0", "A1", "A2", "A3", "S0", "S1", "X", "VDD", "VSS"], states,
                               kit.corner("tt"), conventions, extracted("tl_mux4_1"))
    assert "let k_power = - v(vdd)*i(vvdd) - v(a0)*i(va0) - v(a1)*i(va1) - v(a2)*i(va2) " \
           "- v(a3)*i(va3) - v(s0)*i(vs0) - v(s1)*i(vs1)\n" in text
    assert text.count("FIND k_power") == 2 * len(states)


def test_capacitance_of_a_against_the_devices(inverter_tt, operating_points):
    """Gate capacitance of every device on A (intrinsic cgg and both overlaps,
    the mean of A low and A high), the wires on A, and the overlaps and wires
    to Y counted twice, because Y swings against A. Within 15 %."""
    _, capacitance, _ = inverter_tt
    path = extracted("tl_inv_1")
    total = 0.0
    for name, terminals, model in devices(path):
        drain, gate, source, _ = terminals
        if gate != "A":
            continue
        key = f"@n.xdut.{name}.n{model}"
        for point in operating_points.values():
            figures = {figure: point[f"{key}[{figure}]"] for figure in ("cgg", "cgsol", "cgdol")}
            total += (figures["cgg"] + figures["cgsol"] + figures["cgdol"]) / 2
            total += (figures["cgdol"] if drain == "Y" else 0.0) / 2
            total += (figures["cgsol"] if source == "Y" else 0.0) / 2
    for other, farads in wires(path, "A"):
        total += farads * (2 if other == "Y" else 1)
    estimate = total * 1e12
    assert capacitance["A"]["capacitance"] == pytest.approx(estimate, rel=0.15)


def test_capacitance_of_a_against_a_second_deck(inverter_tt, tmp_path):
    _, capacitance, _ = inverter_tt
    log = run_case(tmp_path, "static_inv_charge.sp", netlist=extracted("tl_inv_1"))
    figures = printed(log)
    assert figures["y_end"] < 0.1 * VDD, "the second deck's rise did not move Y"
    rise = -figures["q_rise"] / VDD * 1e12
    fall = figures["q_fall"] / VDD * 1e12
    assert capacitance["A"]["rise"] == pytest.approx(rise, rel=0.03)
    assert capacitance["A"]["fall"] == pytest.approx(fall, rel=0.03)


def test_each_run_is_one_job(inverter_tt):
    _, _, jobs = inverter_tt
    assert [(job.cell, job.corner, job.name) for job in jobs] == [
        ("tl_inv_1", "tt", "leakage"), ("tl_inv_1", "tt", "capacitance")]
    assert all(job.core_seconds > 0 for job in jobs)


def test_every_inverter_state_is_recorded(inverter_tt):
    leakage, _, _ = inverter_tt
    assert [state["when"] for state in leakage.states] == ["!A", "A"]


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_closed_latch_states_write_the_stored_level_first():
    states = logic.leakage_states(LATCH)
    closed = next(state for state in states
                  if state["stored"] == 1 and state["inputs"] == {"D": 0, "GATE": 0})
    assert static.leakage_steps(LATCH, closed) == [
        {"D": 1, "GATE": 1}, {"D": 1, "GATE": 0}, {"D": 0, "GATE": 0}]
    program, ends = static.leakage_program(LATCH, states)
    assert len(ends) == len(states) == 6
    assert ends[-1] == len(program.segments)


def test_latch_pins_are_measured_on_every_edge_of_their_programs():
    _, edges = static.capacitance_program(LATCH)
    counted = {}
    for pin, _, direction, _ in edges:
        counted[(pin, direction)] = counted.get((pin, direction), 0) + 1
    assert counted == {("D", "rise"): 1, ("D", "fall"): 1, ("GATE", "rise"): 2, ("GATE", "fall"): 2}


def test_capacitance_deck_takes_the_smallest_slew_and_load():
    conventions = kit.conventions(kit.corner("tt"))
    text, _ = static.capacitance_deck(INV, ["A", "Y", "VDD", "VSS"], kit.corner("tt"), conventions,
                                      extracted("tl_inv_1"))
    ramp = conventions.slews[0] * 1e-9 / 0.6
    assert f"fast={ramp:.6g}" in text
    assert f"alterparam cl = {conventions.loads[0] * 1e-12:.6g}" in text


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

STATES = logic.leakage_states(INV)


def leak(state, drawn, earlier=None, output=None):
    """A leakage record of the inverter drawing the given power, in W, from its sources."""
    level = {0: VDD, 1: 0.0}[state]
    return {"state": state, "a": earlier if earlier is not None else drawn, "b": drawn,
            "v_y": level if output is None else output}


def test_leakage_records_give_the_drawn_power_in_pw():
    found = static.read_leakage(INV, STATES, [leak(1, 36e-12), leak(0, 12e-12)], VDD)
    assert found == [{"when": "!A", "value": pytest.approx(12.0)}, {"when": "A", "value": pytest.approx(36.0)}]


@pytest.mark.parametrize("records, message", [
    ([leak(0, 10e-12)], "no record of leakage state 1 (A)"),
    ([leak(0, 10e-12), {"state": 1, "a": 1e-11}], "a record lacks b"),
    ([leak(0, 10e-12), leak(1, 30e-12), leak(1, 30e-12)], "state 1 is recorded twice"),
    ([leak(0, 10e-12), {**leak(1, 30e-12), "state": 2}], "record names state 2, not one of 0 to 1"),
    ([leak(0, 10e-12), {**leak(1, 30e-12), "state": 0.5}], "record names state 0.5"),
    ([leak(0, 10e-12), {"state": 1, "a": 3e-11, "b": 3e-11}], "state A has no level of Y"),
])
def test_missing_and_garbled_leakage_records_fail(records, message):
    with pytest.raises(static.StaticError, match=re.escape(message)):
        static.read_leakage(INV, STATES, records, VDD)


@pytest.mark.parametrize("line, message", [
    ("RESULT state=1 a=3e-11 b=failed", "b is 'failed', not a number"),
    ("RESULT state=1 a=3e-11 b=nan", "b is nan"),
    ("RESULT state=1 a=3e-11 b", "cannot read 'b'"),
])
def test_garbled_result_lines_fail(line, message):
    with pytest.raises(spice.SpiceError, match=re.escape(message)):
        spice.parse([line])


@pytest.mark.parametrize("drawn, earlier, passes", [
    (10e-12, 10e-12 * 1.019, True),             # within 2 % of the end's reading
    (10e-12, 10e-12 * 1.021, False),
    (10e-12, 10e-12 * 0.981, True),
    (10e-12, 10e-12 * 0.979, False),
    (0.1e-12, 0.1e-12 + 0.009e-12, True),       # near zero, within 0.01 pW
    (0.1e-12, 0.1e-12 + 0.011e-12, False),
    (0.1e-12, 0.1e-12 - 0.009e-12, True),
    (0.1e-12, 0.1e-12 - 0.011e-12, False),
])
def test_leakage_must_have_settled(drawn, earlier, passes):
    records = [leak(0, drawn, earlier), leak(1, 30e-12)]
    if passes:
        static.read_leakage(INV, STATES, records, VDD)
    else:
        with pytest.raises(static.StaticError, match="!A has not settled"):
            static.read_leakage(INV, STATES, records, VDD)


@pytest.mark.parametrize("drawn", [0.0, -1e-12])
def test_leakage_must_be_a_drawn_power(drawn):
    with pytest.raises(static.StaticError, match="!A draws .* W from its sources, not a positive power"):
        static.read_leakage(INV, STATES, [leak(0, drawn), leak(1, 30e-12)], VDD)


@pytest.mark.parametrize("output, passes", [
    (0.91 * VDD, True), (0.89 * VDD, False),     # Y high in state !A
])
def test_leakage_state_must_reach_its_output_level(output, passes):
    records = [leak(0, 10e-12, output=output), leak(1, 30e-12)]
    if passes:
        static.read_leakage(INV, STATES, records, VDD)
    else:
        with pytest.raises(static.StaticError, match=r"in state !A Y is .* V, not 1"):
            static.read_leakage(INV, STATES, records, VDD)


def test_latch_state_must_hold_its_stored_level():
    states = logic.leakage_states(LATCH)
    records = []
    for number, state in enumerate(states):
        level = logic.outputs(LATCH, state["inputs"], state["stored"])["Q"]
        records.append({"state": number, "a": 5e-11, "b": 5e-11, "v_q": VDD * level})
    static.read_leakage(LATCH, states, records, VDD)
    records[1]["v_q"] = 0.0                      # !D&!GATE with a stored 1 that was lost
    with pytest.raises(static.StaticError, match=r"in state !D&!GATE&Q Q is 0 V, not 1"):
        static.read_leakage(LATCH, states, records, VDD)


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, mean, largest", [
    ([10.0, 30.0], 20.0, "A"),
    ([30.0, 10.0], 20.0, "!A"),
    ([20.0, 20.0], 20.0, "!A"),                  # equal: the first
])
def test_mean_and_largest_state_in_either_order(values, mean, largest):
    found = static.summary([{"when": "!A", "value": values[0]}, {"when": "A", "value": values[1]}])
    assert found.cell_leakage_power == pytest.approx(mean)
    assert found.largest["when"] == largest
    assert [state["value"] for state in found.states] == values


def test_summary_of_nothing_fails():
    with pytest.raises(static.StaticError, match="no leakage state"):
        static.summary([])


# ------------------------------------------------------------------------------
# Capacitance records
# ------------------------------------------------------------------------------

EDGES = static.capacitance_program(INV)[1]


def edge(number, femtofarads, output=None):
    """A record of the inverter's edge drawing charge for the given capacitance."""
    _, _, direction, segment = EDGES[number]
    charge = femtofarads * 1e-15 * VDD
    level = 1 if segment.direction == "rise" else 0
    return {"edge": number, "q": -charge if direction == "rise" else charge,
            "v_out": VDD * level if output is None else output}


def test_edges_of_the_inverter():
    assert [(pin, direction, segment.direction) for pin, _, direction, segment in EDGES] == [
        ("A", "rise", "fall"), ("A", "fall", "rise")]


@pytest.mark.parametrize("rise, fall", [(2.0, 4.0), (4.0, 2.0)])
def test_rise_fall_and_mean_in_either_order(rise, fall):
    found = static.read_capacitance(INV, EDGES, [edge(0, rise), edge(1, fall)], VDD)
    assert found["A"]["rise"] == pytest.approx(rise * 1e-3)
    assert found["A"]["fall"] == pytest.approx(fall * 1e-3)
    assert found["A"]["capacitance"] == pytest.approx(3e-3)


@pytest.mark.parametrize("records, message", [
    ([edge(0, 2.0)], "no record of A fall (edge 1)"),
    ([edge(0, 2.0), {"edge": 1}], "a record lacks q"),
    ([edge(0, 2.0), {**edge(1, 2.0), "edge": 2}], "record names edge 2, not one of 0 to 1"),
    ([edge(0, 2.0), edge(0, 2.0)], "edge 0 is recorded twice"),
    ([edge(0, 2.0), {"edge": 1, "q": 2e-15}], "A fall (edge 1) has no level of Y"),
    ([edge(0, -2.0), edge(1, 2.0)], "A rise (edge 0) moves"),
    ([edge(0, 2.0), edge(1, 0.0)], "A fall (edge 1) moves"),
])
def test_missing_and_garbled_capacitance_records_fail(records, message):
    with pytest.raises(static.StaticError, match=re.escape(message)):
        static.read_capacitance(INV, EDGES, records, VDD)


@pytest.mark.parametrize("output, passes", [
    (0.09 * VDD, True), (0.11 * VDD, False),     # A rise must leave Y low
])
def test_measured_edge_must_move_the_output(output, passes):
    records = [edge(0, 2.0, output=output), edge(1, 2.0)]
    if passes:
        static.read_capacitance(INV, EDGES, records, VDD)
    else:
        with pytest.raises(static.StaticError, match=r"A rise \(edge 0\) left Y at .* V, not 0"):
            static.read_capacitance(INV, EDGES, records, VDD)


# ------------------------------------------------------------------------------
# Missing inputs
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    corner = kit.corner("tt")
    missing = tmp_path / "tl_inv_1.spice"
    with pytest.raises(static.StaticError, match="extracted netlist of tl_inv_1 is missing"):
        static.leakage(INV, ["A", "Y", "VDD", "VSS"], corner, missing, tmp_path, [])
    with pytest.raises(static.StaticError, match="extracted netlist of tl_inv_1 is missing"):
        static.capacitance(INV, ["A", "Y", "VDD", "VSS"], corner, kit.conventions(corner), missing, tmp_path, [])


def test_pin_without_an_arc_fails():
    lonely = logic.Cell("lonely", ["A", "B"], ["Y"], {"Y": logic.compile_function("!A", ["A", "B"])})
    with pytest.raises(static.StaticError, match="input B moves no output"):
        static.capacitance_program(lonely)
