"""Current-density check of a built cell: python -m layout.check_current build/gds/CELL.gds [--record R] [--table T]

Each wire, via stack and rppd body of the cell's route record carries the current of its net from the current
table times its share. The check measures the GDS itself: the merged metal must cover the needed width along a
wire from its start to its end, the cuts between the two metal pads at a stack's point must be enough for the
current, and an rppd body must be wide enough at its narrowest cross-section. The limits are the 105 C figures
of the SG13G2 Process Specification (section 2.15, Maximum Current Densities).
"""

import argparse
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from layout import current_table, tech
from layout import gds as gds_file
from layout.prims.via import MIN_WIDTH

ROOT = Path(__file__).resolve().parents[1]

# the limits are tech.py's (CURRENT_PER_LINE, CURRENT_PER_CUT_MA, RPPD_MA_PER_UM); these layers have none
NO_FIGURE = ("TopVia1", "TopMetal1", "TopVia2", "TopMetal2")

# conductors a contact joins to Metal1
BELOW_METAL1 = ("Activ", "GatPoly")


class CheckError(ValueError):
    """An input cannot be read, or an element of the record cannot be checked."""


# limits

def _up_to_grid(length_nm):
    steps = round(length_nm / tech.GRID_NM, 6)
    return math.ceil(steps) * tech.GRID_NM


def _amps(value, what="current"):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise CheckError(f"{what} {value!r} is not a finite number of at least 0")
    return float(value)


def needed_width_nm(layer, amps):
    """The width a wire on the layer needs for the current: the layer's minimum width or wider, on the grid."""
    amps = _amps(amps)
    if layer in NO_FIGURE and amps > 0:
        raise CheckError(f"no current-density figure for {layer}")
    if layer not in MIN_WIDTH:
        raise CheckError(f"unknown layer {layer!r} for a wire; known: {', '.join(MIN_WIDTH)}")
    if amps == 0 or layer in NO_FIGURE:
        return tech.rule_nm(MIN_WIDTH[layer])
    return tech.width_for_current_nm(layer, amps)


def needed_cuts(via_layer, amps):
    """The cuts of a via layer the current needs, at least one."""
    amps = _amps(amps)
    if via_layer in NO_FIGURE and amps > 0:
        raise CheckError(f"no current-density figure for {via_layer}")
    if via_layer not in tech.CURRENT_PER_CUT_MA and via_layer not in NO_FIGURE:
        raise CheckError(f"unknown via layer {via_layer!r}; known: {', '.join(tech.CURRENT_PER_CUT_MA)}")
    if amps == 0 or via_layer in NO_FIGURE:
        return 1
    return tech.cuts_for_current(via_layer, amps)


def needed_rppd_width_nm(amps):
    """The rppd body width the current needs, on the grid."""
    return _up_to_grid(tech.rppd_width_for_current_um(_amps(amps)) / tech.DBU_UM)


# readers

def read_layout(path):
    try:
        return gds_file.read(path, one_top=False)[0]
    except gds_file.GdsError as problem:
        raise CheckError(str(problem)) from None


def read_record(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise CheckError(f"no route record {path}; layout/build.py writes it next to the GDS") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise CheckError(f"route record {path} cannot be read: {problem}") from None
    if not isinstance(record, dict):
        raise CheckError(f"route record {path} is not a JSON object")
    return record


def read_table(path):
    """{key: amps} of a current table, by the reader the router uses."""
    try:
        return current_table.load_table(path)
    except current_table.TableError as problem:
        raise CheckError(str(problem)) from None


# record fields

def _field(element, name, where):
    if not isinstance(element, dict):
        raise CheckError(f"{where} is not a JSON object")
    if name not in element:
        raise CheckError(f"{where} has no {name}")
    return element[name]


def _nm(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{what} {value!r} is not a number")
    if value != int(value):
        raise CheckError(f"{what} {value!r} is not a whole number of nm")
    return int(value)


def _point(value, what):
    if not isinstance(value, list) or len(value) != 2:
        raise CheckError(f"{what} {value!r} is not a pair [x, y]")
    return tuple(_nm(coordinate, what) for coordinate in value)


def _um(value_nm):
    return f"{value_nm / 1000:.3f}"


def _at(point):
    return f"({_um(point[0])}, {_um(point[1])})"


def _place(rect):
    return f"({_um(rect.left)}, {_um(rect.bottom)}; {_um(rect.right)}, {_um(rect.top)})"


def _ma(amps):
    return f"{amps * 1e3:.4g} mA"


# GDS

class Drawn:
    """The top cell of a GDS, with its merged shapes per layer."""

    def __init__(self, layout):
        if abs(layout.dbu - tech.DBU_UM) > 1e-12:
            raise CheckError(f"GDS database unit is {layout.dbu} um, not {tech.DBU_UM} um")
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise CheckError(f"GDS has {len(tops)} top cells, not one")
        self.layout, self.top = layout, tops[0]
        self.regions = {}

    def region(self, name):
        if name not in tech.LAYERS:
            raise CheckError(f"unknown layer {name!r}; not in layout/tech.py")
        if name not in self.regions:
            index = self.layout.find_layer(*tech.layer(name))
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        return self.regions[name]

    def labels(self):
        """Every text of the top cell itself, on any layer."""
        found = []
        for index in self.layout.layer_indexes():
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    found.append((shape.text_string, shape.text_pos))
        return found

    def polygons_at(self, name, point):
        """The merged polygons of a layer that hold the point (on their edge counts)."""
        held = db.Region()
        for polygon in self.region(name).each():
            if polygon.inside(db.Point(*point)):
                held.insert(polygon)
        return held


# elements

def _current(record_nets, table, element, where):
    net = _field(element, "net", where)
    if net not in record_nets:
        raise CheckError(f"{where}: net {net!r} is not in the record's nets")
    key = record_nets[net]
    if key not in table:
        raise CheckError(f"{where}: net {net} (key {key!r}) has no current in the table")
    share = _amps(_field(element, "share", where), f"{where}: share")
    if not 0 < share <= 1:
        raise CheckError(f"{where}: share {share!r} of the net's current is not in (0, 1]")
    return net, _amps(table[key], f"{where}: current of {key}") * share


def check_wire(drawn, net, amps, element, where):
    layer = _field(element, "layer", where)
    start = _point(_field(element, "start", where), f"{where}: start")
    end = _point(_field(element, "end", where), f"{where}: end")
    _nm(_field(element, "width_nm", where), f"{where}: width_nm")
    if start == end:
        raise CheckError(f"{where}: a wire from {_at(start)} to {_at(end)} um has no length")
    if start[0] != end[0] and start[1] != end[1]:
        raise CheckError(f"{where}: a wire from {_at(start)} to {_at(end)} um is neither horizontal nor vertical")
    label = f"net {net}: {layer} wire from {_at(start)} to {_at(end)} um"
    try:
        need = needed_width_nm(layer, amps)
    except CheckError as problem:
        return [f"{label}: {_ma(amps)}: {problem}"]

    # at twice the scale, so that half an odd width stays on whole units
    (x1, y1), (x2, y2) = start, end
    if y1 == y2:
        band = db.Box(2 * min(x1, x2), 2 * y1 - need, 2 * max(x1, x2), 2 * y1 + need)
    else:
        band = db.Box(2 * x1 - need, 2 * min(y1, y2), 2 * x1 + need, 2 * max(y1, y2))
    metal = drawn.region(layer).transformed(db.ICplxTrans(2.0))
    uncovered = db.Region(band) - metal
    if uncovered.is_empty():
        return []
    gap = uncovered.bbox()
    gap = db.Box(gap.left // 2, gap.bottom // 2, -(-gap.right // 2), -(-gap.top // 2))
    return [f"{label}: {_ma(amps)} needs {_um(need)} um, metal missing within {_place(gap)} um"]


def stack_layers(bottom, top):
    """The conductors of a stack from bottom to top, and the cut layer above each but the last."""
    if top not in tech.METALS:
        raise CheckError(f"unknown top layer {top!r} of a stack; known: {', '.join(tech.METALS)}")
    if bottom in BELOW_METAL1:
        chain = [bottom] + tech.METALS[:tech.METALS.index(top) + 1]
    elif bottom in tech.METALS:
        chain = tech.METALS[tech.METALS.index(bottom):tech.METALS.index(top) + 1]
    else:
        known = ", ".join(BELOW_METAL1 + tuple(tech.METALS))
        raise CheckError(f"unknown bottom layer {bottom!r} of a stack; known: {known}")
    if len(chain) < 2:
        raise CheckError(f"a stack must rise: {bottom} to {top}")
    cuts = ["Cont" if lower in BELOW_METAL1 else tech.VIA_ABOVE[lower] for lower in chain[:-1]]
    return chain, cuts


def check_stack(drawn, net, amps, element, where):
    point = _point(_field(element, "point", where), f"{where}: point")
    bottom, top = _field(element, "bottom", where), _field(element, "top", where)
    for name in ("columns", "rows"):
        if _nm(_field(element, name, where), f"{where}: {name}") < 1:
            raise CheckError(f"{where}: {name} must be at least 1")
    chain, cuts = stack_layers(bottom, top)
    label = f"net {net}: stack {bottom} to {top} at {_at(point)} um"
    faults = []
    for lower, upper, via in zip(chain, chain[1:], cuts):
        try:
            need = needed_cuts(via, amps)
        except CheckError as problem:
            faults.append(f"{label}: {via} at {_ma(amps)}: {problem}")
            continue
        pads = {name: drawn.polygons_at(name, point) for name in (lower, upper)}
        missing = [name for name, held in pads.items() if held.is_empty()]
        if missing:
            faults.append(f"{label}: the point lies on no {' and no '.join(missing)};"
                          f" {_ma(amps)} needs {need} {via} cuts")
            continue
        overlap = pads[lower] & pads[upper]
        found = drawn.region(via).inside(overlap).count()
        if found < need:
            faults.append(f"{label}: {_ma(amps)} needs {need} {via} cuts, {found} between {lower} and {upper}")
    return faults


def narrowest_nm(body, box, direction):
    """The least total width of the body across the flow, over every slab between its vertex coordinates."""
    vertical = direction == "vertical"
    low, high = (box.bottom, box.top) if vertical else (box.left, box.right)
    edges = {low, high}
    for polygon in body.each():
        for point in polygon.each_point_hull():
            edges.add(point.y if vertical else point.x)
    edges = sorted(value for value in edges if low <= value <= high)
    least = None
    for start, end in zip(edges, edges[1:]):
        slab = db.Box(box.left, start, box.right, end) if vertical else db.Box(start, box.bottom, end, box.top)
        width = (body & db.Region(slab)).area() / (end - start)
        least = width if least is None else min(least, width)
    return least


def check_resistor(drawn, net, amps, element, where):
    corners = _field(element, "box", where)
    if not isinstance(corners, list) or len(corners) != 4:
        raise CheckError(f"{where}: box {corners!r} is not [left, bottom, right, top]")
    left, bottom, right, top = (_nm(value, f"{where}: box") for value in corners)
    if left >= right or bottom >= top:
        raise CheckError(f"{where}: box {corners!r} is empty")
    direction = _field(element, "direction", where)
    if direction not in ("vertical", "horizontal"):
        raise CheckError(f"{where}: direction {direction!r} is neither vertical nor horizontal")
    _nm(_field(element, "width_nm", where), f"{where}: width_nm")
    box = db.Box(left, bottom, right, top)
    need = needed_rppd_width_nm(amps)
    body = drawn.region("GatPoly") & db.Region(box)
    label = f"net {net}: rppd body {_place(box)} um"
    if body.is_empty():
        return [f"{label}: no GatPoly in the box; {_ma(amps)} needs {_um(need)} um"]
    width = narrowest_nm(body, box, direction)
    if width + 1e-6 < need:
        return [f"{label}: {_ma(amps)} needs {_um(need)} um across, the body is {_um(width)} um at its narrowest"]
    return []


# the cell

KINDS = (("wires", check_wire), ("stacks", check_stack), ("resistors", check_resistor))


def _loaded(value, reader):
    return reader(value) if isinstance(value, (str, Path)) else value


def table_path(record):
    """The record's table, relative to the repository root unless absolute."""
    path = _field(record, "table", "route record")
    if not isinstance(path, str) or not path:
        raise CheckError(f"route record table {path!r} is not a path")
    return ROOT / path


def inspect(gds, record, table=None):
    """The cell's name, its faults and its counts of wires, stacks and resistors.

    gds is a path or a Layout, record and table are paths or what their readers return, and a table of None
    is the record's own table.
    """
    name = Path(gds).stem if isinstance(gds, (str, Path)) else "?"
    counts = {kind: 0 for kind, _ in KINDS}
    try:
        record = _loaded(record, read_record)
        if isinstance(record.get("cell"), str):
            name = record["cell"]
        drawn = Drawn(_loaded(gds, read_layout))
        table = _loaded(table_path(record) if table is None else table, read_table)
        cell = _field(record, "cell", "route record")
        nets = _field(record, "nets", "route record")
        if not isinstance(nets, dict) or not all(isinstance(key, str) for key in nets.values()):
            raise CheckError("route record nets is not an object of net to table key")
        lists = {kind: _field(record, kind, "route record") for kind, _ in KINDS}
        for kind, elements in lists.items():
            if not isinstance(elements, list):
                raise CheckError(f"route record {kind} is not a list")
        if not nets or not any(lists.values()):
            raise CheckError("route record holds no net or no element to check")
    except CheckError as problem:
        return name, [f"{name}: cannot check: {problem}"], counts

    faults = []
    if drawn.top.name != cell:
        faults.append(f"the GDS top cell is {drawn.top.name}, the record's cell is {cell}")
    for net, key in sorted(nets.items()):
        if key not in table:
            faults.append(f"net {net}: its key {key!r} has no current in the table")
    for text, position in drawn.labels():
        if text not in nets:
            faults.append(f"label {text!r} at {_at((position.x, position.y))} um names no net of the record")

    for kind, checker in KINDS:
        for index, element in enumerate(lists[kind]):
            where = f"{kind}[{index}]"
            try:
                net, amps = _current(nets, table, element, where)
                faults.extend(checker(drawn, net, amps, element, where))
            except CheckError as problem:
                faults.append(f"cannot check {problem}")
        counts[kind] = len(lists[kind])
    return cell, [f"{cell}: {fault}" for fault in faults], counts


def check(gds, record, table):
    """Every fault of a cell, one line each; an empty list is a pass."""
    return inspect(gds, record, table)[1]


def default_record(gds_path):
    return Path(gds_path).with_suffix(".route.json")


def check_built(gds_path, record=None, table=None):
    """Every fault of a built cell, with the record beside its GDS and the record's own table by default."""
    return check(gds_path, record or default_record(gds_path), table)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m layout.check_current",
                                     description="current-density check of a built cell")
    parser.add_argument("gds", help="build/gds/CELL.gds")
    parser.add_argument("--record", help="route record (default: CELL.route.json beside the GDS)")
    parser.add_argument("--table", help="current table (default: the record's table)")
    options = parser.parse_args(argv)

    name, faults, counts = inspect(options.gds, options.record or default_record(options.gds), options.table)
    for fault in faults:
        print(f"current: {fault}")
    if faults:
        return 1
    print(f"current: {name}: {counts['wires']} wires, {counts['stacks']} stacks,"
          f" {counts['resistors']} resistors within the limits (105 C figures)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
