"""The latch-up tie check (LU.b): cells drawn here, the built tia_bias and tia_pair, and tia_bias drawn with the
deliberate test bug of tests/layout/patches/no_upper_tie_row.patch."""

import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from layout import check_latchup, gds, tech
from tests.patched import patched_module

ROOT = Path(__file__).resolve().parents[2]
GARBLED = ROOT / "tests" / "cases" / "layout" / "garbled_gds.txt"
NO_UPPER_ROW = ROOT / "tests" / "layout" / "patches" / "no_upper_tie_row.patch"
LIMIT = check_latchup.LIMIT_NM
STEP = tech.GRID_NM
TIE = db.Box(0, 0, 1000, 300)
# the parts that the run of the kit's rule found beyond the limit in tia_bias at 720930b, in um
REPORTED = [(20.42, 120.89), (23.6, 120.89), (25.812, 120.89)]
RUNNER = """
import importlib.util
import sys
sys.path.insert(0, {root!r})
spec = importlib.util.spec_from_file_location("tia_bias_without_the_upper_tie_row", {copy!r})
module = importlib.util.module_from_spec(spec)
spec.loader.exec_module(module)
layout, cell = module.build(module.read({netlist!r}), table_path={table!r})
layout.write({gds!r})
"""


def drawn(folder, nactiv=(), ties=(TIE,), wells=(), name="cell.gds"):
    """A GDS of one cell: N+Activ boxes (Activ only), substrate ties (Activ under pSD) and NWell boxes."""
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell("cell")
    for box in nactiv:
        top.shapes(layout.layer(*tech.layer("Activ"))).insert(box)
    for shape in ties:
        top.shapes(layout.layer(*tech.layer("Activ"))).insert(shape)
        top.shapes(layout.layer(*tech.layer("pSD"))).insert(shape)
    for box in wells:
        top.shapes(layout.layer(*tech.layer("NWell"))).insert(box)
    path = Path(folder) / name
    layout.write(str(path))
    return path


def to_the_right(distance, height=300):
    """An N+Activ box whose far edge lies distance nm to the right of the tie's right edge."""
    return db.Box(TIE.right + 500, 0, TIE.right + distance, height)


def figure(summary_or_fault):
    return float(summary_or_fault.split("farthest part ")[1].split(" um")[0])


# cells drawn here

@pytest.mark.parametrize("distance, passes", [(LIMIT, True), (LIMIT + STEP, False), (LIMIT - 2000, True)])
def test_the_limit_passes_and_one_step_past_it_fails_across(tmp_path, distance, passes):
    faults, summary = check_latchup.inspect(drawn(tmp_path, [to_the_right(distance)]))
    assert (not faults) == passes, faults
    assert figure(summary if passes else faults[0]) == pytest.approx(distance / 1000, abs=STEP / 1000)


@pytest.mark.parametrize("distance, passes", [(LIMIT, True), (LIMIT + STEP, False)])
def test_the_limit_passes_and_one_step_past_it_fails_upwards(tmp_path, distance, passes):
    part = db.Box(0, TIE.top + 500, TIE.right, TIE.top + distance)
    faults, _ = check_latchup.inspect(drawn(tmp_path, [part]))
    assert (not faults) == passes, faults


@pytest.mark.parametrize("order", [1, -1])
def test_the_figure_is_the_farther_of_two_parts_in_either_order(tmp_path, order):
    near = db.Box(-12000, 0, -1000, 300)
    far = to_the_right(17000)
    faults, summary = check_latchup.inspect(drawn(tmp_path, [near, far][::order]))
    assert not faults and figure(summary) == pytest.approx(17.0, abs=STEP / 1000)


@pytest.mark.parametrize("order", [1, -1])
def test_each_part_past_the_limit_is_named_in_either_order(tmp_path, order):
    left = db.Box(-26000, 0, -25000, 300)
    right = to_the_right(24000)
    faults, _ = check_latchup.inspect(drawn(tmp_path, [left, right][::order]))
    assert len(faults) == 2 and "(-26.000, 0.000; -25.000, 0.300)" in faults[0], faults
    assert "(21.000, 0.000; 25.000, 0.300)" in faults[1] and figure(faults[1]) == pytest.approx(26.0, abs=0.01)


def test_activ_under_nwell_is_not_judged(tmp_path):
    far = to_the_right(30000)
    near = db.Box(-6000, 0, -1000, 300)
    faults, _ = check_latchup.inspect(drawn(tmp_path, [near, far], wells=[far.enlarged(400, 400)]))
    assert not faults, faults


def test_a_pSD_activ_under_nwell_is_no_tie(tmp_path):
    far = to_the_right(30000)
    in_well = db.Box(far.right - 1000, 1000, far.right, 1300)
    faults, _ = check_latchup.inspect(drawn(tmp_path, [far], ties=[TIE, in_well], wells=[in_well.enlarged(400, 400)]))
    assert len(faults) == 1, faults
    faults, _ = check_latchup.inspect(drawn(tmp_path, [far], ties=[TIE, in_well], name="tied.gds"))
    assert not faults, faults


@pytest.mark.parametrize("inset, passes", [(LIMIT - 1000, True), (LIMIT + 1000, False)])
def test_a_ring_covers_its_hole_only_to_the_limit(tmp_path, inset, passes):
    ring = db.Region(db.Box(0, 0, 100000, 100000)) - db.Region(db.Box(500, 500, 99500, 99500))
    part = db.Box(500 + inset - 300, 40000, 500 + inset, 60000)
    faults, _ = check_latchup.inspect(drawn(tmp_path, [part], ties=list(ring.each())))
    assert (not faults) == passes, faults


def test_no_tie_at_all_fails(tmp_path):
    faults, summary = check_latchup.inspect(drawn(tmp_path, [to_the_right(3000)], ties=[]))
    assert summary is None and "no substrate tie" in faults[0]


def test_nothing_to_judge_fails(tmp_path):
    with pytest.raises(check_latchup.CheckError, match="nothing for LU.b to judge"):
        check_latchup.inspect(drawn(tmp_path, []))


def test_missing_and_garbled_gds_fail(tmp_path):
    whole = drawn(tmp_path, [to_the_right(3000)]).read_bytes()
    (tmp_path / "half.gds").write_bytes(whole[:len(whole) // 2])
    for path, says in ((tmp_path / "none.gds", "no GDS"), (GARBLED, "cannot be read"),
                       (tmp_path / "half.gds", "cannot be read")):
        with pytest.raises(check_latchup.CheckError, match=says):
            check_latchup.inspect(path)


def test_command_line_passes_fails_and_cannot_check(tmp_path, capsys):
    assert check_latchup.main([str(drawn(tmp_path, [to_the_right(3000)], name="near.gds"))]) == 0
    assert check_latchup.main([str(drawn(tmp_path, [to_the_right(LIMIT + STEP)], name="far.gds"))]) == 1
    assert check_latchup.main([str(GARBLED)]) == 2
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("latch-up: cell: 1 parts")
    assert printed[1].startswith("latch-up: N+Activ at") and printed[2].startswith("latch-up: cannot check:")


# the built cells

def built(name):
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    assert gds.is_file(), f"make gds writes {gds.relative_to(ROOT)}"
    return gds


# every built cell that has N+Activ outside NWell; the rppd, MIM and PMOS cells have none
@pytest.mark.parametrize("name", ["tia_bias", "tia_pair", "prim_nmos_hv", "prim_npn13g2", "arr_npn_q1", "arr_npn_q2",
                                  "arr_npn_q3", "arr_npn_q4", "arr_npn_q1_short"])
def test_the_built_cells_pass(name):
    faults, summary = check_latchup.inspect(built(name))
    assert not faults, faults
    assert figure(summary) < LIMIT / 1000


def test_the_figure_of_tia_bias_is_half_the_space_between_the_decoupling_rows():
    """The hand calculation: the units of the VB3 decoupling strip are the tallest N+Activ, and the part of them
    farthest from a tie lies midway between the row of ties under them and the row over their gate straps."""
    layout, top = gds.read(built("tia_bias"))
    nactiv, ties = check_latchup.layers(layout, top)
    tallest = max(nactiv.each(), key=lambda polygon: polygon.bbox().height()).bbox()
    assert tallest.height() == 22000, "the decoupling units of VB3 are 22 um wide"
    over = [tie.bbox() for tie in ties.each() if tie.bbox().left <= tallest.center().x <= tie.bbox().right
            and tie.bbox().height() < 1000]
    below = max(box.top for box in over if box.top <= tallest.bottom)
    above = min(box.bottom for box in over if box.bottom >= tallest.top)
    _, summary = check_latchup.inspect(built("tia_bias"))
    assert figure(summary) == pytest.approx((above - below) / 2000, abs=STEP / 1000)


@pytest.fixture(scope="module")
def without_the_upper_row(tmp_path_factory):
    """tia_bias drawn from build/spice/tia_bias.spice by a copy of layout/tia_bias.py with the test bug."""
    folder = tmp_path_factory.mktemp("no_upper_row")
    copy = patched_module(NO_UPPER_ROW, "layout/tia_bias.py", folder, "tia_bias_without_the_upper_tie_row").__file__
    netlist = ROOT / "build" / "spice" / "tia_bias.spice"
    assert netlist.is_file(), "make build/spice/tia_bias.spice"
    gds = folder / "tia_bias.gds"
    script = folder / "draw.py"
    script.write_text(RUNNER.format(root=str(ROOT), copy=copy, netlist=str(netlist), gds=str(gds),
                                    table=str(ROOT / "designs" / "tia_pair" / "currents.toml")))
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    done = subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0 and gds.is_file(), done.stdout + done.stderr
    return gds


def test_tia_bias_without_the_upper_row_fails_at_the_reported_parts(without_the_upper_row):
    faults, summary = check_latchup.inspect(without_the_upper_row)
    assert summary is None and len(faults) == len(REPORTED), faults
    boxes = []
    for fault in faults:
        left, bottom, right, top = (float(value) for value in
                                    fault.split("N+Activ at (")[1].split(") um")[0].replace(";", ",").split(","))
        boxes.append((left, bottom, right, top))
    for x, y in REPORTED:
        assert any(left <= x <= right and bottom <= y <= top for left, bottom, right, top in boxes), (x, y, boxes)
    assert figure(faults[0]) > LIMIT / 1000
