import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from layout import cells, tech
from layout.prims import cmim, mos, npn, rppd
from layout.prims.via import via_stack
from tests.layout.drawing import new_cell, shapes

ROOT = Path(__file__).resolve().parents[2]


# MOS

def test_nmos_has_its_fingers_gate_length_and_oxide():
    cell = new_cell()
    ports = mos.draw(cell, "sg13_hv_nmos", 2.0, 0.45, 2)
    assert set(ports) == {"D", "G", "S", "B"}
    device = shapes(cell, "Activ").merged().each().__next__().bbox()
    gates = shapes(cell, "GatPoly") & shapes(cell, "Activ")
    widths = sorted(polygon.bbox().width() for polygon in gates.merged().each())
    heights = {polygon.bbox().height() for polygon in gates.merged().each()}
    assert widths == [450, 450]
    assert heights == {1000}
    oxide = shapes(cell, "ThickGateOx").bbox()
    assert oxide.left <= device.left - tech.rule_nm("TGO.a")
    assert shapes(cell, "NWell").is_empty()


def test_pmos_sits_in_nwell_under_psd():
    cell = new_cell()
    ports = mos.draw(cell, "sg13_hv_pmos", 4.0, 0.45, 4)
    assert ports["D"][0] == "Metal2"
    channel = (shapes(cell, "GatPoly") & shapes(cell, "Activ")).bbox()
    assert shapes(cell, "pSD").bbox().enlarged(-tech.rule_nm("pSD.i1"), -tech.rule_nm("pSD.i1")).contains(channel.p1)
    assert shapes(cell, "NWell").bbox().contains(shapes(cell, "Activ").bbox().p1)


@pytest.mark.parametrize("kind, least", [("sg13_hv_nmos", 0.45), ("sg13_hv_pmos", 0.40)])
def test_gate_length_at_and_just_under_the_rule(kind, least):
    mos.draw(new_cell(), kind, 1.0, least, 1)
    with pytest.raises(tech.RuleError, match="Gat.a"):
        mos.draw(new_cell(), kind, 1.0, round(least - 0.005, 3), 1)


def test_finger_width_at_and_just_under_a_contact():
    mos.draw(new_cell(), "sg13_hv_nmos", 0.30, 0.45, 1)
    with pytest.raises(tech.RuleError, match="contact"):
        mos.draw(new_cell(), "sg13_hv_nmos", 0.295, 0.45, 1)


@pytest.mark.parametrize("fingers", [0, -1, 1.5, "two", None, mos.MAX_FINGERS + 1])
def test_bad_finger_counts_fail(fingers):
    with pytest.raises(tech.RuleError):
        mos.draw(new_cell(), "sg13_hv_nmos", 2.0, 0.45, fingers)


def test_width_that_does_not_split_fails():
    with pytest.raises(tech.RuleError, match="split|grid"):
        mos.draw(new_cell(), "sg13_hv_nmos", 1.0, 0.45, 3)


def test_unknown_device_fails():
    with pytest.raises(tech.RuleError, match="unknown MOS"):
        mos.draw(new_cell(), "sg13_lv_nmos", 1.0, 0.45, 1)


# rppd

def test_rppd_body_and_markers():
    cell = new_cell()
    ports = rppd.draw(cell, 1.0, 7.4)
    assert set(ports) == {"PLUS", "MINUS"}
    body = shapes(cell, "PolyRes").bbox()
    assert (body.width(), body.height()) == (1000, 7400)
    assert shapes(cell, "SalBlock").bbox().height() == 7400
    poly = shapes(cell, "GatPoly").bbox()
    assert shapes(cell, "EXTBlock").bbox().enlarged(-tech.rule_nm("Rppd.d"), -tech.rule_nm("Rppd.d")) == poly
    assert shapes(cell, "Cont").count() == 6


def test_rppd_width_and_length_at_and_under_the_rules():
    rppd.draw(new_cell(), 0.5, 0.5)
    with pytest.raises(tech.RuleError, match="Rppd.a"):
        rppd.draw(new_cell(), 0.495, 2.0)
    with pytest.raises(tech.RuleError, match="Rppd.e"):
        rppd.draw(new_cell(), 1.0, 0.495)
    with pytest.raises(tech.RuleError, match="grid"):
        rppd.draw(new_cell(), 1.0, 7.402)


# cap_cmim

def test_cmim_plates_and_cuts():
    cell = new_cell()
    ports = cmim.draw(cell, 8.2, 8.2)
    mim = shapes(cell, "MIM").bbox()
    assert shapes(cell, "Metal5").bbox() == mim.enlarged(tech.rule_nm("MIM.c"), tech.rule_nm("MIM.c"))
    assert mim.enlarged(-tech.rule_nm("MIM.d"), -tech.rule_nm("MIM.d")).contains(shapes(cell, "Vmim").bbox().p1)
    assert ports["PLUS"][0] == "TopMetal1"


def test_cmim_limits():
    cmim.draw(new_cell(), 2.36, 2.36)
    with pytest.raises(tech.RuleError, match="TopMetal1"):
        cmim.draw(new_cell(), 2.355, 2.36)
    with pytest.raises(tech.RuleError, match="MIM.a"):
        cmim.draw(new_cell(), 1.135, 10.0)
    cmim.draw(new_cell(), 75.0, 75.0)
    with pytest.raises(tech.RuleError, match="MIM.g"):
        cmim.draw(new_cell(), 75.005, 75.0)
    with pytest.raises(tech.RuleError):
        cmim.draw(new_cell(), "eight", 8.0)


# via stacks

def test_via_stack_meets_minimum_areas():
    cell = new_cell()
    drawn = via_stack(cell, db.Box(0, 0, 190, 190), "Metal1", "Metal5")
    assert set(drawn) == {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5"}
    assert drawn["Metal1"].area() >= tech.rule("M1.d") * 1e6
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        assert drawn[metal].area() >= tech.rule("Mn.d") * 1e6
    assert shapes(cell, "Via4").count() == 1


def test_via_stack_must_rise_through_known_metals():
    with pytest.raises(tech.RuleError):
        via_stack(new_cell(), db.Box(0, 0, 190, 190), "Metal3", "Metal2")
    with pytest.raises(tech.RuleError):
        via_stack(new_cell(), db.Box(0, 0, 190, 190), "Metal1", "Metal9")
    with pytest.raises(tech.RuleError):
        via_stack(new_cell(), db.Box(0, 0, 150, 190), "Metal1", "Metal2")


# npn13G2

@pytest.mark.parametrize("emitters", [0, 11, 1.0, "1", True])
def test_npn_emitter_count_out_of_range_fails(emitters):
    with pytest.raises(tech.RuleError, match="Nx"):
        npn.draw(new_cell(), emitters)


def test_npn_without_the_kit_library_fails():
    if db.Library.library_by_name(npn.LIBRARY) is not None:
        pytest.fail("the kit's PCells are loaded in this interpreter; this case needs a bare klayout module")
    with pytest.raises(tech.RuleError, match="not loaded"):
        npn.draw(new_cell(), 1)


def run_build(tmp_path, *arguments):
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    return subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "build.py"), *arguments, "-rd", f"out={tmp_path}"],
                          capture_output=True, text=True, env=environment, timeout=300)


def test_npn_cell_is_the_upright_kit_pcell(tmp_path):
    done = run_build(tmp_path, "-rd", "names=prim_npn13g2")
    assert done.returncode == 0, done.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "prim_npn13g2.gds"))
    top = layout.cell("prim_npn13g2")
    instances = list(top.each_inst())
    assert len(instances) == 1
    assert instances[0].trans.rot == 0 and not instances[0].trans.is_mirror()
    labels = {shape.text.string for index in layout.layer_indexes() for shape in top.each_shape(index) if shape.is_text()}
    assert labels == {"C", "B", "E", "S"}


# test cells and the build script

def test_every_port_is_labelled_in_the_top_cell():
    for name in ("prim_nmos_hv", "prim_pmos_hv", "prim_rppd", "prim_cmim"):
        layout, cell = cells.build(name)
        labels = {shape.text.string for index in layout.layer_indexes() for shape in cell.each_shape(index) if shape.is_text()}
        expected = {"prim_nmos_hv": {"D", "G", "S", "B"}, "prim_pmos_hv": {"D", "G", "S", "B"},
                    "prim_rppd": {"PLUS", "MINUS", "SUB"}, "prim_cmim": {"PLUS", "MINUS"}}[name]
        assert labels == expected


def test_rppd_tie_clears_the_resistor():
    layout, cell = cells.build("prim_rppd")
    resistor, tie = sorted(shapes(cell, "pSD").merged().each(), key=lambda polygon: polygon.bbox().left)
    activ = shapes(cell, "Activ").bbox()
    assert tie.bbox().left - shapes(cell, "EXTBlock").bbox().right >= tech.rule_nm("EXTB.c")
    assert tie.bbox().left - resistor.bbox().right >= tech.rule_nm("pSD.b")
    assert activ.left - shapes(cell, "SalBlock").bbox().right >= tech.rule_nm("Sal.d")
    assert tie.area() >= tech.rule("pSD.k") * 1e6


def test_unknown_cell_and_kit_fail():
    with pytest.raises(tech.RuleError, match="unknown test cell"):
        cells.build("prim_bjt")
    with pytest.raises(tech.RuleError, match="nokit"):
        cells.build("prim_rppd", kit="nokit")


@pytest.mark.parametrize("arguments, says", [
    (("-rd", "names=prim_rppd", "-rd", "kit=nokit"), "nokit"),
    (("-rd", "names=prim_none"), "unknown test cell"),
    ((), "no cell named"),
])
def test_build_script_stops_with_status_2(tmp_path, arguments, says):
    done = run_build(tmp_path, *arguments)
    assert done.returncode == 2
    assert says in done.stderr


# ties

def test_ties_at_and_just_under_one_contact():
    from layout.prims.tap import substrate_tie, well_tie
    cell = new_cell()
    activ, metal, implant = substrate_tie(cell, 0, 0, 300, 300)
    assert implant.width() >= tech.rule_nm("pSD.a")
    assert implant.enlarged(-tech.rule_nm("pSD.c1"), -tech.rule_nm("pSD.c1")).contains(activ.p2)
    well_tie(cell, 1000, 0, 1300, 300)
    with pytest.raises(tech.RuleError, match="contact"):
        substrate_tie(new_cell(), 0, 0, 295, 300)
    with pytest.raises(tech.RuleError, match="contact"):
        well_tie(new_cell(), 0, 0, 300, 295)
