"""The primitive test cells: one of each primitive at a size tia_pair uses, with labelled ports."""

import klayout.db as db

from layout import tech
from layout.prims import cmim, mos, npn, rppd
from layout.prims.shapes import pin
from layout.prims.tap import substrate_tie
from layout.prims.via import via_stack


def nmos_hv(cell):
    return mos.draw(cell, "sg13_hv_nmos", 2.0, 0.45, 2)


def pmos_hv(cell):
    return mos.draw(cell, "sg13_hv_pmos", 4.0, 0.45, 4)


def rppd_2k(cell):
    ports = rppd.draw(cell, 1.0, 7.4)
    # substrate tie for the body terminal, beside the body and clear of its pSD
    body = cell.bbox()
    _, tie, _ = substrate_tie(cell, body.right + 600, 0, body.right + 900, 1000)
    ports["SUB"] = ("Metal1", tie)
    return ports


def cmim_100f(cell):
    ports = cmim.draw(cell, 8.2, 8.2)
    # bottom plate brought down to Metal1 beside the MIM
    plate = ports["MINUS"][1]
    half = tech.r("V1.a") // 2
    centre = plate.center().y
    stack = via_stack(cell, db.Box(plate.left + 300, centre - half, plate.left + 300 + 2 * half, centre + half),
                      "Metal1", "Metal5")
    ports["MINUS"] = ("Metal1", stack["Metal1"])
    return ports


def npn13g2_1(cell):
    return npn.draw(cell, 1)


TEST_CELLS = {
    "prim_nmos_hv": nmos_hv,
    "prim_pmos_hv": pmos_hv,
    "prim_rppd": rppd_2k,
    "prim_cmim": cmim_100f,
    "prim_npn13g2": npn13g2_1,
}


def build(name, kit=tech.KIT):
    """A new layout holding the named test cell with every port labelled in the top cell."""
    tech.require_kit(kit)
    if name not in TEST_CELLS:
        raise tech.RuleError(f"unknown test cell {name!r}; known: {', '.join(TEST_CELLS)}")
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(name)
    for net, (metal, rect) in TEST_CELLS[name](cell).items():
        pin(cell, metal, rect, net)
    return layout, cell
