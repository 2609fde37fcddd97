"""Straight wires and via stacks between named pins, each shape checked against its neighbours as it is drawn.

A Router draws into one cell and keeps every box it has drawn or been told about (device pins and other
device metal), per layer and per net. Each new box is checked at once: a box of another net on the same
layer that touches it or lies nearer than the layer's minimum space (the wide-metal space where it applies)
raises a RouteError naming both nets and the place, and so does a box of the same net that neither touches
it nor keeps that space. Metal2 runs vertical and Metal3 horizontal unless a wire is told otherwise; tracks
lie on a pitch of one via pad and one minimum space, so wires with vias on neighbouring tracks keep the rule.
"""

import math

import klayout.db as db

from layout import tech
from layout.prims.via import CUT, ENCLOSURE, MIN_AREA, MIN_WIDTH, cut_array

# layers by use: Metal1 inside a unit, Metal2 and Metal3 between units, Metal4 bias nets, Metal5 and TopMetal1 supplies
DIRECTION = {"Metal2": "vertical", "Metal3": "horizontal"}
SPACE = {
    "Metal1": "M1.b", "Metal2": "Mn.b", "Metal3": "Mn.b", "Metal4": "Mn.b", "Metal5": "Mn.b", "TopMetal1": "TM1.b",
    "Cont": "Cnt.b", "Via1": "V1.b", "Via2": "Vn.b", "Via3": "Vn.b", "Via4": "Vn.b", "TopVia1": "TV1.b",
}
WIDE = {"Metal1": "M1.e", "Metal2": "Mn.e", "Metal3": "Mn.e", "Metal4": "Mn.e", "Metal5": "Mn.e"}
CUTS = ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1")


class RouteError(ValueError):
    """A wire or via breaks a rule, or names a layer, net or direction the router does not know."""


def _metal(name):
    if name not in tech.METALS:
        raise RouteError(f"unknown routing layer {name!r}; known: {', '.join(tech.METALS)}")
    return name


def min_width(metal):
    return tech.rule_nm(MIN_WIDTH[_metal(metal)])


def pad_width(metal):
    """Width of a single-cut via pad on the metal: the cut of the via below or above and its enclosure, the wider."""
    widths = []
    index = tech.METALS.index(_metal(metal))
    for via in (tech.VIA_ABOVE.get(metal), tech.VIA_ABOVE.get(tech.METALS[index - 1]) if index else None):
        if via:
            widths.append(tech.rule_nm(CUT[via][0]) + 2 * tech.rule_nm(ENCLOSURE[(metal, via)]))
    return max(widths + [min_width(metal)])


def pitch(metal):
    """Track pitch: a via pad and the minimum space, on the grid."""
    step = pad_width(metal) + tech.rule_nm(SPACE[metal])
    return step + (-step) % tech.GRID_NM


def track(metal, k, origin=0):
    """Coordinate in nm of track k of the metal, counted from origin."""
    if int(k) != k:
        raise RouteError(f"track {k!r} is not a whole number")
    return origin + int(k) * pitch(metal)


def _distance(a, b):
    dx = max(0, a.left - b.right, b.left - a.right)
    dy = max(0, a.bottom - b.top, b.bottom - a.top)
    return dx, dy


def _parallel_run(a, b, dx, dy):
    if dx > 0 and dy == 0:
        return min(a.top, b.top) - max(a.bottom, b.bottom)
    if dy > 0 and dx == 0:
        return min(a.right, b.right) - max(a.left, b.left)
    return 0


def _um(value):
    return f"{value / 1000:.3f}"


def _place(rect):
    return f"({_um(rect.left)}, {_um(rect.bottom)}; {_um(rect.right)}, {_um(rect.top)}) um"


class Router:
    """Draws into cell; with a current table ({key: A}) and keys ({net: key}) every wire and stack is sized for
    its net's current times the share it carries, and each is written to the record the current check reads."""

    def __init__(self, cell, nets=None, table=None, keys=None):
        self.cell = cell
        self.nets = None if nets is None else set(nets)
        self.shapes = {}
        self.table, self.keys = table, dict(keys or {})
        if table is not None:
            for net in sorted(self.nets or self.keys):
                if net not in self.keys:
                    raise RouteError(f"net {net} has no key into the current table")
                if self.keys[net] not in table:
                    raise RouteError(f"net {net}: the current table has no entry {self.keys[net]!r}")
        self.wires, self.stacks, self.resistors = [], [], []

    def current(self, net, share=1.0):
        """DC current in A of a shape on the net carrying the share of the net's current (None without a table)."""
        if self.table is None:
            return None
        if not 0 < share <= 1:
            raise RouteError(f"a share of net {net}'s current must lie in (0, 1], not {share!r}")
        return self.table[self.keys[net]] * share

    def record(self):
        """The nets' keys and every wire, stack and resistor drawn, for the current check."""
        return {"nets": dict(self.keys), "wires": list(self.wires), "stacks": list(self.stacks),
                "resistors": list(self.resistors)}

    def _net(self, net):
        if not isinstance(net, str) or not net:
            raise RouteError(f"a net must be named, not {net!r}")
        if self.nets is not None and net not in self.nets:
            raise RouteError(f"unknown net {net!r}; this cell's nets: {', '.join(sorted(self.nets))}")
        return net

    @staticmethod
    def space(layer, a, b):
        """The space two boxes on the layer must keep and its rule: the minimum, or the wide-metal space."""
        if layer in WIDE:
            width_um, run_um = tech.WIDE_SPACE[WIDE[layer]]
            dx, dy = _distance(a, b)
            wide = max(min(a.width(), a.height()), min(b.width(), b.height())) > round(width_um / tech.DBU_UM)
            if wide and _parallel_run(a, b, dx, dy) > round(run_um / tech.DBU_UM):
                return max(tech.rule_nm(SPACE[layer]), tech.rule_nm(WIDE[layer])), WIDE[layer]
        return tech.rule_nm(SPACE[layer]), SPACE[layer]

    def _check(self, layer, net, rect, drawn):
        for other_net, boxes in self.shapes.get(layer, {}).items():
            for other in boxes:
                dx, dy = _distance(rect, other)
                distance = math.hypot(dx, dy)
                least, rule_name = self.space(layer, rect, other)
                if other_net != net and distance < least:
                    what = "touches" if distance == 0 else f"is {_um(round(distance))} um from"
                    raise RouteError(f"{layer} of net {net} at {_place(rect)} {what} net {other_net} at {_place(other)}"
                                     f" (space {_um(least)} um, {rule_name})")
                if other_net == net and drawn and layer in CUTS and distance < least:
                    raise RouteError(f"{layer} of net {net} at {_place(rect)} is {_um(round(distance))} um from its own"
                                     f" cut at {_place(other)}, under the space of {_um(least)} um ({SPACE[layer]})")
        if drawn and layer not in CUTS:
            self._check_own(layer, net, rect)

    def _check_own(self, layer, net, rect):
        """A gap or notch under the space in the net's merged metal near the new box."""
        least = tech.rule_nm(SPACE[layer])
        window = rect.enlarged(least, least)
        region = db.Region(rect)
        for other in self.shapes.get(layer, {}).get(net, []):
            if other.touches(window):
                region.insert(other)
        for pair in region.merged().space_check(least).each():
            if pair.bbox().touches(window):
                raise RouteError(f"{layer} of net {net} at {_place(rect)} leaves a gap or notch of"
                                 f" {_um(round(pair.distance()))} um in its own metal near {_place(pair.bbox())},"
                                 f" under the space of {_um(least)} um ({SPACE[layer]})")

    def _add(self, net, layer, rect, drawn, insert=None):
        for value in (rect.left, rect.bottom, rect.right, rect.top):
            if value % tech.GRID_NM:
                raise RouteError(f"{layer} of net {net} at {_place(rect)} is off the {tech.GRID_NM} nm grid")
        self._check(layer, net, rect, drawn)
        self.shapes.setdefault(layer, {}).setdefault(net, []).append(rect)
        if drawn if insert is None else insert:
            self.cell.shapes(self.cell.layout().layer(*tech.layer(layer))).insert(rect)
        return rect

    def _boxes(self, region):
        if isinstance(region, db.Box):
            return [region]
        if isinstance(region, (db.Polygon, db.SimplePolygon)):
            region = db.Region(region)
        if not isinstance(region, db.Region):
            raise RouteError(f"a pin or obstacle must be a Box, Polygon or Region, not {type(region).__name__}")
        return [polygon.bbox() for polygon in region.merged().decompose_trapezoids_to_region().each()]

    def pin(self, net, metal, region):
        """Registers a device's pin, which the router does not draw."""
        for rect in self._boxes(region):
            self._add(self._net(net), _metal(metal), rect, drawn=False)

    def obstacle(self, net, layer, region):
        """Registers other metal (or cuts) of a device on a net, which the router does not draw."""
        if layer not in SPACE:
            raise RouteError(f"unknown layer {layer!r} for an obstacle; known: {', '.join(SPACE)}")
        for rect in self._boxes(region):
            self._add(self._net(net), layer, rect, drawn=False)

    def box(self, net, metal, rect):
        """Draws a box of metal on a net, such as a strap or a pad, with the same checks as a wire."""
        return self._add(self._net(net), _metal(metal), rect, drawn=True)

    def wire(self, net, metal, start, end, width=None, any_direction=False, share=1.0):
        """A straight wire between two points (x, y) in nm, its ends carried half a width past them, at least as
        wide as the share of the net's current needs."""
        net, metal = self._net(net), _metal(metal)
        (x1, y1), (x2, y2) = start, end
        if (x1, y1) == (x2, y2):
            raise RouteError(f"a wire of net {net} on {metal} from {start} to {end} has no length")
        if x1 != x2 and y1 != y2:
            raise RouteError(f"a wire of net {net} on {metal} from {start} to {end} is neither horizontal nor vertical")
        direction = "vertical" if x1 == x2 else "horizontal"
        if metal in DIRECTION and direction != DIRECTION[metal] and not any_direction:
            raise RouteError(f"{metal} runs {DIRECTION[metal]}; a {direction} wire of net {net} from {start} to {end}"
                             " must be asked for with any_direction")
        least = min_width(metal)
        width = least if width is None else int(width)
        if width < least:
            raise RouteError(f"a {metal} wire of net {net} {width} nm wide is under {least} nm ({MIN_WIDTH[metal]})")
        if width % (2 * tech.GRID_NM):
            raise RouteError(f"a {metal} wire {width} nm wide has no centre line on the {tech.GRID_NM} nm grid")
        current = self.current(net, share)
        if current is not None:
            width = max(width, self.width_for(metal, current))
        half = width // 2
        rect = db.Box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        drawn = self._add(net, metal, rect, drawn=True)
        self.wires.append({"net": net, "layer": metal, "start": [x1, y1], "end": [x2, y2], "width_nm": width,
                           "share": share})
        return drawn

    @staticmethod
    def width_for(metal, current):
        """Width of a line of the metal for the current, on the grid of centre lines (2 grid steps)."""
        try:
            need = tech.width_for_current_nm(metal, current)
        except tech.RuleError as problem:
            raise RouteError(str(problem)) from None
        return need + need % (2 * tech.GRID_NM)

    def cuts_for(self, net, bottom, top, share=1.0):
        """The most cuts any via of a stack from bottom to top needs for the share of the net's current."""
        current = self.current(net, share)
        if current is None:
            return 1
        lower, upper = tech.METALS.index(bottom), tech.METALS.index(top)
        try:
            return max(tech.cuts_for_current(tech.VIA_ABOVE[metal], current) for metal in tech.METALS[lower:upper])
        except tech.RuleError as problem:
            raise RouteError(f"net {net}: {problem}") from None

    def primitive_stack(self, net, point, bottom, columns, rows=1, share=1.0):
        """Records the contacts a primitive drew from bottom (Activ or GatPoly) to Metal1 at point, for the check."""
        self.stacks.append({"net": self._net(net), "point": list(point), "bottom": bottom, "top": "Metal1",
                            "columns": columns, "rows": rows, "share": share})

    def resistor(self, net, body, direction, width_nm, share=1.0):
        """Records an rppd body of the net (drawn by its primitive) for the current check."""
        current = self.current(net, share)
        if current is not None and width_nm * tech.DBU_UM < tech.rppd_width_for_current_um(current) - 1e-9:
            raise RouteError(f"rppd of net {net} {width_nm} nm wide carries {current * 1e3:.3f} mA, over"
                             f" {tech.RPPD_MA_PER_UM} mA/um")
        self.resistors.append({"net": net, "box": [body.left, body.bottom, body.right, body.top],
                               "direction": direction, "width_nm": int(width_nm), "share": share})

    def via(self, net, point, bottom, top, columns=1, rows=1, share=1.0):
        """A via stack from bottom to top centred at point (x, y) in nm; returns {metal: pad}.

        Each pad holds its cuts with the endcap enclosure on every side and is lengthened along its
        layer's direction (x where none is set) until it meets the metal's minimum area. A stack with
        fewer cuts than the share of the net's current needs gets more columns.
        """
        net, bottom, top = self._net(net), _metal(bottom), _metal(top)
        lower, upper = tech.METALS.index(bottom), tech.METALS.index(top)
        if upper <= lower:
            raise RouteError(f"a via stack of net {net} must rise: {bottom} to {top}")
        columns, rows = self._grown(self.cuts_for(net, bottom, top, share), columns, rows)
        x, y = point
        pads = {}
        for metal in tech.METALS[lower:upper]:
            via = tech.VIA_ABOVE[metal]
            above = tech.METALS[tech.METALS.index(metal) + 1]
            size, space = tech.rule_nm(CUT[via][0]), tech.rule_nm(CUT[via][1])
            large_after = CUT[via][3]
            if large_after is not None and columns > large_after and rows > large_after:
                space = tech.rule_nm(CUT[via][2])
            width, height = columns * size + (columns - 1) * space, rows * size + (rows - 1) * space
            field = db.Box(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)
            for cut in self._cut_boxes(field, size, space, columns, rows):
                self._add(net, via, cut, drawn=True, insert=False)
            cut_array(self.cell, via, field)
            for name in (metal, above):
                grow = tech.rule_nm(ENCLOSURE[(name, via)])
                pad = field.enlarged(grow, grow)
                pads[name] = pad if name not in pads else pads[name] + pad
        self.stacks.append({"net": net, "point": [x, y], "bottom": bottom, "top": top, "columns": columns,
                            "rows": rows, "share": share})
        return {metal: self.box(net, metal, self._with_area(metal, pad)) for metal, pad in pads.items()}

    def stack_size(self, net, bottom, top, columns=1, rows=1, share=1.0):
        """(width, height) in nm of the widest pad a via stack would draw, for placing tracks before drawing."""
        columns, rows = self._grown(self.cuts_for(net, bottom, top, share), columns, rows)
        lower, upper = tech.METALS.index(bottom), tech.METALS.index(top)
        widest = (0, 0)
        for metal in tech.METALS[lower:upper]:
            via = tech.VIA_ABOVE[metal]
            size, space = tech.rule_nm(CUT[via][0]), tech.rule_nm(CUT[via][1])
            if CUT[via][3] is not None and columns > CUT[via][3] and rows > CUT[via][3]:
                space = tech.rule_nm(CUT[via][2])
            width, height = columns * size + (columns - 1) * space, rows * size + (rows - 1) * space
            for name in (metal, tech.METALS[tech.METALS.index(metal) + 1]):
                grow = 2 * tech.rule_nm(ENCLOSURE[(name, via)])
                widest = (max(widest[0], width + grow), max(widest[1], height + grow))
        return widest

    @staticmethod
    def _grown(need, columns, rows):
        """Columns and rows of at least need cuts: a stack asked for one cut grows square, any other in columns."""
        if columns * rows >= need:
            return columns, rows
        if columns == rows == 1:
            columns = math.ceil(math.sqrt(need))
            return columns, -(-need // columns)
        return -(-need // rows), rows

    @staticmethod
    def _cut_boxes(field, size, space, columns, rows):
        return [db.Box(field.left + i * (size + space), field.bottom + j * (size + space),
                       field.left + i * (size + space) + size, field.bottom + j * (size + space) + size)
                for i in range(columns) for j in range(rows)]

    @staticmethod
    def _with_area(metal, pad):
        if metal not in MIN_AREA:
            return pad
        least = round(tech.rule(MIN_AREA[metal]) * 1e6)
        if pad.area() >= least:
            return pad
        vertical = DIRECTION.get(metal) == "vertical"
        across = pad.width() if vertical else pad.height()
        length = -(-least // across)
        grow = -(-(length - (pad.height() if vertical else pad.width())) // 2)
        grow += (-grow) % tech.GRID_NM
        return pad.enlarged(0, grow) if vertical else pad.enlarged(grow, 0)

    def boxes(self, net, layer):
        """Every box of the net on the layer, drawn or registered."""
        return list(self.shapes.get(layer, {}).get(net, []))
