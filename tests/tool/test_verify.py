import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from stagesizer import report, spice, verify
from stagesizer.units import BOLTZMANN
from tests.topology.test_cb_tia import study_design

ROOT = Path(__file__).resolve().parents[2]
SIZES = ROOT / "designs" / "tia_pair" / "sizes.toml"

# a stand-in for tia_pair whose answers are known: 1 kohm at IN, and OUT a noiseless copy of IN
KNOWN = """* a test stand-in for tia_pair
.subckt tia_pair VDD VSS IN OUT OUTREF
R1 IN VSS 1k
E1 OUT VSS IN VSS 1
E2 OUTREF VSS IN VSS 1
.ends
"""


def test_the_small_signal_deck_on_a_known_circuit(tmp_path):
    # 1 kohm with 0.3 pF: |Z_T| = 1 kohm, -3 dB at 1 / (2 pi 1 kohm 0.3 pF) = 530.5 MHz, and 4kT / 1 kohm
    # integrated to 3.5 GHz is 240.9 nA at 27 C; ngspice's own integration of the input noise reads it 0.9 %
    # high here, where the output noise falls as 1/f^2 above the pole (without C_PD it reads 240.9 nA)
    path = tmp_path / "known.spice"
    path.write_text(KNOWN)
    deck = spice.Deck("known", verify.small_signal_deck(path, "tt", 0.3e-12, 3.3e-9, 3.5e9))
    result = spice.run(deck, tmp_path)
    sweep = result.traces["ac"]
    tz, bandwidth, peaking = verify.response_figures(sweep["frequency"], sweep["v(out)"])
    assert tz == pytest.approx(1000.0, rel=1e-3)
    assert bandwidth == pytest.approx(1 / (2 * math.pi * 1e3 * 0.3e-12), rel=2e-3)
    assert peaking == pytest.approx(0.0, abs=1e-3)
    assert result.figures["last_hz"] == pytest.approx(3.5e9, rel=1e-6)
    assert result.figures["in_rms_a"] == pytest.approx(math.sqrt(4 * BOLTZMANN * 300.15 / 1e3 * 3.5e9), rel=0.012)


def test_the_noise_sweep_ends_at_a_stop_off_the_grid_of_350_hz(tmp_path):
    # 4.3 Gb/s: 0.7 R = 3.01 GHz is 350 Hz times 10^(693.45 / 100), so a sweep from 350 Hz would end at
    # 350 Hz 10^6.93 = 2.983 GHz, 0.9 % short; from 3.01 GHz / 1e7 its last point is the stop
    stop_hz = 0.7 * 4.3e9
    assert (100 * math.log10(stop_hz / 350)) % 1 == pytest.approx(0.45, abs=0.01)
    path = tmp_path / "known.spice"
    path.write_text(KNOWN)
    deck = spice.Deck("known", verify.small_signal_deck(path, "tt", 0.3e-12, 3.3e-9, stop_hz))
    assert "noise v(out) Iin dec 100 301 3010000000" in deck.text
    result = spice.run(deck, tmp_path)
    assert result.figures["last_hz"] == pytest.approx(stop_hz, rel=1e-9)
    verify.check_noise_end("known", result.figures["last_hz"], stop_hz)


@pytest.mark.parametrize("last_hz, holds", [(3.5e9 * (1 + 0.999e-3), True), (3.5e9 * (1 - 0.999e-3), True),
                                            (3.5e9 * (1 + 1.001e-3), False), (3.5e9 * (1 - 1.001e-3), False),
                                            (350 * 10 ** 6.99, False), (float("nan"), False)])
def test_the_noise_sweep_must_end_within_a_tenth_of_a_per_cent_of_its_stop(last_hz, holds):
    if holds:
        verify.check_noise_end("a test", last_hz, 3.5e9)
    else:
        with pytest.raises(verify.VerifyError, match="the noise sweep ends at"):
            verify.check_noise_end("a test", last_hz, 3.5e9)


def test_the_decks_carry_the_coupling_capacitor_of_the_rate(tmp_path):
    path = tmp_path / "known.spice"
    path.write_text(KNOWN)
    for rate_bps, expected in ((5e9, "3.3e-09"), (2.5e9, "6.8e-09")):
        design = replace(study_design(), rate_bps=rate_bps)
        lines = verify.op_deck(path, "tt", design).splitlines()
        assert f"Cblock out outl {expected}" in lines and f"Cblockref outref outrefl {expected}" in lines
    assert "Cblock out outl 3.3e-09" in verify.SUPPLY_AND_LOADS


def test_response_figures_of_a_two_pole_response_with_known_q():
    f0, quality = 3e9, 1.0
    frequencies = np.geomspace(1e6, 1e11, 2001)
    values = 1 / (1 + 1j * frequencies / (quality * f0) - (frequencies / f0) ** 2)
    _, bandwidth, peaking = verify.response_figures(frequencies, values)
    assert peaking == pytest.approx(20 * math.log10(1 / math.sqrt(0.75)), abs=0.01)
    # |H| = 1 / sqrt(2) where u^4 - u^2 - 1 = 0 in u = f / f0, so f = f0 sqrt((1 + sqrt 5) / 2)
    assert bandwidth == pytest.approx(f0 * math.sqrt((1 + math.sqrt(5)) / 2), rel=2e-3)


@pytest.mark.parametrize("frequencies, values, says", [
    ([1e6, 1e8, 1e7], [1, 1, 0.1], "cannot be read"),
    ([1e6, 1e8, 1e10], [1, 1, 1], "within 3 dB"),
    ([1e8, 1e9, 1e10], [1, 1, 0.1], "10 MHz"),
    ([1e6, 1e8, 1e10], [1, float("nan"), 0.1], "cannot be read"),
])
def test_a_sweep_that_cannot_be_read_fails(frequencies, values, says):
    with pytest.raises(verify.VerifyError, match=says):
        verify.response_figures(frequencies, values)


def test_misses_just_inside_and_just_past_15_per_cent():
    found = {"tt": {"tz_ohm": (1150.0, 1000.0, 1.15), "bw_hz": (0.849, 1.0, 0.849), "in_rms_a": (1.1501, 1.0, 1.1501)}}
    assert [line.split(":")[1].split()[0] for line in verify.misses(found)] == ["bw_hz", "in_rms_a"]
    assert verify.misses({"tt": {"tz_ohm": (0.85, 1.0, 0.85)}}) == []


def test_the_sized_schematic_lands_within_15_per_cent_of_the_prediction(tmp_path):
    # the design review's 15 % check: the committed schematic in ngspice against the tool at tt and slow, and
    # at lowr, where the gain row is closest
    design, _ = report.read(SIZES)
    path = verify.netlist(ROOT, folder=tmp_path / "spice")
    comparison = verify.compare(design, path, ["tt", "slow", "lowr"], tmp_path / "runs", root=ROOT)
    assert verify.misses(comparison) == []


def test_an_identical_input_gives_identical_files(tmp_path):
    # the committed sizes were written by make size; a new run in its own process writes the same bytes
    command = [sys.executable, "-m", "stagesizer.cli", "size", "cb-tia", "--cpd", "0.3p", "--rate", "5G", "-o",
               "designs/tia_pair"]
    copy = tmp_path / "project"
    copy.mkdir()
    for part in ("tables", "xschem", "signoff"):
        shutil.copytree(ROOT / part, copy / part)
    done = subprocess.run(command + ["--root", str(copy)], cwd=copy, capture_output=True, text=True, timeout=600,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr
    for name in ("sizes.toml", "sizes.md"):
        assert (copy / "designs" / "tia_pair" / name).read_text() == (ROOT / "designs" / "tia_pair" / name).read_text()


def test_verify_and_the_ac_and_noise_benches_read_the_same_schematic_alike(tmp_path):
    # the same tia_pair at tt, netlisted once for verify's decks and once inside the xschem benches
    design, _ = report.read(SIZES)
    path = verify.netlist(ROOT, folder=tmp_path / "spice")
    ours = verify.compare(design, path, ["tt"], tmp_path / "verify", root=ROOT)["tt"]
    benches = {}
    for bench in ("ac", "noise"):
        deck = ROOT / "build" / "benches" / f"tia_pair_{bench}.spice"
        assert deck.is_file(), f"{deck} is missing: run make netlists"
        benches.update(spice.run(spice.Deck(f"bench_{bench}", deck.read_text()), tmp_path / "benches").figures)
    for key in ("tz_ohm", "bw_hz", "in_rms_a"):
        assert benches[key] == pytest.approx(ours[key][0], rel=0.005), key


# the figures of a sweep: the first crossing of -3 dB, and the peaking above 10 MHz only

GRID_HZ = np.geomspace(1e6, 1e11, 2001)


def bump(frequency, centre_hz, height):
    """A narrow rise (height over 1) or dip (height under 1) at a centre frequency, a tenth of a decade wide."""
    return 1 + (height - 1) * np.exp(-((np.log10(frequency) - math.log10(centre_hz)) / 0.05) ** 2)


def rolled_off(frequency, *bumps):
    magnitude = 1 / np.abs(1 + 1j * np.asarray(frequency) / 20e9)
    for centre_hz, height in bumps:
        magnitude = magnitude * bump(frequency, centre_hz, height)
    return magnitude


@pytest.mark.parametrize("first, second", [(0.5, 0.6), (0.6, 0.5)])
def test_the_bandwidth_is_the_first_crossing_of_a_dip_that_recovers(first, second):
    # dips to 0.5 and 0.6 of |Z_T| at 1 and 3 GHz, both under 1 / sqrt(2), in either order: the first one sets it
    def response(frequency):
        return rolled_off(frequency, (1e9, first), (3e9, second))

    edge = float(response(10e6)) / math.sqrt(2)
    expected = optimize.brentq(lambda frequency: float(response(frequency)) - edge, 0.5e9, 1e9)
    _, bandwidth, _ = verify.response_figures(GRID_HZ, response(GRID_HZ))
    assert bandwidth == pytest.approx(expected, rel=2e-3)
    assert bandwidth < 1e9


def test_a_dip_under_3_db_below_10_mhz_sets_no_bandwidth():
    # the pole at 20 GHz alone falls through 1 / sqrt(2) at 20 GHz
    _, bandwidth, _ = verify.response_figures(GRID_HZ, rolled_off(GRID_HZ, (2e6, 0.5)))
    assert bandwidth == pytest.approx(20e9, rel=2e-3)


@pytest.mark.parametrize("below, above", [(2.0, 1.06), (1.06, 2.0)])
def test_the_peaking_is_taken_above_10_mhz_only(below, above):
    # a rise at 2 MHz and one at 1 GHz, the higher one on either side: only the one at 1 GHz counts; the pole at
    # 20 GHz takes 0.011 dB off it
    _, _, peaking = verify.response_figures(GRID_HZ, rolled_off(GRID_HZ, (2e6, below), (1e9, above)))
    assert peaking == pytest.approx(20 * math.log10(above), abs=0.02)


# compare() on stand-in runs

def stand_in_runs(monkeypatch, figures, traces):
    monkeypatch.setattr(verify.spice, "run_all", lambda decks, folder, workers=1: {
        deck.name: spice.Result(deck.name, dict(figures), traces) for deck in decks})


ONE_POLE = {"ac": {"frequency": GRID_HZ, "v(out)": 1e3 / (1 + 1j * GRID_HZ / 5e9)}}
STOP_HZ = study_design().f_tia_hz


def compared(tmp_path, monkeypatch, figures, traces=ONE_POLE):
    path = tmp_path / "known.spice"
    path.write_text(KNOWN)
    stand_in_runs(monkeypatch, figures, traces)
    monkeypatch.setattr(verify, "predicted", lambda design, corner, root=".": verify.predict.Figures(
        tz_ohm=1e3, bw_hz=5e9, peaking_db=0.0, in_rms_a=500e-9, in_density_a=1e-11))
    return verify.compare(study_design(), path, ["tt"], tmp_path / "runs")


@pytest.mark.parametrize("figures, traces, says", [
    ({"in_rms_a": 500e-9, "last_hz": STOP_HZ}, {}, "verify_tt: the run wrote no ac sweep of v"),
    ({"in_rms_a": 500e-9, "last_hz": STOP_HZ}, {"ac": {"frequency": GRID_HZ}}, "verify_tt: the run wrote no ac sweep"),
    ({"last_hz": STOP_HZ}, ONE_POLE, "verify_tt: the run printed no in_rms_a"),
    ({"in_rms_a": 500e-9}, ONE_POLE, "verify_tt: the run printed no last_hz"),
], ids=["no ac trace", "no v(out)", "no in_rms_a", "no last_hz"])
def test_compare_without_a_figure_or_trace_fails(tmp_path, monkeypatch, figures, traces, says):
    with pytest.raises(verify.VerifyError, match=re.escape(says)):
        compared(tmp_path, monkeypatch, figures, traces)


@pytest.mark.parametrize("share", [1 + 0.999e-3, 1 - 0.999e-3])
def test_compare_takes_a_noise_sweep_just_inside_its_stop(tmp_path, monkeypatch, share):
    found = compared(tmp_path, monkeypatch, {"in_rms_a": 500e-9, "last_hz": share * STOP_HZ})["tt"]
    assert found["tz_ohm"][2] == pytest.approx(1.0, rel=1e-3) and found["in_rms_a"][2] == pytest.approx(1.0)
    assert found["bw_hz"][2] == pytest.approx(1.0, rel=2e-3)


@pytest.mark.parametrize("share", [1 + 1.001e-3, 1 - 1.001e-3])
def test_compare_refuses_a_noise_sweep_just_past_its_stop(tmp_path, monkeypatch, share):
    with pytest.raises(verify.VerifyError, match="verify_tt: the noise sweep ends at"):
        compared(tmp_path, monkeypatch, {"in_rms_a": 500e-9, "last_hz": share * STOP_HZ})


# the read-back of the loop on stand-in runs

@pytest.fixture(scope="module")
def committed():
    from stagesizer.topologies import cb_tia
    design, _ = report.read(SIZES)
    return design, cb_tia.operating_point(design, "tt", root=ROOT)


def extraction(tmp_path, monkeypatch, figures):
    path = tmp_path / "known.spice"
    path.write_text(KNOWN)
    stand_in_runs(monkeypatch, figures, {})
    lines = []
    extract = verify.Extraction(ROOT, tmp_path, progress=lines.append, corners=("tt",))
    monkeypatch.setattr(extract, "drawn", lambda design: path)
    return extract, lines


def printed_op(model, **changes):
    """What the op deck prints when the schematic gives the model's own point, with changes."""
    tias = model.signal.supply_a + model.replica.supply_a
    found = {"i_c1": model.signal.currents_a["q1"], "i_tail": -model.bias.i_tail_a, "v_b3": 1.87,
             "i_vdd": tias + model.bias.i_block_a, "v_out": 1.2}
    found.update(changes)
    return {key: value for key, value in found.items() if value is not None}


def test_the_read_back_of_the_models_own_point_keeps_its_factors(tmp_path, monkeypatch, committed):
    design, model = committed
    extract, lines = extraction(tmp_path, monkeypatch, printed_op(model))
    found = extract(design).corrections["tt"]
    before = design.corrections["tt"]
    for key in ("i_ref1", "i_tail", "i_block"):
        assert found[key] == pytest.approx(before[key], rel=1e-9), key
    assert found["v_b3"] == 1.87 and extract.runs == 1 and "read back from ngspice" in lines[0]


@pytest.mark.parametrize("key", ["i_c1", "i_tail", "v_b3", "i_vdd"])
def test_a_read_back_that_prints_no_figure_fails(tmp_path, monkeypatch, committed, key):
    design, model = committed
    extract, _ = extraction(tmp_path, monkeypatch, printed_op(model, **{key: None}))
    with pytest.raises(verify.VerifyError, match=f"op_tt: the run printed no {key}"):
        extract(design)


@pytest.mark.parametrize("own_a, refused", [(-1e-9, True), (1e-9, False)])
def test_a_block_that_draws_no_more_than_its_two_tias_fails(tmp_path, monkeypatch, committed, own_a, refused):
    # the model's point is solved again from a warm start inside, which moves the TIAs' current by 1e-14 A
    design, model = committed
    tias = model.signal.supply_a + model.replica.supply_a
    extract, _ = extraction(tmp_path, monkeypatch, printed_op(model, i_vdd=tias + own_a))
    if refused:
        with pytest.raises(verify.VerifyError, match=r"op_tt: the block draws .* mA, less than its two TIAs'"):
            extract(design)
    else:
        found = extract(design).corrections["tt"]
        assert found["i_block"] == pytest.approx(design.corrections["tt"]["i_block"] * own_a / model.bias.i_block_a,
                                                 rel=1e-3)


@pytest.mark.parametrize("i_c1_a", [0.0, -1e-6])
def test_a_read_back_of_no_q1_current_fails(tmp_path, monkeypatch, committed, i_c1_a):
    design, model = committed
    extract, _ = extraction(tmp_path, monkeypatch, printed_op(model, i_c1=i_c1_a))
    with pytest.raises(verify.VerifyError, match="no reference to read back"):
        extract(design)


def test_a_trial_whose_ac_run_writes_no_sweep_fails(tmp_path, monkeypatch, committed):
    design, _ = committed
    extract, _ = extraction(tmp_path, monkeypatch, {})
    with pytest.raises(verify.VerifyError, match="ac_fast_0: the run wrote no ac sweep of v"):
        extract.responses(design, [("fast", 0.0)])
