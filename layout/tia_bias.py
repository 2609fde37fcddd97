"""tia_bias drawn from its netlist, inside its own guard ring.

The generator reads the subcircuit that xschem writes from the schematic (build/spice/tia_bias.spice), so a size
changed in sizes.toml, applied and netlisted, is drawn again. Devices stand in rows, matched units interleaved
symmetrically with a dummy at each end, and each row has a routing channel above it: every pin rises on Metal2
to a Metal3 track of its net, and nets that leave a channel run on Metal4 trunks across the block. The MIMs lie
over the rows, each plate dropped onto a trunk of its net.
"""

import re
from dataclasses import dataclass, field

import klayout.db as db

from layout import route, tech
from layout.prims import cmim, mos, npn, ring, rppd
from layout.prims.shapes import pin

NAME = "tia_bias"
PORTS = ("VDD", "VSS", "VB1", "VB3", "VTG")
PIN_ORDER = {"sg13_hv_pmos": ("D", "G", "S", "B"), "sg13_hv_nmos": ("D", "G", "S", "B"),
             "npn13G2": ("C", "B", "E", "S"), "rppd": ("P", "M", "body"), "cap_cmim": ("c0", "c1")}
WIRE = 290
STUB_PITCH = 500
TRUNK_PITCH = 700
UNIT_GAP = {"mos": 1000, "npn": 600, "rppd": 1000}
ROW_GAP = 1500
# a MOS unit narrower than this takes its gate out to the left on Metal1
NARROW_NM = 1300
MIM_GAP_X = 2000
MIM_GAP_Y = 4500
RING_CLEARANCE = 2000


class LayoutError(ValueError):
    """A netlist the generator cannot read, or a device the floorplan does not place."""


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    params: dict = field(default_factory=dict)


def _um(text):
    """A SPICE value (4u, 2e-6, 56.130e-6) in um."""
    found = re.fullmatch(r"([0-9.eE+-]+?)(u?)", text)
    if not found:
        raise LayoutError(f"cannot read the length {text!r}")
    value = float(found.group(1))
    return round(value if found.group(2) else value * 1e6, 4)


def read_netlist(text):
    """{name: Device} of the tia_bias subcircuit in a netlist."""
    found = re.search(r"^\.subckt tia_bias ([^\n]*)\n(.*?)^\.ends", text, re.M | re.S)
    if not found:
        raise LayoutError("the netlist holds no subcircuit tia_bias")
    if found.group(1).split() != list(PORTS):
        raise LayoutError(f"tia_bias has the ports {found.group(1)}, not {' '.join(PORTS)}")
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


def units(devices, prefix):
    """The units of a device, by name: PREFIX alone, or PREFIX_1, PREFIX_2, ... in order."""
    if prefix in devices:
        return [prefix]
    found = sorted((name for name in devices if re.fullmatch(rf"{re.escape(prefix)}_\d+", name)),
                   key=lambda name: int(name.rsplit("_", 1)[1]))
    if not found:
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


def floorplan(devices):
    """Rows from the bottom up, each (kind, [device names]), and the MIMs."""
    def named(*prefixes):
        return [unit for prefix in prefixes for unit in units(devices, prefix)]

    rows = [
        ("rppd", named("RCD_1") + symmetric({"RC1A": named("RC1A"), "RC1B": named("RC1B")}) + named("RCD_2")
         + named("RCP", "RBZ", "RPF", "RB1", "RB3")),
        ("npn", named("QB1", "QSU", "QD_1") + symmetric({"QCA": named("QCA"), "QCB": named(*[f"QCB{i}" for i in
                                                                                             range(1, 9)])})
         + named("QD_2")),
        ("mos", named("MNED_1", "MNEA", "MNEB", "MNED_2", "MNEX", "MNSC", "MNSK", "MNBD_1", "MNBB", "MNBA",
                      "MNBD_2", "MNNB", "MNBT", "MNBS", "MNTG")),
        ("mos", named("MPED_1") + symmetric({"MPEA": named("MPEA"), "MPEB": named("MPEB")})
         + named("MPED_2", "MPBD_1", "MPBB", "MPBA", "MPBD_2", "MPBO", "MPSF", "MPSU")),
        ("mos", named("MPGD_1") + symmetric({prefix: named(prefix) for prefix in
                                             ("MPCM", "MPCA", "MPCB", "MPET", "MPR3", "MPNB")}) + named("MPGD_2")),
        ("mos", named("MPFD_1") + symmetric({"MPB1": named("MPB1"), "MPTG": named("MPTG")}) + named("MPFD_2")),
    ]
    mims = named("CB1", "CPF", "CEC", "CTG", "CBC", "CB3")
    placed = [name for _, names in rows for name in names] + mims
    repeated = sorted({name for name in placed if placed.count(name) > 1})
    if repeated:
        raise LayoutError(f"placed twice: {', '.join(repeated)}")
    left_out = sorted(set(devices) - set(placed))
    if left_out:
        raise LayoutError(f"the floorplan does not place {', '.join(left_out)}")
    return rows, mims


class Drawer:
    """One tia_bias layout: device cells, their rows, the channels, trunks, MIMs, ring and ports."""

    def __init__(self, layout, devices):
        self.layout = layout
        self.devices = devices
        self.top = layout.create_cell(NAME)
        nets = {net for device in devices.values() for net in device.nets.values()}
        self.router = route.Router(self.top, nets)
        self.cells = {}
        self.stubs = {}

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
                raise LayoutError(f"{device.name} has ng={device.params['ng']}; the rows draw units of one finger")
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
        """The box that sets a unit's pitch in its row: Activ for MOS (their wells and implants merge), the whole
        cell otherwise."""
        cell, _ = self.device_cell(device)
        if device.model.startswith("sg13_hv"):
            return db.Region(cell.begin_shapes_rec(self.layer("Activ"))).bbox()
        return cell.bbox()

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
        return {name: (nets[name], metal, box) for name, (metal, box) in placed.items()}

    # rows
    def draw_row(self, index, kind, names, y):
        """One row with its lowest shape at y; returns its top. Stubs are kept for the channel above."""
        self.stubs[index] = []
        x = 0
        placed, shifts = [], []
        bottom = min(self.device_cell(self.devices[name])[0].bbox().bottom for name in names)
        for name in names:
            device = self.devices[name]
            box = self.footprint(device)
            pins = self.place(device, x - box.left, y - bottom)
            placed.append((device, pins))
            shifts.append(db.Trans(x - box.left, y - bottom))
            x += box.width() + UNIT_GAP[kind]
        if kind == "mos":
            self.body_rail(index, placed)
            self.merge_implants([(self.devices[name], shift) for name, shift in zip(names, shifts)])
        for device, pins in placed:
            if kind == "mos":
                self.mos_stubs(index, pins)
            elif kind == "npn":
                self.npn_stubs(index, pins)
            else:
                self.rppd_stubs(index, pins)
        extent = self.top.bbox()
        return max(stub[2] for stub in self.stubs[index]), extent

    def merge_implants(self, units):
        """One ThickGateOx over the row, and the pSD of neighbouring PMOS units joined, so that no gap between
        units is under TGO.e or pSD.b."""
        def extent(device, shift, name):
            cell, _ = self.device_cell(device)
            return db.Region(cell.begin_shapes_rec(self.layer(name))).bbox().transformed(shift)

        oxide = [extent(device, shift, "ThickGateOx") for device, shift in units]
        self.top.shapes(self.layer("ThickGateOx")).insert(db.Box(min(box.left for box in oxide),
                                                                 min(box.bottom for box in oxide),
                                                                 max(box.right for box in oxide),
                                                                 max(box.top for box in oxide)))
        if units[0][0].model != "sg13_hv_pmos":
            return
        implants = [extent(device, shift, "pSD") for device, shift in units]
        for left, right in zip(implants, implants[1:]):
            self.top.shapes(self.layer("pSD")).insert(db.Box(left.right, max(left.bottom, right.bottom), right.left,
                                                             min(left.top, right.top)))

    def stub(self, index, net, x, y, bottom="Metal1"):
        self.stubs[index].append((net, x, y, bottom))

    def body_rail(self, index, placed):
        """The row's body ties joined on Metal1 and taken up at both ends."""
        ties = [pins["B"] for _, pins in placed]
        nets = {net for net, _, _ in ties}
        if len(nets) != 1:
            raise LayoutError(f"row {index} has bodies on {', '.join(sorted(nets))}, not one net")
        net = nets.pop()
        bottom = max(box.bottom for _, _, box in ties)
        top = min(box.top for _, _, box in ties)
        left = min(box.left for _, _, box in ties) - 700
        right = max(box.right for _, _, box in ties) + 700
        self.router.box(net, "Metal1", db.Box(left, bottom, right, top))
        middle = _grid((bottom + top) // 2)
        for x in (left + 200, right - 200):
            self.stub(index, net, x, middle)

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
    """Metal3 tracks of one channel, packed left edge first: {net: (track, low, high)}, and the track count."""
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


def build(netlist_text, kit=tech.KIT):
    """A new layout holding tia_bias drawn from the netlist's subcircuit, its ports labelled in the top cell."""
    tech.require_kit(kit)
    devices = read_netlist(netlist_text)
    rows, mims = floorplan(devices)

    # each row alone first, for its height and the places of its stubs
    trial = Drawer(_new_layout(), devices)
    heights, row_stubs, widths = [], [], []
    for index, (kind, names) in enumerate(rows):
        trial.top = trial.layout.create_cell(f"row_{index}")
        trial.router = route.Router(trial.top, trial.router.nets)
        trial.draw_row(index, kind, names, 0)
        heights.append(trial.top.bbox().height())
        widths.append(trial.top.bbox().right)
        row_stubs.append(trial.stubs[index])

    # MIM columns over the rows, and trunks: under each plate for its nets, then near the pins of every net that
    # leaves its channel or is a port
    mim_cell, _ = trial.device_cell(devices[mims[0]])
    mim_pitch_x = mim_cell.bbox().width() + MIM_GAP_X
    mim_pitch_y = mim_cell.bbox().height() + MIM_GAP_Y
    columns = max(1, max(widths) // mim_pitch_x)
    trunks = Trunks()
    slots = []
    for order, name in enumerate(mims):
        column, line = order % columns, order // columns
        left = column * mim_pitch_x
        low, high = left + 2000, left + mim_pitch_x - MIM_GAP_X - 2000
        device = devices[name]
        bottom_x = trunks.add(device.nets["c1"], left + (high - low) // 3, low, high)
        top_x = trunks.add(device.nets["c0"], left + 2 * (high - low) // 3, low, high)
        slots.append((name, left, line, bottom_x, top_x))
    channels_of = {}
    for index, stubs in enumerate(row_stubs):
        for net, *_ in stubs:
            channels_of.setdefault(net, set()).add(index)
    for net in sorted(channels_of):
        if len(channels_of[net]) > 1 or net in PORTS:
            xs = [x for stubs in row_stubs for stub_net, x, _, _ in stubs if stub_net == net]
            trunks.add(net, sum(xs) // len(xs), 0, max(widths))
    missing = [port for port in PORTS if port not in trunks.by_net]
    if missing:
        raise LayoutError(f"no device reaches the ports {', '.join(missing)}")

    # rows and channels stacked, each channel as high as its tracks
    drawer = Drawer(_new_layout(), devices)
    y = 0
    channel_tracks = []
    for index, (kind, names) in enumerate(rows):
        drawer.draw_row(index, kind, names, y)
        found, count = tracks(drawer.stubs[index], trunks.by_net)
        first = y + heights[index] + 600
        channel_tracks.append({net: (first + track * STUB_PITCH, low, high) for net, (track, low, high) in found.items()})
        y = first + count * STUB_PITCH + ROW_GAP
    router = drawer.router

    # the tracks, the stubs up to them, then the trunks down through every channel
    for found in channel_tracks:
        for net, (y_track, low, high) in found.items():
            if high > low:
                router.wire(net, "Metal3", (low, y_track), (high, y_track), width=WIRE)
    for index, stubs in drawer.stubs.items():
        for net, x, y_pin, bottom in stubs:
            y_track = channel_tracks[index][net][0]
            if bottom == "Metal1":
                router.via(net, (x, y_pin), "Metal1", "Metal2")
            router.wire(net, "Metal2", (x, y_pin), (x, y_track), width=WIRE)
            router.via(net, (x, y_track), "Metal2", "Metal3")

    # MIMs from the bottom of the rows up, each plate onto its trunk; the top plate through a TopMetal1 tab to a
    # Metal5 island under it
    mim_bottom = 3000
    for name, left, line, bottom_x, top_x in slots:
        device = drawer.devices[name]
        cell, _ = drawer.device_cell(device)
        origin_x = left - cell.bbox().left
        origin_y = mim_bottom + line * mim_pitch_y - cell.bbox().bottom
        pins = drawer.place(device, origin_x, origin_y)
        bottom_net, _, plate = pins["MINUS"]
        top_net, _, top_plate = pins["PLUS"]
        router.via(bottom_net, (bottom_x, _grid(plate.center().y)), "Metal4", "Metal5")
        island_y = _grid(plate.bottom - 600 - 310 - 300)
        half = tech.rule_nm("TM1.a") // 2
        router.box(top_net, "TopMetal1", db.Box(top_x - half, island_y - half, top_x + half, top_plate.bottom + 2 * half))
        router.via(top_net, (top_x, island_y), "Metal4", "TopMetal1")

    block = drawer.top.bbox()
    low, high = block.bottom - 500, block.top + 500
    for net, xs in trunks.by_net.items():
        for x in xs:
            router.wire(net, "Metal4", (x, low), (x, high), width=WIRE)
            for found in channel_tracks:
                if net in found:
                    router.via(net, (x, found[net][0]), "Metal3", "Metal4")

    # guard ring to VSS, and the ports at the top ends of their trunks
    guard = ring.draw(drawer.top, drawer.top.bbox(), clearance_um=RING_CLEARANCE / 1000)
    router.obstacle("VSS", "Metal1", guard.metal)
    x = trunks.by_net["VSS"][0]
    side = guard.sides[0]
    router.wire("VSS", "Metal4", (x, low), (x, _grid(side.center().y)), width=WIRE)
    router.via("VSS", (x, _grid(side.center().y)), "Metal1", "Metal4")
    for port in PORTS:
        x = trunks.by_net[port][0]
        pin(drawer.top, "Metal4", db.Box(x - WIRE // 2, high - 2000, x + WIRE // 2, high + WIRE // 2), port)
    return drawer.layout, drawer.top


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
