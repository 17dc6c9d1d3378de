# ==============================================================================
# tests/test_tile_bench.py : Icarus Verilog testbench of the tile
# ==============================================================================

import os
import re
from pathlib import Path

import pytest

from block import bitstream, simulate, switchbox
from block.simulate import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "switchbox"
TILE = switchbox.read_tile(ROOT / "block" / "switchbox.toml")


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("bench")


@pytest.fixture(scope="module")
def library():
    return switchbox.cells_of("tarn")


@pytest.fixture(scope="module")
def netlist(folder, library):
    return switchbox.write(TILE, library, folder / "switchbox.v")


@pytest.fixture(scope="module")
def bitstreams(folder):
    return simulate.write_bitstreams(TILE, folder / "bits")


def bench(netlist, library, folder, bitstreams, label, specify=False):
    return simulate.run(TILE, netlist, library.simulation, bitstreams, folder, label, specify)


def specify_delays(cell_model):
    """(rise, fall) of each data pin's arc to X, from a model's specify block."""
    text = Path(cell_model).read_text()
    return {pin: (float(rise), float(fall))
            for pin, rise, fall in re.findall(r"\((A\d) \+=> X\) = \(([\d.]+), ([\d.]+)\);", text)}


# ------------------------------------------------------------------------------
# Fixed bitstreams
# ------------------------------------------------------------------------------

def test_fixed_bitstreams_pass(folder, library, netlist, bitstreams):
    result = bench(netlist, library, folder, bitstreams, "zero")
    assert result.bitstreams == len(simulate.BITSTREAMS) == 5
    assert result.paths == 72 and result.checks == 72 * simulate.VECTORS
    assert all(delay.rise == 0 and delay.fall == 0 for delay in result.delays)


def test_specify_delays_reach_the_bench(folder, library, netlist, bitstreams):
    result = bench(netlist, library, folder, bitstreams, "specify", specify=True)
    arcs = specify_delays(ROOT / "verilog" / "tl_mux4_1.v")
    assert len(arcs) == 4 and len({fall for _, fall in arcs.values()}) > 1
    table = switchbox.pattern(TILE)
    for delay in result.delays:
        target = switchbox.SIDES[delay.target // TILE.tracks], delay.target % TILE.tracks
        source = switchbox.SIDES[delay.source // TILE.tracks], delay.source % TILE.tracks
        rise, fall = arcs[f"A{table[target].index(source)}"]
        assert delay.rise == pytest.approx(rise, abs=0.0005), delay
        assert delay.fall == pytest.approx(fall, abs=0.0005), delay


def test_kit_tile_passes(folder, bitstreams):
    kit = switchbox.cells_of("stdcell")
    netlist = switchbox.write(TILE, kit, folder / "switchbox_stdcell.v")
    result = simulate.run(TILE, netlist, kit.simulation, bitstreams, folder, "stdcell")
    assert result.checks == 72 * simulate.VECTORS


def test_two_track_tile_passes(tmp_path, library):
    described = switchbox.read_tile(CASES / "two_tracks.toml")
    netlist = switchbox.write(described, library, tmp_path / "two.v")
    written, routes = bitstream.write(described, CASES / "two_tracks.paths", tmp_path / "two.bits")
    result = simulate.run(described, netlist, library.simulation, [written], tmp_path, "two")
    assert result.paths == len(routes) == 8


# ------------------------------------------------------------------------------
# Bitstreams that must fail
# ------------------------------------------------------------------------------

def test_wrong_bitstream_fails_the_bench(folder, library, netlist):
    with pytest.raises(BenchError, match=r"error bitstream=\S*wrong.bits mismatch in=0 out=4 vector="):
        bench(netlist, library, folder, [CASES / "wrong.bits"], "wrong")


def test_wrong_bitstream_among_good_ones_fails(folder, library, netlist, bitstreams):
    with pytest.raises(BenchError, match="mismatch in=0 out=4"):
        bench(netlist, library, folder, [*bitstreams[:2], CASES / "wrong.bits", *bitstreams[2:]], "among")


@pytest.mark.parametrize("case, message", [
    ("partial", r"undefined out=4 vector=0 value=x"),
    ("short_frame", "unreadable frame: frame 1 0000010"),
    ("no_path", "no path"),
    ("stray_line", "unreadable line: strobe 1"),
    ("absent", "cannot open the bitstream"),
])
def test_broken_bitstream_fails_clearly(folder, library, netlist, case, message):
    with pytest.raises(BenchError, match=message):
        bench(netlist, library, folder, [CASES / f"{case}.bits"], case)


def test_empty_list_fails(folder, library, netlist):
    with pytest.raises(BenchError, match="no bitstream was run"):
        bench(netlist, library, folder, [], "empty")


# ------------------------------------------------------------------------------
# Runs that cannot be judged
# ------------------------------------------------------------------------------

RESULT = "result bitstreams=1 paths=1 vectors=32 checks=32 errors=0"
DELAY = "delay bitstream=a.bits in=0 out=4 rise=0.413 fall=0.317"


def test_records_are_read():
    result = simulate.parse("case", f"{DELAY}\n\n{RESULT}\n", 1)
    assert (result.paths, result.checks, result.delays[0].rise, result.delays[0].fall) == (1, 32, 0.413, 0.317)


@pytest.mark.parametrize("output, expected, message", [
    (f"{DELAY}\nVCD info: dumping\n{RESULT}", 1, "unparsed line from the testbench: 'VCD info: dumping'"),
    (f"{DELAY}\nresult bitstreams=1 paths=1", 1, "unparsed line"),
    (DELAY, 1, "printed no result line"),
    (f"{DELAY}\n{RESULT}", 2, "ran 1 of 2 bitstreams"),
    (RESULT, 1, "timed 0 of 1 paths"),
    (f"{DELAY}\n{RESULT.replace('checks=32', 'checks=0')}", 1, "checked 0 values"),
    (f"{DELAY}\n{RESULT.replace('errors=0', 'errors=1')}", 1, "1 error"),
    (f"error bitstream=a.bits no path\n{DELAY}\n{RESULT}", 1, "error bitstream=a.bits no path"),
])
def test_unjudged_output_fails(output, expected, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        simulate.parse("case", output, expected)


def test_missing_simulator_fails(monkeypatch, folder, library, netlist, bitstreams):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(BenchError, match="iverilog is not on the PATH"):
        bench(netlist, library, folder, bitstreams, "nosim")


def test_netlist_that_does_not_compile_fails(tmp_path, library, bitstreams):
    broken = tmp_path / "broken.v"
    broken.write_text("module switchbox (N_IN);\n  input [3:0] N_IN;\n  tl_mux4_1 mux (.A0(N_IN[0]), .Z(N_IN[1]));\n")
    with pytest.raises(BenchError, match="iverilog failed"):
        simulate.run(TILE, broken, library.simulation, bitstreams, tmp_path, "broken")


def fake_tools(folder, vvp_body):
    """Stand-ins for iverilog, which succeeds, and vvp, which runs the shell lines given."""
    folder.mkdir(exist_ok=True)
    for name, body in (("iverilog", "exit 0"), ("vvp", vvp_body)):
        path = folder / name
        path.write_text(f"#!/bin/sh\n{body}\n")
        path.chmod(0o755)
    return str(folder)


@pytest.mark.parametrize("body, message", [
    ("sleep 5", "vvp ran past 1 s"),
    ("echo 'FATAL: stopped' >&2; exit 1", "vvp failed (exit 1)"),
])
def test_simulator_that_stops_or_hangs_fails(monkeypatch, tmp_path, library, netlist, bitstreams, body, message):
    monkeypatch.setenv("PATH", f"{fake_tools(tmp_path / 'tools', body)}:{os.environ['PATH']}")
    monkeypatch.setattr(simulate, "TIMEOUT", 1)
    with pytest.raises(BenchError, match=re.escape(message)):
        bench(netlist, library, tmp_path, bitstreams, "fake")
