# ==============================================================================
# tests/test_retention.py : retention bench stimulus, measure and second deck
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cfglat_retention.sp"
EXTRACTED = ROOT / "build" / "extracted" / "tl_cfglat_1.spice"
VDD = 1.2

# droop_pct at tt of the five-track latch, from `signoff sim signoff/tarn.toml retention`
SIGNOFF_TT = 0.039836

# Ends of GATE's falling edges, and the stated settling time after each
SETTLE = 0.2e-6
HOLD = 1e-3
FALLS = (0.40005e-6, 1000.90005e-6)


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnumk]?)", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def ngspice(folder, deck, timeout=600):
    """Runs one deck in its own folder and returns the log."""
    assert shutil.which("ngspice"), "ngspice is needed on the PATH"
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=timeout)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    return log


def figure(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    assert match, f"{name} is not printed"
    return match.group(1)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_deck_holds_each_value_1_ms_while_d_toggles_at_1_mhz():
    lines = logical_lines(DECK.read_text())
    assert DECK.read_text().startswith("* "), "the deck needs a title line"
    sources = {line.split()[0].lower(): line for line in lines}

    # D: a square wave of 1 us period
    pulse = re.search(r"pulse\(([^)]*)\)", sources["vd"]).group(1).split()
    assert spice_number(pulse[6]) == pytest.approx(1e-6)
    assert spice_number(pulse[5]) == pytest.approx(0.5e-6 - spice_number(pulse[3]), abs=1e-10)

    # GATE: high twice, low for at least HOLD after each fall
    points = re.search(r"pwl\(([^)]*)\)", sources["vgate"]).group(1).split()
    times = [spice_number(word) for word in points[0::2]]
    levels = [word for word in points[1::2]]
    falls = [times[index] for index in range(1, len(times)) if levels[index - 1] != "0" and levels[index] == "0"]
    rises = [times[index] for index in range(1, len(times)) if levels[index - 1] == "0" and levels[index] != "0"]
    assert falls == pytest.approx(list(FALLS))
    assert rises[1] - falls[0] >= HOLD
    tran = next(line for line in lines if line.lower().startswith(".tran")).split()
    assert spice_number(tran[2]) - falls[1] >= HOLD
    assert spice_number(tran[4]) == pytest.approx(10e-9)

    # D is 1 through the first write and 0 through the second
    def d_level(t):
        return (t - 0.1e-6) % 1e-6 < 0.5e-6

    for start, stop, level in ((0.2e-6, FALLS[0] + 0.1e-6, True), (1000.7e-6, FALLS[1] + 0.1e-6, False)):
        assert all(d_level(start + step * 1e-8) == level for step in range(int((stop - start) / 1e-8)))


# ------------------------------------------------------------------------------
# Measure, on a stand-in cell whose Q follows a given waveform
# ------------------------------------------------------------------------------

def stand_in(points):
    pairs = " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points)
    return (".subckt tl_cfglat_1 d gate q vdd vss\n"
            f"vq q 0 pwl({pairs})\n"
            ".ends tl_cfglat_1\n")


def held(glitches):
    """Q at VDD in the first hold and at 0 in the second, with (time, volts) glitches."""
    points = [(0, 0), (0.3e-6, 0), (0.30005e-6, VDD), (1000.8e-6, VDD), (1000.80005e-6, 0)]
    for time, volts in glitches:
        points += [(time - 1e-9, None), (time, volts), (time + 1e-9, None)]
    points.sort(key=lambda point: point[0])
    filled = []
    for time, volts in points:
        if volts is None:
            volts = VDD if 0.30005e-6 <= time < 1000.8e-6 else 0.0
        filled.append((time, volts))
    return filled


def measure(tmp_path, glitches, stop=None):
    body = DECK.read_text().split("\n", 1)[1]
    if stop:
        body = re.sub(r"^\.tran .*$", f".tran 10n {stop} 0 10n", body, flags=re.M)
    deck = "* stand-in\n.param vdd=1.2\n" + stand_in(held(glitches)) + body
    return figure(ngspice(tmp_path, deck, timeout=300), "droop_pct")


@pytest.mark.parametrize("glitches, expected", [
    ([(500e-6, 1.15), (1500e-6, 0.01)], 100 * 0.05 / VDD),         # the hold of a 1 is worse
    ([(500e-6, 1.19), (1500e-6, 0.05)], 100 * 0.05 / VDD),         # the hold of a 0 is worse
    ([(500e-6, 1.23)], 100 * 0.03 / VDD),                          # above VDD
    ([(1500e-6, -0.03)], 100 * 0.03 / VDD),                        # below VSS
    ([(0.55e-6, 0.6), (0.65e-6, 1.14)], 100 * 0.06 / VDD),         # just inside the settling time, then after it
    ([(1001.05e-6, 0.6), (1001.15e-6, 0.06)], 100 * 0.06 / VDD),
    ([(2000.85e-6, 0.07), (2000.93e-6, 0.6)], 100 * 0.07 / VDD),    # just inside the hold's end, then past it
])
def test_droop_is_the_worse_excursion_after_settling(tmp_path, glitches, expected):
    assert float(measure(tmp_path, glitches)) == pytest.approx(expected, rel=1e-3)


def test_droop_of_a_cut_run_is_no_number(tmp_path):
    # a run that ends inside the second hold leaves its measures without a value
    assert measure(tmp_path, [], stop="1500u") == "failed"


# ------------------------------------------------------------------------------
# Second deck, written apart from the bench, on the extracted latch
# ------------------------------------------------------------------------------

SECOND = """* second retention deck
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
x1 d gate q vdd vss tl_cfglat_1
vsupply vdd 0 1.2
vground vss 0 0
cload q 0 5f
vdata d 0 pwl({data})
vgate gate 0 pwl({gate})
.tran 10n {stop} 0 10n
.control
run
wrdata q.txt v(q)
.endc
.end
"""


def test_second_deck_agrees_with_the_bench_at_tt(tmp_path):
    """Holds of 20 us in place of 1 ms: with its feedback in place the latch's
    Q moves only at D's edges, and the same way at every edge, as the bench's
    hold figures at tt show (Q from 1.1995 to 1.2005 V in the first hold)."""
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert (root / "models" / "cornerMOSlv.lib").is_file(), f"no kit models under {root}"
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; run make library first"
    osdi = sorted((root / "osdi").glob("*.osdi"))
    assert osdi, f"no OSDI models under {root / 'osdi'}"
    (tmp_path / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in osdi))

    # D toggles at 1 MHz; GATE writes a 1, holds 20 us, writes a 0, holds 20 us
    hold, edge = 20e-6, 50e-12
    first = 0.4e-6
    second = first + hold + 0.5e-6
    stop = second + hold
    gate = [(0, 0), (0.2e-6, 0), (0.2e-6 + edge, VDD), (first - edge, VDD), (first, 0),
            (second - 0.2e-6 - edge, 0), (second - 0.2e-6, VDD), (second - edge, VDD), (second, 0)]
    data, level, time = [(0.0, 0.0)], 0.0, 0.1e-6
    while time < stop:
        data += [(time, level), (time + edge, VDD - level)]
        level, time = VDD - level, time + 0.5e-6
    deck = SECOND.format(models=root / "models", netlist=EXTRACTED, stop=f"{stop:.9g}",
                         data=" ".join(f"{t:.9g} {v:g}" for t, v in data),
                         gate=" ".join(f"{t:.9g} {v:g}" for t, v in gate))
    ngspice(tmp_path, deck, timeout=300)

    rows = [line.split() for line in (tmp_path / "q.txt").read_text().splitlines() if line.strip()]
    wave = [(float(row[0]), float(row[1])) for row in rows]
    assert wave[-1][0] >= stop * 0.999, "the second deck stopped early"
    ones = [v for t, v in wave if first + SETTLE <= t <= first + hold]
    zeros = [v for t, v in wave if second + SETTLE <= t <= stop]
    assert ones and zeros
    droop = 100 * max(VDD - min(ones), max(ones) - VDD, max(zeros), -min(zeros)) / VDD
    assert droop == pytest.approx(SIGNOFF_TT, rel=0.25)
