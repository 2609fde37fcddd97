# Deliberate test bug: a planted fault for signoff, never a repair.
# It opens one head of one rppd unit in a built GDS (signoff plants it in its
# own copy of the project) by deleting the head's contacts (Cont), so the
# head's Metal1 no longer reaches its GatPoly and signoff's LVS must fail.
# The unit is found through the placement map.
#
#   .venv/bin/python tests/faults/open_rf_terminal.py IN.gds IN.map.json OUT.gds --group R_F --side A --net OUT
#   klayout -zz -r tests/faults/open_rf_terminal.py -rd args="IN.gds IN.map.json OUT.gds --side A --net PA"
#
# The unit must be the only rppd unit of the map that matches every option
# given; --net picks the head (PLUS or MINUS) on that net. A unit without a
# "group" key (the array test cells' maps) is taken to be in the group that
# --default-group names, and in none if it is not given. The unit's cell is
# shared by its neighbours, so the cells above it on its path are copied and
# the chosen instance alone is flattened into the last copy (the top cell when
# the unit is placed there); every other instance keeps its contacts.

import argparse
import json
import shlex
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from layout import arrays, tech  # noqa: E402

# the map's centre is the body's centre in whole nm, rounded down
CENTRE_TOLERANCE_NM = 1


class Failure(Exception):
    """The fault cannot be planted as asked."""


def arguments(argv):
    parser = argparse.ArgumentParser(prog="open_rf_terminal.py", description="Open one rppd head of a built GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("map", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--group", help="the unit's device name in the block (the map's \"group\")")
    parser.add_argument("--default-group", help="the group of every unit that has no \"group\" in the map")
    parser.add_argument("--side", help="A, B or dummy")
    parser.add_argument("--net", required=True, help="the net of the head to open")
    return parser.parse_args(argv)


# the unit and its head

def read_map(path):
    try:
        units = arrays.read_map(path)
    except arrays.MapError as problem:
        raise Failure(str(problem)) from None
    cell = json.loads(Path(path).read_text()).get("cell")
    if not isinstance(cell, str) or not cell:
        raise Failure(f"placement map {path} names no cell")
    return cell, units


def chosen_unit(units, group, default_group, side, net):
    """The one rppd unit that matches every selection given, and its head (PLUS or MINUS) on net."""
    matching = []
    for unit in units:
        if unit["device"] != "rppd":
            continue
        if group is not None and unit.get("group", default_group) != group:
            continue
        if side is not None and unit["side"] != side:
            continue
        nets = unit.get("nets")
        if not isinstance(nets, dict):
            raise Failure(f"unit {unit['name']} has no table of nets")
        if net in (nets.get("PLUS"), nets.get("MINUS")):
            matching.append(unit)

    selection = f"group {group}, side {side}, net {net}"
    if not matching:
        raise Failure(f"no rppd unit matches {selection}")
    if len(matching) > 1:
        names = ", ".join(unit["name"] for unit in matching)
        raise Failure(f"{len(matching)} rppd units match {selection} ({names}); exactly one may")

    unit = matching[0]
    if unit["nets"]["PLUS"] == unit["nets"]["MINUS"]:
        raise Failure(f"both heads of {unit['name']} are on {net}")
    for key in ("w_nm", "l_nm"):
        if not isinstance(unit.get(key), int) or isinstance(unit.get(key), bool):
            raise Failure(f"unit {unit['name']} has no whole {key}")
    head = "PLUS" if unit["nets"]["PLUS"] == net else "MINUS"
    return unit, head


def read_gds(path, cell_name):
    if not Path(path).is_file():
        raise Failure(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise Failure(f"GDS {path} cannot be read: {problem}") from None
    if not layout.has_cell(cell_name):
        raise Failure(f"GDS {path} has no cell {cell_name}, which the map names")
    return layout, layout.cell(cell_name)


def layer(layout, name):
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        raise Failure(f"the GDS has no {name} layer")
    return index


def found_body(top, unit):
    """The unit's PolyRes body: (iterator path, local cell, local body box, transformation to top)."""
    layout = top.layout()
    centre = db.Point(unit["x_nm"], unit["y_nm"])
    bodies = []
    shapes = top.begin_shapes_rec(layer(layout, "PolyRes"))
    while not shapes.at_end():
        local = shapes.shape().bbox()
        placed = local.transformed(shapes.trans())
        offset = placed.center() - centre
        if abs(offset.x) <= CENTRE_TOLERANCE_NM and abs(offset.y) <= CENTRE_TOLERANCE_NM:
            bodies.append((list(shapes.path()), shapes.cell(), local, db.ICplxTrans(shapes.trans())))
        shapes.next()

    if len(bodies) != 1:
        raise Failure(f"{len(bodies)} PolyRes bodies are centred at ({centre.x}, {centre.y}) nm, where the map "
                      f"places {unit['name']}; exactly one must be")
    path, cell, local, transformation = bodies[0]
    if (local.width(), local.height()) != (unit["w_nm"], unit["l_nm"]):
        raise Failure(f"the body at ({centre.x}, {centre.y}) nm is {local.width()} by {local.height()} nm, "
                      f"not the map's w {unit['w_nm']} by l {unit['l_nm']} nm of {unit['name']}")
    return path, cell, local, transformation


def head_region(cell, body, head):
    """The head's GatPoly beyond the body, in the cell's own coordinates: PLUS above the body, MINUS below."""
    poly = db.Region(cell.shapes(layer(cell.layout(), "GatPoly"))).interacting(db.Region(body))
    beyond = db.Box(body.left, body.top, body.right, poly.bbox().top) if head == "PLUS" \
        else db.Box(body.left, poly.bbox().bottom, body.right, body.bottom)
    region = poly & db.Region(beyond)
    if region.is_empty():
        raise Failure(f"no GatPoly {head} head drawn in cell {cell.name} beside its body")
    return region


# the copy of the path, and the contacts

def member(parent, placed, placement):
    """The instance of parent that is placed (an instance array) at placement, alone: an array is exploded."""
    found = [each for each in parent.each_inst() if each.cell_inst == placed]
    if not found:
        raise Failure(f"no instance of cell {placed.cell_index} in {parent.name} on the unit's path")
    instance = found[0]
    if instance.size() == 1:
        return instance

    # the array's members become single instances; the one on the path is found by its placement
    instance.explode()
    for each in parent.each_inst():
        if each.cell_index == placed.cell_index and each.size() == 1 and each.cplx_trans == placement:
            return each
    raise Failure(f"the array member on the unit's path was lost in {parent.name}")


def opened_path(top, path):
    """The cell that holds the unit's shapes on a path of its own, and its transformation to top."""
    layout = top.layout()
    steps = [(element.cell_inst().dup(), element.specific_cplx_trans()) for element in path]
    parent, transformation, replaced = top, db.ICplxTrans(), []
    for depth, (placed, placement) in enumerate(steps):
        instance = member(parent, placed, placement)
        if depth == len(steps) - 1:
            instance.flatten()
            break
        original = instance.cell
        copy = original.dup()
        copy.name = layout.unique_cell_name(f"{original.name}_opened")
        instance.cell_index = copy.cell_index()
        replaced.append((original.cell_index(), copy.cell_index()))
        transformation = transformation * instance.cplx_trans
        parent = copy

    # a cell placed only on the path is replaced by its copy, so no orphan stays behind as a second top cell
    for original, copy in replaced:
        if layout.cell(original).parent_cells() == 0:
            name = layout.cell(original).name
            layout.delete_cell(original)
            layout.cell(copy).name = name
    return parent, transformation


def open_head(layout, top, unit, head):
    """Deletes the Cont shapes of the unit's head; returns how many."""
    contact = layer(layout, "Cont")
    path, cell, body, to_top = found_body(top, unit)
    head_top = head_region(cell, body, head).transformed(to_top)

    parent, parent_to_top = opened_path(top, path)
    head_here = head_top.transformed(parent_to_top.inverted())
    doomed = [shape for shape in parent.shapes(contact).each_overlapping(head_here.bbox())
              if not (db.Region(shape.polygon) & head_here).is_empty()]
    if not doomed:
        raise Failure(f"no Cont at the {head} head of {unit['name']}")
    for shape in doomed:
        parent.shapes(contact).erase(shape)

    # a contact drawn at the head in another cell would keep it connected
    left = db.Region(top.begin_shapes_rec_overlapping(contact, head_top.bbox())) & head_top
    if not left.is_empty():
        raise Failure(f"{left.count()} Cont shapes at the {head} head of {unit['name']} lie in other cells")
    return len(doomed)


def main(argv):
    options = arguments(argv)
    if options.side is not None and options.side not in arrays.SIDES.values():
        raise Failure(f"side {options.side} is not A, B or dummy")
    cell_name, units = read_map(options.map)
    unit, head = chosen_unit(units, options.group, options.default_group, options.side, options.net)
    layout, top = read_gds(options.gds, cell_name)

    removed = open_head(layout, top, unit, head)

    # written under a temporary name first, so a failed write leaves no half GDS at the output
    partial = options.output.with_name(options.output.name + ".partial")
    saving = db.SaveLayoutOptions()
    saving.format = "GDS2"
    try:
        layout.write(str(partial), saving)
        partial.replace(options.output)
    except (RuntimeError, OSError) as problem:
        raise Failure(f"cannot write {options.output}: {problem}") from None
    print(f"{unit['name']}: {removed} Cont shapes of the {head} head on {options.net} removed; {options.output}")


def run(argv):
    try:
        main(argv)
    except Failure as problem:
        print(f"open_rf_terminal: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    # under klayout -zz -r the arguments come as one string: -rd args="..."
    given = shlex.split(globals()["args"]) if isinstance(globals().get("args"), str) else sys.argv[1:]
    sys.exit(run(given))
