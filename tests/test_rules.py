"""Anvek's rule values against the kit's."""
import json

import pytest

import kit
from anvek.rules import GRID, RULES


@pytest.mark.parametrize("rule", sorted(RULES))
def test_rule_as_in_kit(rule):
    assert RULES[rule] == pytest.approx(kit.rule_value(rule), abs=1e-9)


def test_grid_as_in_kit():
    assert GRID == kit.read_rules_json(kit.RULES_JSON)["grid"]


def test_deck_fallback():
    # LU.d1 from the deck
    assert "LU_d1" not in kit.read_rules_json(kit.RULES_JSON)
    assert kit.deck_value(kit.MAXIMAL_DRC, "LU.d1") == 6.0


def test_reader_missing_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit.rule_value("Act.a", json_path=tmp_path / "nokit.json")
    with pytest.raises(FileNotFoundError):
        kit.rule_value("LU.d1", deck_path=tmp_path / "nokit.drc")


def test_reader_missing_rule():
    with pytest.raises(KeyError):
        kit.rule_value("Nokit.a")


def test_reader_garbled(tmp_path):
    values = tmp_path / "rules.json"
    values.write_text('{"drc_rules": {"Act_a": 0.15,')
    with pytest.raises(ValueError):
        kit.read_rules_json(values)
    values.write_text(json.dumps({"rules": {"Act_a": 0.15}}))
    with pytest.raises(ValueError):
        kit.read_rules_json(values)
    deck = tmp_path / "deck.drc"
    deck.write_text('end.().output("LU.d1", "Max. extension of a substrate tie beyond Cont")\n')
    with pytest.raises(ValueError):
        kit.deck_value(deck, "LU.d1")
    deck.write_text('output("LU.d1", "x = 6.00")\noutput("LU.d1", "x = 5.00")\n')
    with pytest.raises(ValueError):
        kit.deck_value(deck, "LU.d1")
