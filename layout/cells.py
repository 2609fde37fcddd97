"""The primitive test cells: one of each primitive at a size tia_pair uses, with labelled ports."""

import klayout.db as db

from layout import arrays, tech
from layout.prims import cmim, mos, npn, rppd
from layout.prims.shapes import pin
from layout.prims.tap import implant_grow, substrate_tie
from layout.prims.via import ENCLOSURE, via_stack


def nmos_hv(cell):
    return mos.draw(cell, "sg13_hv_nmos", 2.0, 0.45, 2)


def pmos_hv(cell):
    return mos.draw(cell, "sg13_hv_pmos", 4.0, 0.45, 4)


def _extent(cell, layer_name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.layer(layer_name)))).bbox()


def rppd_2k(cell):
    ports = rppd.draw(cell, 1.0, 7.4)

    # substrate tie for the body terminal, one contact wide and long enough for its pSD to meet pSD.k
    width = tech.rule_nm("Cnt.a") + 2 * tech.rule_nm("Cnt.c")
    grow = implant_grow(width, width)
    implant_width = width + 2 * grow
    length = -(-round(tech.rule("pSD.k") * 1e6) // implant_width) - 2 * grow
    length = max(width, length + (-length) % tech.GRID_NM)

    # beside the body, its pSD clear of the resistor's EXTBlock and pSD, its Activ clear of the SalBlock
    implant = max(_extent(cell, "EXTBlock").right + tech.rule_nm("EXTB.c"),
                  _extent(cell, "pSD").right + tech.rule_nm("pSD.b"))
    left = max(implant + grow, _extent(cell, "SalBlock").right + tech.rule_nm("Sal.d"))
    _, tie, _ = substrate_tie(cell, left, 0, left + width, length)
    ports["SUB"] = ("Metal1", tie)
    return ports


def cmim_100f(cell):
    ports = cmim.draw(cell, 8.2, 8.2)
    # bottom plate brought down to Metal1 beside the MIM, the Via4 cut at the plate's left edge
    plate = ports["MINUS"][1]
    half = tech.rule_nm("V1.a") // 2
    centre = plate.center().y
    left = plate.left + tech.rule_nm(ENCLOSURE[("Metal5", "Via4")])
    stack = via_stack(cell, db.Box(left, centre - half, left + 2 * half, centre + half), "Metal1", "Metal5")
    ports["MINUS"] = ("Metal1", stack["Metal1"])
    return ports


def npn13g2_1(cell):
    return npn.draw(cell, 1)


# R_S-sized row: two 1.64 kohm resistors of w = 10 um, each two series segments of 820 ohm, whose length is
# rppd.length_for on the kit's typ sheet and head resistance (tests/layout/test_arrays.py holds it to the kit)
RS_WIDTH_UM = 10.0
RS_SEGMENT_UM = 31.305
RS_SEGMENTS = 2


def npn_pair(n_a, n_b):
    def draw(cell):
        return arrays.draw_npn(cell, arrays.checkerboard(n_a, n_b))
    return draw


def rppd_rs(cell):
    return arrays.draw_rppd(cell, arrays.interleave(RS_SEGMENTS, RS_SEGMENTS), RS_WIDTH_UM, RS_SEGMENT_UM)


TEST_CELLS = {
    "prim_nmos_hv": nmos_hv,
    "prim_pmos_hv": pmos_hv,
    "prim_rppd": rppd_2k,
    "prim_cmim": cmim_100f,
    "prim_npn13g2": npn13g2_1,
    "arr_npn_q1": npn_pair(4, 4),
    "arr_npn_q2": npn_pair(10, 10),
    "arr_npn_q1_short": npn_pair(4, 3),
    "arr_rppd_rs": rppd_rs,
}


def build(name, kit=tech.KIT):
    """A new layout holding the named test cell with every port labelled in the top cell."""
    layout, cell, _ = build_with_map(name, kit)
    return layout, cell


def build_with_map(name, kit=tech.KIT):
    """As build, with the placement of an array's units (None for a single primitive)."""
    tech.require_kit(kit)
    if name not in TEST_CELLS:
        raise tech.RuleError(f"unknown test cell {name!r}; known: {', '.join(TEST_CELLS)}")
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(name)
    drawn = TEST_CELLS[name](cell)
    ports, placement = drawn if isinstance(drawn, tuple) else (drawn, None)
    for net, (metal, rect) in ports.items():
        pin(cell, metal, rect, net)
    return layout, cell, placement
