# ==============================================================================
# tests/test_tap.py : tap bench figures on stand-in netlists, tie fault
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tap_ties.sp"
PATCH = ROOT / "tests" / "faults" / "tap_ties_cut.patch"
VDD = 1.2

# Limits of the rows tap_split, tap_leak and tap_rails in signoff/tarn.toml
SPLIT_MAX = 5.0
LEAK_MAX = 1.0
RAILS_MIN = 10.0


def stand_in(rails_af, floating=None, resistance=None):
    """A tap of capacitors: the rails coupled directly, a floating net coupled
    to both (aF to VDD, aF to VSS) and held by 1e15 Ohm as the extraction does,
    and a resistor between the rails."""
    lines = [".subckt tl_tap_1 VDD VSS"]
    if rails_af:
        lines.append(f"c0 VDD VSS {rails_af}e-18")
    if floating:
        lines += [f"c1 VDD well {floating[0]}e-18", f"c2 VSS well {floating[1]}e-18", "r1 well 0 1e15"]
    if resistance:
        lines.append(f"r2 VDD VSS {resistance:g}")
    lines.append(".ends tl_tap_1")
    return "\n".join(lines) + "\n"


def figures(folder, cell):
    """Runs the bench on a stand-in cell and returns what it prints."""
    assert shutil.which("ngspice"), "ngspice is needed on the PATH"
    body = DECK.read_text().split("\n", 1)[1]
    (folder / "run.sp").write_text(f"* stand-in\n.param vdd={VDD}\n" + cell + body)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    return dict(re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M))


def series(first, second):
    return first * second / (first + second)


# ------------------------------------------------------------------------------
# Figures against hand calculations
# ------------------------------------------------------------------------------

def test_tied_tap_loses_no_coupling(tmp_path):
    found = figures(tmp_path, stand_in(35.55))
    assert float(found["rails_af"]) == pytest.approx(35.55, rel=1e-4)
    assert float(found["rails_dc_af"]) == pytest.approx(35.55, rel=1e-4)
    assert abs(float(found["split_pct"])) < 1e-6
    assert float(found["leak_pa"]) < 1e-6


@pytest.mark.parametrize("floating, fails", [
    ((10.4, 10.4), True),       # 5.2 aF in series against 95 aF direct: 5.19 %
    ((9.6, 9.6), False),        # 4.8 aF: 4.81 %
])
def test_floating_net_splits_the_coupling(tmp_path, floating, fails):
    found = figures(tmp_path, stand_in(95, floating))
    coupled = series(*floating)
    split = 100 * coupled / (95 + coupled)
    assert float(found["rails_af"]) == pytest.approx(95 + coupled, rel=1e-4)
    assert float(found["rails_dc_af"]) == pytest.approx(95, rel=1e-4)
    assert float(found["split_pct"]) == pytest.approx(split, rel=1e-3)
    assert (float(found["split_pct"]) > SPLIT_MAX) is fails


@pytest.mark.parametrize("resistance, fails", [
    (1.15e12, True),            # 1.04 pA at 1.2 V
    (1.25e12, False),           # 0.96 pA
])
def test_path_between_the_rails_draws_current(tmp_path, resistance, fails):
    found = figures(tmp_path, stand_in(35.55, resistance=resistance))
    assert float(found["leak_pa"]) == pytest.approx(VDD / resistance * 1e12, rel=1e-3)
    assert (float(found["leak_pa"]) > LEAK_MAX) is fails


@pytest.mark.parametrize("rails_af, fails", [(9.9, True), (10.1, False)])
def test_rail_coupling(tmp_path, rails_af, fails):
    found = figures(tmp_path, stand_in(rails_af))
    assert float(found["rails_af"]) == pytest.approx(rails_af, rel=1e-4)
    assert (float(found["rails_af"]) < RAILS_MIN) is fails


def test_rails_coupled_only_through_the_substrate_give_no_split(tmp_path):
    # nothing couples the rails, so split_pct divides by zero and the run has no figure
    cell = ".subckt tl_tap_1 VDD VSS\nc1 VDD 0 100e-18\nc2 VSS 0 100e-18\n.ends tl_tap_1\n"
    found = figures(tmp_path, cell)
    assert float(found["rails_af"]) == 0
    assert found["split_pct"] == "failed"


def test_rails_coupled_only_through_a_floating_net_split_wholly(tmp_path):
    found = figures(tmp_path, stand_in(0, (10, 10)))
    assert float(found["split_pct"]) == pytest.approx(100, rel=1e-4)


def test_missing_tap_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed on the PATH"
    body = DECK.read_text().split("\n", 1)[1]
    (tmp_path / "run.sp").write_text(f"* stand-in\n.param vdd={VDD}\n" + body)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    assert done.returncode != 0 or re.search(r"unknown subckt|could not find", log, re.I), log[-2000:]


# ------------------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------------------

def test_fault_patch_says_so_and_cuts_only_the_substrate_tie(tmp_path):
    text = PATCH.read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug")
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is missing, so the fault cannot be checked")
    (tmp_path / "tarn").mkdir()
    shutil.copy(ROOT / "tarn" / "pcells.py", tmp_path / "tarn" / "pcells.py")
    result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    removed = [line for line in text.splitlines() if line.startswith("-") and not line.startswith("---")]
    assert any("layers.CONT" in line for line in removed)
    assert all("layers.ACTIV" not in line and "layers.METAL1" not in line for line in removed)
    clean = (ROOT / "tarn" / "pcells.py").read_text().count("drawing.box(layers.CONT")
    assert (tmp_path / "tarn" / "pcells.py").read_text().count("drawing.box(layers.CONT") == clean - 1
