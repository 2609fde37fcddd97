import json
import math
from pathlib import Path

import pytest

from stagesizer import dc, kit, offset, predict
from stagesizer.topologies import cb_tia
from tests.topology.test_dc import STUDY, study_bias, study_core

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ["tt", "slow", "fast", "lowr", "highr", "hot_hv"]


def study_design():
    p = STUDY["params"]
    return cb_tia.Design(c_pd_f=0.3e-12, rate_bps=5e9, core=study_core(), c_peak_f=kit.cmim_capacitance_f(26, 26, "tt"),
                         c_c4_f=kit.cmim_capacitance_f(60, 60, "tt"), i_ref1_a=p["ic1"] / p["n1"], i_tail_a=p["itail"],
                         v_b3_v=p["vb3"])


def segmented_study_design():
    """The study's design as the loop would draw it: even unit counts and every resistor in its segments."""
    from dataclasses import replace
    design = study_design()
    core = replace(design.core, n1=6)
    return replace(design, core=replace(core, segments=dc.chosen_segments(core)), i_ref1_a=design.i_ref1_a * 5 / 6)


# the prediction against a second simulation: the study's ngspice runs of sizing NU4

@pytest.mark.parametrize("corner", CORNERS)
def test_cascade_against_the_studys_ac_and_noise_runs(corner):
    design = study_design()
    point = dc.solve(design.core, study_bias(corner), corner)
    figures = predict.figures(cb_tia.cascade_at(design, point.signal), 3.5e9)
    ac, noise = STUDY[f"ac_{corner}"], STUDY[f"noise_{corner}"]
    assert figures.tz_ohm == pytest.approx(ac["z10"], rel=0.03)
    assert figures.bw_hz == pytest.approx(ac["bw"], rel=0.05)
    assert figures.in_rms_a == pytest.approx(noise["inoise"], rel=0.05)
    # the prediction reads the peaking at fast about 0.15 dB higher than ngspice, never lower by more than 0.1 dB
    assert -0.1 < figures.peaking_db - 20 * math.log10(ac["pk"]) < 0.25


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_offset_budget_against_the_studys_40_samples(corner):
    # 40 samples leave about 11 % uncertainty on sigma
    design = study_design()
    parts = offset.budget(design.core, study_bias(corner), corner, dc.Devices(corner))
    assert offset.output_sigma_v(parts) == pytest.approx(STUDY[f"mc_{corner}"]["sigma"], rel=0.12)
    # Q1 and Q2 carry most of it, as the study's breakdown found
    assert parts["q1"] > parts["q2"] > max(value for name, value in parts.items() if name not in ("q1", "q2"))


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_fault_shift_against_the_studys_paired_samples(corner):
    design = study_design()
    shift = dc.solve(design.core, study_bias(corner), corner, replica_units_q1=design.core.n1 - 1).offset_v
    measured = STUDY[f"mcfault_{corner}"]["mean"] - STUDY[f"mc_{corner}"]["mean"]
    assert shift == pytest.approx(measured, rel=0.05)


# the loop's own rules

def test_allocation_by_hand_and_in_either_order():
    # a = (3, 2) mV, w = (1, 4) fF, room 1 mV^2: n_i = a_i (sum a_j sqrt w_j) / (room sqrt w_i) = 3 x 7 and 2 x 7 / 2
    counts = cb_tia.allocate({"q1": 3.0, "q2": 2.0}, {"q1": 1.0, "q2": 4.0}, 1.0, {"q1": 100, "q2": 100})
    assert counts == pytest.approx({"q1": 21.0, "q2": 7.0})
    again = cb_tia.allocate({"q2": 2.0, "q1": 3.0}, {"q2": 4.0, "q1": 1.0}, 1.0, {"q2": 100, "q1": 100})
    assert again == pytest.approx(counts)
    assert sum(a ** 2 / counts[name] for name, a in {"q1": 3.0, "q2": 2.0}.items()) == pytest.approx(1.0)


def test_a_count_held_at_its_most_leaves_the_rest_to_the_others():
    # q1 held at 10 takes 0.9 of the room; q2 then needs 4 / 0.1 = 40
    counts = cb_tia.allocate({"q1": 3.0, "q2": 2.0}, {"q1": 1.0, "q2": 4.0}, 1.0, {"q1": 10, "q2": 100})
    assert counts == pytest.approx({"q1": 10, "q2": 40.0})
    with pytest.raises(cb_tia.DesignError, match="offset budget"):
        cb_tia.allocate({"q1": 3.0, "q2": 2.0}, {"q1": 1.0, "q2": 4.0}, 1.0, {"q1": 9, "q2": 100})


def test_most_units_keeps_every_unit_above_its_ft_floor():
    table = dc.Devices("slow").table
    most = cb_tia.most_units(0.2e-3, 28e9, table, 0.9)
    assert table("ft_hz", 0.2e-3 / most, 0.9) >= 28e9 > table("ft_hz", 0.2e-3 / (most + 1), 0.9)
    assert cb_tia.most_units(20e-6, 200e9, table, 0.9) == 1


def test_rows_judge_each_sense():
    assert cb_tia.Row("gain", 1000.0, "min", "lowr", 1000.0).met
    assert not cb_tia.Row("gain", 1000.0, "min", "lowr", 999.9).met
    assert cb_tia.Row("noise", 800e-9, "max", "slow", 800e-9).met
    assert not cb_tia.Row("noise", 800e-9, "max", "slow", 800.1e-9).met


def test_cmim_sides_give_the_capacitance_asked_for():
    side, other = cb_tia.cmim_sides_um(1.0e-12)
    assert side == other
    assert kit.cmim_capacitance_f(side, side, "tt") == pytest.approx(1.0e-12, rel=2e-3)
    with pytest.raises(cb_tia.DesignError):
        cb_tia.cmim_sides_um(-1e-12)


def test_bias_currents_follow_the_sheet_alone():
    # wcs sheet is 286 ohm against 260 at typical, whatever the temperature
    assert cb_tia.bias_scale("slow") == pytest.approx(260 / 286, rel=1e-3)
    assert cb_tia.bias_scale("cold_lv") == pytest.approx(cb_tia.bias_scale("slow"))
    assert cb_tia.bias_scale("hot_hv") == pytest.approx(260 / 234, rel=1e-3)


# the specification's rows from the locked table

def test_the_loop_sizes_to_the_rows_of_the_locked_table():
    targets = cb_tia.targets_from_limits(ROOT)
    assert (targets.z_min_ohm, targets.noise_max_a, targets.peaking_max_db, targets.power_max_w,
            targets.offset_max_v, targets.vce_max_v) == (1000.0, 800e-9, 1.0, 0.020, 0.010, 1.4)


def limits_copy(folder, old=None, new=None):
    (folder / "signoff").mkdir(parents=True)
    text = (ROOT / "signoff" / "tia_pair.limits.toml").read_text()
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    (folder / "signoff" / "tia_pair.limits.toml").write_text(text)
    return folder


def test_a_changed_limit_reaches_the_loop(tmp_path, monkeypatch):
    # the gain row raised to 1100 ohm in a copy: the loop's first pass sees it, and stops there on purpose
    from stagesizer import loop
    root = limits_copy(tmp_path, 'name = "gain"\nfigure = "ac.tz_ohm"\nmin = 1000', 'name = "gain"\nfigure = "ac.tz_ohm"\nmin = 1100')
    (root / "tables").symlink_to(ROOT / "tables")
    seen = []

    def first_pass(topology, design, voltages, targets, *arguments, **keywords):
        seen.append(targets)
        raise loop.LoopError("stopped by the test after its first pass")
    monkeypatch.setattr(loop, "run", first_pass)
    with pytest.raises(cb_tia.DesignError, match="stopped by the test"):
        cb_tia.size(0.3e-12, 5e9, root=root, progress=lambda line: None)
    assert seen and all(targets.z_min_ohm == 1100.0 for targets in seen)


@pytest.mark.parametrize("old, new, says", [
    ("max = 800e-9", "max = true", "the row noise has no max bound"),
    ('name = "vce"\nfigure = "op.vce_max_v"\nmax = 1.4', 'name = "vce"\nfigure = "op.vce_max_v"', "the row vce has no max"),
    ("[[spec]]\nname = \"gain\"", "[[spec]\nname = \"gain\"", "not TOML"),
])
def test_a_garbled_or_incomplete_limits_table_is_refused(tmp_path, old, new, says):
    with pytest.raises(cb_tia.DesignError, match=says):
        cb_tia.targets_from_limits(limits_copy(tmp_path, old, new))


def test_a_missing_limits_table_is_refused(tmp_path):
    with pytest.raises(cb_tia.DesignError, match="cannot read the limits"):
        cb_tia.targets_from_limits(tmp_path)


# segments and even unit counts

@pytest.mark.parametrize("wanted, units", [(0.3, 2), (2.0, 2), (2.01, 4), (3.0, 4), (4.0, 4), (6.7, 8), (7.0, 8)])
def test_every_matched_device_takes_the_least_even_count_at_or_above_its_rule(wanted, units):
    assert cb_tia.even_units(wanted) == units


def test_the_loop_proposes_even_counts_for_every_matched_device():
    design, voltages = cb_tia.start(0.3e-12, 5e9)
    proposed, _, reasons = cb_tia.iterate(design, voltages, cb_tia.targets_from_limits(ROOT))
    counts = [getattr(proposed.core, name) for name in ("n1", "n2", "n3", "n4")]
    assert all(count >= 2 and count % 2 == 0 for count in counts), counts
    assert "even count" in reasons["n1"].rule and "even count" in reasons["n3"].rule
    assert proposed.core.segments == dc.chosen_segments(proposed.core)


def test_a_resistor_in_segments_is_its_value_at_tt_and_moves_by_its_heads_elsewhere():
    # R_F of 1966 ohm at 3 um in two series segments of 11.1155 um: each 983 ohm with its own two heads, the
    # length drawn on the 5 nm grid
    split = dc.Segments(2, "series")
    assert dc.rppd_length_um(1965.68 / 2, 3.0) == pytest.approx(11.1155, abs=1e-4)
    assert dc.segment_um(1965.68, 3.0, split) == (3.0, 11.115)
    # at tt the resistor is that of its drawn segments, which the grid moves by at most half a step of 11.1 um
    drawn = 2 * kit.rppd_resistance_ohm(3.0, 11.115, "tt")
    assert dc.segmented_at(1965.68, "tt", 3.0, split) == pytest.approx(drawn, rel=1e-12)
    assert dc.segmented_at(1965.68, "tt", 3.0, split) == pytest.approx(1965.68, rel=0.0025 / 11.1155)
    # the heads fall with temperature where the body rises, so four heads read less than two at 125 C
    assert dc.segmented_at(1965.68, "hot_hv", 3.0, split) < dc.resistor_at(1965.68, "hot_hv", 3.0)
    # two parallel halves of R_E2 keep its heads' share: 2 x 156 ohm at 5 um
    halves = dc.Segments(2, "parallel")
    assert dc.segment_um(78.143, 10.0, halves)[0] == 5.0
    assert dc.segmented_at(78.143, "hot_hv", 10.0, halves) == pytest.approx(dc.resistor_at(78.143, "hot_hv", 10.0),
                                                                            rel=2e-3)


@pytest.mark.parametrize("r_ohm, w_um, split", [
    # R_F: series halves of 11.1 um, longer than their 3 um
    (1965.68, 3.0, dc.Segments(2, "series")),
    # R_L1: 196.6 um at 0.5 um takes four segments of 49.0 um, since two would be 98.3 um
    (100e3, 0.5, dc.Segments(4, "series")),
    # R_S: 66.2 um at 10 um, two of 32.9 um
    (1725.09, 10.0, dc.Segments(2, "series")),
    # R_L2 and R_E2: series halves of 7.0 and 1.2 um would be shorter than their 10 um, so two of 5 um side by side
    (375.509, 10.0, dc.Segments(2, "parallel")),
    (78.143, 10.0, dc.Segments(2, "parallel")),
])
def test_long_resistors_go_in_series_segments_and_short_ones_in_parallel(r_ohm, w_um, split):
    assert dc.segments_for(r_ohm, w_um) == split


def test_the_segment_rule_at_its_edges():
    # the series halves as long as their width: series; a hair shorter: parallel
    square = 2 * kit.rppd_resistance_ohm(10.0, 10.0)
    assert dc.segments_for(square, 10.0) == dc.Segments(2, "series")
    assert dc.segments_for(square * 0.999, 10.0) == dc.Segments(2, "parallel")
    # the longest segment a row takes: two of exactly 50 um, and just over that four
    two = 2 * kit.rppd_resistance_ohm(1.0, dc.SEGMENT_LONGEST_UM)
    assert dc.segments_for(two, 1.0) == dc.Segments(2, "series")
    assert dc.segments_for(two * 1.001, 1.0) == dc.Segments(4, "series")


def test_a_resistor_that_no_segments_can_draw_is_refused():
    # 0.5 um wide and short: halves too short and no room to split the width
    with pytest.raises(dc.OperatingPointError, match="under the least width or length"):
        dc.segments_for(kit.rppd_resistance_ohm(0.5, 0.4), 0.5)
    with pytest.raises(dc.OperatingPointError, match="segments are connected in series or in parallel"):
        dc.Segments(2, "ladder")
    with pytest.raises(dc.OperatingPointError, match="whole number of segments"):
        dc.Segments(0)


def test_series_segments_put_a_share_of_the_body_on_each_link():
    design = segmented_study_design()
    parasitics, chains = cb_tia.resistor_parasitics(design.core)
    one_body, _ = cb_tia.resistor_parasitics(study_design().core)
    width, length = design.core.segment_um("r_f")
    per_terminal = kit.rppd_terminal_capacitance_f(width, length)
    assert chains["r_f"] == (2, pytest.approx(2 * per_terminal))
    assert "r_e2" not in chains and "r_l2" not in chains
    # R_F's ends each carry one segment's terminal, under the single body's
    assert per_terminal < one_body["out"]
    assert parasitics["out"] == pytest.approx(per_terminal)


def test_the_prediction_of_segments_against_ngspice_on_the_segmented_schematic_at_slow_and_fast(tmp_path):
    import shutil
    from stagesizer import verify
    design = segmented_study_design()
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    points = [("slow", 0.0), ("fast", 0.0)]
    read = verify.Extraction(ROOT, tmp_path, progress=lambda line: None).responses(design, points)
    for corner, _ in points:
        found = cb_tia.evaluate(design, corner, light=False)
        assert found.bw_hz == pytest.approx(read[(corner, 0.0)]["bw_hz"], rel=0.05), corner
        assert found.peaking_db == pytest.approx(read[(corner, 0.0)]["peaking_db"], abs=0.3), corner
