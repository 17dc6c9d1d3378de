# ==============================================================================
# block/simulate.py : Icarus Verilog runs of the tile testbench
# ==============================================================================

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from block import bitstream, switchbox
from block.switchbox import BUILD, ROOT, TILE, TileError

BENCH = ROOT / "block" / "switchbox_tb.v"
PATHS = ROOT / "block" / "bitstreams"

# Writing order: every select bit goes 0 to 1 and 1 to 0 at least once
BITSTREAMS = ("straight", "shifted", "following", "preceding", "mixed")

SEED = 1
VECTORS = 32
TIMEOUT = 120

RECORD = {
    "result": re.compile(r"result bitstreams=(\d+) paths=(\d+) vectors=(\d+) checks=(\d+) errors=(\d+)$"),
    "delay": re.compile(r"delay bitstream=(\S+) in=(\d+) out=(\d+) rise=(-?[\d.]+) fall=(-?[\d.]+)$"),
    "error": re.compile(r"error bitstream=(\S+) (.+)$"),
}


class BenchError(Exception):
    """A testbench run that failed or could not run."""


@dataclass
class Delay:
    bitstream: str
    source: int
    target: int
    rise: float
    fall: float


@dataclass
class Run:
    label: str
    bitstreams: int
    paths: int
    vectors: int
    checks: int
    delays: list = field(default_factory=list)
    log: Path = None


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def write_bitstreams(tile, folder, names=BITSTREAMS, paths=PATHS):
    """Bitstream files of the fixed path sets, in writing order."""
    written = []
    for name in names:
        out, _ = bitstream.write(tile, Path(paths) / f"{name}.paths", Path(folder) / f"{name}.bits")
        written.append(out)
    return written


def tool(name):
    found = shutil.which(name)
    if not found:
        raise BenchError(f"{name} is not on the PATH; the tile testbench needs Icarus Verilog")
    return found


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def parse(label, output, expected):
    """The run's records; every line must be one of the bench's own."""
    result, delays, errors = None, [], []
    for line in output.splitlines():
        if not line.strip():
            continue
        kind = line.split()[0]
        match = RECORD.get(kind) and RECORD[kind].match(line)
        if not match:
            raise BenchError(f"{label}: unparsed line from the testbench: {line!r}")
        if kind == "result":
            result = [int(value) for value in match.groups()]
        elif kind == "delay":
            name, source, target, rise, fall = match.groups()
            delays.append(Delay(Path(name).stem, int(source), int(target), float(rise), float(fall)))
        else:
            errors.append(line)
    if result is None:
        raise BenchError(f"{label}: the testbench printed no result line")
    bitstreams, paths, vectors, checks, count = result
    if errors or count:
        shown = "\n  ".join(errors[:20])
        raise BenchError(f"{label}: {count} error(s) in the testbench\n  {shown}")
    if bitstreams != expected:
        raise BenchError(f"{label}: the testbench ran {bitstreams} of {expected} bitstreams")
    if checks == 0 or len(delays) != paths:
        raise BenchError(f"{label}: the testbench checked {checks} values and timed {len(delays)} of {paths} paths")
    return Run(label, bitstreams, paths, vectors, checks, delays)


def call(command, label, log):
    """Runs one tool, keeps its output in the log, and fails on a time-out or a bad exit."""
    name = Path(command[0]).name
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{label}: {name} ran past {TIMEOUT} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        errors = [line for line in done.stderr.splitlines() if "error" in line.lower()][:10] or \
            done.stderr.strip().splitlines()[-5:]
        raise BenchError(f"{label}: {name} failed (exit {done.returncode}), see {log}\n  " + "\n  ".join(errors))
    return done.stdout


def run(tile, netlist, models, bitstreams, folder, label, specify=False, seed=SEED, vectors=VECTORS):
    """Compiles the bench on the netlist and models, loads every bitstream and checks its paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    listing = folder / f"{label}.list"
    listing.write_text("".join(f"{Path(path).resolve()}\n" for path in bitstreams))
    compiled = folder / f"{label}.vvp"

    call([tool("iverilog"), "-g2012", *(["-gspecify"] if specify else []), f"-Pswitchbox_tb.TRACKS={tile.tracks}",
          "-s", "switchbox_tb", "-o", str(compiled), str(BENCH), str(netlist), *(str(model) for model in models)],
         label, folder / f"{label}.compile.log")
    log = folder / f"{label}.log"
    output = call([tool("vvp"), "-n", str(compiled), f"+list={listing}", f"+seed={seed}", f"+vectors={vectors}"],
                  label, log)
    result = parse(label, output, len(bitstreams))
    result.log = log
    return result


def worst(result):
    rise = max(delay.rise for delay in result.delays)
    fall = max(delay.fall for delay in result.delays)
    return rise, fall


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="block.simulate", description="Runs the tile testbench in Icarus Verilog.")
    parser.add_argument("--tile", default=str(TILE), help="tile description (TOML)")
    parser.add_argument("--netlist", default=str(BUILD / "switchbox.v"), help="tile of the library's cells")
    parser.add_argument("--kit-netlist", default=str(BUILD / "switchbox_stdcell.v"),
                        help="the same tile of sg13g2_stdcell cells")
    parser.add_argument("--out", default=str(BUILD / "sim"), help="run folder")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    try:
        tile = switchbox.read_tile(arguments.tile)
        library = switchbox.cells_of("tarn")
        kit = switchbox.cells_of("stdcell")
        bitstreams = write_bitstreams(tile, out / "bits")
        # The kit's specify delays are all zero, so its tile runs without -gspecify only
        runs = [(arguments.netlist, library, "tarn", False),
                (arguments.netlist, library, "tarn_specify", True),
                (arguments.kit_netlist, kit, "stdcell", False)]
        failed = False
        for netlist, cells, label, specify in runs:
            try:
                result = run(tile, netlist, cells.simulation, bitstreams, out, label, specify)
            except BenchError as error:
                print(f"FAIL {error}")
                failed = True
                continue
            rise, fall = worst(result)
            print(f"PASS {label}: {result.bitstreams} bitstreams, {result.paths} paths, {result.vectors} vectors, "
                  f"{result.checks} checks; slowest path rise {rise:.3f} ns, fall {fall:.3f} ns")
    except (TileError, bitstream.BitstreamError, BenchError) as error:
        print(f"block.simulate: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
