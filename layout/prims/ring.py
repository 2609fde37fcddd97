"""Substrate guard ring: a closed p+ Activ ring in pSD, contacted all round, under a closed Metal1 ring."""

from collections import namedtuple

import klayout.db as db

from layout import tech

Ring = namedtuple("Ring", "metal sides inner outer")


def _frame(outer, inner):
    return db.Region(outer) - db.Region(inner)


def draw(cell, around, width_um=None, clearance_um=None):
    """A ring whose every layer keeps clearance (default the larger of Act.b and M1.b) outside the box around.

    width_um is the Activ width (default one contact and its enclosure, Cnt.a and Cnt.c). Returns the
    Metal1 ring as a Region, its four sides as Boxes (bottom, top, left, right), the box inside the
    ring's innermost layer and the box outside its outermost.
    """
    contact, enclosure = tech.rule_nm("Cnt.a"), tech.rule_nm("Cnt.c")
    least = contact + 2 * enclosure
    width = least if width_um is None else tech.at_least(width_um, "Act.a", "ring width")
    if width < least:
        raise tech.RuleError(f"a ring {width / 1000} um wide cannot hold a contact ({least / 1000} um, Cnt.a and Cnt.c)")
    if clearance_um is None:
        clearance = max(tech.rule_nm("Act.b"), tech.rule_nm("M1.b"))
    else:
        clearance = tech.nm(clearance_um, "clearance")
        if clearance < 0:
            raise tech.RuleError(f"clearance = {clearance_um} um must not be negative")
    if around.width() <= 0 or around.height() <= 0:
        raise tech.RuleError(f"a ring needs a box with an inside, not {around}")

    # implant around the Activ by pSD.c1, and at least pSD.a wide
    grow = max(tech.rule_nm("pSD.c1"), (tech.rule_nm("pSD.a") - width + 1) // 2)
    grow += (-grow) % tech.GRID_NM
    activ_inner = around.enlarged(clearance + grow, clearance + grow)
    # the contacts stand on the Activ's centre line one pitch apart all round, corners included, so the ring
    # is grown until each side of that line is a whole number of pitches
    pitch = contact + tech.rule_nm("Cnt.b")
    line = activ_inner.enlarged(width // 2, width // 2)
    extra_x, extra_y = (-line.width()) % pitch, (-line.height()) % pitch
    left_x, low_y = extra_x // 2 - (extra_x // 2) % tech.GRID_NM, extra_y // 2 - (extra_y // 2) % tech.GRID_NM
    activ_inner = db.Box(activ_inner.left - left_x, activ_inner.bottom - low_y,
                         activ_inner.right + extra_x - left_x, activ_inner.top + extra_y - low_y)
    activ_outer = activ_inner.enlarged(width, width)
    implant_inner, implant_outer = activ_inner.enlarged(-grow, -grow), activ_outer.enlarged(grow, grow)

    layout = cell.layout()
    cell.shapes(layout.layer(*tech.layer("Activ"))).insert(_frame(activ_outer, activ_inner))
    cell.shapes(layout.layer(*tech.layer("pSD"))).insert(_frame(implant_outer, implant_inner))

    line = activ_inner.enlarged(width // 2, width // 2)
    if width % 2 or line.width() % pitch or line.height() % pitch:
        raise tech.RuleError(f"the ring's contact line {line} is no whole number of {pitch} nm pitches")
    points = [(x, y) for x in range(line.left, line.right + 1, pitch) for y in (line.bottom, line.top)]
    points += [(x, y) for y in range(line.bottom + pitch, line.top, pitch) for x in (line.left, line.right)]
    half = contact // 2
    index = layout.layer(*tech.layer("Cont"))
    for x, y in points:
        cell.shapes(index).insert(db.Box(x - half, y - half, x + contact - half, y + contact - half))

    band = activ_outer.enlarged(-enclosure, -enclosure)
    inner_band = activ_inner.enlarged(enclosure, enclosure)
    cap = tech.rule_nm("M1.c1")
    metal_outer, metal_inner = band.enlarged(cap, cap), inner_band.enlarged(-cap, -cap)
    metal = _frame(metal_outer, metal_inner)
    cell.shapes(layout.layer(*tech.layer("Metal1"))).insert(metal)
    sides = [
        db.Box(metal_outer.left, metal_outer.bottom, metal_outer.right, metal_inner.bottom),
        db.Box(metal_outer.left, metal_inner.top, metal_outer.right, metal_outer.top),
        db.Box(metal_outer.left, metal_inner.bottom, metal_inner.left, metal_inner.top),
        db.Box(metal_inner.right, metal_inner.bottom, metal_outer.right, metal_inner.top),
    ]
    inner = implant_inner & activ_inner & metal_inner
    outer = implant_outer + activ_outer + metal_outer
    return Ring(metal, sides, inner, outer)
