# ==============================================================================
# tests/test_template.py : row height study, rail estimate and template
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

from tarn.rules import RuleError, load_rules
from tarn.template import (COMMON, KIT_ITF, KIT_LEF, RAIL_WIDTH, SIDE, STACKED, TEMPLATE, TRACKS,
                           KitMetal1, RailError, column_gap, column_stack, common_gate_gap,
                           fix_template, free_tracks, pad_to_activ, rail_clearance, rail_estimate,
                           rail_space_name, rail_term, read_kit_metal1, read_kit_pitches, report,
                           side_by_side_offset, side_by_side_pitch, stacked_contact_gap, study,
                           study_lines, study_row, study_tracks, worked_lines)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DOC = ROOT / "doc" / "template.rst"

GENERAL = load_rules(digibnd=False)
DIGITAL = load_rules(digibnd=True)

# Kit figures fixed here, so that the estimate tests do not move with the kit
KIT = KitMetal1(sheet_resistance=0.135, typical_resistance=0.110, current_density=1.0, source="test")


def rules_for(digibnd):
    return DIGITAL if digibnd else GENERAL


# ------------------------------------------------------------------------------
# Working table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rail, digibnd, column, stack, tracks, free", [
    (0.30, False, COMMON,  1.84, 5, 0),
    (0.30, False, STACKED, 2.14, 6, 1),
    (0.30, True,  COMMON,  1.80, 5, 0),
    (0.30, True,  STACKED, 2.10, 5, 0),
    (0.16, True,  COMMON,  1.68, 4, 0),
    (0.16, True,  STACKED, 1.98, 5, 0),
])
def test_working_table(rail, digibnd, column, stack, tracks, free):
    row = study_row(rules_for(digibnd), rail, column)
    assert row.stack == pytest.approx(stack, abs=1e-9)
    assert row.tracks == tracks
    assert row.free == free


def test_study_covers_every_rail_column_and_cnt_c():
    rows = study()
    assert len(rows) == 18
    assert {(row.rail_width, row.cnt_c, row.column) for row in rows} == {
        (rail, cnt_c, column) for rail in (0.16, 0.20, 0.30) for cnt_c in (0.05, 0.07)
        for column in (COMMON, STACKED, SIDE)}


def test_side_by_side_keeps_the_common_gap():
    for rules in (GENERAL, DIGITAL):
        assert column_gap(rules, SIDE) == column_gap(rules, COMMON) == pytest.approx(0.62)
        assert column_gap(rules, STACKED) == pytest.approx(0.92)


def test_side_by_side_pitch():
    assert side_by_side_offset(DIGITAL) == pytest.approx(0.395)
    assert side_by_side_pitch(DIGITAL) == pytest.approx(1.57)


def test_unknown_column_is_refused():
    with pytest.raises(ValueError, match="unknown column"):
        column_gap(DIGITAL, "diagonal")


def test_six_tracks_is_the_least_with_a_free_track():
    rows = [study_row(DIGITAL, RAIL_WIDTH, column) for column in (COMMON, STACKED)]
    assert max(row.free_at for row in rows) == 6
    assert [(row.tracks, row.free) for row in rows] == [(5, 0), (5, 0)]


# ------------------------------------------------------------------------------
# Each rule just past the value where a stack sits at its limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, at, past, rail, digibnd, column, tracks", [
    ("Cnt.c", 0.050, 0.055, 0.16, True,  COMMON,  4),
    ("Gat.c", 0.180, 0.185, 0.16, True,  COMMON,  4),
    ("Gat.b", 0.180, 0.185, 0.16, True,  COMMON,  4),
    ("Cnt.a", 0.160, 0.165, 0.16, True,  COMMON,  4),
    ("NW.c",  0.310, 0.315, 0.16, True,  COMMON,  4),
    ("NW.d",  0.310, 0.315, 0.16, True,  COMMON,  4),
    ("pSD.i", 0.320, 0.325, 0.16, True,  COMMON,  4),
    ("pSD.j", 0.320, 0.325, 0.16, True,  COMMON,  4),
    ("Cnt.e", 0.230, 0.235, 0.16, True,  COMMON,  4),
    ("M1.b",  0.180, 0.185, 0.30, True,  STACKED, 5),
    ("M1.c1", 0.050, 0.055, 0.30, True,  STACKED, 5),
    ("Gat.d", 0.070, 0.075, 0.30, True,  STACKED, 5),
    ("Cnt.d", 0.070, 0.075, 0.30, True,  STACKED, 5),
    ("Cnt.e", 0.140, 0.145, 0.30, True,  STACKED, 5),
])
def test_rule_just_past_its_limit_adds_a_track(name, at, past, rail, digibnd, column, tracks):
    key = name.replace(".", "_")
    rules = rules_for(digibnd)
    held = study_row(rules.replaced(**{key: at}), rail, column)
    assert held.stack == pytest.approx(tracks * 0.42, abs=1e-9)
    assert held.tracks == tracks
    assert study_row(rules.replaced(**{key: past}), rail, column).tracks == tracks + 1


@pytest.mark.parametrize("name, at, past", [
    ("Gat.c", 0.180, 0.185),
    ("M1.a",  0.160, 0.165),
    ("M1.b",  0.180, 0.185),
])
def test_rule_just_past_the_free_track_limit(name, at, past):
    # 0.20 um rail outside DigiBnd: 1.76 um at 5 tracks leaves exactly 0.34 um
    key = name.replace(".", "_")
    held = study_row(GENERAL.replaced(**{key: at}), 0.20, COMMON)
    assert (held.stack, held.tracks, held.free) == (pytest.approx(1.76), 5, 1)
    moved = study_row(GENERAL.replaced(**{key: past}), 0.20, COMMON)
    assert (moved.tracks, moved.free) == (5, 0)


def test_rail_width_across_m1e():
    assert rail_space_name(DIGITAL, 0.30) == "M1.b"
    assert rail_space_name(DIGITAL, 0.31) == "M1.e"
    assert rail_term(DIGITAL, 0.30) == pytest.approx(0.59)
    assert rail_term(DIGITAL, 0.31) == pytest.approx(0.155 + 0.22 + 0.05 + 0.16 + 0.05)

    held = study_row(DIGITAL, 0.30, STACKED)
    moved = study_row(DIGITAL, 0.31, STACKED)
    assert (held.stack, held.tracks) == (pytest.approx(2.10), 5)
    assert (moved.stack, moved.tracks) == (pytest.approx(2.19), 6)


def test_m1e_threshold_is_read_from_the_rules():
    wider = DIGITAL.replaced(M1_e_width=0.31)
    assert rail_space_name(wider, 0.31) == "M1.b"
    assert rail_term(wider, 0.31) == pytest.approx(0.595)
    assert rail_term(DIGITAL.replaced(M1_e=0.225), 0.31) == pytest.approx(0.64)


# ------------------------------------------------------------------------------
# Larger of two or three terms, each one winning
# ------------------------------------------------------------------------------

def test_rail_side_takes_the_metal_stack_or_the_gate_end_cap():
    assert rail_clearance(DIGITAL, 0.30) == pytest.approx(0.33)
    assert rail_clearance(DIGITAL, 0.16) == pytest.approx(0.27)
    assert rail_term(DIGITAL, 0.16) == pytest.approx(0.53)
    assert rail_term(DIGITAL.replaced(Gat_c=0.10), 0.16) == pytest.approx(0.52)


@pytest.mark.parametrize("change, gap", [
    ({}, 0.62),
    ({"pSD_i": 0.35}, 0.65),
    ({"Cnt_e": 0.25}, 0.66),
    ({"Gat_d": 0.25}, 0.80),
])
def test_common_gap_takes_the_largest_term(change, gap):
    assert common_gate_gap(DIGITAL.replaced(**change)) == pytest.approx(gap)


def test_pad_to_activ_takes_gat_d_or_cnt_e():
    assert pad_to_activ(DIGITAL.replaced(Gat_d=0.08)) == pytest.approx(0.08)
    assert pad_to_activ(DIGITAL.replaced(Cnt_e=0.16)) == pytest.approx(0.09)


def test_stacked_gap_never_under_the_common_gap():
    assert stacked_contact_gap(DIGITAL) == pytest.approx(0.92)
    assert stacked_contact_gap(DIGITAL.replaced(NW_c=0.70)) == pytest.approx(1.01)


@pytest.mark.parametrize("change, offset, pitch", [
    ({}, 0.395, 1.57),
    # the other gate's stub, Metal1 pads and Cont spacing in turn the largest
    ({"Gat_a": 0.30}, 0.48, 2 * (0.48 + 0.13 + 0.18 + 0.08)),
    ({"M1_c1": 0.24}, 0.41, 2 * (0.41 + 0.32 + 0.18 + 0.08)),
    ({"M1_c1": 0.22}, 0.395, 2 * (0.395 + 0.30 + 0.18 + 0.08)),
    ({"Cnt_b": 0.64}, 0.40, 2 * (0.40 + 0.13 + 0.18 + 0.08)),
    ({"Cnt_b": 0.62}, 0.395, 1.57),
    ({"Gat_b": 0.60}, 0.815, 2 * 0.815 + 0.30 + 0.60),
])
def test_side_by_side_takes_the_largest_term(change, offset, pitch):
    rules = DIGITAL.replaced(**change)
    assert side_by_side_offset(rules) == pytest.approx(offset)
    assert side_by_side_pitch(rules) == pytest.approx(pitch)


def test_free_tracks_count_whole_tracks_only():
    assert free_tracks(DIGITAL, 2.52 - 0.68, 6) == 2
    assert free_tracks(DIGITAL, 2.52 - 0.675, 6) == 1
    assert free_tracks(DIGITAL, 2.60, 6) == 0


# ------------------------------------------------------------------------------
# Missing and garbled rules
# ------------------------------------------------------------------------------

def read_names():
    general, digital = GENERAL.traced(), DIGITAL.traced()
    study(rule_sets=(general, digital))
    study_row(digital, 0.31, COMMON)
    fix_template(digital)
    return sorted(general.trace | digital.trace)


@pytest.mark.parametrize("name", read_names())
def test_missing_rule_is_named(name):
    rules = DIGITAL.without(name)
    with pytest.raises(RuleError, match=rf"rule {re.escape(name)} is missing"):
        study(rule_sets=(rules,), rails=(0.16, 0.30, 0.31))
        fix_template(rules)


def test_m1e_is_read_only_above_its_threshold():
    assert "M1.e" in read_names()
    assert study_row(DIGITAL.without("M1.e"), 0.30, COMMON).stack == pytest.approx(1.80)


@pytest.mark.parametrize("case, name, message", [
    ("rules_bare.toml", "M1.b", "has no kit key"),
    ("rules_nosection.toml", "Gat.c", "has no section"),
])
def test_garbled_rule_file_is_refused(case, name, message):
    with pytest.raises(RuleError, match=rf"{case}: rule {re.escape(name)} .*{message}"):
        study(rules_file=CASES / case)


def test_study_rules_are_the_kits():
    for rules in (GENERAL, DIGITAL):
        for name in read_names():
            assert rules.rule(name).source in ("sg13g2_tech_default.json", "sg13g2_tech.json"), name


# ------------------------------------------------------------------------------
# Fixed template
# ------------------------------------------------------------------------------

def test_fixed_template_numbers():
    # 2.10 um less two 0.33 um rail sides and the 0.62 um gap leaves 0.82 um,
    # which 1 : 1.5 splits into 0.33 um N and 0.49 um P
    expected = dict(tracks=5, track_pitch=0.42, height=2.10, site_width=0.48, rail_layer="Metal1",
                    rail_width=0.30, nact_bottom=0.33, nact_top=0.66, nwell_edge=0.97,
                    pact_bottom=1.28, pact_top=1.77, psd_bottom=0.97, psd_top=2.10,
                    gate_contact_y=0.97, activ_inset=0.105, poly_inset=0.09, metal1_inset=0.09,
                    metal2_inset=0.105, pin_width=0.20, pin_length=0.72,
                    free_tracks=0, split_free_tracks=0, split_nact_top=0.59, split_pact_bottom=1.51)
    for name, value in expected.items():
        assert getattr(TEMPLATE, name) == value, name
    assert (TEMPLATE.n_width_max, TEMPLATE.p_width_max) == (0.33, 0.49)
    assert (TEMPLATE.split_n_width_max, TEMPLATE.split_p_width_max) == (0.26, 0.26)
    assert fix_template(DIGITAL) == TEMPLATE


def test_six_track_template_numbers():
    # The height study still builds the six-track MUX4 and latch on these
    expected = dict(tracks=6, track_pitch=0.42, height=2.52, site_width=0.48, rail_layer="Metal1",
                    rail_width=0.30, nact_bottom=0.33, nact_top=0.83, nwell_edge=1.14,
                    pact_bottom=1.45, pact_top=2.19, psd_bottom=1.14, psd_top=2.52,
                    gate_contact_y=1.14, activ_inset=0.105, poly_inset=0.09, metal1_inset=0.09,
                    metal2_inset=0.105, pin_width=0.20, pin_length=0.72,
                    free_tracks=2, split_free_tracks=1, split_nact_top=0.71, split_pact_bottom=1.63)
    six = fix_template(DIGITAL, tracks=6)
    for name, value in expected.items():
        assert getattr(six, name) == value, name
    assert (six.n_width_max, six.p_width_max) == (0.50, 0.74)
    assert (six.split_n_width_max, six.split_p_width_max) == (0.38, 0.56)
    assert fix_template(tracks=6) == six


def test_template_agrees_with_the_study():
    assert TEMPLATE.nact_bottom == rail_clearance(DIGITAL, TEMPLATE.rail_width)
    assert round(TEMPLATE.pact_bottom - TEMPLATE.nact_top, 3) == column_gap(DIGITAL, COMMON)
    assert round(TEMPLATE.split_pact_bottom - TEMPLATE.split_nact_top, 3) == column_gap(DIGITAL, STACKED)


def test_rail_narrower_than_the_via1_landing_is_refused():
    assert fix_template(DIGITAL, rail_width=0.29).rail_width == 0.29
    with pytest.raises(RuleError, match="Via1 landing of 0.290"):
        fix_template(DIGITAL, rail_width=0.285)


def test_too_few_tracks_are_refused():
    with pytest.raises(RuleError, match="4 tracks leave no contacted N device"):
        fix_template(DIGITAL, tracks=4)


def test_split_column_at_five_tracks_sits_at_its_limit():
    # 2.10 um holds 0.26 um N and P devices, the narrowest contacted Activ
    five = fix_template(DIGITAL, tracks=5)
    assert (five.split_n_width_max, five.split_p_width_max) == (0.26, 0.26)
    assert five.split_free_tracks == 0
    past = fix_template(DIGITAL.replaced(Cnt_c=0.055), tracks=5)
    assert past.split_nact_top is None and past.split_n_width_max is None


# ------------------------------------------------------------------------------
# Rail estimate
# ------------------------------------------------------------------------------

def test_kit_values_read_where_they_lie():
    kit = read_kit_metal1()
    assert (kit.sheet_resistance, kit.typical_resistance, kit.current_density) == (0.135, 0.110, 1.0)


def test_template_rail_passes_with_the_kit():
    estimate = rail_estimate(DIGITAL).check()
    assert estimate.current == pytest.approx(0.2)
    assert estimate.drop == pytest.approx(2.25)


def test_rail_current_just_past_the_limit_fails():
    rail_estimate(DIGITAL, row_current=3.0, kit=KIT).check()
    with pytest.raises(RailError, match="above the Metal1 DC limit"):
        rail_estimate(DIGITAL, row_current=3.003, kit=KIT).check()


def test_rail_drop_just_past_the_limit_fails():
    kit = KitMetal1(0.1, 0.1, 10.0, "test")
    held = rail_estimate(DIGITAL, rail_width=0.30, row_current=1.5, vdd=1.25, drop_share=0.001, kit=kit)
    assert held.drop == pytest.approx(1.25)
    held.check()
    with pytest.raises(RailError, match="rail drop"):
        rail_estimate(DIGITAL, rail_width=0.30, row_current=1.5, vdd=1.25, drop_share=0.000999, kit=kit).check()


def test_strap_pitch_just_past_its_limit_fails():
    estimate = rail_estimate(DIGITAL, kit=KIT)
    assert estimate.pitch_limit_em == pytest.approx(150)
    rail_estimate(DIGITAL, strap_pitch=150, kit=KIT).check()
    with pytest.raises(RailError):
        rail_estimate(DIGITAL, strap_pitch=150.2, kit=KIT).check()
    loose = KitMetal1(0.135, 0.110, 100.0, "test")
    limit = rail_estimate(DIGITAL, kit=loose).pitch_limit_ir
    rail_estimate(DIGITAL, strap_pitch=limit * 0.999, kit=loose).check()
    with pytest.raises(RailError, match="rail drop"):
        rail_estimate(DIGITAL, strap_pitch=limit * 1.001, kit=loose).check()


def test_rail_estimate_refuses_a_rail_without_via1_landing():
    loose = KitMetal1(0.135, 0.110, 100.0, "test")
    rail_estimate(DIGITAL, rail_width=0.29, kit=loose).check()
    with pytest.raises(RailError, match="Via1 landing"):
        rail_estimate(DIGITAL, rail_width=0.285, kit=loose).check()


def test_rail_estimate_takes_the_larger_sheet_resistance():
    assert rail_estimate(DIGITAL, kit=KitMetal1(0.1, 0.2, 1.0, "test")).sheet_resistance == 0.2
    assert rail_estimate(DIGITAL, kit=KitMetal1(0.2, 0.1, 1.0, "test")).sheet_resistance == 0.2


@pytest.mark.parametrize("name, value", [
    ("strap_pitch", 0.0), ("row_current", -1.0), ("vdd", float("nan")), ("rail_width", 0.0),
])
def test_rail_estimate_refuses_bad_inputs(name, value):
    with pytest.raises(RuleError, match=f"rail estimate {name}"):
        rail_estimate(DIGITAL, kit=KIT, **{name: value})


def write_kit(root, lef, itf):
    for relative, text in ((KIT_LEF, lef), (KIT_ITF, itf)):
        path = root / "ihp-sg13g2" / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


LEF = """LAYER Metal1
  TYPE ROUTING ;
  #CURRENTDEN 0 ;
  RESISTANCE RPERSQ 0.2 ;
  DCCURRENTDENSITY AVERAGE 3 ; #mA/um
END Metal1
"""
ITF = "CONDUCTOR Metal1            {THICKNESS=0.420  WMIN=0.16 SMIN=0.18 RPSQ=0.150 }\n"


def test_kit_files_are_parsed(tmp_path):
    write_kit(tmp_path, LEF, ITF)
    kit = read_kit_metal1(tmp_path)
    assert (kit.sheet_resistance, kit.typical_resistance, kit.current_density) == (0.2, 0.15, 3.0)


def test_wrong_kit_is_refused():
    with pytest.raises(RuleError, match="nokit.*kit file not found"):
        read_kit_metal1(kit="nokit")
    with pytest.raises(RuleError, match="nokit.*kit file not found"):
        read_kit_pitches(kit="nokit")


PITCHES = """LAYER Metal1
  TYPE\t\tROUTING ;
  PITCH\t\t0.42 ;
END Metal1

LAYER Metal2
  TYPE\t\tROUTING ;
  PITCH\t\t0.48 ;
END Metal2
"""


def test_pitches_are_read_from_the_kit(tmp_path):
    write_kit(tmp_path, PITCHES, ITF)
    assert read_kit_pitches(tmp_path) == (0.42, 0.48)
    assert (TEMPLATE.track_pitch, TEMPLATE.site_width) == read_kit_pitches()


@pytest.mark.parametrize("lef, message", [
    (PITCHES.replace("0.48", "-0.48"), "LAYER Metal2 PITCH is '-0.48', not a positive number"),
    (PITCHES.replace("  PITCH\t\t0.42 ;\n", ""), "LAYER Metal1 has no PITCH"),
    (PITCHES.replace("0.42", "x0.42"), "LAYER Metal1 PITCH is 'x0.42', not a number"),
])
def test_garbled_pitch_is_refused(tmp_path, lef, message):
    write_kit(tmp_path, lef, ITF)
    with pytest.raises(RuleError, match=re.escape(message)):
        read_kit_pitches(tmp_path)


@pytest.mark.parametrize("lef, itf, message", [
    (LEF.replace("  DCCURRENTDENSITY AVERAGE 3 ; #mA/um\n", ""), ITF, "LAYER Metal1 has no DCCURRENTDENSITY AVERAGE"),
    (LEF.replace("RPERSQ 0.2", "RPERSQ abc"), ITF, "LAYER Metal1 RESISTANCE RPERSQ is 'abc', not a number"),
    (LEF.replace("AVERAGE 3", "AVERAGE 0"), ITF, "not a positive number"),
    (LEF.replace("Metal1", "Metal9"), ITF, "no LAYER Metal1"),
    (LEF, ITF.replace("RPSQ", "RPS"), "CONDUCTOR Metal1 has no RPSQ"),
])
def test_garbled_kit_file_is_refused(tmp_path, lef, itf, message):
    write_kit(tmp_path, lef, itf)
    with pytest.raises(RuleError, match=re.escape(message)):
        read_kit_metal1(tmp_path)


# ------------------------------------------------------------------------------
# Report and datasheet
# ------------------------------------------------------------------------------

def doc_lines():
    return [line.strip() for line in DOC.read_text().splitlines()]


def contains(lines, block):
    block = [line.strip() for line in block]
    return any(lines[index:index + len(block)] == block for index in range(len(lines)))


def test_worked_stack_in_the_doc_adds_up():
    text = DOC.read_text()
    match = re.search(r"Stack\s+((?:[\d.]+ \+ )+[\d.]+) = ([\d.]+) um", text)
    assert match, "no worked stack line in doc/template.rst"
    terms = [float(term) for term in match.group(1).split(" + ")]
    assert sum(terms) == pytest.approx(float(match.group(2)), abs=1e-9)
    assert float(match.group(2)) == column_stack(DIGITAL, RAIL_WIDTH, COMMON)

    side = re.search(r"0\.15 \+ 0\.18 \+ 0\.05 \+ 0\.16 \+ 0\.05 = ([\d.]+) um", text)
    assert side and float(side.group(1)) == rail_term(DIGITAL, RAIL_WIDTH) == terms[0]


def test_doc_holds_the_printed_study():
    lines = doc_lines()
    assert contains(lines, study_lines(study()))
    assert contains(lines, worked_lines(DIGITAL))
    assert contains(lines, worked_lines(DIGITAL, column=STACKED))


def test_report_cites_every_rule_it_reads():
    text = report()
    for name in ("Cnt.c", "M1.b", "M1.c1", "Gat.c", "Gat.b", "NW.c", "NW.d", "pSD.i", "pSD.j",
                 "Cnt.e", "Gat.d", "Cnt.d", "V1.a", "V1.c1", "M1.e.width"):
        assert re.search(rf"^  {re.escape(name)} +[\d.]+ +[\d.]+ ", text, re.M), name
    assert "8.1.2" in text and "5.14" in text


def test_command_prints_the_study():
    done = subprocess.run([sys.executable, "-m", "tarn.template"], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout == report()


# ------------------------------------------------------------------------------
# Track count of a study build
# ------------------------------------------------------------------------------

def test_study_tracks_default_to_the_library():
    assert study_tracks({}) == TRACKS == TEMPLATE.tracks
    assert study_tracks({"TARN_TRACKS": ""}) == TRACKS
    assert study_tracks({"TARN_TRACKS": "5"}) == 5


@pytest.mark.parametrize("text", ["five", "0", "-5", "5.5", " 5"])
def test_study_tracks_refuse_a_garbled_count(text):
    with pytest.raises(RuleError, match=re.escape(f"TARN_TRACKS is {text!r}, not a whole number of tracks")):
        study_tracks({"TARN_TRACKS": text})


def test_five_track_template():
    five = fix_template(tracks=5)
    assert five.height == pytest.approx(2.10)
    assert five.free_tracks == five.split_free_tracks == 0
