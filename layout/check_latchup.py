"""Latch-up tie check of a built cell: python -m layout.check_latchup build/gds/CELL.gds

Rule LU.b of the SG13G2 layout rules (section 7.2) allows no part of N+Activ in PWell farther than 20 um from a
substrate tie. The ties (Activ under pSD, outside NWell) are grown by a 128-sided polygon inside the circle of
that radius, and each part of N+Activ (Activ outside pSD and NWell) left outside them is a fault; the figure is
the farthest part's distance to a tie, to one grid step. The kit's DRC deck passes a whole shape when a tie lies
near any part of it, so a tall device tied at one end passes there. The nSD and PWell blocks are not read,
because the project draws neither.
"""

import argparse
import math
import sys

import klayout.db as db

from layout import tech
from layout import gds as gds_file

LIMIT_NM = tech.rule_nm("LU.b")
SIDES = 128


class CheckError(ValueError):
    """A GDS that is missing or cannot be read, or a cell with nothing for the rule to judge."""


def layers(layout, top):
    """(N+Activ outside NWell, substrate ties outside NWell) of the flattened cell."""
    activ, implant, well = (gds_file.shapes(layout, top, name).merged() for name in ("Activ", "pSD", "NWell"))
    outside = activ - well
    return outside - implant, outside & implant


def reach(radius):
    """A regular polygon of SIDES sides whose every point lies within radius nm of the origin."""
    points = [db.Point(int(radius * math.cos(2 * math.pi * k / SIDES)), int(radius * math.sin(2 * math.pi * k / SIDES)))
              for k in range(SIDES)]
    return db.Polygon(points)


def covered(ties, radius):
    """The ties grown by radius nm (never beyond it)."""
    return ties.minkowski_sum(reach(radius)).merged()


def uncovered(nactiv, ties, radius):
    """The parts of N+Activ that the ties grown by radius nm leave out."""
    if ties.is_empty():
        return nactiv.dup()
    return nactiv - covered(ties, radius)


def farthest(nactiv, ties, limit=LIMIT_NM, step=tech.GRID_NM):
    """The least radius, in steps of step nm, at which the grown ties cover all N+Activ; None where it is past
    twice the limit or there are no ties."""
    if ties.is_empty():
        return None
    low, high = 0, 2 * limit
    if not uncovered(nactiv, ties, high).is_empty():
        return None
    while high - low > step:
        middle = (low + high) // 2
        middle -= middle % step
        if middle <= low:
            middle = low + step
        if uncovered(nactiv, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def inspect(path, limit=LIMIT_NM):
    """(faults, summary) of a built cell; a summary only where there is no fault."""
    try:
        layout, top = gds_file.read(path, dbu_um=tech.DBU_UM)
    except gds_file.GdsError as problem:
        raise CheckError(str(problem)) from None
    nactiv, ties = layers(layout, top)
    if nactiv.is_empty():
        raise CheckError(f"{path}: cell {top.name} has no N+Activ outside NWell, nothing for LU.b to judge")
    parts = sorted(uncovered(nactiv, ties, limit).each(), key=lambda part: (part.bbox().left, part.bbox().bottom))
    worst = farthest(nactiv, ties, limit)
    figure = "no tie within twice the limit" if worst is None else f"farthest part {worst / 1000:.3f} um from a tie"
    faults = []
    if ties.is_empty():
        faults.append(f"cell {top.name} has N+Activ outside NWell but no substrate tie")
    for part in parts:
        box = part.bbox()
        faults.append(f"N+Activ at ({box.left / 1000:.3f}, {box.bottom / 1000:.3f}; {box.right / 1000:.3f}, "
                      f"{box.top / 1000:.3f}) um is farther than {limit / 1000:.1f} um from every substrate tie "
                      f"(LU.b); {figure}")
    if faults:
        return faults, None
    count = sum(1 for _ in nactiv.each())
    return [], (f"latch-up: {top.name}: {count} parts of N+Activ outside NWell, each within {limit / 1000:.1f} um "
                f"of a substrate tie (LU.b); {figure}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m layout.check_latchup",
                                     description="every part of N+Activ outside NWell within LU.b of a substrate tie")
    parser.add_argument("gds", help="build/gds/CELL.gds")
    options = parser.parse_args(argv)
    try:
        faults, summary = inspect(options.gds)
    except CheckError as problem:
        print(f"latch-up: cannot check: {problem}")
        return 2
    for fault in faults:
        print(f"latch-up: {fault}")
    if faults:
        return 1
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
