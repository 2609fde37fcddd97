"""Substrate ties (P+ in PWell) and well ties (N+ in NWell)."""

import klayout.db as db

from layout import tech
from layout.prims.shapes import box
from layout.prims.via import contacts


def _tie(cell, x1, y1, x2, y2):
    enclosure = tech.rule_nm("Cnt.c")
    width = tech.rule_nm("Cnt.a") + 2 * enclosure
    if x2 - x1 < width or y2 - y1 < width:
        raise tech.RuleError(f"a tie must be at least {width} nm on each side to hold a contact")
    activ = box(cell, "Activ", x1, y1, x2, y2)
    metal = contacts(cell, db.Box(x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure))
    return activ, metal


def implant_grow(width, height):
    """How far the pSD of a substrate tie reaches past its Activ: pSD.c1, or more to make the pSD pSD.a wide."""
    grow = max(tech.rule_nm("pSD.c1"), (tech.rule_nm("pSD.a") - min(width, height) + 1) // 2)
    return grow + (-grow) % tech.GRID_NM


def substrate_tie(cell, x1, y1, x2, y2):
    """P+ Activ with contacts, and pSD that encloses it by pSD.c1 and is at least pSD.a wide."""
    activ, metal = _tie(cell, x1, y1, x2, y2)
    grow = implant_grow(activ.width(), activ.height())
    implant = box(cell, "pSD", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    return activ, metal, implant


def well_tie(cell, x1, y1, x2, y2):
    """N+ Activ with contacts; the caller draws the NWell around it."""
    return _tie(cell, x1, y1, x2, y2)
