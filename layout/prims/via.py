"""Contacts and via stacks."""

import klayout.db as db

from layout import tech
from layout.prims.shapes import box, cuts

# rules for the cut size, the space and the space in an array of more than N rows and more than N columns, then N
CUT = {
    "Cont": ("Cnt.a", "Cnt.b", "Cnt.b1", 4),
    "Via1": ("V1.a", "V1.b", "V1.b1", 3),
    "Via2": ("Vn.a", "Vn.b", "Vn.b1", 3),
    "Via3": ("Vn.a", "Vn.b", "Vn.b1", 3),
    "Via4": ("Vn.a", "Vn.b", "Vn.b1", 3),
    "TopVia1": ("TV1.a", "TV1.b", None, None),
}

# metal enclosure of the via below and above it (endcap values on every side)
ENCLOSURE = {
    ("Metal1", "Via1"): "V1.c1",
    ("Metal2", "Via1"): "Mn.c1",
    ("Metal2", "Via2"): "Vn.c1",
    ("Metal3", "Via2"): "Mn.c1",
    ("Metal3", "Via3"): "Vn.c1",
    ("Metal4", "Via3"): "Mn.c1",
    ("Metal4", "Via4"): "Vn.c1",
    ("Metal5", "Via4"): "Mn.c1",
    ("Metal5", "TopVia1"): "TV1.c",
    ("TopMetal1", "TopVia1"): "TV1.d",
}

MIN_WIDTH = {"Metal1": "M1.a", "Metal2": "Mn.a", "Metal3": "Mn.a", "Metal4": "Mn.a", "Metal5": "Mn.a", "TopMetal1": "TM1.a"}
MIN_AREA = {"Metal1": "M1.d", "Metal2": "Mn.d", "Metal3": "Mn.d", "Metal4": "Mn.d", "Metal5": "Mn.d"}


def cut_array(cell, cut, rect):
    size_rule, space_rule, large_rule, large_after = CUT[cut]
    return cuts(cell, cut, rect, tech.rule_nm(size_rule), tech.rule_nm(space_rule),
                tech.rule_nm(large_rule) if large_rule else None, large_after)


def contacts(cell, rect):
    """Cont array over rect and Metal1 over it with the endcap enclosure on every side."""
    cut_array(cell, "Cont", rect)
    return box(cell, "Metal1", *_grown(rect, tech.rule_nm("M1.c1")))


def _grown(rect, by):
    return rect.left - by, rect.bottom - by, rect.right + by, rect.top + by


def via_stack(cell, rect, bottom, top):
    """Metal from bottom to top over rect, joined by via arrays; rect is the area the cuts may use."""
    if bottom not in tech.METALS or top not in tech.METALS:
        raise tech.RuleError(f"unknown metal in a via stack from {bottom!r} to {top!r}")
    lower, upper = tech.METALS.index(bottom), tech.METALS.index(top)
    if upper <= lower:
        raise tech.RuleError(f"a via stack must rise: {bottom} to {top}")
    drawn = {}
    for metal in tech.METALS[lower:upper]:
        via = tech.VIA_ABOVE[metal]
        above = tech.METALS[tech.METALS.index(metal) + 1]
        cut_array(cell, via, rect)
        for name in (metal, above):
            grow = tech.rule_nm(ENCLOSURE[(name, via)])
            extent = db.Box(*_grown(rect, grow))
            drawn[name] = extent if name not in drawn else drawn[name] + extent
    for name, extent in drawn.items():
        if extent.width() < tech.rule_nm(MIN_WIDTH[name]) or extent.height() < tech.rule_nm(MIN_WIDTH[name]):
            raise tech.RuleError(f"{name} of a via stack is under its minimum width")
        drawn[name] = extent = _with_area(extent, name)
        box(cell, name, extent.left, extent.bottom, extent.right, extent.top)
    return drawn


def _with_area(extent, metal):
    """The extent widened along x, on the grid, until it meets the metal's minimum area."""
    if metal not in MIN_AREA:
        return extent
    least = tech.rule(MIN_AREA[metal]) * 1e6
    if extent.width() * extent.height() >= least:
        return extent
    width = int(-(-least // extent.height()))
    grow = -(-(width - extent.width()) // 2)
    grow += (-grow) % tech.GRID_NM
    return db.Box(extent.left - grow, extent.bottom, extent.right + grow, extent.top)
