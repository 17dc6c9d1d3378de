# ==============================================================================
# tests/test_constraints.py : latch setup, hold and pulse-width search
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tarn.cells import MODULES
from tarn.characterise import constraints, kit, logic, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "tl_cfglat_1.spice"
SWEEP = ROOT / "tests" / "cases" / "cfglat_setup_sweep.sp"

# The swept arrival steps by 1 ps, so the flip is known to within that
SWEEP_STEP = 1e-12
SWEEP_SPAN = 8e-12

# Grid point of the setup test: the second slew of D and of GATE
POINT = 1


@pytest.fixture(scope="module")
def latch():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; run make extract"
    cell = logic.cell(MODULES["tl_cfglat_1"])
    ports = netlist.ports(EXTRACTED, cell.name, cell.inputs + cell.outputs)
    corner = kit.corner("tt")
    return cell, ports, corner, kit.conventions(corner)


def edge_tables(conventions, new, index=POINT):
    slew = (conventions.constraint_slews[index],)
    return [constraints.Table(kind, new, slew, slew) for kind in constraints.TIMING]


def record(**fields):
    base = {"table": 0, "row": 0, "column": 0, "found": 1, "passed": 1, "failed": 1,
            "high": 5e-12, "low": 4e-12, "runs": 6}
    base.update(fields)
    return base


# ------------------------------------------------------------------------------
# Setup against a second deck
# ------------------------------------------------------------------------------

def sweep(folder, corner, conventions, ports, slew, first, count):
    """Runs the sweep deck; returns (early, stored level) in order."""
    library, osdi = kit.models()
    header = "\n".join([f".lib {library} {corner.section}", f".temp {corner.temp:g}",
                        f".param vdd={corner.vdd:g}", f".include {EXTRACTED}"])
    ramp = slew * 1e-9 / (conventions.threshold("slew_upper_threshold_pct_rise") -
                          conventions.threshold("slew_lower_threshold_pct_rise"))
    text = SWEEP.read_text()
    for marker, value in (("@HEADER@", header), ("@PORTS@", " ".join(port.lower() for port in ports)),
                          ("@RAMPD@", f"{ramp:.6g}"), ("@RAMPG@", f"{ramp:.6g}"),
                          ("@FIRST@", f"{first:.6g}"), ("@COUNT@", str(count))):
        text = text.replace(marker, value)
    assert not re.search(r"@[A-Z]+@", text), "the sweep deck has a marker left"
    assert shutil.which("ngspice"), "ngspice is needed on the PATH"
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in osdi))
    (folder / "sweep.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    found = [(float(early), float(level) > corner.vdd / 2)
             for early, level in re.findall(r"^SWEEP early=(\S+) q=(\S+)", log, re.M)]
    assert len(found) == count, log[-2000:]
    return found


@pytest.fixture(scope="module")
def rise_point(latch, tmp_path_factory):
    cell, ports, corner, conventions = latch
    jobs = []
    setup, hold = constraints.run(cell, ports, edge_tables(conventions, 1), corner, conventions, EXTRACTED,
                                  tmp_path_factory.mktemp("rise"), jobs, "rise")
    return setup[0][0] * 1e-9, hold[0][0] * 1e-9, jobs


def test_setup_agrees_with_a_sweep_of_d_in_1_ps_steps(latch, rise_point, tmp_path):
    cell, ports, corner, conventions = latch
    value, hold, jobs = rise_point
    margin = constraints.margin(edge_tables(conventions, 1)[0], 0, 0)
    assert [job.name for job in jobs] == ["constraints/rise"] and jobs[0].core_seconds > 0

    # The stored level must flip once, inside the swept span
    slew = conventions.constraint_slews[POINT]
    first = value - margin - SWEEP_SPAN
    levels = sweep(tmp_path, corner, conventions, ports, slew, first, round(2 * SWEEP_SPAN / SWEEP_STEP) + 1)
    flips = [index for index in range(1, len(levels)) if levels[index][1] != levels[index - 1][1]]
    assert len(flips) == 1, f"stored level over the sweep: {levels}"
    assert not levels[0][1] and levels[-1][1], "D arriving earlier must store the new level"
    flip = levels[flips[0]][0]

    # The value is the boundary plus the margin, to the resolution and the sweep's step
    error = value - margin - flip
    assert abs(error) <= constraints.RESOLUTION + SWEEP_STEP, (
        f"setup {value * 1e12:.1f} ps less its margin {margin * 1e12:.1f} ps lies {error * 1e12:.1f} ps "
        f"from the swept flip at {flip * 1e12:.1f} ps")

    # Hold, seeded from the mirrored setup point, lies near it at this point
    assert abs((hold - margin) + (value - margin)) < 10e-12


def test_rise_and_fall_setup_differ_beyond_the_tolerance(latch, rise_point, tmp_path):
    # The sweep catches swapped edges only if the two differ by more than its tolerance
    cell, ports, corner, conventions = latch
    fall, _ = constraints.run(cell, ports, edge_tables(conventions, 0), corner, conventions, EXTRACTED,
                              tmp_path, [], "fall")
    tolerance = constraints.RESOLUTION + SWEEP_STEP
    assert abs(fall[0][0] * 1e-9 - rise_point[0]) > 10 * tolerance


# ------------------------------------------------------------------------------
# Search in the control language, on a known boundary
# ------------------------------------------------------------------------------

RAMP_DECK = """* ramp : the search against a linear ramp
vramp n 0 pwl(0 0 1n 1)
rload n 0 1k
.control
set noaskquit
let miss = 0
{lines}
quit
.endc
.end
"""

# A trial passes when the ramp has reached LEVEL by the trial's value
LEVEL = 0.4237
TRIAL = ["tran 10p 1n 0 10p", "meas tran reached FIND v(n) AT=$&value", f"let ok = reached ge {LEVEL}"]


@pytest.mark.parametrize("guess", [0.30e-9, 0.70e-9], ids=["fails-first", "passes-first"])
def test_search_closes_on_a_known_boundary_from_either_side(tmp_path, guess):
    lines = constraints.search("table=0 row=0", f"{guess:g}", 4e-12, TRIAL)
    result = spice.run(tmp_path, RAMP_DECK.format(lines="\n".join(lines)), name="ramp", expect=1)
    found = result.records[0]
    assert found["found"] == 1 and found["passed"] == 1 and found["failed"] == 1
    high = constraints.boundary(found, result.log)
    assert LEVEL * 1e-9 <= high <= LEVEL * 1e-9 + constraints.RESOLUTION * 1.001
    assert found["low"] < LEVEL * 1e-9


def test_cut_pulse_keeps_its_width_and_meets_its_ramps(tmp_path):
    # value 0.3 ns on 1 ns ramps: a triangle peaking at 0.65 V; value 1.5 ns: a trapezoid
    shape = constraints.pulse_shape(0.5, 0.5)
    lines = []
    for width in (0.3e-9, 1.5e-9):
        lines += [f"let value = {width:g}", "let pramp = 1n"] + shape
        lines += ["let a1 = 0.1n + rtop", "let a2 = 0.1n + ftop", "let a3 = 0.1n + span",
                  "alter @vramp[pwl] = [ 0 0 0.1n 0 $&a1 $&top $&a2 $&top $&a3 0 5n 0 ]",
                  "tran 1p 5n 0 1p",
                  "meas tran up WHEN v(n)=0.5 RISE=1", "meas tran down WHEN v(n)=0.5 FALL=1",
                  "meas tran peak MAX v(n)", "let width = down - up",
                  'echo "RESULT width=$&width peak=$&peak up=$&up"', "destroy all"]
    result = spice.run(tmp_path, RAMP_DECK.format(lines="\n".join(lines)), name="pulse", expect=2)
    cut, full = result.records
    assert cut["width"] == pytest.approx(0.3e-9, abs=0.02e-12)
    assert cut["peak"] == pytest.approx(0.65, abs=1e-4)
    assert cut["up"] == pytest.approx(0.6e-9, abs=0.02e-12)
    assert full["width"] == pytest.approx(1.5e-9, abs=0.02e-12)
    assert full["peak"] == pytest.approx(1.0)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_passing_end_above_the_failing_one_is_the_boundary():
    assert constraints.boundary(record(high=5e-12, low=4e-12)) == 5e-12
    assert constraints.boundary(record(high=-4e-12, low=-5e-12)) == -4e-12


def test_passing_end_below_the_failing_one_fails():
    with pytest.raises(constraints.ConstraintError, match="larger values do not pass"):
        constraints.boundary(record(high=4e-12, low=5e-12))


def test_bracket_wider_than_the_resolution_fails():
    with pytest.raises(constraints.ConstraintError, match="wider than"):
        constraints.boundary(record(high=7e-12, low=4e-12, found=0))


def test_point_that_never_flipped_fails():
    with pytest.raises(constraints.ConstraintError, match="failed at every trial.*never flipped"):
        constraints.boundary(record(passed=0, found=0, high=0))
    with pytest.raises(constraints.ConstraintError, match="passed at every trial.*never flipped"):
        constraints.boundary(record(failed=0, found=0, low=0))


def test_values_follow_the_grid_and_add_the_margin():
    table = constraints.Table("setup", 1, (0.1, 0.5), (0.3,))
    records = [record(row=1, high=20e-12, low=19e-12), record(row=0, high=10e-12, low=9e-12),
               record(table=1, row=0, high=-1e-9, low=-2e-9)]
    found = constraints.values(table, 0, records)

    # the margin follows the larger slew of a point, D's or GATE's
    assert found[0][0] == pytest.approx((10e-12 + constraints.MARGIN + constraints.SLEW_SHARE * 0.3e-9) * 1e9)
    assert found[1][0] == pytest.approx((20e-12 + constraints.MARGIN + constraints.SLEW_SHARE * 0.5e-9) * 1e9)


def test_missing_twice_and_off_grid_points_fail():
    table = constraints.Table("hold", 0, (0.1, 0.5), (0.1,))
    with pytest.raises(constraints.ConstraintError, match="1 of 2 points of the hold table lack a record"):
        constraints.values(table, 0, [record(row=0)])
    with pytest.raises(constraints.ConstraintError, match="reported twice"):
        constraints.values(table, 0, [record(row=0), record(row=0), record(row=1)])
    with pytest.raises(constraints.ConstraintError, match="off the grid"):
        constraints.values(table, 0, [record(row=2)])


def test_garbled_records_fail():
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.parse(["RESULT table=0 row=0 column=0 found=1 passed=1 failed=1 high=x5 low=4e-12 runs=6"])
    truncated = record()
    del truncated["low"]
    with pytest.raises(constraints.ConstraintError, match="lacks low"):
        constraints.values(constraints.Table("setup", 1, (0.1,), (0.1,)), 0, [truncated])
    with pytest.raises(constraints.ConstraintError, match="names no table or grid point"):
        constraints.values(constraints.Table("setup", 1, (0.1,), (0.1,)), 0, [{"high": 1.0}])


# ------------------------------------------------------------------------------
# Failures of a whole run
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(latch, tmp_path):
    cell, ports, corner, conventions = latch
    with pytest.raises(constraints.ConstraintError, match="extracted netlist of tl_cfglat_1 is missing"):
        constraints.run(cell, ports, edge_tables(conventions, 1), corner, conventions,
                        tmp_path / "nothing.spice", tmp_path, [], "rise")


def test_criterion_that_cannot_be_met_fails_and_gives_no_number(latch, tmp_path):
    # Q within -5 % of a rail: no trial passes, so the bracket never flips
    cell, ports, corner, conventions = latch
    jobs = []
    with pytest.raises(constraints.ConstraintError, match="failed at every trial.*never flipped"):
        constraints.run(cell, ports, edge_tables(conventions, 1, index=0), corner, conventions, EXTRACTED,
                        tmp_path, jobs, "rise", share=-0.05)
    log = (tmp_path / "rise.log").read_text()
    assert len(re.findall(r"^RESULT", log, re.M)) == 1, "the deck must stop at the point that failed"
