"""SI values in and out: "0.3p", "5G", "1.2k", "10meg", "3.5 GHz".

Prefixes follow engineering use, so "m" is milli and "M" or "meg" is mega. A
value that does not read cleanly is an error, never a zero.
"""

import math
import re

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

PREFIXES = {
    "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "µ": 1e-6, "m": 1e-3,
    "": 1.0, "k": 1e3, "meg": 1e6, "M": 1e6, "G": 1e9, "T": 1e12,
}
UNITS = ("Hz", "F", "A", "V", "W", "s", "ohm", "Ohm", "b/s", "bps")
VALUE = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[afpnuµmkMGT]?)\s*(" +
                   "|".join(re.escape(unit) for unit in UNITS) + r")?\s*$")


class UnitError(ValueError):
    """A value that cannot be read."""


def parse(text, unit=None):
    """A float from an SI string; when unit is given, a unit written after the prefix must be that one."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        value = float(text)
    else:
        if not isinstance(text, str):
            raise UnitError(f"{text!r} is not a value")
        found = VALUE.match(text)
        if not found:
            raise UnitError(f"cannot read {text!r} as a value")
        number, prefix, written = found.groups()
        if unit is not None and written is not None and written.lower() != unit.lower():
            raise UnitError(f"{text!r} is not in {unit}")
        value = float(number) * PREFIXES[prefix]
    if not math.isfinite(value):
        raise UnitError(f"{text!r} is not finite")
    return value


def format(value, unit="", digits=3):
    """An SI string with an engineering prefix: format(3e-13, "F") gives "300 fF"."""
    if not math.isfinite(value):
        raise UnitError(f"{value!r} is not finite")
    if value == 0:
        return f"0 {unit}".strip()
    value = float(f"{value:.{digits}g}")
    exponent = min(12, max(-18, 3 * math.floor(math.log10(abs(value)) / 3)))
    prefix = {-18: "a", -15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G", 12: "T"}[exponent]
    scaled = value / 10 ** exponent
    return f"{scaled:.{digits}g} {prefix}{unit}".strip()


def thermal_voltage(temp_c):
    """kT/q at a temperature in C."""
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE
