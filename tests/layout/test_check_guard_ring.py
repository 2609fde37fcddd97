import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import cells, check_guard_ring, tech
from tests.layout.test_arrays import klayout

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "guard_ring"
# a text file, not GDS, which every own check must fail to read
GARBLED = Path(__file__).resolve().parents[2] / "tests" / "cases" / "layout" / "garbled_gds.txt"
ARRAYS = [name for name in cells.TEST_CELLS if name.startswith("arr_")]
PITCH = tech.rule_nm("Cnt.a") + tech.rule_nm("Cnt.b")
STEP = tech.GRID_NM
GAP = re.compile(r"contact gap (\d+) nm along the ring from the contact at \((-?\d+), (-?\d+)\) nm"
                 r" to the one at \((-?\d+), (-?\d+)\) nm, limit 340 nm")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The array test cells and their maps, written by layout/build.py in one klayout run."""
    return klayout(ROOT / "layout" / "build.py", tmp_path_factory.mktemp("built"), "-rd", f"names={','.join(ARRAYS)}")


def paths(folder, name):
    return folder / f"{name}.gds", folder / f"{name}.map.json"


def index(layout, name):
    return layout.layer(*tech.layer(name))


def copied(built, name, folder, change):
    """Copies of a built cell's GDS and map after change(top, units by name) has edited them."""
    gds, placement = paths(built, name)
    layout = db.Layout()
    layout.read(str(gds))
    data = json.loads(placement.read_text())
    change(layout.top_cell(), {unit["name"]: unit for unit in data["units"]})
    layout.write(str(folder / f"{name}.gds"))
    (folder / f"{name}.map.json").write_text(json.dumps(data))
    return paths(folder, name)


def ring_region(top):
    layout = top.layout()
    layers = [db.Region(top.begin_shapes_rec(index(layout, name))) for name in ("Activ", "pSD", "Metal1")]
    return (layers[0] & layers[1] & layers[2]).merged()


def cut(top, name, box):
    """The top cell's own shapes on a layer, less the box."""
    shapes = top.shapes(index(top.layout(), name))
    kept = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(kept)


# a hand-drawn cell: a square ring with a contact every pitch along its centre line, corners included,
# an instance unit and an rppd body inside, and VSS on Metal2 through a Metal1 strap and a Via1

WIDTH, HEIGHT = 30 * PITCH, 20 * PITCH
HOLE = db.Box(130, 130, WIDTH - 130, HEIGHT - 130)
UNIT = db.Box(-1000, -1000, 1000, 1000)
BODY = db.Box(7000, 1000, 8000, 5000)


def ring_points():
    points = [(x, 0) for x in range(0, WIDTH, PITCH)] + [(WIDTH, y) for y in range(0, HEIGHT, PITCH)]
    points += [(x, HEIGHT) for x in range(WIDTH, 0, -PITCH)] + [(0, y) for y in range(HEIGHT, 0, -PITCH)]
    return points


def hand_drawn(folder, unit_at=(5100, 3400), body=BODY, contacts=None, order=1, edit=None):
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell("ring_test")
    centre_line = db.Box(0, 0, WIDTH, HEIGHT)
    for name, half in (("Activ", 150), ("pSD", 180), ("Metal1", 130)):
        top.shapes(index(layout, name)).insert(db.Region(centre_line.enlarged(half, half))
                                               - db.Region(centre_line.enlarged(-half, -half)))
    for x, y in ring_points() if contacts is None else contacts:
        top.shapes(index(layout, "Cont")).insert(db.Box(x - 80, y - 80, x + 80, y + 80))

    # the unit: a frame and a smaller device, both placed at its centre
    frame, device = layout.create_cell("frame"), layout.create_cell("device")
    frame.shapes(index(layout, "Activ")).insert(UNIT)
    device.shapes(index(layout, "GatPoly")).insert(UNIT.enlarged(-500, -500))
    for cell in (frame, device)[::order]:
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(*unit_at)))
    top.shapes(index(layout, "PolyRes")).insert(body)

    top.shapes(index(layout, "Metal1")).insert(db.Box(4900, -1200, 5300, -130))
    top.shapes(index(layout, "Via1")).insert(db.Box(5005, -1105, 5195, -915))
    top.shapes(index(layout, "Metal2")).insert(db.Box(4900, -1200, 5300, -800))
    top.shapes(index(layout, "Metal2.pin")).insert(db.Box(4900, -1200, 5300, -800))
    top.shapes(index(layout, "Metal2.pin")).insert(db.Text("VSS", db.Trans(5100, -1000)))
    if edit is not None:
        edit(top)
    layout.write(str(folder / "ring_test.gds"))

    units = [{"name": "QA_0", "device": "npn13G2", "side": "A", "row": 0, "column": 0, "x_nm": unit_at[0],
              "y_nm": unit_at[1]},
             {"name": "RA_0", "device": "rppd", "side": "A", "row": 0, "column": 1, "x_nm": body.center().x,
              "y_nm": body.center().y}]
    (folder / "ring_test.map.json").write_text(json.dumps({"cell": "ring_test", "units": units}))
    return paths(folder, "ring_test")


def test_hand_drawn_ring_passes(tmp_path):
    assert check_guard_ring.inspect(*hand_drawn(tmp_path))[1:] == \
        ([], "guard ring: ring_test: closed around 2 units, 100 contacts, tied to VSS")


# contact gaps: exactly one pitch everywhere passes (above), one grid step more fails, either way round

@pytest.mark.parametrize("sense", [1, -1])
def test_contact_gap_one_step_over_the_pitch_fails(tmp_path, sense):
    points = ring_points()
    moved = points.index((10 * PITCH, 0))
    points[moved] = (10 * PITCH + sense * STEP, 0)
    faults = check_guard_ring.check(*hand_drawn(tmp_path, contacts=points))
    first, second = (9 * PITCH, 10 * PITCH + STEP) if sense > 0 else (10 * PITCH - STEP, 11 * PITCH)
    assert faults == [f"ring_test: contact gap 345 nm along the ring from the contact at ({first}, 0) nm"
                      f" to the one at ({second}, 0) nm, limit 340 nm (one pitch, Cnt.a + Cnt.b)"]


@pytest.mark.parametrize("missing, first, second", [((10 * PITCH, 0), (9 * PITCH, 0), (11 * PITCH, 0)),
                                                    ((0, 0), (0, PITCH), (PITCH, 0))])
def test_missing_contact_fails_on_a_side_and_at_a_corner(tmp_path, missing, first, second):
    points = [point for point in ring_points() if point != missing]
    faults = check_guard_ring.check(*hand_drawn(tmp_path, contacts=points))
    assert len(faults) == 1
    assert GAP.search(faults[0]).groups() == ("680", *map(str, first + second))


def test_ring_without_a_contact_fails(tmp_path):
    assert check_guard_ring.check(*hand_drawn(tmp_path, contacts=[])) == \
        ["ring_test: the ring at (-130, -150; 10330, 6930) nm has no contact"]


# units at the ring's inner edge and one grid step past it, on either side

@pytest.mark.parametrize("unit_at, body, outside", [
    ((HOLE.left + 1000, 3400), BODY, None),
    ((HOLE.left + 1000 - STEP, 3400), BODY, "QA_0"),
    ((HOLE.right - 1000, 3400), BODY, None),
    ((HOLE.right - 1000 + STEP, 3400), BODY, "QA_0"),
    ((3000, 3400), BODY.moved(HOLE.right - BODY.right, 0), None),
    ((3000, 3400), BODY.moved(HOLE.right - BODY.right + STEP, 0), "RA_0"),
    ((3000, 3400), BODY.moved(0, HOLE.bottom - BODY.bottom), None),
    ((3000, 3400), BODY.moved(0, HOLE.bottom - BODY.bottom - STEP), "RA_0"),
])
@pytest.mark.parametrize("order", [1, -1])
def test_unit_one_step_past_the_ring_fails(tmp_path, unit_at, body, outside, order):
    # the unit's extent is its larger instance, the frame, whichever was placed first
    faults = check_guard_ring.check(*hand_drawn(tmp_path, unit_at, body, order=order))
    if outside is None:
        assert faults == []
    else:
        assert len(faults) == 1
        assert faults[0].startswith(f"ring_test: {outside} (")
        assert faults[0].endswith("is not inside a closed ring of Activ, pSD, Metal1")


@pytest.mark.parametrize("order", [1, -1])
def test_instance_holding_other_units_is_not_a_unit(order):
    array = db.Box(-5000, -5000, 9000, 5000)
    instances = {(0, 0): [array, UNIT][::order]}
    unit = {"x_nm": 0, "y_nm": 0, "device": "npn13G2"}
    assert check_guard_ring.unit_extent(unit, instances, [db.Point(6000, 0)], {}) == UNIT
    assert check_guard_ring.unit_extent(unit, instances, [db.Point(0, 6000)], {}) == array
    assert check_guard_ring.unit_extent({**unit, "x_nm": 5}, instances, [], {}) is None


@pytest.mark.parametrize("order", [1, -1])
def test_rppd_unit_is_the_smallest_body_under_its_centre(order):
    bodies = db.Region()
    bodies.merged_semantics = False
    for box in [BODY, BODY.enlarged(500, 500)][::order]:
        bodies.insert(box)
    unit = {"x_nm": BODY.center().x, "y_nm": BODY.center().y, "device": "rppd"}
    assert check_guard_ring.unit_extent(unit, {}, [], {"rppd": bodies}) == BODY
    assert check_guard_ring.unit_extent({**unit, "device": "npn13G2"}, {}, [], {"rppd": bodies}) is None


def test_unit_with_nothing_at_its_centre_fails(tmp_path):
    gds, placement = hand_drawn(tmp_path)
    data = json.loads(placement.read_text())
    data["units"][0]["x_nm"] += STEP
    placement.write_text(json.dumps(data))
    assert check_guard_ring.check(gds, placement) == ["ring_test: QA_0 (npn13G2) at (5105, 3400) nm: no instance"
                                                      " has its origin there and no body shape lies under it"]


# VSS

@pytest.mark.parametrize("edit", ["strap cut", "via removed", "label off", "label renamed"])
def test_ring_cut_from_vss_fails(tmp_path, edit):
    def change(top):
        layout = top.layout()
        if edit == "strap cut":
            cut(top, "Metal1", db.Box(4800, -600, 5400, -595))
        elif edit == "via removed":
            top.shapes(index(layout, "Via1")).clear()
        else:
            label = next(shape for shape in top.shapes(index(layout, "Metal2.pin")).each() if shape.is_text())
            moved = db.Trans(5100, -2000) if edit == "label off" else label.text.trans
            label.text = db.Text("VSS" if edit == "label off" else "VSS1", moved)
    faults = check_guard_ring.check(*hand_drawn(tmp_path, edit=change))
    if edit == "label renamed":
        assert faults == ["ring_test: the top cell has no VSS label on a metal"]
    else:
        where = "(5100, -2000)" if edit == "label off" else "(5100, -1000)"
        assert faults == [f"ring_test: the ring at (-130, -150; 10330, 6930) nm is not joined to the VSS label"
                          f" (Metal2.pin {where} nm) through Metal1 or the vias and metals above"]


# the built array cells

@pytest.mark.parametrize("name", ARRAYS)
def test_every_built_ring_passes(built, name):
    # layout/prims/ring.py stands its contacts one pitch apart round the corners too
    assert check_guard_ring.check(*paths(built, name)) == []


def test_the_built_pair_ring_passes():
    """tia_pair as make gds built it: its ring closed round every unit of the map and tied to VSS."""
    gds, placement = ROOT / "build" / "gds" / "tia_pair.gds", ROOT / "build" / "gds" / "tia_pair.map.json"
    assert gds.is_file() and placement.is_file(), "make gds writes build/gds/tia_pair.gds and its map"
    assert check_guard_ring.check(gds, placement) == []


@pytest.mark.parametrize("name, unit", [("arr_npn_q1", "QD_0"), ("arr_rppd_rs", "RD_0")])
@pytest.mark.parametrize("past", [0, STEP])
def test_built_unit_at_the_ring_and_one_step_past_it(built, tmp_path, name, unit, past):
    baseline = check_guard_ring.check(*paths(built, name))

    def move_left(top, units):
        placed = units[unit]
        layout = top.layout()
        inst = next(inst for inst in top.each_inst()
                    if inst.bbox().contains(db.Point(placed["x_nm"], placed["y_nm"])))
        extent = inst.bbox() if "npn" in name else \
            db.Region(inst.cell.begin_shapes_rec(index(layout, "PolyRes"))).bbox().transformed(inst.trans)
        # the nearest ring shape left of the unit, over its height
        reach = (ring_region(top) & db.Region(db.Box(-10 ** 6, extent.bottom, extent.left, extent.top))).bbox().right
        shift = extent.left - reach + past
        inst.transform(db.Trans(-shift, 0))
        placed["x_nm"] -= shift

    faults = check_guard_ring.check(*copied(built, name, tmp_path, move_left))
    if not past:
        assert faults == baseline
    else:
        added = [fault for fault in faults if fault not in baseline]
        assert len(added) == 1 and added[0].startswith(f"{name}: {unit} (")
        assert "is not inside a closed ring" in added[0]


def test_built_ring_missing_a_contact_fails(built, tmp_path):
    baseline = check_guard_ring.check(*paths(built, "arr_npn_q1"))

    def remove(top, units):
        shapes = top.shapes(index(top.layout(), "Cont"))
        bottom = min(shape.bbox().bottom for shape in shapes.each())
        row = sorted((shape for shape in shapes.each() if shape.bbox().bottom == bottom), key=lambda s: s.bbox().left)
        shapes.erase(row[len(row) // 2])

    faults = check_guard_ring.check(*copied(built, "arr_npn_q1", tmp_path, remove))
    added = [fault for fault in faults if fault not in baseline]
    assert len(added) == 1 and GAP.search(added[0]).group(1) == str(2 * PITCH)


@pytest.mark.parametrize("name", ["arr_npn_q1", "arr_rppd_rf"])
@pytest.mark.parametrize("layer, others", [("Activ", "pSD and Metal1"), ("pSD", "Activ and Metal1"),
                                           ("Metal1", "Activ and pSD")])
def test_built_ring_broken_in_one_layer_fails(built, tmp_path, name, layer, others):
    def slot(top, units):
        ring = ring_region(top)
        hole = max((polygon for polygon in ring.each() if polygon.holes()), key=lambda p: p.area())
        inner = db.Polygon(list(hole.each_point_hole(0))).bbox()
        middle = (inner.left + inner.right) // 2
        cut(top, layer, db.Box(middle, inner.top - 100, middle + STEP, hole.bbox().top + 200))

    faults = check_guard_ring.check(*copied(built, name, tmp_path, slot))
    assert len(faults) == 1
    assert re.fullmatch(rf"{name}: the ring is broken in {layer}: {others} close round \d+ units \(.*\)"
                        rf" but {layer} does not", faults[0])


def test_built_cell_without_its_ring_fails(built, tmp_path):
    def strip(top, units):
        for layer in ("Activ", "pSD", "Metal1", "Cont"):
            top.shapes(index(top.layout(), layer)).clear()
    faults = check_guard_ring.check(*copied(built, "arr_npn_q1", tmp_path, strip))
    assert faults == ["arr_npn_q1: no closed ring of Activ, pSD, Metal1 round any of the 12 units found in the GDS"]


@pytest.mark.parametrize("edit", ["label off", "label removed"])
def test_built_ring_without_its_vss_label_fails(built, tmp_path, edit):
    baseline = check_guard_ring.check(*paths(built, "arr_rppd_rs"))

    def change(top, units):
        shapes = top.shapes(index(top.layout(), "Metal1.pin"))
        label = next(shape for shape in shapes.each() if shape.is_text() and shape.text_string == "VSS")
        if edit == "label removed":
            shapes.erase(label)
        else:
            label.text = db.Text("VSS", db.Trans(label.text.trans.disp.x, label.text.trans.disp.y - 3000))

    faults = check_guard_ring.check(*copied(built, "arr_rppd_rs", tmp_path, change))
    added = [fault for fault in faults if fault not in baseline]
    assert len(added) == 1
    assert ("has no VSS label" if edit == "label removed" else "is not joined to the VSS label") in added[0]


def test_cell_of_two_arrays_with_groups(built, tmp_path):
    # each array keeps its ring; the top holds a VSS label on each ring and the map names each unit's group
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell("pair")
    units, expected = [], []
    for name, group, offset in (("arr_npn_q1", "Q1", (2000, 3000)), ("arr_rppd_rs", "R_S", (2000, 30000))):
        gds, placement = paths(built, name)
        part = db.Layout()
        part.read(str(gds))
        cell = layout.create_cell(name)
        cell.copy_tree(part.top_cell())
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(*offset)))
        label = next(shape for shape in part.top_cell().shapes(part.layer(*tech.layer("Metal1.pin"))).each()
                     if shape.is_text() and shape.text_string == "VSS")
        top.shapes(index(layout, "Metal1.pin")).insert(label.text.moved(*offset))
        for unit in json.loads(placement.read_text())["units"]:
            units.append({**unit, "group": group, "x_nm": unit["x_nm"] + offset[0], "y_nm": unit["y_nm"] + offset[1]})
        expected += [len(check_guard_ring.check(gds, placement))]
    layout.write(str(tmp_path / "pair.gds"))
    (tmp_path / "pair.map.json").write_text(json.dumps({"cell": "pair", "units": units}))

    # the npn array's origin is its first unit's centre, but that instance holds the other units
    faults = check_guard_ring.check(*paths(tmp_path, "pair"))
    assert len(faults) == sum(expected)
    assert all(GAP.search(fault) for fault in faults)


# inputs that cannot be read

def test_missing_and_garbled_gds_fail(built, tmp_path):
    gds, placement = paths(built, "arr_npn_q1")
    whole = gds.read_bytes()
    (tmp_path / "half.gds").write_bytes(whole[:len(whole) // 2])
    for path, says in ((tmp_path / "none.gds", "no GDS"), (GARBLED, "cannot be read"),
                       (tmp_path / "half.gds", "cannot be read")):
        faults = check_guard_ring.check(path, placement)
        assert len(faults) == 1 and ": cannot check: " in faults[0] and says in faults[0], faults


@pytest.mark.parametrize("change, says", [
    (None, "no placement map"),
    ("truncated", "cannot be read"),
    ("other cell", "of cell 'arr_npn_q2'"),
    ("no cell", "names no cell"),
    ("no units", "has no list of units"),
    ("no x", "has no x_nm"),
    ("far", "beyond a GDS"),
])
def test_missing_and_garbled_maps_fail(built, tmp_path, change, says):
    gds, placement = paths(built, "arr_npn_q1")
    data = json.loads(placement.read_text())
    target = tmp_path / "cell.map.json"
    if change == "truncated":
        shutil.copy(CASES / "truncated.map.json", target)
    elif change == "other cell":
        shutil.copy(paths(built, "arr_npn_q2")[1], target)
    elif change is not None:
        if change == "no cell":
            del data["cell"]
        elif change == "no units":
            data["units"] = []
        elif change == "no x":
            del data["units"][1]["x_nm"]
        else:
            data["units"][1]["x_nm"] = 2 ** 40
        target.write_text(json.dumps(data))
    faults = check_guard_ring.check(gds, target)
    assert len(faults) == 1 and faults[0].startswith("arr_npn_q1: cannot check: ") and says in faults[0], faults


# command line

def test_command_line_passes_fails_and_cannot_check(built, tmp_path):
    def run(*arguments):
        done = subprocess.run([sys.executable, "-m", "layout.check_guard_ring", *map(str, arguments)], cwd=ROOT,
                              capture_output=True, text=True, timeout=120)
        return done.returncode, done.stdout

    gds, placement = hand_drawn(tmp_path)
    assert run(gds) == (0, "guard ring: ring_test: closed around 2 units, 100 contacts, tied to VSS\n")
    code, out = run(*paths(built, "arr_npn_q1")[:1])
    assert code == 0 and out.startswith("guard ring: arr_npn_q1: closed around 12 units, ") and out.endswith(
        " contacts, tied to VSS\n")
    assert run(gds, "--map", tmp_path / "none.map.json") == \
        (1, f"guard ring: ring_test: cannot check: no placement map {tmp_path / 'none.map.json'}; make gds writes it\n")
