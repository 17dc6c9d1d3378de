# ==============================================================================
# tests/test_fill.py : filler bench on stand-in netlists, planted faults
# ==============================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "fill_rails.sp"
FAULTS = ROOT / "tests" / "faults"
SHORT = FAULTS / "fill_rails_short.patch"
PLATE = FAULTS / "fill_floating_plate.patch"
VDD = 1.2

# Limits of the rows fill_leak, fill_coupling and fill_rails in signoff/tarn.toml
LEAK_MAX = 1.0
COUPLING_MAX = 20.0
RAIL_MIN = 20.0


def stand_in(coupling=8.0, vdd_af=45.0, vss_af=45.0, well=None, resistance=None, extra=()):
    """A filler of capacitors: the rails coupled directly, each rail to the
    substrate, a floating well coupled to both (aF to VDD, aF to VSS) and held
    by 1e15 Ohm as the extraction does, and a resistor between the rails."""
    lines = [".subckt tl_fill_1 VDD VSS"]
    if coupling:
        lines.append(f"c0 VDD VSS {coupling}e-18")
    if vdd_af:
        lines.append(f"c1 VDD 0 {vdd_af}e-18")
    if vss_af:
        lines.append(f"c2 VSS 0 {vss_af}e-18")
    if well:
        lines += [f"c3 VDD well {well[0]}e-18", f"c4 VSS well {well[1]}e-18", "r1 well 0 1e15"]
    if resistance is not None:
        lines.append(f"r2 VDD VSS {resistance:g}")
    lines += list(extra)
    lines.append(".ends tl_fill_1")
    return "\n".join(lines) + "\n"


def simulate(folder, cell):
    assert shutil.which("ngspice"), "ngspice is needed on the PATH"
    body = DECK.read_text().split("\n", 1)[1]
    (folder / "run.sp").write_text(f"* stand-in\n.param vdd={VDD}\n" + cell + body)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


def figures(folder, cell):
    """Runs the bench on a stand-in cell and returns what it prints."""
    status, log = simulate(folder, cell)
    assert status == 0, log[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M)}


def series(first, second):
    return first * second / (first + second)


# ------------------------------------------------------------------------------
# Figures against hand calculations
# ------------------------------------------------------------------------------

def test_bare_frame(tmp_path):
    # the drawn filler's extraction: 7.88 aF direct, wells of 9.8 and 4.58 aF
    # and of 3.61 and 8.83 aF, 45.27 aF from each rail to the substrate
    cell = stand_in(7.88, 45.27, 45.27, well=(9.8, 4.58),
                    extra=["c5 VDD dw 3.61e-18", "c6 VSS dw 8.83e-18", "r3 dw 0 1e15"])
    found = figures(tmp_path, cell)
    coupling = 7.88 + series(9.8, 4.58) + series(3.61, 8.83)
    assert coupling == pytest.approx(13.56, abs=0.01)
    assert found["coupling_af"] == pytest.approx(coupling, rel=1e-4)
    assert found["vdd_af"] == pytest.approx(45.27, rel=1e-4)
    assert found["vss_af"] == pytest.approx(45.27, rel=1e-4)
    assert found["rail_af"] == pytest.approx(45.27, rel=1e-4)
    assert found["leak_pa"] < 1e-6


@pytest.mark.parametrize("direct, fails", [
    (20.1, True),
    (19.9, False),
])
def test_direct_coupling(tmp_path, direct, fails):
    found = figures(tmp_path, stand_in(direct))
    assert found["coupling_af"] == pytest.approx(direct, rel=1e-4)
    assert (found["coupling_af"] > COUPLING_MAX) is fails


@pytest.mark.parametrize("well, fails", [
    ((24.4, 24.4), True),       # 12.2 aF in series with 8 aF direct: 20.2 aF
    ((23.6, 23.6), False),      # 11.8 aF: 19.8 aF
])
def test_coupling_through_a_floating_well(tmp_path, well, fails):
    found = figures(tmp_path, stand_in(8.0, well=well))
    assert found["coupling_af"] == pytest.approx(8.0 + series(*well), rel=1e-4)
    assert (found["coupling_af"] > COUPLING_MAX) is fails

    # the well adds nothing to either rail's own capacitance
    assert found["rail_af"] == pytest.approx(45.0, rel=1e-4)


@pytest.mark.parametrize("vdd_af, vss_af", [(19.9, 45.0), (45.0, 19.9), (20.1, 45.0), (45.0, 20.1)])
def test_lesser_rail(tmp_path, vdd_af, vss_af):
    found = figures(tmp_path, stand_in(8.0, vdd_af, vss_af))
    assert found["vdd_af"] == pytest.approx(vdd_af, rel=1e-4)
    assert found["vss_af"] == pytest.approx(vss_af, rel=1e-4)
    assert found["rail_af"] == pytest.approx(min(vdd_af, vss_af), rel=1e-4)
    assert (found["rail_af"] < RAIL_MIN) is (min(vdd_af, vss_af) < RAIL_MIN)


@pytest.mark.parametrize("resistance, fails", [
    (1.15e12, True),            # 1.04 pA at 1.2 V
    (1.25e12, False),           # 0.96 pA
])
def test_path_between_the_rails_draws_current(tmp_path, resistance, fails):
    found = figures(tmp_path, stand_in(resistance=resistance))
    assert found["leak_pa"] == pytest.approx(VDD / resistance * 1e12, rel=1e-3)
    assert (found["leak_pa"] > LEAK_MAX) is fails


def test_shorted_rails_fail(tmp_path):
    # ngspice raises a zero resistor to 1e-12 Ohm
    found = figures(tmp_path, stand_in(resistance=0))
    assert found["leak_pa"] > 1e20


def test_rails_shorted_by_a_source_void_the_run(tmp_path):
    status, log = simulate(tmp_path, stand_in(extra=["v9 VDD VSS 0"]))
    assert status != 0
    assert re.search(r"operating point could not be simulated|singular matrix", log), log[-2000:]


def test_empty_filler_fails_the_rail_row(tmp_path):
    found = figures(tmp_path, stand_in(0, 0, 0))
    assert found["coupling_af"] == 0
    assert found["rail_af"] == 0
    assert found["rail_af"] < RAIL_MIN


def test_missing_filler_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed on the PATH"
    status, log = simulate(tmp_path, "")
    assert status != 0 or re.search(r"unknown subckt|could not find", log, re.I), log[-2000:]


# ------------------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------------------

def patched_copy(folder, patch):
    text = patch.read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug")
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is missing, so the fault cannot be checked")
    for name in ("tarn", "cells"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return text


def metal1_pieces(folder):
    """Merged Metal1 of tl_fill_1 as built from the sources in folder."""
    probe = (
        "import klayout.db as db\n"
        "from tarn import layers\n"
        "from tarn.build import build_cell\n"
        "layout = build_cell('tl_fill_1')\n"
        "top = layout.top_cell()\n"
        "metal = db.Region(top.begin_shapes_rec(layout.find_layer(*layers.METAL1))).merged()\n"
        "print('pieces', metal.count())\n"
    )
    done = subprocess.run([sys.executable, "-c", probe], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return int(re.search(r"pieces (\d+)", done.stdout).group(1))


@pytest.mark.parametrize("patch", [SHORT, PLATE])
def test_fault_patch_adds_one_metal1_box(tmp_path, patch):
    text = patched_copy(tmp_path, patch)
    removed = [line for line in text.splitlines() if line.startswith("-") and not line.startswith("---")]
    added = [line for line in text.splitlines() if line.startswith("+") and not line.startswith("+++")]
    assert all("draw_row_frame" in line for line in removed)
    assert sum("drawing.box(layers.METAL1" in line for line in added) == 1
    assert all("layers." not in line or "layers.METAL1" in line for line in added)


def test_clean_filler_has_two_rails():
    assert metal1_pieces(ROOT) == 2


def test_short_fault_joins_the_rails(tmp_path):
    patched_copy(tmp_path, SHORT)
    assert metal1_pieces(tmp_path) == 1


def test_plate_fault_floats_between_the_rails(tmp_path):
    patched_copy(tmp_path, PLATE)
    assert metal1_pieces(tmp_path) == 3
