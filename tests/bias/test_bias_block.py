"""tia_bias at its loads: the tail current and its 1/R scaling, V_B3, the start-up and the phase margin of both loops.

The bench decks (make netlists) run on their own model block, changed to a
corner's libraries, supply and temperature. A block drawn just past a limit
must fail the same check, and a figure the deck did not print fails the test.
"""

import re
import tomllib
from pathlib import Path

import pytest

from stagesizer import kit, spice

ROOT = Path(__file__).resolve().parents[2]
FIGURES = ("i_b1", "v_b1", "v_b3", "i_tail", "i_vdd")
# the targets are what the committed sizes ask of the bias block at tt
SIZES = tomllib.loads((ROOT / "designs" / "tia_pair" / "sizes.toml").read_text())
TAIL_A = SIZES["bias"]["i_tail_a"]
TAIL_TOLERANCE = 0.05
SCALING_TOLERANCE = 0.03
V_B3_V = SIZES["bias"]["v_b3_v"]
V_B3_TOLERANCE_V = 0.020
START_LIMIT_NS = 5000.0
PHASE_MARGIN_DEG = 45.0


def bench(name):
    path = ROOT / "build" / "benches" / f"{name}.spice"
    assert path.is_file(), f"{path} is missing: run make netlists"
    return path.read_text()


def at_corner(text, corner):
    """The deck with its model block set to a corner's libraries, supply and temperature."""
    settings = kit.CORNERS[corner]
    swaps = [
        (r"^\.lib cornerMOShv\.lib mos_tt$", f".lib cornerMOShv.lib mos_{settings['mos']}"),
        (r"^\.lib cornerHBT\.lib hbt_typ$", f".lib cornerHBT.lib hbt_{settings['hbt']}"),
        (r"^\.lib cornerRES\.lib res_typ$", f".lib cornerRES.lib res_{settings['res']}"),
        (r"^\.lib cornerCAP\.lib cap_typ$", f".lib cornerCAP.lib cap_{settings['cap']}"),
        (r"^\.param vdd=2\.5$", f".param vdd={settings['vdd']}"),
        (r"^\.options temp=27$", f".options temp={settings['temp']}"),
    ]
    for old, new in swaps:
        text, count = re.subn(old, new, text, flags=re.M)
        assert count == 1, f"no line {old} in the model block"
    return text


def in_block(text, old, new):
    """The deck with one change inside the tia_bias subcircuit."""
    start = text.index(".subckt tia_bias ")
    end = text.index(".ends", start)
    body = text[start:end]
    assert re.search(old, body, re.M), f"{old} is not in tia_bias"
    return text[:start] + re.sub(old, new, body, flags=re.M) + text[end:]


def figures(text, folder, keys=FIGURES):
    found = spice.run(spice.Deck("bias", text), folder).figures
    missing = [key for key in keys if key not in found]
    assert not missing, f"the deck printed no {', '.join(missing)}"
    return found


def tail_error(found):
    return found["i_tail"] / TAIL_A - 1


def scaling_error(found, typical, corner):
    """How far the tail current misses 1/R of the rppd sheet against tt."""
    ideal = kit.rppd_sheet_ohm("typ") / kit.rppd_sheet_ohm(kit.CORNERS[corner]["res"])
    return found["i_tail"] / typical["i_tail"] / ideal - 1


def v_b3_error(found):
    return found["v_b3"] - V_B3_V


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return figures(bench("bias_char"), tmp_path_factory.mktemp("tt"))


def test_tail_and_v_b3_at_tt(typical):
    assert abs(tail_error(typical)) <= TAIL_TOLERANCE
    assert abs(v_b3_error(typical)) <= V_B3_TOLERANCE_V


@pytest.mark.parametrize("corner", [name for name in kit.CORNERS if name != "tt"])
def test_every_corner_scales_as_one_over_r_and_holds_v_b3(tmp_path, typical, corner):
    found = figures(at_corner(bench("bias_char"), corner), tmp_path)
    assert abs(scaling_error(found, typical, corner)) <= SCALING_TOLERANCE
    assert abs(v_b3_error(found)) <= V_B3_TOLERANCE_V


def drawn(text, instance, key):
    """An instance's drawn value in tia_bias, as (number, unit suffix)."""
    start = text.index(".subckt tia_bias ")
    found = re.search(rf"^X{instance} .* {key}=([0-9.]+)(\S*)", text[start:text.index(".ends", start)], re.M)
    assert found, f"no {key} on X{instance} in tia_bias"
    return float(found.group(1)), found.group(2)


def scaled(text, device, key, factor):
    """The deck with one value of every unit or segment of a device in tia_bias scaled by a factor."""
    value, unit = drawn(text, f"{device}_1", key)
    return in_block(text, rf"^(X{device}_\d+ .* {key}=)[0-9.]+{re.escape(unit)}( |$)",
                    rf"\g<1>{value * factor:.6g}{unit}\2")


def test_tail_reference_six_percent_wide_fails(tmp_path):
    wide = scaled(bench("bias_char"), "MPTG", "w", 1.06)
    assert tail_error(figures(wide, tmp_path)) > TAIL_TOLERANCE


def test_v_b3_resistor_drawn_5_mv_past_the_limit_fails(tmp_path, typical):
    # V_B3 scales with RB3's length, so the length that lands 5 mV past the upper limit follows from tt
    factor = (V_B3_V + V_B3_TOLERANCE_V + 0.005) / typical["v_b3"]
    long = scaled(bench("bias_char"), "RB3", "l", factor)
    assert v_b3_error(figures(long, tmp_path)) > V_B3_TOLERANCE_V


def test_missing_figure_fails(tmp_path):
    text = bench("bias_char").replace('echo "i_tail = $&i_tail"\n', "")
    with pytest.raises(AssertionError, match="i_tail"):
        figures(text, tmp_path)


def started(text, folder, corner):
    """The later of the tail's and the Q1 units' settling, in ns, if the tail reaches its bias_char current and
    both settle within the limit; otherwise None."""
    found = figures(text, folder, ("start_ns", "start_q1_ns", "i_tail_final"))
    scale = kit.rppd_sheet_ohm("typ") / kit.rppd_sheet_ohm(kit.CORNERS[corner]["res"])
    if abs(found["i_tail_final"] / (TAIL_A * scale) - 1) > TAIL_TOLERANCE:
        return None
    start_ns = max(found["start_ns"], found["start_q1_ns"])
    return start_ns if start_ns < START_LIMIT_NS else None


@pytest.mark.parametrize("corner", ["cold_lv", "hot_hv"])
def test_starts_from_a_vdd_ramp(tmp_path, corner):
    assert started(at_corner(bench("bias_startup"), corner), tmp_path, corner) is not None


def test_without_the_kick_it_rests_at_zero(tmp_path):
    text = in_block(bench("bias_startup"), r"^XMNSK .*\n", "")
    assert started(at_corner(text, "cold_lv"), tmp_path, "cold_lv") is None


# each loop opened at a gate driven from a low impedance, in every unit of the device: (the units' lines up to the
# gate, the gate net, the net it is fed from)
LOOPS = {
    "core": (r"XMNEX_\d+ PG", "EO", "x1.eo"),
    "vb3": (r"XMNBB BD", "VB3", "vb3"),
}


def loop_deck(loop, corner, text=None):
    """bias_char (or a deck of it with tia_bias changed) with the loop opened by a 1 V AC source in series with a
    gate, V_B3 unloaded."""
    line, net, driver = LOOPS[loop]
    text = in_block(bench("bias_char") if text is None else text, rf"^({line}) {net} ", r"\1 LOOP_IN ")
    text = in_block(text, r"^(\.subckt tia_bias .*)$", rf"\1\nVloop LOOP_IN {net} 0 AC 1")
    text = re.sub(r"^Ib3 vb3 0 20u$", "Ib3 vb3 0 0", text, flags=re.M)
    control = (".control\nac dec 40 1k 10G\n"
               f"let loop_gain = -v({driver}) / v(x1.loop_in)\n"
               "let gain_db = db(loop_gain)\nlet phase_deg = 180 / pi * cph(loop_gain)\n"
               "meas ac unity when gain_db=0\nmeas ac phase find phase_deg when gain_db=0\n"
               "let margin = phase + 180\necho \"margin = $&margin\"\n.endc\n")
    text = re.sub(r"^\.control\n.*?^\.endc\n", lambda _: control, text, flags=re.M | re.S)
    return at_corner(text, corner)


def test_both_loops_keep_their_phase_margin_at_every_corner(tmp_path):
    decks = [spice.Deck(f"{loop}_{corner}", loop_deck(loop, corner)) for loop in LOOPS for corner in kit.CORNERS]
    results = spice.run_all(decks, tmp_path, workers=2)
    for name, result in results.items():
        assert {"unity", "margin"} <= result.figures.keys(), f"{name}: no unity-gain crossing"
        print(f"{name}: unity gain at {result.figures['unity'] / 1e6:.2f} MHz, phase margin {result.figures['margin']:.1f} deg")
        assert result.figures["margin"] >= PHASE_MARGIN_DEG, name
