# ==============================================================================
# tarn/rules.py : SG13G2 rule values with their names and sections
# ==============================================================================

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

RULES_FILE = Path(__file__).with_name("sg13g2_rules.toml")


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    section: str
    text: str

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
            table[name] = Rule(name, check_value(name, value, self.source), old.section, old.text)
        return Rules(table, self.source, self.digibnd, self.trace)

    def without(self, name):
        table = dict(self._table)
        table.pop(name, None)
        return Rules(table, self.source, self.digibnd, self.trace)

    def traced(self):
        """A copy that records the name of every rule read from it in .trace."""
        return Rules(self._table, self.source, self.digibnd, trace=set())


def check_value(name, value, source):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise RuleError(f"{source}: rule {name} has value {value!r}, not a non-negative number")
    return float(value)


def read_entries(table, source, where):
    entries = {}
    if not isinstance(table, dict):
        raise RuleError(f"{source}: [{where}] is not a table")
    for name, entry in table.items():
        if not isinstance(entry, dict) or "value" not in entry:
            raise RuleError(f"{source}: rule {name} in [{where}] has no value")
        section = entry.get("section")
        if not isinstance(section, str) or not section:
            raise RuleError(f"{source}: rule {name} in [{where}] has no section")
        entries[name] = Rule(name, check_value(name, entry["value"], source), section, str(entry.get("text", "")))
    return entries


def load_rules(path=RULES_FILE, digibnd=True):
    """Reads the rule table. Inside DigiBnd its own values replace the general ones."""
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
    table = read_entries(data["rules"], source, "rules")
    if digibnd:
        table.update(read_entries(data.get("digibnd", {}), source, "digibnd"))
    return Rules(table, source, digibnd)
