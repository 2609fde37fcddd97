"""The primitive test cells: one of each primitive at a size tia_pair uses, and the matched arrays at tia_pair's
sizes and currents, with labelled ports."""

import tomllib
from pathlib import Path

import klayout.db as db

from layout import arrays, current_table, tech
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


SIZES = Path(__file__).resolve().parents[1] / "designs" / "tia_pair" / "sizes.toml"
CURRENTS = Path(__file__).resolve().parents[1] / "designs" / "tia_pair" / "currents.toml"
RESISTOR_NAMES = {"r_s": "R_S", "r_l1": "R_L1", "r_f": "R_F", "r_l2": "R_L2", "r_e2": "R_E2", "r_c4": "R_C4"}


def sizes():
    """The committed sizes of tia_pair, which the array test cells are drawn at."""
    try:
        with open(SIZES, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise tech.RuleError(f"cannot read the sizes {SIZES}: {problem}") from None


def npn_pair(device, short=0):
    """Q1 to Q4 at their unit count for A and B (B short by a number of units), each unit at its current."""
    def draw(cell):
        count = sizes()["core"][f"n{device[1]}"]
        keys = {f"{terminal}{side}": f"tia_core:{device}.{terminal}" for terminal in "CBE" for side in "AB"}
        keys["VSS"] = "dummy"
        record = {}
        ports, placement = arrays.draw_npn(cell, arrays.checkerboard(count, count - short),
                                           table=current_table.load_table(CURRENTS), keys=keys, record=record)
        return ports, placement, record
    return draw


def rppd_row(name):
    """A resistor of tia_pair as drawn: its segments for A and B interleaved, at their current."""
    def draw(cell):
        segments = sizes()["core"]["segments"][name]
        pattern = arrays.interleave(segments["count"], segments["count"])
        nets = {"VSS"} | {f"{end}{side}" for end in "PM" for side in "AB"}
        if segments["connection"] == "series":
            nets |= {f"{side}{link}" for side in "AB" for link in range(segments["count"] - 1)}
        keys = {net: (f"tia_core:{RESISTOR_NAMES[name]}" if net != "VSS" else "dummy") for net in nets}
        record = {}
        ports, placement = arrays.draw_rppd(cell, pattern, segments["w_um"], segments["l_um"], segments["connection"],
                                            table=current_table.load_table(CURRENTS), keys=keys, record=record)
        return ports, placement, record
    return draw


TEST_CELLS = {
    "prim_nmos_hv": nmos_hv,
    "prim_pmos_hv": pmos_hv,
    "prim_rppd": rppd_2k,
    "prim_cmim": cmim_100f,
    "prim_npn13g2": npn13g2_1,
    "arr_npn_q1": npn_pair("Q1"),
    "arr_npn_q2": npn_pair("Q2"),
    "arr_npn_q3": npn_pair("Q3"),
    "arr_npn_q4": npn_pair("Q4"),
    "arr_npn_q1_short": npn_pair("Q1", short=1),
    **{f"arr_rppd_{name.replace('_', '')}": rppd_row(name) for name in RESISTOR_NAMES},
}


def build(name, kit=tech.KIT):
    """A new layout holding the named test cell with every port labelled in the top cell."""
    layout, cell, _, _ = build_with_map(name, kit)
    return layout, cell


def build_with_map(name, kit=tech.KIT):
    """As build, with the placement of an array's units and the record of its routing (None for a single
    primitive, whose metal is its own and which the router does not draw)."""
    tech.require_kit(kit)
    if name not in TEST_CELLS:
        raise tech.RuleError(f"unknown test cell {name!r}; known: {', '.join(TEST_CELLS)}")
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(name)
    drawn = TEST_CELLS[name](cell)
    ports, placement, record = drawn if isinstance(drawn, tuple) else (drawn, None, None)
    for net, (metal, rect) in ports.items():
        pin(cell, metal, rect, net)
    return layout, cell, placement, record
