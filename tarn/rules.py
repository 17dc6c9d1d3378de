# ==============================================================================
# tarn/rules.py : SG13G2 rule values read from the kit
# ==============================================================================

import json
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

RULES_FILE = Path(__file__).with_name("sg13g2_rules.toml")
KIT = "ihp-sg13g2"

# Used only where PDK_ROOT is not set, as in the kit's own scripts
DEFAULT_PDK_ROOT = "/opt/pdk"


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    section: str
    text: str
    key: str = ""
    source: str = ""

    def cite(self):
        return f"{self.name} (SG13G2 Layout Rules, section {self.section})"


class Rules:
    """Rule values by name, with the DigiBnd values in place where asked."""

    def __init__(self, table, source="rules", digibnd=True, trace=None):
        self.source = source
        self.digibnd = digibnd
        self.trace = trace
        self._table = dict(table)

    def __getitem__(self, name):
        try:
            rule = self._table[name]
        except KeyError:
            raise RuleError(f"{self.source}: rule {name} is missing") from None
        if self.trace is not None:
            self.trace.add(name)
        return rule.value

    def rule(self, name):
        self[name]
        return self._table[name]

    def names(self):
        return sorted(self._table)

    def replaced(self, **values):
        """A copy with some values changed, for studies and tests (Cnt_c=0.055)."""
        table = dict(self._table)
        for key, value in values.items():
            name = key.replace("_", ".")
            old = self.rule(name)
            table[name] = Rule(name, check_value(name, value, self.source), old.section, old.text,
                               old.key, old.source)
        return Rules(table, self.source, self.digibnd, self.trace)

    def without(self, name):
        table = dict(self._table)
        table.pop(name, None)
        return Rules(table, self.source, self.digibnd, self.trace)

    def traced(self):
        """A copy that records the name of every rule read from it in .trace."""
        return Rules(self._table, self.source, self.digibnd, trace=set())


# ------------------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------------------

def kit_root(pdk_root=None, kit=KIT):
    return Path(pdk_root or os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT) / kit


def kit_file(relative, pdk_root=None, kit=KIT):
    path = kit_root(pdk_root, kit) / relative
    if not path.is_file():
        raise RuleError(f"{path}: kit file not found")
    return path


def lef_layer_value(text, layer, key, source):
    block = re.search(rf"^LAYER {layer}\s*$(.*?)^END {layer}\b", text, re.M | re.S)
    if not block:
        raise RuleError(f"{source}: no LAYER {layer}")
    for line in block.group(1).splitlines():
        match = re.match(rf"\s*{key}\s+(\S+)\s*;", line.split("#")[0])
        if match:
            return positive(match.group(1), f"{source}: LAYER {layer} {key}")
    raise RuleError(f"{source}: LAYER {layer} has no {key}")


def positive(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RuleError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise RuleError(f"{what} is {text!r}, not a positive number")
    return value


def read_kit_table(path, table):
    """One table of a kit's JSON technology file, by name."""
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RuleError(f"{path.name}: cannot be read ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get(table), dict):
        raise RuleError(f"{path.name}: no {table} table")
    return data[table]


def check_value(name, value, source):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise RuleError(f"{source}: rule {name} has value {value!r}, not a non-negative number")
    return float(value)


# ------------------------------------------------------------------------------
# Rule table
# ------------------------------------------------------------------------------

def read_sources(data, source, pdk_root, kit):
    """Kit files named in [sources], each read once: name to (file name, values)."""
    sources = data.get("sources")
    if not isinstance(sources, dict) or not sources:
        raise RuleError(f"{source}: no [sources] table")
    found = {}
    for name, entry in sources.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("file"), str) \
                or not isinstance(entry.get("table"), str):
            raise RuleError(f"{source}: source {name} needs a file and a table")
        path = kit_file(entry["file"], pdk_root, kit)
        found[name] = (path.name, read_kit_table(path, entry["table"]))
    return found


def read_entries(table, source, where, sources):
    entries = {}
    if not isinstance(table, dict):
        raise RuleError(f"{source}: [{where}] is not a table")
    for name, entry in table.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("key"), str) or not entry["key"]:
            raise RuleError(f"{source}: rule {name} in [{where}] has no kit key")
        section = entry.get("section")
        if not isinstance(section, str) or not section:
            raise RuleError(f"{source}: rule {name} in [{where}] has no section")
        origin = entry.get("source", "deck")
        if origin not in sources:
            raise RuleError(f"{source}: rule {name} in [{where}] names the unknown source {origin!r}")
        file_name, values = sources[origin]
        key = entry["key"]
        if key not in values:
            raise RuleError(f"{file_name}: rule {name} ({key}) is missing from the kit's file")
        value = check_value(f"{name} ({key})", values[key], file_name)
        entries[name] = Rule(name, value, section, str(entry.get("text", "")), key, file_name)
    return entries


def load_rules(path=RULES_FILE, digibnd=True, pdk_root=None, kit=KIT):
    """Rule values from the kit's files, with names and sections from the project's table.

    Inside DigiBnd its own values replace the general ones.
    """
    path = Path(path)
    source = path.name
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RuleError(f"{path}: rule file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{source}: cannot be read ({error})") from None
    if "rules" not in data:
        raise RuleError(f"{source}: no [rules] table")
    sources = read_sources(data, source, pdk_root, kit)
    table = read_entries(data["rules"], source, "rules", sources)
    if digibnd:
        table.update(read_entries(data.get("digibnd", {}), source, "digibnd", sources))
    return Rules(table, source, digibnd)
