"""Reads the DC current table (designs/tia_pair/currents.toml) that the router and the current check use."""

import math
import tomllib
from pathlib import Path


class TableError(ValueError):
    """A current table that is missing, garbled or incomplete."""


def load_table(path):
    """{key: amps} of a current table; a missing or garbled file, section, value or dummy key fails."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as problem:
        raise TableError(f"cannot read the current table {path}: {problem}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise TableError(f"the current table {path} is not TOML: {problem}") from None
    currents = data.get("current")
    if not isinstance(currents, dict):
        raise TableError(f"the current table {path} has no [current] table")
    found = {}
    for key, value in currents.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"the current table {path}: {key} = {value!r} is not a number")
        if value < 0:
            raise TableError(f"the current table {path}: {key} = {value!r} is negative")
        found[key] = float(value)
    if "dummy" not in found:
        raise TableError(f"the current table {path} has no key dummy")
    return found
