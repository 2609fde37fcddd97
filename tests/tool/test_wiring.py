import math
import re
import shutil
from pathlib import Path

import numpy
import pytest

from stagesizer import crossings, spice, wiring

ROOT = Path(__file__).resolve().parents[2]
FEMTO = 1e-15
MEGA = 1e6
MILLI_DB = 1e-3


def bench():
    return (ROOT / wiring.DECK).read_text()


# budget arithmetic
def test_a_sensitivity_is_the_bandwidth_lost_or_the_peaking_gained_per_farad():
    assert wiring.sensitivity_hz_per_f(3.9e9, 3.4e9, 5 * FEMTO) == pytest.approx(100 * MEGA / FEMTO)
    assert wiring.sensitivity_hz_per_f(3.9e9, 4.0e9, 5 * FEMTO) < 0
    assert wiring.peaking_sensitivity_db_per_f(0.78, 0.98, 5 * FEMTO) == pytest.approx(40 * MILLI_DB / FEMTO)
    assert wiring.peaking_sensitivity_db_per_f(0.78, 0.58, 5 * FEMTO) < 0
    for function in (wiring.sensitivity_hz_per_f, wiring.peaking_sensitivity_db_per_f):
        with pytest.raises(wiring.WiringError, match="no sensitivity"):
            function(1.0, 0.5, 0.0)


@pytest.mark.parametrize("measured", [[90e21, 80e21, 98e21], [98e21, 90e21, 80e21], [80e21, 98e21, 90e21]])
def test_the_greatest_sensitivity_gives_the_least_budget_in_any_order(measured):
    assert wiring.worst_sensitivity(measured) == 98e21
    found = wiring.budgets(360 * MEGA, {("signal", net): measured for net in wiring.MARGIN_NETS}, 0.2,
                           {net: [-1e12] for net in wiring.MARGIN_NETS}, LOADS)
    assert found[("signal", "x")].farads == pytest.approx(120 * MEGA / 98e21)


@pytest.mark.parametrize("measured", [[], [90e21, math.nan], [math.inf]])
def test_sensitivities_that_cannot_set_a_budget_fail(measured):
    with pytest.raises(wiring.WiringError):
        wiring.worst_sensitivity(measured)


def test_a_budget_is_a_third_of_the_margin_over_the_sensitivity():
    assert wiring.margin_hz(3.9e9, 3.5e9) == pytest.approx(400 * MEGA)
    assert wiring.peaking_margin_db(0.783, 1.0) == pytest.approx(0.217)
    assert wiring.margin_budget_f(360 * MEGA, 90 * MEGA / FEMTO) == pytest.approx(4 / 3 * FEMTO)
    assert wiring.margin_budget_f(0.18, 30 * MILLI_DB / FEMTO) == pytest.approx(2 * FEMTO)


def test_no_margin_allows_no_capacitance_and_a_row_moved_away_from_its_limit_is_not_bound():
    assert wiring.margin_budget_f(0.0, 90e21) == 0.0
    assert wiring.margin_budget_f(-1.0, 90e21) == 0.0
    assert wiring.margin_budget_f(360 * MEGA, -14e21) == math.inf
    assert wiring.margin_budget_f(360 * MEGA, 0.0) == math.inf
    with pytest.raises(wiring.WiringError):
        wiring.margin_budget_f(math.nan, 90e21)


def test_the_output_budget_is_a_tenth_of_the_load():
    assert wiring.load_budget_f(1e-12) == pytest.approx(100 * FEMTO)
    for load in (0.0, -1e-12, math.nan):
        with pytest.raises(wiring.WiringError):
            wiring.load_budget_f(load)


@pytest.mark.parametrize("signal, replica, met", [(100.0, 95.0, True), (95.0, 100.0, True), (100.0, 94.9, False),
                                                  (94.9, 100.0, False), (0.0, 0.0, True)])
def test_a_signal_net_and_its_replica_net_match_within_five_percent(signal, replica, met):
    assert wiring.matched(signal * FEMTO, replica * FEMTO) is met


def test_one_pole_gives_the_nets_own_capacitance():
    # 40 fF of its own: 10 fF more takes 4 GHz to 3.2 GHz
    assert wiring.one_pole_capacitance_f(4e9, 3.2e9, 10 * FEMTO) == pytest.approx(40 * FEMTO)
    for loaded in (4e9, 4.1e9):
        with pytest.raises(wiring.WiringError, match="fits no pole"):
            wiring.one_pole_capacitance_f(4e9, loaded, 10 * FEMTO)


# made-up sensitivities in the shape of the measured ones: X lowers the bandwidth and the peaking, Y raises both
SENSITIVITIES = {("signal", "x"): [98e21, 90e21, 81e21], ("signal", "y"): [-16e21, -14e21, -12e21],
                 ("signal", "in"): [16e21, 16.4e21, 16.5e21]}
PEAKING = {"x": [-228e12, -150e12, -75e12], "y": [42e12, 38e12, 34e12], "in": [-19e12, -19e12, -19e12]}
LOADS = {"signal": 1e-12, "replica": 1e-12}


def made_up_budgets():
    return wiring.budgets(363 * MEGA, SENSITIVITIES, 0.217, PEAKING, LOADS)


def test_budgets_from_made_up_sensitivities():
    found = made_up_budgets()
    assert found[("signal", "x")].farads == pytest.approx(121 * MEGA / 98e21)
    assert found[("signal", "x")].rule == wiring.BANDWIDTH_RULE
    assert found[("replica", "x")].farads == found[("signal", "x")].farads
    assert found[("signal", "in")].farads == pytest.approx(121 * MEGA / 16.5e21)
    assert found[("signal", "y")].farads == pytest.approx(0.217 / 3 / 42e12)
    assert found[("signal", "y")].rule == wiring.PEAKING_RULE
    assert found[("signal", "out")].farads == found[("replica", "out")].farads == pytest.approx(100 * FEMTO)
    assert found[("signal", "e2")].farads is None and found[("replica", "c4")].farads is None


@pytest.mark.parametrize("bandwidth, peaking, budget, rule", [
    (90e21, 30e12, 4 / 3 * FEMTO, wiring.BANDWIDTH_RULE),
    (45e21, 45e12, 4 / 3 * FEMTO, wiring.PEAKING_RULE)])
def test_the_lesser_of_the_two_budgets_holds_whichever_row_sets_it(bandwidth, peaking, budget, rule):
    found = wiring.budgets(360 * MEGA, {("signal", net): [bandwidth] for net in wiring.MARGIN_NETS}, 0.18,
                           {net: [peaking] for net in wiring.MARGIN_NETS}, LOADS)
    assert found[("signal", "y")].farads == pytest.approx(budget)
    assert found[("signal", "y")].rule == rule


def test_a_net_that_moves_neither_row_towards_its_limit_is_not_bound():
    found = wiring.budgets(360 * MEGA, {("signal", net): [-1e21] for net in wiring.MARGIN_NETS}, 0.18,
                           {net: [-1e12] for net in wiring.MARGIN_NETS}, LOADS)
    assert found[("signal", "in")].farads == math.inf and found[("signal", "in")].rule.startswith("neither")


def test_budgets_with_an_input_missing_fail():
    with pytest.raises(wiring.WiringError, match="no bandwidth sensitivity of the signal net IN"):
        wiring.budgets(363 * MEGA, {key: value for key, value in SENSITIVITIES.items() if key[1] != "in"}, 0.217,
                       PEAKING, LOADS)
    with pytest.raises(wiring.WiringError, match="no peaking sensitivity of the signal net Y"):
        wiring.budgets(363 * MEGA, SENSITIVITIES, 0.217, {net: value for net, value in PEAKING.items() if net != "y"},
                       LOADS)
    with pytest.raises(wiring.WiringError, match="no output load of the replica TIA"):
        wiring.budgets(363 * MEGA, SENSITIVITIES, 0.217, PEAKING, {"signal": 1e-12})


def wiring_at(**changes):
    """1 fF on every net of both TIAs, with changes such as signal_x=2e-15."""
    found = {(tia, net): 1 * FEMTO for tia in wiring.CELLS for net in wiring.NETS}
    for key, value in changes.items():
        tia, net = key.split("_")
        found[(tia, net)] = value
    return found


@pytest.mark.parametrize("net", ["x", "y", "in", "out"])
def test_just_past_each_budget_and_on_it(net):
    found = made_up_budgets()
    budget = found[("signal", net)].farads
    assert wiring.judge(wiring_at(**{f"signal_{net}": budget, f"replica_{net}": budget}), found) == []
    over = budget * (1 + 1e-9)
    misses = wiring.judge(wiring_at(**{f"signal_{net}": over, f"replica_{net}": over}), found)
    assert len(misses) == 2 and all("over its budget" in miss for miss in misses)


@pytest.mark.parametrize("signal, replica", [(1.0, 0.949), (0.949, 1.0)])
def test_a_pair_just_past_five_percent_misses_in_either_order(signal, replica):
    misses = wiring.judge(wiring_at(signal_c2=signal * FEMTO, replica_c2=replica * FEMTO), made_up_budgets())
    assert len(misses) == 1 and misses[0].startswith("c2: signal")


@pytest.mark.parametrize("value", [None, math.nan, -1e-15])
def test_a_missing_or_garbled_wiring_figure_fails(value):
    found = wiring_at()
    if value is None:
        del found[("replica", "y")]
    else:
        found[("replica", "y")] = value
    with pytest.raises(wiring.WiringError, match="Y of the replica TIA"):
        wiring.judge(found, made_up_budgets())


# the runs with the budgets added
def made_up_study():
    """A study in the shape of the measured one, every run on its straight line."""
    study = wiring.Study(3.5e9, 1.0, dict(LOADS), reference_hz={"signal": 3.864e9, "replica": 6.9e9},
                         crosstalk_hz=3.864e9, reference_peaking_db=0.783)
    for tia in wiring.CELLS:
        for net in wiring.NETS:
            for added in wiring.ADDED_F:
                slope = SENSITIVITIES.get((tia, net), [1e21])[0]
                study.bandwidth_hz[(tia, net, added)] = study.reference_hz[tia] - slope * added
    for net in wiring.NETS:
        for added in wiring.ADDED_F:
            study.peaking_db[(net, added)] = 0.783 + PEAKING.get(net, [0.0])[0] * added
    study.budgets = wiring.budgets(study.margin_hz, study.sensitivities(), study.peaking_margin_db,
                                   study.peaking_sensitivities(), study.loads_f)
    for label, capacitors in wiring.applied_sets(study):
        bandwidth = study.reference_hz["signal"] - sum(SENSITIVITIES[("signal", net)][0] * value
                                                       for net, value in capacitors.items() if net != "out")
        peaking = study.reference_peaking_db + sum(PEAKING[net][0] * value for net, value in capacitors.items()
                                                   if net != "out")
        study.applied[label] = (bandwidth, peaking)
    return study


def test_the_sets_of_budgets_applied():
    labels = [label for label, _ in wiring.applied_sets(made_up_study())]
    assert labels == ["X at its budget", "Y at its budget", "IN at its budget", "OUT at its budget",
                      "X, Y and IN at their budgets", "X, Y, IN and OUT at their budgets"]


def test_the_nets_that_raise_the_peaking_are_applied_without_those_that_lower_it():
    study = made_up_study()
    for added in wiring.ADDED_F:
        study.peaking_db[("out", added)] = study.reference_peaking_db + 2e12 * added
    sets = dict(wiring.applied_sets(study))
    assert set(sets["Y and OUT at their budgets"]) == {"y", "out"}
    assert len(sets) == 7


def test_budgets_on_their_straight_lines_miss_nothing():
    assert wiring.applied_misses(made_up_study()) == []


@pytest.mark.parametrize("label, bandwidth_change, peaking_change, expected", [
    ("X at its budget", -(1 + 1e-6), 0.0, "X at its budget: the bandwidth falls by"),
    ("Y at its budget", 0.0, 1 + 1e-6, "Y at its budget: the peaking rises by"),
    ("X, Y and IN at their budgets", -(1 + 1e-6) * 3, 0.0, "the bandwidth at slow is"),
    ("X, Y, IN and OUT at their budgets", 0.0, (1 + 1e-6) * 3, "the peaking at fast is")])
def test_a_run_just_past_its_share_or_its_row_misses(label, bandwidth_change, peaking_change, expected):
    """The changes are in thirds of each margin, from the reference."""
    study = made_up_study()
    study.applied[label] = (study.reference_hz["signal"] + bandwidth_change * study.margin_hz / 3,
                            study.reference_peaking_db + peaking_change * study.peaking_margin_db / 3)
    misses = wiring.applied_misses(study)
    assert len(misses) == 1 and misses[0].startswith(label) and expected in misses[0]
    inside = (1 - 1e-6) / (1 + 1e-6)
    study.applied[label] = (study.reference_hz["signal"] + bandwidth_change * inside * study.margin_hz / 3,
                            study.reference_peaking_db + peaking_change * inside * study.peaking_margin_db / 3)
    assert wiring.applied_misses(study) == []


@pytest.mark.parametrize("bandwidth_over, peaking_over, factor", [
    (1.0, 1.0, None), (1.000001, 1.0, 1 / 1.000001), (1.0, 1.000001, 1 / 1.000001),
    (1.2, 1.1, 1 / 1.2), (1.1, 1.2, 1 / 1.2)])
def test_a_net_alone_over_its_share_is_scaled_by_the_row_further_over(bandwidth_over, peaking_over, factor):
    """The costs are in thirds of each margin; Y's run raises the bandwidth in the measured study, so here it is
    made to lower it."""
    study = made_up_study()
    study.applied["Y at its budget"] = (study.reference_hz["signal"] - bandwidth_over * study.margin_hz / 3,
                                        study.reference_peaking_db + peaking_over * study.peaking_margin_db / 3)
    found = wiring.over_share_factors(study)
    assert found == ({} if factor is None else {"y": pytest.approx(factor, rel=1e-9)})


def test_a_scaled_budget_names_its_scaling_and_keeps_the_pair_equal():
    found = made_up_budgets()
    before = found[("signal", "y")].farads
    wiring.scale_budget(found, "y", 0.95)
    wiring.scale_budget(found, "y", 0.9)
    assert found[("signal", "y")].farads == found[("replica", "y")].farads == pytest.approx(0.855 * before)
    assert found[("signal", "y")].reason == f"{wiring.PEAKING_RULE}, times 0.855 after its own runs"
    assert found[("signal", "x")].reason == wiring.BANDWIDTH_RULE
    for factor in (0.0, 1.0, 1.05, math.nan):
        with pytest.raises(wiring.WiringError, match="scaled down"):
            wiring.scale_budget(made_up_budgets(), "y", factor)


BANDWIDTH_SLOPES = {"x": 98e21, "y": -16e21, "in": 16.5e21}
PEAKING_SLOPES = {"x": -20e12, "y": 42e12, "in": -19e12}


def made_up_runs(steep_y):
    """A stand-in for the batch of runs, each on straight lines in the added capacitances, except that Y raises the
    peaking by steep_y(C) instead of 42 mdB per fF where that gives a number."""
    def run(decks, folder, workers):
        results = {}
        for name, text in decks.items():
            added = {net: float(value) for net, value in re.findall(r"^Cwire_(\w+) \w+ vss (\S+)$", text, re.M)}
            if "\n.temp 125\n" in text:
                figures = {"bw_hz": 3.864e9 - sum(BANDWIDTH_SLOPES.get(net, 0.0) * value
                                                  for net, value in added.items())}
            else:
                assert "\n.temp -40\n" in text
                rise = {net: PEAKING_SLOPES.get(net, 0.0) * value for net, value in added.items()}
                if "y" in added and steep_y(added["y"]) is not None:
                    rise["y"] = steep_y(added["y"])
                figures = {"peaking_db": 0.783 + sum(rise.values())}
            results[name] = spice.Result(name, figures)
        return results
    return run


def test_a_budget_over_its_share_is_scaled_until_it_holds(monkeypatch, tmp_path):
    # between the runs at 1 and 5 fF Y is steeper than either shows
    monkeypatch.setattr(wiring, "_run", made_up_runs(lambda added: 46e12 * added if 1.2e-15 < added < 3e-15 else None))
    study = wiring.measure(bench(), 3.5e9, 1.0, tmp_path)
    budget = study.budgets[("signal", "y")]
    assert budget.farads == pytest.approx(0.217 / 3 / 46e12) and budget.scaled == pytest.approx(42 / 46)
    assert study.budgets[("replica", "y")].farads == budget.farads
    assert wiring.applied_misses(study) == []


def test_a_budget_that_scaling_cannot_mend_stays_listed(monkeypatch, tmp_path):
    monkeypatch.setattr(wiring, "_run", made_up_runs(lambda added: 0.08 if 0.1e-15 < added < 3e-15 else None))
    study = wiring.measure(bench(), 3.5e9, 1.0, tmp_path)
    assert study.budgets[("signal", "y")].scaled == pytest.approx((0.217 / 3 / 0.08) ** wiring.CORRECTIONS)
    misses = wiring.applied_misses(study)
    assert len(misses) == 1 and misses[0].startswith("Y at its budget: the peaking rises by 0.080 dB")


def test_a_missing_run_with_the_budgets_fails():
    study = made_up_study()
    del study.applied["Y at its budget"]
    for check in (wiring.applied_misses, wiring.over_share_factors):
        with pytest.raises(wiring.WiringError, match="no run with Y at its budget"):
            check(study)


def test_the_report_of_a_made_up_study():
    study = made_up_study()
    text = wiring.report(study, "python -m stagesizer.wiring", "abc1234")
    assert "working tree at abc1234" in text
    assert ("| X | signal | 98.0 | 98.0 | 98.0 | -228, -228, -228 | 1.24 | a third of the bandwidth margin at slow |"
            in text)
    assert "| Y | signal | -16.0 | -16.0 | -16.0 | 42, 42, 42 | 1.72 | a third of the peaking margin at fast |" in text
    assert "| c4 | signal | 1.0 | 1.0 | 1.0 | 0, 0, 0 | none | none set |" in text
    assert "| OUTREF | replica | 1.0 | 1.0 | 1.0 |  | 100.00 | a tenth of the load |" in text
    assert "| Y | 0.825 | 0.993 | 1.203 | 5 |" in text and "| X | 0.555 | -0.357 | -1.497 | does not rise |" in text
    assert "unchanged to within 0.5 MHz" in text and "every set keeps the bandwidth" in text
    assert "2.11%. The X runs therefore do not behave as one pole at X." in text


def test_the_one_pole_sentence_says_whether_the_runs_fit():
    study = made_up_study()
    for added in wiring.ADDED_F:
        study.bandwidth_hz[("signal", "x", added)] = study.reference_hz["signal"] * 38 * FEMTO / (38 * FEMTO + added)
    text = wiring.report(study, "python -m stagesizer.wiring", "abc1234")
    assert "gives C = 38.0 fF of the net's own, which predicts the other runs within 0.00%" in text
    assert "X therefore behaves as one pole" in text
    for added in wiring.ADDED_F:
        study.bandwidth_hz[("signal", "x", added)] = study.reference_hz["signal"] + 1e21 * added
    assert "The X runs fit no pole at X" in wiring.report(study, "python -m stagesizer.wiring", "abc1234")


def test_the_report_lists_the_misses_of_the_budgets_applied():
    study = made_up_study()
    study.applied["X at its budget"] = (3.0e9, 0.783)
    text = wiring.report(study, "python -m stagesizer.wiring", "abc1234")
    assert "These runs miss:" in text and "- X at its budget: the bandwidth at slow is 3 GHz, under 3.5 GHz" in text


# decks
def block(text, cell):
    return wiring._subcircuit(text, cell).group(0)


def test_a_capacitor_goes_into_the_named_cell_only():
    text = wiring.loaded(bench(), "replica", "x", 5 * FEMTO)
    assert "Cwire_x x vss 5e-15" in block(text, "tia_replica")
    assert "Cwire" not in block(text, "tia_core")
    assert "Cwire_out out vss 1e-13" in block(wiring.loaded(bench(), "signal", "out", 100 * FEMTO), "tia_core")
    with pytest.raises(wiring.WiringError, match="tia_core has no net q9"):
        wiring.loaded(bench(), "signal", "q9", 5 * FEMTO)
    with pytest.raises(wiring.WiringError, match="0 subcircuits tia_core"):
        wiring.loaded(bench().replace(".subckt tia_core", ".subckt tia_kern"), "signal", "x", 5 * FEMTO)


def test_every_net_of_the_plan_is_in_both_cells():
    for cell in wiring.CELLS.values():
        assert set(wiring.NETS) <= wiring.cell_nets(bench(), cell)


def test_the_replica_bench_drives_the_replica_and_reads_outref():
    text = wiring.replica_driven(bench())
    assert "Iin 0 in dc {iin} ac 0" in text and "let z = abs(v(outref))" in text
    assert "Iwire_test vss in dc 0 ac 1" in block(text, "tia_replica")
    with pytest.raises(wiring.WiringError, match="Iin"):
        wiring.replica_driven(bench().replace("Iin 0 in", "Iin 0 in2"))
    with pytest.raises(wiring.WiringError, match="let z"):
        wiring.replica_driven(bench().replace("let z = abs(v(out))", "let z = abs(v(out))\nlet z = abs(v(out))"))


def test_the_loads_are_read_from_the_deck_and_a_missing_or_garbled_one_fails():
    assert wiring.loads_f(bench()) == pytest.approx({"signal": 1e-12, "replica": 1e-12})
    with pytest.raises(wiring.WiringError, match="Cout"):
        wiring.loads_f(bench().replace("Cout out 0 1p", "Cout out 0 1q"))
    with pytest.raises(wiring.WiringError, match="0 capacitors Cout from out"):
        wiring.loads_f(bench().replace("Cout out 0 1p", "Cload out 0 1p"))
    with pytest.raises(wiring.WiringError, match="0 capacitors Coutref"):
        wiring.loads_f(bench().replace("Coutref outref 0 1p", "Cloadref outref 0 1p"))


def test_the_rows_come_from_the_signoff_configuration(tmp_path):
    assert wiring.rows(ROOT) == (3.5e9, 1.0)
    with pytest.raises(crossings.CrossingError):
        wiring.rows(tmp_path)


# runs
RC_CELLS = """
.subckt tia_pair VDD VSS IN OUT OUTREF
xsig VDD VSS IN OUT tia_core
xref VDD VSS OUTREF tia_replica
.ends
.subckt tia_core VDD VSS IN OUT
Rin IN VSS 1
Gx VSS x IN VSS 1
Rx x VSS 1k
Cx x VSS 100f
Eout OUT VSS x VSS 1
.ends
.subckt tia_replica VDD VSS OUT
Rin in VSS 1
Gx VSS x in VSS 1
Rx x VSS 1k
Cx x VSS 100f
Eout OUT VSS x VSS 1
.ends
.end
"""


def rc_bench(cells=RC_CELLS):
    """The ac bench's own sources, loads and measurement around a made-up pair whose X is one RC pole."""
    text = bench()
    return text[:text.index("\n.subckt tia_pair")] + cells


def narrow(text, folder, **options):
    return wiring.measure(text, 3.5e9, 1.0, folder, **{"tias": ("signal",), "nets": ("x",), "peaking": False,
                                                       **options})


def test_one_rc_pole_gives_the_hand_sensitivity(tmp_path):
    study = narrow(rc_bench(), tmp_path, tias=tuple(wiring.CELLS))
    for tia in wiring.CELLS:
        for added, found in zip(wiring.ADDED_F, study.sensitivities()[(tia, "x")]):
            hand = (1 / (2 * math.pi * 1e3 * 100 * FEMTO) - 1 / (2 * math.pi * 1e3 * (100 * FEMTO + added))) / added
            assert found == pytest.approx(hand, rel=0.02)


def test_a_run_that_fails_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        narrow(rc_bench(RC_CELLS.replace("xref VDD VSS OUTREF tia_replica", "xref VDD VSS OUTREF tia_nothing")),
               tmp_path)
    with pytest.raises(spice.SpiceError, match="bw_hz"):
        narrow(rc_bench(RC_CELLS.replace("Cx x VSS 100f", "Cx x VSS 1a")), tmp_path)


def test_a_run_that_prints_no_bandwidth_raises(tmp_path):
    text = rc_bench().replace("meas ac bw_hz when", "meas ac edge_hz when")
    with pytest.raises(wiring.WiringError, match="printed no bw_hz"):
        narrow(text, tmp_path)


@pytest.fixture(scope="module")
def x_study(tmp_path_factory):
    return narrow(bench(), tmp_path_factory.mktemp("x_study"))


def test_the_x_net_shift_grows_with_the_capacitance_at_slow(x_study):
    shifts = {added: x_study.reference_hz["signal"] - x_study.bandwidth_hz[("signal", "x", added)]
              for added in wiring.ADDED_F}
    assert all(shift > 0 for shift in shifts.values())
    # twice and five times the capacitance give near twice and five times the shift: a factor of 2 off fails
    one, five, ten = (shifts[added] for added in wiring.ADDED_F)
    ratio = 2 ** 0.5
    assert 2 / ratio < ten / five < 2 * ratio
    assert 5 / ratio < five / one < 5 * ratio


def bandwidth_from_trace(path):
    """The first frequency 3 dB under |Z_T| at 10 MHz, interpolated in log frequency between two points."""
    frequency, magnitude = numpy.loadtxt(path, unpack=True)
    low = numpy.interp(7.0, numpy.log10(frequency), magnitude)
    edge = low / math.sqrt(2)
    below = numpy.nonzero((frequency > 1e7) & (magnitude < edge))[0][0]
    logs = numpy.interp(edge, [magnitude[below], magnitude[below - 1]],
                        [math.log10(frequency[below]), math.log10(frequency[below - 1])])
    return 10 ** logs


def test_ten_femtofarads_at_x_in_an_edited_bench_agree_with_the_study(x_study, tmp_path):
    """The bench edited in the test itself: the slow corner's libraries, supply and temperature of the specification's
    corner table, a capacitor written into tia_core after Q1's first unit, and the response read from a trace
    with its own -3 dB reading, so that neither wiring.loaded, crossings.deck_at nor the bench's meas is used."""
    text = bench()
    for typical, slow in (("mos_tt", "mos_ss"), ("hbt_typ", "hbt_wcs"), ("res_typ", "res_wcs"), ("cap_typ", "cap_wcs"),
                          (".param vdd=2.5", ".param vdd=2.375"), (".options temp=27", ".temp 125"),
                          ("let z = abs(v(out))", "let z = abs(v(out))\nwrdata z.txt z")):
        assert text.count(typical) == 1
        text = text.replace(typical, slow)
    unit = "XQ1_0 x VB1 IN VSS npn13G2 Nx=1"
    assert text.count(unit) == 1
    decks = [spice.Deck("hand_none", text), spice.Deck("hand_x_10ff", text.replace(unit, f"{unit}\nChand x VSS 10f"))]
    spice.run_all(decks, tmp_path, workers=2)
    reference, loaded = (bandwidth_from_trace(tmp_path / deck.name / "z.txt") for deck in decks)

    assert reference == pytest.approx(x_study.reference_hz["signal"], rel=0.002)
    edited = reference - loaded
    by_study = x_study.reference_hz["signal"] - x_study.bandwidth_hz[("signal", "x", 10e-15)]
    assert edited == pytest.approx(by_study, rel=0.02)


def test_the_command_fails_without_the_bench(tmp_path, capsys):
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    assert wiring.main(["--root", str(tmp_path)]) == 2
    assert "tia_pair_ac.spice" in capsys.readouterr().err


# the wiring of an extraction, per net

SMALL = Path(__file__).resolve().parents[2] / "tests" / "cases" / "wiring" / "extracted_small.spice"


def test_the_extracted_wiring_of_each_net_is_its_hand_count():
    found = wiring.extracted_wiring_f(SMALL.read_text())
    # X: 5 fF to VSS, 2 fF to Y on another node of X, 0.5 fF to a net of no TIA; Y: 6 fF and the same 2 fF
    assert found[("signal", "x")] == pytest.approx(7.5e-15, rel=1e-12)
    assert found[("signal", "y")] == pytest.approx(8e-15, rel=1e-12)
    assert found[("signal", "in")] == pytest.approx(1e-15, rel=1e-12)
    assert found[("signal", "out")] == pytest.approx(2e-15, rel=1e-12)
    assert found[("replica", "in")] == pytest.approx(3e-15, rel=1e-12)
    assert found[("replica", "out")] == pytest.approx(4e-15, rel=1e-12)
    assert found[("replica", "x")] == pytest.approx(10e-15, rel=1e-12)
    report = wiring.extracted_report(found, "small")
    assert "| X | 7.5 fF | 10.0 fF | 25.0% |" in report


def test_a_net_without_a_capacitor_fails():
    text = "\n".join(line for line in SMALL.read_text().splitlines() if not line.startswith("C13 "))
    with pytest.raises(wiring.WiringError, match="no extracted capacitor on xref_c4"):
        wiring.extracted_wiring_f(text)


@pytest.mark.parametrize("line, says", [("C99 xsig_x VSS 1e-15x", "cannot read the capacitance"),
                                        ("C99 xsig_x VSS", "two nodes and a value"),
                                        ("C99 xsig_x VSS -1e-15", "cannot be wiring")])
def test_a_garbled_capacitor_fails(line, says):
    with pytest.raises(wiring.WiringError, match=says):
        wiring.extracted_wiring_f(SMALL.read_text() + line + "\n")


def test_the_command_reads_an_extraction_and_fails_on_a_missing_one(tmp_path, capsys):
    assert wiring.main(["--extracted", str(SMALL)]) == 0
    assert "| IN | 1.0 fF | 3.0 fF | 66.7% |" in capsys.readouterr().out
    assert wiring.main(["--extracted", str(tmp_path / "none.spice")]) == 2
    assert "cannot read" in capsys.readouterr().err
