"""Thick-oxide MOS transistors (sg13_hv_nmos, sg13_hv_pmos) with gate strap and body tie.

Fingers stand side by side on one Activ strip with sources and drains in turn.
Sources are joined by a Metal1 bus below the strip, drains by a Metal2 bus
across it when there is more than one, and the gates by a contacted poly strap
above it. A row of body ties runs under the source bus, inside the same
ThickGateOx (and NWell for the PMOS).
"""

import klayout.db as db

from layout import tech
from layout.prims.shapes import box
from layout.prims.tap import substrate_tie, well_tie
from layout.prims.via import contacts, via_stack

KINDS = {"sg13_hv_nmos": "Gat.a3", "sg13_hv_pmos": "Gat.a4"}
MAX_FINGERS = 64


def finger_width(w_um, fingers):
    try:
        count = int(fingers)
    except (TypeError, ValueError):
        raise tech.RuleError(f"fingers = {fingers!r} is not a whole number") from None
    if count != fingers or not 1 <= count <= MAX_FINGERS:
        raise tech.RuleError(f"fingers = {fingers!r} must be a whole number from 1 to {MAX_FINGERS}")
    total = tech.nm(w_um, "w")
    if total % count:
        raise tech.RuleError(f"w = {w_um} um does not split into {count} equal fingers")
    each = total // count
    if each % tech.GRID_NM:
        raise tech.RuleError(f"w = {w_um} um over {count} fingers is off the {tech.GRID_NM} nm grid")
    least = tech.rule_nm("Cnt.a") + 2 * tech.rule_nm("Cnt.c")
    if each < least:
        raise tech.RuleError(f"a finger of {each / 1000} um is under {least / 1000} um, the width that holds a contact (Cnt.a, Cnt.c)")
    return each


def draw(cell, kind, w_um, l_um, fingers=1):
    """Draws the device at the origin; returns {net: (metal, Box)} for D, G, S and B."""
    if kind not in KINDS:
        raise tech.RuleError(f"unknown MOS device {kind!r}; known: {', '.join(KINDS)}")
    width = finger_width(w_um, fingers)
    length = tech.at_least(l_um, KINDS[kind], "l")
    count = int(fingers)

    contact, enclosure, to_gate = tech.rule_nm("Cnt.a"), tech.rule_nm("Cnt.c"), tech.rule_nm("Cnt.f")
    outer = enclosure + contact + to_gate
    inner = contact + 2 * to_gate

    # diffusion columns and gates along x
    columns, gates = [], []
    x = 0
    columns.append((x + enclosure, x + enclosure + contact))
    x += outer
    for finger in range(count):
        gates.append((x, x + length))
        x += length
        if finger < count - 1:
            columns.append((x + to_gate, x + to_gate + contact))
            x += inner
    columns.append((x + to_gate, x + to_gate + contact))
    x += outer
    right = x
    box(cell, "Activ", 0, 0, right, width)

    # gates and their strap
    endcap = tech.rule_nm("Gat.c")
    strap_bottom = width + endcap
    strap_top = strap_bottom + contact + 2 * tech.rule_nm("Cnt.d")
    for left, right_edge in gates:
        box(cell, "GatPoly", left, -endcap, right_edge, strap_bottom)
    box(cell, "GatPoly", gates[0][0], strap_bottom, gates[-1][1], strap_top)
    gate_metal = contacts(cell, db.Box(gates[0][0] + tech.rule_nm("Cnt.d"), strap_bottom + tech.rule_nm("Cnt.d"),
                                      gates[-1][1] - tech.rule_nm("Cnt.d"), strap_top - tech.rule_nm("Cnt.d")))

    # sources and drains
    space = tech.rule_nm("M1.b")
    cap = tech.rule_nm("M1.c1")
    strip_bottom = enclosure - cap
    bus_top = strip_bottom - space
    bus_bottom = bus_top - 2 * cap - contact
    sources, drains = [], []
    for index, (left, right_edge) in enumerate(columns):
        strip = contacts(cell, db.Box(left, enclosure, right_edge, width - enclosure))
        (sources if index % 2 == 0 else drains).append(strip)
    for strip in sources:
        box(cell, "Metal1", strip.left, bus_bottom, strip.right, strip.bottom)
    source_bus = box(cell, "Metal1", sources[0].left, bus_bottom, sources[-1].right, bus_top)
    if len(drains) == 1:
        drain = ("Metal1", drains[0])
    else:
        middle = width // 2
        half = tech.rule_nm("V1.a") // 2
        for strip in drains:
            centre = strip.center().x
            via_stack(cell, db.Box(centre - half, middle - half, centre + half, middle + half), "Metal1", "Metal2")
        grow = half + tech.rule_nm("Mn.c1")
        drain = ("Metal2", box(cell, "Metal2", drains[0].center().x - grow, middle - grow,
                               drains[-1].center().x + grow, middle + grow))

    # body ties under the source bus
    tie_top = bus_bottom - space - cap + enclosure
    tie_top -= tie_top % tech.GRID_NM
    tie_bottom = tie_top - contact - 2 * enclosure
    if kind == "sg13_hv_nmos":
        tie_activ, tie_metal, tie_implant = substrate_tie(cell, 0, tie_bottom, right, tie_top)
        if -tie_implant.top < tech.rule_nm("pSD.j1"):
            raise tech.RuleError("the substrate tie's pSD is too near the gate (pSD.j1)")
    else:
        tie_activ, tie_metal = well_tie(cell, 0, tie_bottom, right, tie_top)
        grow = tech.rule_nm("pSD.i1")
        psd = box(cell, "pSD", -grow, -grow, right + grow, width + grow)
        if psd.bottom - tie_activ.top < tech.rule_nm("pSD.d1"):
            raise tech.RuleError("the well tie is too near the pSD of the PMOS (pSD.d1)")
        well = tech.rule_nm("NW.c1")
        box(cell, "NWell", -well, tie_bottom - tech.rule_nm("NW.e1"), right + well, width + well)

    # thick oxide over the whole device
    oxide = tech.rule_nm("TGO.a")
    box(cell, "ThickGateOx", -oxide, tie_bottom - oxide, right + oxide, width + tech.rule_nm("TGO.c"))

    return {"D": drain, "G": ("Metal1", gate_metal), "S": ("Metal1", source_bus), "B": ("Metal1", tie_metal)}
