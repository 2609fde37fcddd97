import json
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from layout import arrays, cells, sides, tech
from layout.prims import shapes
from tests.layout.drawing import new_cell
from tests.layout.test_arrays import klayout
from tests.patched import patched_module

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "sides"
ROW_FAULT = ROOT / "tests" / "layout" / "patches" / "rows_wired_by_row.patch"
ARRAYS = [name for name in cells.TEST_CELLS if name.startswith("arr_")]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The array test cells and their maps, written by layout/build.py in one klayout run."""
    return klayout(ROOT / "layout" / "build.py", tmp_path_factory.mktemp("built"), "-rd", f"names={','.join(ARRAYS)}")


@pytest.fixture(scope="module")
def rows_wired(tmp_path_factory):
    """The npn test cells built by layout/build.py with a copy of arrays.py that carries the row-wiring test bug."""
    folder = tmp_path_factory.mktemp("rows_wired")
    copy = patched_module(ROW_FAULT, "layout/arrays.py", folder, "arrays_with_rows_wired_by_row").__file__
    return klayout(CASES / "build_patched.py", folder / "gds", "-rd", f"copy={copy}", "-rd", "names=arr_npn_q1,arr_npn_q2")


def paths(folder, name):
    return folder / f"{name}.gds", folder / f"{name}.map.json"


def edited(built, name, folder, change):
    """A copy of a built cell's GDS after change(layout, top, units) has edited it."""
    gds, placement = paths(built, name)
    layout = db.Layout()
    layout.read(str(gds))
    change(layout, layout.top_cell(), arrays.read_map(placement))
    layout.write(str(folder / f"{name}.gds"))
    shutil.copy(placement, folder / f"{name}.map.json")
    return paths(folder, name)


def relabelled(built, name, folder, change):
    """A copy of a built cell's map after change(units) has edited its units."""
    gds, placement = paths(built, name)
    data = json.loads(placement.read_text())
    change({unit["name"]: unit for unit in data["units"]})
    (folder / f"{name}.map.json").write_text(json.dumps(data))
    shutil.copy(gds, folder / f"{name}.gds")
    return paths(folder, name)


def delete(top, layer_name, window):
    index = top.layout().layer(*tech.layer(layer_name))
    doomed = [shape for shape in top.shapes(index).each() if not shape.is_text() and shape.bbox().overlaps(window)]
    assert doomed, f"no {layer_name} in {window}"
    for shape in doomed:
        top.shapes(index).erase(shape)


# the built cells

@pytest.mark.parametrize("name", ARRAYS)
def test_traced_sides_equal_the_maps_on_every_array_cell(built, name):
    traced = sides.trace(*paths(built, name))
    assert [unit["traced"] for unit in traced] == [unit["side"] for unit in traced]
    assert {unit["side"] for unit in traced} == {"A", "B", "dummy"}
    assert sides.compare(*paths(built, name)) == []


def test_rs_chain_links_are_followed_to_the_series_ends(built):
    reached = {unit["name"]: unit["reached"] for unit in sides.trace(*paths(built, "arr_rppd_rs"))}
    assert reached["RA_0"] == {"PLUS": {"PA"}, "MINUS": {"MA"}}
    assert reached["RB_1"] == {"PLUS": {"MB"}, "MINUS": {"PB"}}


@pytest.mark.parametrize("segments_a, segments_b, connection", [(4, 4, "series"), (2, 1, "series"), (2, 2, "parallel")])
def test_rppd_rows_drawn_here_trace_to_their_maps(tmp_path, segments_a, segments_b, connection):
    cell = new_cell("row")
    ports, units = arrays.draw_rppd(cell, arrays.interleave(segments_a, segments_b), 1.0, 4.0, connection=connection)
    for net, (metal, rect) in ports.items():
        shapes.pin(cell, metal, rect, net)
    cell.layout().write(str(tmp_path / "row.gds"))
    arrays.write_map(tmp_path / "row.map.json", "row", units)
    traced = sides.trace(tmp_path / "row.gds", tmp_path / "row.map.json")
    assert [unit["traced"] for unit in traced] == [unit["side"] for unit in units]


# the deliberate row-wiring bug

@pytest.mark.parametrize("name", ["arr_npn_q1", "arr_npn_q2"])
def test_rows_wired_by_row_are_reported_unit_by_unit(built, rows_wired, name):
    units = arrays.read_map(paths(rows_wired, name)[1])
    assert [unit["side"] for unit in units] == [unit["side"] for unit in arrays.read_map(paths(built, name)[1])]
    # the map's centroid is no wiser
    assert arrays.centroid_offset_nm(units) <= tech.GRID_NM

    differing = sides.compare(*paths(rows_wired, name))
    assert differing
    wrong = {unit["name"] for unit in units if unit["side"] not in ("dummy", "AB"[unit["row"] % 2])}
    assert {unit["name"] for unit in differing} == wrong
    rows = {unit["name"]: unit["row"] for unit in units}
    assert all(unit["traced"] == "AB"[rows[unit["name"]] % 2] for unit in differing)


# planted faults in a built GDS or map

def test_one_emitter_cut_from_its_net_reports_that_unit(built, tmp_path):
    def cut(layout, top, units):
        # the Via2 cuts over the emitter's Metal2 pin lead to the unit's EA track
        unit = next(unit for unit in units if unit["name"] == "QA_1")
        pins = layout.cell(sides.PCELL).shapes(layout.layer(*tech.layer("Metal2.pin")))
        pin = next(shape.bbox() for shape in pins.each())
        delete(top, "Via2", pin.moved(unit["x_nm"], unit["y_nm"]))
    differing = sides.compare(*edited(built, "arr_npn_q1", tmp_path, cut))
    assert [unit["name"] for unit in differing] == ["QA_1"]
    assert differing[0]["reached"] == {"C": {"CA"}, "B": {"BA"}, "E": set()}
    assert "E reaches no port" in differing[0]["message"]


def test_one_rppd_link_cut_reports_both_segments_of_the_chain(built, tmp_path):
    def cut(layout, top, units):
        # the Via1 cuts below RA_1's body join its MINUS head to the link A0
        unit = next(unit for unit in units if unit["name"] == "RA_1")
        delete(top, "Via1", db.Box(unit["x_nm"] - 1000, -10 ** 6, unit["x_nm"] + 1000, 0))
    differing = sides.compare(*edited(built, "arr_rppd_rs", tmp_path, cut))
    assert {unit["name"] for unit in differing} == {"RA_0", "RA_1"}
    assert all(unit["traced"] is None for unit in differing)


def test_a_port_label_of_the_other_side_leaves_every_unit_on_it_on_no_side(built, tmp_path):
    def rename(layout, top, units):
        index = layout.layer(*tech.layer("Metal2.pin"))
        label = next(shape for shape in top.shapes(index).each() if shape.is_text() and shape.text.string == "EA")
        label.text = db.Text("EB", label.text.trans)
    differing = sides.compare(*edited(built, "arr_npn_q1", tmp_path, rename))
    assert {unit["name"] for unit in differing} == {f"QA_{i}" for i in range(4)}
    assert all(unit["reached"]["E"] == {"EB"} and unit["traced"] is None for unit in differing)


@pytest.mark.parametrize("name, first, second", [("arr_npn_q1", "QA_0", "QB_0"), ("arr_npn_q1", "QB_0", "QA_0"),
                                                 ("arr_npn_q1", "QD_0", "QA_0"), ("arr_rppd_rs", "RA_0", "RB_0")])
def test_swapped_labels_are_reported_in_either_order(built, tmp_path, name, first, second):
    def swap(units):
        units[first]["side"], units[second]["side"] = units[second]["side"], units[first]["side"]
    drawn = {unit["name"]: unit["side"] for unit in arrays.read_map(paths(built, name)[1])}
    differing = sides.compare(*relabelled(built, name, tmp_path, swap))
    assert {unit["name"]: unit["traced"] for unit in differing} == {first: drawn[first], second: drawn[second]}
    assert {unit["name"]: unit["side"] for unit in differing} == {first: drawn[second], second: drawn[first]}


# what cannot be traced fails

def test_missing_and_garbled_gds_fail(built, tmp_path):
    placement = paths(built, "arr_npn_q1")[1]
    with pytest.raises(sides.SideError, match="no GDS"):
        sides.compare(tmp_path / "none.gds", placement)
    with pytest.raises(sides.SideError, match="cannot be read"):
        sides.compare(CASES / "garbled.gds", placement)
    whole = paths(built, "arr_npn_q1")[0].read_bytes()
    (tmp_path / "half.gds").write_bytes(whole[:len(whole) // 2])
    with pytest.raises(sides.SideError, match="cannot be read"):
        sides.compare(tmp_path / "half.gds", placement)


def test_missing_and_garbled_maps_fail(built, tmp_path):
    gds = paths(built, "arr_npn_q1")[0]
    with pytest.raises(arrays.MapError, match="no placement map"):
        sides.compare(gds, tmp_path / "none.map.json")
    with pytest.raises(arrays.MapError, match="cannot be read"):
        sides.compare(gds, CASES / "truncated.map.json")
    with pytest.raises(sides.SideError, match="of cell 'arr_npn_q2'"):
        sides.compare(gds, paths(built, "arr_npn_q2")[1])


def test_unit_one_grid_step_off_its_place_fails(built, tmp_path):
    def move(units):
        units["QA_0"]["x_nm"] += tech.GRID_NM
        moved.append((units["QA_0"]["x_nm"], units["QA_0"]["y_nm"]))
    moved = []
    with pytest.raises(sides.SideError, match="are not in the GDS") as raised:
        sides.compare(*relabelled(built, "arr_npn_q1", tmp_path, move))
    assert f"units at {moved}" in str(raised.value)


def test_unit_left_out_of_the_map_fails(built, tmp_path):
    gds, placement = paths(built, "arr_npn_q1")
    data = json.loads(placement.read_text())
    data["units"] = [unit for unit in data["units"] if unit["name"] != "QD_0"]
    (tmp_path / "arr_npn_q1.map.json").write_text(json.dumps(data))
    with pytest.raises(sides.SideError, match=r"the GDS's at \[\(0, 0\)\] are not in the map"):
        sides.compare(gds, tmp_path / "arr_npn_q1.map.json")


def test_segment_left_out_of_the_map_fails(built, tmp_path):
    gds, placement = paths(built, "arr_rppd_rs")
    data = json.loads(placement.read_text())
    data["units"] = [unit for unit in data["units"] if unit["name"] != "RD_1"]
    (tmp_path / "arr_rppd_rs.map.json").write_text(json.dumps(data))
    with pytest.raises(sides.SideError, match="6 rppd bodies, of which the map's 5 segments lie on 5"):
        sides.compare(gds, tmp_path / "arr_rppd_rs.map.json")


def test_two_units_of_one_name_fail(built, tmp_path):
    def rename(units):
        units["QB_0"]["name"] = "QA_0"
    with pytest.raises(sides.SideError, match="more than one unit at the name QA_0"):
        sides.compare(*relabelled(built, "arr_npn_q1", tmp_path, rename))


def test_segment_off_its_body_fails(built, tmp_path):
    def move(units):
        units["RA_0"]["y_nm"] = -5000
    with pytest.raises(sides.SideError, match="segment RA_0: no one rppd body"):
        sides.compare(*relabelled(built, "arr_rppd_rs", tmp_path, move))


def test_label_over_no_metal_fails(built, tmp_path):
    def move(layout, top, units):
        index = layout.layer(*tech.layer("Metal2.pin"))
        label = next(shape for shape in top.shapes(index).each() if shape.is_text() and shape.text.string == "CB")
        label.text = db.Text("CB", db.Trans(top.bbox().right + 5000, 0))
    with pytest.raises(sides.SideError, match="label CB .* is over no Metal2"):
        sides.compare(*edited(built, "arr_npn_q1", tmp_path, move))


# the side rule

NPN = sides.npn_ports()


@pytest.mark.parametrize("reached, side", [
    ({"C": {"CA"}, "B": {"BA"}, "E": {"EA"}}, "A"),
    ({"C": {"CB"}, "B": {"BB"}, "E": {"EB"}}, "B"),
    ({"C": {"VSS"}, "B": {"VSS"}, "E": {"VSS"}}, "dummy"),
])
def test_a_unit_wholly_on_one_side_is_that_side(reached, side):
    assert sides.side_of(reached, NPN) == (side, None)


@pytest.mark.parametrize("reached, says", [
    ({"C": {"CA"}, "B": {"BB"}, "E": {"EA"}}, "no one side"),
    ({"C": {"CB"}, "B": {"BA"}, "E": {"EB"}}, "no one side"),
    ({"C": {"CA", "CB"}, "B": {"BA"}, "E": {"EA"}}, "no one side"),
    ({"C": {"CA"}, "B": {"BA"}, "E": {"EA", "VSS"}}, "no one side"),
    ({"C": {"VSS"}, "B": {"VSS"}, "E": {"EA"}}, "no one side"),
    ({"C": {"BA"}, "B": {"CA"}, "E": {"EA"}}, "no one side"),
    ({"C": {"CA"}, "B": set(), "E": {"EA"}}, "B reaches no port"),
    ({"C": {"CA"}, "B": {"BA"}}, "no one side"),
    ({"C": set(), "B": {"BA"}, "E": set()}, "C, E reach no port"),
])
def test_a_unit_on_mixed_or_no_ports_is_on_no_side(reached, says):
    side, problem = sides.side_of(reached, NPN)
    assert side is None and says in problem


def test_a_segment_is_on_its_sides_ends_in_either_order():
    ports = sides.rppd_ports()
    assert sides.side_of({"PLUS": {"PA"}, "MINUS": {"MA"}}, ports) == ("A", None)
    assert sides.side_of({"PLUS": {"MB"}, "MINUS": {"PB"}}, ports) == ("B", None)
    assert sides.side_of({"PLUS": {"PA"}, "MINUS": {"MB"}}, ports)[0] is None
    assert sides.side_of({"PLUS": {"MB"}, "MINUS": {"PA"}}, ports)[0] is None
    assert sides.side_of({"PLUS": {"VSS"}, "MINUS": {"MA"}}, ports)[0] is None
