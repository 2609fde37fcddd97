"""MIM capacitor (cap_cmim) between Metal5 and TopMetal1 through Vmim."""

import klayout.db as db

from layout import tech
from layout.prims.shapes import box, cuts


def draw(cell, w_um, l_um):
    """MIM w by l at the origin; returns {net: (metal, Box)} for PLUS (TopMetal1) and MINUS (Metal5)."""
    width = tech.at_least(w_um, "MIM.a", "w")
    length = tech.at_least(l_um, "MIM.a", "l")
    area = width * length / 1e6
    if area < tech.rule("MIM.f"):
        raise tech.RuleError(f"MIM area {area:.3f} um2 is under {tech.rule('MIM.f')} um2 (MIM.f)")
    if area > tech.rule("MIM.g"):
        raise tech.RuleError(f"MIM area {area:.1f} um2 is over {tech.rule('MIM.g')} um2 (MIM.g)")

    box(cell, "MIM", 0, 0, width, length)
    bottom = tech.rule_nm("MIM.c")
    plate = box(cell, "Metal5", -bottom, -bottom, width + bottom, length + bottom)

    # the top plate keeps MIM.d inside the MIM, and the cuts keep TV1.d inside the plate
    inset = tech.rule_nm("MIM.d")
    top_plate = db.Box(inset, inset, width - inset, length - inset)
    grow = tech.rule_nm("TV1.d")
    least = tech.rule_nm("TM1.a")
    if top_plate.width() < least or top_plate.height() < least:
        raise tech.RuleError(f"a MIM of {w_um} by {l_um} um is too small for a TopMetal1 plate of {least / 1000} um")
    field = db.Box(top_plate.left + grow, top_plate.bottom + grow, top_plate.right - grow, top_plate.top - grow)
    cuts(cell, "Vmim", field, tech.rule_nm("TV1.a"), tech.rule_nm("TV1.b"))
    box(cell, "TopMetal1", top_plate.left, top_plate.bottom, top_plate.right, top_plate.top)
    return {"PLUS": ("TopMetal1", top_plate), "MINUS": ("Metal5", plate)}


def capacitance_f(w_um, l_um, area_f_per_um2, perimeter_f_per_um):
    """Plate area and perimeter terms, as the kit's cap_cmim computes them."""
    return area_f_per_um2 * w_um * l_um + perimeter_f_per_um * 2 * (w_um + l_um)


def side_for(c_f, area_f_per_um2, perimeter_f_per_um):
    """Side in um, on the grid, of a square MIM for a target capacitance."""
    if c_f <= 0:
        raise tech.RuleError(f"a capacitance of {c_f} F cannot be drawn")
    # area a s^2 + perimeter 4 p s = C, the positive root
    a, p = area_f_per_um2, perimeter_f_per_um
    side_um = (-4 * p + (16 * p * p + 4 * a * c_f) ** 0.5) / (2 * a)
    steps = round(side_um / tech.GRID_UM)
    return steps * tech.GRID_UM
