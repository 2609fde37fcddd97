"""Matched arrays: npn13G2 units of two devices A and B in a pattern with dummies, and interleaved rppd rows.

A pattern is a list of rows, the lowest first, of 'A', 'B' and 'D' (a dummy). checkerboard and interleave
make the patterns of a matched pair, and draw_npn and draw_rppd draw any pattern through route.py, each
device's terminals onto one Metal2 vertical per net beside the array and every dummy terminal onto VSS.
Each draw returns the ports and the placement (one entry per unit or segment, with its centre in nm),
which build.py writes next to the GDS as CELL.map.json and which the centroid functions below read.
"""

import json
import math
from pathlib import Path

import klayout.db as db

from layout import route, tech
from layout.prims import npn, ring, rppd

SIDES = {"A": "A", "B": "B", "D": "dummy"}
NPN_NETS = {"A": {"C": "CA", "B": "BA", "E": "EA"}, "B": {"C": "CB", "B": "BB", "E": "EB"}}
MAP_KEYS = {"name": str, "device": str, "side": str, "row": int, "column": int, "x_nm": int, "y_nm": int}


class MapError(ValueError):
    """A placement map is missing, garbled or incomplete."""


# patterns

def _count(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise tech.RuleError(f"{what} = {value!r} must be a whole number of at least 1")
    return value


def _drop_last(rows, side, count):
    """The last count units of a side, in reading order from the top row's right end, become dummies."""
    rows = [list(row) for row in rows]
    places = [(r, c) for r in range(len(rows)) for c in range(len(rows[r])) if rows[r][c] == side]
    for r, c in places[len(places) - count:] if count else []:
        rows[r][c] = "D"
    return ["".join(row) for row in rows]


def checkerboard(n_a, n_b):
    """Two rows of A B A B ... over B A B A ..., a dummy at each end; the smaller side's missing units are dummies."""
    n = max(_count(n_a, "n_A"), _count(n_b, "n_B"))
    rows = ["".join("AB"[(r + c) % 2] for c in range(n)) for r in range(2)]
    rows = _drop_last(_drop_last(rows, "A", n - n_a), "B", n - n_b)
    return [f"D{row}D" for row in rows]


def interleave(segments_a, segments_b):
    """One row of A B B A A B B A ..., a dummy segment at each end; the smaller side's missing segments are dummies."""
    n = max(_count(segments_a, "segments of A"), _count(segments_b, "segments of B"))
    row = "".join("ABBA"[i % 4] for i in range(2 * n))
    rows = _drop_last(_drop_last([row], "A", n - segments_a), "B", n - segments_b)
    return [f"D{row}D" for row in rows]


def _checked(pattern):
    if not isinstance(pattern, (list, tuple)) or not pattern or not all(isinstance(row, str) and row for row in pattern):
        raise tech.RuleError(f"a pattern must be a list of non-empty rows, not {pattern!r}")
    for row in pattern:
        if set(row) - set(SIDES):
            raise tech.RuleError(f"a pattern row holds only A, B and D, not {row!r}")
    return pattern


# placement maps

def write_map(path, cell_name, units, apart=()):
    """The placement map; apart names cells of the layout whose units are no part of its pairs."""
    path = Path(path)
    data = {"generator": "layout/build.py", "cell": cell_name, "units": units}
    if apart:
        data["apart"] = list(apart)
    text = json.dumps(data, indent=1)
    path.with_suffix(".part").write_text(text + "\n")
    path.with_suffix(".part").replace(path)


def read_map(path):
    """The units of a placement map, each checked for every key and its type."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise MapError(f"no placement map {path}; make gds writes it") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise MapError(f"placement map {path} cannot be read: {problem}") from None
    units = data.get("units") if isinstance(data, dict) else None
    if not isinstance(units, list) or not units:
        raise MapError(f"placement map {path} has no list of units")
    for index, unit in enumerate(units):
        if not isinstance(unit, dict):
            raise MapError(f"placement map {path}: unit {index} is not a table")
        for key, kind in MAP_KEYS.items():
            if key not in unit:
                raise MapError(f"placement map {path}: unit {index} has no {key}")
            if not isinstance(unit[key], kind) or isinstance(unit[key], bool):
                raise MapError(f"placement map {path}: unit {index} has {key} = {unit[key]!r}, not a {kind.__name__}")
        if unit["side"] not in SIDES.values():
            raise MapError(f"placement map {path}: unit {index} has side {unit['side']!r}, not A, B or dummy")
    return units


# figures from a map

def centroid(units, side):
    """Mean centre (x, y) in nm of one side's units."""
    chosen = [unit for unit in units if unit["side"] == side]
    if not chosen:
        raise MapError(f"the placement has no unit of side {side}")
    return (sum(unit["x_nm"] for unit in chosen) / len(chosen), sum(unit["y_nm"] for unit in chosen) / len(chosen))


def centroid_offset_nm(units):
    """Distance in nm between the centroids of A and B."""
    (xa, ya), (xb, yb) = centroid(units, "A"), centroid(units, "B")
    return math.hypot(xa - xb, ya - yb)


def rows_without_end_dummies(units):
    """The rows whose first or last unit is not a dummy (an empty list when every row ends in dummies)."""
    rows = {}
    for unit in units:
        rows.setdefault(unit["row"], []).append(unit)
    wrong = []
    for row, members in sorted(rows.items()):
        members.sort(key=lambda unit: unit["column"])
        if members[0]["side"] != "dummy" or members[-1]["side"] != "dummy":
            wrong.append(row)
    return wrong


# drawing helpers

def _subcell(cell, name, draw):
    """A new cell of the layout, drawn by draw and placed by instances; returns it with what draw returned."""
    sub = cell.layout().create_cell(name)
    return sub, draw(sub)


def _region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.layer(name))))


def _names(pattern, prefix):
    counters = {side: 0 for side in SIDES}
    names = {}
    for r, row in enumerate(pattern):
        for c, side in enumerate(row):
            names[(r, c)] = f"{prefix}{side}_{counters[side]}"
            counters[side] += 1
    return names


def _ring_around(cell, router, clearance_um):
    drawn = ring.draw(cell, cell.bbox(), clearance_um=clearance_um)
    for side in drawn.sides:
        router.pin("VSS", "Metal1", side)
    return drawn


# npn13G2 arrays

def _npn_unit(cell):
    pins = npn.draw(cell, 1)
    shapes = {"C": [pins["C"][1]], "B": [pins["B"][1]], "S": [pins["S"][1]], "E": []}
    for polygon in _region(cell, "Metal1").merged().each():
        rect = polygon.bbox()
        if not any(rect.overlaps(pins[net][1]) for net in ("C", "B", "S")):
            shapes["E"].append(rect)
    return {"pins": pins, "metal1": shapes, "metal2": _region(cell, "Metal2").merged(),
            "via1": _region(cell, "Via1"), "activ": _region(cell, "Activ").bbox()}


def draw_npn(cell, pattern, nets=None, ring_around=True, prefix="Q", table=None, keys=None, record=None,
             registry=None):
    """Draws the npn13G2 pattern; returns (ports, placement).

    nets maps each device to its nets for C, B and E (default CA, BA, EA and CB, BB, EB); S and every dummy
    terminal are on VSS. A net of device A gets its vertical on the left, every other on the right. With a
    current table ({key: A}) and keys ({net: key}) the wires and stacks are sized for the currents; record, a
    dict, receives the router's record of them, and registry, a dict, every shape the router knows by layer and
    net, for a caller that routes on to the ports.
    """
    pattern = _checked(pattern)
    nets = NPN_NETS if nets is None else nets
    used = {side for row in pattern for side in row} - {"D"}
    for side in used:
        if set(nets.get(side, {})) != {"C", "B", "E"}:
            raise tech.RuleError(f"device {side} needs a net for each of C, B and E, not {nets.get(side)!r}")
    unit, geometry = _subcell(cell, f"{prefix}_npn13g2_unit", _npn_unit)
    pins, activ = geometry["pins"], geometry["activ"]
    pitch_x = activ.width() + tech.rule_nm("Act.b")
    pitch_y = activ.height() + tech.rule_nm("Act.b")
    all_nets = {"VSS"} | {net for side in used for net in nets[side].values()}
    router = route.Router(cell, all_nets, table, keys)

    # each unit carries its device's current over its count, a row's track the sum of its units
    count = {side: sum(row.count(side) for row in pattern) for side in used}
    row_share = {(r, side): row.count(side) / count[side] for r, row in enumerate(pattern) for side in used}
    unit_share = {side: 1 / count[side] for side in used}
    most = {side: max(share for (_, s), share in row_share.items() if s == side) for side in used}

    # extents of each terminal's tracks and pads, the largest over both sides, from a trial draw
    scratch = db.Layout()
    scratch.dbu = tech.DBU_UM
    trial = route.Router(scratch.create_cell("trial"), all_nets, table, keys)
    half3, half2 = {}, {}
    for terminal in "CBE":
        bottom = "Metal2" if terminal == "E" else "Metal1"
        for side in used:
            net = nets[side][terminal]
            track_width = route.Router.width_for("Metal3", trial.current(net, most[side])) \
                if table is not None else route.min_width("Metal3")
            end_pads = trial.via(net, (0, 0), "Metal2", "Metal3", share=most[side])
            unit_pads = trial.via(net, (0, 40000 * (1 + "CBE".index(terminal))), bottom, "Metal3",
                                  share=unit_share[side])
            half3[terminal] = max(half3.get(terminal, 0), track_width // 2, end_pads["Metal3"].height() // 2,
                                  unit_pads["Metal3"].height() // 2)
            half2[terminal] = max(half2.get(terminal, 0), unit_pads["Metal2"].height() // 2)
            trial = route.Router(scratch.create_cell("trial"), all_nets, table, keys)

    # Metal3 tracks per row: E straddles the emitter, C above the collector and B below the base, their
    # Metal2 pads clear of the emitter's Metal2 by the space
    emitter = geometry["metal2"].bbox()
    space = max(tech.rule_nm("Mn.b"), tech.rule_nm("Mn.e"))
    y_e = _grid_up(space // 2 + half3["E"])
    y_c = _grid_up(max(emitter.top + space + half2["C"], y_e + half3["E"] + space + half3["C"]))
    y_b = -_grid_up(max(-emitter.bottom + space + half2["B"], y_e + half3["E"] + space + half3["B"]))
    offsets = {("E", "A"): y_e, ("E", "B"): -y_e, ("C", "A"): y_c, ("C", "B"): y_c + 2 * half3["C"] + space,
               ("B", "A"): y_b, ("B", "B"): y_b - 2 * half3["B"] - space}
    if offsets[("C", "B")] + half3["C"] + space > pitch_y + offsets[("B", "B")] - half3["B"]:
        pitch_y = _grid_up(offsets[("C", "B")] + half3["C"] + space - offsets[("B", "B")] + half3["B"])
    # units, each upright and only translated, its metal registered on its nets
    placement, names = [], _names(pattern, prefix)
    for r, row in enumerate(pattern):
        for c, side in enumerate(row):
            x, y = c * pitch_x, r * pitch_y
            cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, y)))
            terminal = dict(nets[side]) if side != "D" else dict.fromkeys("CBE", "VSS")
            terminal["S"] = "VSS"
            for name, boxes in geometry["metal1"].items():
                for rect in boxes:
                    router.pin(terminal[name], "Metal1", rect.moved(x, y))
            router.obstacle(terminal["E"], "Metal2", geometry["metal2"].moved(x, y))
            router.obstacle(terminal["E"], "Via1", geometry["via1"].moved(x, y))
            placement.append({"name": names[(r, c)], "device": "npn13G2", "side": SIDES[side], "row": r,
                              "column": c, "x_nm": x, "y_nm": y, "nets": {t: terminal[t] for t in "CBES"}})

    swapped = {(terminal, side): offsets[(terminal, "AB"[side == "A"])] for terminal, side in offsets}
    tracks = {}
    for r, row in enumerate(pattern):
        # A and B change tracks from row to row, so each sees the same neighbours over the pair of rows
        for (terminal, side), offset in (swapped if r % 2 else offsets).items():
            columns = [c for c, s in enumerate(row) if s == side]
            if columns:
                tracks[(r, terminal, side)] = (r * pitch_y + offset, columns)

    # one Metal2 vertical per net: A's nets on the left, the others on the right, spanning every track
    left_edge, right_edge = activ.left, (max(len(row) for row in pattern) - 1) * pitch_x + activ.right
    order = {"A": [], "B": []}
    for side in sorted(used):
        for terminal in "CBE":
            net = nets[side][terminal]
            if net not in order["A"] + order["B"]:
                order[side].append(net)
    if not ring_around:
        order["A"].append("VSS")
    half_x = {}
    for net in order["A"] + order["B"]:
        shares = [row_share[(r, side)] for (r, terminal, side) in tracks if nets[side][terminal] == net] or [1.0]
        pads = trial.via(net, (0, 80000 + 10000 * len(half_x)), "Metal2", "Metal3", share=max(shares))
        width = route.Router.width_for("Metal2", trial.current(net)) if table is not None else route.min_width("Metal2")
        half_x[net] = max(width // 2, pads["Metal2"].width() // 2, route.pad_width("Metal2") // 2)
    vertical_x = {}
    for names_, edge, sense in ((order["A"], left_edge, -1), (order["B"], right_edge, 1)):
        x, previous = edge + sense * route.pitch("Metal2") // 2, 0
        for net in names_:
            x += sense * (previous + space + half_x[net] if previous else half_x[net])
            x = _grid_up(x) if sense > 0 else -_grid_up(-x)
            vertical_x[net], previous = x, half_x[net]
    ys = [y for y, _ in tracks.values()] + [r * pitch_y + pins["S"][1].center().y for r in range(len(pattern))]
    bottom, top = min(ys), max(ys)
    ports = {}
    for net, x in vertical_x.items():
        ports[net] = ("Metal2", router.wire(net, "Metal2", (x, bottom), (x, top), width=2 * half_x[net]))

    # tracks, and each unit onto its track
    for (r, terminal, side), (y, columns) in tracks.items():
        net, share = nets[side][terminal], row_share[(r, side)]
        xs = [c * pitch_x for c in columns] + [vertical_x[net]]
        router.wire(net, "Metal3", (min(xs), y), (max(xs), y), share=share)
        router.via(net, (vertical_x[net], y), "Metal2", "Metal3", share=share)
        for c in columns:
            x = c * pitch_x
            if terminal == "E":
                router.via(net, (x, y), "Metal2", "Metal3", share=unit_share[side])
            else:
                # the strap starts inside the pin, never past its inner edge towards the emitter
                pin = pins[terminal][1].moved(0, r * pitch_y)
                width = max(route.Router.width_for("Metal1", router.current(net, unit_share[side]) or 0),
                            router.stack_size(net, "Metal1", "Metal3", share=unit_share[side])[0])
                width += width % (2 * tech.GRID_NM)
                half = width // 2
                if y > pin.center().y:
                    start = max(pin.center().y, pin.bottom + half)
                    end = max(y, start + 2 * tech.GRID_NM)
                else:
                    start = min(pin.center().y, pin.top - half)
                    end = min(y, start - 2 * tech.GRID_NM)
                router.wire(net, "Metal1", (x, start), (x, end), width=width, share=unit_share[side])
                router.via(net, (x, y), "Metal1", "Metal3", share=unit_share[side])

    # dummies: C, B and E onto the substrate tie by a Metal2 strap as wide as its pads
    for r, row in enumerate(pattern):
        for c, side in enumerate(row):
            if side == "D":
                x, y0 = c * pitch_x, r * pitch_y
                points = [y0 + pins[name][1].center().y for name in ("C", "B", "S")]
                router.wire("VSS", "Metal2", (x, min(points)), (x, max(points)), width=route.pad_width("Metal2"))
                for y in points:
                    router.via("VSS", (x, y), "Metal1", "Metal2")

    # substrate ties joined along each row, then to the ring or the VSS vertical
    strips = []
    for r, row in enumerate(pattern):
        bar = pins["S"][1].moved(0, r * pitch_y)
        strip = db.Box(bar.left, bar.bottom, (len(row) - 1) * pitch_x + bar.right, bar.top)
        strips.append(router.box("VSS", "Metal1", strip))
    if ring_around:
        drawn = _ring_around(cell, router, _ring_clearance_um())
        ports["VSS"] = ("Metal1", drawn.sides[0])
        for strip in strips:
            left, right = drawn.sides[2], drawn.sides[3]
            router.box("VSS", "Metal1", db.Box(left.left, strip.bottom, strip.left, strip.top))
            router.box("VSS", "Metal1", db.Box(strip.right, strip.bottom, right.right, strip.top))
    else:
        x = vertical_x["VSS"]
        for strip in strips:
            y = strip.center().y
            router.box("VSS", "Metal1", db.Box(x - route.pad_width("Metal1"), strip.bottom, strip.left, strip.top))
            router.via("VSS", (x, y), "Metal1", "Metal2")
    if record is not None:
        record.update(router.record())
    if registry is not None:
        registry.update(router.shapes)
    return ports, placement


def _grid_up(value):
    return -(-int(value) // tech.GRID_NM) * tech.GRID_NM


def _pad_length(metal):
    """Length of a single-cut pad on the metal once lengthened to its minimum area."""
    width = route.pad_width(metal)
    least = round(tech.rule({"Metal1": "M1.d"}.get(metal, "Mn.d")) * 1e6)
    length = max(width, -(-least // width))
    length += (-length) % (2 * tech.GRID_NM)
    return length


def _ring_clearance_um():
    # the ring's pSD meets the units' pSD and the resistors' EXTBlock across a gap, never touching them
    return max(tech.rule("pSD.b"), tech.rule("EXTB.c"), tech.rule("Act.b"), tech.rule("M1.b"))


# rppd rows

def draw_rppd(cell, pattern, w_um, l_um, connection="series", ring_around=True, prefix="R", table=None, keys=None,
              record=None, registry=None):
    """Draws one row of equal rppd segments, w by l each; returns (ports, placement).

    Segments of one side are joined head to head in series (A's ends PA and MA, B's PB and MB) or all in
    parallel. Dummy segments have both heads on VSS, and the ring ties the body to VSS; without the ring,
    the dummies are joined on a track of their own and the caller's ring must tie the body. table, keys, record
    and registry are as for draw_npn.
    """
    pattern = _checked(pattern)
    if len(pattern) != 1:
        raise tech.RuleError(f"an rppd pattern is one row, not {len(pattern)}")
    if connection not in ("series", "parallel"):
        raise tech.RuleError(f"connection = {connection!r} must be series or parallel")
    row = pattern[0]
    used = sorted(set(row) - {"D"})
    width_nm, length_nm = tech.nm(w_um, "w"), tech.nm(l_um, "l")
    segment, heads = _subcell(cell, f"{prefix}_rppd_w{width_nm}_l{length_nm}", lambda sub: rppd.draw(sub, w_um, l_um))
    implant = _region(segment, "pSD").bbox()
    # neighbours' implants and blocks meet edge to edge, so they merge
    pitch_x = implant.width()
    all_nets = {"VSS"} | {f"{end}{side}" for side in used for end in "PM"}
    if connection == "series":
        all_nets |= {f"{side}{i}" for side in used for i in range(row.count(side) - 1)}
    router = route.Router(cell, all_nets, table, keys)

    placement, names = [], _names(pattern, prefix)
    segment_nets = {}
    for c, side in enumerate(row):
        x = c * pitch_x
        cell.insert(db.CellInstArray(segment.cell_index(), db.Trans(x, 0)))
        placement.append({"name": names[(0, c)], "device": "rppd", "side": SIDES[side], "row": 0, "column": c,
                          "x_nm": x + width_nm // 2, "y_nm": length_nm // 2, "w_nm": width_nm, "l_nm": length_nm})
        segment_nets[c] = {}

    # which head of each segment is on which net: a series chain starts at PLUS and turns at alternate ends
    ports = {}
    links = []
    for side in used:
        columns = [c for c, s in enumerate(row) if s == side]
        if connection == "parallel":
            for c in columns:
                segment_nets[c] = {"PLUS": f"P{side}", "MINUS": f"M{side}"}
            links += [(side, f"P{side}", "PLUS", columns), (side, f"M{side}", "MINUS", columns)]
            continue
        segment_nets[columns[0]]["PLUS"] = f"P{side}"
        for i, c in enumerate(columns[:-1]):
            head, link = ("MINUS" if i % 2 == 0 else "PLUS"), f"{side}{i}"
            segment_nets[c][head] = segment_nets[columns[i + 1]][head] = link
            links.append((side, link, head, [c, columns[i + 1]]))
        free = ({"PLUS", "MINUS"} - set(segment_nets[columns[-1]])).pop()
        segment_nets[columns[-1]][free] = f"M{side}"
    for c, side in enumerate(row):
        if side == "D":
            segment_nets[c] = {"PLUS": "VSS", "MINUS": "VSS"}
        for head, (_, rect) in heads.items():
            router.pin(segment_nets[c][head], "Metal1", rect.moved(c * pitch_x, 0))
        placement[c]["nets"] = {"PLUS": segment_nets[c]["PLUS"], "MINUS": segment_nets[c]["MINUS"], "body": "VSS"}

    # links: a stack on each head, a Metal2 riser and a Metal3 track beyond the heads. The links of A and B
    # that match (the same place in the chain, or the same end when parallel) are drawn to equal length: the
    # one with the shorter run along the row sits farther out, and its risers make up the difference
    share = {side: (1.0 if connection == "series" else 1 / row.count(side)) for side in used}
    contacts = _region(segment, "Cont")
    head_contacts = {head: sum(1 for _ in contacts.interacting(db.Region(rect)).each()) for head, (_, rect) in heads.items()}
    for c, side in enumerate(row):
        body = db.Box(c * pitch_x, 0, c * pitch_x + width_nm, length_nm)
        router.resistor(segment_nets[c]["PLUS"], body, "vertical", width_nm, share=share.get(side, 1.0))
        for head, (_, rect) in heads.items():
            router.primitive_stack(segment_nets[c][head], (c * pitch_x + width_nm // 2, rect.center().y), "GatPoly",
                                   head_contacts[head], share=share.get(side, 1.0))
    space = max(tech.rule_nm("Mn.b"), tech.rule_nm("Mn.e"))
    centre = {head: heads[head][1].center().y for head in heads}

    def link_width(net, most):
        """One width for a link's risers and track: its current's on Metal2 and Metal3, and its widest pad."""
        widths = [route.min_width("Metal3")]
        if table is not None:
            widths += [route.Router.width_for(metal, router.current(net, most)) for metal in ("Metal2", "Metal3")]
        for bottom, top in (("Metal1", "Metal2"), ("Metal2", "Metal3")):
            widths.append(max(router.stack_size(net, bottom, top, share=most)))
        width = max(widths)
        return width + width % (2 * tech.GRID_NM)
    base = {"PLUS": heads["PLUS"][1].top + _pad_length("Metal1") // 2 + tech.rule_nm("M1.b"),
            "MINUS": heads["MINUS"][1].bottom - _pad_length("Metal1") // 2 - tech.rule_nm("M1.b")}
    runs = {}
    for side, net, head, columns in links:
        xs = [c * pitch_x + width_nm // 2 for c in columns]
        tap = _on_grid(sum(xs) // len(xs))
        runs[net] = (xs, tap, max(xs) - min(xs) if connection == "series" else max(abs(x - tap) for x in xs))
    extra = {}
    by_place = {}
    for side, net, head, columns in links:
        by_place.setdefault((head, net[1:] if connection == "series" else net[0]), []).append((side, net))
    for place, members in by_place.items():
        if len(members) == 2:
            (_, first), (_, second) = members
            difference = runs[first][2] - runs[second][2]
            if connection == "series":
                difference //= 2
            extra[first], extra[second] = max(0, -difference), max(0, difference)
    farthest = max(extra.values(), default=0)
    if not ring_around:
        # without a ring the dummies' tops are joined on a VSS track beyond A's and B's
        dummies = [c for c, side in enumerate(row) if side == "D"]
        links.append(("D", "VSS", "PLUS", dummies))
        xs = [c * pitch_x + width_nm // 2 for c in dummies]
        runs["VSS"] = (xs, xs[0], 0)
        # clear of the widest link's track and pads, however much current it carries
        widest = max((link_width(net, 1.0) for _, net, _, _ in links if net != "VSS"), default=0)
        extra["VSS"] = farthest + max(route.pitch("Metal3"), widest // 2 + space + link_width("VSS", 1.0) // 2)
    for side, net, head, columns in links:
        xs, tap, _ = runs[net]
        sense = 1 if head == "PLUS" else -1
        y = base[head] + sense * _grid_up(extra.get(net, 0))
        along = 1.0 if connection == "series" or side == "D" else None
        # risers and track of one width, as wide as the widest pad, so equal lengths give equal resistance
        width = link_width(net, share.get(side, 1.0) if along else min(1.0, len(xs) * share[side]))
        for x in xs:
            router.via(net, (x, centre[head]), "Metal1", "Metal2", share=share.get(side, 1.0))
            router.wire(net, "Metal2", (x, centre[head]), (x, y), width=width, share=share.get(side, 1.0))
            router.via(net, (x, y), "Metal2", "Metal3", share=share.get(side, 1.0))
        if along:
            if max(xs) > min(xs):
                router.wire(net, "Metal3", (min(xs), y), (max(xs), y), width=width, share=along)
        else:
            for ends in ([x for x in xs if x <= tap], [x for x in xs if x >= tap]):
                if ends and (min(ends + [tap]) < max(ends + [tap])):
                    router.wire(net, "Metal3", (min(ends + [tap]), y), (max(ends + [tap]), y), width=width,
                                share=min(1.0, len(ends) * share[side]))
            ports[net] = ("Metal3", db.Box(tap - width // 2, y - width // 2, tap + width // 2, y + width // 2))

    # the series ends are the heads themselves
    if connection == "series":
        for c, assigned in segment_nets.items():
            for head, net in assigned.items():
                if net[0] in "PM" and net[1:] in used:
                    ports[net] = ("Metal1", heads[head][1].moved(c * pitch_x, 0))

    # dummies: a Metal1 strap over the body from head to head, then out to the ring
    straps = []
    for c, side in enumerate(row):
        if side == "D":
            x = c * pitch_x + width_nm // 2
            straps.append(router.wire("VSS", "Metal1", (x, heads["MINUS"][1].center().y),
                                      (x, heads["PLUS"][1].center().y)))
    if ring_around:
        drawn = _ring_around(cell, router, _ring_clearance_um())
        ports["VSS"] = ("Metal1", drawn.sides[0])
        left, right = drawn.sides[2], drawn.sides[3]
        middle = _on_grid(length_nm // 2)
        for strap in straps:
            x = strap.center().x
            target = left.center().x if x < (len(row) * pitch_x) // 2 else right.center().x
            router.wire("VSS", "Metal1", (x, middle), (target, middle))
    else:
        ports["VSS"] = ("Metal1", straps[0])
    if record is not None:
        record.update(router.record())
    if registry is not None:
        registry.update(router.shapes)
    return ports, placement


def _on_grid(value):
    return value - value % tech.GRID_NM
