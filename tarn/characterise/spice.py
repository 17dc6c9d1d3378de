# ==============================================================================
# tarn/characterise/spice.py : ngspice runs, one thread each, in own folders
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from tarn.characterise import kit

NGSPICE = "ngspice"
RECORD = "RESULT"

# Lines of an ngspice log that void a run
FATAL = re.compile(r"^(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted|"
                   r"Simulation interrupted|incomplete or empty netlist|no such variable|"
                   r"Unable to find definition|failed!", re.IGNORECASE)
PAIR = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(\S*)")


class SpiceError(RuntimeError):
    pass


@dataclass
class Result:
    records: list
    core_seconds: float
    log: Path
    lines: list = field(default_factory=list, repr=False)


def header(corner, netlist, root=None, title="characterisation"):
    """The deck's first lines: corner models, temperature, supply and the cell."""
    library, _ = kit.models(root)
    return "\n".join([
        f"* {title} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C",
        f".lib {library} {corner.section}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".include {Path(netlist).resolve()}",
        "",
    ])


def spiceinit(root=None):
    _, osdi = kit.models(root)
    return "set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in osdi)


def parse(lines, log="ngspice"):
    """RESULT lines as dictionaries of numbers; any fatal line fails."""
    records = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if FATAL.search(text):
            if "out of interval" in text or "no such variable" in text or "failed!" in text:
                raise SpiceError(f"{log}:{number}: a measurement never crossed its threshold ({text})")
            raise SpiceError(f"{log}:{number}: {text}")
        if not text.startswith(RECORD):
            continue
        record = {}
        rest = text[len(RECORD):].strip()
        for word in rest.split():
            match = PAIR.fullmatch(word)
            if not match:
                raise SpiceError(f"{log}:{number}: cannot read {word!r} in {text!r}")
            key, value = match.groups()
            try:
                number_value = float(value)
            except ValueError:
                raise SpiceError(f"{log}:{number}: {key} is {value!r}, not a number; "
                                 "a measurement never crossed its threshold") from None
            if not math.isfinite(number_value):
                raise SpiceError(f"{log}:{number}: {key} is {value}")
            record[key] = number_value
        if not record:
            raise SpiceError(f"{log}:{number}: empty record")
        records.append(record)
    return records


def run(folder, deck, name="run", expect=None, root=None):
    """Runs one deck in its folder and returns its records and core-seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which(NGSPICE) is None:
        raise SpiceError(f"{NGSPICE} is not on PATH")
    (folder / ".spiceinit").write_text(spiceinit(root))
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        process = subprocess.Popen([NGSPICE, "-b", path.name], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    core = usage.ru_utime + usage.ru_stime
    lines = log.read_text(errors="replace").splitlines()
    if process.returncode != 0:
        tail = "\n".join(lines[-8:])
        raise SpiceError(f"{log}: ngspice exited with {process.returncode}\n{tail}")
    records = parse(lines, log)
    if expect is not None and len(records) != expect:
        raise SpiceError(f"{log}: {len(records)} records, {expect} expected")
    return Result(records, core, log, lines)
