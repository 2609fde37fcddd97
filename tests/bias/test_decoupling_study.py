"""The decoupling study's reading of its reference, its deck edits and its choices; the drawn schematic against the
rungs it chose."""

import math
import re
from pathlib import Path

import pytest

from stagesizer import kit, spice
from tests.bias import decoupling_study as study

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "spice" / "tia_bias.spice"
BASE = {"in_rms_a": 600e-9, "bw_hz": 3.9e9}
DECK = """* a deck
.subckt tia_bias VDD VSS VB1 VB3 VTG
XCB1_1 VB1 VSS cap_cmim w=39.975e-6 l=39.975e-6 m=1
XCB1_2 VB1 VSS cap_cmim w=39.975e-6 l=39.975e-6 m=1
XMCB3_1 VSS VB3 VSS VSS sg13_hv_nmos w=22u l=2u ng=1 m=1
XCTG VTG VSS cap_cmim w=14.11e-6 l=14.11e-6 m=1
XCPF PGF VDD cap_cmim w=9.955e-6 l=9.955e-6 m=1
XCB1X VB1 VSS cap_cmim w=5e-6 l=5e-6 m=1
.ends
XCB1_9 VB1 VSS cap_cmim w=1e-6 l=1e-6 m=1
"""


@pytest.fixture(scope="module")
def reference():
    return study.load_reference()


# reference

def test_the_reference_is_the_drawing_before_the_study(reference):
    assert study.capacitance_f(reference["CB1"]) == pytest.approx(9.614e-12, rel=1e-3)
    assert study.capacitance_f(reference["CB3"]) == pytest.approx(2.4064e-12, rel=1e-4)
    assert (reference["CPF"]["plus"], reference["CPF"]["minus"]) == ("PGF", "VDD")


@pytest.mark.parametrize("text, match", [
    ("", r"\[CB1\]"),
    ("[CB1]\nplus = 'VB1'\nminus = 'VB1'\nunits = 1\nside_um = 40\n", "two different nets"),
    ("[CB1]\nplus = 'VB1'\nminus = 'VSS'\nunits = 0\nside_um = 40\n", "units"),
    ("[CB1]\nplus = 'VB1'\nminus = 'VSS'\nunits = 1\nside_um = 75.005\n", "side_um"),
    ("[CB1\n", "cannot read"),
])
def test_a_garbled_reference_fails(tmp_path, text, match):
    path = tmp_path / "reference.toml"
    path.write_text(text)
    with pytest.raises(study.StudyError, match=match):
        study.load_reference(path)


def test_a_missing_reference_fails(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read"):
        study.load_reference(tmp_path / "none.toml")


@pytest.mark.parametrize("chosen, match", [("CB1 = 0.5\nCPF = 1\nCB3 = 1\n", "each of"),
                                           ("CB1 = 0.3\nCPF = 1\nCB3 = 1\nCTG = 1\n", "not a rung")])
def test_a_garbled_choice_fails(tmp_path, chosen, match):
    path = tmp_path / "reference.toml"
    path.write_text(study.REFERENCE.read_text().split("[chosen]")[0] + "[chosen]\n" + chosen)
    with pytest.raises(study.StudyError, match=match):
        study.load_chosen(path)


# decks

def test_mim_units_come_to_the_capacitance_asked_for():
    for target_f in (0.15e-12, 2.4064e-12, 4.8068e-12):
        units, side = study.mim_units(target_f)
        assert units == 1
        assert units * kit.cmim_capacitance_f(side, side, "tt") == pytest.approx(target_f, rel=2e-3)


def test_a_capacitance_just_over_one_unit_takes_two():
    largest = kit.cmim_capacitance_f(study.SIDE_MAX_UM, study.SIDE_MAX_UM, "tt")
    assert study.mim_units(largest)[0] == 1
    assert study.mim_units(largest * 1.001)[0] == 2


def test_no_capacitance_cannot_be_drawn():
    with pytest.raises(study.StudyError):
        study.mim_units(0.0)


def test_a_group_is_replaced_whole_and_only_inside_tia_bias(reference):
    text = study.with_capacitor(DECK, "CB1", 2.4064e-12, reference["CB1"])
    body = text[text.index(".subckt"):text.index(".ends")]
    assert not re.search(r"^XCB1_[12] ", body, re.M)
    assert re.search(r"^XCB1_study1 VB1 VSS cap_cmim w=40\.000u l=40\.000u m=1$", body, re.M)
    assert "XCB1X" in body and "XMCB3_1" in body and "XCB1_9" in text


def test_a_mos_capacitor_is_replaced_as_well(reference):
    text = study.with_capacitor(DECK, "CB3", 1.2032e-12, reference["CB3"])
    assert "XMCB3_1" not in text and "XCB3_study1 VB3 VSS cap_cmim" in text


def test_a_group_the_block_does_not_have_fails(reference):
    with pytest.raises(study.StudyError, match="no unit of CB3"):
        study.with_capacitor(DECK.replace("XMCB3_1", "XMCX_1"), "CB3", 1e-12, reference["CB3"])


def test_a_unit_on_other_nets_fails(reference):
    with pytest.raises(study.StudyError, match="does not join"):
        study.with_capacitor(DECK.replace("XCTG VTG VSS", "XCTG VTG VB1"), "CTG", 1e-13, reference["CTG"])


@pytest.mark.parametrize("line", ["XCTG VTG VSS cap_cmim_typo w=1e-6 l=1e-6 m=1",
                                  "XCTG VTG VSS VSS VTG sg13_hv_nmos w=1u l=1u ng=1 m=1"])
def test_a_garbled_capacitor_line_fails(reference, line):
    text = DECK.replace("XCTG VTG VSS cap_cmim w=14.11e-6 l=14.11e-6 m=1", line)
    with pytest.raises(study.StudyError, match="cannot read"):
        study.with_capacitor(text, "CTG", 1e-13, reference["CTG"])


def test_a_deck_without_the_block_fails(reference):
    with pytest.raises(study.StudyError, match="no subcircuit"):
        study.with_capacitor("* nothing\n", "CB1", 1e-12, reference["CB1"])


# choices

@pytest.mark.parametrize("noise_a, bandwidth_hz, kept", [
    (600e-9 * 1.02, 3.85e9, True), (600e-9 * 1.0201, 3.85e9, False), (600e-9, 3.85e9 - 1, False)])
def test_a_rung_holds_up_to_each_limit(noise_a, bandwidth_hz, kept):
    assert study.holds({"in_rms_a": noise_a, "bw_hz": bandwidth_hz}, BASE) is kept


def ladder(*added):
    return {factor: {"in_rms_a": BASE["in_rms_a"] * (1 + share), "bw_hz": 3.9e9} for factor, share in added}


def test_the_smallest_rung_that_holds_is_kept_in_either_order():
    rungs = [(1.0, 0.0), (0.5, 0.01), (0.25, 0.03), (0.125, 0.019)]
    assert study.smallest_rung(ladder(*rungs), BASE) == 0.125
    assert study.smallest_rung(ladder(*rungs[::-1]), BASE) == 0.125


def test_no_rung_that_holds_fails():
    with pytest.raises(study.StudyError):
        study.smallest_rung(ladder((1.0, 0.05), (0.5, 0.06)), BASE)


def fake(figures):
    """An evaluation that reads each configuration's figures from a function of its factors."""
    return lambda configurations: [figures(factors) for factors in configurations]


@pytest.mark.parametrize("strong", ["CB1", "CB3"])
def test_a_short_bandwidth_is_repaired_by_the_raise_that_buys_most_per_farad(reference, strong):
    chosen = {"CB1": 0.25, "CPF": 1 / 64, "CB3": 0.25, "CTG": 1 / 8}

    def figures(factors):
        # each doubling of the strong group buys 60 MHz, of any other 1 MHz; the noise is held
        bandwidth = 3.8e9 + sum((60e6 if group == strong else 1e6) * math.log2(factors[group] / chosen[group])
                                for group in study.GROUPS)
        return {"in_rms_a": BASE["in_rms_a"], "bw_hz": bandwidth}
    final, found, steps = study.repair(chosen, fake(figures), reference, BASE)
    assert steps == [(strong, 0.25, 0.5, "bandwidth")]
    assert final[strong] == 0.5 and found["bw_hz"] >= study.BANDWIDTH_FLOOR_HZ


def test_a_combination_that_holds_is_kept(reference):
    chosen = {group: 1.0 for group in study.GROUPS}
    final, _, steps = study.repair(chosen, fake(lambda factors: dict(BASE)), reference, BASE)
    assert final == chosen and steps == []


def test_a_combination_no_raise_can_repair_fails(reference):
    chosen = {group: 1.0 for group in study.GROUPS}
    short = {"in_rms_a": BASE["in_rms_a"], "bw_hz": 3.0e9}
    with pytest.raises(study.StudyError, match="top rung"):
        study.repair(chosen, fake(lambda factors: dict(short)), reference, BASE)


def test_a_run_that_prints_no_figure_fails(monkeypatch, reference, tmp_path):
    monkeypatch.setattr(study, "BENCHES", {"noise": NETLIST, "ac": NETLIST})
    monkeypatch.setattr(spice, "run_all", lambda decks, folder, workers: {
        deck.name: spice.Result(deck.name, {"in_rms_a": 1e-7} if deck.name.endswith("noise") else {"bw_hz": 1e9})
        for deck in decks})
    monkeypatch.setattr(study.crossings, "deck_at", lambda text, settings: text)
    runner = study.Runner(reference, 1, tmp_path)
    with pytest.raises(study.StudyError, match="printed no peaking_db"):
        runner([None])


def test_a_missing_bench_fails(monkeypatch, reference, tmp_path):
    monkeypatch.setattr(study, "BENCHES", {"noise": tmp_path / "none.spice"})
    with pytest.raises(study.StudyError, match="make"):
        study.Runner(reference, 1, tmp_path)


# the drawing

def drawn_capacitance_f(group, corner="tt"):
    """The cap_cmim capacitance of a group's units in the committed netlist."""
    assert NETLIST.is_file(), f"{NETLIST} is missing: make netlists"
    total = 0.0
    for found in re.finditer(rf"^X{group}(?:_\d+)? \S+ \S+ cap_cmim w=(\S+)e-6 l=(\S+)e-6", NETLIST.read_text(), re.M):
        total += kit.cmim_capacitance_f(float(found.group(1)), float(found.group(2)), corner)
    return total


@pytest.mark.parametrize("group", ["CB1", "CPF", "CTG"])
def test_each_mim_group_is_drawn_at_its_chosen_rung(reference, group):
    wanted = study.load_chosen()[group] * study.capacitance_f(reference[group])
    assert drawn_capacitance_f(group) == pytest.approx(wanted, rel=1e-3)


def test_cb3_is_no_mim_but_mos_units():
    assert drawn_capacitance_f("CB3") == 0.0
    assert re.search(r"^XMCB3_1 VSS VB3 VSS VSS sg13_hv_nmos ", NETLIST.read_text(), re.M)


# the start-up rows

def startup(vce_by_corner, start_ns=2000.0):
    return {corner: {"vce_start_max_v": vce, "start_ns": start_ns} for corner, vce in vce_by_corner.items()}


@pytest.mark.parametrize("vce, start_ns, holds", [(1.4, 5000.0, True), (1.4001, 5000.0, False),
                                                  (1.4, 5000.1, False)])
def test_the_start_up_rows_hold_up_to_each_limit(vce, start_ns, holds):
    assert study.startup_holds(startup({"tt": 1.2, "cold_lv": vce}, start_ns)) is holds
    assert study.startup_holds(startup({"cold_lv": vce, "tt": 1.2}, start_ns)) is holds


def test_start_up_that_holds_keeps_the_rungs(reference):
    chosen = dict(study.load_chosen())
    final, _, steps = study.raise_for_startup(chosen, fake(lambda factors: startup({"tt": 1.3})), reference)
    assert final == chosen and steps == []


@pytest.mark.parametrize("cheap, dear", [("CPF", "CB1"), ("CB1", "CPF")])
def test_the_least_capacitance_that_holds_the_start_up_is_taken(reference, cheap, dear):
    chosen = {"CB1": 0.5, "CPF": 1 / 64, "CB3": 1.0, "CTG": 1 / 8}
    # a raise of either group to the rung that holds; the one that adds less capacitance must be taken
    holding = {cheap: chosen[cheap] * 4, dear: chosen[dear] * 2}

    def figures(factors):
        holds = any(factors[group] >= rung for group, rung in holding.items())
        return startup({"hot_hv": 1.35 if holds else 1.44})
    added = {group: (rung - chosen[group]) * study.capacitance_f(reference[group]) for group, rung in holding.items()}
    final, found, steps = study.raise_for_startup(chosen, fake(figures), reference)
    winner = min(added, key=added.get)
    assert steps == [(winner, chosen[winner], holding[winner], "start-up")]
    assert final[winner] == holding[winner] and study.startup_holds(found)


def test_a_start_up_no_single_raise_holds_fails(reference):
    chosen = dict(study.load_chosen())
    with pytest.raises(study.StudyError, match="no single raise"):
        study.raise_for_startup(chosen, fake(lambda factors: startup({"cold_lv": 1.5})), reference)


def test_a_start_up_run_that_prints_no_figure_fails(monkeypatch, reference, tmp_path):
    monkeypatch.setattr(study, "STARTUP_BENCH", NETLIST)
    monkeypatch.setattr(spice, "run_all", lambda decks, folder, workers: {
        deck.name: spice.Result(deck.name, {"vce_start_max_v": 1.2}) for deck in decks})
    monkeypatch.setattr(study.crossings, "deck_at", lambda text, settings: text)
    monkeypatch.setattr(study, "configured", lambda text, factors, reference: text)
    runner = study.StartupRunner(reference, 1, tmp_path, corners=["tt"])
    with pytest.raises(study.StudyError, match="printed no start_ns"):
        runner([dict(study.load_chosen())])


def test_a_missing_start_up_bench_fails(monkeypatch, reference, tmp_path):
    monkeypatch.setattr(study, "STARTUP_BENCH", tmp_path / "none.spice")
    with pytest.raises(study.StudyError, match="make"):
        study.StartupRunner(reference, 1, tmp_path)
