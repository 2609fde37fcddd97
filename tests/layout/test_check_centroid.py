import json
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from layout import arrays, cells, check_centroid, tech, tia_pair
from tests.layout.test_arrays import klayout

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "centroid"
# a text file, not GDS, which every own check must fail to read
GARBLED = Path(__file__).resolve().parents[2] / "tests" / "cases" / "layout" / "garbled_gds.txt"
ARRAYS = [name for name in cells.TEST_CELLS if name.startswith("arr_")]
SHORT = "arr_npn_q1_short"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The array test cells and their maps, written by layout/build.py in one klayout run."""
    return klayout(ROOT / "layout" / "build.py", tmp_path_factory.mktemp("built"), "-rd", f"names={','.join(ARRAYS)}")


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    """tia_pair and its map, written by layout/build.py from the netlists in build/spice."""
    return klayout(ROOT / "layout" / "build.py", tmp_path_factory.mktemp("pair"), "-rd", "names=tia_pair")


def paths(folder, name):
    return folder / f"{name}.gds", folder / f"{name}.map.json"


def copied(built, name, folder, change):
    """Copies of a built cell's GDS and map after change(top, units by name, map data) has edited them."""
    gds, placement = paths(built, name)
    layout = db.Layout()
    layout.read(str(gds))
    data = json.loads(placement.read_text())
    change(layout.top_cell(), {unit["name"]: unit for unit in data["units"]}, data)
    layout.write(str(folder / f"{name}.gds"))
    (folder / f"{name}.map.json").write_text(json.dumps(data))
    return paths(folder, name)


def instance(top, unit):
    """The top cell's instance of a unit: the one nearest the unit's place among those whose box holds it."""
    place = db.Point(unit["x_nm"], unit["y_nm"])
    holding = [inst for inst in top.each_inst() if inst.bbox().contains(place)]
    assert holding, f"no instance at {place}"
    return min(holding, key=lambda inst: inst.bbox().center().distance(place))


def move(top, unit, dx, dy=0, in_map=True):
    instance(top, unit).transform(db.Trans(db.Vector(dx, dy)))
    if in_map:
        unit["x_nm"] += dx
        unit["y_nm"] += dy


def remove(top, unit, data=None):
    instance(top, unit).delete()
    if data is not None:
        data["units"].remove(unit)


# the built cells

@pytest.mark.parametrize("name", ARRAYS)
def test_every_array_cell_passes_but_the_one_unit_short(built, name):
    faults = check_centroid.check(*paths(built, name))
    if name != SHORT:
        assert faults == []
        return
    # the short pair's offset, from the map, is what the check must name
    offset = arrays.centroid_offset_nm(arrays.read_map(paths(built, name)[1]))
    assert offset > tech.GRID_NM
    assert len(faults) == 1
    figure = f"{offset:.2f}".rstrip("0").rstrip(".")
    assert faults[0].startswith(f"{SHORT}: A and B centroids {figure} nm apart, limit 5 nm")


# the centroid limit, with A moved right of B and left of it

@pytest.mark.parametrize("name, prefix", [("arr_npn_q1", "QA_"), ("arr_rppd_rs", "RA_")])
@pytest.mark.parametrize("sense", [1, -1])
def test_centroids_one_step_apart_pass_and_just_over_fail(built, tmp_path, name, prefix, sense):
    def every_a(top, units, data):
        for unit in units.values():
            if unit["side"] == "A":
                move(top, unit, sense * tech.GRID_NM)

    one_step = copied(built, name, tmp_path, every_a)
    assert check_centroid.check(*one_step) == []
    _, _, summaries = check_centroid.inspect(*one_step)
    assert summaries == [f"{name}: A and B 5 nm apart, 1 row ends in dummies" if "rppd" in name
                         else f"{name}: A and B 5 nm apart, 2 rows end in dummies"]

    # one A one grid step farther: the centroid moves by a step over the count of A
    count = sum(unit["side"] == "A" for unit in arrays.read_map(one_step[1]))
    over = tmp_path / "over"
    over.mkdir()
    faults = check_centroid.check(*copied(tmp_path, name, over, lambda top, units, data:
                                          move(top, units[f"{prefix}0"], sense * tech.GRID_NM)))
    offset = tech.GRID_NM + tech.GRID_NM / count
    assert len(faults) == 1
    assert f"{name}: A and B centroids {offset:g} nm apart, limit 5 nm" in faults[0]
    a, b = re.search(r"A at \(([-\d.]+), [-\d.]+\) nm, B at \(([-\d.]+), ", faults[0]).groups()
    assert sense * (float(a) - float(b)) == pytest.approx(offset, abs=0.01)


# rows that end in a unit

@pytest.mark.parametrize("name, dummy, end", [
    ("arr_npn_q1", "QD_0", "left (QA_0) in A"),
    ("arr_npn_q1", "QD_1", "right (QB_1) in B"),
    ("arr_npn_q1", "QD_2", "left (QB_2) in B"),
    ("arr_npn_q1", "QD_3", "right (QA_3) in A"),
    ("arr_rppd_rs", "RD_0", "left (RA_0) in A"),
    ("arr_rppd_rs", "RD_1", "right (RA_1) in A"),
])
def test_row_ending_in_a_unit_fails(built, tmp_path, name, dummy, end):
    gds, placement = copied(built, name, tmp_path, lambda top, units, data: remove(top, units[dummy], data))
    faults = check_centroid.check(gds, placement)
    assert len(faults) == 1
    assert f"ends at its {end}, limit a dummy at both ends" in faults[0]


# units the GDS does not hold where the map says

@pytest.mark.parametrize("name, unit", [("arr_npn_q1", "QA_0"), ("arr_rppd_rs", "RB_1")])
def test_unit_missing_from_the_gds_fails(built, tmp_path, name, unit):
    drawn = {entry["name"]: entry for entry in arrays.read_map(paths(built, name)[1])}
    faults = check_centroid.check(*copied(built, name, tmp_path, lambda top, units, data: remove(top, units[unit])))
    place = f"({drawn[unit]['x_nm']}, {drawn[unit]['y_nm']}) nm"
    device = drawn[unit]["device"]
    assert faults[0] == f"{name}: {unit}: no {device} in the GDS at the map's {place}"


@pytest.mark.parametrize("name, unit, dx, dy", [("arr_npn_q1", "QB_1", 1, 0), ("arr_npn_q1", "QB_1", 0, -1),
                                                ("arr_rppd_rs", "RA_0", 0, 1)])
def test_unit_one_nm_off_its_map_place_fails(built, tmp_path, name, unit, dx, dy):
    drawn = {entry["name"]: entry for entry in arrays.read_map(paths(built, name)[1])}
    x, y = drawn[unit]["x_nm"], drawn[unit]["y_nm"]
    faults = check_centroid.check(*copied(built, name, tmp_path, lambda top, units, data:
                                          move(top, units[unit], dx, dy, in_map=False)))
    assert f"{name}: {unit}: at ({x + dx}, {y + dy}) nm in the GDS, 1 nm from the map's ({x}, {y}) nm, limit 0 nm" \
        in faults


def test_gds_unit_left_out_of_the_map_fails(built, tmp_path):
    faults = check_centroid.check(*copied(built, "arr_npn_q1", tmp_path, lambda top, units, data:
                                          data["units"].remove(units["QD_0"])))
    assert "arr_npn_q1: an npn13G2 at (0, 0) nm in the GDS is no unit of the map" in faults
    assert any("cannot check" in fault for fault in faults)


def unit(name, x_nm):
    return {"name": name, "device": "npn13G2", "side": "A", "row": 0, "column": 0, "x_nm": x_nm, "y_nm": 0}


@pytest.mark.parametrize("order", [1, -1])
def test_a_unit_off_its_place_takes_the_nearest_instance_in_either_order(order):
    box = db.Box(-3000, -3000, 3000, 3000)
    found = [("npn13G2", box.moved(10, 0), (10, 0), (10, 0)), ("npn13G2", box.moved(-20, 0), (-20, 0), (-20, 0))]
    located, faults, extra = check_centroid.locate([unit("QA_0", 0)], found[::order])
    assert located == {"QA_0": ((10, 0), (10, 0))}
    assert faults == {"QA_0": "QA_0: at (10, 0) nm in the GDS, 10 nm from the map's (0, 0) nm, limit 0 nm"}
    assert extra == ["an npn13G2 at (-20, 0) nm in the GDS is no unit of the map"]


# sides and groups

def test_map_label_not_the_wiring_fails(built, tmp_path):
    def swap(top, units, data):
        units["QA_0"]["side"], units["QB_0"]["side"] = "B", "A"
    faults = check_centroid.check(*copied(built, "arr_npn_q1", tmp_path, swap))
    assert [fault.split(";")[0] for fault in faults] == ["arr_npn_q1: QA_0: labelled B in the map but wired to A",
                                                         "arr_npn_q1: QB_0: labelled A in the map but wired to B"]


def test_side_that_no_unit_is_wired_to_fails(built, tmp_path):
    def rename(top, units, data):
        # B's emitters then reach EA, so every B unit is on no side
        index = top.layout().layer(*tech.layer("Metal2.pin"))
        label = next(shape for shape in top.shapes(index).each() if shape.is_text() and shape.text.string == "EB")
        label.text = db.Text("EA", label.text.trans)
    faults = check_centroid.check(*copied(built, "arr_npn_q1", tmp_path, rename))
    assert "arr_npn_q1: no unit is wired to B, so its centroid is undefined" in faults
    assert sum("labelled B in the map but on no side" in fault for fault in faults) == 4


def test_each_group_is_checked_on_its_own(built, tmp_path):
    def by_row(top, units, data):
        for unit in units.values():
            unit["group"] = f"row{unit['row']}"
    gds, placement = copied(built, "arr_npn_q1", tmp_path, by_row)
    # the two rows together are common-centroid, but neither alone
    faults = check_centroid.check(gds, placement)
    assert [fault.split(":")[0] for fault in faults] == ["arr_npn_q1 row0", "arr_npn_q1 row1"]
    assert all("A and B centroids 6510 nm apart, limit 5 nm" in fault for fault in faults)

    def one_group(top, units, data):
        for unit in units.values():
            unit["group"] = "Q1"
    assert check_centroid.inspect(*copied(built, "arr_npn_q1", tmp_path, one_group))[1:] == \
        ([], ["arr_npn_q1 Q1: A and B 0 nm apart, 2 rows end in dummies"])


# tia_pair: ten groups, the bias cell apart

GROUPS = tia_pair.NPN + tia_pair.RESISTORS


def test_tia_pair_passes_group_by_group(pair):
    name, faults, summaries = check_centroid.inspect(*paths(pair, "tia_pair"))
    assert (name, faults) == ("tia_pair", [])
    rows = {group: "2 rows end" if group in tia_pair.NPN else "1 row ends" for group in GROUPS}
    assert sorted(summaries) == sorted(f"tia_pair {group}: A and B 0 nm apart, {rows[group]} in dummies"
                                       for group in GROUPS)


@pytest.mark.parametrize("first, second", [("Q3.Q3A_1", "Q3.Q3B_1"), ("Q3.Q3B_1", "Q3.Q3A_1"),
                                           ("R_E2.R_E2A_0", "R_E2.R_E2D_0")])
def test_two_units_of_one_group_swapped_in_the_pairs_map_fail(pair, tmp_path, first, second):
    def swap(top, units, data):
        units[first]["side"], units[second]["side"] = units[second]["side"], units[first]["side"]
    drawn = {unit["name"]: unit["side"] for unit in arrays.read_map(paths(pair, "tia_pair")[1])}
    name, faults, summaries = check_centroid.inspect(*copied(pair, "tia_pair", tmp_path, swap))
    group = first.split(".")[0]
    assert sorted(fault.split(";")[0] for fault in faults) == sorted(
        f"tia_pair {group}: {unit}: labelled {drawn[other]} in the map but wired to {drawn[unit]}"
        for unit, other in ((first, second), (second, first)))
    assert len(summaries) == len(GROUPS) - 1 and not any(line.startswith(f"tia_pair {group}:") for line in summaries)


@pytest.mark.parametrize("apart, says", [
    ("tia_bias", "apart = 'tia_bias' is not a list of cell names"),
    (["tia_bais"], "apart names tia_bais, which is no cell of the GDS"),
    (["tia_pair"], "apart names the top cell tia_pair"),
    (None, r"npn13G2\$1"),
])
def test_garbled_apart_list_in_the_pairs_map_fails(pair, tmp_path, apart, says):
    def change(top, units, data):
        data.pop("apart")
        if apart is not None:
            data["apart"] = apart
    faults = check_centroid.check(*copied(pair, "tia_pair", tmp_path, change))
    assert faults[-1].startswith("tia_pair: cannot check: ") and re.search(says, faults[-1])
    if apart is None:
        # the bias cell's units are then taken for the pair's, each once though its PCell variant holds another
        extra = [fault for fault in faults if fault.endswith("in the GDS is no unit of the map")]
        assert extra and len(extra) == len(set(extra))


# inputs that cannot be read

def test_missing_and_garbled_gds_fail(built, tmp_path):
    placement = paths(built, "arr_npn_q1")[1]
    whole = paths(built, "arr_npn_q1")[0].read_bytes()
    (tmp_path / "half.gds").write_bytes(whole[:len(whole) // 2])
    for gds, says in ((tmp_path / "none.gds", "no GDS"), (GARBLED, "cannot be read"),
                      (tmp_path / "half.gds", "cannot be read")):
        faults = check_centroid.check(gds, placement)
        assert len(faults) == 1 and ": cannot check: " in faults[0] and says in faults[0]


APART = {"apart string": "arr_npn_q1", "apart unknown": ["tia_bias"], "apart top": ["arr_npn_q1"]}


@pytest.mark.parametrize("change, says", [
    (None, "no placement map"),
    ("truncated", "cannot be read"),
    ("other cell", "of cell 'arr_npn_q2'"),
    ("some groups", "1 of its 12 units name a group"),
    ("group number", "group = 3, not a name"),
    ("device", "is a 'pnp', not npn13G2 or rppd"),
    ("twice", "more than one unit QD_0"),
    ("apart string", "apart = 'arr_npn_q1' is not a list of cell names"),
    ("apart unknown", "apart names tia_bias, which is no cell of the GDS"),
    ("apart top", "apart names the top cell arr_npn_q1"),
])
def test_missing_and_garbled_maps_fail(built, tmp_path, change, says):
    gds, placement = paths(built, "arr_npn_q1")
    data = json.loads(placement.read_text())
    target = tmp_path / "cell.map.json"
    if change == "truncated":
        shutil.copy(CASES / "truncated.map.json", target)
    elif change == "other cell":
        shutil.copy(paths(built, "arr_npn_q2")[1], target)
    elif change in APART:
        data["apart"] = APART[change]
        target.write_text(json.dumps(data))
    elif change is not None:
        unit = data["units"][1]
        unit.update({"some groups": {"group": "Q1"}, "group number": {}, "device": {"device": "pnp"},
                     "twice": {"name": "QD_0"}}[change])
        if change == "group number":
            for entry in data["units"]:
                entry["group"] = 3
        target.write_text(json.dumps(data))
    faults = check_centroid.check(gds, target)
    assert len(faults) == 1 and faults[0].startswith("arr_npn_q1: cannot check: ") and says in faults[0]


# command line

def test_command_line_passes_fails_and_cannot_check(built, tmp_path, capsys):
    assert check_centroid.main([str(paths(built, "arr_npn_q2")[0])]) == 0
    assert capsys.readouterr().out == "centroid: arr_npn_q2: A and B 0 nm apart, 2 rows end in dummies\n"
    assert check_centroid.main([str(paths(built, SHORT)[0])]) == 1
    assert capsys.readouterr().out.startswith(f"centroid: {SHORT}: A and B centroids ")
    assert check_centroid.main([str(paths(built, "arr_npn_q1")[0]), "--map", str(tmp_path / "none.map.json")]) == 1
    assert "centroid: arr_npn_q1: cannot check: no placement map" in capsys.readouterr().out


def test_command_line_on_tia_pair(pair, capsys):
    assert check_centroid.main([str(paths(pair, "tia_pair")[0])]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(GROUPS) and all(line.startswith("centroid: tia_pair ") for line in lines)
