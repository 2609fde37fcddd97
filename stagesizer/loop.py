"""The sizing loop: a topology's steps repeated until every variable moves by less than 1 %.

Each pass runs the topology's steps on the device tables (and, when one is
given, on what a re-extraction reads back from a simulation of the trial
sizes), moves every continuous variable part of the way to its new value, and
records the variables and the reason for each. Unit counts are taken as
proposed, up or down; a count whose proposal returns to a value it left is
held at the largest value of that cycle for the rest of the run, so that two
counts cannot take turns for ever, and the outcome says which pass held it.
"""

import math
import time
from dataclasses import dataclass, field, replace

ITERATIONS = 20
SETTLED = 0.01
RELAX = 0.5


class LoopError(RuntimeError):
    """The loop stopped without sizes: no convergence, a point outside a table, or a row no size meets."""


@dataclass
class Outcome:
    design: object
    voltages: object
    reasons: dict
    history: list = field(default_factory=list)
    iterations: int = 0
    seconds: float = 0.0
    # {count: (value held, pass that held it, the values it cycled through)}
    held: dict = field(default_factory=dict)


def moved(old, new):
    """The largest relative move between two sets of variables, and the names that moved by 1 % or more."""
    names, largest = [], 0.0
    for name, value in new.items():
        before = old.get(name)
        if before is None:
            continue
        scale = max(abs(before), abs(value), 1e-30)
        change = abs(value - before) / scale
        largest = max(largest, change)
        if change >= SETTLED:
            names.append(name)
    return largest, names


def relax(old, new, fraction=RELAX):
    """Each continuous value moved part of the way from old to new; whole numbers are taken as they are."""
    if isinstance(new, int) or isinstance(old, int):
        return new
    return old + fraction * (new - old)


def cycle(proposals):
    """The values a whole number has cycled through when its last proposal returns to one it left; else None."""
    last = proposals[-1]
    if len(proposals) < 3 or last == proposals[-2] or last not in proposals[:-2]:
        return None
    start = len(proposals) - 2 - proposals[-2::-1].index(last)
    return tuple(proposals[start:])


def run(topology, design, voltages, targets, root=".", progress=print, iterations=None, extract=None):
    """Repeats topology.iterate until every variable moves by less than 1 %; raises LoopError otherwise.

    With an extract (a re-extraction from a simulation of the trial), the loop
    first settles on the tables alone and then runs every further pass with
    the read-back until it settles again.
    """
    iterations = ITERATIONS if iterations is None else iterations
    start = time.monotonic()
    history = [topology.variables(design, voltages)]
    counts = [name for name, value in history[0].items() if isinstance(value, int) and not isinstance(value, bool)]
    proposals = {name: [] for name in counts}
    held = {}
    reasons = {}
    reading = False
    for count in range(1, iterations + 1):
        proposed, proposed_voltages, reasons = topology.iterate(design, voltages, targets, root)
        wanted = topology.variables(proposed, proposed_voltages)
        for name in counts:
            proposals[name].append(wanted[name])
            values = cycle(proposals[name])
            if name not in held and values:
                held[name] = (max(values), count, values)
                progress(f"  {name} held at {max(values)}: its proposals went {' to '.join(map(str, values))}")
        design, voltages = topology.blend(design, voltages, proposed, proposed_voltages, relax,
                                          {name: value for name, (value, _, _) in held.items()})
        if reading:
            design = extract(design)
        now = topology.variables(design, voltages)
        largest, names = moved(history[-1], now)
        history.append(now)
        progress(f"iteration {count}: " + (", ".join(f"{name} {topology.show(name, now[name])}" for name in names)
                                            if names else "nothing moved by 1 % or more"))
        if not names:
            if extract is None or reading:
                return Outcome(design, voltages, reasons, history, count, time.monotonic() - start, held)
            reading = True
            design = extract(design)
    raise LoopError(f"no convergence in {iterations} iterations; still moving: {', '.join(names)}"
                    f" (largest move {largest * 100:.1f} %)")
