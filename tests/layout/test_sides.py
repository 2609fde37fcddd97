import json
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from layout import arrays, cells, sides, tech, tia_pair
from layout.prims import shapes
from tests.layout.drawing import new_cell
from tests.layout.test_arrays import klayout
from tests.patched import patched_module

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "sides"
# a text file, not GDS, which every own check must fail to read
GARBLED = Path(__file__).resolve().parents[2] / "tests" / "cases" / "layout" / "garbled_gds.txt"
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


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    """tia_pair and its map, written by layout/build.py from the netlists in build/spice."""
    return klayout(ROOT / "layout" / "build.py", tmp_path_factory.mktemp("pair"), "-rd", "names=tia_pair")


@pytest.fixture(scope="module")
def pair_rows_wired(tmp_path_factory):
    """tia_pair built with the copy of arrays.py that carries the row-wiring test bug."""
    folder = tmp_path_factory.mktemp("pair_rows_wired")
    copy = patched_module(ROW_FAULT, "layout/arrays.py", folder, "arrays_with_rows_wired_in_the_pair").__file__
    return klayout(CASES / "build_patched.py", folder / "gds", "-rd", f"copy={copy}", "-rd", "names=tia_pair")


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


# tia_pair: the signal TIA (A) and the replica (B) known by the circuits their units lie in

def test_traced_sides_equal_the_map_on_tia_pair(pair):
    traced = sides.trace(*paths(pair, "tia_pair"))
    assert [unit["traced"] for unit in traced] == [unit["side"] for unit in traced]
    groups = {}
    for unit in arrays.read_map(paths(pair, "tia_pair")[1]):
        groups.setdefault(unit["group"], set()).add(unit["side"])
    assert groups == {group: {"A", "B", "dummy"} for group in tia_pair.NPN + tia_pair.RESISTORS}
    reached = {unit["name"]: unit["reached"] for unit in traced}
    assert reached["Q1.Q1A_0"] == {"C": {"IN", "OUT"}, "B": {"tia_bias"}, "E": {"IN"}}
    assert reached["Q1.Q1B_0"] == {"C": {"OUTREF"}, "B": {"tia_bias"}, "E": {"OUTREF"}}
    assert reached["R_S.R_SB_1"] == {"PLUS": {"VSS"}, "MINUS": {"OUTREF"}}
    assert sides.compare(*paths(pair, "tia_pair")) == []


def test_the_pairs_circuit_ports_are_the_ones_tia_pair_names():
    own = {side: {tia_pair.top_net(side, port) for port in tia_pair.CORE_PORTS[tia_pair.SUBCIRCUITS[side]]
                  if port not in tia_pair.SHARED} for side in "AB"}
    assert sides.CIRCUITS["tia_pair"] == own
    assert sides.SHARED == set(tia_pair.SHARED)
    assert set(tia_pair.PORTS) == {"VDD", "VSS"} | own["A"] | own["B"]


def test_rows_wired_by_row_in_the_pair_are_reported_unit_by_unit(pair, pair_rows_wired):
    units = arrays.read_map(paths(pair_rows_wired, "tia_pair")[1])
    assert [unit["side"] for unit in units] == [unit["side"] for unit in arrays.read_map(paths(pair, "tia_pair")[1])]
    npn = [unit for unit in units if unit["device"] == "npn13G2"]
    assert all(arrays.centroid_offset_nm([unit for unit in npn if unit["group"] == group]) <= tech.GRID_NM
               for group in tia_pair.NPN)

    differing = sides.compare(*paths(pair_rows_wired, "tia_pair"))
    wrong = {unit["name"] for unit in npn if unit["side"] not in ("dummy", "AB"[unit["row"] % 2])}
    assert wrong
    assert {unit["name"] for unit in differing} == wrong
    rows = {unit["name"]: unit["row"] for unit in units}
    assert all(unit["traced"] == "AB"[rows[unit["name"]] % 2] for unit in differing)


@pytest.mark.parametrize("first, second", [("Q2.Q2A_0", "Q2.Q2B_0"), ("Q2.Q2B_0", "Q2.Q2A_0"),
                                           ("R_L1.R_L1D_0", "R_L1.R_L1A_0"), ("R_F.R_FA_1", "R_F.R_FB_0")])
def test_swapped_labels_in_the_pair_are_reported_in_either_order(pair, tmp_path, first, second):
    def swap(units):
        units[first]["side"], units[second]["side"] = units[second]["side"], units[first]["side"]
    drawn = {unit["name"]: unit["side"] for unit in arrays.read_map(paths(pair, "tia_pair")[1])}
    differing = sides.compare(*relabelled(pair, "tia_pair", tmp_path, swap))
    assert {unit["name"]: unit["traced"] for unit in differing} == {first: drawn[first], second: drawn[second]}
    assert {unit["name"]: unit["side"] for unit in differing} == {first: drawn[second], second: drawn[first]}


def test_in_joined_to_outref_leaves_every_unit_of_both_tias_on_no_side(pair, tmp_path):
    def join(layout, top, units):
        # a Metal5 bar over the port pins, onto each by a Via4, where no other Metal5 or Via4 lies
        index = layout.layer(*tech.layer("Metal4.pin"))
        at = {shape.text.string: shape.text.trans.disp for shape in top.shapes(index).each() if shape.is_text()}
        y = at["IN"].y
        bar = db.Box(at["IN"].x - 300, y - 300, at["OUTREF"].x + 300, y + 300)
        for name in ("Metal5", "Via4"):
            assert (db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(name)))) & db.Region(bar)).is_empty()
        top.shapes(layout.layer(*tech.layer("Metal5"))).insert(bar)
        for port in ("IN", "OUTREF"):
            top.shapes(layout.layer(*tech.layer("Via4"))).insert(db.Box(at[port].x - 100, y - 100, at[port].x + 100,
                                                                        y + 100))
    traced = sides.trace(*edited(pair, "tia_pair", tmp_path, join))
    assert all(unit["traced"] is None for unit in traced if unit["side"] != "dummy")
    assert all(unit["traced"] == "dummy" for unit in traced if unit["side"] == "dummy")
    reached = {unit["name"]: unit["reached"] for unit in traced}
    assert reached["Q1.Q1A_0"]["E"] == {"IN", "OUTREF"}
    assert reached["Q2.Q2B_0"]["C"] == {"IN", "OUTREF"}


def test_a_port_label_of_the_other_tia_leaves_both_tias_on_no_side(pair, tmp_path):
    def rename(layout, top, units):
        index = layout.layer(*tech.layer("Metal4.pin"))
        label = next(shape for shape in top.shapes(index).each() if shape.is_text() and shape.text.string == "OUTREF")
        label.text = db.Text("OUT", label.text.trans)
    # the replica's units then lie in a circuit of A's, but on other nets than A's units of their group
    differing = sides.compare(*edited(pair, "tia_pair", tmp_path, rename))
    both = {unit["name"] for unit in arrays.read_map(paths(pair, "tia_pair")[1]) if unit["side"] != "dummy"}
    assert {unit["name"] for unit in differing} == both
    assert all(unit["traced"] is None for unit in differing)
    problems = {unit["problem"] for unit in differing}
    npn = {f"the A units of {group} are on 2 different sets of nets, not one" for group in tia_pair.NPN}
    rppd = {f"the A segments of {group} form 2 resistors, not one" for group in tia_pair.RESISTORS}
    assert problems == npn | rppd
    assert {unit["name"]: unit["reached"] for unit in differing}["Q4.Q4B_0"]["E"] == {"OUT"}


def test_a_bias_net_labelled_in_the_top_cell_is_shared_as_before(pair, tmp_path):
    def label(layout, top, units):
        # VB1 named on Q1A_0's base pin
        unit = next(unit for unit in units if unit["name"] == "Q1.Q1A_0")
        metal, centre = sides._pcell_pins(layout.cell(sides.PCELL))["B"]
        place = centre + db.Vector(unit["x_nm"], unit["y_nm"])
        top.shapes(layout.layer(*tech.layer(f"{metal}.pin"))).insert(db.Text("VB1", db.Trans(place.x, place.y)))
    traced = sides.trace(*edited(pair, "tia_pair", tmp_path, label))
    assert [unit["traced"] for unit in traced] == [unit["side"] for unit in traced]
    reached = {unit["name"]: unit["reached"] for unit in traced}
    assert reached["Q1.Q1A_0"]["B"] == reached["Q1.Q1B_3"]["B"] == {"VB1"}
    assert reached["Q3.Q3A_0"]["B"] == {"tia_bias"}


@pytest.mark.parametrize("apart, says", [
    ("tia_bias", "apart = 'tia_bias' is not a list of cell names"),
    ([""], "is not a list of cell names"),
    ([7], "is not a list of cell names"),
    (["tia_bais"], "apart names tia_bais, which is no cell of the GDS"),
    (["tia_pair"], "apart names the top cell tia_pair"),
    (["tia_bias", "tia_pair_Q1"], r"the map's npn13G2 units at \[\(.* are not in the GDS"),
    # the bias cell's own npn13G2 variant is then taken for a unit
    (None, r"npn13G2\$1"),
    ([], r"npn13G2\$1"),
])
def test_garbled_apart_list_fails(pair, tmp_path, apart, says):
    gds, placement = paths(pair, "tia_pair")
    data = json.loads(placement.read_text())
    assert data.pop("apart") == ["tia_bias"]
    if apart is not None:
        data["apart"] = apart
    (tmp_path / "tia_pair.map.json").write_text(json.dumps(data))
    with pytest.raises(sides.SideError, match=says):
        sides.compare(gds, tmp_path / "tia_pair.map.json")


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
        sides.compare(GARBLED, placement)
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



# the side rule in a cell of two circuits

PAIR_PORTS, SHARED = sides.CIRCUITS["tia_pair"], sides.SHARED | {"tia_bias"}


@pytest.mark.parametrize("reached, side", [
    ({"C": {"IN", "OUT"}, "B": {"tia_bias"}, "E": {"IN"}}, "A"),
    ({"C": {"OUTREF"}, "B": {"tia_bias"}, "E": {"OUTREF"}}, "B"),
    ({"C": {"OUTREF"}, "B": {"VB1"}, "E": {"OUTREF"}}, "B"),
    ({"PLUS": {"VDD"}, "MINUS": {"OUTREF"}}, "B"),
    ({"PLUS": {"OUT"}, "MINUS": {"VSS"}}, "A"),
    ({"C": {"VSS"}, "B": {"VSS"}, "E": {"VSS"}}, "dummy"),
])
def test_a_unit_in_one_circuit_is_that_side(reached, side):
    assert sides.circuit_side(reached, PAIR_PORTS, SHARED) == (side, None)


@pytest.mark.parametrize("reached, says", [
    ({"C": {"IN", "OUT"}, "B": {"tia_bias"}, "E": {"OUTREF"}}, "its terminals reach both circuits"),
    ({"C": {"OUTREF"}, "B": {"tia_bias"}, "E": {"IN"}}, "its terminals reach both circuits"),
    ({"C": {"IN", "OUTREF"}, "B": {"tia_bias"}, "E": {"IN"}}, "C reaches IN+OUTREF, the ports of no one circuit"),
    ({"PLUS": {"OUT", "VSS"}, "MINUS": {"OUT"}}, "PLUS reaches OUT+VSS"),
    ({"PLUS": {"VDD", "VSS"}, "MINUS": {"OUT"}}, "PLUS reaches VDD+VSS"),
    ({"PLUS": {"VDD"}, "MINUS": {"VSS"}}, "every terminal is on a shared net"),
    ({"C": {"VSS"}, "B": {"VSS"}, "E": {"tia_bias"}}, "every terminal is on a shared net"),
    ({"PLUS": {"VSS"}, "MINUS": {"X"}}, "MINUS reaches X"),
    ({"C": {"IN"}, "B": set(), "E": {"IN"}}, "B reaches no port"),
])
def test_a_unit_across_circuits_or_on_none_is_on_no_side(reached, says):
    side, problem = sides.circuit_side(reached, PAIR_PORTS, SHARED)
    assert side is None and says in problem


class FakeNets:
    """Nets by name for the group rule: VDD, VSS and VB3 labelled, VB1 unlabelled into the bias cell."""

    def labels(self, net):
        return {net} & {"VDD", "VSS", "VB3"}

    def apart(self, net):
        return {"tia_bias"} if net == "VB1" else set()


def group(*members):
    """(units, terminals, judged) of one group from (name, device, side, {terminal: net})."""
    units = [{"name": name, "device": device, "side": side, "group": "G"} for name, device, side, _ in members]
    terminals = {name: {t: {net} for t, net in nets.items()} for name, _, _, nets in members}
    return units, terminals, {name: (side, None) for name, _, side, _ in members}


@pytest.mark.parametrize("order", [1, -1])
def test_one_sides_npn_units_on_other_nets_all_leave_the_group(order):
    members = [("QA_0", "npn13G2", "A", {"C": "x", "B": "VB1", "E": "IN"}),
               ("QA_1", "npn13G2", "A", {"C": "c2", "B": "VB1", "E": "IN"}),
               ("QB_0", "npn13G2", "B", {"C": "r_x", "B": "VB1", "E": "r_in"}),
               ("QB_1", "npn13G2", "B", {"C": "r_x", "B": "VB1", "E": "r_in"})][::order]
    split = sides.split_groups(*group(*members), FakeNets())
    assert split == {name: (None, "the A units of G are on 2 different sets of nets, not one")
                     for name in ("QA_0", "QA_1")}


@pytest.mark.parametrize("order", [1, -1])
def test_one_sides_segments_joined_only_by_a_supply_or_bias_net_leave_the_group(order):
    chained = [("RA_0", "rppd", "A", {"PLUS": "IN", "MINUS": "link"}),
               ("RA_1", "rppd", "A", {"PLUS": "VSS", "MINUS": "link"})][::order]
    assert sides.split_groups(*group(*chained), FakeNets()) == {}
    parallel = [("RB_0", "rppd", "B", {"PLUS": "VDD", "MINUS": "r_y"}),
                ("RB_1", "rppd", "B", {"PLUS": "VDD", "MINUS": "r_y"})][::order]
    assert sides.split_groups(*group(*parallel), FakeNets()) == {}
    for shared in ("VDD", "VB1", "VB3"):
        apart = [("RB_0", "rppd", "B", {"PLUS": shared, "MINUS": "r_y"}),
                 ("RB_1", "rppd", "B", {"PLUS": shared, "MINUS": "r_c4"})][::order]
        assert sides.split_groups(*group(*apart), FakeNets()) == \
            {name: (None, "the B segments of G form 2 resistors, not one") for name in ("RB_0", "RB_1")}
