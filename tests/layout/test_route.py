import klayout.db as db
import pytest

from layout import route, tech

LAYOUTS = []


def new_router(nets=None):
    # the layout is kept, because a cell dies with its layout
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    LAYOUTS.append(layout)
    return route.Router(layout.create_cell("T"), nets)


def drawn(router, name):
    cell = router.cell
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.layer(name))))


def test_wire_is_drawn_at_the_minimum_width_past_its_ends():
    router = new_router()
    rect = router.wire("A", "Metal2", (0, 0), (0, 2000))
    assert (rect.left, rect.bottom, rect.right, rect.top) == (-100, -100, 100, 2100)
    assert drawn(router, "Metal2").bbox() == rect


def test_two_crossing_nets_on_one_layer_fail():
    router = new_router()
    router.wire("A", "Metal3", (0, 0), (4000, 0))
    with pytest.raises(route.RouteError, match=r"Metal3 of net B .* touches net A"):
        router.wire("B", "Metal3", (2000, -1000), (2000, 1000), any_direction=True)


def test_crossing_on_two_layers_passes():
    router = new_router()
    router.wire("A", "Metal3", (0, 0), (4000, 0))
    router.wire("B", "Metal2", (2000, -1000), (2000, 1000))


def test_wires_of_one_net_may_meet():
    router = new_router()
    router.wire("A", "Metal3", (0, 0), (4000, 0))
    router.wire("A", "Metal2", (4000, 0), (4000, 3000))
    router.wire("A", "Metal3", (4000, 3000), (0, 3000))
    router.wire("A", "Metal3", (2000, 0), (6000, 0))


@pytest.mark.parametrize("metal, rule", [("Metal1", "M1.b"), ("Metal3", "Mn.b")])
def test_space_at_the_rule_passes_and_one_step_under_fails(metal, rule):
    width = route.min_width(metal)
    at_rule = width + tech.rule_nm(rule)
    router = new_router()
    router.wire("A", metal, (0, 0), (1000, 0))
    router.wire("B", metal, (0, at_rule), (1000, at_rule))
    under = at_rule - tech.GRID_NM
    router = new_router()
    router.wire("A", metal, (0, 0), (1000, 0))
    with pytest.raises(route.RouteError, match=f"net B .* from net A .*{rule}"):
        router.wire("B", metal, (0, under), (1000, under))


def test_space_is_measured_corner_to_corner():
    # corners 150 nm by 150 nm apart are 212 nm apart, over Mn.b (0.21 um)
    router = new_router()
    router.wire("A", "Metal3", (0, 0), (1000, 0))
    router.wire("B", "Metal3", (1350, 350), (2000, 350))
    with pytest.raises(route.RouteError, match="net C"):
        router.wire("C", "Metal3", (1345, -345), (2000, -345))


def test_wide_metal_keeps_the_wide_space_over_a_long_run():
    # a 0.5 um Metal2 line beside a 2 um parallel run needs Mn.e (0.24 um), not Mn.b (0.21 um)
    router = new_router()
    router.box("A", "Metal2", db.Box(0, 0, 500, 2000))
    with pytest.raises(route.RouteError, match="Mn.e"):
        router.wire("B", "Metal2", (835, 0), (835, 2000))
    router.wire("B", "Metal2", (840, 0), (840, 2000))
    # a run of 1 um or less keeps Mn.b only: 0.8 um beside the wide box here
    router = new_router()
    router.box("A", "Metal2", db.Box(0, 0, 500, 2000))
    router.wire("C", "Metal2", (810, 1300), (810, 2900))


def test_same_net_gap_under_the_space_fails():
    router = new_router()
    router.wire("A", "Metal1", (0, 0), (1000, 0))
    with pytest.raises(route.RouteError, match="its own"):
        router.wire("A", "Metal1", (0, 250), (1000, 250))


def test_notch_in_one_net_fails_and_a_filled_one_passes():
    # a pad 110 nm over a block, joined by a narrower wire, leaves a notch; a wire as wide as the pad does not
    router = new_router()
    router.box("A", "Metal2", db.Box(-925, -785, 925, 770))
    router.wire("A", "Metal2", (0, 0), (0, 1130), width=200)
    with pytest.raises(route.RouteError, match="notch"):
        router.box("A", "Metal2", db.Box(-145, 880, 145, 1380))
    router = new_router()
    router.box("A", "Metal2", db.Box(-925, -785, 925, 770))
    router.wire("A", "Metal2", (0, 0), (0, 1130), width=290)
    router.box("A", "Metal2", db.Box(-145, 880, 145, 1380))


@pytest.mark.parametrize("metal, start, end", [
    ("Metal2", (0, 0), (1000, 0)),
    ("Metal3", (0, 0), (0, 1000)),
])
def test_wrong_direction_fails(metal, start, end):
    with pytest.raises(route.RouteError, match="runs"):
        new_router().wire("A", metal, start, end)
    new_router().wire("A", metal, start, end, any_direction=True)


def test_bent_and_empty_wires_fail():
    with pytest.raises(route.RouteError, match="neither"):
        new_router().wire("A", "Metal1", (0, 0), (1000, 1000))
    with pytest.raises(route.RouteError, match="no length"):
        new_router().wire("A", "Metal1", (0, 0), (0, 0))


def test_unknown_layer_and_net_fail():
    with pytest.raises(route.RouteError, match="unknown routing layer"):
        new_router().wire("A", "Metal9", (0, 0), (1000, 0))
    with pytest.raises(route.RouteError, match="unknown routing layer"):
        new_router().via("A", (0, 0), "Metal1", "Poly")
    with pytest.raises(route.RouteError, match="unknown net 'C'"):
        new_router(["A", "B"]).wire("C", "Metal1", (0, 0), (1000, 0))
    with pytest.raises(route.RouteError, match="named"):
        new_router().wire("", "Metal1", (0, 0), (1000, 0))


def test_width_under_the_rule_and_off_grid_fail():
    with pytest.raises(route.RouteError, match="Mn.a"):
        new_router().wire("A", "Metal3", (0, 0), (1000, 0), width=195)
    with pytest.raises(route.RouteError, match="grid"):
        new_router().wire("A", "Metal3", (0, 0), (1000, 0), width=205)
    with pytest.raises(route.RouteError, match="grid"):
        new_router().wire("A", "Metal3", (0, 2), (1000, 2))


def test_via_stack_pads_meet_their_enclosure_and_area():
    router = new_router()
    pads = router.via("A", (0, 0), "Metal1", "Metal4")
    assert set(pads) == {"Metal1", "Metal2", "Metal3", "Metal4"}
    assert drawn(router, "Via1").count() == drawn(router, "Via2").count() == drawn(router, "Via3").count() == 1
    cut = drawn(router, "Via2").bbox()
    for metal in pads:
        assert pads[metal].area() >= tech.rule({"Metal1": "M1.d"}.get(metal, "Mn.d")) * 1e6
        assert pads[metal].contains(cut.p1) and pads[metal].contains(cut.p2)
    # Metal2 runs vertical, so its pad is lengthened along y and keeps its pitch across
    assert pads["Metal2"].width() == route.pad_width("Metal2")
    assert pads["Metal3"].height() == route.pad_width("Metal3")


def test_vias_on_neighbouring_tracks_keep_the_space():
    # Metal3 tracks with vias up to Metal4 side by side, then one a grid step nearer
    router = new_router()
    for k, net in enumerate("ABC"):
        y = route.track("Metal3", k)
        router.wire(net, "Metal3", (0, y), (3000, y))
        router.via(net, (1500, y), "Metal3", "Metal4")
    y = route.track("Metal3", 3) - tech.GRID_NM
    router.wire("D", "Metal3", (0, y), (3000, y))
    with pytest.raises(route.RouteError, match="Metal3 of net D .* net C"):
        router.via("D", (1500, y), "Metal3", "Metal4")


def test_via_of_another_net_on_a_pin_fails_and_of_its_own_passes():
    router = new_router()
    router.pin("C", "Metal1", db.Box(-900, 1000, 900, 1250))
    router.via("C", (0, 1125), "Metal1", "Metal2")
    with pytest.raises(route.RouteError, match="net B .* touches net C"):
        router.via("B", (600, 1125), "Metal1", "Metal2")


def test_via_cuts_of_one_net_keep_their_space():
    router = new_router()
    router.via("A", (0, 0), "Metal1", "Metal2")
    with pytest.raises(route.RouteError, match="Via1 of net A"):
        router.via("A", (300, 0), "Metal1", "Metal2")


def test_via_must_rise():
    with pytest.raises(route.RouteError, match="rise"):
        new_router().via("A", (0, 0), "Metal3", "Metal2")


def test_track_pitch_is_a_pad_and_a_space():
    assert route.pitch("Metal2") == 290 + 210
    assert route.pitch("Metal1") == 290 + 180
    assert route.track("Metal3", 2, origin=250) == 1250
    with pytest.raises(route.RouteError, match="whole"):
        route.track("Metal3", 1.5)


def test_obstacle_is_checked_but_not_drawn():
    router = new_router()
    router.obstacle("E", "Metal2", db.Region(db.Box(-900, -800, 900, 800)))
    assert drawn(router, "Metal2").is_empty()
    with pytest.raises(route.RouteError, match="net C .* net E"):
        router.wire("C", "Metal2", (0, 1000), (0, 3000))
    with pytest.raises(route.RouteError, match="unknown layer"):
        router.obstacle("E", "Metal7", db.Box(0, 0, 10, 10))
