import dataclasses

import pytest

from gewatch import kit, rules
from gewatch.rules import Rule, RuleError


@pytest.mark.parametrize("name", sorted(rules.RULES))
def test_citation_holds_value_and_name(name):
    rules.check_citation(rules.RULES[name])


def test_wrong_line_fails():
    rule = rules.RULES["poly.spacing"]
    with pytest.raises(RuleError):
        rules.check_citation(dataclasses.replace(rule, line=rule.line + 1))


def test_value_off_by_five_nanometres_fails():
    rule = rules.RULES["diff.width"]
    with pytest.raises(RuleError, match="not on"):
        rules.check_citation(dataclasses.replace(rule, value=rule.value + 0.005))


def test_klayout_value_off_by_five_nanometres_fails():
    rule = rules.RULES["npc.spacing"]
    with pytest.raises(RuleError, match="not on"):
        rules.check_citation(dataclasses.replace(rule, value=rule.value - 0.005))


def test_right_value_under_another_rule_name_fails():
    rule = rules.RULES["li.width"]
    with pytest.raises(RuleError, match="is not at"):
        rules.check_citation(dataclasses.replace(rule, label="(li.3)"))


def test_area_rule_in_square_micrometres():
    rule = rules.RULES["met1.area"]
    assert rule.unit == "um2"
    with pytest.raises(RuleError):
        rules.check_citation(dataclasses.replace(rule, unit="um"))


def test_line_beyond_end_fails():
    rule = rules.RULES["met1.width"]
    with pytest.raises(RuleError, match="beyond"):
        rules.check_citation(dataclasses.replace(rule, line=10 ** 7))


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        rules.check_citation(rules.RULES["poly.width"], root=tmp_path)


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="not set"):
        kit.magic_tech()


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError):
        kit.magic_tech(kit="nokit")


def test_unknown_source_fails():
    with pytest.raises(RuleError, match="source"):
        rules.check_citation(Rule("made.up", 0.1, "nosource", 1, "(x.1)"))


def test_garbled_citation_text_fails():
    rule = rules.RULES["poly.width"]
    text = "\n".join(["garbled"] * rule.line)
    with pytest.raises(RuleError):
        rules.check_citation(rule, text=text)


def test_unknown_rule_name_fails():
    with pytest.raises(RuleError, match="no rule"):
        rules.um("poly.nothing")


def test_contacted_pitch_from_table():
    pitch = rules.um("licon.size") + 2 * rules.um("licon.gate_spacing") + rules.um("poly.width")
    assert pitch == pytest.approx(0.42)
