# Rule table against the kit
from pathlib import Path

import pytest

from swingport import rules

CASES = Path(__file__).parent / "cases" / "rules"


@pytest.fixture(scope="module")
def drc_dir():
    return rules.kit_drc_dir()


def test_table_matches_kit(drc_dir):
    table = rules.load()
    print(f"comparing {len(table)} rules with the kit")
    assert len(table) > 0
    problems = rules.compare_with_kit(table, drc_dir)
    assert problems == [], "\n".join(problems)


def test_every_name_is_a_deck_output(drc_dir):
    outputs = rules.deck_rules(drc_dir)
    unknown = [name for name in rules.load() if name not in outputs]
    assert unknown == []


def test_templated_deck_names_expand(drc_dir):
    outputs = rules.deck_rules(drc_dir)
    for name in ("M2.a", "M5.b", "V2.a", "V4.b"):
        assert name in outputs
    assert "M6.a" not in outputs
    assert "V5.a" not in outputs


def test_kit_key_of_metal_and_via_rules():
    keys = {"Gat_a", "Mn_b", "Vn_c", "Cnt_c_sram", "M1_b", "V1_c"}
    assert rules.kit_key("Gat.a", keys) == "Gat_a"
    assert rules.kit_key("M3.b", keys) == "Mn_b"
    assert rules.kit_key("M1.b", keys) == "M1_b"
    assert rules.kit_key("V2.c", keys) == "Vn_c"
    assert rules.kit_key("V1.c", keys) == "V1_c"
    assert rules.kit_key("Cnt.c.SRAM", keys) == "Cnt_c_sram"
    assert rules.kit_key("Gat.z", keys) is None


def test_changed_value_fails(drc_dir):
    problems = rules.compare_with_kit(rules.load(CASES / "changed_value.toml"), drc_dir)
    print("\n".join(problems))
    assert any(line.startswith("Gat.a:") for line in problems)


def test_changed_value_fails_both_ways(drc_dir, tmp_path):
    for value in (0.125, 0.135):
        path = tmp_path / "table.toml"
        path.write_text(f'"Gat.a" = {value}\n')
        assert rules.compare_with_kit(rules.load(path), drc_dir) != []


def test_unknown_name_fails(drc_dir):
    problems = rules.compare_with_kit(rules.load(CASES / "unknown_name.toml"), drc_dir)
    assert problems == ["Gat.z: the kit's deck outputs no rule of this name"]


def test_missing_rule_fails():
    table = rules.load(CASES / "missing_rule.toml")
    with pytest.raises(rules.RuleError, match=r"'Cnt.a' is missing"):
        table.um("Cnt.a")
    with pytest.raises(rules.RuleError, match=r"rules missing: Cnt.a"):
        table.require(["Act.a", "Cnt.a"])


@pytest.mark.parametrize("case, message", [
    ("garbled.toml", "not a valid rule table"),
    ("unquoted_name.toml", "quote rule names"),
    ("text_value.toml", "not a number"),
    ("no_such_file.toml", "cannot read rule table"),
])
def test_bad_table_fails(case, message):
    with pytest.raises(rules.RuleError, match=message):
        rules.load(CASES / case)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(rules.RuleError, match="kit DRC deck not found"):
        rules.kit_drc_dir()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(rules.RuleError, match="PDK_ROOT is not set"):
        rules.kit_drc_dir()


def test_nm_rounds_to_grid():
    table = rules.load()
    assert table.nm("Gat.a") == 130
    assert table.nm("M2.c") == 5
