import klayout.db as db
import pytest

from layout import tech
from layout.prims import ring
from tests.layout.drawing import new_cell, shapes


AROUND = db.Box(0, 0, 20000, 12000)


@pytest.mark.parametrize("name", ["Activ", "pSD", "Metal1"])
def test_ring_is_closed_one_polygon_with_one_hole(name):
    cell = new_cell()
    ring.draw(cell, AROUND)
    polygons = list(shapes(cell, name).merged().each())
    assert len(polygons) == 1
    assert polygons[0].holes() == 1


def test_every_layer_keeps_its_clearance_and_the_box_is_inside():
    cell = new_cell()
    drawn = ring.draw(cell, AROUND)
    clearance = max(tech.rule_nm("Act.b"), tech.rule_nm("M1.b"))
    for name in ("Activ", "pSD", "Metal1", "Cont"):
        assert (shapes(cell, name) & db.Region(AROUND.enlarged(clearance - tech.GRID_NM, clearance - tech.GRID_NM))).is_empty(), name
    assert drawn.inner.contains(AROUND.p1) and drawn.inner.contains(AROUND.p2)
    assert drawn.outer == shapes(cell, "pSD").bbox()
    assert (drawn.metal ^ shapes(cell, "Metal1")).is_empty()


def test_implant_encloses_the_activ_and_metal_the_contacts():
    cell = new_cell()
    ring.draw(cell, AROUND)
    activ, implant, metal, contact = (shapes(cell, name) for name in ("Activ", "pSD", "Metal1", "Cont"))
    assert (activ.sized(tech.rule_nm("pSD.c1")) - implant).is_empty()
    assert (contact.sized(tech.rule_nm("Cnt.c")) - activ).is_empty()
    assert (contact - metal).is_empty()
    assert implant.merged().width_check(tech.rule_nm("pSD.a")).is_empty()
    assert activ.merged().width_check(tech.rule_nm("Act.a")).is_empty()
    assert metal.merged().width_check(tech.rule_nm("M1.a")).is_empty()
    assert contact.space_check(tech.rule_nm("Cnt.b")).is_empty()


def test_contacts_all_round_no_gap_over_one_pitch():
    cell = new_cell()
    drawn = ring.draw(cell, AROUND)
    centres = [polygon.bbox().center() for polygon in shapes(cell, "Cont").each()]
    pitch = tech.rule_nm("Cnt.a") + tech.rule_nm("Cnt.b")
    bottom, top, left, right = drawn.sides
    # along each side, neighbouring contacts lie at most one pitch and the grid rounding apart
    for side, along in ((bottom, "x"), (top, "x"), (left, "y"), (right, "y")):
        on_side = sorted(getattr(point, along) for point in centres if side.contains(point))
        assert len(on_side) >= 10
        gaps = [b - a for a, b in zip(on_side, on_side[1:])]
        assert max(gaps) <= pitch + 2 * tech.GRID_NM
    # the corners are contacted too
    for corner in (bottom, top):
        assert min(abs(point.x - corner.left) for point in centres if corner.contains(point)) < pitch


def test_wider_ring_and_given_clearance():
    cell = new_cell()
    drawn = ring.draw(cell, AROUND, width_um=1.0, clearance_um=1.0)
    activ = shapes(cell, "Activ").merged()
    pitch = tech.rule_nm("Cnt.a") + tech.rule_nm("Cnt.b")
    # the ring grows by less than a contact pitch, so that its contact line is a whole number of pitches
    for extent, size in ((activ.bbox().width(), AROUND.width()), (activ.bbox().height(), AROUND.height())):
        grown = extent - (size + 2 * 1000 + 2 * tech.rule_nm("pSD.c1") + 2 * 1000)
        assert 0 <= grown < pitch
    assert -1000 - pitch // 2 <= drawn.inner.left <= -1000


def test_contacts_stand_one_pitch_apart_round_the_corners():
    cell = new_cell()
    ring.draw(cell, AROUND)
    pitch = tech.rule_nm("Cnt.a") + tech.rule_nm("Cnt.b")
    centres = sorted(box.center() for box in (polygon.bbox() for polygon in shapes(cell, "Cont").each()))
    line = db.Box(min(p.x for p in centres), min(p.y for p in centres), max(p.x for p in centres),
                  max(p.y for p in centres))
    assert line.width() % pitch == 0 and line.height() % pitch == 0
    # every contact on the line, and as many as the line's length holds at one pitch, corners once
    assert all(p.x in (line.left, line.right) or p.y in (line.bottom, line.top) for p in centres)
    assert len(centres) == 2 * (line.width() + line.height()) // pitch


def test_ring_too_narrow_for_a_contact_fails():
    least = (tech.rule_nm("Cnt.a") + 2 * tech.rule_nm("Cnt.c")) / 1000
    ring.draw(new_cell(), AROUND, width_um=least)
    with pytest.raises(tech.RuleError, match="contact"):
        ring.draw(new_cell(), AROUND, width_um=round(least - 0.005, 3))
    with pytest.raises(tech.RuleError, match="grid"):
        ring.draw(new_cell(), AROUND, width_um=0.302)
    with pytest.raises(tech.RuleError, match="negative"):
        ring.draw(new_cell(), AROUND, clearance_um=-0.1)
    with pytest.raises(tech.RuleError, match="inside"):
        ring.draw(new_cell(), db.Box(0, 0, 0, 1000))
