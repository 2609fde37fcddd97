import json
from pathlib import Path

import pytest

from stagesizer import dc, kit, spice

ROOT = Path(__file__).resolve().parents[2]
STUDY = json.loads((ROOT / "tests" / "fixtures" / "study" / "NU4.json").read_text())
SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
CORNERS = ["tt", "slow", "fast", "lowr", "highr", "hot_hv", "cold_lv"]


def study_core():
    p = STUDY["params"]
    return dc.Core(n1=p["n1"], n2=p["n2"], n3=p["n3"], n4=p["n4"], r_s_ohm=p["rs"], r_l1_ohm=p["rl1"], r_f_ohm=p["rf"],
                   r_l2_ohm=p["rl2"], r_e2_ohm=p["re2"], r_c4_ohm=p["rc4"],
                   widths_um={"r_s": 10, "r_l1": 0.5, "r_f": 3, "r_l2": 10, "r_e2": 10, "r_c4": 10})


def study_bias(corner):
    """The study's ideal bias: references scaled by the rppd sheet alone, V_B3 at 1.80 V."""
    p = STUDY["params"]
    scale = SHEET["typ"] / SHEET[kit.corner(corner)["res"]]
    return dc.BiasPoint(i_ref1_a=p["ic1"] / p["n1"] * scale, r_b1_ohm=dc.resistor_at(p["rs"] * p["n1"], corner, 5.0),
                        v_b3_v=p["vb3"], i_tail_a=p["itail"] * scale, i_block_a=0.5e-3)


CORE = study_core()


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("light", [0, 100, 1000])
def test_operating_point_against_the_studys_ngspice_runs(corner, light):
    # the study's .op of the same core and bias (tests/fixtures/study), at every corner and input current
    point = dc.solve(CORE, study_bias(corner), corner, i_in_a=light * 1e-6)
    measured = STUDY[f"op_{corner}_{light}u"]
    signal = point.signal
    for node in ("x", "y", "out", "in"):
        assert signal.nodes_v[node] == pytest.approx(measured[f"v{node}"], abs=4e-3), node
    assert signal.nodes_v["e2"] == pytest.approx(measured["ve2"], abs=1e-3)
    for name in ("q2", "q3", "q4"):
        assert signal.vce_v[name] == pytest.approx(measured[f"vce{name[1]}"], abs=0.02), name
        assert point.replica.vce_v[name] == pytest.approx(measured[f"vcer{name[1]}"], abs=0.02), name
    if light < 1000:
        assert signal.vce_v["q1"] == pytest.approx(measured["vce1"], abs=4e-3)
    else:
        assert signal.cut_off == ["q1"]
    assert signal.supply_a + point.replica.supply_a == pytest.approx(measured["icore"], rel=0.01)


def core_deck(corner, bias, light):
    """One TIA with ideal bias sources, as the operating point is solved."""
    r = {name: dc.rppd_length_um(getattr(CORE, f"{name}_ohm"), CORE.width_um(name)) for name in dc.RESISTORS}
    settings = kit.corner(corner)
    lines = [f"the core of one TIA at {corner}, ideal biases", *kit.corner_libraries(corner), f".temp {settings['temp']}",
             f"Vdd vdd 0 {settings['vdd']}", f"Iref vdd b1 {bias.i_ref1_a}", "Xd b1 b1 eb1 0 npn13G2 Nx=1",
             f"Rb1 eb1 0 {bias.r_b1_ohm}", f"Vb3 b3 0 {bias.v_b3_v}", f"Itail out 0 {bias.i_tail_a}",
             f"Iin 0 in {light}"]
    for name, (a, b) in {"r_s": ("in", "0"), "r_l1": ("vdd", "x"), "r_f": ("out", "x"), "r_e2": ("e2", "0"),
                         "r_l2": ("vdd", "y"), "r_c4": ("vdd", "c4")}.items():
        lines.append(f"X{name} {a} {b} 0 rppd w={CORE.width_um(name)}u l={r[name]:.4f}u")
    for name, (collector, base, emitter), units in (("q1", ("x", "b1", "in"), CORE.n1), ("q2", ("c2", "x", "e2"), CORE.n2),
                                                     ("q3", ("y", "b3", "c2"), CORE.n3), ("q4", ("c4", "y", "out"), CORE.n4)):
        lines += [f"X{name}u{unit} {collector} {base} {emitter} 0 npn13G2 Nx=1" for unit in range(units)]
    lines += [".control", "op"]
    for node in ("in", "x", "e2", "c2", "y", "c4", "out"):
        lines += [f"let v_{node} = v({node})", f'echo "v_{node} = $&v_{node}"']
    lines += [".endc", ".end"]
    return spice.Deck(f"core_{corner}_{int(light * 1e6)}u", "\n".join(lines))


@pytest.mark.parametrize("corner, light", [("tt", 0.0), ("slow", 0.0), ("fast", 100e-6)])
def test_one_tia_against_its_own_ngspice_deck(tmp_path, corner, light):
    # the replica shares V_B1, so one TIA alone sees a slightly different V_B1; the same V_B1 is given here
    bias = study_bias(corner)
    devices = dc.Devices(corner)
    v_b1, _ = dc.bias_b1_v(bias, devices, CORE.n1, 0.0)
    point = dc.solve_tia(CORE, bias, corner, v_b1, devices, light)
    figures = spice.run(core_deck(corner, bias, light), tmp_path).figures
    for node in ("in", "x", "e2", "c2", "y", "c4", "out"):
        assert point.nodes_v[node] == pytest.approx(figures[f"v_{node}"], abs=0.01), node


def test_output_level_follows_the_balance_at_x():
    # V_OUT = V_X + R_F (I_C1 + I_B2 - (VDD - V_X) / R_L1), the current balance at X
    point = dc.solve(CORE, study_bias("tt"), "tt").signal
    r, i, v = point.resistors_ohm, point.currents_a, point.nodes_v
    beta2 = dc.Devices("tt").beta(i["q2"], CORE.n2, point.vce_v["q2"])
    through_rf = i["q1"] + i["q2"] / beta2 - (point.vdd_v - v["x"]) / r["r_l1"]
    assert v["out"] == pytest.approx(v["x"] + r["r_f"] * through_rf, abs=1e-6)


def test_light_lowers_the_output_and_raises_the_second_stage():
    dark = dc.solve(CORE, study_bias("tt"), "tt")
    lit = dc.solve(CORE, study_bias("tt"), "tt", i_in_a=100e-6)
    assert lit.signal.nodes_v["out"] < dark.signal.nodes_v["out"] - 0.1
    assert lit.signal.currents_a["q2"] > dark.signal.currents_a["q2"]
    assert lit.replica.nodes_v["out"] == pytest.approx(dark.replica.nodes_v["out"], abs=2e-3)
    assert lit.offset_v < -0.1 and abs(dark.offset_v) < 1e-6


def test_a_replica_one_q1_unit_short_shifts_the_offset():
    clean = dc.solve(CORE, study_bias("tt"), "tt")
    faulted = dc.solve(CORE, study_bias("tt"), "tt", replica_units_q1=CORE.n1 - 1)
    # the faulted replica's Q1 units carry more current each, so V_IN falls and R_F carries less
    assert faulted.offset_v > 3e-3


def test_resistors_follow_the_corner():
    assert dc.resistor_at(2000.0, "tt") == pytest.approx(2000.0)
    assert dc.resistor_at(2000.0, "slow") > 2000.0 * 1.1
    assert dc.resistor_at(2000.0, "fast") < 2000.0 * 0.95
    with pytest.raises(dc.OperatingPointError):
        dc.resistor_at(-5.0, "tt")


def block_with(vce, power_w=0.012, replica_vce=None):
    def tia(values):
        point = dc.TiaPoint("tt", 2.5)
        point.vce_v = dict(values)
        point.currents_a = {"q1": 5e-4}
        return point
    return dc.OperatingPoint("tt", 2.5, tia(vce), tia(replica_vce or {"q1": 0.6}), None, power_w)


def test_limits_just_past_each_one_are_named():
    assert dc.violations(block_with({"q1": 0.4, "q4": 1.4}, 0.020)) == []
    assert dc.violations(block_with({"q1": 0.4, "q4": 1.401})) == ["tt: V_CE of q4 is 1.401 V, over 1.4 V"]
    assert dc.violations(block_with({"q1": 0.399, "q4": 1.2})) == ["tt: V_CE of q1 is 0.399 V, under 0.4 V"]
    assert dc.violations(block_with({"q1": 0.5, "q4": 1.2}, 0.02001)) == ["tt: power is 20.01 mW, over 20 mW"]
    assert dc.violations(block_with({"q1": 0.5}, replica_vce={"q4": 1.41})) == ["tt: V_CE of q4_ref is 1.410 V, over 1.4 V"]


def test_the_floor_holds_in_the_dark_only_and_bvceo_always():
    lit = block_with({"q1": -0.5, "q4": 1.2})
    assert dc.violations(lit, dark=False) == []
    assert dc.violations(lit) == ["tt: V_CE of q1 is -0.500 V, under 0.4 V"]
    assert dc.violations(block_with({"q1": -0.5, "q4": 1.41}), dark=False) == ["tt: V_CE of q4 is 1.410 V, over 1.4 V"]
    assert dc.violations(block_with({"q1": 0.6}, replica_vce={"q1": 0.39}), dark=False) == [
        "tt: V_CE of q1_ref is 0.390 V, under 0.4 V"]


def test_every_violation_is_listed_in_any_order():
    first = dc.violations(block_with({"q3": 1.5, "q4": 1.45, "q1": 0.3}))
    second = dc.violations(block_with({"q1": 0.3, "q4": 1.45, "q3": 1.5}))
    assert first == second and len(first) == 3


@pytest.mark.parametrize("vce, recorded", [(0.4, False), (0.399, True), (1.4, False), (1.401, True)])
def test_a_vce_just_outside_each_end_of_the_table_is_recorded(vce, recorded):
    devices = dc.Devices("tt")
    devices.vbe(1e-4, 1, vce)
    assert devices.edge_reads == ([vce] if recorded else [])


def test_an_operating_point_read_at_the_table_edge_is_named():
    # a larger V_B1 branch resistor raises V_IN, so Q1's V_CE falls under the table's 0.4 V at slow
    bias = study_bias("slow")
    high_b1 = dc.BiasPoint(**{**bias.__dict__, "r_b1_ohm": bias.r_b1_ohm * 1.5})
    point = dc.solve(CORE, high_b1, "slow")
    assert point.signal.vce_v["q1"] < 0.4
    assert any("outside the table's 0.4 to 1.4 V" in line for line in dc.violations(point))
    assert dc.solve(CORE, study_bias("tt"), "tt").signal.outside == []


@pytest.mark.parametrize("change, says", [
    ({"n1": 0}, "n1"), ({"n2": 2.5}, "n2"), ({"r_f_ohm": -10.0}, "r_f"), ({"r_c4_ohm": float("nan")}, "r_c4"),
])
def test_bad_sizes_are_refused(change, says):
    with pytest.raises(dc.OperatingPointError, match=says):
        dc.Core(**{**CORE.__dict__, **change})


def test_bad_light_and_a_starved_bias_fail():
    with pytest.raises(dc.OperatingPointError, match="input current"):
        dc.solve(CORE, study_bias("tt"), "tt", i_in_a=-1e-6)
    starved = dc.BiasPoint(i_ref1_a=1e-9, r_b1_ohm=7250.0, v_b3_v=1.8, i_tail_a=1e-3, i_block_a=0.5e-3)
    with pytest.raises(dc.OperatingPointError):
        dc.solve(CORE, starved, "tt")
