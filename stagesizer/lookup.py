"""Interpolation in a device table, refusing every point outside it.

Within one table a column is interpolated in log current (log on log where it
is positive) along each listed output voltage, and linearly between the two
output voltages that bracket the point. MOS tables are read at one of their
listed lengths only.
"""

import bisect
import math

import numpy as np

from stagesizer import kit, tables, units


class OutsideTable(ValueError):
    """A point that the table does not cover."""


class Table:
    def __init__(self, path):
        self.path = path
        self.device, self.corner, self.columns, self.values = tables.read(path)
        self.length_column = "l_m" if "l_m" in self.columns else None
        # the first two columns are the current and the output voltage (ic_a, vce_v or id_a, vds_v)
        self.current_column, self.output_column = self.columns[0], self.columns[1]
        self._curves = {}

    def column(self, name, rows=None):
        """One column of the table (or of the given rows) by its name."""
        return (self.values if rows is None else rows)[:, self._column(name)]

    def outputs(self):
        return sorted(set(self.column(self.output_column)))

    def _column(self, name):
        if name not in self.columns:
            raise tables.TableError(f"{self.path}: no column {name}; columns: {', '.join(self.columns)}")
        return self.columns.index(name)

    def lengths(self):
        if self.length_column is None:
            return []
        return sorted(set(self.column(self.length_column)))

    def _rows(self, length_m):
        if self.length_column is None:
            if length_m is not None:
                raise OutsideTable(f"{self.path}: {self.device} has no length")
            return self.values
        if length_m is None:
            raise OutsideTable(f"{self.path}: give one of the lengths {_listed(self.lengths(), 'm')}")
        chosen = self.values[np.isclose(self.column(self.length_column), length_m, rtol=1e-6, atol=0)]
        if len(chosen) == 0:
            raise OutsideTable(f"{self.path}: length {_si(length_m, 'm')} is not one of {_listed(self.lengths(), 'm')}")
        return chosen

    def _curve(self, length_m, column):
        """Per output voltage: log currents, the column's values (log where all are positive), and whether log."""
        key = (length_m, column)
        if key not in self._curves:
            rows = self._rows(length_m)
            outputs = self.column(self.output_column, rows)
            curves = {}
            for output in sorted(set(outputs)):
                curve = rows[np.isclose(outputs, output)]
                currents = self.column(self.current_column, curve)
                order = np.argsort(currents)
                values = self.column(column, curve)[order]
                # a positive column is interpolated log on log, so that a power of the current is kept exactly
                logged = bool(np.all(values > 0))
                curves[float(output)] = ([math.log(value) for value in currents[order]], currents[order],
                                         [math.log(value) if logged else float(value) for value in values], logged)
            self._curves[key] = (sorted(curves), curves)
        return self._curves[key]

    def _along(self, curves, output_v, current_a):
        log_currents, currents, values, logged = curves[output_v]
        if not currents[0] <= current_a <= currents[-1]:
            raise OutsideTable(f"{self.path}: {_si(current_a, 'A')} is outside {_si(currents[0], 'A')} to"
                               f" {_si(currents[-1], 'A')} at {_si(output_v, 'V')}")
        if len(values) == 1:
            value = values[0]
        else:
            position = min(max(bisect.bisect_right(log_currents, math.log(current_a)), 1), len(values) - 1)
            left, right = log_currents[position - 1], log_currents[position]
            share = (math.log(current_a) - left) / (right - left)
            value = values[position - 1] + share * (values[position] - values[position - 1])
        return math.exp(value) if logged else value

    def current_range(self, length_m=None):
        """The currents that every listed output voltage covers."""
        rows = self._rows(length_m)
        outputs = self.column(self.output_column, rows)
        curves = [self.column(self.current_column, rows[np.isclose(outputs, output)]) for output in sorted(set(outputs))]
        return float(max(curve.min() for curve in curves)), float(min(curve.max() for curve in curves))

    def __call__(self, column, current_a, output_v, length_m=None):
        """The column's value at a current and output voltage (and length, for a MOS)."""
        if not (current_a > 0 and math.isfinite(current_a) and math.isfinite(output_v)):
            raise OutsideTable(f"{self.path}: cannot look up {float(current_a)!r} A at {float(output_v)!r} V")
        if (length_m, column) not in self._curves:
            self._column(column)
        outputs, curves = self._curve(length_m, column)
        if not outputs[0] <= output_v <= outputs[-1]:
            raise OutsideTable(f"{self.path}: {_si(output_v, 'V')} is outside {_si(outputs[0], 'V')} to {_si(outputs[-1], 'V')}")
        position = bisect.bisect_left(outputs, output_v)
        above = outputs[position]
        below = above if above == output_v else outputs[position - 1]
        at_below = self._along(curves, below, current_a)
        if above == below:
            return at_below
        at_above = self._along(curves, above, current_a)
        return at_below + (at_above - at_below) * (output_v - below) / (above - below)


def _si(value, unit):
    return units.format(float(value), unit, digits=4)


def _listed(values, unit):
    return ", ".join(_si(value, unit) for value in values)


def _corner_order(name):
    """Corners in the order the specification lists them, then any other name alphabetically."""
    order = list(kit.CORNERS)
    return (order.index(name), "") if name in order else (len(order), name)


def worst(values, sense):
    """The corner whose value is least ("min") or greatest ("max"), as (corner, value).

    Where corners tie, the one listed first in the specification's order wins,
    so the answer does not depend on the order the values were given in.
    """
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be min or max, not {sense!r}")
    if not values:
        raise ValueError("no corner to choose from")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values.values()):
        raise ValueError(f"a corner has no finite value: {', '.join(f'{name} {value!r}' for name, value in values.items())}")
    sign = 1 if sense == "min" else -1
    corner = min(values, key=lambda name: (sign * values[name], _corner_order(name)))
    return corner, values[corner]
