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
DEVICES = {"arr_npn_q1": "Q1", "arr_npn_q2": "Q2", "arr_npn_q3": "Q3", "arr_npn_q4": "Q4"}


def _title(cell_name):
    """The sheet's title from the committed sizes, or None for a cell that is no array test cell."""
    core = cells.sizes()["core"]
    if cell_name in DEVICES:
        device = DEVICES[cell_name]
        count = core[f"n{device[1]}"]
        return (f"{device} of tia_pair: npn13G2 units A and B, {count} each, two checkerboard rows with a dummy at"
                " each end")
    if cell_name == "arr_npn_q1_short":
        return ("The Q1 pair with one B unit fewer (the replica fault's shape): the missing unit is a dummy in"
                " place")
    for name, device in cells.RESISTOR_NAMES.items():
        if cell_name == f"arr_rppd_{name.replace('_', '')}":
            segments = core["segments"][name]
            return (f"{device} of tia_pair: rppd A and B, each {segments['count']} {segments['connection']}"
                    f" segments of w = {segments['w_um']:g} um, l = {segments['l_um']:g} um, A B B A with a dummy"
                    " segment at each end")
    return None


def sheets():
    """{cell: (title, ports)} of every array test cell."""
    found = {}
    for name in cells.TEST_CELLS:
        title = _title(name)
        if title is not None:
            found[name] = (title, NPN_PORTS if name.startswith("arr_npn") else RPPD_PORTS)
    return found


PIN_NAMES = {"npn13G2": {"C": "C", "B": "B", "E": "E", "S": "S"}, "rppd": {"PLUS": "P", "MINUS": "M"}}


class SheetError(ValueError):
    """A map that does not describe one of the array test cells."""


def _attributes(unit):
    if unit["device"] == "npn13G2":
        return {"name": unit["name"], "model": "npn13G2", "spiceprefix": "X", "Nx": 1}
    if unit["device"] == "rppd":
        if not isinstance(unit.get("w_nm"), int) or not isinstance(unit.get("l_nm"), int):
            raise SheetError(f"segment {unit['name']} has no drawn w_nm and l_nm in its map")
        return {"name": unit["name"], "w": f"{unit['w_nm'] / 1000:.3f}e-6".replace(".000e", "e"),
                "l": f"{unit['l_nm'] / 1000:.3f}e-6".replace(".000e", "e"),
                "model": "rppd", "body": unit["nets"]["body"], "spiceprefix": "X", "b": 0, "m": 1}
    raise SheetError(f"unit {unit['name']} is a {unit['device']!r}, which no array sheet draws")


def sheet_text(cell_name, units):
    """The schematic of one array test cell from its map's units."""
    known = sheets()
    if cell_name not in known:
        raise SheetError(f"no sheet for {cell_name!r}; known: {', '.join(known)}")
    title, ports = known[cell_name]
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
    for name in names or list(sheets()):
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
