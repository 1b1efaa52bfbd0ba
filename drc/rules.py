"""The kit's DRC rule values (rule_decks/sg13g2_tech_default.json, the file the kit's deck reads), in um.

Tests build their just-at-rule and just-past-rule cases from these numbers, never from retyped ones."""
from common import kit


def tech_json():
    return kit.drc_rules_json()


def value(name: str) -> float:
    """A rule value in um, by the deck's key: 'M1_b', 'NW_f1', 'pSD_j1', 'grid' ..."""
    return kit.drc_rule(name)


def dbu(name: str, dbu_um: float = 0.001) -> int:
    """A rule value in database units (integers, so that 'exactly at the rule' is exact)."""
    return round(value(name) / dbu_um)
