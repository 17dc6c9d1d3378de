# ==============================================================================
# tarn/characterise/netlist.py : the extracted netlist of a cell
# ==============================================================================

import re
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
DEVICE = re.compile(r"^[XMCRD]\S*\s", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def ports(path, cell, pins):
    """The subcircuit's port order, after checking it holds the cell's pins and supplies."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: extracted netlist of {cell} is missing; run make extract")
    lines = path.read_text(errors="replace").splitlines()
    found, devices, ended = None, 0, False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            if words[1] == cell:
                if found is not None:
                    raise NetlistError(f"{path}:{number}: {cell} is defined twice")
                found = words[2:]
        elif head == ".ends":
            ended = found is not None
        elif found is not None and not ended and not line.startswith("+"):
            if not DEVICE.match(line) and not head.startswith("."):
                raise NetlistError(f"{path}:{number}: cannot read {line.strip()!r}")
            devices += bool(DEVICE.match(line))
    if found is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    if not ended:
        raise NetlistError(f"{path}: .subckt {cell} has no .ends")
    expected = set(pins) | set(SUPPLIES)
    if set(found) != expected or len(found) != len(expected):
        raise NetlistError(f"{path}: {cell} has ports {' '.join(found)}, expected {' '.join(sorted(expected))}")
    if pins and devices == 0:
        raise NetlistError(f"{path}: {cell} holds no device")
    return found
