# ==============================================================================
# tarn/characterise/deck.py : stimulus programs and ngspice decks for arcs
# ==============================================================================

from dataclasses import dataclass, field

from tarn.characterise import spice

# Least and greatest maximum time step, and steps across a transition
STEP_FLOOR   = 0.2e-12
STEPS        = 25
PROBE_WINDOWS = (2.0137e-9, 40.137e-9)
PROBE_STEPS   = 997
SETTLE       = 100e-12     # added to each segment beyond the expected delay and transition
WINDOWS      = 4           # expected delay plus transition, times this, fills a segment
RAMP_SHARE   = 20          # the least expected transition, as a share of the input ramp
DELAY_SHARE  = 2           # and as a share of the expected delay
LEAD         = 0.02        # share of a segment before its end where the supply has settled
LEAD_SHARE   = 0.25        # settling before the first segment, as a share of a segment
END_SHARE    = 0.05        # run past the last segment's end, as a share of a segment
OPTIONS      = ""
STOPPED      = "the sweep stops before its points"
SHORT        = 1.0137e-9   # a segment in which no output moves; off round numbers as below


@dataclass
class Segment:
    changes: dict                   # pin to new level, at the segment's start
    measured: str = ""              # the pin ramped at the point's slew
    output: str = ""                # the output that must move
    direction: str = ""             # its direction, rise or fall
    length: str = ""                # "w" or "short"; by default w where measured

    @property
    def long(self):
        return (self.length or ("w" if self.measured else "short")) == "w"


@dataclass
class Program:
    initial: dict                   # levels of the changing pins before the first segment
    side: dict                      # levels of pins held for the whole run
    segments: list = field(default_factory=list)

    def measured(self):
        return [(number, segment) for number, segment in enumerate(self.segments, 1) if segment.measured]


def program(cell, arc, state):
    """The stimulus of one arc in one side state."""
    levels = dict(state["inputs"])
    if arc.program == "write":
        enable, data = cell.latch["enable"], cell.latch["data_in"]
        segments = [Segment({enable: 0}), Segment({data: 1}),
                    Segment({enable: 1}, enable, arc.pin, "rise"),
                    Segment({enable: 0}), Segment({data: 0}),
                    Segment({enable: 1}, enable, arc.pin, "fall")]
        return Program({enable: 1, data: 0}, {}, segments)
    first = "rise" if arc.sense == "positive_unate" else "fall"
    second = "fall" if first == "rise" else "rise"
    changing = {arc.related: 0}
    side = {pin: level for pin, level in levels.items() if pin != arc.related}
    segments = [Segment({arc.related: 1}, arc.related, arc.pin, first),
                Segment({arc.related: 0}, arc.related, arc.pin, second)]
    return Program(changing, side, segments)


# ------------------------------------------------------------------------------
# Netlist part
# ------------------------------------------------------------------------------

def start(program, number):
    """A segment's start time: windows (the lead and the long segments before it) and short segments."""
    before = program.segments[:number - 1]
    windows = sum(1 for segment in before if segment.long)
    return LEAD_SHARE + windows, len(before) - windows


def expression(program, number):
    windows, shorts = start(program, number)
    return f"({windows:g}*w+{shorts}*{SHORT:g})"


def source(pin, program):
    level = program.initial[pin]
    points = [f"0 {{{level}*vdd}}"]
    for number, segment in enumerate(program.segments, 1):
        if pin not in segment.changes:
            continue
        ramp = "ramp" if segment.measured == pin else "fast"
        new = segment.changes[pin]
        points.append(f"{{{expression(program, number)}}} {{{level}*vdd}}")
        points.append(f"{{{expression(program, number)}+{ramp}}} {{{new}*vdd}}")
        level = new
    return f"v{pin.lower()} {pin.lower()} 0 pwl(" + " ".join(points) + ")"


def circuit(cell, ports, program, corner, netlist, fast):
    """Header, cell, supplies, inputs and loads; side pins are parameters."""
    lines = [spice.header(corner, netlist, title=f"{cell.name} arc"), OPTIONS]
    lines.append(f".param ramp={fast:.6g} fast={fast:.6g} w=1n cl=1f")
    for pin in cell.inputs:
        if pin in program.side:
            lines.append(f".param lv_{pin.lower()}={program.side[pin]}")
    lines.append(f"xdut {' '.join(port.lower() for port in ports)} {cell.name}")
    lines.append("vvdd vdd 0 {vdd}")
    lines.append("vvss vss 0 0")
    for pin in cell.inputs:
        if pin in program.initial:
            lines.append(source(pin, program))
        elif pin in program.side:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 {{lv_{pin.lower()}*vdd}}")
        else:
            raise ValueError(f"{cell.name}: input {pin} has no level in the program")
    for pin in cell.outputs:
        lines.append(f"vl{pin.lower()} {pin.lower()} l{pin.lower()} 0")
        lines.append(f"c{pin.lower()} l{pin.lower()} 0 {{cl}}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def key(kind, number=""):
    """A control vector's name; node names, which are lower-case pins, never start so."""
    return f"k_{kind}{number}"


def crossing(direction):
    return "RISE=1" if direction == "rise" else "FALL=1"


def measures(program, conventions, vdd):
    """Control lines measuring each moving segment; w is in $wv."""
    low = conventions.threshold("slew_lower_threshold_pct_rise") * vdd
    high = conventions.threshold("slew_upper_threshold_pct_rise") * vdd
    middle = conventions.threshold("output_threshold_pct_rise") * vdd
    trigger = conventions.threshold("input_threshold_pct_rise") * vdd
    # Charges by the trapezoid rule, as the simulator integrates them. meas
    # INTEG takes Simpson's rule over equal steps, which trapezoidal ringing
    # of the currents throws off by up to 0.8 % of the load's charge.
    currents = ["vdd"] + sorted({f"l{segment.output.lower()}" for _, segment in program.measured()})
    lines = [f"let {key('i' + current)} = integ(i(v{current}))" for current in currents]
    names = []
    for number, segment in program.measured():
        begin = key("tb", number)
        windows, shorts = start(program, number)
        lines.append(f"let {begin} = {windows:g} * $wv + {shorts * SHORT:.6g}")
        lines.append(f"let {key('te', number)} = {begin} + {1 - LEAD} * $wv")
        lines.append(f"let {key('tl', number)} = {begin} - {LEAD} * $wv")
        lines.append(f"let {key('tf', number)} = {key('te', number)} - {LEAD} * $wv")
        edge = segment.changes[segment.measured]
        into = "rise" if edge else "fall"
        pin, out = segment.measured.lower(), segment.output.lower()
        lines.append(f"meas tran {key('d', number)} TRIG v({pin}) VAL={trigger:.6g} TD=$&{begin} {crossing(into)} "
                     f"TARG v({out}) VAL={middle:.6g} TD=$&{begin} {crossing(segment.direction)}")
        first, second = (low, high) if segment.direction == "rise" else (high, low)
        lines.append(f"meas tran {key('s', number)} TRIG v({out}) VAL={first:.6g} TD=$&{begin} {crossing(segment.direction)} "
                     f"TARG v({out}) VAL={second:.6g} TD=$&{begin} {crossing(segment.direction)}")
        for kind, current in (("q", "vdd"), ("c", f"l{out}")):
            for end, time in (("b", begin), ("e", key("te", number))):
                lines.append(f"meas tran {key(kind + end, number)} FIND {key('i' + current)} AT=$&{time}")
            lines.append(f"let {key(kind, number)} = {key(kind + 'e', number)} - {key(kind + 'b', number)}")
        lines.append(f"meas tran {key('a', number)} AVG i(vvdd) FROM=$&{key('tl', number)} TO=$&{begin}")
        lines.append(f"meas tran {key('b', number)} AVG i(vvdd) FROM=$&{key('tf', number)} TO=$&{key('te', number)}")
        names += [key(kind, number) for kind in "dsqcab"]
    return lines, names


def greatest(name, vectors):
    lines = [f"let {name} = {vectors[0]}"]
    for vector in vectors[1:]:
        lines += [f"if {vector} > {name}", f"let {name} = {vector}", "end"]
    return lines


def record(label, names):
    return f'echo "RESULT {label} ' + " ".join(f"{name}=$&{name}" for name in names) + '"'


def coefficient(kind, pin):
    """The control vector of one coefficient of a pin's PWL list."""
    return key(f"{kind}_{pin.lower()}")


def shapes(program, vdd, fast):
    """Control lines composing the PWL coefficients of every changing pin.

    A point's PWL list is W * window + C + R * ramp + F * fast, element by
    element, in the order of source(), so its times add up as the netlist's
    expressions do.
    """
    lines = [f"let {key('fast')} = {fast:.6g}"]
    for pin, level in program.initial.items():
        rows = [(0, 0, 0, 0), (0, level * vdd, 0, 0)]
        for number, segment in enumerate(program.segments, 1):
            if pin not in segment.changes:
                continue
            windows, shorts = start(program, number)
            measured = segment.measured == pin
            new = segment.changes[pin]
            rows += [(windows, shorts * SHORT, 0, 0), (0, level * vdd, 0, 0),
                     (windows, shorts * SHORT, int(measured), int(not measured)), (0, new * vdd, 0, 0)]
            level = new
        for kind, column in zip("wcrf", zip(*rows)):
            lines.append(f"compose {coefficient(kind, pin)} values " + " ".join(f"{value:.12g}" for value in column))
    return lines


def run_lines(cell, program, vdd, ramp, load, window, step):
    """Sources and loads of one point by alter, then its transient.

    alter keeps the loaded circuit, where alterparam needs a reset that
    reads the kit's models again.
    """
    windows, shorts = start(program, len(program.segments) + 1)
    lines = [f"set wv = {window}", f"let {key('ramp')} = {ramp}"]
    for pin in program.initial:
        shape = key(f"pwl_{pin.lower()}")
        lines += [f"let {shape} = {coefficient('w', pin)} * $wv + {coefficient('c', pin)} + "
                  f"{coefficient('r', pin)} * {key('ramp')} + {coefficient('f', pin)} * {key('fast')}",
                  f"alter @v{pin.lower()}[pwl] = {shape}"]
    for pin, level in program.side.items():
        lines.append(f"alter v{pin.lower()} = {level * vdd:.6g}")
    for pin in cell.outputs:
        lines.append(f"alter c{pin.lower()} = {load}")
    lines += [f"let k_stop = {windows + END_SHARE:g} * $wv + {shorts * SHORT:.6g}",
              f"tran {step} $&k_stop 0 {step}"]
    return lines


def probe_check(label, load, names):
    """Control lines ending the deck when a probe's vector is missing or not positive.

    A failed measurement leaves the vector at the 0 set before it, and the
    log already holds ngspice's own error for it.
    """
    lines = []
    for name in names:
        lines += [f"if {name} le 0",
                  f'echo "Error: probe {label} at {load * 1e12:g} pF gave {name} = $&{name}, not a positive '
                  f'time, or its measurement failed; {STOPPED}"',
                  "quit", "end"]
    return lines


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def search_deck(cell, ports, programs, corner, conventions, netlist, slew, load, window):
    """One point, every side state in turn; programs differ only in side levels."""
    base = programs[0]
    for each in programs[1:]:
        if (each.initial, each.segments, set(each.side)) != (base.initial, base.segments, set(base.side)):
            raise ValueError(f"{cell.name}: the side states of a search differ in more than side levels")
    fast = conventions.slews[0] * 1e-9 / ramp_share(conventions)
    ramp = slew * 1e-9 / ramp_share(conventions)
    text = circuit(cell, ports, base, corner, netlist, fast)
    lines = [".control", "set noaskquit"] + shapes(base, corner.vdd, fast)
    step = max(STEP_FLOOR, min(ramp, window / WINDOWS) / STEPS)
    for number, each in enumerate(programs):
        lines += run_lines(cell, each, corner.vdd, f"{ramp:.6g}", f"{load * 1e-12:.6g}", f"{window:.6g}",
                           f"{step:.6g}")
        measured, names = measures(each, conventions, corner.vdd)
        lines += measured
        lines.append(record(f"state={number}", names))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return text + "\n".join(lines)


def ramp_share(conventions):
    """The share of a straight ramp between the slew thresholds."""
    return conventions.threshold("slew_upper_threshold_pct_rise") - \
        conventions.threshold("slew_lower_threshold_pct_rise")


def sweep_deck(cell, ports, program, corner, conventions, netlist):
    """A whole 7 x 7 table in one process, the step following the expected transition.

    Two probes at the smallest slew, at the smallest and largest load, give the
    output's delay and transition as lines in load. Each point's segment then
    holds its ramp and four times the expected delay and transition, and its
    maximum step is a 25th of that transition, or of a 20th of its input ramp
    where that is longer. ngspice breaks its step at the ramp's corners.
    A probe without a positive delay and transition on every edge ends the
    deck before the points.
    """
    share = ramp_share(conventions)
    slews = [slew * 1e-9 / share for slew in conventions.slews]
    loads = [load * 1e-12 for load in conventions.loads]
    fast = slews[0]
    text = circuit(cell, ports, program, corner, netlist, fast)
    measured, names = measures(program, conventions, corner.vdd)
    edges = [number for number, _ in program.measured()]
    lines = [".control", "set noaskquit"] + shapes(program, corner.vdd, fast)
    probed = [key(kind, number) for number in edges for kind in "ds"]

    # Probes
    # Probe windows and steps are kept off round numbers, because ngspice 45
    # stops with 'Timestep too small' where a step lands within rounding of a
    # ramp's corner, which round windows and steps made happen in the latch
    for label, load, window in (("p0", loads[0], PROBE_WINDOWS[0]), ("p1", loads[-1], PROBE_WINDOWS[1])):
        lines += run_lines(cell, program, corner.vdd, f"{fast:.6g}", f"{load:.6g}", f"{window:.6g}",
                           f"{window / PROBE_STEPS:.6g}")
        lines += [f"let {name} = 0" for name in probed]
        lines += measured
        lines += probe_check(label[1], load, probed)
        lines += greatest(key(f"{label}d"), [key("d", number) for number in edges])
        lines += greatest(key(f"{label}s"), [key("s", number) for number in edges])
        lines += [f'set {label}d = "$&{key(label + "d")}"', f'set {label}s = "$&{key(label + "s")}"',
                  record(f"probe={label[1]}", names), "destroy all"]

    # Points
    for row, ramp in enumerate(slews):
        for column, load in enumerate(loads):
            share_load = (load - loads[0]) / (loads[-1] - loads[0])
            lines += [
                f"let k_ed = $p0d + ($p1d - $p0d) * {share_load:.6g}",
                f"let k_es = $p0s + ($p1s - $p0s) * {share_load:.6g}",
                f"let k_ew = {ramp:.6g} + {WINDOWS} * (k_ed + k_es) + {SETTLE:.6g}",
                f"let k_et = k_es",
                f"if k_et < {ramp / RAMP_SHARE:.6g}", f"let k_et = {ramp / RAMP_SHARE:.6g}", "end",
                f"if k_et < k_ed / {DELAY_SHARE}", f"let k_et = k_ed / {DELAY_SHARE}", "end",
                f"let k_em = k_et / {STEPS}",
                f"if k_em < {STEP_FLOOR:.6g}", f"let k_em = {STEP_FLOOR:.6g}", "end",
                'set pw = "$&k_ew"', 'set pm = "$&k_em"',
            ]
            lines += run_lines(cell, program, corner.vdd, f"{ramp:.6g}", f"{load:.6g}", "$pw", "$pm")
            lines += measured
            lines.append(record(f"row={row} column={column} window=$pw", names))
            lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return text + "\n".join(lines)
