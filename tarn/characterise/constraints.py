# ==============================================================================
# tarn/characterise/constraints.py : latch setup, hold and pulse width
# ==============================================================================

"""Setup, hold and minimum pulse width of a latch, by bisection in ngspice.

Each grid point looks for the least passing value of its constraint. The
first trial is a guess from the points already found, and the step away from
it doubles until one trial passes and another fails. The bracket is then
halved down to RESOLUTION, and the table holds its passing end plus a margin.
Setup and hold of one edge of D run in one ngspice process, and the pulse
width in another.

Pass criteria, with the kit's smallest load on Q:

- setup: the latch stores the new D. Q is within SHARE of VDD of the new rail
  from SETTLE after the later input edge has ended to the end of the run,
  WATCH later.
- hold: the latch keeps the old D. Q is within SHARE of VDD of the old rail
  from the start of the run to its end, so a glitch larger than that fails.
- pulse width: a high pulse of GATE writes the new D. A 1 written over a
  stored 0 and a 0 over a stored 1 must both pass as setup does.

The margin, MARGIN plus SLEW_SHARE of the point's larger slew, covers the
resolution and the step control of another simulator run, which moves the
boundary most where an input is slow. At 2 ps from the boundary the latch
settles within 0.3 ns at tt, well inside SETTLE.

Constraint times run from D's input threshold to GATE's (kit: 50 %). A pulse
is a straight rise and fall at the point's slew, its width taken between the
two threshold crossings. A pulse shorter than its ramps is a triangle, cut
where the two ramps meet.
"""

from dataclasses import dataclass
from pathlib import Path

from tarn.characterise import deck, spice
from tarn.characterise.tables import Job

# Search
RESOLUTION = 1e-12     # bracket width at which a point stops
MARGIN     = 3e-12     # added to the passing end,
SLEW_SHARE = 0.005     # and this share of the point's larger slew
WIDTH      = 4e-12     # first step from a seeded guess, or the last point's miss if larger
FIRST      = 16e-12    # first step from a table's first guess
MIRRORED   = 2e-12     # first step of a hold point from its setup point
WIDENINGS  = 8         # doublings of the step before a point gives up
HALVINGS   = 16        # halvings of the bracket before a point gives up

# Pass criterion
SHARE  = 0.1           # Q within this share of VDD of its rail
SETTLE = 0.5e-9        # from the end of the later edge to the start of the check
WATCH  = 0.2e-9        # length of the check, to the end of the run

# Stimulus
LEAD   = 50e-12        # before the first edge
GAP    = 0.2e-9        # between the edges that set up a pulse
STEP   = 10e-12        # least maximum time step
STEPS  = 100           # maximum time steps along the slower ramp
SLIVER = 1e-14         # top of a cut triangle, so that its time points increase

NS = 1e9

TIMING = {"setup": "setup_falling", "hold": "hold_falling"}
EDGES = {"rise_constraint": 1, "fall_constraint": 0}


class ConstraintError(RuntimeError):
    pass


@dataclass(frozen=True)
class Table:
    """One table: its kind, the level D moves to, and its grid."""
    kind: str                   # setup, hold or pulse
    new: int                    # D's new level; a pulse writes it first
    rows: tuple                 # constrained pin's slews, ns
    columns: tuple = ()         # related pin's slews, ns; none for a pulse

    @property
    def points(self):
        if not self.columns:
            return [(row, None) for row in range(len(self.rows))]
        return [(row, column) for row in range(len(self.rows)) for column in range(len(self.columns))]


# ------------------------------------------------------------------------------
# Search in the control language
# ------------------------------------------------------------------------------

def name(prefix, row, column):
    """The control vector holding a point's passing end."""
    return f"{prefix}{row}" if column is None else f"{prefix}{row}_{column}"


def seed(table, prefix, row, column, first):
    """A point's guess from the points found before it, in row order."""
    def along(slews, index, names):
        # linear in the slew, from the two points before
        if index >= 2:
            share = (slews[index] - slews[index - 1]) / (slews[index - 1] - slews[index - 2])
            return f"({names[index - 1]} + ({names[index - 1]} - {names[index - 2]}) * {share:.6g})"
        return names[index - 1]

    if column is None or column == 0:
        if row == 0:
            return f"{first:.6g}"
        return along(table.rows, row, [name(prefix, each, column) for each in range(len(table.rows))])
    if row == 0:
        return along(table.columns, column, [name(prefix, 0, each) for each in range(len(table.columns))])
    return (f"({name(prefix, row, column - 1)} + {name(prefix, row - 1, column)} - "
            f"{name(prefix, row - 1, column - 1)})")


def search(label, guess, width, run, floor=None):
    """Control lines finding the least passing value; larger values pass.

    run holds one trial: it reads the vector value and leaves a vector ok
    (1 or 0) in the transient's plot. Vectors made between trials live in the
    constant plot, since destroy all removes the others. The point echoes its
    ends and found=1 when its bracket closed, and a point that could not
    close it ends the deck.
    """
    lines = [f"let value = {guess}", "let guessed = value",
             f"let stride = {width:.6g}", "if stride lt miss", "let stride = miss", "end",
             "let passed = 0", "let failed = 0", "let widenings = 0", "let halvings = 0",
             "let high = 0", "let low = 0", "let runs = 0", "let found = 0",
             f"while runs lt {1 + WIDENINGS + HALVINGS}"]
    if floor is not None:
        lines += [f"if value lt {floor:.6g}", f"let value = {floor:.6g}", "end"]
    lines += run
    lines += ['set verdict = "$&ok"', "destroy all", "let runs = runs + 1",
              "if $verdict", "let high = value", "let passed = 1",
              "else", "let low = value", "let failed = 1", "end",

              # halve a closed bracket, else step further out
              "if passed and failed",
              f"if high - low le {RESOLUTION * 1.001:.6g}", "let found = 1", "break", "end",
              "if high lt low", "break", "end",
              f"if halvings ge {HALVINGS}", "break", "end",
              "let halvings = halvings + 1", "let value = (high + low) / 2",
              "else",
              f"if widenings ge {WIDENINGS}", "break", "end",
              "let widenings = widenings + 1",
              "if passed", "let value = high - stride", "else", "let value = low + stride", "end",
              "let stride = 2 * stride",
              "end",
              "end",

              "let miss = abs(high - guessed)",
              f'echo "RESULT {label} found=$&found passed=$&passed failed=$&failed '
              'high=$&high low=$&low runs=$&runs"',
              "if found eq 0", "quit", "end"]
    return lines


def boundary(record, log="ngspice"):
    """The passing end of a point's closed bracket, in seconds."""
    where = " ".join(f"{key}={record[key]:g}" for key in ("table", "row", "column") if key in record)
    for key in ("found", "passed", "failed", "high", "low", "runs"):
        if key not in record:
            raise ConstraintError(f"{log}: point {where} lacks {key}")
    if not record["passed"] or not record["failed"]:
        side, end = ("passed", record["high"]) if record["passed"] else ("failed", record["low"])
        raise ConstraintError(f"{log}: point {where} {side} at every trial, {record['runs']:g} runs "
                              f"out to {end:g} s; its bracket never flipped")
    if record["high"] < record["low"]:
        raise ConstraintError(f"{log}: point {where} passed at {record['high']:g} s below a failure at "
                              f"{record['low']:g} s, so larger values do not pass")
    if not record["found"] or record["high"] - record["low"] > RESOLUTION * 1.001:
        raise ConstraintError(f"{log}: point {where} stopped with a bracket of "
                              f"{record['high'] - record['low']:g} s, wider than {RESOLUTION:g} s")
    return record["high"]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def crossings(conventions):
    """Share of a rising and of a falling ramp before its input threshold."""
    return (conventions.threshold("input_threshold_pct_rise"),
            1 - conventions.threshold("input_threshold_pct_fall"))


def step(*ramps):
    """Maximum time step of a trial, following its slower ramp."""
    return max(STEP, max(ramps) / STEPS)


def window(output, level, share, vdd, start, stop, suffix=""):
    """Control lines setting ok when the output stays near a rail from start to stop."""
    return [f"meas tran qmin{suffix} MIN v({output}) FROM={start} TO={stop}",
            f"meas tran qmax{suffix} MAX v({output}) FROM={start} TO={stop}",
            f"let ok{suffix} = (qmin{suffix} ge {(level - share) * vdd:.6g}) and "
            f"(qmax{suffix} le {(level + share) * vdd:.6g})"]


def points(pairs):
    """A PWL list for alter; times may be control substitutions."""
    return "[ " + " ".join(f"{time} {level:.6g}" for time, level in pairs) + " ]"


def pulse_shape(rise, fall):
    """Control lines shaping a pulse of width value on ramps of length pramp.

    From the pulse's start: rtop where the rise reaches the top, ftop where
    the fall leaves it, span where the fall ends; top is its share of VDD.
    """
    return [f"let fa = value + {rise - fall:.6g} * pramp",
            f"let top = (value + {rise + 1 - fall:.6g} * pramp - {SLIVER:.6g}) / (2 * pramp)",
            "if top gt 1", "let top = 1", "end",
            "let rtop = pramp * top", "let ftop = fa + pramp * (1 - top)", "let span = fa + pramp"]


def circuit(cell, ports, corner, conventions, netlist, title):
    """The cell with its supplies, load and placeholder input sources."""
    enable, data = cell.latch["enable"].lower(), cell.latch["data_in"].lower()
    return [spice.header(corner, netlist, title=f"{cell.name} {title}"),
            f"xdut {' '.join(port.lower() for port in ports)} {cell.name}",
            "vvdd vdd 0 {vdd}", "vvss vss 0 0",
            f"v{enable} {enable} 0 pwl(0 0 1n 0)",
            f"v{data} {data} 0 pwl(0 0 1n 0)",
            f"cq {cell.outputs[0].lower()} 0 {conventions.loads[0] * 1e-12:.6g}"]


def edge_deck(cell, ports, tables, corner, conventions, netlist, share):
    """Setup and hold of D against GATE's falling edge, for one edge of D.

    Hold comes second. Its boundary lies close to the mirrored setup boundary
    of the same point, which seeds it.
    """
    enable, data = cell.latch["enable"].lower(), cell.latch["data_in"].lower()
    output = cell.outputs[0].lower()
    rise, fall = crossings(conventions)
    ramp_share = deck.ramp_share(conventions)
    vdd = corner.vdd
    new = tables[0].new
    old = 1 - new
    before = rise if new else fall
    lines = circuit(cell, ports, corner, conventions, netlist,
                    f"setup and hold of {cell.latch['data_in']} {'rising' if new else 'falling'}")
    control = [".control", "set noaskquit"]

    for number, table in enumerate(tables):
        if (table.new, table.rows, table.columns) != (new, tables[0].rows, tables[0].columns):
            raise ConstraintError("tables of one deck differ in edge or grid")
        if table.kind not in TIMING or number != list(TIMING).index(table.kind):
            raise ConstraintError(f"an edge deck takes setup, then hold, not {table.kind} as table {number}")
        sign = -1 if table.kind == "setup" else 1

        # Trial: D crosses its threshold off after GATE, which crosses at tg
        run = [f"let off = {sign} * value",
               "let tg = lead + gcross",
               "if dcross - off gt gcross", "let tg = lead + dcross - off", "end",
               "let g0 = tg - gcross", "let g1 = g0 + gramp",
               "let d0 = tg + off - dcross", "let d1 = d0 + dramp",
               "let last = g1", "if d1 gt last", "let last = d1", "end",
               f"let tcheck = last + {SETTLE:.6g}",
               f"let tstop = tcheck + {WATCH:.6g}",
               "let tfinish = tstop + tmax",
               f"alter @v{enable}[pwl] = " + points([(0, vdd), ("$&g0", vdd), ("$&g1", 0)]),
               f"alter @v{data}[pwl] = " + points([(0, old * vdd), ("$&d0", old * vdd), ("$&d1", new * vdd)]),
               "tran $&tmax $&tfinish 0 $&tmax"]
        if table.kind == "hold":
            run += window(output, old, share, vdd, "0", "$&tstop")
        else:
            run += window(output, new, share, vdd, "$&tcheck", "$&tstop")

        # Points
        prefix = table.kind[0]
        control.append("let miss = 0")
        for index, (row, column) in enumerate(table.points):
            dramp = table.rows[row] * 1e-9 / ramp_share
            gramp = table.columns[column] * 1e-9 / ramp_share
            control += [f"let lead = {LEAD:.6g}", f"let dramp = {dramp:.6g}", f"let gramp = {gramp:.6g}",
                        f"let dcross = {before * dramp:.6g}", f"let gcross = {fall * gramp:.6g}",
                        f"let tmax = {step(dramp, gramp):.6g}"]
            if table.kind == "hold":
                guess, width = f"(-1 * {name('s', row, column)})", MIRRORED
            else:
                guess, width = seed(table, prefix, row, column, 0.0), WIDTH if index else FIRST
            control += search(f"table={number} row={row} column={column}", guess, width, run)
            control.append(f"let {name(prefix, row, column)} = high")
    control += ["quit", ".endc", ".end", ""]
    return "\n".join(lines + control)


def pulse_deck(cell, ports, table, corner, conventions, netlist, share):
    """Least high pulse of GATE that writes D, both levels in each trial.

    The first pulse writes D's new level over the other, and is judged. GATE
    then opens to store the new level again, D returns, and a second pulse
    writes the other level.
    """
    enable, data = cell.latch["enable"].lower(), cell.latch["data_in"].lower()
    output = cell.outputs[0].lower()
    rise, fall = crossings(conventions)
    ramp_share = deck.ramp_share(conventions)
    fast = conventions.constraint_slews[0] * 1e-9 / ramp_share
    vdd = corner.vdd
    first, second = table.new, 1 - table.new
    lines = circuit(cell, ports, corner, conventions, netlist, f"minimum pulse width of {cell.latch['enable']}")
    control = [".control", "set noaskquit", "let miss = 0"]

    # Trial: GATE closes on the second level, D moves, pulse A; GATE reopens, closes, D returns, pulse B
    start = LEAD + 2 * GAP
    run = pulse_shape(rise, fall)
    run += [f"let flat = top * {vdd:.6g}",
            f"let a1 = {start:.6g} + rtop", f"let a2 = {start:.6g} + ftop", f"let a3 = {start:.6g} + span",
            f"let checka = a3 + {SETTLE:.6g}",
            f"let tb = checka + {WATCH:.6g}",
            f"let tb1 = tb + {fast:.6g}", f"let tb2 = tb + {GAP:.6g}", f"let tb3 = tb2 + {fast:.6g}",
            f"let db = tb + {2 * GAP:.6g}", f"let db1 = db + {fast:.6g}",
            f"let pb = tb + {3 * GAP:.6g}",
            "let b1 = pb + rtop", "let b2 = pb + ftop", "let b3 = pb + span",
            f"let checkb = b3 + {SETTLE:.6g}",
            f"let tstop = checkb + {WATCH:.6g}",
            "let tfinish = tstop + tmax",
            f"alter @v{enable}[pwl] = [ 0 {vdd:.6g} {LEAD:.6g} {vdd:.6g} {LEAD + fast:.6g} 0 {start:.6g} 0 "
            f"$&a1 $&flat $&a2 $&flat $&a3 0 $&tb 0 $&tb1 {vdd:.6g} $&tb2 {vdd:.6g} $&tb3 0 "
            "$&pb 0 $&b1 $&flat $&b2 $&flat $&b3 0 ]",
            f"alter @v{data}[pwl] = " + points([(0, second * vdd), (f"{LEAD + GAP:.6g}", second * vdd),
                                                (f"{LEAD + GAP + fast:.6g}", first * vdd),
                                                ("$&db", first * vdd), ("$&db1", second * vdd)]),
            "tran $&tmax $&tfinish 0 $&tmax"]
    run += window(output, first, share, vdd, "$&checka", "$&tb", "a")
    run += window(output, second, share, vdd, "$&checkb", "$&tstop", "b")
    run.append("let ok = oka and okb")

    # Points
    for row, _ in table.points:
        pramp = table.rows[row] * 1e-9 / ramp_share
        control += [f"let pramp = {pramp:.6g}", f"let tmax = {step(fast, pramp):.6g}"]
        control += search(f"table=0 row={row}", seed(table, "p", row, None, pramp),
                          WIDTH if row else FIRST, run, floor=0.0)
        control.append(f"let {name('p', row, None)} = high")
    control += ["quit", ".endc", ".end", ""]
    return "\n".join(lines + control)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def run(cell, ports, tables, corner, conventions, netlist, folder, jobs, label, share=SHARE):
    """Searches the tables in one ngspice process; values in ns, margin included."""
    if not Path(netlist).is_file():
        raise ConstraintError(f"{netlist}: extracted netlist of {cell.name} is missing; run make extract")
    if not cell.latch:
        raise ConstraintError(f"{cell.name} is not a latch")
    if tables[0].kind == "pulse":
        text = pulse_deck(cell, ports, tables[0], corner, conventions, netlist, share)
    else:
        text = edge_deck(cell, ports, tables, corner, conventions, netlist, share)
    result = spice.run(folder, text, name=label)
    jobs.append(Job(cell.name, corner.name, f"constraints/{label}", result.core_seconds))
    return [values(table, number, result.records, result.log) for number, table in enumerate(tables)]


def margin(table, row, column=None):
    """What a point adds to its passing end, in seconds."""
    slew = table.rows[row] if column is None else max(table.rows[row], table.columns[column])
    return MARGIN + SLEW_SHARE * slew * 1e-9


def values(table, number, records, log="ngspice"):
    """A table's values in ns and grid order, from the records of its number."""
    found = {}
    for record in records:
        if "table" not in record or "row" not in record or (table.columns and "column" not in record):
            raise ConstraintError(f"{log}: a record names no table or grid point")
        if int(record["table"]) != number:
            continue
        point = (int(record["row"]), int(record["column"]) if table.columns else None)
        if point not in table.points:
            raise ConstraintError(f"{log}: a record of the {table.kind} table is off the grid, at {point}")
        if point in found:
            raise ConstraintError(f"{log}: point {point} of the {table.kind} table is reported twice")
        found[point] = (boundary(record, log) + margin(table, *point)) * NS
    missing = [point for point in table.points if point not in found]
    if missing:
        raise ConstraintError(f"{log}: {len(missing)} of {len(table.points)} points of the {table.kind} table "
                              f"lack a record, first {missing[0]}")
    if not table.columns:
        return [found[(row, None)] for row in range(len(table.rows))]
    return [[found[(row, column)] for column in range(len(table.columns))] for row in range(len(table.rows))]


def characterise(cell, ports, corner, conventions, netlist, folder, jobs):
    """setup_falling, hold_falling and min_pulse_width of the latch's enable, in ns."""
    slews = tuple(conventions.constraint_slews)
    folder = Path(folder)
    found = {timing: {} for timing in TIMING.values()}
    for key, new in EDGES.items():
        label = key.split("_")[0]
        tables = [Table(kind, new, slews, slews) for kind in TIMING]
        results = run(cell, ports, tables, corner, conventions, netlist, folder / label, jobs, label)
        for kind, result in zip(TIMING, results):
            found[TIMING[kind]][key] = result
    table = Table("pulse", 1, slews)
    pulse, = run(cell, ports, [table], corner, conventions, netlist, folder / "pulse", jobs, "pulse")
    found["min_pulse_width"] = {"rise_constraint": pulse}
    return found
