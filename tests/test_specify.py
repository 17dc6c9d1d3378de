# ==============================================================================
# tests/test_specify.py : specify blocks written from a Liberty library
# ==============================================================================

import itertools
import os
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from tarn import liberty, verilog
from tarn.cells import MODULES
from tarn.rules import DEFAULT_PDK_ROOT, KIT
from tarn.verilog import condition, main, model, nanoseconds

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "specify_cells.lib"
TIMED = ("tl_inv_1", "tl_mux4_1", "tl_cfglat_1")

# The stated entries, as raw positions in the case's tables
DELAY = (1, 1)
CONSTRAINT = (0, 0)
WIDTH = 0

PATH = re.compile(r"(?:if \((?P<when>.*?)\) |(?P<ifnone>ifnone) )?"
                  r"\((?:(?P<edge>posedge|negedge) )?(?P<related>\w+) (?P<sign>[+-]?)=> "
                  r"(?:\((?P<stored>\w+) (?P<polarity>[+-]?): (?P<data>\w+)\)|(?P<pin>\w+))\) = "
                  r"\((?P<rise>-?\d+\.\d{3}), (?P<fall>-?\d+\.\d{3})\);")
WINDOW = re.compile(r"\$setuphold\((?P<clock_edge>posedge|negedge) (?P<clock>\w+), "
                    r"(?P<data_edge>posedge|negedge) (?P<data>\w+), (?P<setup>-?\d+\.\d{3}), (?P<hold>-?\d+\.\d{3})\);")
PULSE = re.compile(r"\$width\((?P<edge>posedge|negedge) (?P<pin>\w+), (?P<width>\d+\.\d{3})\);")


def case_library():
    return liberty.read(CELLS)


def specify_lines(text):
    block = re.search(r"\n  specify\n(.*?)\n  endspecify\n", text, re.S)
    assert block, "no specify block"
    return [line.strip() for line in block.group(1).splitlines()]


def value(timing, kind, library, positions):
    return liberty.table(timing.children(kind)[0], library).at(positions)


def timings(cell):
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            yield pin.name, timing


# Liberty's and Verilog's boolean forms as Python, for truth tables
def liberty_truth(text, state):
    python = re.sub(r"(?<=[\w)'])\s+(?=[\w!(])", "&", text.strip())
    python = re.sub(r"[A-Za-z_]\w*", lambda match: str(state[match.group()]), python)
    for old, new in (("!", " not "), ("&", " and "), ("*", " and "), ("|", " or "), ("+", " or ")):
        python = python.replace(old, new)
    return bool(eval(python))


def verilog_truth(text, state):
    python = re.sub(r"[A-Za-z_]\w*", lambda match: str(state[match.group()]), text)
    for old, new in (("&&", " and "), ("||", " or "), ("!", " not ")):
        python = python.replace(old, new)
    return bool(eval(python))


def states(names):
    for levels in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, levels))


def inputs_of(name):
    return [pin for pin, direction in MODULES[name].PINS.items() if direction == "input"]


# ------------------------------------------------------------------------------
# Which table entry each number is
# ------------------------------------------------------------------------------

def test_stated_entries():
    assert verilog.DELAY_ENTRY == {"input_net_transition": DELAY[0], "total_output_net_capacitance": DELAY[1]}
    assert verilog.CONSTRAINT_ENTRY == {"constrained_pin_transition": CONSTRAINT[0],
                                        "related_pin_transition": CONSTRAINT[1]}
    assert set(verilog.WIDTH_ENTRY.values()) == {WIDTH}


def test_case_tables_tell_rise_from_fall():
    library = case_library()
    for name in TIMED:
        for _, timing in timings(library.child("cell", name)):
            for rise, fall in (("cell_rise", "cell_fall"), ("rise_constraint", "fall_constraint")):
                if timing.children(rise) and timing.children(fall):
                    assert (liberty.table(timing.children(rise)[0], library).values
                            != liberty.table(timing.children(fall)[0], library).values)


@pytest.mark.parametrize("name", TIMED)
def test_every_delay_is_its_arc_entry(name):
    library = case_library()
    cell = library.child("cell", name)
    lines = specify_lines(model(MODULES[name], library))
    paths = [PATH.fullmatch(line) for line in lines if not line.startswith("$")]
    assert all(paths), lines

    arcs = [(pin, timing) for pin, timing in timings(cell) if timing.children("cell_rise")]
    matched = []
    for path in paths:
        pin = path["pin"] or path["stored"]
        kind = {"posedge": "rising_edge", "negedge": "falling_edge", None: "combinational"}[path["edge"]]
        rise, fall = float(path["rise"]), float(path["fall"])
        found = [(owner, timing) for owner, timing in arcs
                 if owner == pin and timing.get("related_pin") == path["related"]
                 and timing.get("timing_type", "combinational") == kind
                 and round(value(timing, "cell_rise", library, DELAY), 3) == rise]
        assert len(found) == 1, f"{path.group()} is no arc's cell_rise at {DELAY}"
        owner, timing = found[0]
        assert round(value(timing, "cell_fall", library, DELAY), 3) == fall, path.group()
        matched.append(timing)

        # Sense, condition and default
        sense = timing.get("timing_sense")
        if kind == "combinational":
            assert path["sign"] == {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}[sense]
        else:
            assert path["sign"] == "" and path["polarity"] == "+" and path["data"] == "D"
        when = timing.get("when")
        assert (path["when"] is None) == (when is None), path.group()
        if when is not None:
            for state in states(inputs_of(name)):
                assert liberty_truth(when, state) == verilog_truth(path["when"], state), (when, state)
        conditional = [other for other_pin, other in arcs if other_pin == owner and other.get("when")
                       and other.get("related_pin") == path["related"]]
        assert bool(path["ifnone"]) == (when is None and bool(conditional)), path.group()
    assert sorted(map(id, matched)) == sorted(id(timing) for _, timing in arcs)


def test_latch_setup_hold_and_width_are_their_entries():
    library = case_library()
    cell = library.child("cell", "tl_cfglat_1")
    lines = [line for line in specify_lines(model(MODULES["tl_cfglat_1"], library)) if line.startswith("$")]
    windows = [WINDOW.fullmatch(line) for line in lines if line.startswith("$setuphold")]
    pulses = [PULSE.fullmatch(line) for line in lines if line.startswith("$width")]
    assert all(windows) and all(pulses) and len(windows) + len(pulses) == len(lines), lines

    found = {timing.get("timing_type"): timing for _, timing in timings(cell)}
    tables = {"posedge": "rise_constraint", "negedge": "fall_constraint"}
    assert sorted(window["data_edge"] for window in windows) == ["negedge", "posedge"]
    for window in windows:
        assert (window["clock_edge"], window["clock"], window["data"]) == ("negedge", "GATE", "D")
        table = tables[window["data_edge"]]
        assert float(window["setup"]) == round(value(found["setup_falling"], table, library, CONSTRAINT), 3)
        assert float(window["hold"]) == round(value(found["hold_falling"], table, library, CONSTRAINT), 3)
        assert float(window["hold"]) < 0
    assert [(pulse["edge"], pulse["pin"]) for pulse in pulses] == [("posedge", "GATE")]
    assert float(pulses[0]["width"]) == round(value(found["min_pulse_width"], "rise_constraint", library,
                                                    [WIDTH]), 3)


def test_entry_is_taken_by_the_template_variables(tmp_path, monkeypatch):
    monkeypatch.setitem(verilog.DELAY_ENTRY, "input_net_transition", 2)
    monkeypatch.setitem(verilog.DELAY_ENTRY, "total_output_net_capacitance", 5)
    library = case_library()
    timing = library.child("cell", "tl_inv_1").child("pin", "Y").children("timing")[0]
    rise, fall = (value(timing, kind, library, (2, 5)) for kind in ("cell_rise", "cell_fall"))
    assert round(value(timing, "cell_rise", library, (5, 2)), 3) != round(rise, 3)
    assert f"(A -=> Y) = ({nanoseconds(rise)}, {nanoseconds(fall)});" in model(MODULES["tl_inv_1"], library)

    # The same entry where the template names the load first
    text = CELLS.read_text()
    old = "    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
    assert text.count(old) == 1
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(text.replace(old, "    variable_1 : total_output_net_capacitance;\n"
                                         "    variable_2 : input_net_transition;\n"))
    library = liberty.read(swapped)
    rise, fall = (value(timing, kind, library, (5, 2)) for kind in ("cell_rise", "cell_fall"))
    assert f"(A -=> Y) = ({nanoseconds(rise)}, {nanoseconds(fall)});" in model(MODULES["tl_inv_1"], library)


@pytest.mark.parametrize("position, fails", [(6, False), (7, True)])
def test_entry_just_past_the_table_fails(monkeypatch, position, fails):
    monkeypatch.setitem(verilog.DELAY_ENTRY, "total_output_net_capacitance", position)
    library = case_library()
    if fails:
        with pytest.raises(ValueError, match=r"specify_cells.lib:\d+: cell_rise has 7 points of "
                                             r"total_output_net_capacitance, too few for entry 7"):
            model(MODULES["tl_inv_1"], library)
    else:
        assert "(A -=> Y)" in model(MODULES["tl_inv_1"], library)


def test_one_axis_width_and_small_tables():
    library = liberty.read(CASES / "liberty_small.lib")
    assert "(A -=> Y) = (0.022, 0.042);" in model(MODULES["tl_inv_1"], library)
    assert specify_lines(model(MODULES["tl_cfglat_1"], library)) == ["$width(posedge GATE, 0.150);"]


# ------------------------------------------------------------------------------
# Numbers and conditions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("seconds, text", [
    (0.0004999, "0.000"), (0.0005, "0.001"), (-0.0004999, "0.000"), (-0.0005, "-0.001"),
    (1.2345, "1.235"), (1.2344999, "1.234"), (0.0614, "0.061"), (2.0, "2.000"),
])
def test_rounding_to_a_picosecond(seconds, text):
    assert nanoseconds(seconds) == text


PINS = ["A0", "A1", "A2", "A3", "S0", "S1"]


@pytest.mark.parametrize("first, second", [
    ("!A0&A1&!S1", "!S1&A1&!A0"),
    ("(!A2 * A3 * S1)", "S1*A3*!A2"),
    ("!A0&A1&!S1|!A2&A3&S1", "S1&A3&!A2|!S1&!A0&A1"),
    ("A0 A1 | S0", "S0 + A1 A0"),
])
def test_both_orders_of_operands_give_one_truth_table(first, second):
    for state in states(PINS):
        assert verilog_truth(condition(first, PINS), state) == liberty_truth(first, state)
        assert verilog_truth(condition(second, PINS), state) == liberty_truth(first, state)


@pytest.mark.parametrize("when, text", [
    ("!A0&A1&!S1", "!A0 && A1 && !S1"),
    ("!A0&A1&!S1|!A2&A3&S1", "(!A0 && A1 && !S1) || (!A2 && A3 && S1)"),
    ("A0|A1&A2", "A0 || (A1 && A2)"),
    ("(A0|A1)&A2", "(A0 || A1) && A2"),
    ("!(A0|A1)", "!(A0 || A1)"),
    ("A0^A1&A2", "(A0 ^ A1) && A2"),
    ("A0&A1^A2", "A0 && (A1 ^ A2)"),
    ("A0' * 1", "!A0 && 1'b1"),
    ("A0 !A1", "A0 && !A1"),
])
def test_condition_precedence_is_written_out(when, text):
    assert condition(when, PINS) == text


@pytest.mark.parametrize("when, message", [
    ("A0&B", "'A0&B' names B, which is not an input of the module"),
    ("(A0&A1", r"'\(A0&A1' has a '\(' that is not closed"),
    ("A0&", "'A0&' ends where an operand should follow"),
    ("A0)", r"'A0\)' has '\)' left over"),
    ("A0 == 1", "'A0 == 1' has '== 1', which cannot be read"),
    ("", "'' is empty"),
    ("&A0", "'&A0' has '&' where an operand should be"),
])
def test_garbled_condition_fails_clearly(when, message):
    with pytest.raises(ValueError, match=message):
        condition(when, PINS)


def test_every_kit_timing_when_keeps_its_truth_table():
    root = Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)
    path = root / KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert path.is_file(), f"{path}: the kit's Liberty is needed for this test"
    library = liberty.read(path)
    checked = 0
    for cell in library.children("cell"):
        inputs = [pin.name for pin in cell.children("pin") if pin.get("direction") == "input"]
        for _, timing in timings(cell):
            when = timing.get("when")
            if when is None:
                continue
            written = condition(when, inputs)
            for state in states(inputs):
                assert verilog_truth(written, state) == liberty_truth(when, state), (cell.name, when)
            checked += 1
    assert checked > 50


# ------------------------------------------------------------------------------
# Faults of the Liberty
# ------------------------------------------------------------------------------

def test_liberty_missing_a_cell_fails():
    library = liberty.read(CASES / "liberty_small.lib")
    with pytest.raises(ValueError, match=r"liberty_small.lib: library tarn_small has no cell tl_mux4_1"):
        model(MODULES["tl_mux4_1"], library)


def test_related_pin_outside_the_module_fails():
    library = liberty.read(CASES / "specify_foreign.lib")
    with pytest.raises(ValueError, match=r"specify_foreign.lib:31: related pin B of pin Y in tl_inv_1 "
                                         r"is not a pin of its module \(A, Y\)"):
        model(MODULES["tl_inv_1"], library)


def test_garbled_liberty_fails_on_the_command_line(tmp_path):
    with pytest.raises(SystemExit, match=r"verilog: .*liberty_unclosed.lib:26: pin \(Y\) opens inside pin \(A\)"):
        main(["--liberty", str(CASES / "liberty_unclosed.lib"), "--out", str(tmp_path)])
    with pytest.raises(SystemExit, match=r"verilog: .*nokit.lib: no such file"):
        main(["--liberty", str(tmp_path / "nokit.lib"), "--out", str(tmp_path)])
    with pytest.raises(SystemExit, match=r"verilog: .*has no cell tl_mux4_1"):
        main(["--liberty", str(CASES / "liberty_small.lib"), "--out", str(tmp_path)])
    assert not list(tmp_path.glob("*.v"))


LATCH_D = '''      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;'''
INVERTER_ARC = '''        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;'''
MUX_DEFAULT = '''        related_pin : "S1";
        timing_sense : non_unate;
        timing_type : combinational;'''

EDITS = [
    ('  time_unit : "1ns";', '  time_unit : "1ps";', "tl_inv_1", r":12: time_unit is 1ps, and the specify values are written in 1ns"),
    (INVERTER_ARC, INVERTER_ARC.replace("negative_unate", "negativ_unate"), "tl_inv_1",
     "timing_sense negativ_unate, which is not known"),
    (INVERTER_ARC, INVERTER_ARC.replace("combinational", "three_state_enable"), "tl_inv_1",
     "timing_type three_state_enable is not written to Verilog"),
    ("      timing () {\n        related_pin : \"A\";", "      timing () {", "tl_inv_1", "has no related_pin"),
    ("  cell (tl_inv_1) {\n", "  cell (tl_inv_1) {\n    pin (Z) {\n      direction : \"input\";\n    }\n", "tl_inv_1",
     r"pin Z of cell tl_inv_1 is not a pin of its module"),
    ("  cell (tl_inv_1) {\n", "  cell (tl_inv_1) {\n    bus (Z) {\n    }\n", "tl_inv_1", r"bus \(Z\) of tl_inv_1 is not read"),
    (MUX_DEFAULT, MUX_DEFAULT.replace("non_unate;", "positive_unate;\n        when : \"!A0&A2&!S0|!A1&A3&S0\";"),
     "tl_mux4_1", r"repeats the when of line"),
    ('        when : "S1&A2&!A3";\n', "", "tl_mux4_1", "a second combinational arc from S0 to X without a when"),
    (LATCH_D, LATCH_D + '\n        when : "!Q";', "tl_cfglat_1", "has a when, which is not written to Verilog"),
    ("    latch (IQ,IQN) {\n      data_in : \"D\";\n      enable : \"GATE\";\n    }\n", "", "tl_cfglat_1",
     "has an edge arc and 0 latch or ff groups"),
    ("        timing_type : min_pulse_width;", "        timing_type : minimum_period;", "tl_cfglat_1",
     "timing_type minimum_period is not written to Verilog"),
    (LATCH_D, LATCH_D.replace("hold_falling", "setup_falling"), "tl_cfglat_1", "a second setup_falling of D to GATE"),
    ('when : "!A0&A1&!S1";', 'when : "!A0&A1&!S9";', "tl_mux4_1",
     r"edited.lib:\d+: when of tl_mux4_1 combinational arc from S0 to X: '!A0&A1&!S9' names S9, which is not"),
    ('data_in : "D";', 'data_in : "E";', "tl_cfglat_1",
     r"edited.lib:\d+: data_in of tl_cfglat_1: 'E' names E, which is not an input"),
]


@pytest.mark.parametrize("old, new, name, message", EDITS)
def test_faulty_liberty_fails_clearly(tmp_path, old, new, name, message):
    text = CELLS.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match=message):
        model(MODULES[name], liberty.read(path))


def test_missing_fall_table_fails(tmp_path):
    text = CELLS.read_text()
    start = text.index("cell (tl_inv_1)")
    begin = text.index("        cell_fall (", start)
    end = text.index("        }\n", begin) + len("        }\n")
    path = tmp_path / "edited.lib"
    path.write_text(text[:begin] + text[end:])
    with pytest.raises(ValueError, match=r"edited.lib:\d+: tl_inv_1 combinational arc from A to Y has no cell_fall"):
        model(MODULES["tl_inv_1"], liberty.read(path))


@pytest.mark.parametrize("hold, fails", [("-0.0004", False), ("-0.0005", True)])
def test_negative_limit_alone_just_past_zero_fails(tmp_path, hold, fails):
    text = CELLS.read_text()
    start = text.index("        timing_type : setup_falling;")
    begin = text.rindex("      timing () {", 0, start)
    end = text.index("\n      }\n", start) + len("\n      }\n")
    text = text[:begin] + text[end - 1:]
    text = re.sub(r'("[-\d., ]+")', lambda match: re.sub(r"-[\d.]+", hold, match.group()), text)
    path = tmp_path / "edited.lib"
    path.write_text(text)
    library = liberty.read(path)
    if fails:
        with pytest.raises(ValueError, match="has a negative rise_constraint and no setup"):
            model(MODULES["tl_cfglat_1"], library)
    else:
        lines = specify_lines(model(MODULES["tl_cfglat_1"], library))
        assert "$hold(negedge GATE, posedge D, 0.000);" in lines
        assert "$hold(negedge GATE, negedge D, 0.000);" in lines


def test_cell_without_pins_needs_no_liberty_entry():
    text = model(MODULES["tl_tap_1"], case_library(), "specify_cells.lib")
    assert text == model(MODULES["tl_tap_1"])


def test_model_without_liberty_has_no_specify():
    for name, module in MODULES.items():
        assert "specify" not in model(module)
        assert "generated by tarn/verilog.py from tarn/cells, do not edit" in model(module)


def test_command_line_names_the_liberty(tmp_path):
    main(["--liberty", str(CELLS), "--out", str(tmp_path)])
    for name in TIMED:
        text = (tmp_path / f"{name}.v").read_text()
        assert f"// {name}.v : generated by tarn/verilog.py from tarn/cells and specify_cells.lib, do not edit" in text
        assert text == model(MODULES[name], case_library(), "specify_cells.lib")


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

UNSUPPORTED = "warning: Timing checks are not supported."


def icarus(folder, *arguments):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed on the PATH"
    return subprocess.run(["iverilog", *arguments], cwd=folder, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("name", sorted(MODULES))
@pytest.mark.parametrize("options", [["-g2012", "-gspecify"], ["-g2012"]])
def test_icarus_compiles_each_model(tmp_path, name, options):
    (tmp_path / "cell.v").write_text(model(MODULES[name], case_library(), "specify_cells.lib"))
    done = icarus(tmp_path, *options, "-Wall", "-o", "cell.vvp", "cell.v")
    assert done.returncode == 0, done.stderr
    # Icarus parses timing checks and does not simulate them
    others = [line for line in done.stderr.splitlines() if UNSUPPORTED not in line]
    assert not others, done.stderr


def simulate(tmp_path, name, bench):
    (tmp_path / "cell.v").write_text(model(MODULES[name], case_library(), "specify_cells.lib"))
    (tmp_path / "bench.v").write_text(bench)
    done = icarus(tmp_path, "-g2012", "-gspecify", "-o", "bench.vvp", "bench.v", "cell.v")
    assert done.returncode == 0, done.stderr
    run = subprocess.run(["vvp", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return run.stdout.splitlines()


def responses(lines, output):
    """The first change of the output after each numbered toggle, as (level, ps)."""
    found, toggle = {}, None
    for line in lines:
        if line.startswith("toggle "):
            toggle = int(line.split()[1])
        elif line.startswith(f"{output} ") and toggle is not None and toggle not in found:
            _, level, delay = line.split()
            found[toggle] = (int(level), int(delay))
    return found


def bench(name, pins, output, steps):
    """A bench that sets each state, then toggles one pin twice, with numbered toggles."""
    regs = ", ".join(f"{pin} = 0" for pin in pins)
    ports = ", ".join(f".{pin}({pin})" for pin in pins + [output])
    body = []
    for number, (state, pin) in enumerate(steps):
        body.append("    " + " ".join(f"{key} = {level};" for key, level in state.items()) + " #50;")
        for half in (0, 1):
            body.append(f'    $display("toggle {2 * number + half}"); moved = $realtime; {pin} = ~{pin}; #50;')
    return (f"`timescale 1ns / 1ps\nmodule bench;\n  reg {regs};\n  wire {output};\n  realtime moved;\n"
            f"  {name} dut ({ports});\n"
            f'  always @({output}) $display("{output} %b %0d", {output}, $rtoi(($realtime - moved) * 1000 + 0.5));\n'
            "  initial begin\n    moved = 0;\n" + "\n".join(body) + "\n    $finish;\n  end\nendmodule\n")


def picoseconds(timing, kind, library):
    return round(round(value(timing, kind, library, DELAY), 3) * 1000)


def mux(state):
    return int(bool((state["A0"] and not state["S0"] and not state["S1"]) or (state["A1"] and state["S0"] and not state["S1"])
                    or (state["A2"] and not state["S0"] and state["S1"]) or (state["A3"] and state["S0"] and state["S1"])))


def test_simulated_mux_follows_each_when(tmp_path):
    library = case_library()
    arcs = [timing for _, timing in timings(library.child("cell", "tl_mux4_1")) if timing.get("when")]
    steps, expected = [], []
    for timing in arcs:
        related, when = timing.get("related_pin"), timing.get("when")
        state = next(state for state in states(PINS) if state[related] == 0 and liberty_truth(when, state)
                     and mux(state) != mux({**state, related: 1}))
        steps.append((state, related))
        first = mux({**state, related: 1})
        assert (first == 1) == (timing.get("timing_sense") == "positive_unate")
        edges = ("cell_rise", "cell_fall") if first else ("cell_fall", "cell_rise")
        expected += [(first, picoseconds(timing, edges[0], library)),
                     (1 - first, picoseconds(timing, edges[1], library))]
    assert len(arcs) == 6
    found = responses(simulate(tmp_path, "tl_mux4_1", bench("tl_mux4_1", PINS, "X", steps)), "X")
    assert [found.get(number) for number in range(len(expected))] == expected


def test_simulated_inverter_and_latch_delays(tmp_path):
    library = case_library()
    inverter = library.child("cell", "tl_inv_1").child("pin", "Y").children("timing")[0]
    (tmp_path / "inv").mkdir()
    found = responses(simulate(tmp_path / "inv", "tl_inv_1", bench("tl_inv_1", ["A"], "Y", [({"A": 0}, "A")])), "Y")
    assert found == {0: (0, picoseconds(inverter, "cell_fall", library)),
                     1: (1, picoseconds(inverter, "cell_rise", library))}

    arcs = {timing.get("related_pin"): timing for _, timing in timings(library.child("cell", "tl_cfglat_1"))
            if timing.children("cell_rise")}
    # D moves while GATE is high, then GATE opens on a stored level that differs from D
    steps = [({"GATE": 1, "D": 0}, "D"), ({"GATE": 0, "D": 1}, "GATE")]
    (tmp_path / "latch").mkdir()
    lines = simulate(tmp_path / "latch", "tl_cfglat_1", bench("tl_cfglat_1", ["D", "GATE"], "Q", steps))
    found = responses(lines, "Q")
    assert found[0] == (1, picoseconds(arcs["D"], "cell_rise", library))
    assert found[1] == (0, picoseconds(arcs["D"], "cell_fall", library))
    assert found[2] == (1, picoseconds(arcs["GATE"], "cell_rise", library))
