import math

import pytest

from stagesizer import units


@pytest.mark.parametrize("text, value", [
    ("0.3p", 0.3e-12), ("5G", 5e9), ("1.2k", 1.2e3), ("10meg", 10e6), ("2M", 2e6), ("1m", 1e-3),
    ("3.5 GHz", 3.5e9), ("0.3pF", 0.3e-12), ("-4.7e-3", -4.7e-3), (".5u", 0.5e-6), (7, 7.0),
])
def test_values_read(text, value):
    assert units.parse(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1x", "5 GHzz", "1e999", "nan", "p", "1..2", None, True, [1], math.inf])
def test_unreadable_values_fail(text):
    with pytest.raises(units.UnitError):
        units.parse(text)


def test_a_written_unit_must_be_the_one_asked_for():
    assert units.parse("0.3pF", "F") == pytest.approx(0.3e-12)
    assert units.parse("0.3p", "F") == pytest.approx(0.3e-12)
    with pytest.raises(units.UnitError, match="not in F"):
        units.parse("0.3pA", "F")


@pytest.mark.parametrize("value, unit, text", [
    (3e-13, "F", "300 fF"), (5e9, "Hz", "5 GHz"), (1200, "ohm", "1.2 kohm"), (0.02, "W", "20 mW"),
    (0, "V", "0 V"), (-2.5e-6, "A", "-2.5 uA"), (999.9, "ohm", "1 kohm"), (1e-19, "F", "0.1 aF"),
])
def test_values_written(value, unit, text):
    assert units.format(value, unit) == text


def test_written_values_read_back():
    for value in (3e-13, 5e9, 1234.5, 4.2e-7):
        assert units.parse(units.format(value, "", digits=6)) == pytest.approx(value, rel=1e-5)


def test_infinite_value_cannot_be_written():
    with pytest.raises(units.UnitError):
        units.format(math.inf)
