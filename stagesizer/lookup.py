"""Interpolation in a device table, refusing every point outside it.

Within one table a column is interpolated in log current (log on log where it
is positive) along each listed output voltage, and linearly between the two
output voltages that bracket the point. MOS tables are read at one of their
listed lengths only.
"""

import math

import numpy as np
from scipy.interpolate import interp1d

from stagesizer import tables


class OutsideTable(ValueError):
    """A point that the table does not cover."""


class Table:
    def __init__(self, path):
        self.path = path
        self.device, self.corner, self.columns, self.values = tables.read(path)
        self.length_column = "l_m" if "l_m" in self.columns else None

    def _column(self, name):
        if name not in self.columns:
            raise tables.TableError(f"{self.path}: no column {name}; columns: {', '.join(self.columns)}")
        return self.columns.index(name)

    def lengths(self):
        if self.length_column is None:
            return []
        return sorted(set(self.values[:, self._column(self.length_column)]))

    def _rows(self, length_m):
        if self.length_column is None:
            if length_m is not None:
                raise OutsideTable(f"{self.path}: {self.device} has no length")
            return self.values
        if length_m is None:
            raise OutsideTable(f"{self.path}: give one of the lengths {self.lengths()}")
        chosen = self.values[np.isclose(self.values[:, self._column(self.length_column)], length_m, rtol=1e-6, atol=0)]
        if len(chosen) == 0:
            raise OutsideTable(f"{self.path}: length {length_m} m is not one of {self.lengths()}")
        return chosen

    def _along(self, rows, output_v, column, current_a):
        curve = rows[np.isclose(rows[:, 1], output_v)]
        order = np.argsort(curve[:, 0])
        currents, values = curve[order, 0], curve[order, self._column(column)]
        low, high = currents[0], currents[-1]
        if not low <= current_a <= high:
            raise OutsideTable(f"{self.path}: {current_a:.4g} A is outside {low:.4g} to {high:.4g} A at {output_v} V")
        if len(currents) == 1:
            return values[0]
        # a positive column is interpolated log on log, so that a power of the current is kept exactly
        if np.all(values > 0):
            return float(np.exp(interp1d(np.log(currents), np.log(values))(math.log(current_a))))
        return float(interp1d(np.log(currents), values)(math.log(current_a)))

    def current_range(self, length_m=None):
        """The currents that every listed output voltage covers."""
        rows = self._rows(length_m)
        curves = [rows[np.isclose(rows[:, 1], output)][:, 0] for output in sorted(set(rows[:, 1]))]
        return max(curve.min() for curve in curves), min(curve.max() for curve in curves)

    def __call__(self, column, current_a, output_v, length_m=None):
        """The column's value at a current and output voltage (and length, for a MOS)."""
        if not (current_a > 0 and math.isfinite(current_a) and math.isfinite(output_v)):
            raise OutsideTable(f"{self.path}: cannot look up {current_a} A at {output_v} V")
        rows = self._rows(length_m)
        outputs = sorted(set(rows[:, 1]))
        if not outputs[0] <= output_v <= outputs[-1]:
            raise OutsideTable(f"{self.path}: {output_v} V is outside {outputs[0]} to {outputs[-1]} V")
        below = max(value for value in outputs if value <= output_v)
        above = min(value for value in outputs if value >= output_v)
        at_below = self._along(rows, below, column, current_a)
        if above == below:
            return at_below
        at_above = self._along(rows, above, column, current_a)
        return at_below + (at_above - at_below) * (output_v - below) / (above - below)


def worst(values, sense):
    """The corner whose value is least ("min") or greatest ("max"), as (corner, value)."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be min or max, not {sense!r}")
    if not values:
        raise ValueError("no corner to choose from")
    if not all(math.isfinite(value) for value in values.values()):
        raise ValueError(f"a corner has no finite value: {values}")
    pick = min if sense == "min" else max
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]
