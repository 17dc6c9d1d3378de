# ==============================================================================
# tests/test_rules.py : SG13G2 rule values and layers read from the kit
# ==============================================================================

import json
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from tarn import layers
from tarn.rules import RULES_FILE, RuleError, kit_root, load_rules

CASES = Path(__file__).resolve().parent / "cases"
TABLE = tomllib.loads(RULES_FILE.read_text())
SMALL = CASES / "rules_small.toml"


def fake_kit(root, deck="kit_deck_good.json", pcell="kit_pcell_good.json",
             lyp="kit_layers_good.lyp", lyt="kit_tech_good.lyt"):
    """A kit root whose files are the named cases, at the kit's own paths."""
    relatives = [source["file"] for source in TABLE["sources"].values()]
    relatives += [layers.LAYER_TABLE, layers.TECHNOLOGY]
    for relative, case in zip(relatives, (deck, pcell, lyp, lyt)):
        if case is None:
            continue
        path = root / "ihp-sg13g2" / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, path)
    return root


# ------------------------------------------------------------------------------
# Values from the kit
# ------------------------------------------------------------------------------

def test_every_rule_of_the_table_is_in_the_kit_file():
    for where in ("rules", "digibnd"):
        for name, entry in TABLE[where].items():
            source = TABLE["sources"][entry.get("source", "deck")]
            path = kit_root() / source["file"]
            values = json.loads(path.read_text())[source["table"]]
            assert entry["key"] in values, f"{name} ({entry['key']}) not in {path.name}"


def test_table_holds_no_values():
    for where in ("rules", "digibnd"):
        for name, entry in TABLE[where].items():
            assert set(entry) <= {"key", "section", "text", "source"}, name


def test_digibnd_value_replaces_the_general_one():
    assert load_rules(digibnd=True)["Cnt.c"] == 0.05
    assert load_rules(digibnd=False)["Cnt.c"] == 0.07
    assert load_rules(digibnd=True).rule("Cnt.c").section == "8.1.2"
    assert load_rules(digibnd=True).rule("Cnt.c").key == "Cnt_c_digibnd"
    assert load_rules(digibnd=False).rule("Cnt.c").section == "5.14"


def test_every_rule_has_a_section_and_text():
    for table in ("rules", "digibnd"):
        for name, entry in TABLE[table].items():
            assert entry["section"] and entry["text"], name


def test_cite_names_title_and_section():
    assert load_rules().rule("M1.b").cite() == "M1.b (SG13G2 Layout Rules, section 5.16)"


def test_study_values():
    rules = load_rules()
    expected = {"NW.c": 0.31, "NW.d": 0.31, "Gat.b": 0.18, "Gat.c": 0.18, "Gat.d": 0.07,
                "pSD.i": 0.30, "pSD.j": 0.30, "Cnt.a": 0.16, "Cnt.d": 0.07, "Cnt.e": 0.14,
                "M1.a": 0.16, "M1.b": 0.18, "M1.c1": 0.05, "M1.e": 0.22, "M1.e.width": 0.30,
                "V1.a": 0.19, "V1.c1": 0.05, "Mn.c1": 0.05, "grid": 0.005}
    assert {name: rules[name] for name in expected} == expected


def test_rules_name_the_file_they_came_from():
    rules = load_rules()
    assert rules.rule("M1.b").source == "sg13g2_tech_default.json"
    assert rules.rule("Mn.c1").source == "sg13g2_tech.json"
    assert rules.rule("M1.e.width").key == "M1_e_w"


def test_small_table_from_a_kit_of_cases(tmp_path):
    rules = load_rules(SMALL, pdk_root=fake_kit(tmp_path))
    assert (rules["M1.a"], rules["M1.b"], rules["Cnt.c"], rules["Mn.c1"]) == (0.16, 0.18, 0.05, 0.05)
    assert load_rules(SMALL, digibnd=False, pdk_root=tmp_path)["Cnt.c"] == 0.07


def test_zero_is_a_value(tmp_path):
    assert load_rules(SMALL, pdk_root=fake_kit(tmp_path, deck="kit_deck_zero.json"))["M1.b"] == 0.0


# ------------------------------------------------------------------------------
# Missing and garbled kit files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck, message", [
    ("kit_deck_text.json", "sg13g2_tech_default.json: rule M1.b (M1_b) has value '0.18', not a non-negative number"),
    ("kit_deck_nan.json", "sg13g2_tech_default.json: rule M1.b (M1_b) has value nan, not a non-negative number"),
    ("kit_deck_negative.json", "sg13g2_tech_default.json: rule M1.b (M1_b) has value -0.18, not a non-negative number"),
    ("kit_deck_bool.json", "sg13g2_tech_default.json: rule M1.b (M1_b) has value True, not a non-negative number"),
    ("kit_deck_missing.json", "sg13g2_tech_default.json: rule M1.b (M1_b) is missing from the kit's file"),
    ("kit_deck_syntax.json", "sg13g2_tech_default.json: cannot be read"),
    ("kit_deck_notable.json", "sg13g2_tech_default.json: no drc_rules table"),
])
def test_garbled_kit_value_is_refused(tmp_path, deck, message):
    with pytest.raises(RuleError, match=re.escape(message)):
        load_rules(SMALL, pdk_root=fake_kit(tmp_path, deck=deck))


def test_rule_missing_from_the_pcell_file(tmp_path):
    with pytest.raises(RuleError, match=re.escape("sg13g2_tech.json: rule Mn.c1 (Mn_c1) is missing")):
        load_rules(SMALL, pdk_root=fake_kit(tmp_path, pcell="kit_pcell_missing.json"))


def test_garbled_digibnd_value_fails_only_inside_digibnd(tmp_path):
    root = fake_kit(tmp_path, deck="kit_deck_digibnd_negative.json")
    assert load_rules(SMALL, digibnd=False, pdk_root=root)["Cnt.c"] == 0.07
    with pytest.raises(RuleError, match=re.escape("rule Cnt.c (Cnt_c_digibnd) has value -0.05")):
        load_rules(SMALL, digibnd=True, pdk_root=root)


@pytest.mark.parametrize("missing", ["deck", "pcell"])
def test_missing_kit_file(tmp_path, missing):
    root = fake_kit(tmp_path, **{missing: None})
    with pytest.raises(RuleError, match="kit file not found"):
        load_rules(SMALL, pdk_root=root)


def test_wrong_kit_is_refused():
    with pytest.raises(RuleError, match="nokit.*kit file not found"):
        load_rules(kit="nokit")


def test_empty_kit_root_is_refused(tmp_path):
    with pytest.raises(RuleError, match="kit file not found"):
        load_rules(pdk_root=tmp_path)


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
# Missing and garbled rule tables
# ------------------------------------------------------------------------------

def test_missing_table():
    with pytest.raises(RuleError, match="rule file not found"):
        load_rules(CASES / "rules_absent.toml")


@pytest.mark.parametrize("case, message", [
    ("rules_nosection.toml", "rule Gat.c in [rules] has no section"),
    ("rules_nokey.toml", "rule M1.a in [rules] has no kit key"),
    ("rules_bare.toml", "rule M1.b in [rules] has no kit key"),
    ("rules_badsource.toml", "rule M1.a in [rules] names the unknown source 'lvs'"),
    ("rules_nosources.toml", "no [sources] table"),
    ("rules_notable.toml", "no [rules] table"),
    ("rules_syntax.toml", "cannot be read"),
])
def test_garbled_table(case, message):
    with pytest.raises(RuleError, match=re.escape(f"{case}: {message}")):
        load_rules(CASES / case)


def test_key_that_no_kit_file_holds():
    with pytest.raises(RuleError, match=re.escape("rule M1.z (M1_z) is missing from the kit's file")):
        load_rules(CASES / "rules_nokitkey.toml")


# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

def test_library_layers_are_the_kits():
    assert layers.METAL1 == layers.read_layer_table()["Metal1.drawing"]
    assert layers.BOUNDARY == layers.read_layer_table()["prBoundary.boundary"]
    assert layers.DBU == 0.001


def test_layers_from_a_kit_of_cases(tmp_path):
    found = layers.library_layers(pdk_root=fake_kit(tmp_path))
    assert (found["METAL1_PIN"], found["DIGIBND"], found["BOUNDARY"]) == ((8, 2), (16, 0), (189, 4))
    assert layers.read_dbu(pdk_root=tmp_path) == 0.001


@pytest.mark.parametrize("lyp, message", [
    ("kit_layers_missing.lyp", "sg13g2.lyp: no layer DigiBnd.drawing"),
    ("kit_layers_garbled.lyp", "sg13g2.lyp: layer Metal1.pin has the source '8-2', not LAYER/DATATYPE"),
    ("kit_layers_syntax.lyp", "sg13g2.lyp: cannot be read"),
    (None, "kit file not found"),
])
def test_garbled_layer_table_is_refused(tmp_path, lyp, message):
    with pytest.raises(RuleError, match=re.escape(message)):
        layers.library_layers(pdk_root=fake_kit(tmp_path, lyp=lyp))


@pytest.mark.parametrize("lyt, message", [
    ("kit_tech_text.lyt", "sg13g2.lyt: dbu is 'one nm', not a number"),
    ("kit_tech_nodbu.lyt", "sg13g2.lyt: dbu is None, not a number"),
    (None, "kit file not found"),
])
def test_garbled_technology_is_refused(tmp_path, lyt, message):
    with pytest.raises(RuleError, match=re.escape(message)):
        layers.read_dbu(pdk_root=fake_kit(tmp_path, lyt=lyt))


def test_wrong_kit_has_no_layers():
    with pytest.raises(RuleError, match="nokit.*kit file not found"):
        layers.library_layers(kit="nokit")
