"""Each unit's side read from its connections in the GDS rather than from its placement map's label.

The metal from Metal1 to TopMetal1 and the vias between are joined into nets on a flattened copy of the
layout, each named by the top cell's port labels on it; an npn13G2 unit is probed at its PCell's pins, an
rppd segment at the contacts beyond either end of its body, and units inside a cell the map names apart are
left out. In an array test cell every terminal reaches its side's own port, and a series chain's unlabelled
links are followed through the other segments. In a cell of two circuits (tia_pair: the signal TIA and the
replica) the inner nets carry no label, so a unit's side is the circuit its terminals lie in, found by joining
nets through the map's units up to the labelled nets and the nets into an apart cell (the bias nets).
"""

import json
import re
from pathlib import Path

import klayout.db as db

from layout import arrays, tech
from layout import gds as gds_file

VIAS = [tech.VIA_ABOVE[metal] for metal in tech.METALS[:-1]]
PCELL = "npn13G2"
PCELL_TERMINALS = {"C": "Metal1", "B": "Metal1", "E": "Metal2"}
# the ports by which each circuit of a two-circuit cell is known, and the nets both share: a bias net that
# carries no label is known instead by the apart cell it enters
CIRCUITS = {"tia_pair": {"A": {"IN", "OUT"}, "B": {"OUTREF"}}}
SHARED = {"VDD", "VSS", "VB1", "VB3", "VTG"}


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


def _no_port(reached):
    empty = sorted(terminal for terminal, labels in reached.items() if not labels)
    if empty:
        return f"{', '.join(empty)} {'reaches' if len(empty) == 1 else 'reach'} no port"
    return None


def side_of(reached, ports):
    """(side, None) for the one side whose labels hold every terminal's reach, else (None, the problem).

    reached maps each terminal to the set of labels it reaches; a terminal that reaches none, or
    terminals that reach labels of different sides, leave the unit on no side.
    """
    problem = _no_port(reached)
    if problem:
        return None, problem
    for side, expected in ports.items():
        if set(expected) == set(reached) and all(reached[t] <= expected[t] for t in reached):
            return side, None
    return None, "its terminals reach no one side"


def circuit_side(reached, ports, shared):
    """(side, None) or (None, the problem) of a unit in a cell of two circuits.

    ports maps each side to the ports of its circuit, and shared holds the shared nets and the apart cells. A
    dummy has every terminal on VSS alone. Any other unit has each terminal on one shared net or in one
    circuit, and every terminal off the shared nets in the same circuit.
    """
    problem = _no_port(reached)
    if problem:
        return None, problem
    if all(labels == {"VSS"} for labels in reached.values()):
        return "dummy", None
    found = set()
    for terminal, labels in sorted(reached.items()):
        if len(labels) == 1 and labels <= shared:
            continue
        owners = [side for side, names in ports.items() if labels <= names]
        if len(owners) != 1:
            return None, f"{terminal} reaches {'+'.join(sorted(labels))}, the ports of no one circuit"
        found.add(owners[0])
    if len(found) != 1:
        return None, "its terminals reach both circuits" if found else "every terminal is on a shared net"
    return found.pop(), None


def describe(reached):
    return ", ".join(f"{terminal}: {'+'.join(sorted(labels)) or 'no port'}" for terminal, labels in reached.items())


# reading

def _layout(path):
    try:
        return gds_file.read(path)
    except gds_file.GdsError as problem:
        raise SideError(str(problem)) from None


def read_apart(path):
    """The cells of a placement map whose units are no part of its pairs ("apart", none when it is left out)."""
    apart = json.loads(Path(path).read_text()).get("apart", [])
    if not isinstance(apart, list) or not all(isinstance(name, str) and name for name in apart):
        raise SideError(f"placement map {path}: apart = {apart!r} is not a list of cell names")
    return apart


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
    return units, read_apart(path)


def apart_cells(layout, top, names):
    """{name: the indices of the cell and its variants (name$1, ...)} of each cell named apart; a name that is
    the top cell's, or no cell's of the GDS, fails."""
    found = {}
    for name in names:
        if name == top.name:
            raise SideError(f"apart names the top cell {name}, so no unit would be left")
        pattern = re.compile(rf"{re.escape(name)}(\$\d+)*")
        indices = [cell.cell_index() for cell in layout.each_cell() if pattern.fullmatch(cell.name)]
        if not indices:
            raise SideError(f"apart names {name}, which is no cell of the GDS")
        found[name] = indices
    return found


def _index(layout, name):
    return layout.layer(*tech.layer(name))


def _shapes(layout, top, name, skipped=()):
    """The top cell's shapes on a layer, with those of the skipped cells left out."""
    iterator = top.begin_shapes_rec(_index(layout, name))
    if skipped:
        iterator.unselect_cells(list(skipped))
    return iterator


def _metal_of(layout, top, cells):
    """{metal: region} of the metal inside the given cells, in the top cell's coordinates."""
    regions = {}
    for metal in tech.METALS:
        iterator = top.begin_shapes_rec(_index(layout, metal))
        iterator.unselect_all_cells()
        iterator.select_cells(list(cells))
        # merged, so the region holds its own polygons once the top cell is flattened
        regions[metal] = db.Region(iterator).merged()
    return regions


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


def in_pcell(layout, iterator):
    """Whether the instance iterator is inside an npn13G2 PCell, as a variant's own sub-cell is: it is part of
    that unit, not one of its own."""
    return any(layout.cell(element.cell_inst().cell_index).name.startswith(PCELL) for element in iterator.path())


def _npn_pins(layout, top, skipped=()):
    """{(x, y): {terminal: (metal, centre)}} of every npn13G2 PCell placed under the top cell, but in the
    skipped cells."""
    placed = {}
    iterator = db.RecursiveInstanceIterator(layout, top)
    if skipped:
        iterator.unselect_cells(list(skipped))
    while not iterator.at_end():
        cell = iterator.inst_cell()
        if cell.name.startswith(PCELL) and not in_pcell(layout, iterator):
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

    def __init__(self, layout, top, labels, apart_metal=None):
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
        self.found, self.entered = {}, {}
        self.apart_metal = apart_metal or {}
        self.names = {}
        for metal, point, text in labels:
            net = self.at(metal, point)
            if net is None:
                raise SideError(f"the label {text} at ({point.x}, {point.y}) nm is over no {metal}")
            self.names.setdefault(net, set()).add(text)

    def at(self, metal, point):
        """The net's id under the point on the metal, or None where there is no metal."""
        net = self.l2n.probe_net(self.layers[metal], db.Point(point.x, point.y))
        if net is None:
            return None
        self.found[net.cluster_id] = net
        return net.cluster_id

    def labels(self, net):
        return set(self.names.get(net, ()))

    def apart(self, net):
        """The apart cells whose metal the net enters."""
        if net not in self.entered:
            self.entered[net] = {name for name, regions in self.apart_metal.items()
                                 if any(not (self.l2n.shapes_of_net(self.found[net], self.layers[metal], True)
                                             & region).is_empty() for metal, region in regions.items())}
        return set(self.entered[net])


def _rppd_heads(layout, top, units, skipped=()):
    """{name: {head: [contact centres]}} of every segment, found from its body's centre in the map."""
    bodies = db.Region(_shapes(layout, top, "PolyRes", skipped)).merged()
    poly = db.Region(_shapes(layout, top, "GatPoly", skipped)).merged()
    contacts = db.Region(_shapes(layout, top, "Cont", skipped))
    heads, matched = {}, set()
    for unit in units:
        centre = db.Point(unit["x_nm"], unit["y_nm"])
        body = [polygon for polygon in bodies.each() if polygon.inside(centre)]
        strip = [polygon for polygon in poly.each() if polygon.inside(centre)]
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
    units, apart = _map(map_path, top.name)
    skipped = apart_cells(layout, top, apart)
    left_out = {index for indices in skipped.values() for index in indices}
    npn_units = [unit for unit in units if unit["device"] == "npn13G2"]
    rppd_units = [unit for unit in units if unit["device"] == "rppd"]
    pins = _npn_pins(layout, top, left_out)
    _check_coverage(pins, npn_units, "npn13G2", gds)
    heads = _rppd_heads(layout, top, rppd_units, left_out)
    apart_metal = {name: _metal_of(layout, top, indices) for name, indices in skipped.items()}
    nets = Nets(layout, top, _labels(layout, top), apart_metal)

    # the nets under each unit's terminals: one per npn pin, one per contact of an rppd head
    terminals = {}
    for unit in npn_units:
        at = pins[(unit["x_nm"], unit["y_nm"])]
        terminals[unit["name"]] = {t: {nets.at(metal, point)} for t, (metal, point) in at.items()}
    for name, ends in heads.items():
        terminals[name] = {head: {nets.at("Metal1", point) for point in points} for head, points in ends.items()}

    ports = CIRCUITS.get(top.name)
    if ports is None:
        reached = _label_reach(units, terminals, nets)
        judged = {unit["name"]: side_of(reached[unit["name"]], npn_ports(npn_nets) if unit["device"] == "npn13G2"
                                        else rppd_ports()) for unit in units}
    else:
        reached = _circuit_reach(terminals, nets)
        judged = {unit["name"]: circuit_side(reached[unit["name"]], ports, SHARED | set(apart)) for unit in units}
        judged.update(split_groups(units, terminals, judged, nets))

    traced = []
    for unit in units:
        side, problem = judged[unit["name"]]
        traced.append({"name": unit["name"], "device": unit["device"], "side": unit["side"], "traced": side,
                       "reached": reached[unit["name"]], "problem": problem})
    return traced


def _label_reach(units, terminals, nets):
    """{unit: {terminal: labels}} in an array test cell: an npn pin's net's own labels, and an rppd head's
    through its chain."""
    reached = {}
    for unit in units:
        if unit["device"] == "npn13G2":
            reached[unit["name"]] = {t: nets.labels(net) for t, (net,) in terminals[unit["name"]].items()}
    segment_nets = {unit["name"]: terminals[unit["name"]] for unit in units if unit["device"] == "rppd"}
    for name, ends in segment_nets.items():
        reached[name] = {head: _chain(name, found, segment_nets, nets) for head, found in ends.items()}
    return reached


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


def _own_names(net, nets):
    """What a net is known by of itself: its labels, with the apart cells it enters unless it is a shared net;
    none for an inner net of a circuit."""
    labels = nets.labels(net)
    if labels & SHARED:
        return labels
    return labels | nets.apart(net)


def _circuit_reach(terminals, nets):
    """{unit: {terminal: labels}} in a cell of two circuits.

    A labelled net, or one into an apart cell, reaches its own names. The inner nets are joined into circuits
    through the units whose terminals are on them, and an inner net reaches the ports (not the shared nets) that
    the units of its circuit are on; a circuit never runs on through a labelled or apart net.
    """
    names = {}
    for ends in terminals.values():
        for net in set().union(*ends.values()) - {None}:
            if net not in names:
                names[net] = _own_names(net, nets)
    parent = {net: net for net, own in names.items() if not own}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    inner = {unit: sorted({net for found in ends.values() for net in found if net in parent})
             for unit, ends in terminals.items()}
    for joined in inner.values():
        for net in joined[1:]:
            parent[root(net)] = root(joined[0])
    ports = {}
    for unit, ends in terminals.items():
        if inner[unit]:
            touched = set().union(*(nets.labels(net) for found in ends.values() for net in found - {None}))
            ports.setdefault(root(inner[unit][0]), set()).update(touched - SHARED)

    reached = {}
    for unit, ends in terminals.items():
        reached[unit] = {}
        for terminal, found in ends.items():
            if not found or None in found:
                reached[unit][terminal] = set()
                continue
            reached[unit][terminal] = set().union(*(names[net] or ports.get(root(net), set()) for net in found))
    return reached


def split_groups(units, terminals, judged, nets):
    """{name: (None, the problem)} for the units of a group whose side is not one device: the npn units of one
    side on different nets, or the segments of one side not joined into one resistor by nets other than the
    shared and bias nets. Every unit of that side is named, whichever nets the most of them are on."""
    groups = {}
    for unit in units:
        side = judged[unit["name"]][0]
        if side in ("A", "B"):
            groups.setdefault((unit.get("group"), unit["device"], side), []).append(unit["name"])
    split = {}
    for (group, device, side), names in groups.items():
        if device == "npn13G2":
            parts = len({tuple(sorted((t, frozenset(found)) for t, found in terminals[name].items()))
                         for name in names})
            what = f"the {side} units of {group} are on {parts} different sets of nets, not one"
        else:
            parts = _resistors(names, terminals, nets)
            what = f"the {side} segments of {group} form {parts} resistors, not one"
        if parts != 1:
            split.update({name: (None, what) for name in names})
    return split


def _resistors(names, terminals, nets):
    """How many resistors the segments make, joined where they share a net that is no shared or bias net."""
    owner = {name: name for name in names}

    def root(name):
        while owner[name] != name:
            name = owner[name]
        return name

    by_net = {}
    for name in names:
        for net in set().union(*terminals[name].values()) - {None}:
            if not (nets.labels(net) & SHARED or nets.apart(net)):
                by_net.setdefault(net, []).append(name)
    for sharing in by_net.values():
        for name in sharing[1:]:
            owner[root(name)] = root(sharing[0])
    return len({root(name) for name in names})


def compare(gds, map_path, npn_nets=None):
    """The traced units whose side is not the map's, each with a message naming it and what it reached."""
    differing = []
    for unit in trace(gds, map_path, npn_nets):
        if unit["traced"] != unit["side"]:
            wired = f"is wired to {unit['traced']}" if unit["traced"] else f"is on no side ({unit['problem']})"
            unit["message"] = f"{unit['name']} (map: {unit['side']}) {wired}; reached {describe(unit['reached'])}"
            differing.append(unit)
    return differing
