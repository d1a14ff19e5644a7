import pytest

from talshift.rules import RuleError, Rules


def test_kit_values():
    rules = Rules()
    assert rules["NW_b1"] == 1.8
    assert rules["TGO_a"] == 0.27
    assert rules["Gat_a3"] == 0.45


def test_missing_rule_named():
    with pytest.raises(RuleError, match="NW_zz"):
        Rules("tests/cases/rules_small.json")["NW_zz"]


def test_garbled_deck():
    with pytest.raises(RuleError):
        Rules("tests/cases/rules_garbled.json")


def test_missing_deck(tmp_path):
    with pytest.raises(RuleError, match="not found"):
        Rules(tmp_path / "none.json")
