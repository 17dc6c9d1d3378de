# ==============================================================================
# tarn/characterise/kit.py : corners, models and Liberty conventions of the kit
# ==============================================================================

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tarn.rules import DEFAULT_PDK_ROOT, KIT

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "tarn.limits.toml"
LIBRARY = "tarn_lattice"

# Kit Liberty name part of each process corner
PROCESS_NAMES = {"tt": "typ", "ss": "slow", "ff": "fast"}


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def tag(self):
        """The kit's voltage and temperature spelling, as in 1p20V_25C."""
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"{self.temp:g}".replace("-", "m")
        return f"{volts}V_{temp}C"

    @property
    def library(self):
        return f"{LIBRARY}_{self.name}_{self.tag}"

    @property
    def section(self):
        return f"mos_{self.process}"


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)


def kit_root(root=None):
    path = Path(root) if root is not None else pdk_root()
    return path / KIT


def corners(path=LIMITS):
    """The specification's corners, in its order."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise KitError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from None
    found = []
    for entry in table.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {error}") from None
        if corner.process not in PROCESS_NAMES:
            raise KitError(f"{path}: corner {corner.name} has unknown process {corner.process!r}")
        if not (0 < corner.vdd < 5) or not math.isfinite(corner.temp):
            raise KitError(f"{path}: corner {corner.name} has vdd {corner.vdd} or temp {corner.temp} out of range")
        found.append(corner)
    if not found:
        raise KitError(f"{path}: no [[corner]]")
    return found


def corner(name, path=LIMITS):
    for each in corners(path):
        if each.name == name:
            return each
    raise KitError(f"{path}: no corner named {name!r}")


# ------------------------------------------------------------------------------
# Models
# ------------------------------------------------------------------------------

def models(root=None):
    folder = kit_root(root) / "libs.tech" / "ngspice"
    library = folder / "models" / "cornerMOSlv.lib"
    if not library.is_file():
        raise KitError(f"{library}: kit models are missing")
    osdi = sorted((folder / "osdi").glob("*.osdi"))
    if not osdi:
        raise KitError(f"{folder / 'osdi'}: no OSDI models")
    return library, osdi


# ------------------------------------------------------------------------------
# Kit Liberty
# ------------------------------------------------------------------------------

def kit_liberty(corner, root=None):
    name = f"sg13g2_stdcell_{PROCESS_NAMES[corner.process]}_{corner.tag}.lib"
    path = kit_root(root) / "libs.ref" / "sg13g2_stdcell" / "lib" / name
    if not path.is_file():
        raise KitError(f"{path}: the kit has no Liberty for corner {corner.name}")
    return path


ATTRIBUTE = re.compile(r"^\s*([a-z_]+)\s*:\s*(.+?)\s*;\s*$")
TEMPLATE = re.compile(r"^\s*(lu_table_template|power_lut_template)\s*\(\s*([A-Za-z0-9_]+)\s*\)\s*\{")
INDEX = re.compile(r'^\s*(index_\d|variable_\d)\s*[:(]\s*"?([^");]*)"?\s*\)?\s*;')

# Header attributes copied from the kit's Liberty, in its order
HEADER = (
    "delay_model", "capacitive_load_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "time_unit", "voltage_unit", "default_cell_leakage_power",
    "default_fanout_load", "default_inout_pin_cap", "default_input_pin_cap",
    "default_leakage_power_density", "default_max_capacitance", "default_max_fanout",
    "default_max_transition", "default_output_pin_cap", "input_threshold_pct_fall",
    "input_threshold_pct_rise", "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_derate_from_library", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
)
UNIT = re.compile(r"^\s*(capacitive_load_unit)\s*\(\s*([^)]*)\)\s*;")


@dataclass(frozen=True)
class Conventions:
    """What the kit's Liberty of one corner states before its first cell."""
    path: Path
    header: dict
    templates: dict
    process: float
    temperature: float
    voltage: float

    def number(self, key):
        try:
            return float(self.header[key])
        except (KeyError, ValueError):
            raise KitError(f"{self.path}: header attribute {key} is missing or not a number") from None

    def index(self, template, number):
        try:
            return self.templates[template][f"index_{number}"]
        except KeyError:
            raise KitError(f"{self.path}: template {template} has no index_{number}") from None

    @property
    def slews(self):
        return self.index("TIMING_DELAY_7x7ds1", 1)

    @property
    def loads(self):
        return self.index("TIMING_DELAY_7x7ds1", 2)

    @property
    def constraint_slews(self):
        return self.index("CONSTRAINT_4x4", 1)

    def threshold(self, name):
        """A threshold of the header as a share of the swing."""
        return self.number(name) / 100.0


def conventions(corner, root=None):
    path = kit_liberty(corner, root)
    header, templates, current, operating = {}, {}, None, {}
    in_operating = False
    for line in path.read_text().splitlines():
        if re.match(r"^\s*cell\s*\(", line):
            break
        unit = UNIT.match(line)
        if unit:
            header[unit.group(1)] = f"({unit.group(2).strip()})"
            continue
        if re.match(r"^\s*operating_conditions\s*\(", line):
            in_operating = True
            continue
        template = TEMPLATE.match(line)
        if template:
            current = templates.setdefault(template.group(2), {"kind": template.group(1)})
            continue
        if current is not None:
            index = INDEX.match(line)
            if index:
                key, text = index.groups()
                if key.startswith("index"):
                    current[key] = [float(value) for value in text.split(",")]
                else:
                    current[key] = text.strip()
                continue
            if line.strip() == "}":
                current = None
            continue
        attribute = ATTRIBUTE.match(line)
        if attribute:
            key, value = attribute.groups()
            if in_operating:
                operating[key] = value
                if key == "voltage":
                    in_operating = False
            elif key in HEADER:
                header[key] = value
    missing = [key for key in HEADER if key not in header]
    if missing:
        raise KitError(f"{path}: header lacks {', '.join(missing)}")
    for name in ("TIMING_DELAY_7x7ds1", "CONSTRAINT_4x4"):
        if name not in templates:
            raise KitError(f"{path}: no template {name}")
    try:
        found = Conventions(path, header, templates, float(operating["process"]),
                            float(operating["temperature"]), float(operating["voltage"]))
    except (KeyError, ValueError):
        raise KitError(f"{path}: operating_conditions lack process, temperature or voltage") from None
    if abs(found.voltage - corner.vdd) > 1e-9 or abs(found.temperature - corner.temp) > 1e-9:
        raise KitError(f"{path}: operating conditions {found.voltage} V, {found.temperature} C "
                       f"differ from corner {corner.name}")
    return found
