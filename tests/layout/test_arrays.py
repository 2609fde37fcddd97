import json
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from layout import arrays, cells, route, sides, tech
from layout.prims import rppd
from stagesizer import kit
from tests.layout.drawing import new_cell

ROOT = Path(__file__).resolve().parents[2]


def klayout(script, folder, *arguments):
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    done = subprocess.run(["klayout", "-zz", "-r", str(script), *arguments, "-rd", f"out={folder}"],
                          capture_output=True, text=True, env=environment, timeout=600)
    assert done.returncode == 0, done.stderr
    return Path(folder)


@pytest.fixture(scope="module")
def patterns(tmp_path_factory):
    """Every pattern of tests/cases/arrays/draw_patterns.py, drawn in one klayout run."""
    return klayout(ROOT / "tests" / "cases" / "arrays" / "draw_patterns.py", tmp_path_factory.mktemp("patterns"))


def pcell_positions(path):
    """(x, y, angle, mirrored) of every npn13G2 PCell instance in the written layout, in nm."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = []
    iterator = db.RecursiveInstanceIterator(layout, top)
    while not iterator.at_end():
        if iterator.inst_cell().name.startswith("npn13G2"):
            trans = iterator.trans() * iterator.inst_trans()
            found.append((trans.disp.x, trans.disp.y, trans.angle, trans.is_mirror()))
        iterator.next()
    return found


# patterns

def test_checkerboard_rows_with_end_dummies():
    assert arrays.checkerboard(4, 4) == ["DABABD", "DBABAD"]
    assert arrays.checkerboard(1, 1) == ["DAD", "DBD"]


@pytest.mark.parametrize("n_a, n_b, lost", [(4, 3, "B"), (3, 4, "A")])
def test_a_missing_unit_becomes_a_dummy_in_place(n_a, n_b, lost):
    full, short = arrays.checkerboard(4, 4), arrays.checkerboard(n_a, n_b)
    changed = [(r, c) for r in range(2) for c in range(len(full[r])) if full[r][c] != short[r][c]]
    assert len(changed) == 1
    r, c = changed[0]
    assert full[r][c] == lost and short[r][c] == "D"
    # the last unit of that side in reading order
    assert (r, c) == max((r2, c2) for r2 in range(2) for c2, side in enumerate(full[r2]) if side == lost)


def test_interleave_abba_with_end_dummies():
    assert arrays.interleave(2, 2) == ["DABBAD"]
    assert arrays.interleave(4, 4) == ["DABBAABBAD"]
    assert arrays.interleave(2, 1) == ["DABDAD"]


@pytest.mark.parametrize("count", [0, -1, 1.5, "4", True, None])
def test_bad_unit_counts_fail(count):
    with pytest.raises(tech.RuleError, match="whole number"):
        arrays.checkerboard(count, 4)
    with pytest.raises(tech.RuleError, match="whole number"):
        arrays.interleave(4, count)


@pytest.mark.parametrize("pattern", [[], ["DABXD"], [""], "DABD", [None]])
def test_bad_patterns_fail(pattern):
    with pytest.raises(tech.RuleError, match="pattern"):
        arrays.draw_npn(new_cell(), pattern)


def test_device_without_a_net_for_each_terminal_fails():
    with pytest.raises(tech.RuleError, match="C, B and E"):
        arrays.draw_npn(new_cell(), ["DABD"], nets={"A": {"C": "CA", "B": "BA"}, "B": arrays.NPN_NETS["B"]})


# centroids, from the map and against the written layout

@pytest.mark.parametrize("n", range(2, 13, 2))
def test_even_pairs_are_common_centroid_in_the_map_and_the_gds(patterns, n):
    # each unit's side is the one its terminals are wired to in the GDS, which must be the map's label
    labelled = arrays.read_map(patterns / f"pair_{n}.map.json")
    traced = {unit["name"]: unit["traced"] for unit in sides.trace(patterns / f"pair_{n}.gds", patterns / f"pair_{n}.map.json")}
    assert [traced[unit["name"]] for unit in labelled] == [unit["side"] for unit in labelled]
    units = [{**unit, "side": traced[unit["name"]]} for unit in labelled]
    assert sum(unit["side"] == "A" for unit in units) == sum(unit["side"] == "B" for unit in units) == n
    assert arrays.centroid_offset_nm(units) <= tech.GRID_NM
    assert arrays.rows_without_end_dummies(units) == []
    placed = pcell_positions(patterns / f"pair_{n}.gds")
    assert sorted((x, y) for x, y, _, _ in placed) == sorted((unit["x_nm"], unit["y_nm"]) for unit in units)
    assert all(rotation == 0 and not mirrored for _, _, rotation, mirrored in placed)


@pytest.mark.parametrize("name, n_a, n_b", [("pair_4_3", 4, 3), ("pair_10_9", 10, 9)])
def test_one_unit_short_is_drawn_and_its_offset_reported(patterns, name, n_a, n_b, record_property):
    units = arrays.read_map(patterns / f"{name}.map.json")
    assert [sum(unit["side"] == side for unit in units) for side in ("A", "B")] == [n_a, n_b]
    assert len(pcell_positions(patterns / f"{name}.gds")) == len(units) == 2 * (n_a + 2)
    offset = arrays.centroid_offset_nm(units)
    record_property("centroid_offset_nm", offset)
    print(f"{name}: centroid offset {offset:.0f} nm")
    assert offset > tech.GRID_NM


def test_one_unit_among_eight_is_centred(patterns):
    units = arrays.read_map(patterns / "one_among_eight.map.json")
    assert arrays.centroid_offset_nm(units) <= tech.GRID_NM
    assert arrays.rows_without_end_dummies(units) == []


def labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return {shape.text.string: layout.get_info(index).layer for index in layout.layer_indexes()
            for shape in top.each_shape(index) if shape.is_text()}


def test_without_a_ring_vss_has_a_vertical_of_its_own(patterns):
    assert labels(patterns / "pair_2_no_ring.gds")["VSS"] == tech.layer("Metal2.pin")[0]
    assert labels(patterns / "pair_2.gds")["VSS"] == tech.layer("Metal1.pin")[0]


def test_drawn_rows_without_end_dummies_fail_the_end_check(patterns):
    units = arrays.read_map(patterns / "no_end_dummies.map.json")
    assert arrays.rows_without_end_dummies(units) == [0, 1]


def unit(side, row, column):
    return {"name": f"Q{side}_{column}", "device": "npn13G2", "side": side, "row": row, "column": column,
            "x_nm": 1000 * column, "y_nm": 1000 * row}


@pytest.mark.parametrize("row", [["A", "dummy", "dummy"], ["dummy", "dummy", "B"]])
def test_either_end_not_a_dummy_fails_the_end_check(row):
    units = [unit(side, 0, c) for c, side in enumerate(row)] + [unit(s, 1, c) for c, s in enumerate(["dummy", "A", "dummy"])]
    assert arrays.rows_without_end_dummies(units) == [0]


def test_centroid_one_step_apart_is_seen():
    units = [unit("A", 0, 1), unit("B", 0, 2)]
    units[1]["x_nm"] = units[0]["x_nm"] + tech.GRID_NM
    assert arrays.centroid_offset_nm(units) == tech.GRID_NM
    units[1]["x_nm"] += tech.GRID_NM
    assert arrays.centroid_offset_nm(units) > tech.GRID_NM
    with pytest.raises(arrays.MapError, match="no unit of side B"):
        arrays.centroid([unit("A", 0, 0)], "B")


# maps

def write(tmp_path, text):
    path = tmp_path / "cell.map.json"
    path.write_text(text)
    return path


def test_map_round_trip(tmp_path):
    units = [unit("dummy", 0, 0), unit("A", 0, 1)]
    arrays.write_map(tmp_path / "cell.map.json", "cell", units)
    assert arrays.read_map(tmp_path / "cell.map.json") == units


def test_missing_map_fails(tmp_path):
    with pytest.raises(arrays.MapError, match="no placement map"):
        arrays.read_map(tmp_path / "none.map.json")


@pytest.mark.parametrize("text, says", [
    ("{\"units\": [", "cannot be read"),
    ("", "cannot be read"),
    ("[]", "no list of units"),
    ("{\"units\": []}", "no list of units"),
    ("{\"units\": [3]}", "not a table"),
])
def test_garbled_map_fails(tmp_path, text, says):
    with pytest.raises(arrays.MapError, match=says):
        arrays.read_map(write(tmp_path, text))


@pytest.mark.parametrize("key, value, says", [
    ("x_nm", None, "has no x_nm"),
    ("row", "0", "row = '0', not a int"),
    ("column", True, "column = True"),
    ("y_nm", 1.5, "y_nm = 1.5"),
    ("side", "C", "side 'C'"),
])
def test_incomplete_map_fails(tmp_path, key, value, says):
    entry = unit("A", 0, 1)
    if value is None:
        del entry[key]
    else:
        entry[key] = value
    with pytest.raises(arrays.MapError, match=says):
        arrays.read_map(write(tmp_path, json.dumps({"units": [entry]})))


# the test cells through the build script

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return klayout(ROOT / "layout" / "build.py", tmp_path_factory.mktemp("built"), "-rd", "names=arr_npn_q1_short,prim_rppd")


def test_build_writes_an_arrays_map_beside_its_gds(built):
    units = arrays.read_map(built / "arr_npn_q1_short.map.json")
    assert len(pcell_positions(built / "arr_npn_q1_short.gds")) == len(units) == 12
    assert [unit["name"] for unit in units if unit["side"] == "dummy"] == [f"QD_{i}" for i in range(5)]
    assert not (built / "prim_rppd.map.json").exists()
    layout = db.Layout()
    layout.read(str(built / "arr_npn_q1_short.gds"))
    top = layout.cell("arr_npn_q1_short")
    labels = {shape.text.string for index in layout.layer_indexes() for shape in top.each_shape(index) if shape.is_text()}
    assert labels == {"CA", "BA", "EA", "CB", "BB", "EB", "VSS"}


# rppd rows, drawn in this interpreter (no PCell)

@pytest.mark.parametrize("name", list(cells.RESISTOR_NAMES))
def test_each_resistor_row_is_drawn_at_the_committed_sizes(name):
    segments = cells.sizes()["core"]["segments"][name]
    _, _, units, record = cells.build_with_map(f"arr_rppd_{name.replace('_', '')}")
    drawn = [unit for unit in units if unit["side"] != "dummy"]
    assert len(drawn) == 2 * segments["count"]
    assert {(unit["w_nm"], unit["l_nm"]) for unit in units} == {(round(segments["w_um"] * 1000), round(segments["l_um"] * 1000))}
    # the drawn segments make the sized resistor, within what the 5 nm grid moves it
    value = cells.sizes()["core"][f"{name}_ohm"]
    one = kit.rppd_resistance_ohm(segments["w_um"], segments["l_um"])
    made = one * segments["count"] if segments["connection"] == "series" else one / segments["count"]
    assert made == pytest.approx(value, rel=2e-3)
    assert {resistor["width_nm"] for resistor in record["resistors"]} == {round(segments["w_um"] * 1000)}


@pytest.mark.parametrize("segments", [2, 4])
def test_series_row_is_common_centroid_and_chains_head_to_head(segments):
    ports, units = arrays.draw_rppd(new_cell(), arrays.interleave(segments, segments), 1.0, 4.0)
    assert set(ports) == {"PA", "MA", "PB", "MB", "VSS"}
    assert arrays.centroid_offset_nm(units) <= tech.GRID_NM
    assert arrays.rows_without_end_dummies(units) == []
    for side in "AB":
        chain = [u["nets"] for u in units if u["side"] == side]
        assert chain[0]["PLUS"] == f"P{side}" and f"M{side}" in chain[-1].values()
        for first, second in zip(chain, chain[1:]):
            assert set(first.values()) & set(second.values()) - {"VSS"}
    for dummy in (u for u in units if u["side"] == "dummy"):
        assert set(dummy["nets"].values()) == {"VSS"}


def test_row_one_segment_short_and_a_row_without_a_ring_are_drawn():
    ports, units = arrays.draw_rppd(new_cell(), arrays.interleave(2, 1), 1.0, 4.0)
    assert [u["side"] for u in units].count("dummy") == 3
    assert set(ports) == {"PA", "MA", "PB", "MB", "VSS"}
    cell = new_cell()
    ports, _ = arrays.draw_rppd(cell, arrays.interleave(2, 2), 1.0, 4.0, ring_around=False)
    assert db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.layer("Activ")))).is_empty()
    assert ports["VSS"][0] == "Metal1"


def test_parallel_row_joins_every_head_of_a_side():
    ports, units = arrays.draw_rppd(new_cell(), arrays.interleave(2, 2), 1.0, 2.0, connection="parallel")
    assert {ports[net][0] for net in ("PA", "MA", "PB", "MB")} == {"Metal3"}
    for side in "AB":
        assert {u["nets"]["PLUS"] for u in units if u["side"] == side} == {f"P{side}"}


def test_rs_cell_labels_its_ports():
    layout, cell, units, _ = cells.build_with_map("arr_rppd_rs")
    labels = {shape.text.string for index in layout.layer_indexes() for shape in cell.each_shape(index) if shape.is_text()}
    assert labels == {"PA", "MA", "PB", "MB", "VSS"}
    assert [u["side"] for u in units] == ["dummy", "A", "B", "B", "A", "dummy"]


def test_bad_rppd_rows_fail():
    with pytest.raises(tech.RuleError, match="one row"):
        arrays.draw_rppd(new_cell(), ["DABD", "DBAD"], 1.0, 2.0)
    with pytest.raises(tech.RuleError, match="series or parallel"):
        arrays.draw_rppd(new_cell(), ["DABD"], 1.0, 2.0, connection="ladder")
    with pytest.raises(tech.RuleError, match="Rppd.a"):
        arrays.draw_rppd(new_cell(), ["DABD"], 0.45, 2.0)


def test_narrowest_rppd_row_routes_without_a_clash():
    # at w = 0.5 um the pitch is 0.86 um, where the link pads of neighbours come closest
    arrays.draw_rppd(new_cell(), arrays.interleave(4, 4), 0.5, 2.0)

