"""npn13G2 as an instance of the kit's SG13_dev PCell, placed upright.

The kit's bipolar layouts may not be changed or turned (SG13G2 layout rules,
section 6.1), so the instance is only translated. The substrate-tie ring that
the PCell draws gets a row of contacts on its lower side, which gives the
substrate terminal a Metal1 pin.
"""

import klayout.db as db

from layout import tech
from layout.prims.via import contacts

LIBRARY = "SG13_dev"
MAX_EMITTERS = 10
# unrelated Cont space to TRANS, npnG2.e (section 6.1.3)
CONT_TO_TRANS = 270


def draw(cell, emitters=1):
    """Places the PCell at the origin; returns {net: (metal, Box)} for C, B, E and the substrate tie S."""
    if not isinstance(emitters, int) or isinstance(emitters, bool) or not 1 <= emitters <= MAX_EMITTERS:
        raise tech.RuleError(f"Nx = {emitters!r} must be a whole number from 1 to {MAX_EMITTERS} (section 6.1.1)")
    if db.Library.library_by_name(LIBRARY) is None:
        raise tech.RuleError(f"the kit's PCell library {LIBRARY} is not loaded; run under klayout with KLAYOUT_PATH set to the kit")
    layout = cell.layout()
    device = layout.create_cell("npn13G2", LIBRARY, {"Nx": emitters})
    if device is None:
        raise tech.RuleError(f"{LIBRARY} has no npn13G2 PCell")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    def region(name):
        return db.Region(device.begin_shapes_rec(layout.layer(*tech.layer(name))))

    trans = db.Region(device.begin_shapes_rec(layout.layer(26, 0))).bbox()
    activ = region("Activ")
    ring = activ.bbox()
    inner = (db.Region(ring) - activ).bbox()
    enclosure = tech.rule_nm("Cnt.c")
    bar = db.Box(ring.left + enclosure, ring.bottom + enclosure, ring.right - enclosure,
                 min(inner.bottom - enclosure, trans.bottom - CONT_TO_TRANS))
    tie = contacts(cell, bar)

    pins = {"S": ("Metal1", tie)}
    emitter = region("Metal2.pin")
    if emitter.is_empty():
        raise tech.RuleError("the npn13G2 PCell drew no Metal2 pin for the emitter")
    pins["E"] = ("Metal2", emitter.bbox())
    metal1_pins = sorted(region("Metal1.pin").each(), key=lambda polygon: polygon.bbox().center().y)
    if len(metal1_pins) != 2:
        raise tech.RuleError(f"the npn13G2 PCell drew {len(metal1_pins)} Metal1 pins, not 2")
    pins["B"] = ("Metal1", metal1_pins[0].bbox())
    pins["C"] = ("Metal1", metal1_pins[1].bbox())
    return pins
