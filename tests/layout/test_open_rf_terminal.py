import copy
import hashlib
import importlib.util
import json
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

from layout import tech

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tests" / "faults" / "open_rf_terminal.py"
CASES = ROOT / "tests" / "cases" / "open_terminal"
# a text file, not GDS, which every own check must fail to read
GARBLED = Path(__file__).resolve().parents[2] / "tests" / "cases" / "layout" / "garbled_gds.txt"
# maps and layouts the tests derive from the built cell, written outside the repository
WRITTEN = Path(tempfile.mkdtemp(prefix="open_terminal_"))
CELL = "arr_rppd_rf"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
MAP = ROOT / "build" / "gds" / f"{CELL}.map.json"


@pytest.fixture(scope="module")
def built():
    assert GDS.is_file() and MAP.is_file(), "run make gds"
    return json.loads(MAP.read_text())


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          timeout=300)


def failed(done, words):
    assert done.returncode != 0, done.stdout
    assert done.stderr.startswith("open_rf_terminal: "), done.stderr
    assert words in done.stderr, done.stderr


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def script_module():
    spec = importlib.util.spec_from_file_location("open_rf_terminal", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def written_map(data, name):
    path = WRITTEN / name
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


# the heads as the GDS has them, in the top cell's coordinates

def flat(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(name))))


def heads(layout, top, units):
    """{(unit, "upper" or "lower"): GatPoly of that head}, each rppd unit's body found at its map centre."""
    poly, body = flat(layout, top, "GatPoly"), flat(layout, top, "PolyRes")
    pieces = {}
    for unit in units:
        if unit["device"] != "rppd":
            continue
        centre = db.Point(unit["x_nm"], unit["y_nm"])
        found = body.interacting(db.Region(db.Box(centre, centre).enlarged(1, 1)))
        assert found.count() == 1, unit["name"]
        box = found.bbox()
        strip = poly.interacting(found)
        pieces[unit["name"], "upper"] = strip & db.Region(db.Box(box.left, box.top, box.right, strip.bbox().top))
        pieces[unit["name"], "lower"] = strip & db.Region(db.Box(box.left, strip.bbox().bottom, box.right, box.bottom))
    return pieces


def read(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(cell)


def contacts(gds, cell, units):
    """Cont shapes at every head, and all Cont shapes of the cell."""
    layout, top = read(gds, cell)
    contact = flat(layout, top, "Cont")
    counts = {key: contact.overlapping(piece).count() for key, piece in heads(layout, top, units).items()}
    return counts, contact.count()


def joined(gds, cell, units):
    """{(unit, end): True where the head's GatPoly reaches Metal1 through Cont}, the resistor bodies cut out."""
    layout, top = read(gds, cell)
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    poly = netlist.make_polygon_layer(layout.layer(*tech.layer("GatPoly")), "poly")
    body = netlist.make_polygon_layer(layout.layer(*tech.layer("PolyRes")), "body")
    contact = netlist.make_polygon_layer(layout.layer(*tech.layer("Cont")), "contact")
    metal = netlist.make_polygon_layer(layout.layer(*tech.layer("Metal1")), "metal")
    head = poly - body
    netlist.register(head, "head")
    for conductor in (head, contact, metal):
        netlist.connect(conductor)
    netlist.connect(head, contact)
    netlist.connect(contact, metal)
    netlist.extract_netlist()

    result = {}
    for key, piece in heads(layout, top, units).items():
        net = netlist.probe_net(head, piece.bbox().center())
        assert net is not None, key
        result[key] = not netlist.shapes_of_net(net, metal, True).is_empty()
    return result


# the test cell, one head opened

def test_the_script_says_it_is_a_deliberate_test_bug():
    assert SCRIPT.read_text().splitlines()[0].startswith("# Deliberate test bug")


def test_the_plus_head_of_ra_0_alone_loses_its_contacts(built, tmp_path):
    output = tmp_path / "opened.gds"
    before, total_before = contacts(GDS, CELL, built["units"])
    untouched = digest(GDS)

    done = run(GDS, MAP, output, "--side", "A", "--net", "PA")
    assert done.returncode == 0, done.stderr
    after, total_after = contacts(output, CELL, built["units"])

    assert before["RA_0", "upper"] > 0
    assert all(count > 0 for count in before.values())
    expected = {**before, ("RA_0", "upper"): 0}
    assert after == expected
    assert total_before - total_after == before["RA_0", "upper"]
    assert digest(GDS) == untouched


def test_the_opened_head_no_longer_reaches_its_metal(built, tmp_path):
    output = tmp_path / "opened.gds"
    assert run(GDS, MAP, output, "--side", "A", "--net", "PA").returncode == 0

    clean = joined(GDS, CELL, built["units"])
    opened = joined(output, CELL, built["units"])
    assert all(clean.values())
    assert opened == {**clean, ("RA_0", "upper"): False}


def test_output_may_be_the_input(built, tmp_path):
    target = tmp_path / f"{CELL}.gds"
    shutil.copy(GDS, target)
    done = run(target, MAP, target, "--side", "B", "--net", "MB")
    assert done.returncode == 0, done.stderr
    assert "RB_1: 8 Cont shapes of the PLUS head on MB removed" in done.stdout

    counts, _ = contacts(target, CELL, built["units"])
    assert [key for key, count in counts.items() if count == 0] == [("RB_1", "upper")]
    assert not list(tmp_path.glob("*.partial"))


def test_a_head_already_open_fails_and_leaves_the_file(built, tmp_path):
    target = tmp_path / f"{CELL}.gds"
    assert run(GDS, MAP, target, "--side", "A", "--net", "PA").returncode == 0
    opened = digest(target)
    failed(run(target, MAP, target, "--side", "A", "--net", "PA"), "no Cont at the PLUS head of RA_0")
    assert digest(target) == opened


# selection by the map's group, side and net

def grouped(built):
    """The test cell's map with groups and nets as tia_pair's will have them: R_F of A and B in two segments."""
    data = copy.deepcopy(built)
    nets = {"RA_0": ("OUT", "r_f_link1"), "RA_1": ("r_f_link1", "x"),
            "RB_0": ("OUT", "r_f_link1"), "RB_1": ("r_f_link1", "x")}
    for unit in data["units"]:
        unit["group"] = "R_F" if unit["name"] in nets else "R_F_dummy"
        if unit["name"] in nets:
            unit["nets"]["PLUS"], unit["nets"]["MINUS"] = nets[unit["name"]]
    return written_map(data, "grouped.map.json")


@pytest.mark.parametrize("net, unit, end", [("OUT", "RA_0", "upper"), ("x", "RA_1", "lower")])
def test_group_side_and_net_pick_one_head(built, tmp_path, net, unit, end):
    placement = grouped(built)
    output = tmp_path / "opened.gds"
    done = run(GDS, placement, output, "--group", "R_F", "--side", "A", "--net", net)
    assert done.returncode == 0, done.stderr

    counts, _ = contacts(output, CELL, built["units"])
    assert [key for key, count in counts.items() if count == 0] == [(unit, end)]


@pytest.mark.parametrize("selection, words", [
    (["--side", "A", "--net", "A0"], "2 rppd units match group None, side A, net A0 (RA_0, RA_1)"),
    (["--side", "B", "--net", "B0"], "2 rppd units match group None, side B, net B0 (RB_0, RB_1)"),
    (["--side", "dummy", "--net", "VSS"], "2 rppd units match"),
    (["--net", "PA", "--side", "B"], "no rppd unit matches group None, side B, net PA"),
    (["--net", "NOPE"], "no rppd unit matches"),
    (["--group", "R_F", "--side", "A", "--net", "PA"], "no rppd unit matches group R_F"),
    (["--group", "R_F", "--default-group", "R_L", "--side", "A", "--net", "PA"], "no rppd unit matches group R_F"),
    (["--side", "C", "--net", "PA"], "side C is not A, B or dummy"),
])
def test_a_selection_of_no_unit_or_two_fails(built, tmp_path, selection, words):
    output = tmp_path / "opened.gds"
    failed(run(GDS, MAP, output, *selection), words)
    assert not output.exists()


@pytest.mark.parametrize("selection, words", [
    (["--group", "R_F", "--net", "OUT"], "2 rppd units match group R_F, side None, net OUT (RA_0, RB_0)"),
    (["--group", "R_F", "--side", "A", "--net", "r_f_link1"], "2 rppd units match"),
    (["--group", "R_F_dummy", "--side", "A", "--net", "OUT"], "no rppd unit matches"),
])
def test_a_grouped_selection_of_no_unit_or_two_fails(built, tmp_path, selection, words):
    output = tmp_path / "opened.gds"
    failed(run(GDS, grouped(built), output, *selection), words)
    assert not output.exists()


def test_a_map_without_groups_takes_the_default_group(built, tmp_path):
    output = tmp_path / "opened.gds"
    done = run(GDS, MAP, output, "--group", "R_F", "--default-group", "R_F", "--side", "A", "--net", "PA")
    assert done.returncode == 0, done.stderr
    counts, _ = contacts(output, CELL, built["units"])
    assert [key for key, count in counts.items() if count == 0] == [("RA_0", "upper")]


def test_an_output_that_cannot_be_written_fails(built, tmp_path):
    failed(run(GDS, MAP, tmp_path / "absent" / "opened.gds", "--side", "A", "--net", "PA"), "cannot write")


def test_a_net_is_required(tmp_path):
    done = run(GDS, MAP, tmp_path / "opened.gds", "--side", "A")
    assert done.returncode != 0
    assert "--net" in done.stderr


def test_a_unit_with_both_heads_on_the_net_fails(built):
    module = script_module()
    dummy = next(unit for unit in built["units"] if unit["name"] == "RD_0")
    with pytest.raises(module.Failure, match="both heads of RD_0 are on VSS"):
        module.chosen_unit([dummy], None, None, "dummy", "VSS")


# the map's place against the GDS: 1 nm passes, 2 nm fails

@pytest.mark.parametrize("axis", ["x_nm", "y_nm"])
@pytest.mark.parametrize("offset, passes", [(1, True), (-1, True), (2, False), (-2, False)])
def test_the_unit_is_found_within_1_nm_of_its_body_centre(built, tmp_path, axis, offset, passes):
    data = copy.deepcopy(built)
    next(unit for unit in data["units"] if unit["name"] == "RA_0")[axis] += offset
    placement = written_map(data, f"moved_{axis}_{offset}.map.json")
    output = tmp_path / "opened.gds"
    done = run(GDS, placement, output, "--side", "A", "--net", "PA")
    if passes:
        assert done.returncode == 0, done.stderr
    else:
        failed(done, "0 PolyRes bodies are centred at")


@pytest.mark.parametrize("key, change", [("l_nm", 5), ("w_nm", -5)])
def test_a_body_of_another_size_than_the_map_fails(built, tmp_path, key, change):
    data = copy.deepcopy(built)
    next(unit for unit in data["units"] if unit["name"] == "RA_0")[key] += change
    placement = written_map(data, f"resized_{key}.map.json")
    failed(run(GDS, placement, tmp_path / "opened.gds", "--side", "A", "--net", "PA"), "not the map's w")


# missing and garbled inputs

def other_cell(built):
    return written_map(dict(built, cell="arr_rppd_rx"), "other_cell.map.json")


def no_cell(built):
    return written_map({key: value for key, value in built.items() if key != "cell"}, "no_cell.map.json")


def no_size(built):
    data = copy.deepcopy(built)
    del next(unit for unit in data["units"] if unit["name"] == "RA_0")["l_nm"]
    return written_map(data, "no_size.map.json")


@pytest.mark.parametrize("gds, placement, words", [
    (lambda built: CASES / "absent.gds", lambda built: MAP, "no GDS"),
    (lambda built: GARBLED, lambda built: MAP, "cannot be read"),
    (lambda built: GDS, lambda built: CASES / "absent.map.json", "no placement map"),
    (lambda built: GDS, lambda built: CASES / "truncated.map.json", "cannot be read"),
    (lambda built: GDS, other_cell, "has no cell arr_rppd_rx"),
    (lambda built: GDS, no_cell, "names no cell"),
    (lambda built: GDS, no_size, "has no whole l_nm"),
])
def test_a_missing_or_garbled_input_fails(built, tmp_path, gds, placement, words):
    output = tmp_path / "opened.gds"
    failed(run(gds(built), placement(built), output, "--side", "A", "--net", "PA"), words)
    assert not output.exists()


# the test cell placed turned, nested and in an array

PLACES = {"P0": db.Trans(db.Trans.R0, 0, 0), "P1": db.Trans(db.Trans.R180, 60000, 40000),
          "P2a": db.Trans(db.Trans.R0, 0, 60000), "P2b": db.Trans(db.Trans.R0, 30000, 60000)}


@pytest.fixture(scope="module")
def nested(built):
    """A cell that holds the test cell upright, turned by 180 degrees and as a two-member array, with its map."""
    layout, top = read(GDS, CELL)
    outer = layout.create_cell("nest")
    outer.insert(db.CellInstArray(top.cell_index(), PLACES["P0"]))
    outer.insert(db.CellInstArray(top.cell_index(), PLACES["P1"]))
    outer.insert(db.CellInstArray(top.cell_index(), PLACES["P2a"], db.Vector(30000, 0), db.Vector(0, 0), 2, 1))
    gds = WRITTEN / "nest.gds"
    layout.write(str(gds))

    body = {unit["name"]: unit for unit in built["units"]}
    units = []
    for place, placement in PLACES.items():
        for unit in built["units"]:
            half_w, half_l = unit["w_nm"] // 2, unit["l_nm"] // 2
            centre = db.Box(unit["x_nm"] - half_w, unit["y_nm"] - half_l,
                            unit["x_nm"] + half_w, unit["y_nm"] + unit["l_nm"] - half_l).transformed(placement).center()
            units.append(dict(copy.deepcopy(body[unit["name"]]), name=f"{place}.{unit['name']}", x_nm=centre.x,
                              y_nm=centre.y, nets={pin: f"{net}_{place}" for pin, net in unit["nets"].items()}))
    placement = written_map({"generator": "tests/layout/test_open_rf_terminal.py", "cell": "nest", "units": units},
                            "nest.map.json")
    return gds, placement, units


@pytest.mark.parametrize("net, unit, end", [
    ("PA_P0", "P0.RA_0", "upper"),
    ("PA_P1", "P1.RA_0", "lower"),  # turned: the PLUS head is below its body
    ("MB_P2b", "P2b.RB_1", "upper"),
])
def test_a_nested_turned_or_arrayed_unit_alone_loses_its_contacts(nested, tmp_path, net, unit, end):
    gds, placement, units = nested
    output = tmp_path / "opened.gds"
    before, total_before = contacts(gds, "nest", units)
    done = run(gds, placement, output, "--net", net)
    assert done.returncode == 0, done.stderr

    after, total_after = contacts(output, "nest", units)
    assert all(count > 0 for count in before.values())
    assert after == {**before, (unit, end): 0}
    assert total_before - total_after == before[unit, end]
    assert joined(output, "nest", units) == {key: key != (unit, end) for key in before}

    # the test cell is placed four times, so the chosen placement gets a copy of its own
    layout, _ = read(output, "nest")
    assert sorted(cell.name for cell in layout.each_cell()) == sorted(
        ["nest", CELL, f"{CELL}_opened", "R_rppd_w3000_l12695"])
    assert [cell.name for cell in layout.top_cells()] == ["nest"]


@pytest.fixture(scope="module")
def wrapped(built):
    """The test cell placed once in a cell of its own, with its map."""
    layout, top = read(GDS, CELL)
    outer = layout.create_cell("wrap")
    outer.insert(db.CellInstArray(top.cell_index(), db.Trans(7000, -3000)))
    gds = WRITTEN / "wrap.gds"
    layout.write(str(gds))
    units = [dict(copy.deepcopy(unit), x_nm=unit["x_nm"] + 7000, y_nm=unit["y_nm"] - 3000) for unit in built["units"]]
    placement = written_map({"generator": "tests/layout/test_open_rf_terminal.py", "cell": "wrap", "units": units},
                            "wrap.map.json")
    return gds, placement, units


def test_a_cell_placed_once_is_replaced_by_its_copy(wrapped, tmp_path):
    gds, placement, units = wrapped
    output = tmp_path / "opened.gds"
    done = run(gds, placement, output, "--side", "A", "--net", "PA")
    assert done.returncode == 0, done.stderr

    counts, _ = contacts(output, "wrap", units)
    assert [key for key, count in counts.items() if count == 0] == [("RA_0", "upper")]
    layout, _ = read(output, "wrap")
    assert sorted(cell.name for cell in layout.each_cell()) == sorted(["wrap", CELL, "R_rppd_w3000_l12695"])
    assert [cell.name for cell in layout.top_cells()] == ["wrap"]


# under KLayout's own Python

def test_the_script_runs_under_klayout(built, tmp_path):
    output = tmp_path / "opened.gds"
    arguments = f"{GDS} {MAP} {output} --side A --net PA"
    done = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"args={arguments}"],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    counts, _ = contacts(output, CELL, built["units"])
    assert [key for key, count in counts.items() if count == 0] == [("RA_0", "upper")]


def test_a_failure_under_klayout_exits_non_zero(built, tmp_path):
    arguments = f"{GDS} {MAP} {tmp_path / 'opened.gds'} --side A --net A0"
    done = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"args={arguments}"],
                          capture_output=True, text=True, timeout=300)
    failed(done, "2 rppd units match")
