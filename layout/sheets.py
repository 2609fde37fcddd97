"""The xschem schematics of the array test cells, written from the placement maps that make gds leaves.

Every unit and segment of the map, dummies too, becomes an instance of its own with the nets the generator
joined it to, so the schematic holds what the layout draws and LVS judges the routing against it.
Run: python -m layout.sheets [CELL ...]   (make sheets)
"""

import sys
from pathlib import Path

from layout import arrays, cells
from stagesizer import apply

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "make sheets (python -m layout.sheets)"
NPN_PORTS = ("CA", "BA", "EA", "CB", "BB", "EB", "VSS")
RPPD_PORTS = ("PA", "MA", "PB", "MB", "VSS")
SHEETS = {
    "arr_npn_q1": ("Q1-sized matched pair: npn13G2 units A and B, 4 each, two checkerboard rows with a dummy at "
                   "each end", NPN_PORTS),
    "arr_npn_q2": ("Q2-sized matched pair: npn13G2 units A and B, 10 each, two checkerboard rows with a dummy at "
                   "each end", NPN_PORTS),
    "arr_npn_q1_short": ("The Q1 pair with one B unit fewer (the replica fault's shape): the missing unit is a "
                         "dummy in place", NPN_PORTS),
    "arr_rppd_rs": ("R_S-sized row: rppd A and B of 1.64 kohm, w = 10 um, each two series segments, A B B A with "
                    "a dummy segment at each end", RPPD_PORTS),
}
PIN_NAMES = {"npn13G2": {"C": "C", "B": "B", "E": "E", "S": "S"}, "rppd": {"PLUS": "P", "MINUS": "M"}}


class SheetError(ValueError):
    """A map that does not describe one of the array test cells."""


def _attributes(unit):
    if unit["device"] == "npn13G2":
        return {"name": unit["name"], "model": "npn13G2", "spiceprefix": "X", "Nx": 1}
    if unit["device"] == "rppd":
        return {"name": unit["name"], "w": f"{cells.RS_WIDTH_UM:g}e-6", "l": f"{cells.RS_SEGMENT_UM:g}e-6",
                "model": "rppd", "body": unit["nets"]["body"], "spiceprefix": "X", "b": 0, "m": 1}
    raise SheetError(f"unit {unit['name']} is a {unit['device']!r}, which no array sheet draws")


def sheet_text(cell_name, units):
    """The schematic of one array test cell from its map's units."""
    if cell_name not in SHEETS:
        raise SheetError(f"no sheet for {cell_name!r}; known: {', '.join(SHEETS)}")
    title, ports = SHEETS[cell_name]
    sheet = apply.Sheet(title)
    for unit in units:
        nets = unit.get("nets")
        pins = PIN_NAMES.get(unit["device"], {})
        if not isinstance(nets, dict) or set(nets) - {"body"} != set(pins):
            raise SheetError(f"unit {unit['name']} of {cell_name} has the nets {nets!r}, not {', '.join(pins)}")
        sheet.device(unit["device"], 200 * unit["column"], 200 * unit["row"], _attributes(unit),
                     {pins[pin]: net for pin, net in nets.items() if pin != "body"})
    for index, port in enumerate(ports):
        sheet.port(index, port)
    return sheet.render(COMMAND), apply.symbol_text(ports, COMMAND)


def main(names):
    for name in names or list(SHEETS):
        units = arrays.read_map(ROOT / "build" / "gds" / f"{name}.map.json")
        schematic, symbol = sheet_text(name, units)
        for suffix, text in ((".sch", schematic), (".sym", symbol)):
            path = ROOT / "xschem" / "prims" / f"{name}{suffix}"
            path.write_text(text)
            print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SheetError, arrays.MapError) as problem:
        print(f"layout.sheets: {problem}", file=sys.stderr)
        sys.exit(2)
