"""Each array unit's side read from its connections in the GDS rather than from its placement map's label.

The metal from Metal1 to TopMetal1 and the vias between are joined into nets on a flattened copy of the
layout, and each net is named by the top cell's port labels on it. An npn13G2 unit's C, B and E are probed
at its PCell's pins, an rppd segment's heads at the contacts beyond either end of its body. A head on a net
without a label (a series chain's link) is followed through the other segments on that net to the labelled
nets it reaches. compare lists the units whose traced side is not their map's.
"""

import json
from pathlib import Path

import klayout.db as db

from layout import arrays, tech

VIAS = [tech.VIA_ABOVE[metal] for metal in tech.METALS[:-1]]
PCELL = "npn13G2"
PCELL_TERMINALS = {"C": "Metal1", "B": "Metal1", "E": "Metal2"}


class SideError(ValueError):
    """A GDS that cannot be traced, or that does not hold the units its placement map names."""


def npn_ports(nets=None):
    """The labels each terminal of a side reaches: device A or B by nets (arrays.NPN_NETS by default), dummies VSS."""
    nets = arrays.NPN_NETS if nets is None else nets
    ports = {side: {terminal: {net} for terminal, net in nets[side].items()} for side in nets}
    ports["dummy"] = {terminal: {"VSS"} for terminal in "CBE"}
    return ports


def rppd_ports(devices=("A", "B")):
    """A segment of side X has each head on PX or MX, through its chain; a dummy's heads are on VSS."""
    ports = {side: {head: {f"P{side}", f"M{side}"} for head in ("PLUS", "MINUS")} for side in devices}
    ports["dummy"] = {head: {"VSS"} for head in ("PLUS", "MINUS")}
    return ports


def side_of(reached, ports):
    """(side, None) for the one side whose labels hold every terminal's reach, else (None, the problem).

    reached maps each terminal to the set of labels it reaches; a terminal that reaches none, or
    terminals that reach labels of different sides, leave the unit on no side.
    """
    empty = sorted(terminal for terminal, labels in reached.items() if not labels)
    if empty:
        return None, f"{', '.join(empty)} {'reaches' if len(empty) == 1 else 'reach'} no port"
    for side, expected in ports.items():
        if set(expected) == set(reached) and all(reached[t] <= expected[t] for t in reached):
            return side, None
    return None, "its terminals reach no one side"


def describe(reached):
    return ", ".join(f"{terminal}: {'+'.join(sorted(labels)) or 'no port'}" for terminal, labels in reached.items())


# reading

def _layout(gds):
    path = Path(gds)
    if not path.is_file():
        raise SideError(f"no GDS {path}; make gds writes it")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise SideError(f"GDS {path} cannot be read: {problem}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SideError(f"GDS {path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def _map(path, top_name):
    units = arrays.read_map(path)
    cell = json.loads(Path(path).read_text()).get("cell")
    if cell != top_name:
        raise SideError(f"placement map {path} is of cell {cell!r}, but the GDS's top cell is {top_name!r}")
    for unit in units:
        if unit["device"] not in ("npn13G2", "rppd"):
            raise SideError(f"placement map {path}: unit {unit['name']} is a {unit['device']!r}, not npn13G2 or rppd")
    for key in ("name", "place"):
        values = [unit["name"] if key == "name" else (unit["x_nm"], unit["y_nm"]) for unit in units]
        twice = sorted({str(value) for value in values if values.count(value) > 1})
        if twice:
            raise SideError(f"placement map {path} names more than one unit at the {key} {', '.join(twice)}")
    return units


def _index(layout, name):
    return layout.layer(*tech.layer(name))


def _labels(layout, top):
    """(metal, point, text) of every label in the top cell on a metal or its pin or text layer."""
    found = []
    for metal in tech.METALS:
        for name in (metal, f"{metal}.pin", f"{metal}.text"):
            if name not in tech.LAYERS:
                continue
            for shape in top.shapes(_index(layout, name)).each(db.Shapes.STexts):
                found.append((metal, shape.text.trans.disp, shape.text.string))
    return found


def _npn_pins(layout, top):
    """{(x, y): {terminal: (metal, centre)}} of every npn13G2 PCell placed under the top cell."""
    placed = {}
    iterator = db.RecursiveInstanceIterator(layout, top)
    while not iterator.at_end():
        cell = iterator.inst_cell()
        if cell.name.startswith(PCELL):
            trans = iterator.trans() * iterator.inst_trans()
            if trans.angle != 0 or trans.is_mirror():
                raise SideError(f"the {PCELL} at {trans.disp} is turned or mirrored")
            pins = _pcell_pins(cell)
            placed[(trans.disp.x, trans.disp.y)] = {t: (metal, trans * centre) for t, (metal, centre) in pins.items()}
        iterator.next()
    return placed


def _pcell_pins(cell):
    # the PCell names its pins by texts on the TEXT layer inside them
    layout = cell.layout()
    texts = [(shape.text.trans.disp, shape.text.string)
             for shape in cell.shapes(_index(layout, "TEXT")).each(db.Shapes.STexts)]
    pins = {}
    for terminal, metal in PCELL_TERMINALS.items():
        boxes = [shape.bbox() for shape in cell.shapes(_index(layout, f"{metal}.pin")).each() if not shape.is_text()]
        boxes = [box for box in boxes if any(text == terminal and box.contains(point) for point, text in texts)]
        if len(boxes) != 1:
            raise SideError(f"the {PCELL} cell {cell.name} has {len(boxes)} {metal} pins labelled {terminal}, not one")
        pins[terminal] = (metal, boxes[0].center())
    return pins


class Nets:
    """The metal's nets on a flattened copy of the top cell, each named by the port labels on it."""

    def __init__(self, layout, top, labels):
        top.flatten(True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {name: self.l2n.make_layer(_index(layout, name), name) for name in tech.METALS + VIAS}
        for metal in tech.METALS:
            self.l2n.connect(self.layers[metal])
        for lower, upper in zip(tech.METALS, tech.METALS[1:]):
            via = self.layers[tech.VIA_ABOVE[lower]]
            self.l2n.connect(via)
            self.l2n.connect(self.layers[lower], via)
            self.l2n.connect(via, self.layers[upper])
        self.l2n.extract_netlist()
        self.names = {}
        for metal, point, text in labels:
            net = self.at(metal, point)
            if net is None:
                raise SideError(f"the label {text} at ({point.x}, {point.y}) nm is over no {metal}")
            self.names.setdefault(net, set()).add(text)

    def at(self, metal, point):
        """The net's id under the point on the metal, or None where there is no metal."""
        net = self.l2n.probe_net(self.layers[metal], db.Point(point.x, point.y))
        return None if net is None else net.cluster_id

    def labels(self, net):
        return set(self.names.get(net, ()))


def _flat(layout, top, name):
    return db.Region(top.begin_shapes_rec(_index(layout, name))).merged()


def _containing(region, point):
    return [polygon for polygon in region.each() if polygon.inside(point)]


def _rppd_heads(layout, top, units):
    """{name: {head: [contact centres]}} of every segment, found from its body's centre in the map."""
    bodies, poly = _flat(layout, top, "PolyRes"), _flat(layout, top, "GatPoly")
    contacts = db.Region(top.begin_shapes_rec(_index(layout, "Cont")))
    heads, matched = {}, set()
    for unit in units:
        centre = db.Point(unit["x_nm"], unit["y_nm"])
        body, strip = _containing(bodies, centre), _containing(poly, centre)
        if len(body) != 1 or len(strip) != 1:
            raise SideError(f"segment {unit['name']}: no one rppd body at ({centre.x}, {centre.y}) nm in the GDS")
        body = body[0].bbox()
        matched.add(body)
        cuts = [polygon.bbox() for polygon in contacts.inside(db.Region(strip[0])).each()]
        heads[unit["name"]] = {"PLUS": [cut.center() for cut in cuts if cut.bottom >= body.top],
                               "MINUS": [cut.center() for cut in cuts if cut.top <= body.bottom]}
    if bodies.count() != len(matched) or len(matched) != len(units):
        raise SideError(f"the GDS holds {bodies.count()} rppd bodies, of which the map's {len(units)} segments"
                        f" lie on {len(matched)}")
    return heads


# tracing

def _check_coverage(found, units, device, where):
    """Every unit of the map is found in the GDS, and the GDS holds no unit the map lacks."""
    mapped = {(unit["x_nm"], unit["y_nm"]) for unit in units if unit["device"] == device}
    missing, extra = sorted(mapped - set(found)), sorted(set(found) - mapped)
    if missing or extra:
        raise SideError(f"{where}: the map's {device} units at {missing} are not in the GDS, and the GDS's at {extra}"
                        " are not in the map")


def trace(gds, map_path, npn_nets=None):
    """One entry per unit of the map: its name, device, map side, traced side (None where it is on no side),
    what each terminal reached and the problem, if any."""
    layout, top = _layout(gds)
    units = _map(map_path, top.name)
    npn_units = [unit for unit in units if unit["device"] == "npn13G2"]
    rppd_units = [unit for unit in units if unit["device"] == "rppd"]
    pins = _npn_pins(layout, top)
    _check_coverage(pins, npn_units, "npn13G2", gds)
    heads = _rppd_heads(layout, top, rppd_units)
    nets = Nets(layout, top, _labels(layout, top))

    reached = {}
    for unit in npn_units:
        at = pins[(unit["x_nm"], unit["y_nm"])]
        reached[unit["name"]] = {t: nets.labels(nets.at(metal, point)) for t, (metal, point) in at.items()}

    # each head's nets, then the chain: a net without a label leads on through the segments on it
    segment_nets = {name: {head: {nets.at("Metal1", point) for point in points} for head, points in ends.items()}
                    for name, ends in heads.items()}
    for name, ends in segment_nets.items():
        reached[name] = {head: _chain(name, found, segment_nets, nets) for head, found in ends.items()}

    traced = []
    for unit in units:
        ports = npn_ports(npn_nets) if unit["device"] == "npn13G2" else rppd_ports()
        side, problem = side_of(reached[unit["name"]], ports)
        traced.append({"name": unit["name"], "device": unit["device"], "side": unit["side"], "traced": side,
                       "reached": reached[unit["name"]], "problem": problem})
    return traced


def _chain(own, start, segment_nets, nets):
    """The labels reached from the nets of one head, going on through other segments past unlabelled nets."""
    if not start or None in start:
        return set()
    found, seen, queue = set(), set(start), list(start)
    while queue:
        net = queue.pop()
        labels = nets.labels(net)
        if labels:
            found |= labels
            continue
        for name, ends in segment_nets.items():
            if name == own:
                continue
            for head, other in (("PLUS", "MINUS"), ("MINUS", "PLUS")):
                if net in ends[head]:
                    for onward in ends[other] - seen - {None}:
                        seen.add(onward)
                        queue.append(onward)
    return found


def compare(gds, map_path, npn_nets=None):
    """The traced units whose side is not the map's, each with a message naming it and what it reached."""
    differing = []
    for unit in trace(gds, map_path, npn_nets):
        if unit["traced"] != unit["side"]:
            wired = f"is wired to {unit['traced']}" if unit["traced"] else f"is on no side ({unit['problem']})"
            unit["message"] = f"{unit['name']} (map: {unit['side']}) {wired}; reached {describe(unit['reached'])}"
            differing.append(unit)
    return differing
