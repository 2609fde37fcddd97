"""tia_pair drawn from its netlists and sizes: the signal TIA and the replica in matched rows, its ring, the bias cell.

The generator reads the subcircuits that xschem writes (build/spice/tia_core.spice and tia_replica.spice) and
the segments of designs/tia_pair/sizes.toml. Each matched device of the two TIAs is one array of layout/arrays.py,
A the signal TIA and B the replica, with a dummy at every row end; a unit that a TIA's netlist leaves with every
terminal on VSS (the replica fault) is drawn as a dummy in its place. The arrays stand in slots, one above
another, and the slots are parted by channels. Every port of an array leaves it outwards on Metal2 to a Metal3
lane of its net in the channel beside it. A net whose ports all face one channel stays on its lane (LOCAL);
every other lane runs to a Metal4 trunk of its net in the signal channel on the left (the signal TIA's nets) or
the replica channel on the right (the replica's and the bias nets); VDD and VSS have a trunk in both, joined by
Metal5 straps. The MIMs (C_C4 and C_peak of both TIAs) lie over the upper slots, their plates taken to the
trunks on Metal5 and TopMetal1. A guard ring to VSS closes around the
pair, and tia_bias, with its own ring, stands to its right, its ports taken up into the top channel.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from layout import arrays, cells, current_table, route, tech, tia_bias
from layout.prims import cmim, mos, ring
from layout.prims.shapes import pin

NAME = "tia_pair"
PORTS = ("VDD", "VSS", "IN", "OUT", "OUTREF")
CORE_PORTS = {"tia_core": ("VDD", "VSS", "IN", "OUT", "VB1", "VB3", "VTG"),
              "tia_replica": ("VDD", "VSS", "OUT", "VB1", "VB3", "VTG")}
SHARED = ("VDD", "VSS", "VB1", "VB3", "VTG")
ROOT = Path(__file__).resolve().parents[1]
NETLISTS = {"A": ROOT / "build" / "spice" / "tia_core.spice", "B": ROOT / "build" / "spice" / "tia_replica.spice"}
SUBCIRCUITS = {"A": "tia_core", "B": "tia_replica"}
TABLE = ROOT / "designs" / "tia_pair" / "currents.toml"
BIAS_NETLIST = ROOT / "build" / "spice" / "tia_bias.spice"

NPN = ("Q1", "Q2", "Q3", "Q4")
RESISTORS = ("R_S", "R_L1", "R_F", "R_L2", "R_E2", "R_C4")
# slots from the bottom up: X (Q1's collector, Q2's base, R_F and R_L1) and IN lie in the channels next to them
SLOTS = (("R_S",), ("Q1", "R_F", "R_L1"), ("Q2",), ("R_E2", "MTAIL"), ("Q3",), ("Q4",), ("R_L2", "R_C4"))
# nets that join only the ports of one channel run on their lane alone, without a trunk
LOCAL = ("x", "y", "c2", "VB1", "VB3")
SLOT_GAP = 2000
LANE_SPACE = 400
ARRAY_MARGIN = 600
TRUNK_SPACE = 600
CHANNEL_MARGIN = 1500
MIM_GAP = 4000
BIAS_GAP = 3000


class LayoutError(ValueError):
    """A netlist, size or placement that the pair cannot be drawn from."""


@dataclass
class Group:
    """One matched device of both TIAs drawn as one array (or the tails, the MIMs): its cell and where it stands."""
    name: str
    kind: str
    cell: object = None
    ports: dict = field(default_factory=dict)
    placement: list = field(default_factory=list)
    registry: dict = field(default_factory=dict)
    record: dict = field(default_factory=dict)
    escapes: list = field(default_factory=list)
    x: int = 0
    y: int = 0


@dataclass
class Escape:
    """A port's way out of its array: from (x, y) on start metal, outwards up or down to a lane of its net."""
    net: str
    x: int
    y: int
    start: str
    up: bool
    current: float
    width: int = 0


# netlists

def top_net(side, net):
    """The pair's name for a TIA's net: the signal TIA's as they are, the replica's OUT as OUTREF and its
    others with ref_ in front; the supplies and bias nets are shared."""
    if net in SHARED:
        return net
    if side == "B":
        return "OUTREF" if net == "OUT" else f"ref_{net}"
    return net


def read_tias(texts):
    """{side: {name: Device}} of the signal TIA (A) and the replica (B)."""
    devices = {}
    for side, text in texts.items():
        try:
            devices[side] = tia_bias.read_netlist(text, SUBCIRCUITS[side], CORE_PORTS[SUBCIRCUITS[side]])
        except tia_bias.LayoutError as problem:
            raise LayoutError(str(problem)) from None
    return devices


def working_units(devices, prefix):
    """The units of an npn13G2 device, and how many of them have a terminal off VSS (the others are dummies)."""
    found = [device for name, device in devices.items() if re.fullmatch(rf"{prefix}_\d+", name)]
    if not found:
        raise LayoutError(f"the netlist has no {prefix}")
    working = [device for device in found if set(device.nets.values()) != {"VSS"}]
    if not working:
        raise LayoutError(f"every unit of {prefix} has every terminal on VSS")
    nets = {tuple(sorted(device.nets.items())) for device in working}
    if len(nets) != 1:
        raise LayoutError(f"the working units of {prefix} are not on the same nets")
    return len(found), len(working), dict(working[0].nets)


def resistor_chain(devices, prefix, segments):
    """(first net, last net, link nets) of a resistor's segments as the netlist joins them: in series from the
    first segment's P to the last one's M, or all in parallel between one P and one M."""
    found = sorted((device for name, device in devices.items() if re.fullmatch(rf"{prefix}_\d+", name)),
                   key=lambda device: int(device.name.rsplit("_", 1)[1]))
    if len(found) != segments["count"]:
        raise LayoutError(f"{prefix} has {len(found)} segments in the netlist, not the {segments['count']} of the sizes")
    for device in found:
        drawn = (tia_bias._um(device.params["w"]), tia_bias._um(device.params["l"]))
        if drawn != (round(segments["w_um"], 4), round(segments["l_um"], 4)):
            raise LayoutError(f"{device.name} is {drawn[0]} by {drawn[1]} um, not the sizes' {segments['w_um']} by"
                              f" {segments['l_um']} um")
    if segments["connection"] == "parallel":
        ends = {(device.nets["P"], device.nets["M"]) for device in found}
        if len(ends) != 1:
            raise LayoutError(f"the parallel segments of {prefix} do not share their ends")
        (first, last), = ends
        return first, last, []
    links = []
    for one, two in zip(found, found[1:]):
        if one.nets["M"] != two.nets["P"]:
            raise LayoutError(f"{one.name} and {two.name} are not in series")
        links.append(one.nets["M"])
    return found[0].nets["P"], found[-1].nets["M"], links


# drawing the groups

def _subcell_layer(layout, name):
    return layout.layer(*tech.layer(name))


def _renamed(registry, names):
    found = {}
    for layer, by_net in registry.items():
        for net, boxes in by_net.items():
            found.setdefault(layer, {}).setdefault(names.get(net, net), []).extend(boxes)
    return found


def draw_npn_group(layout, name, devices, table):
    """Q1 to Q4 of both TIAs in a checkerboard; a unit a TIA lacks becomes a dummy."""
    counts, nets = {}, {}
    for side in "AB":
        total, working, unit_nets = working_units(devices[side], name)
        counts[side] = (total, working)
        nets[side] = {terminal: top_net(side, unit_nets[terminal]) for terminal in "CBE"}
    if counts["A"][0] != counts["B"][0]:
        raise LayoutError(f"{name} has {counts['A'][0]} units in the signal TIA and {counts['B'][0]} in the replica")
    cell = layout.create_cell(f"{NAME}_{name}")
    keys = {net: f"tia_core:{name}.{terminal}" for side in "AB" for terminal, net in nets[side].items()}
    keys["VSS"] = "dummy"
    record, registry = {}, {}
    ports, placement = arrays.draw_npn(cell, arrays.checkerboard(counts["A"][1], counts["B"][1]), nets=nets,
                                       ring_around=False, prefix=name, table=table, keys=keys, record=record,
                                       registry=registry)
    group = Group(name, "npn", cell, ports, placement, registry, record)
    currents = {net: table[key] for net, key in keys.items()}
    for net, (metal, box) in ports.items():
        group.escapes.append(Escape(net, box.center().x, 0, metal, True, currents[net], box.width()))
    return group


def draw_rppd_group(layout, name, devices, sizes, table):
    """A resistor of both TIAs, its segments interleaved A B B A; the array's nets renamed to the pair's."""
    segments = sizes["core"]["segments"][name.lower()]
    names = {"VSS": "VSS"}
    for side in "AB":
        first, last, links = resistor_chain(devices[side], name, segments)
        names[f"P{side}"], names[f"M{side}"] = top_net(side, first), top_net(side, last)
        for index, link in enumerate(links):
            names[f"{side}{index}"] = top_net(side, link)
    cell = layout.create_cell(f"{NAME}_{name}")
    local = {"VSS"} | {f"{end}{side}" for end in "PM" for side in "AB"}
    if segments["connection"] == "series":
        local |= {f"{side}{link}" for side in "AB" for link in range(segments["count"] - 1)}
    keys = {net: (f"tia_core:{name}" if net != "VSS" else "dummy") for net in local}
    record, registry = {}, {}
    ports, placement = arrays.draw_rppd(cell, arrays.interleave(segments["count"], segments["count"]),
                                        segments["w_um"], segments["l_um"], segments["connection"], ring_around=False,
                                        prefix=name, table=table, keys=keys, record=record, registry=registry)
    for unit in placement:
        unit["nets"] = {terminal: names.get(net, net) for terminal, net in unit["nets"].items()}
    group = Group(name, "rppd", cell, {names[net]: port for net, port in ports.items() if net in names},
                  placement, _renamed(registry, names), record)
    body_middle = segments["l_um"] * 500
    for local_net, (metal, box) in ports.items():
        net = names[local_net]
        current = table[keys[local_net]]
        up = box.center().y > body_middle or local_net == "VSS"
        if metal == "Metal1" and local_net != "VSS":
            # a series end: the head itself
            group.escapes.append(Escape(net, box.center().x, box.center().y, "Metal1", up, current))
            continue
        # a parallel end or the dummies' track: leave from the outermost riser of the net on its side
        risers = [rect for rect in registry.get("Metal2", {}).get(local_net, [])
                  if (rect.center().y > body_middle) == up]
        if not risers:
            raise LayoutError(f"{name}: no riser of {net} to leave the row from")
        side = "B" if local_net.endswith("B") else "A"
        riser = max(risers, key=lambda rect: rect.center().x) if side == "B" else min(risers, key=lambda rect: rect.center().x)
        y = riser.top if up else riser.bottom
        group.escapes.append(Escape(net, riser.center().x, y - (riser.width() // 2 if up else -(riser.width() // 2)),
                                    "Metal2", up, current, riser.width()))
    return group


def draw_tails(layout, devices, table):
    """MTAIL of both TIAs side by side, the signal TIA's on the left."""
    cell = layout.create_cell(f"{NAME}_MTAIL")
    registry, escapes = {}, []
    x = 0
    for side in "AB":
        device = devices[side].get("MTAIL")
        if device is None or device.model != "sg13_hv_nmos":
            raise LayoutError(f"the netlist of {SUBCIRCUITS[side]} has no sg13_hv_nmos MTAIL")
        sub = layout.create_cell(f"{NAME}_MTAIL_{side}")
        pins = mos.draw(sub, device.model, tia_bias._um(device.params["w"]), tia_bias._um(device.params["l"]),
                        int(device.params.get("ng", "1")))
        shift = db.Trans(_grid(x - sub.bbox().left), 0)
        cell.insert(db.CellInstArray(sub.cell_index(), shift))
        nets = {terminal: top_net(side, device.nets[terminal]) for terminal in "DGSB"}
        placed = {terminal: (metal, box.transformed(shift)) for terminal, (metal, box) in pins.items()}
        # every metal of the device on the net of the pin it overlaps; the drain's Metal1 strips lie under its bus
        for metal in ("Metal1", "Metal2"):
            for polygon in db.Region(sub.begin_shapes_rec(_subcell_layer(layout, metal))).merged().each():
                moved = polygon.transformed(shift)
                owner = [terminal for terminal, (pin_metal, box) in placed.items()
                         if pin_metal == metal and moved.bbox().overlaps(box)]
                net = nets[owner[0]] if owner else nets["D"]
                for piece in db.Region(moved).decompose_trapezoids_to_region().each():
                    registry.setdefault(metal, {}).setdefault(net, []).append(piece.bbox())
        for polygon in db.Region(sub.begin_shapes_rec(_subcell_layer(layout, "Via1"))).each():
            registry.setdefault("Via1", {}).setdefault(nets["D"], []).append(polygon.bbox().transformed(shift))
        drain_metal, drain = placed["D"]
        gate, source, tie = placed["G"][1], placed["S"][1], placed["B"][1]
        pad = route.pad_width("Metal1")
        escapes.append(Escape(nets["D"], _grid(drain.center().x), _grid(drain.center().y), drain_metal, True,
                              table["tia_core:MTAIL.D"]))
        escapes.append(Escape(nets["G"], _grid(gate.left + pad), _grid(gate.center().y), "Metal1", True, 0.0))
        escapes.append(Escape(nets["S"], _grid(source.right - pad), _grid(source.center().y), "Metal1", False,
                              table["tia_core:MTAIL.S"]))
        # the body tie is lower than a via's pad: a Metal1 tab left of it, as high as the pad, takes the via
        grow = (pad - tie.height() + 1) // 2 + tech.GRID_NM
        grow += grow % tech.GRID_NM
        # (grown downwards only: the source bus lies one space above the tie)
        tab = db.Box(tie.left - 2 * pad, tie.bottom - 2 * grow, tie.left + pad, tie.top)
        cell.shapes(_subcell_layer(layout, "Metal1")).insert(tab)
        registry["Metal1"].setdefault(nets["B"], []).append(tab)
        escapes.append(Escape(nets["B"], _grid(tie.left - pad), _grid(tab.center().y), "Metal1", False, 0.0))
        x = cell.bbox().right + SLOT_GAP
    group = Group("MTAIL", "mos", cell, {}, [], registry, {})
    group.escapes = escapes
    return group


# the pair

class Pair:
    """The drawing of tia_pair in one layout."""

    def __init__(self, layout, sizes, devices, table, bias_text):
        self.layout = layout
        self.top = layout.create_cell(NAME)
        self.sizes, self.devices, self.table = sizes, devices, table
        self.bias_text = bias_text
        self.groups = {}

    def draw_groups(self):
        for name in NPN:
            self.groups[name] = draw_npn_group(self.layout, name, self.devices, self.table)
        for name in RESISTORS:
            self.groups[name] = draw_rppd_group(self.layout, name, self.devices, self.sizes, self.table)
        self.groups["MTAIL"] = draw_tails(self.layout, self.devices, self.table)
        drawn = set(NPN) | set(RESISTORS) | {"MTAIL", "CC4", "CPEAK"}
        for side in "AB":
            for name in self.devices[side]:
                if name.rsplit("_", 1)[0] not in drawn and name not in drawn:
                    raise LayoutError(f"the floorplan does not draw {name} of {SUBCIRCUITS[side]}")


def _keys(nets):
    keys = {}
    for net in nets:
        if net in ("VDD", "VSS"):
            keys[net] = f"tia_pair:net.{net}"
        elif net in ("VB1", "VB3", "VTG"):
            keys[net] = f"tia_bias:net.{net}"
        elif net == "OUTREF":
            keys[net] = "tia_core:net.OUT"
        else:
            # the replica's input node is the signal TIA's IN without the photodiode
            name = net[4:] if net.startswith("ref_") else net
            keys[net] = f"tia_core:net.{'IN' if name == 'in' else name}"
    return keys


def build(core_text, replica_text, bias_text, sizes=None, kit=tech.KIT, table_path=TABLE):
    """A new layout holding tia_pair, its ports labelled in the top cell; returns (layout, top cell, placement
    map units, route record)."""
    tech.require_kit(kit)
    sizes = cells.sizes() if sizes is None else sizes
    table = current_table.load_table(table_path)
    devices = read_tias({"A": core_text, "B": replica_text})
    layout = tia_bias._new_layout()
    pair = Pair(layout, sizes, devices, table, bias_text)
    pair.draw_groups()
    return assemble(pair)


def _grid(value):
    return int(value) - int(value) % tech.GRID_NM


def _trunk_side(net):
    """Where a net's trunk runs: the signal TIA's nets on the left, the replica's and the bias nets on the right,
    VDD and VSS on both sides."""
    if net in ("VDD", "VSS"):
        return "both"
    if net in ("VB1", "VB3", "VTG", "OUTREF") or net.startswith("ref_"):
        return "right"
    return "left"


def assemble(pair):
    layout, top, table = pair.layout, pair.top, pair.table
    groups = pair.groups
    extents = {name: group.cell.bbox() for name, group in groups.items()}
    slot_of = {name: index for index, names in enumerate(SLOTS) for name in names}
    if sorted(slot_of) != sorted(groups):
        raise LayoutError(f"the slots hold {', '.join(sorted(slot_of))}, the groups are {', '.join(sorted(groups))}")
    nets = set(PORTS) | set(SHARED)
    for group in groups.values():
        nets |= {escape.net for escape in group.escapes}
    for side in "AB":
        for prefix in ("CPEAK", "CC4"):
            device = pair.devices[side].get(prefix)
            if device is None or device.model != "cap_cmim":
                raise LayoutError(f"the netlist of {SUBCIRCUITS[side]} has no cap_cmim {prefix}")
            nets |= {top_net(side, net) for net in device.nets.values()}
    router = route.Router(top, nets, table, _keys(nets))

    def share(net, current):
        """The part of a net's current that a port carries; a port of no current (a dummy, a gate) the least."""
        total = router.current(net) or 0.0
        if total <= 0:
            return 1.0
        return min(1.0, max(current / total, 1e-6))

    # an npn port leaves into the channel above or below its array: the one that already holds more escapes of
    # its net (the resistors' and the tails' leave outwards, fixed), else the one nearer its net's other ports
    def channel_of(name, escape):
        return slot_of[name] + (1 if escape.up else 0)

    decided = [(name, escape) for name, group in groups.items() if group.kind != "npn" for escape in group.escapes]
    for name in sorted((name for name, group in groups.items() if group.kind == "npn"), key=lambda name: slot_of[name]):
        group = groups[name]
        for escape in group.escapes:
            below, above = slot_of[name], slot_of[name] + 1
            held = [channel_of(other, found) for other, found in decided if found.net == escape.net]
            count_below, count_above = held.count(below), held.count(above)
            if count_below != count_above:
                escape.up = count_above > count_below
            else:
                others = [slot_of[other] for other, found in groups.items() if other != name and
                          any(item.net == escape.net for item in found.escapes)]
                mean = sum(others) / len(others) if others else slot_of[name] + 1
                escape.up = mean >= slot_of[name] + 0.5
            box = group.ports[escape.net][1]
            half = escape.width // 2
            escape.y = box.top - half if escape.up else box.bottom + half
            decided.append((name, escape))

    # lanes: channel k lies under slot k, and channel len(SLOTS) on top also takes the bias cell's ports
    top_channel = len(SLOTS)
    channels = {k: {} for k in range(top_channel + 1)}
    for name, group in groups.items():
        for escape in group.escapes:
            channels[slot_of[name] + (1 if escape.up else 0)].setdefault(escape.net, []).append((name, escape))
    bias = bias_cell(pair)
    bias_escapes = {}
    for net, pin_box in bias["pins"].items():
        escape = Escape(net, 0, 0, "Metal4", True, table[f"tia_bias:net.{net}"], pin_box.width())
        bias_escapes[net] = escape
        channels[top_channel].setdefault(net, []).append(("tia_bias", escape))

    def lane_half(net, members):
        portion = share(net, sum(escape.current for _, escape in members))
        current = router.current(net, portion) or 0.0
        sizes = [route.Router.width_for("Metal3", current) if current > 0 else route.min_width("Metal3"),
                 router.stack_size(net, "Metal2", "Metal3", share=portion)[1],
                 router.stack_size(net, "Metal3", "Metal4", share=portion)[1]]
        half = max(sizes) // 2
        return half + half % tech.GRID_NM, portion

    def order(members):
        ups = any(escape.up for _, escape in members)
        downs = any(not escape.up for _, escape in members)
        return 0 if ups and not downs else (2 if downs and not ups else 1)

    # channels and slots from the bottom up
    lanes, channel_y = {}, {}
    y = 0
    for k in range(top_channel + 1):
        members = channels[k]
        cursor = y + CHANNEL_MARGIN
        for net in sorted(members, key=lambda net: (order(members[net]), net)):
            half, portion = lane_half(net, members[net])
            cursor += half
            lanes[(k, net)] = (_grid(cursor), half, portion)
            cursor += half + LANE_SPACE
        channel_y[k] = (y, _grid(cursor + CHANNEL_MARGIN))
        y = channel_y[k][1]
        if k < top_channel:
            names = SLOTS[k]
            widths = [extents[name].width() for name in names]
            x = _grid(-(sum(widths) + SLOT_GAP * (len(names) - 1)) // 2)
            for name, width in zip(names, widths):
                groups[name].x, groups[name].y = _grid(x - extents[name].left), _grid(y - extents[name].bottom)
                x += width + SLOT_GAP
            y += max(extents[name].height() for name in names)
    height_top = y

    # the groups placed, their shapes known to the router
    column = db.Box()
    for name, group in groups.items():
        shift = db.Trans(group.x, group.y)
        top.insert(db.CellInstArray(group.cell.cell_index(), shift))
        column += extents[name].transformed(shift)
        for layer, by_net in group.registry.items():
            if layer not in route.SPACE:
                continue
            for net, boxes in by_net.items():
                owner = net if net in router.nets else f"{name}:{net}"
                router.nets.add(owner)
                for rect in boxes:
                    router.obstacle(owner, layer, rect.transformed(shift))
        for escape in group.escapes:
            escape.x += group.x
            escape.y += group.y

    # a net of one channel's ports alone needs no trunk
    channels_of_net = {}
    for (k, net) in lanes:
        channels_of_net.setdefault(net, set()).add(k)
    local = {net for net, found in channels_of_net.items()
             if len(found) == 1 and (net in LOCAL or net.startswith("ref_") and net[4:] in LOCAL)}

    # trunks on both sides of the column, VDD and VSS outermost
    trunk_nets = sorted({net for (_, net) in lanes if net not in local} | {"VDD", "VSS"} |
                        {top_net(side, pair.devices[side][prefix].nets["c0"]) for side in "AB" for prefix in ("CPEAK", "CC4")})
    trunk_x = {}
    for sense, side in ((-1, "left"), (1, "right")):
        chosen = sorted((net for net in trunk_nets if _trunk_side(net) in (side, "both")),
                        key=lambda net: (net in ("VDD", "VSS"), net))
        x = (column.left if sense < 0 else column.right) + sense * (CHANNEL_MARGIN + ARRAY_MARGIN)
        previous = 0
        for net in chosen:
            current = router.current(net) or 0.0
            width = max(route.Router.width_for("Metal4", current) if current > 0 else 0,
                        router.stack_size(net, "Metal3", "Metal4")[0], router.stack_size(net, "Metal4", "Metal5")[0],
                        route.min_width("Metal4"))
            width += width % (2 * tech.GRID_NM)
            x += sense * (previous + TRUNK_SPACE + width // 2 if previous else width // 2)
            x = _grid(x) if sense > 0 else -_grid(-x)
            trunk_x[(net, side)] = (x, width)
            previous = width // 2

    def trunk_for(net, x):
        side = _trunk_side(net)
        if side == "both":
            side = "left" if x < 0 else "right"
        return side

    # VDD and VSS straps above and below everything, the ring around, and the bias cell right of the ring
    strap_width = {}
    for net in ("VDD", "VSS"):
        width = max(route.Router.width_for("Metal5", router.current(net)), 2000)
        strap_width[net] = width + width % (2 * tech.GRID_NM)
    strap_y = {"VDD": _grid(height_top + CHANNEL_MARGIN + strap_width["VDD"] // 2),
               "VSS": -_grid(CHANNEL_MARGIN + strap_width["VSS"] // 2)}
    left = min(x - width // 2 for x, width in trunk_x.values()) - CHANNEL_MARGIN
    right = max(x + width // 2 for x, width in trunk_x.values()) + CHANNEL_MARGIN
    inside = db.Box(left, strap_y["VSS"] - strap_width["VSS"] // 2 - CHANNEL_MARGIN, right,
                    strap_y["VDD"] + strap_width["VDD"] // 2 + CHANNEL_MARGIN)
    inside += column
    scratch = db.Layout()
    scratch.dbu = tech.DBU_UM
    outer = ring.draw(scratch.create_cell("ring"), inside).outer
    bias_box = bias["cell"].bbox()
    shift = db.Trans(_grid(outer.right + BIAS_GAP - bias_box.left), _grid(channel_y[top_channel][0] - bias_box.top))
    top.insert(db.CellInstArray(bias["cell"].cell_index(), shift))
    for net, pin_box in bias["pins"].items():
        moved = pin_box.transformed(shift)
        bias_escapes[net].x, bias_escapes[net].y = moved.center().x, moved.top - moved.width() // 2
        router.obstacle(net, "Metal4", moved)

    # escapes to their lanes, lanes to their trunks
    spans = {}
    for (k, net), (lane_y, half, portion) in sorted(lanes.items()):
        xs = []
        for _, escape in channels[k][net]:
            part = share(net, escape.current)
            if escape.start == "Metal4":
                width = max(escape.width, route.min_width("Metal4"))
                width += width % (2 * tech.GRID_NM)
                router.wire(net, "Metal4", (escape.x, escape.y), (escape.x, lane_y), width=width, any_direction=True,
                            share=part)
                router.via(net, (escape.x, lane_y), "Metal3", "Metal4", share=part)
            else:
                width = max(escape.width, route.min_width("Metal2"))
                width += width % (2 * tech.GRID_NM)
                if escape.start == "Metal1":
                    router.via(net, (escape.x, escape.y), "Metal1", "Metal2", share=part)
                router.wire(net, "Metal2", (escape.x, escape.y), (escape.x, lane_y), width=width, share=part)
                router.via(net, (escape.x, lane_y), "Metal2", "Metal3", share=part)
            xs.append(escape.x)
        if net in local:
            # the lane joins its escapes alone
            if max(xs) > min(xs):
                router.wire(net, "Metal3", (min(xs), lane_y), (max(xs), lane_y), width=2 * half, share=portion)
            continue
        for side in sorted({trunk_for(net, x) for x in xs}):
            x_trunk, _ = trunk_x[(net, side)]
            ends = [x for x in xs if trunk_for(net, x) == side] + [x_trunk]
            router.wire(net, "Metal3", (min(ends), lane_y), (max(ends), lane_y), width=2 * half, share=portion)
            router.via(net, (x_trunk, lane_y), "Metal3", "Metal4", share=portion)
            spans.setdefault((net, side), []).append(lane_y)

    # MIMs over the column: C_peak of both TIAs side by side, then C_C4 of the signal TIA and of the replica
    draw_mims(pair, router, trunk_x, spans, channel_y[0][1] + MIM_GAP, height_top - MIM_GAP)

    # the straps, each onto its trunks
    straps = {}
    for net in ("VDD", "VSS"):
        x_left, x_right = trunk_x[(net, "left")][0], trunk_x[(net, "right")][0]
        straps[net] = router.wire(net, "Metal5", (x_left, strap_y[net]), (x_right, strap_y[net]), width=strap_width[net])
        for side, x_trunk in (("left", x_left), ("right", x_right)):
            router.via(net, (x_trunk, strap_y[net]), "Metal4", "Metal5")
            spans.setdefault((net, side), []).append(strap_y[net])

    # the guard ring, tied to VSS where the VSS trunks cross its lower side
    guard = ring.draw(top, inside)
    router.obstacle("VSS", "Metal1", guard.metal)
    y_ring = _grid(guard.sides[0].center().y)
    for side in ("left", "right"):
        x_trunk, _ = trunk_x[("VSS", side)]
        router.via("VSS", (x_trunk, y_ring), "Metal1", "Metal4", share=0.01)
        spans[("VSS", side)].append(y_ring)

    # the trunks, each from its lowest to its highest tap; IN, OUT and OUTREF reach down for their pins
    for (net, side), ys in spans.items():
        x_trunk, width = trunk_x[(net, side)]
        low, high = min(ys), max(ys)
        if net in ("IN", "OUT", "OUTREF"):
            low = min(low, channel_y[0][0])
            spans[(net, side)].append(low)
        if high > low:
            router.wire(net, "Metal4", (x_trunk, low), (x_trunk, high), width=width, any_direction=True)

    for net, (metal, rect) in port_shapes(trunk_x, spans, straps).items():
        pin(top, metal, rect, net)
    return layout, top, placement_map(groups), merged_record(router, groups)


def draw_mims(pair, router, trunk_x, spans, bottom, ceiling):
    """C_peak and C_C4 of both TIAs over the column, each bottom plate taken to a VSS trunk on Metal5 and each top
    plate through a TopMetal1 tab and a TopVia1 to a Metal5 island over its own trunk."""
    layout, top = pair.layout, pair.top
    cells_of, placed = {}, []
    # from the top down, so that they lie over Q3, Q4 and the load rows and keep off X and IN below
    y = ceiling
    for batch in ((("CC4", "B"),), (("CC4", "A"),), (("CPEAK", "A"), ("CPEAK", "B"))):
        widths, members = [], []
        for prefix, side in batch:
            device = pair.devices[side][prefix]
            key = (tia_bias._um(device.params["w"]), tia_bias._um(device.params["l"]))
            if key not in cells_of:
                sub = layout.create_cell(f"{NAME}_cmim_{str(key[0]).replace('.', 'p')}_{str(key[1]).replace('.', 'p')}")
                cells_of[key] = (sub, cmim.draw(sub, *key))
            members.append((prefix, side, device, key))
            widths.append(cells_of[key][0].bbox().width())
        tallest = max(cells_of[key][0].bbox().height() for *_, key in members)
        y -= tallest
        x = _grid(-(sum(widths) + MIM_GAP * (len(widths) - 1)) // 2)
        for (prefix, side, device, key), width in zip(members, widths):
            sub, pins = cells_of[key]
            shift = db.Trans(_grid(x - sub.bbox().left), _grid(y - sub.bbox().bottom))
            top.insert(db.CellInstArray(sub.cell_index(), shift))
            moved = {name: (metal, box.transformed(shift)) for name, (metal, box) in pins.items()}
            placed.append((side, device, moved))
            router.obstacle(top_net(side, device.nets["c1"]), "Metal5", moved["MINUS"][1])
            router.obstacle(top_net(side, device.nets["c0"]), "TopMetal1", moved["PLUS"][1])
            x += width + MIM_GAP
        y -= MIM_GAP
    if y < bottom:
        raise LayoutError(f"the MIMs reach down to {y / 1000} um, under the column's {bottom / 1000} um")

    half_tm1 = tech.rule_nm("TM1.a") // 2
    half_tm1 += half_tm1 % tech.GRID_NM
    for side, device, pins in placed:
        plus, minus = top_net(side, device.nets["c0"]), top_net(side, device.nets["c1"])
        plate, top_plate = pins["MINUS"][1], pins["PLUS"][1]
        sense = "left" if side == "A" else "right"
        # the bottom plate onto its trunk, low on the plate
        x_trunk, _ = trunk_x[(minus, sense)]
        y_strap = _grid(plate.bottom + 2500)
        edge = plate.left if side == "A" else plate.right
        router.wire(minus, "Metal5", (edge, y_strap), (x_trunk, y_strap), width=1000, share=0.01)
        router.via(minus, (x_trunk, y_strap), "Metal4", "Metal5", share=0.01)
        spans.setdefault((minus, sense), []).append(y_strap)
        # the top plate through a tab, high on the plate
        x_trunk, _ = trunk_x[(plus, sense)]
        y_tab = _grid(top_plate.top - 2500)
        edge = top_plate.left + half_tm1 if side == "A" else top_plate.right - half_tm1
        router.box(plus, "TopMetal1", db.Box(min(edge, x_trunk) - half_tm1, y_tab - half_tm1,
                                             max(edge, x_trunk) + half_tm1, y_tab + half_tm1))
        router.via(plus, (x_trunk, y_tab), "Metal4", "Metal5", share=0.01)
        tia_bias.plate_cut(router, plus, (x_trunk, y_tab))
        spans.setdefault((plus, sense), []).append(y_tab)


def bias_cell(pair):
    """tia_bias drawn from its netlist and copied into the pair's layout, with its port pins in its own
    coordinates."""
    try:
        bias_layout, bias_top, _ = tia_bias.build_with_record(pair.bias_text)
    except tia_bias.LayoutError as problem:
        raise LayoutError(f"tia_bias: {problem}") from None
    cell = pair.layout.create_cell(tia_bias.NAME)
    cell.copy_tree(bias_top)
    index = pair.layout.layer(*tech.layer("Metal4.pin"))
    boxes = [shape.box for shape in cell.shapes(index).each() if shape.is_box()]
    pins = {}
    for shape in cell.shapes(index).each():
        if shape.is_text():
            point = db.Point(shape.text.x, shape.text.y)
            holding = [box for box in boxes if box.contains(point)]
            if len(holding) != 1:
                raise LayoutError(f"tia_bias's label {shape.text.string} lies on {len(holding)} pin shapes, not one")
            pins[shape.text.string] = holding[0]
    missing = [port for port in tia_bias.PORTS if port not in pins]
    if missing:
        raise LayoutError(f"tia_bias has no pin for {', '.join(missing)}")
    # the pair labels its own ports: the bias cell's labels would name the nets twice
    cell.shapes(index).clear()
    return {"cell": cell, "pins": pins}


def port_shapes(trunk_x, spans, straps):
    shapes = {}
    for net, side in (("IN", "left"), ("OUT", "left"), ("OUTREF", "right")):
        x_trunk, width = trunk_x[(net, side)]
        low = min(min(spans[(net, side)]), 0)
        shapes[net] = ("Metal4", db.Box(x_trunk - width // 2, low - width // 2, x_trunk + width // 2, low + 2000))
    for net in ("VDD", "VSS"):
        strap = straps[net]
        middle = _grid(strap.center().x)
        shapes[net] = ("Metal5", db.Box(middle - 1000, strap.bottom, middle + 1000, strap.top))
    return shapes


def placement_map(groups):
    units = []
    for name, group in groups.items():
        for unit in group.placement:
            unit = dict(unit)
            unit["name"] = f"{name}.{unit['name']}"
            unit["group"] = name
            unit["x_nm"] += group.x
            unit["y_nm"] += group.y
            units.append(unit)
    return units


def merged_record(router, groups):
    record = router.record()
    nets = dict(record["nets"])
    for name, group in groups.items():
        if not group.record:
            continue
        shift = (group.x, group.y)
        rename = {net: f"{name}:{net}" for net in group.record["nets"]}
        for net, key in group.record["nets"].items():
            nets[rename[net]] = key
        for wire in group.record["wires"]:
            record["wires"].append(dict(wire, net=rename[wire["net"]], start=[wire["start"][0] + shift[0], wire["start"][1] + shift[1]],
                                        end=[wire["end"][0] + shift[0], wire["end"][1] + shift[1]]))
        for stack in group.record["stacks"]:
            record["stacks"].append(dict(stack, net=rename[stack["net"]], point=[stack["point"][0] + shift[0], stack["point"][1] + shift[1]]))
        for body in group.record["resistors"]:
            box = body["box"]
            record["resistors"].append(dict(body, net=rename[body["net"]], box=[box[0] + shift[0], box[1] + shift[1],
                                                                                 box[2] + shift[0], box[3] + shift[1]]))
    record["nets"] = nets
    return record


def read(path):
    try:
        return Path(path).read_text()
    except OSError as problem:
        raise LayoutError(f"cannot read {path} ({problem.strerror}): make {Path(path).relative_to(ROOT) if Path(path).is_relative_to(ROOT) else path}") from None
