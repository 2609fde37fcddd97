"""Centroid check of a built cell's matched pairs: python -m layout.check_centroid build/gds/CELL.gds [--map M]

Each unit of the placement map is found in the GDS, an npn13G2 by its PCell instance's origin and an rppd
segment by its body's centre, and its side is read from its wiring by layout/sides.py. For every matched pair
(a group of the map, or the whole map when its units name no group) the centroids of A and B, from those
positions and sides, must agree to one grid step, and every row must end in a dummy at both ends.
"""

import argparse
import json
import math
import sys
import tempfile
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from layout import arrays, sides, tech
from layout import gds as gds_file

LIMIT_NM = tech.GRID_NM
PCELL = sides.PCELL


class CheckError(ValueError):
    """An input cannot be read, or the GDS cannot be traced."""


# readers

def read_layout(path):
    """(layout, top cell) of a GDS with one top cell."""
    try:
        return gds_file.read(path)
    except gds_file.GdsError as problem:
        raise CheckError(str(problem)) from None


def read_placement(path):
    """(cell, units, apart) of a placement map; a unit's group is its "group", or None when no unit names one;
    apart names cells whose units are no part of the map's pairs."""
    try:
        units = arrays.read_map(path)
    except arrays.MapError as problem:
        raise CheckError(str(problem)) from None
    try:
        apart = sides.read_apart(path)
    except sides.SideError as problem:
        raise CheckError(str(problem)) from None
    cell = json.loads(Path(path).read_text()).get("cell")
    named = [unit for unit in units if "group" in unit]
    if named and len(named) != len(units):
        raise CheckError(f"placement map {path}: {len(named)} of its {len(units)} units name a group, not all or none")
    for unit in named:
        if not isinstance(unit["group"], str) or not unit["group"]:
            raise CheckError(f"placement map {path}: unit {unit['name']} has group = {unit['group']!r}, not a name")
    names = [unit["name"] for unit in units]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CheckError(f"placement map {path} names more than one unit {', '.join(twice)}")
    for unit in units:
        if unit["device"] not in ("npn13G2", "rppd"):
            raise CheckError(f"placement map {path}: unit {unit['name']} is a {unit['device']!r}, not npn13G2 or rppd")
    return cell, units, apart


# units in the GDS

def found_units(layout, top, skipped=()):
    """(device, box, position, centre) of every npn13G2 PCell instance and rppd body in the GDS, but for those
    inside the skipped cells (the cells named apart and their variants, such as tia_bias in tia_pair).

    An npn13G2's position and centre are its PCell's origin. An rppd body's position is its centre rounded
    down to the whole nm, as the map writes it, and its centre is exact.
    """
    found = []
    skipped = list(skipped)
    iterator = db.RecursiveInstanceIterator(layout, top)
    if skipped:
        iterator.unselect_cells(skipped)
    while not iterator.at_end():
        cell = iterator.inst_cell()
        if cell.name.startswith(PCELL) and not sides.in_pcell(layout, iterator):
            trans = iterator.trans() * iterator.inst_trans()
            origin = (trans.disp.x, trans.disp.y)
            found.append(("npn13G2", cell.bbox().transformed(trans), origin, origin))
        iterator.next()
    shapes = top.begin_shapes_rec(layout.layer(*tech.layer("PolyRes")))
    if skipped:
        shapes.unselect_cells(skipped)
    bodies = db.Region(shapes).merged()
    for polygon in bodies.each():
        box = polygon.bbox()
        position = ((box.left + box.right) // 2, (box.bottom + box.top) // 2)
        centre = (Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2))
        found.append(("rppd", box, position, centre))
    return found


def locate(units, found):
    """({name: (position, centre)} of the units found in the GDS, faults by unit name).

    A unit is its device's instance or body at exactly its map position, else the nearest one not taken
    whose box holds the map position; a unit is faulted when that differs from the map or there is none.
    """
    located, faults = {}, {}
    taken = set()
    exact = {(device, position): index for index, (device, _, position, _) in enumerate(found)}
    for unit in units:
        index = exact.get((unit["device"], (unit["x_nm"], unit["y_nm"])))
        if index is not None and index not in taken:
            taken.add(index)
            located[unit["name"]] = found[index][2:]
    for unit in units:
        if unit["name"] in located:
            continue
        place = db.Point(unit["x_nm"], unit["y_nm"])
        near = [index for index, (device, box, _, _) in enumerate(found)
                if index not in taken and device == unit["device"] and box.contains(place)]
        if not near:
            faults[unit["name"]] = (f"{unit['name']}: no {unit['device']} in the GDS at the map's"
                                    f" ({place.x}, {place.y}) nm")
            continue
        index = min(near, key=lambda i: math.dist(found[i][2], (place.x, place.y)))
        taken.add(index)
        position = found[index][2]
        located[unit["name"]] = found[index][2:]
        faults[unit["name"]] = (f"{unit['name']}: at ({position[0]}, {position[1]}) nm in the GDS,"
                                f" {math.dist(position, (place.x, place.y)):.0f} nm from the map's"
                                f" ({place.x}, {place.y}) nm, limit 0 nm")
    extra = [f"an {device} at ({position[0]}, {position[1]}) nm in the GDS is no unit of the map"
             for index, (device, _, position, _) in enumerate(found) if index not in taken]
    return located, faults, extra


def traced_sides(gds, cell, units, located, folder, apart=()):
    """{name: traced unit} from sides.trace, on a copy of the map that holds the located units at their GDS
    positions, so one misplaced unit leaves the others traceable."""
    copy = []
    for unit in units:
        if unit["name"] in located:
            (x, y), _ = located[unit["name"]]
            copy.append({**unit, "x_nm": int(x), "y_nm": int(y)})
    if not copy:
        raise CheckError("no unit of the map is in the GDS")
    path = Path(folder) / "located.map.json"
    path.write_text(json.dumps({"cell": cell, "units": copy, "apart": list(apart)}))
    try:
        return {unit["name"]: unit for unit in sides.trace(gds, path)}
    except (sides.SideError, arrays.MapError) as problem:
        raise CheckError(f"sides cannot be traced: {problem}") from None


# figures of one group

def centroid(centres):
    """Mean of the centres, exact."""
    return (Fraction(sum(x for x, _ in centres), len(centres)), Fraction(sum(y for _, y in centres), len(centres)))


def offset_nm(first, second):
    return math.hypot(first[0] - second[0], first[1] - second[1])


def within_limit(first, second):
    # exact in fractions, so an offset of exactly one grid step is never lost to rounding
    return (first[0] - second[0]) ** 2 + (first[1] - second[1]) ** 2 <= LIMIT_NM ** 2


def rows(members):
    """The group's rows, lowest first: the traced sides of the units at one GDS height, left to right."""
    by_height = {}
    for (x, y), side, name in members:
        by_height.setdefault(y, []).append((x, side, name))
    return [(y, sorted(row)) for y, row in sorted(by_height.items())]


def _figure(value):
    text = f"{float(value):.2f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def check_group(units, located, traced):
    """(faults, summary) of one group's units."""
    faults = []
    for unit in units:
        found = traced.get(unit["name"])
        if found is None or unit["name"] not in located:
            continue
        if found["traced"] != unit["side"]:
            wired = f"wired to {found['traced']}" if found["traced"] else f"on no side ({found['problem']})"
            faults.append(f"{unit['name']}: labelled {unit['side']} in the map but {wired};"
                          f" reached {sides.describe(found['reached'])}")

    members = [(located[unit["name"]][0], traced[unit["name"]]["traced"], unit["name"]) for unit in units
               if unit["name"] in located and unit["name"] in traced]
    centres = {side: [located[name][1] for _, traced_side, name in members if traced_side == side] for side in "AB"}
    offset = None
    for side, chosen in centres.items():
        if not chosen:
            faults.append(f"no unit is wired to {side}, so its centroid is undefined")
    if all(centres.values()):
        a, b = centroid(centres["A"]), centroid(centres["B"])
        offset = offset_nm(a, b)
        if not within_limit(a, b):
            faults.append(f"A and B centroids {_figure(offset)} nm apart, limit {LIMIT_NM} nm (one grid step);"
                          f" A at ({_figure(a[0])}, {_figure(a[1])}) nm, B at ({_figure(b[0])}, {_figure(b[1])}) nm")

    drawn = rows(members)
    for y, row in drawn:
        ends = {"left": row[0], "right": row[-1]}
        wrong = [f"{end} ({name}) in {side or 'a unit on no side'}" for end, (_, side, name) in ends.items()
                 if side != "dummy"]
        if wrong:
            faults.append(f"the row at y = {y} nm ends at its {' and its '.join(wrong)}, limit a dummy at both ends")
    summary = (f"A and B {_figure(offset)} nm apart, {len(drawn)} {'row ends' if len(drawn) == 1 else 'rows end'}"
               " in dummies") if offset is not None else None
    return faults, summary


# the check

def inspect(gds, placement):
    """(cell, faults, summaries): each fault or summary line names the cell and the group."""
    name = Path(gds).name.removesuffix(".gds")
    try:
        layout, top = read_layout(gds)
        name = top.name
        cell, units, apart = read_placement(placement)
        if cell != top.name:
            raise CheckError(f"placement map {placement} is of cell {cell!r}, but the GDS's top cell is {top.name!r}")
        skipped = [index for indices in sides.apart_cells(layout, top, apart).values() for index in indices]
    except sides.SideError as problem:
        return name, [f"{name}: cannot check: placement map {placement}: {problem}"], []
    except CheckError as problem:
        return name, [f"{name}: cannot check: {problem}"], []

    groups = {}
    for unit in units:
        groups.setdefault(unit.get("group"), []).append(unit)
    labels = {group: name if group is None else f"{name} {group}" for group in groups}
    located, unit_faults, extra = locate(units, found_units(layout, top, skipped))
    faults = [f"{labels[unit.get('group')]}: {unit_faults[unit['name']]}" for unit in units
              if unit["name"] in unit_faults]
    faults += [f"{name}: {line}" for line in extra]
    try:
        with tempfile.TemporaryDirectory() as folder:
            traced = traced_sides(gds, cell, units, located, folder, apart)
    except CheckError as problem:
        return name, faults + [f"{name}: cannot check: {problem}"], []

    summaries = []
    for group, members in groups.items():
        group_faults, summary = check_group(members, located, traced)
        faults += [f"{labels[group]}: {line}" for line in group_faults]
        if not group_faults and not any(unit["name"] in unit_faults for unit in members):
            summaries.append(f"{labels[group]}: {summary}")
    return name, faults, summaries


def check(gds, placement):
    """The faults of a built cell's matched pairs; an empty list is a pass."""
    return inspect(gds, placement)[1]


def default_map(gds):
    return Path(gds).with_suffix(".map.json")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m layout.check_centroid",
                                     description="centroid and end-dummy check of a built cell's matched pairs")
    parser.add_argument("gds", help="build/gds/CELL.gds")
    parser.add_argument("--map", help="placement map (default: CELL.map.json beside the GDS)")
    options = parser.parse_args(argv)

    _, faults, summaries = inspect(options.gds, options.map or default_map(options.gds))
    for fault in faults:
        print(f"centroid: {fault}")
    if faults:
        return 1
    for summary in summaries:
        print(f"centroid: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
