"""Guard-ring check of a built cell: python -m layout.check_guard_ring build/gds/CELL.gds [--map M]

The ring is where Activ, pSD and Metal1 overlap, merged on the flattened cell; a ring is a polygon of that
overlap with a hole. Every unit of the placement map must lie inside the hole of a ring, and every ring that
holds a unit must carry contacts all round with no gap between neighbours, centre to centre along the ring's
centre line, longer than the contact pitch that layout/prims/ring.py draws (Cnt.a + Cnt.b). Each such ring's
Metal1 must reach a VSS label of the top cell through Metal1, or through the vias and metals above it. A unit
that no ring holds, but the overlap of two of the layers does, is reported as a break in the third layer.

A unit's extent is the box of the instance, at any depth, whose origin is exactly the unit's map centre (of
several there, the largest that holds no other unit's centre). A unit without such an instance is found by
its body instead, for an rppd segment the PolyRes shape under its centre. A unit found by neither is a fault.
A unit may touch the ring's inner edge but not cross it.
"""

import argparse
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from layout import arrays, tech
from layout import gds as gds_file

PITCH_NM = tech.rule_nm("Cnt.a") + tech.rule_nm("Cnt.b")
RING_LAYERS = ("Activ", "pSD", "Metal1")
BODY_LAYERS = {"rppd": "PolyRes"}
PORT = "VSS"


class CheckError(ValueError):
    """An input is missing or cannot be read."""


# readers

def read_layout(path):
    """(layout, top cell) of a GDS with one top cell, in database units of 1 nm."""
    try:
        return gds_file.read(path, dbu_um=tech.DBU_UM)
    except gds_file.GdsError as problem:
        raise CheckError(str(problem)) from None


def read_placement(path):
    """(cell, units) of a placement map that names its cell."""
    try:
        units = arrays.read_map(path)
    except arrays.MapError as problem:
        raise CheckError(str(problem)) from None
    cell = json.loads(Path(path).read_text()).get("cell")
    if not isinstance(cell, str) or not cell:
        raise CheckError(f"placement map {path} names no cell")
    for unit in units:
        for key in ("x_nm", "y_nm"):
            if abs(unit[key]) >= 2 ** 31:
                raise CheckError(f"placement map {path}: unit {unit['name']} has {key} = {unit[key]}, beyond a GDS")
    return cell, units


region = gds_file.shapes


# units

def instances_by_origin(layout, top):
    """{(x, y): [box, ...]} of every instance at any depth, by its origin in the top cell."""
    found = {}
    iterator = db.RecursiveInstanceIterator(layout, top)
    while not iterator.at_end():
        trans = iterator.trans() * iterator.inst_trans()
        found.setdefault((trans.disp.x, trans.disp.y), []).append(iterator.inst_cell().bbox().transformed(trans))
        iterator.next()
    return found


def unit_extent(unit, instances, others, bodies):
    """The box a unit covers in the GDS, or None when neither an instance nor a body is at its centre."""
    centre = db.Point(unit["x_nm"], unit["y_nm"])
    placed = [box for box in instances.get((centre.x, centre.y), [])
              if not any(box.contains(point) for point in others)]
    if placed:
        return max(placed, key=lambda box: (box.area(), box.width(), box.left, box.bottom))
    shapes = bodies.get(unit["device"])
    if shapes is None:
        return None
    under = [polygon for polygon in shapes.each() if polygon.bbox().contains(centre) and polygon.inside(centre)]
    if not under:
        return None
    return min(under, key=lambda polygon: (polygon.area(), polygon.bbox().left, polygon.bbox().bottom)).bbox()


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def enclosed(box, polygon):
    """Whether the box lies in one hole of the polygon (it may touch the hole's edge)."""
    for hole in holes(polygon):
        if box.inside(hole.bbox()) and (db.Region(box) - db.Region(hole)).is_empty():
            return True
    return False


def loops(shapes):
    return [polygon for polygon in shapes.merged().each() if polygon.holes() > 0]


# contacts along a ring

def centre_line(polygon):
    """Corner points of the ring's centre line: its outer edge, smoothed, drawn in by half its mean width.

    The smoothing takes off steps of the outer edge under a quarter of the ring's width (a strap's overlap
    of the ring's edge), so they add no length. The mean width is twice the area over the whole perimeter,
    exact for a ring of one width. When the drawn-in edge is not one polygon, the outer edge itself is
    used, which measures gaps round corners longer.
    """
    half = round(polygon.area() / polygon.perimeter())
    hull = db.Polygon(list(polygon.each_point_hull()))
    smooth = list(db.Region(hull).smoothed(half // 2, False).each())
    if len(smooth) == 1:
        hull = smooth[0]
    inner = list(db.Region(hull).sized(-half).each())
    if len(inner) == 1 and inner[0].holes() == 0:
        hull = inner[0]
    points = list(hull.each_point_hull())
    # counter-clockwise, so a gap is named in the order of increasing x along the bottom
    twice_area = sum(a.x * b.y - b.x * a.y for a, b in zip(points, points[1:] + points[:1]))
    return points if twice_area > 0 else points[::-1]


def arc_positions(points, path):
    """(length of the closed path, distance along it of each point's nearest place on the path)."""
    edges, start = [], 0.0
    for index, first in enumerate(path):
        second = path[(index + 1) % len(path)]
        length = first.distance(second)
        edges.append((first.x, first.y, second.x - first.x, second.y - first.y, start, length))
        start += length
    positions = []
    for x, y in points:
        best = None
        for x0, y0, dx, dy, offset, length in edges:
            if length == 0:
                continue
            fraction = min(1.0, max(0.0, ((x - x0) * dx + (y - y0) * dy) / (length * length)))
            distance = math.hypot(x - x0 - fraction * dx, y - y0 - fraction * dy)
            if best is None or distance < best[0]:
                best = (distance, offset + fraction * length)
        positions.append(best[1])
    return start, positions


def contact_gaps(centres, path):
    """[(gap, first centre, next centre)] between neighbouring contacts round the closed path, in nm."""
    total, positions = arc_positions(centres, path)
    ordered = sorted(zip(positions, centres))
    gaps = []
    for index, (position, centre) in enumerate(ordered):
        following, after = ordered[(index + 1) % len(ordered)]
        gap = following - position if index + 1 < len(ordered) else total - position + following
        gaps.append((gap, centre, after))
    return gaps


def _figure(value):
    text = f"{float(value):.1f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _point(x, y):
    return f"({_figure(x)}, {_figure(y)}) nm"


def _box(box):
    return f"({box.left}, {box.bottom}; {box.right}, {box.top}) nm"


def check_contacts(polygon, contacts):
    """(faults, count) of the contacts inside one ring."""
    inside = contacts.inside(db.Region(polygon))
    centres = [((box.left + box.right) / 2, (box.bottom + box.top) / 2) for box in (p.bbox() for p in inside.each())]
    where = _box(polygon.bbox())
    if not centres:
        return [f"the ring at {where} has no contact"], 0
    faults = []
    for gap, first, second in contact_gaps(centres, centre_line(polygon)):
        if round(gap, 3) > PITCH_NM:
            faults.append(f"contact gap {_figure(gap)} nm along the ring from the contact at {_point(*first)}"
                          f" to the one at {_point(*second)}, limit {PITCH_NM} nm (one pitch, Cnt.a + Cnt.b)")
    return faults, len(centres)


# VSS

def vss_labels(layout, top):
    """[(metal, layer name, point)] of the top cell's own VSS labels on a metal, its pin or its text layer."""
    found = []
    for metal in tech.METALS:
        for name in (metal, f"{metal}.pin", f"{metal}.text"):
            if name not in tech.LAYERS:
                continue
            index = layout.find_layer(*tech.layer(name))
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                if shape.text_string == PORT:
                    found.append((metal, name, shape.text_pos))
    return found


def joined_metal(layout, top, start):
    """{metal: Region} of everything joined to the Metal1 region start through the vias and metals above."""
    metals = {metal: region(layout, top, metal) for metal in tech.METALS}
    vias = {metal: region(layout, top, tech.VIA_ABOVE[metal]) for metal in tech.METALS[:-1]}
    cuts = {lower: vias[lower].interacting(metals[lower]).interacting(metals[upper])
            for lower, upper in zip(tech.METALS, tech.METALS[1:])}
    net = {metal: db.Region() for metal in tech.METALS}
    net["Metal1"] = metals["Metal1"].interacting(start)
    while True:
        before = {metal: shapes.count() for metal, shapes in net.items()}
        for lower, upper in zip(tech.METALS, tech.METALS[1:]):
            net[upper] = net[upper] + metals[upper].interacting(cuts[lower].interacting(net[lower]))
            net[lower] = net[lower] + metals[lower].interacting(cuts[lower].interacting(net[upper]))
        for metal in tech.METALS:
            net[metal] = net[metal].merged()
        if {metal: shapes.count() for metal, shapes in net.items()} == before:
            return net


def tied(net, labels):
    for metal, _, point in labels:
        if not net[metal].interacting(db.Texts([db.Text(PORT, db.Trans(point))])).is_empty():
            return True
    return False


# the check

def inspect(gds, placement):
    """(cell, faults, summary): the summary line is None unless the cell passes."""
    name = Path(gds).name.removesuffix(".gds")
    try:
        layout, top = read_layout(gds)
        name = top.name
        cell, units = read_placement(placement)
        if cell != top.name:
            raise CheckError(f"placement map {placement} is of cell {cell!r}, but the GDS's top cell is {top.name!r}")
    except CheckError as problem:
        return name, [f"{name}: cannot check: {problem}"], None

    activ, implant, metal1 = (region(layout, top, layer) for layer in RING_LAYERS)
    rings = loops(activ & implant & metal1)
    pairs = {"Activ": loops(implant & metal1), "pSD": loops(activ & metal1), "Metal1": loops(activ & implant)}

    # units and the rings round them
    faults = []
    instances = instances_by_origin(layout, top)
    bodies = {device: region(layout, top, layer, merged=False) for device, layer in BODY_LAYERS.items()}
    centres = [db.Point(unit["x_nm"], unit["y_nm"]) for unit in units]
    used, outside, broken = set(), [], {}
    for index, unit in enumerate(units):
        others = [point for other, point in enumerate(centres) if other != index and point != centres[index]]
        extent = unit_extent(unit, instances, others, bodies)
        where = f"{unit['name']} ({unit['device']}) at {_point(unit['x_nm'], unit['y_nm'])}"
        if extent is None:
            faults.append(f"{name}: {where}: no instance has its origin there and no"
                          f" {BODY_LAYERS.get(unit['device'], 'body')} shape lies under it")
            continue
        holding = [ring for ring, polygon in enumerate(rings) if enclosed(extent, polygon)]
        if holding:
            used.update(holding)
            continue
        layers = [layer for layer, found in pairs.items() if any(enclosed(extent, polygon) for polygon in found)]
        for layer in layers:
            broken.setdefault(layer, []).append(unit["name"])
        if not layers:
            outside.append((where, extent))
    for layer, names in broken.items():
        others = " and ".join(other for other in RING_LAYERS if other != layer)
        faults.append(f"{name}: the ring is broken in {layer}: {others} close round {len(names)} units"
                      f" ({', '.join(names[:3])}{', ...' if len(names) > 3 else ''}) but {layer} does not")
    if not used and not broken and outside:
        faults.append(f"{name}: no closed ring of {', '.join(RING_LAYERS)} round any of the {len(outside)} units"
                      f" found in the GDS")
    else:
        for where, extent in outside:
            faults.append(f"{name}: {where}: its extent {_box(extent)} is not inside a closed ring of"
                          f" {', '.join(RING_LAYERS)}")

    # contacts and VSS of each ring that holds a unit
    labels = vss_labels(layout, top)
    if used and not labels:
        faults.append(f"{name}: the top cell has no {PORT} label on a metal")
    count = 0
    contacts = region(layout, top, "Cont")
    for ring in sorted(used):
        polygon = rings[ring]
        ring_faults, found = check_contacts(polygon, contacts)
        faults += [f"{name}: {fault}" for fault in ring_faults]
        count += found
        if labels and not tied(joined_metal(layout, top, db.Region(polygon)), labels):
            placed = ", ".join(f"{layer} {_point(point.x, point.y)}" for _, layer, point in labels)
            faults.append(f"{name}: the ring at {_box(polygon.bbox())} is not joined to the {PORT} label ({placed})"
                          f" through Metal1 or the vias and metals above")
    if faults:
        return name, faults, None
    return name, [], f"guard ring: {name}: closed around {len(units)} units, {count} contacts, tied to {PORT}"


def check(gds, placement):
    """The faults of a built cell's guard ring; an empty list is a pass."""
    return inspect(gds, placement)[1]


def default_map(gds):
    return Path(gds).with_suffix(".map.json")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m layout.check_guard_ring",
                                     description="guard ring round every unit of a built cell, contacted and on VSS")
    parser.add_argument("gds", help="build/gds/CELL.gds")
    parser.add_argument("--map", help="placement map (default: CELL.map.json beside the GDS)")
    options = parser.parse_args(argv)

    _, faults, summary = inspect(options.gds, options.map or default_map(options.gds))
    for fault in faults:
        print(f"guard ring: {fault}")
    if faults or summary is None:
        return 1
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
