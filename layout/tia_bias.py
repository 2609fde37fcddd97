"""tia_bias drawn from its netlist, inside its own guard ring.

The generator reads the subcircuit that xschem writes from the schematic (build/spice/tia_bias.spice), so a size
changed in sizes.toml, applied and netlisted, is drawn again. Devices stand in strips, matched units interleaved
symmetrically with a dummy at each end; a matched row too long for the block is folded into as many strips as it
has pairs of dummies, each strip a consecutive part of the symmetric row, which keeps every device's centroid at
the centre. Every pin rises on Metal2 to a Metal3 track of its net laid over its own strip, and nets that leave a
strip run on Metal4 trunks across the block. The MIMs lie over the strips, each plate dropped onto a trunk of its
net. Each MOS strip has a row of body ties under its units; an NMOS strip whose units reach farther than LU.b
(20 um) from that row has a second row over their gate straps, on the same net.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from layout import current_table, route, tech
from layout.prims import cmim, mos, npn, ring, rppd
from layout.prims.shapes import pin
from layout.prims.tap import implant_grow, substrate_tie
from layout.prims.via import cut_array

NAME = "tia_bias"
PORTS = ("VDD", "VSS", "VB1", "VB3", "VTG")
PIN_ORDER = {"sg13_hv_pmos": ("D", "G", "S", "B"), "sg13_hv_nmos": ("D", "G", "S", "B"),
             "npn13G2": ("C", "B", "E", "S"), "rppd": ("P", "M", "body"), "cap_cmim": ("c0", "c1")}
WIRE = 290
STUB_PITCH = 500
# a trunk as wide as the via pads it carries, so that pads at nearby heights leave no notch beside it
TRUNK_WIDTH = 500
TRUNK_PITCH = 760
UNIT_GAP = {"mos": 500, "npn": 600, "rppd": 0}
ROW_GAP = 700
NMOS_GAP = 400
# tracks keep this far inside their strip's lowest and highest shape
TRACK_MARGIN = 600
# a MOS unit narrower than this takes its gate out to the left on Metal1, and stands farther from its neighbour
NARROW_NM = 1300
NARROW_GAP = 750
MIM_GAP_X = 2000
MIM_GAP_Y = 4000
RING_CLEARANCE = 300
ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "designs" / "tia_pair" / "currents.toml"
TABLE_PREFIX = "tia_bias:net."


class LayoutError(ValueError):
    """A netlist the generator cannot read, or a device the floorplan does not place."""


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    params: dict = field(default_factory=dict)


@dataclass
class Strip:
    """One strip of units, left to right; a folded row's part leads it (fold names the row, lead its units)."""
    kind: str
    names: list
    fold: str = ""
    lead: int = 0


def _um(text):
    """A SPICE value (4u, 2e-6, 56.130e-6) in um."""
    found = re.fullmatch(r"([0-9.eE+-]+?)(u?)", text)
    if not found:
        raise LayoutError(f"cannot read the length {text!r}")
    value = float(found.group(1))
    return round(value if found.group(2) else value * 1e6, 4)


def read_netlist(text, name=NAME, ports=PORTS):
    """{name: Device} of a subcircuit (tia_bias unless named) in a netlist, its ports as given."""
    found = re.search(rf"^\.subckt {re.escape(name)} ([^\n]*)\n(.*?)^\.ends", text, re.M | re.S)
    if not found:
        raise LayoutError(f"the netlist holds no subcircuit {name}")
    if found.group(1).split() != list(ports):
        raise LayoutError(f"{name} has the ports {found.group(1)}, not {' '.join(ports)}")
    devices = {}
    for line in found.group(2).splitlines():
        if not line.strip() or line.startswith(("*", ".")):
            continue
        words = line.split()
        if not words[0].startswith("X"):
            raise LayoutError(f"cannot draw the line {line!r}")
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1]
        if model not in PIN_ORDER or len(positional) - 1 != len(PIN_ORDER[model]):
            raise LayoutError(f"cannot draw {words[0]}: {line!r}")
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if params.get("m", "1") != "1":
            raise LayoutError(f"{words[0]} has m={params['m']}; draw each unit as an instance of its own")
        devices[words[0][1:]] = Device(words[0][1:], model, dict(zip(PIN_ORDER[model], positional[:-1])), params)
    return devices


def units(devices, prefix, required=True):
    """The units of a device, by name: PREFIX alone, or PREFIX_1, PREFIX_2, ... in order."""
    if prefix in devices:
        return [prefix]
    found = sorted((name for name in devices if re.fullmatch(rf"{re.escape(prefix)}_\d+", name)),
                   key=lambda name: int(name.rsplit("_", 1)[1]))
    if not found and required:
        raise LayoutError(f"the netlist has no {prefix}")
    return found


def symmetric(groups):
    """A row of the units of several devices that reads the same from both ends, each device's units spread evenly
    over each half, so that every device's centroid is the row's centre; at most one device may have an odd count."""
    odd = [name for name, members in groups.items() if len(members) % 2]
    if len(odd) > 1:
        raise LayoutError(f"{', '.join(odd)} all have odd unit counts; no row of them is symmetric")
    keyed = []
    for order, (name, members) in enumerate(groups.items()):
        half = len(members) // 2
        keyed += [((index + 0.5) / half, order, name, index) for index in range(half)]
    keyed.sort()
    left = [groups[name][index] for _, _, name, index in keyed]
    right = [groups[name][len(groups[name]) // 2 + index] for _, _, name, index in keyed]
    centre = [groups[odd[0]][-1]] if odd else []
    return left + centre + right[::-1]


def part_sizes(count, parts):
    """Sizes of consecutive parts of a row of count units that read the same from both ends (as 6, 7, 6), so that
    the parts stacked in strips keep the row's symmetry."""
    if parts < 1 or count < parts:
        raise LayoutError(f"a row of {count} units cannot be folded into {parts} strips")
    base, extra = divmod(count, parts)
    sizes = [base] * parts
    if extra % 2 and not parts % 2:
        raise LayoutError(f"a row of {count} units has no symmetric fold into {parts} strips")
    if extra % 2:
        sizes[parts // 2] += 1
    for index in range(extra // 2):
        sizes[index] += 1
        sizes[parts - 1 - index] += 1
    return sizes


def folded(row, dummies):
    """A symmetric row split into len(dummies) // 2 strips, each part between a pair of dummies."""
    if len(dummies) % 2 or not dummies:
        raise LayoutError(f"a folded row needs its dummies in pairs, not {len(dummies)}")
    strips, start = [], 0
    for index, size in enumerate(part_sizes(len(row), len(dummies) // 2)):
        strips.append([dummies[2 * index]] + row[start:start + size] + [dummies[2 * index + 1]])
        start += size
    return strips


def floorplan(devices):
    """Strips from the bottom up and the MIMs."""
    def named(*prefixes, required=True):
        return [unit for prefix in prefixes for unit in units(devices, prefix, required)]

    def fold(kind, key, row, dummy, extras=()):
        """The strips of a folded matched row; extras[i] (a list of units) follows the part in strip i."""
        parts = folded(row, named(dummy))
        following = [[] for _ in parts]
        for index, extra in enumerate(extras):
            following[min(index, len(parts) - 1)] += list(extra)
        return [Strip(kind, part + following[index], key, len(part)) for index, part in enumerate(parts)]

    ptat = symmetric({"QCA": named("QCA"), "QCB": named(*[f"QCB{i}" for i in range(1, 9)])})
    pg = symmetric({prefix: named(prefix) for prefix in ("MPCM", "MPCA", "MPCB", "MPET", "MPR3", "MPNB")})
    pgf = symmetric({"MPB1": named("MPB1"), "MPTG": named("MPTG")})
    output = named("MPBO")
    strips = [
        Strip("rppd", named("RCD_1") + symmetric({"RC1A": named("RC1A"), "RC1B": named("RC1B")}) + named("RCD_2")
              + named("RCP", "RBZ", "RPF", "RB1", "RB3")),
        *fold("npn", "ptat", ptat, "QD", (named("QB1"), [], named("QSU"))),
        Strip("mos", named("MNED_1", "MNEA", "MNEB", "MNED_2", "MNBD_1", "MNBB", "MNBA", "MNBD_2")),
        Strip("mos", named("MNEX", "MNSC", "MNSK", "MNNB", "MNBT", "MNBS", "MNTG")),
        Strip("mos", named("MCB3", "MCTG", "MCB1", required=False)),
        Strip("mos", named("MPED_1") + symmetric({"MPEA": named("MPEA"), "MPEB": named("MPEB")})
              + named("MPED_2", "MPBD_1", "MPBB", "MPBA", "MPBD_2")),
        Strip("mos", named("MPSU", "MPSF") + named("MCPF", required=False)),
        *fold("mos", "pg", pg, "MPGD", (output[:len(output) // 2], [], output[len(output) // 2:])),
        *fold("mos", "pgf", pgf, "MPFD"),
    ]
    strips = [strip for strip in strips if strip.names]
    mims = [name for prefix in ("CB1", "CEC", "CBC", "CB3", "CTG", "CPF") for name in units(devices, prefix, False)
            if devices[name].model == "cap_cmim"]
    placed = [name for strip in strips for name in strip.names] + mims
    repeated = sorted({name for name in placed if placed.count(name) > 1})
    if repeated:
        raise LayoutError(f"placed twice: {', '.join(repeated)}")
    left_out = sorted(set(devices) - set(placed))
    if left_out:
        raise LayoutError(f"the floorplan does not place {', '.join(left_out)}")
    return strips, mims


def _keys(nets):
    return {net: TABLE_PREFIX + net for net in nets}


def current_router(cell, nets, table_path=TABLE):
    """A router that sizes every wire and stack from the current table, or a plain one where no table is given."""
    if table_path is None:
        return route.Router(cell, nets)
    return route.Router(cell, nets, table=current_table.load_table(table_path), keys=_keys(nets))


class Drawer:
    """One tia_bias layout: device cells, their strips, the tracks, trunks, MIMs, ring and ports."""

    def __init__(self, layout, devices, table_path=None):
        self.layout = layout
        self.devices = devices
        self.top = layout.create_cell(NAME)
        self.nets = {net for device in devices.values() for net in device.nets.values()}
        self.router = current_router(self.top, self.nets, table_path)
        self.cells = {}
        self.stubs = {}
        self.extents = []

    def layer(self, name):
        return self.layout.layer(*tech.layer(name))

    def device_cell(self, device):
        """The device's cell, one for each distinct size, and its pins."""
        if device.model == "npn13G2":
            key = ("npn13G2",)
        elif device.model == "rppd":
            key = ("rppd", _um(device.params["w"]), _um(device.params["l"]))
        elif device.model == "cap_cmim":
            key = ("cmim", _um(device.params["w"]), _um(device.params["l"]))
        else:
            if device.params.get("ng", "1") != "1":
                raise LayoutError(f"{device.name} has ng={device.params['ng']}; the strips draw units of one finger")
            key = (device.model, _um(device.params["w"]), _um(device.params["l"]))
        if key not in self.cells:
            cell = self.layout.create_cell("_".join(str(part).replace(".", "p") for part in key))
            if key[0] == "npn13G2":
                pins = npn.draw(cell, 1)
            elif key[0] == "rppd":
                pins = rppd.draw(cell, key[1], key[2])
            elif key[0] == "cmim":
                pins = cmim.draw(cell, key[1], key[2])
            else:
                pins = mos.draw(cell, key[0], key[1], key[2], 1)
            self.cells[key] = (cell, pins)
        return self.cells[key]

    def footprint(self, device):
        """The box that sets a unit's pitch in its strip: Activ for MOS (their wells and implants merge), the whole
        cell otherwise."""
        cell, _ = self.device_cell(device)
        if device.model.startswith("sg13_hv"):
            return db.Region(cell.begin_shapes_rec(self.layer("Activ"))).bbox()
        return cell.bbox()

    def narrow(self, device):
        if not device.model.startswith("sg13_hv"):
            return False
        _, pins = self.device_cell(device)
        return pins["D"][1].center().x - pins["S"][1].center().x < NARROW_NM

    def gap(self, kind, device):
        return NARROW_GAP if kind == "mos" and self.narrow(device) else UNIT_GAP[kind]

    def lead_width(self, strip):
        """Width of the strip's leading folded part."""
        names = strip.names[:strip.lead]
        widths = [self.footprint(self.devices[name]).width() for name in names]
        return sum(widths) + sum(self.gap(strip.kind, self.devices[name]) for name in names[1:])

    def place(self, device, x, y):
        """Instances the device's cell shifted by (x, y); returns {pin: (net, metal, box)}."""
        cell, pins = self.device_cell(device)
        shift = db.Trans(x, y)
        self.top.insert(db.CellInstArray(cell.cell_index(), shift))
        placed = {name: (metal, box.transformed(shift)) for name, (metal, box) in pins.items()}
        nets = dict(device.nets)
        if device.model == "rppd":
            nets = {"PLUS": device.nets["P"], "MINUS": device.nets["M"]}
        elif device.model == "cap_cmim":
            nets = {"PLUS": device.nets["c0"], "MINUS": device.nets["c1"]}
        # every metal of the device is an obstacle on the net of the pin it holds; the npn's emitter Metal1 lies
        # under its Metal2 pin
        for metal in ("Metal1", "Metal2", "Metal5", "TopMetal1"):
            for polygon in db.Region(cell.begin_shapes_rec(self.layer(metal))).merged().each():
                polygon = polygon.transformed(shift)
                owner = [name for name, (pin_metal, box) in placed.items()
                         if pin_metal == metal and polygon.bbox().overlaps(box)]
                if not owner and metal == "Metal1" and "E" in placed and polygon.bbox().overlaps(placed["E"][1]):
                    owner = ["E"]
                if not owner:
                    raise LayoutError(f"{device.name}: {metal} at {polygon.bbox()} belongs to no pin")
                self.router.obstacle(nets[owner[0]], metal, db.Region(polygon))
        if device.model == "rppd":
            self.record_resistor(device, cell, shift, nets)
        return {name: (nets[name], metal, box) for name, (metal, box) in placed.items()}

    def record_resistor(self, device, cell, shift, nets):
        """The rppd body and its head contacts for the current check, on the terminal net of least current."""
        body = db.Region(cell.begin_shapes_rec(self.layer("PolyRes"))).bbox().transformed(shift)
        net = nets["PLUS"]
        if self.router.table is not None:
            net = min((nets["PLUS"], nets["MINUS"]), key=lambda name: self.router.current(name))
        self.router.resistor(net, body, "vertical", body.width())
        contacts = db.Region(cell.begin_shapes_rec(self.layer("Cont")))
        _, pins = self.device_cell(device)
        for head, (_, box) in pins.items():
            count = sum(1 for _ in contacts.interacting(db.Region(box)).each())
            self.router.primitive_stack(nets[head], (box.transformed(shift).center().x, box.transformed(shift).center().y),
                                        "GatPoly", count)

    # strips
    def draw_strip(self, index, strip, y, lead_width=None):
        """One strip with its lowest shape at y, its leading folded part centred in lead_width. Stubs are kept for
        the tracks over it."""
        self.stubs[index] = []
        kind, names = strip.kind, strip.names
        own = self.lead_width(strip) if strip.lead else 0
        x = ((lead_width or own) - own) // 2
        x -= x % tech.GRID_NM
        placed, shifts, taken = [], [], []
        bottom = min(self.device_cell(self.devices[name])[0].bbox().bottom for name in names)
        for position, name in enumerate(names):
            device = self.devices[name]
            if position == strip.lead and strip.lead:
                x = max(x, (lead_width or own) + self.gap(kind, device))
            elif position:
                x += self.gap(kind, device)
            box = self.footprint(device)
            # every stub of the strip keeps a stub pitch from the others, whatever track each rises or falls to
            offsets = [offset - box.left for offset in self.stub_offsets(device)]
            while any(abs(x + offset - other) < STUB_PITCH for offset in offsets for other in taken):
                x += tech.GRID_NM
            taken += [x + offset for offset in offsets]
            pins = self.place(device, x - box.left, y - bottom)
            placed.append((device, pins))
            shifts.append(db.Trans(x - box.left, y - bottom))
            x += box.width()
        if kind == "mos":
            members = [(self.devices[name], shift) for name, shift in zip(names, shifts)]
            self.body_rail(index, placed)
            upper = self.upper_body_rail(index, placed, members)
            self.merge_implants(members, upper)
        if kind == "rppd":
            self.merge_blocks([(self.devices[name], shift) for name, shift in zip(names, shifts)])
        for device, pins in placed:
            if kind == "mos":
                self.mos_stubs(index, pins)
            elif kind == "npn":
                self.npn_stubs(index, pins)
            else:
                self.rppd_stubs(index, pins)

    def stub_offsets(self, device):
        """x of each stub of a unit in its own cell, as the stub methods below place them."""
        _, pins = self.device_cell(device)
        if device.model == "npn13G2":
            return [pins["C"][1].center().x + 1300, pins["B"][1].center().x + 1900, pins["S"][1].center().x - 2000,
                    pins["E"][1].center().x]
        if device.model == "rppd":
            return [pins["MINUS"][1].left + 180, pins["PLUS"][1].right - 180]
        source, drain, gate = (pins[name][1].center().x for name in ("S", "D", "G"))
        return [source, drain, gate if drain - source >= NARROW_NM else source - STUB_PITCH - 150]

    def extent(self, device, shift, name):
        """The box of a unit's shapes on a layer, shifted to its place in the strip."""
        cell, _ = self.device_cell(device)
        return db.Region(cell.begin_shapes_rec(self.layer(name))).bbox().transformed(shift)

    def merge_implants(self, members, upper=None):
        """One ThickGateOx over the strip, and over its upper row of ties where it has one (upper, that row's
        Activ), and the pSD of neighbouring PMOS units joined, so that no gap between units is under TGO.e or
        pSD.b."""
        extent = self.extent
        oxide = [extent(device, shift, "ThickGateOx") for device, shift in members]
        if upper is not None:
            enclosure = tech.rule_nm("TGO.a")
            oxide.append(upper.enlarged(enclosure, enclosure))
        merged = db.Box(min(box.left for box in oxide), min(box.bottom for box in oxide),
                        max(box.right for box in oxide), max(box.top for box in oxide))
        self.top.shapes(self.layer("ThickGateOx")).insert(merged)
        self.extents.append({"ThickGateOx": merged})
        if members[0][0].model != "sg13_hv_pmos":
            return
        wells = [extent(device, shift, "NWell") for device, shift in members]
        self.extents[-1]["NWell"] = db.Box(min(box.left for box in wells), min(box.bottom for box in wells),
                                           max(box.right for box in wells), max(box.top for box in wells))
        implants = [extent(device, shift, "pSD") for device, shift in members]
        for left, right in zip(implants, implants[1:]):
            self.top.shapes(self.layer("pSD")).insert(db.Box(left.right, max(left.bottom, right.bottom), right.left,
                                                             min(left.top, right.top)))
        wells = [extent(device, shift, "NWell") for device, shift in members]
        for left, right in zip(wells, wells[1:]):
            if right.left > left.right:
                self.top.shapes(self.layer("NWell")).insert(db.Box(left.right, max(left.bottom, right.bottom),
                                                                   right.left, min(left.top, right.top)))

    def merge_blocks(self, members):
        """One pSD and one EXTBlock over the resistor strip, so that abutting segments of unequal length leave no
        notch (pSD.b, EXTB.b)."""
        for name in ("pSD", "EXTBlock"):
            extents = [db.Region(self.device_cell(device)[0].begin_shapes_rec(self.layer(name))).bbox().transformed(shift)
                       for device, shift in members]
            self.top.shapes(self.layer(name)).insert(db.Box(min(box.left for box in extents),
                                                            min(box.bottom for box in extents),
                                                            max(box.right for box in extents),
                                                            max(box.top for box in extents)))

    def stub(self, index, net, x, y, bottom="Metal1"):
        self.stubs[index].append((net, x, y, bottom))

    def body_rail(self, index, placed):
        """The strip's body ties joined on Metal1 and taken up at both ends."""
        ties = [pins["B"] for _, pins in placed]
        nets = {net for net, _, _ in ties}
        if len(nets) != 1:
            raise LayoutError(f"strip {index} has bodies on {', '.join(sorted(nets))}, not one net")
        net = nets.pop()
        bottom = max(box.bottom for _, _, box in ties)
        top = min(box.top for _, _, box in ties)
        left = min(box.left for _, _, box in ties) - 700
        right = max(box.right for _, _, box in ties) + 700
        self.router.box(net, "Metal1", db.Box(left, bottom, right, top))
        middle = _grid((bottom + top) // 2)
        for x in (left + 200, right - 200):
            self.stub(index, net, x, middle)

    def upper_body_rail(self, index, placed, members):
        """A second row of substrate ties over the gate straps of an NMOS strip whose Activ reaches farther than
        LU.b from the ties under it, joined on Metal1 and taken up at both ends as the lower rail is; returns the
        row's Activ, or None where the strip needs none. Rows more than twice LU.b apart are refused."""
        if members[0][0].model != "sg13_hv_nmos":
            return None
        reach = tech.rule_nm("LU.b")
        activ = [self.extent(device, shift, "Activ") for device, shift in members]
        lower = [pins["B"][2] for _, pins in placed]
        tie_top = max(box.top for box in lower)
        # the unit's own tie lies under its whole width, so the farthest part of its Activ is its top edge
        tallest = max(box.top for box in activ)
        if tallest - tie_top <= reach:
            return None
        net = placed[0][1]["B"][0]
        poly_top = max(self.extent(device, shift, "GatPoly").top for device, shift in members)
        # a gate's Metal1 reaches to its strap's contacts' enclosure or to the Via1 pad of its stub at the centre
        pad = tech.rule_nm("V1.a") // 2 + tech.rule_nm("V1.c1")
        gate_top = max(max(pins["G"][2].top, _grid(pins["G"][2].center().y) + pad) for _, pins in placed)
        # the tie's Activ clears the gate straps' poly (Gat.d), its Metal1 the gates' Metal1 (M1.b) and its pSD
        # the channel (pSD.j1)
        left = min(box.left for box in activ)
        right = max(box.right for box in activ)
        height = tech.rule_nm("Cnt.a") + 2 * tech.rule_nm("Cnt.c")
        metal_inset = tech.rule_nm("Cnt.c") - tech.rule_nm("M1.c1")
        bottom = _grid_up(max(poly_top + tech.rule_nm("Gat.d"), gate_top + tech.rule_nm("M1.b") - metal_inset,
                              tallest + tech.rule_nm("pSD.j1") + implant_grow(right - left, height)))
        top = bottom + height
        # midway between the rows is the part farthest from both
        if bottom - tie_top > 2 * reach:
            raise LayoutError(f"strip {index}: its rows of ties are {(bottom - tie_top) / 1000} um apart, past twice "
                              f"LU.b ({reach / 1000} um)")
        tie, metal, _ = substrate_tie(self.top, left, bottom, right, top)
        self.router.obstacle(net, "Metal1", db.Region(metal))
        # the rail reaches as far as the lower one, so that both rise on the same lines
        rail = db.Box(min(box.left for box in lower) - 700, metal.bottom, max(box.right for box in lower) + 700,
                      metal.top)
        self.router.box(net, "Metal1", rail)
        middle = _grid((rail.bottom + rail.top) // 2)
        for x in (rail.left + 200, rail.right - 200):
            self.stub(index, net, x, middle)
        return tie

    def mos_stubs(self, index, pins):
        source_net, _, source = pins["S"]
        drain_net, _, drain = pins["D"]
        gate_net, _, gate = pins["G"]
        # the source's strip is the part of its Metal1 above the bus, beside the drain
        self.stub(index, source_net, _grid(source.center().x), _grid(drain.center().y))
        self.stub(index, drain_net, _grid(drain.center().x), _grid(drain.center().y))
        y = _grid(gate.center().y)
        if drain.center().x - source.center().x >= NARROW_NM:
            self.stub(index, gate_net, _grid(gate.center().x), y)
            return
        # a narrow unit takes its gate out to the left on Metal1, clear of the source's stub
        x = _grid(source.center().x - STUB_PITCH - 150)
        self.router.box(gate_net, "Metal1", db.Box(x - WIRE // 2, y - WIRE // 2, gate.right, y + WIRE // 2))
        self.stub(index, gate_net, x, y)

    def npn_stubs(self, index, pins):
        # collector and base taken out to the right on Metal1, past the emitter's Metal2
        for name, dx in (("C", 1300), ("B", 1900)):
            net, _, box = pins[name]
            x = _grid(box.center().x + dx)
            self.router.box(net, "Metal1", db.Box(box.right - 50, box.bottom, x + WIRE // 2, box.top))
            self.stub(index, net, x, _grid(box.center().y))
        net, _, box = pins["S"]
        self.stub(index, net, _grid(box.center().x - 2000), _grid(box.center().y))
        net, _, box = pins["E"]
        self.stub(index, net, _grid(box.center().x), _grid(box.top - WIRE // 2), bottom="Metal2")

    def rppd_stubs(self, index, pins):
        for name, edge in (("MINUS", "left"), ("PLUS", "right")):
            net, _, box = pins[name]
            x = box.left + 180 if edge == "left" else box.right - 180
            self.stub(index, net, _grid(x), _grid(box.center().y))


def tracks(stubs, trunks):
    """Metal3 tracks of one strip, packed left edge first: {net: (track, low, high)}, and the track count."""
    spans = {}
    for net, x, _, _ in stubs:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in spans:
        for x in trunks.get(net, []):
            spans[net] = (min(spans[net][0], x), max(spans[net][1], x))
    ends, found = [], {}
    for low, high, net in sorted((low, high, net) for net, (low, high) in spans.items()):
        for track, end in enumerate(ends):
            if end + 2 * STUB_PITCH <= low:
                ends[track] = high
                break
        else:
            track = len(ends)
            ends.append(high)
        found[net] = (track, low, high)
    return found, len(ends)


def _grid(value):
    return int(round(value / tech.GRID_NM)) * tech.GRID_NM


def _grid_up(value):
    return -(-value // tech.GRID_NM) * tech.GRID_NM


class Trunks:
    """Metal4 trunks across the block: x positions per net, TRUNK_PITCH apart."""

    def __init__(self):
        self.by_net = {}

    def taken(self, x):
        return any(abs(x - other) < TRUNK_PITCH for xs in self.by_net.values() for other in xs)

    def add(self, net, near, low, high):
        """A trunk of the net within [low, high], nearest to near; one already there is used again."""
        for x in self.by_net.get(net, []):
            if low <= x <= high:
                return x
        near = _grid(min(max(near, low), high))
        for step in range(0, (high - low) // 50 + 2):
            for x in (near + 50 * step, near - 50 * step):
                if low <= x <= high and not self.taken(x):
                    self.by_net.setdefault(net, []).append(x)
                    return x
        raise LayoutError(f"no room for a trunk of {net} between {low} and {high} nm")


def plate_cut(router, net, point):
    """A TopVia1 from a Metal5 pad to TopMetal1 over it at point. It joins a MIM's top plate, which carries no DC
    current, and the current table gives no figure for TopVia1, so the cut is registered with the router but not
    recorded as a stack."""
    size = tech.rule_nm("TV1.a")
    x, y = point
    field = db.Box(x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)
    router.obstacle(net, "TopVia1", field)
    cut_array(router.cell, "TopVia1", field)
    grow = tech.rule_nm("TV1.c")
    router.box(net, "Metal5", field.enlarged(grow, grow))


def strip_gap(devices, below, above):
    """Space between two strips: none between MOS strips of one body net, whose wells and oxide merge."""
    if above is None or below.kind != "mos" or above.kind != "mos":
        return ROW_GAP
    models = {devices[name].model for name in below.names + above.names}
    bodies = {devices[name].nets["B"] for name in below.names + above.names}
    if len(bodies) > 1 or len(models) > 1:
        return ROW_GAP
    # an NMOS strip's gate pads reach past its oxide, and the next strip's body ties lie low in it
    return 0 if models == {"sg13_hv_pmos"} else NMOS_GAP


def abutting(devices, strips, extents):
    """Runs of more than one MOS strip with no ROW_GAP between them, as lists of their implant extents."""
    runs, run, mos_index = [], [], 0
    for index, strip in enumerate(strips):
        if strip.kind != "mos":
            continue
        run.append(extents[mos_index])
        mos_index += 1
        above = strips[index + 1] if index + 1 < len(strips) else None
        if strip_gap(devices, strip, above) == ROW_GAP:
            if len(run) > 1:
                runs.append(run)
            run = []
    return runs


def mim_slots(sizes, width):
    """MIMs packed in shelves from the bottom up, left to right within width: [(left, bottom)] in the order of
    sizes [(w, h)] in nm, each shelf MIM_GAP_Y above the tallest MIM of the one below."""
    slots, x, y, shelf = [], 0, 0, 0
    for w, h in sizes:
        if x and x + w > width:
            x, y, shelf = 0, y + shelf + MIM_GAP_Y, 0
        slots.append((x, y))
        x += w + MIM_GAP_X
        shelf = max(shelf, h)
    return slots


def build(netlist_text, kit=tech.KIT, table_path=TABLE):
    """A new layout holding tia_bias drawn from the netlist's subcircuit, its ports labelled in the top cell."""
    layout, top, _ = build_with_record(netlist_text, kit, table_path)
    return layout, top


def build_with_record(netlist_text, kit=tech.KIT, table_path=TABLE):
    """As build, with the router's record of wires, stacks and resistors for the current check."""
    tech.require_kit(kit)
    devices = read_netlist(netlist_text)
    strips, mims = floorplan(devices)

    # each strip alone first, for its size and the places of its stubs; folded parts share the widest part's width
    trial = Drawer(_new_layout(), devices)
    leads = {}
    for strip in strips:
        if strip.lead:
            leads[strip.fold] = max(leads.get(strip.fold, 0), trial.lead_width(strip))
    heights, widths, strip_stubs, bottoms = [], [], [], []
    for index, strip in enumerate(strips):
        trial.top = trial.layout.create_cell(f"strip_{index}")
        trial.router = route.Router(trial.top, trial.nets)
        trial.draw_strip(index, strip, 0, leads.get(strip.fold))
        extent = trial.top.bbox()
        heights.append(extent.height())
        bottoms.append(extent.bottom)
        widths.append(extent.right)
        strip_stubs.append(trial.stubs[index])
    width = max(widths)

    # MIMs in shelves over the strips, and trunks: under each MIM for its nets, then near the pins of every net
    # that leaves its strip or is a port
    boxes = [trial.device_cell(devices[name])[0].bbox() for name in mims]
    slots = mim_slots([(box.width(), box.height()) for box in boxes], width)
    trunks = Trunks()
    for name, box, (left, _) in zip(mims, boxes, slots):
        low, high = left + 2000, left + box.width() - 2000
        device = devices[name]
        trunks.add(device.nets["c1"], low + (high - low) // 3, low, high)
        trunks.add(device.nets["c0"], low + 2 * (high - low) // 3, low, high)
    strips_of = {}
    for index, stubs in enumerate(strip_stubs):
        for net, *_ in stubs:
            strips_of.setdefault(net, set()).add(index)
    for net in sorted(strips_of):
        if len(strips_of[net]) > 1 or net in PORTS:
            xs = [x for stubs in strip_stubs for stub_net, x, _, _ in stubs if stub_net == net]
            trunks.add(net, sum(xs) // len(xs), 0, width)
    missing = [port for port in PORTS if port not in trunks.by_net]
    if missing:
        raise LayoutError(f"no device reaches the ports {', '.join(missing)}")

    # strips stacked, each as high as its devices or its tracks, the tracks laid over the strip
    drawer = Drawer(_new_layout(), devices, table_path)
    y = 0
    strip_tracks = []
    for index, strip in enumerate(strips):
        drawer.draw_strip(index, strip, y, leads.get(strip.fold))
        found, count = tracks(drawer.stubs[index], trunks.by_net)
        first = y + bottoms[index] + TRACK_MARGIN
        # an npn's Metal2 emitter is wide metal, so its strip's tracks lie above every pin
        if strip.kind == "npn":
            first = max(first, max(stub[2] for stub in drawer.stubs[index]) + STUB_PITCH)
        strip_tracks.append({net: (first + track * STUB_PITCH, low, high) for net, (track, low, high) in found.items()})
        used = first - y + max(0, count - 1) * STUB_PITCH + TRACK_MARGIN
        y += max(heights[index], used) + strip_gap(devices, strip, strips[index + 1] if index + 1 < len(strips) else None)
    router = drawer.router

    # abutting MOS strips share one oxide and one well, so that no gap or notch between them is under TGO.e or NW.b
    for group in abutting(devices, strips, drawer.extents):
        for name in group[0]:
            boxes = [extents[name] for extents in group]
            drawer.top.shapes(drawer.layer(name)).insert(db.Box(min(box.left for box in boxes),
                                                                min(box.bottom for box in boxes),
                                                                max(box.right for box in boxes),
                                                                max(box.top for box in boxes)))

    # the tracks, the stubs to them, then the trunks through every strip
    for found in strip_tracks:
        for net, (y_track, low, high) in found.items():
            if high > low:
                router.wire(net, "Metal3", (low, y_track), (high, y_track), width=WIRE)
    risers, landed = {}, set()
    for index, stubs in drawer.stubs.items():
        for net, x, y_pin, bottom in sorted(stubs, key=lambda stub: (stub[1], stub[2])):
            y_track = strip_tracks[index][net][0]
            # strips that abut can put stubs of one net on one line, too close to be apart: they are joined; the
            # two body rails of a strip rise on one line to one via on their track
            low, high = min(y_pin, y_track), max(y_pin, y_track)
            below = risers.get((net, x))
            if below is not None and 0 < low - below < 2 * STUB_PITCH:
                router.wire(net, "Metal2", (x, below), (x, low), width=WIRE)
            risers[(net, x)] = high
            if bottom == "Metal1":
                router.via(net, (x, y_pin), "Metal1", "Metal2")
            if y_track != y_pin:
                router.wire(net, "Metal2", (x, y_pin), (x, y_track), width=WIRE)
            if (net, x, y_track) not in landed:
                router.via(net, (x, y_track), "Metal2", "Metal3")
                landed.add((net, x, y_track))

    # MIMs from the bottom of the strips up, each plate onto its trunk; the top plate through a TopMetal1 tab to a
    # Metal5 island under it
    mim_bottom = 3000
    for name, (left, bottom) in zip(mims, slots):
        device = drawer.devices[name]
        cell, _ = drawer.device_cell(device)
        origin_x = left - cell.bbox().left
        origin_y = mim_bottom + bottom - cell.bbox().bottom
        pins = drawer.place(device, origin_x, origin_y)
        bottom_net, _, plate = pins["MINUS"]
        top_net, _, top_plate = pins["PLUS"]
        low, high = left + 2000, left + cell.bbox().width() - 2000
        bottom_x = next(x for x in trunks.by_net[bottom_net] if low <= x <= high)
        top_x = next(x for x in trunks.by_net[top_net] if low <= x <= high)
        router.via(bottom_net, (bottom_x, _grid(plate.center().y)), "Metal4", "Metal5")
        island_y = _grid(plate.bottom - 600 - 310 - 300)
        half = tech.rule_nm("TM1.a") // 2
        router.box(top_net, "TopMetal1", db.Box(top_x - half, island_y - half, top_x + half, top_plate.bottom + 2 * half))
        router.via(top_net, (top_x, island_y), "Metal4", "Metal5")
        plate_cut(router, top_net, (top_x, island_y))

    block = drawer.top.bbox()
    low, high = block.bottom, block.top
    for net, xs in trunks.by_net.items():
        for x in xs:
            router.wire(net, "Metal4", (x, low), (x, high), width=TRUNK_WIDTH)
            for found in strip_tracks:
                if net in found:
                    router.via(net, (x, found[net][0]), "Metal3", "Metal4")

    # guard ring to VSS, and the ports at the top ends of their trunks
    guard = ring.draw(drawer.top, drawer.top.bbox(), clearance_um=RING_CLEARANCE / 1000)
    router.obstacle("VSS", "Metal1", guard.metal)
    x = trunks.by_net["VSS"][0]
    side = guard.sides[0]
    router.wire("VSS", "Metal4", (x, low), (x, _grid(side.center().y)), width=TRUNK_WIDTH)
    router.via("VSS", (x, _grid(side.center().y)), "Metal1", "Metal4")
    for port in PORTS:
        x = trunks.by_net[port][0]
        pin(drawer.top, "Metal4", db.Box(x - TRUNK_WIDTH // 2, high - 2000, x + TRUNK_WIDTH // 2, high), port)
    return drawer.layout, drawer.top, router.record()


def _new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    layout.technology_name = "sg13g2"
    return layout


NETLIST = "build/spice/tia_bias.spice"


def read(path):
    """The netlist's text; a missing file is a LayoutError that says how to make it."""
    try:
        with open(path) as netlist:
            return netlist.read()
    except OSError as problem:
        raise LayoutError(f"cannot read {path} ({problem.strerror}): make {path}") from None
