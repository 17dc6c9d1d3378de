# ==============================================================================
# tests/test_rules.py : SG13G2 rule table loading and copies
# ==============================================================================

import re
import tomllib
from pathlib import Path

import pytest

from tarn.rules import RULES_FILE, RuleError, load_rules

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Values and sections
# ------------------------------------------------------------------------------

def test_digibnd_value_replaces_the_general_one():
    assert load_rules(digibnd=True)["Cnt.c"] == 0.05
    assert load_rules(digibnd=False)["Cnt.c"] == 0.07
    assert load_rules(digibnd=True).rule("Cnt.c").section == "8.1.2"
    assert load_rules(digibnd=False).rule("Cnt.c").section == "5.14"


def test_every_rule_has_a_section_and_text():
    data = tomllib.loads(RULES_FILE.read_text())
    for table in ("rules", "digibnd"):
        for name, entry in data[table].items():
            assert entry["section"] and entry["text"], name


def test_cite_names_title_and_section():
    assert load_rules().rule("M1.b").cite() == "M1.b (SG13G2 Layout Rules, section 5.16)"


def test_study_values():
    rules = load_rules()
    expected = {"NW.c": 0.31, "NW.d": 0.31, "Gat.b": 0.18, "Gat.c": 0.18, "Gat.d": 0.07,
                "pSD.i": 0.30, "pSD.j": 0.30, "Cnt.a": 0.16, "Cnt.d": 0.07, "Cnt.e": 0.14,
                "M1.a": 0.16, "M1.b": 0.18, "M1.c1": 0.05, "M1.e": 0.22, "M1.e.width": 0.30,
                "V1.a": 0.19, "V1.c1": 0.05}
    assert {name: rules[name] for name in expected} == expected


# ------------------------------------------------------------------------------
# Copies
# ------------------------------------------------------------------------------

def test_replaced_changes_only_the_copy():
    rules = load_rules()
    changed = rules.replaced(Cnt_c=0.055, M1_e_width=0.31)
    assert (changed["Cnt.c"], changed["M1.e.width"]) == (0.055, 0.31)
    assert (rules["Cnt.c"], rules["M1.e.width"]) == (0.05, 0.30)
    assert changed.rule("Cnt.c").section == "8.1.2"


@pytest.mark.parametrize("value", ["0.18", -0.01, True, float("nan"), float("inf")])
def test_replaced_refuses_a_garbled_value(value):
    with pytest.raises(RuleError, match=r"rule M1\.b has value"):
        load_rules().replaced(M1_b=value)


def test_replaced_refuses_an_unknown_rule():
    with pytest.raises(RuleError, match=r"rule M9\.z is missing"):
        load_rules().replaced(M9_z=0.1)


def test_without_removes_one_rule():
    rules = load_rules()
    smaller = rules.without("M1.b")
    with pytest.raises(RuleError, match=r"sg13g2_rules\.toml: rule M1\.b is missing"):
        smaller["M1.b"]
    assert rules["M1.b"] == 0.18
    assert smaller["M1.a"] == 0.16
    assert rules.without("M9.z").names() == rules.names()


def test_traced_records_what_was_read():
    rules = load_rules()
    traced = rules.traced()
    traced["M1.a"], traced.rule("Gat.c")
    traced.replaced(Cnt_a=0.17)["Cnt.a"]
    assert traced.trace == {"M1.a", "Gat.c", "Cnt.a"}
    assert rules.trace is None


# ------------------------------------------------------------------------------
# Missing and garbled files
# ------------------------------------------------------------------------------

def test_missing_file():
    with pytest.raises(RuleError, match="rule file not found"):
        load_rules(CASES / "rules_absent.toml")


@pytest.mark.parametrize("case, message", [
    ("rules_garbled.toml", "rule M1.b has value '0.18', not a non-negative number"),
    ("rules_nosection.toml", "rule Gat.c in [rules] has no section"),
    ("rules_novalue.toml", "rule M1.a in [rules] has no value"),
    ("rules_bare.toml", "rule M1.b in [rules] has no value"),
    ("rules_bool.toml", "rule Cnt.a has value True, not a non-negative number"),
    ("rules_nan.toml", "rule Cnt.b has value nan, not a non-negative number"),
    ("rules_notable.toml", "no [rules] table"),
    ("rules_syntax.toml", "cannot be read"),
])
def test_garbled_file(case, message):
    with pytest.raises(RuleError, match=re.escape(f"{case}: {message}")):
        load_rules(CASES / case)


def test_garbled_digibnd_value_fails_only_inside_digibnd():
    case = CASES / "rules_digibnd_garbled.toml"
    assert load_rules(case, digibnd=False)["Cnt.c"] == 0.07
    with pytest.raises(RuleError, match=re.escape("rule Cnt.c has value -0.05")):
        load_rules(case, digibnd=True)
