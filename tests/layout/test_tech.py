import math

import pytest

from layout import tech


def test_grid_values_pass_and_off_grid_fails():
    assert tech.nm(0.45) == 450
    assert tech.nm("1.005") == 1005
    with pytest.raises(tech.RuleError, match="grid"):
        tech.nm(0.452)


@pytest.mark.parametrize("garbled", ["abc", None, "", math.inf, math.nan, [1]])
def test_garbled_lengths_fail(garbled):
    with pytest.raises(tech.RuleError):
        tech.nm(garbled)


def test_minimum_at_the_rule_passes_and_one_step_under_fails():
    assert tech.at_least(0.45, "Gat.a3", "l") == 450
    with pytest.raises(tech.RuleError, match="Gat.a3"):
        tech.at_least(0.445, "Gat.a3", "l")


def test_unknown_rule_and_layer_fail():
    with pytest.raises(tech.RuleError):
        tech.rule("Gat.zz")
    with pytest.raises(tech.RuleError):
        tech.layer("Metal9")


def test_other_kit_is_refused():
    tech.require_kit("ihp-sg13g2")
    with pytest.raises(tech.RuleError, match="nokit"):
        tech.require_kit("nokit")


def test_rule_values_round_up_to_the_grid():
    assert tech.GRID_NM == 5
    assert tech.rule_nm("Cnt.a") == 160
    assert tech.rule_nm("Vn.c") == 5
    assert tech.rule_nm("TV1.d") == 420
