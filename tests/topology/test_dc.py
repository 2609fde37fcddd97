import pytest

from stagesizer import dc, kit, spice

CORE = dc.Core(n1=4, n2=2, n3=2, n4=4, r_s_ohm=700, r_l1_ohm=6000, r_f_ohm=2000, r_l2_ohm=1100, r_e2_ohm=150)
BIAS = dc.Bias(v_b1_v=1.17, v_b3_v=1.6, i_tail_a=1.5e-3, i_block_a=0.5e-3)


def core_deck(corner, point):
    r = point.resistors_ohm
    lines = [f"the core of one TIA at {corner}, ideal biases", *kit.corner_libraries(corner),
             f".temp {kit.corner(corner)['temp']}",
             f"Vdd vdd 0 {kit.corner(corner)['vdd']}", f"Vb1 b1 0 {BIAS.v_b1_v}", f"Vb3 b3 0 {BIAS.v_b3_v}",
             f"Itail out 0 {BIAS.i_tail_a}", f"Rs in 0 {r['r_s']}", f"Rl1 vdd x {r['r_l1']}", f"Rf out x {r['r_f']}",
             f"Re2 e2 0 {r['r_e2']}", f"Rl2 vdd y {r['r_l2']}"]
    for name, (collector, base, emitter), units in (("q1", ("x", "b1", "in"), CORE.n1), ("q2", ("c2", "x", "e2"), CORE.n2),
                                                     ("q3", ("y", "b3", "c2"), CORE.n3), ("q4", ("vdd", "y", "out"), CORE.n4)):
        lines += [f"X{name}u{unit} {collector} {base} {emitter} 0 npn13G2 Nx=1" for unit in range(units)]
    lines += [".control", "op"]
    for node in ("in", "x", "e2", "c2", "y", "out"):
        lines += [f"let v_{node} = v({node})", f'echo "v_{node} = $&v_{node}"']
    lines += ["let i_rl1 = (v(vdd) - v(x)) / " + str(r["r_l1"]), 'echo "i_rl1 = $&i_rl1"', ".endc", ".end"]
    return spice.Deck(f"core_{corner}", "\n".join(lines))


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_operating_point_against_ngspice(tmp_path, corner):
    point = dc.solve(CORE, BIAS, corner)
    figures = spice.run(core_deck(corner, point), tmp_path).figures
    for node in ("in", "x", "e2", "c2", "y", "out"):
        assert point.nodes_v[node] == pytest.approx(figures[f"v_{node}"], abs=0.01), node
    assert point.currents_a["r_l1"] == pytest.approx(figures["i_rl1"], rel=0.02)


def test_output_level_follows_the_balance_at_x():
    # V_OUT = V_X + R_F (I_C1 + I_B2 - (VDD - V_X) / R_L1), the plan's equation
    point = dc.solve(CORE, BIAS, "tt")
    r = point.resistors_ohm
    through_rf = point.currents_a["q1"] + point.currents_a["q2"] / 300 - (point.vdd_v - point.nodes_v["x"]) / r["r_l1"]
    assert point.nodes_v["out"] == pytest.approx(point.nodes_v["x"] + r["r_f"] * through_rf, abs=0.01)


def test_resistors_follow_the_corner():
    assert dc.resistor_at(2000.0, "tt") == pytest.approx(2000.0)
    assert dc.resistor_at(2000.0, "slow") > 2000.0 * 1.1
    assert dc.resistor_at(2000.0, "fast") < 2000.0 * 0.95
    with pytest.raises(dc.OperatingPointError):
        dc.resistor_at(-5.0, "tt")


def point_with(vce, power_w=0.012):
    point = dc.OperatingPoint("tt", 2.5)
    point.vce_v = dict(vce)
    point.power_w = power_w
    point.currents_a = {"q1": 5e-4}
    return point


def test_limits_just_past_each_one_are_named():
    assert dc.violations(point_with({"q1": 0.4, "q4": 1.4}, 0.020)) == []
    assert dc.violations(point_with({"q1": 0.4, "q4": 1.401})) == ["tt: V_CE of q4 is 1.401 V, over 1.4 V"]
    assert dc.violations(point_with({"q1": 0.399, "q4": 1.2})) == ["tt: V_CE of q1 is 0.399 V, under 0.4 V"]
    assert dc.violations(point_with({"q1": 0.5, "q4": 1.2}, 0.02001)) == ["tt: power is 20.01 mW, over 20 mW"]


def test_every_violation_is_listed_in_any_order():
    first = dc.violations(point_with({"q3": 1.5, "q4": 1.45, "q1": 0.3}))
    second = dc.violations(point_with({"q1": 0.3, "q4": 1.45, "q3": 1.5}))
    assert first == second and len(first) == 3


def test_a_bias_that_starves_the_core_fails():
    with pytest.raises(dc.OperatingPointError):
        dc.solve(CORE, dc.Bias(v_b1_v=0.5, v_b3_v=1.6, i_tail_a=1.5e-3), "tt")


@pytest.mark.parametrize("vce, recorded", [(0.4, False), (0.399, True), (1.4, False), (1.401, True)])
def test_a_vce_just_outside_each_end_of_the_table_is_recorded(vce, recorded):
    devices = dc.Devices("tt")
    devices.vbe(1e-4, 1, vce)
    assert devices.edge_reads == ([vce] if recorded else [])


def test_an_operating_point_read_at_the_table_edge_is_named():
    # Q1 of this core sits under 0.4 V at slow, where the table ends
    point = dc.solve(CORE, BIAS, "slow")
    assert point.vce_v["q1"] < 0.4
    assert any("outside the table's 0.4 to 1.4 V" in line for line in dc.violations(point))
    inside = dc.solve(CORE, BIAS, "tt")
    assert inside.outside == []
