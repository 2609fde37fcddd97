"""MOS gate capacitance at the bias nodes (the bias_moscap bench at every corner): CB3's MOS units hold the
capacitance the decoupling study chose and stay in inversion, and the nodes that keep MIM do not.

The bench is netlisted here from xschem/benches/bias_moscap.sch, because make netlists does not list it.
"""

import re
import subprocess
from pathlib import Path

import pytest

from stagesizer import crossings, kit, spice
from tests.bias import decoupling_study as study

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "spice" / "tia_bias.spice"
SCHEMATIC = ROOT / "xschem" / "benches" / "bias_moscap.sch"
NODES = ("b3", "b1", "tg", "eo", "pgf")
# in inversion: at least 90 % of the capacitance at full gate drive, moving by at most 20 % per volt around the node
INVERSION_RATIO = 0.90
SLOPE_PER_V = 0.20
STEP_V = 0.1


def netlisted(folder):
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "--tcl",
                           "set undo_type memory", "-o", str(folder), "-N", "bias_moscap.spice", str(SCHEMATIC)],
                          cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    deck = folder / "bias_moscap.spice"
    assert done.returncode == 0 and deck.is_file(), done.stdout + done.stderr
    text = deck.read_text()
    assert "IS MISSING" not in text and ".control" in text
    return text


def figures(text, folder, corners):
    decks = [spice.Deck(f"moscap_{corner}", crossings.deck_at(text, kit.corner(corner))) for corner in corners]
    results = spice.run_all(decks, folder, workers=2)
    keys = [f"c_{node}{end}" for node in NODES for end in ("_f", "_less_f", "_more_f", "_full_f")] + ["r_ch_b3_ohm"]
    found = {}
    for corner in corners:
        figures_of = results[f"moscap_{corner}"].figures
        missing = [key for key in keys if key not in figures_of]
        assert not missing, f"{corner}: the bench printed no {', '.join(missing)}"
        found[corner] = figures_of
    return found


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("moscap")
    return netlisted(folder)


@pytest.fixture(scope="module")
def measured(bench, tmp_path_factory):
    return figures(bench, tmp_path_factory.mktemp("runs"), list(kit.CORNERS))


def drawn_units(prefix="MCB3"):
    assert NETLIST.is_file(), f"{NETLIST} is missing: make netlists"
    return re.findall(rf"^X{prefix}_\d+ (\S+) (\S+) (\S+) (\S+) sg13_hv_nmos w=(\S+) l=(\S+) ", NETLIST.read_text(), re.M)


def in_inversion(found, node):
    """Whether a node's MOS unit keeps the capacitance of full drive and a flat curve around the node."""
    value = found[f"c_{node}_f"]
    ratio = value / found[f"c_{node}_full_f"]
    slope = abs(found[f"c_{node}_more_f"] - found[f"c_{node}_less_f"]) / (2 * STEP_V) / value
    # a figure at a limit, within rounding, holds
    return ratio >= INVERSION_RATIO - 1e-9 and slope <= SLOPE_PER_V + 1e-9


def holds_cb3(found, units, corner):
    """Whether the MOS units of CB3 come to the chosen rung of CB3's reference at the corner."""
    reference = study.load_reference()["CB3"]
    wanted = study.load_chosen()["CB3"] * study.capacitance_f(reference, corner)
    return units * found["c_b3_f"] >= wanted


def test_the_bench_measures_the_drawn_unit(bench):
    units = drawn_units()
    assert units and {unit[:4] for unit in units} == {("VSS", "VB3", "VSS", "VSS")}
    (size,) = {unit[4:] for unit in units}
    found = re.search(r"^XMB3 0 gb3 0 0 sg13_hv_nmos w=(\S+) l=(\S+) ", bench, re.M)
    assert found and found.groups() == size


def test_cb3_holds_its_chosen_capacitance_at_every_corner(measured):
    units = len(drawn_units())
    for corner, found in measured.items():
        print(f"{corner}: V_B3 {found['v_b3']:.3f} V, {units} units of {found['c_b3_f'] * 1e15:.1f} fF,"
              f" {units * found['c_b3_f'] * 1e12:.3f} pF against"
              f" {study.capacitance_f(study.load_reference()['CB3'], corner) * 1e12:.3f} pF of MIM")
        assert holds_cb3(found, units, corner), corner


def test_one_unit_fewer_misses_it(measured):
    units = len(drawn_units()) - 1
    assert not all(holds_cb3(found, units, corner) for corner, found in measured.items())


def test_cb3_stays_in_inversion_at_every_corner(measured):
    for corner, found in measured.items():
        assert in_inversion(found, "b3"), corner


def test_the_nodes_that_keep_mim_leave_inversion_somewhere_or_stay_in_it(measured):
    for corner, found in measured.items():
        print(f"{corner}: " + ", ".join(
            f"{node} {found[f'c_{node}_f'] * 1e15:.1f} fF ({found[f'c_{node}_f'] / found[f'c_{node}_full_f']:.3f} of full,"
            f" {100 * (found[f'c_{node}_more_f'] - found[f'c_{node}_less_f']) / (2 * STEP_V) / found[f'c_{node}_f']:.1f} %/V)"
            for node in NODES) + f", r_ch {found['r_ch_b3_ohm']:.0f} ohm, V_B1 {found['v_b1']:.3f} V, V_TG"
            f" {found['v_tg']:.3f} V, V_EO {found['v_eo']:.3f} V, V_SG of PGF {found['vsg_pgf']:.3f} V")
    # EO and PGF sit near their devices' thresholds; VB1 and VTG stay in inversion and keep MIM for area only
    assert not all(in_inversion(found, "eo") for found in measured.values())
    assert not all(in_inversion(found, "pgf") for found in measured.values())
    assert all(in_inversion(found, node) for found in measured.values() for node in ("b1", "tg"))


@pytest.mark.parametrize("ratio, slope, kept", [(0.90, 0.0, True), (0.8999, 0.0, False), (1.0, 0.20, True),
                                                (1.0, 0.2001, False)])
def test_inversion_holds_up_to_each_limit(ratio, slope, kept):
    value = 100e-15
    spread = slope * 2 * STEP_V * value
    found = {"c_x_f": value, "c_x_full_f": value / ratio, "c_x_more_f": value + spread / 2,
             "c_x_less_f": value - spread / 2}
    assert in_inversion(found, "x") is kept


def test_a_figure_the_bench_does_not_print_fails(bench, tmp_path):
    text = bench.replace('echo "c_eo_more_f = $&c_eo"\n', "")
    assert text != bench
    with pytest.raises(AssertionError, match="c_eo_more_f"):
        figures(text, tmp_path, ["tt"])
