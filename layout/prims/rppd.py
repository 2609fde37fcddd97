"""Unsalicided p+ poly resistor (rppd): a straight body between two contacted heads."""

import klayout.db as db

from layout import tech
from layout.prims.shapes import box
from layout.prims.via import contacts


def draw(cell, w_um, l_um):
    """Body w by l along y from 0 to l; returns {net: (metal, Box)} for the heads PLUS (top) and MINUS."""
    width = tech.at_least(w_um, "Rppd.a", "w")
    length = tech.at_least(l_um, "Rppd.e", "l")

    to_salblock = tech.rule_nm("Rppd.c")
    contact, enclosure = tech.rule_nm("Cnt.a"), tech.rule_nm("Cnt.d")
    head = to_salblock + contact + enclosure

    box(cell, "GatPoly", 0, -head, width, length + head)
    box(cell, "PolyRes", 0, 0, width, length)
    salblock = tech.rule_nm("Sal.c")
    box(cell, "SalBlock", -salblock, 0, width + salblock, length)
    implant = max(tech.rule_nm("Rppd.b"), tech.rule_nm("Rppd.d"))
    box(cell, "pSD", -implant, -head - implant, width + implant, length + head + implant)
    box(cell, "EXTBlock", -implant, -head - implant, width + implant, length + head + implant)

    heads = {}
    for net, y in (("MINUS", -head + enclosure), ("PLUS", length + to_salblock)):
        heads[net] = ("Metal1", contacts(cell, db.Box(enclosure, y, width - enclosure, y + contact)))
    return heads


def length_for(r_ohm, w_um, sheet_ohm, head_ohm_m, width_offset_m):
    """Body length in um, on the grid, for a target resistance at width w."""
    width = w_um * 1e-6
    body_ohm = r_ohm - 2 * head_ohm_m / width
    if body_ohm <= 0:
        raise tech.RuleError(f"{r_ohm} ohm is less than the two heads of a {w_um} um wide rppd")
    length_um = body_ohm * (width + width_offset_m) / sheet_ohm * 1e6
    steps = round(length_um / tech.GRID_UM)
    return steps * tech.GRID_UM
