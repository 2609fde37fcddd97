"""The current-density check on small hand-drawn cells."""

import json
from pathlib import Path

import klayout.db as db
import pytest

from layout import cells, check_current, tech

CASES = Path(__file__).resolve().parents[1] / "cases" / "current"
# a text file, not GDS, which every own check must fail to read
GARBLED = Path(__file__).resolve().parents[2] / "tests" / "cases" / "layout" / "garbled_gds.txt"

# Metal2 wire at x = 0 from y = 0 to 4000, drawn 510 nm wide
WIRE = {"net": "A", "layer": "Metal2", "start": [0, 0], "end": [0, 4000], "width_nm": 510, "share": 1.0}
WIRE_BOX = ("Metal2", (-255, -255, 255, 4255))


def write_gds(path, boxes, labels=()):
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell("T")
    for name, corners in boxes:
        cell.shapes(layout.layer(*tech.layer(name))).insert(db.Box(*corners))
    for name, text, x, y in labels:
        cell.shapes(layout.layer(*tech.layer(name))).insert(db.Text(text, db.Trans(x, y)))
    layout.write(str(path))
    return path


def write_table(path, currents):
    lines = ["[current]", '"dummy" = 0.0'] + [f'"{key}" = {amps!r}' for key, amps in currents.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def record(table, nets=None, wires=(), stacks=(), resistors=()):
    return {"generator": "layout/build.py", "cell": "T", "table": str(table), "nets": nets or {"A": "t:A"},
            "wires": list(wires), "stacks": list(stacks), "resistors": list(resistors)}


def faults(tmp_path, boxes, amps=1.02e-3, labels=(), **elements):
    gds = write_gds(tmp_path / "T.gds", boxes, labels)
    table = write_table(tmp_path / "currents.toml", {"t:A": amps})
    return check_current.check(gds, record(table, **elements), table)


def via_cuts(size, pitch, count, x0=-505, y0=-95):
    return [("Via2", (x0 + i * pitch, y0, x0 + i * pitch + size, y0 + size)) for i in range(count)]


# hand point

def test_hand_point_widths_and_cuts():
    assert check_current.needed_width_nm("Metal2", 1.02e-3) == 510
    assert check_current.needed_cuts("Via2", 1.02e-3) == 3
    assert check_current.needed_width_nm("Metal2", 0.6e-3) == 200
    assert check_current.needed_width_nm("Metal2", 0.61e-3) == 305
    assert check_current.needed_width_nm("Metal1", 0.36e-3) == 160
    assert check_current.needed_width_nm("Metal1", 0.37e-3) == 370
    assert check_current.needed_cuts("Cont", 0.3e-3) == 1
    assert check_current.needed_cuts("Cont", 0.31e-3) == 2
    assert check_current.needed_cuts("Via2", 1.2e-3) == 3
    assert check_current.needed_cuts("Via2", 1.21e-3) == 4
    assert check_current.needed_rppd_width_nm(1.2e-3) == 1000
    assert check_current.needed_rppd_width_nm(1.21e-3) == 1010


def test_layer_without_a_figure_fails_only_with_current():
    with pytest.raises(check_current.CheckError, match="no current-density figure for TopMetal1"):
        check_current.needed_width_nm("TopMetal1", 1e-6)
    with pytest.raises(check_current.CheckError, match="no current-density figure for TopVia1"):
        check_current.needed_cuts("TopVia1", 1e-6)
    assert check_current.needed_width_nm("TopMetal1", 0.0) == 1640
    with pytest.raises(check_current.CheckError, match="unknown layer"):
        check_current.needed_width_nm("Metal9", 1e-3)


# wires

def test_wire_exactly_wide_enough_passes(tmp_path):
    assert faults(tmp_path, [WIRE_BOX], wires=[WIRE]) == []


@pytest.mark.parametrize("corners", [(-255, -255, 250, 4255), (-250, -255, 255, 4255)])
def test_wire_one_grid_step_narrow_on_either_side_fails(tmp_path, corners):
    found = faults(tmp_path, [("Metal2", corners)], wires=[WIRE])
    assert len(found) == 1
    assert "T: net A: Metal2 wire from (0.000, 0.000) to (0.000, 4.000) um: 1.02 mA needs 0.510 um" in found[0]


def test_wire_short_of_its_end_fails(tmp_path):
    found = faults(tmp_path, [("Metal2", (-255, -255, 255, 3995))], wires=[WIRE])
    assert len(found) == 1 and "metal missing within (-0.255, 3.995; 0.255, 4.000) um" in found[0]


@pytest.mark.parametrize("amps, passes", [(1.0199e-3, True), (1.0201e-3, False)])
def test_current_either_side_of_the_wire_limit(tmp_path, amps, passes):
    assert (faults(tmp_path, [WIRE_BOX], amps=amps, wires=[WIRE]) == []) == passes


def test_wire_to_top_metal_with_current_fails(tmp_path):
    wire = dict(WIRE, layer="TopMetal1")
    found = faults(tmp_path, [("TopMetal1", (-1000, -1000, 1000, 5000))], wires=[wire])
    assert len(found) == 1 and "no current-density figure for TopMetal1" in found[0]
    assert faults(tmp_path, [("TopMetal1", (-1000, -1000, 1000, 5000))], amps=0.0, wires=[wire]) == []


# stacks

STACK = {"net": "A", "point": [0, 0], "bottom": "Metal2", "top": "Metal3", "columns": 3, "rows": 1, "share": 1.0}
PADS = [("Metal2", (-600, -150, 600, 150)), ("Metal3", (-600, -150, 600, 150))]


def test_stack_with_enough_cuts_passes(tmp_path):
    assert faults(tmp_path, PADS + via_cuts(190, 410, 3), stacks=[STACK]) == []


def test_stack_one_cut_short_fails(tmp_path):
    found = faults(tmp_path, PADS + via_cuts(190, 410, 2), stacks=[STACK])
    assert found == ["T: net A: stack Metal2 to Metal3 at (0.000, 0.000) um: 1.02 mA needs 3 Via2 cuts,"
                     " 2 between Metal2 and Metal3"]


def test_cut_outside_the_upper_pad_is_not_counted(tmp_path):
    pads = [("Metal2", (-600, -150, 600, 150)), ("Metal3", (-600, -150, 300, 150))]
    found = faults(tmp_path, pads + via_cuts(190, 410, 3), stacks=[STACK])
    assert len(found) == 1 and "2 between Metal2 and Metal3" in found[0]


def test_stack_point_on_no_metal_fails(tmp_path):
    stack = dict(STACK, point=[5000, 5000])
    found = faults(tmp_path, PADS + via_cuts(190, 410, 3), stacks=[stack])
    assert len(found) == 1 and "the point lies on no Metal2 and no Metal3" in found[0]


def test_contact_stack_from_activ_counts_contacts(tmp_path):
    stack = dict(STACK, bottom="Activ", top="Metal1")
    boxes = [("Activ", (-300, -300, 300, 300)), ("Metal1", (-300, -300, 300, 300)), ("Cont", (-80, -80, 80, 80))]
    assert faults(tmp_path, boxes, amps=0.3e-3, stacks=[stack]) == []
    found = faults(tmp_path, boxes, amps=0.31e-3, stacks=[stack])
    assert len(found) == 1 and "needs 2 Cont cuts, 1 between Activ and Metal1" in found[0]


def test_stack_to_top_metal_with_current_fails(tmp_path):
    stack = dict(STACK, bottom="Metal4", top="TopMetal1")
    boxes = [("Metal4", (-1000, -1000, 1000, 1000)), ("Metal5", (-1000, -1000, 1000, 1000)),
             ("TopMetal1", (-1000, -1000, 1000, 1000)), ("Via4", (-95, -95, 95, 95)),
             ("TopVia1", (-210, -210, 210, 210))]
    found = faults(tmp_path, boxes, amps=0.1e-3, stacks=[stack])
    assert len(found) == 1 and "no current-density figure for TopVia1" in found[0]


# resistors

BODY = {"net": "A", "box": [0, 0, 1000, 8000], "direction": "vertical", "width_nm": 1000, "share": 1.0}


def test_rppd_body_wide_enough_passes_and_one_step_narrow_fails(tmp_path):
    assert faults(tmp_path, [("GatPoly", (0, -500, 1000, 8500))], amps=1.2e-3, resistors=[BODY]) == []
    found = faults(tmp_path, [("GatPoly", (0, -500, 995, 8500))], amps=1.2e-3, resistors=[BODY])
    assert len(found) == 1 and "1.2 mA needs 1.000 um across, the body is 0.995 um at its narrowest" in found[0]


@pytest.mark.parametrize("notch", [(0, 1000, 500, 2000), (0, 6000, 500, 7000)])
def test_rppd_body_narrow_at_either_end_fails(tmp_path, notch):
    body = db.Region(db.Box(0, -500, 1000, 8500)) - db.Region(db.Box(*notch))
    boxes = [("GatPoly", (polygon.bbox().left, polygon.bbox().bottom, polygon.bbox().right, polygon.bbox().top))
             for polygon in body.decompose_trapezoids_to_region().each()]
    found = faults(tmp_path, boxes, amps=1.2e-3, resistors=[BODY])
    assert len(found) == 1 and "the body is 0.500 um at its narrowest" in found[0]


def test_rppd_body_across_a_horizontal_flow(tmp_path):
    body = dict(BODY, box=[0, 0, 8000, 1000], direction="horizontal")
    assert faults(tmp_path, [("GatPoly", (-500, 0, 8500, 1000))], amps=1.2e-3, resistors=[body]) == []
    assert len(faults(tmp_path, [("GatPoly", (-500, 0, 8500, 1000))], amps=1.21e-3, resistors=[body])) == 1


# nets and labels

def test_labelled_net_without_current_fails(tmp_path):
    nets = {"A": "t:A", "B": "t:B"}
    found = faults(tmp_path, [WIRE_BOX], labels=[("Metal2.pin", "B", 0, 100)], nets=nets, wires=[WIRE])
    assert found == ["T: net B: its key 't:B' has no current in the table"]


def test_label_naming_no_net_of_the_record_fails(tmp_path):
    found = faults(tmp_path, [WIRE_BOX], labels=[("Metal2.pin", "C", 0, 100)], wires=[WIRE])
    assert found == ["T: label 'C' at (0.000, 0.100) um names no net of the record"]


def test_element_on_a_net_outside_the_record_fails(tmp_path):
    found = faults(tmp_path, [WIRE_BOX], wires=[dict(WIRE, net="Z")])
    assert found == ["T: cannot check wires[0]: net 'Z' is not in the record's nets"]


# unreadable inputs

def test_missing_gds_fails(tmp_path):
    table = write_table(tmp_path / "currents.toml", {"t:A": 1e-3})
    found = check_current.check(tmp_path / "none.gds", record(table, wires=[WIRE]), table)
    assert len(found) == 1 and "no GDS" in found[0]


@pytest.mark.parametrize("case, message", [("garbled", "Stream has unknown format"), ("truncated", "end-of-file")])
def test_garbled_gds_fails(tmp_path, case, message):
    gds = GARBLED
    if case == "truncated":
        whole = write_gds(tmp_path / "whole.gds", [WIRE_BOX]).read_bytes()
        gds = tmp_path / "T.gds"
        gds.write_bytes(whole[:len(whole) // 2])
    table = write_table(tmp_path / "currents.toml", {"t:A": 1e-3})
    found = check_current.check(gds, record(table, wires=[WIRE]), table)
    assert len(found) == 1 and "cannot be read" in found[0] and message in found[0]


@pytest.mark.parametrize("case, message", [(None, "no route record"), ("garbled.route.json", "cannot be read")])
def test_missing_or_garbled_record_fails(tmp_path, case, message):
    gds = write_gds(tmp_path / "T.gds", [WIRE_BOX])
    path = tmp_path / "none.route.json" if case is None else CASES / case
    found = check_current.check(gds, path, write_table(tmp_path / "currents.toml", {"t:A": 1e-3}))
    assert len(found) == 1 and message in found[0]


@pytest.mark.parametrize("case, message", [(None, "cannot read the current table"),
                                           ("garbled.toml", "'1.02 mA' is not a number"),
                                           ("no_current.toml", "has no [current] table")])
def test_missing_or_garbled_table_fails(tmp_path, case, message):
    gds = write_gds(tmp_path / "T.gds", [WIRE_BOX])
    path = tmp_path / "none.toml" if case is None else CASES / case
    found = check_current.check(gds, record(path, wires=[WIRE]), path)
    assert len(found) == 1 and message in found[0]


@pytest.mark.parametrize("change, message", [
    ({"layer": None}, "wires[0] has no layer"),
    ({"layer": "Metal9"}, "unknown layer 'Metal9'"),
    ({"start": [0, "zero"]}, "is not a number"),
    ({"share": -1.0}, "share -1.0 is not a finite number of at least 0"),
])
def test_bad_wire_field_fails(tmp_path, change, message):
    wire = {key: value for key, value in {**WIRE, **change}.items() if value is not None}
    found = faults(tmp_path, [WIRE_BOX], wires=[wire])
    assert len(found) == 1 and message in found[0]


def test_record_without_its_stacks_fails(tmp_path):
    gds = write_gds(tmp_path / "T.gds", [WIRE_BOX])
    table = write_table(tmp_path / "currents.toml", {"t:A": 1e-3})
    incomplete = record(table, wires=[WIRE])
    del incomplete["stacks"]
    assert check_current.check(gds, incomplete, table) == ["T: cannot check: route record has no stacks"]


# command

def test_command_defaults_to_the_record_beside_the_gds_and_its_table(tmp_path, capsys):
    gds = write_gds(tmp_path / "T.gds", [WIRE_BOX] + PADS + via_cuts(190, 410, 3))
    table = write_table(tmp_path / "currents.toml", {"t:A": 1.02e-3})
    (tmp_path / "T.route.json").write_text(json.dumps(record(table, wires=[WIRE], stacks=[STACK])))
    assert check_current.check_built(gds) == []
    assert check_current.main([str(gds)]) == 0
    assert capsys.readouterr().out == "current: T: 1 wires, 1 stacks, 0 resistors within the limits (105 C figures)\n"

    hot = write_table(tmp_path / "hot.toml", {"t:A": 1.03e-3})
    assert check_current.main([str(gds), "--table", str(hot)]) == 1
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 1 and printed[0].startswith("current: T: net A: Metal2 wire")


# every cell the router draws, as make gds built it

ROOT = Path(__file__).resolve().parents[2]
ROUTED = [name for name in cells.TEST_CELLS if name.startswith("arr_")] + ["tia_bias", "tia_pair"]


@pytest.mark.parametrize("name", ROUTED)
def test_every_built_cell_is_within_the_limits(name):
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    assert gds.is_file(), f"{gds} is missing: run make gds"
    assert check_current.check_built(gds) == []


def test_a_share_over_one_or_an_empty_record_fails(tmp_path):
    for name, record in (("over", {"share": 1.01}), ("empty", None)):
        path = tmp_path / f"{name}.route.json"
        base = json.loads((ROOT / "build" / "gds" / "arr_rppd_rf.route.json").read_text())
        if record is None:
            base.update(nets={}, wires=[], stacks=[], resistors=[])
        else:
            base["wires"][0].update(record)
        path.write_text(json.dumps(base))
        found = check_current.check(ROOT / "build" / "gds" / "arr_rppd_rf.gds", path, None)
        assert found and ("not in (0, 1]" in " ".join(found) if record else "holds no net" in " ".join(found))
