"""tia_pair's op, ac, noise and step benches read what they should, on stand-ins whose answers are known.

Each bench deck (make netlists) runs on its own model block (tt, 27 C, 2.5 V)
with a test stand-in in place of tia_pair: a 1 kohm input and a noiseless copy
of it, a current-controlled source into a two-pole filter of known Q, a single
pole of known time constant, or fixed voltages on the nets the op bench reads.
Each has a case just past its row's limit, and a broken stand-in whose figure
must go missing.
"""

import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from stagesizer import spice
from stagesizer.units import BOLTZMANN

ROOT = Path(__file__).resolve().parents[2]
LIMITS = tomllib.loads((ROOT / "signoff" / "tia_pair.limits.toml").read_text())


def limit(row, side):
    return next(spec for spec in LIMITS["spec"] if spec["name"] == row)[side]


def with_stand_in(bench, stand_in, change=None):
    """The bench's deck with everything after its control block's end replaced by the stand-in."""
    path = ROOT / "build" / "benches" / f"tia_pair_{bench}.spice"
    assert path.is_file(), f"{path} is missing: run make netlists"
    text = path.read_text()
    head = text[:text.index("**** end user architecture code")]
    if change:
        old, new = change
        assert old in head, f"{old} is not in the {bench} bench"
        head = head.replace(old, new)
    return f"{head}\n* a test stand-in for tia_pair\n{stand_in}\n.end\n"


def run(bench, stand_in, folder, change=None):
    return spice.run(spice.Deck(f"bench_{bench}", with_stand_in(bench, stand_in, change)), folder).figures


def filter_stand_in(gain_ohm, f0_hz, quality):
    """IN held at 0 V; OUT = gain i(IN) through 1 / (1 + s / (Q w0) + s^2 / w0^2)."""
    capacitance = 1e-12
    inductance = 1 / ((2 * math.pi * f0_hz) ** 2 * capacitance)
    resistance = math.sqrt(inductance / capacitance) / quality
    return f"""
.subckt tia_pair VDD VSS IN OUT OUTREF
Vsense IN VSS 0
H1 drive VSS Vsense {gain_ohm}
R1 drive mid {resistance}
L1 mid top {inductance}
C1 top VSS {capacitance}
E1 OUT VSS top VSS 1
E2 OUTREF VSS top VSS 1
Rsupply VDD VSS 1k
.ends"""


ONE_KOHM = """
.subckt tia_pair VDD VSS IN OUT OUTREF
R1 IN VSS 1k
E1 OUT VSS IN VSS 1
E2 OUTREF VSS IN VSS 1
Rsupply VDD VSS 1k
.ends"""


# ac

def test_ac_on_a_two_pole_response_of_known_q(tmp_path):
    # Q = 1, f0 = 3 GHz: peaking 20 log(1 / sqrt(0.75)) = 1.249 dB, -3 dB at f0 sqrt((1 + sqrt 5) / 2) = 3.816 GHz
    figures = run("ac", filter_stand_in(1000.0, 3e9, 1.0), tmp_path)
    assert figures["tz_ohm"] == pytest.approx(1000.0, rel=1e-3)
    assert figures["bw_hz"] == pytest.approx(3e9 * math.sqrt((1 + math.sqrt(5)) / 2), rel=3e-3)
    assert figures["peaking_db"] == pytest.approx(20 * math.log10(1 / math.sqrt(0.75)), abs=0.01)


def peak_db(quality):
    """|H| of a two-pole response peaks at Q / sqrt(1 - 1 / (4 Q^2)) above Q = 0.707."""
    return 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))


def test_ac_just_past_the_gain_and_peaking_limits(tmp_path):
    # Q = 0.95 peaks 0.963 dB and Q = 0.98 1.122 dB, either side of 1 dB
    under = run("ac", filter_stand_in(999.0, 3e9, 0.95), tmp_path / "under")
    assert under["tz_ohm"] < limit("gain", "min")
    assert under["peaking_db"] == pytest.approx(peak_db(0.95), abs=0.01) and under["peaking_db"] < limit("peaking", "max")
    over = run("ac", filter_stand_in(1001.0, 3e9, 0.98), tmp_path / "over")
    assert over["tz_ohm"] > limit("gain", "min")
    assert over["peaking_db"] == pytest.approx(peak_db(0.98), abs=0.01) and over["peaking_db"] > limit("peaking", "max")


def test_ac_with_the_output_dead_voids_the_run(tmp_path):
    broken = ONE_KOHM.replace("E1 OUT VSS IN VSS 1", "E1 OUT VSS IN VSS 0")
    with pytest.raises(spice.SpiceError, match="bench_ac"):
        run("ac", broken, tmp_path)


# noise

def test_noise_of_one_kohm_to_3_5_ghz(tmp_path):
    # 4kT / 1 kohm at 27 C is 1.657e-23 A2/Hz: 4.07 pA/rtHz, and 240.9 nA over 3.5 GHz; with C_PD ngspice's own
    # integration of the input noise reads it 0.9 % high, so the figure is held to 1.2 %
    figures = run("noise", ONE_KOHM, tmp_path)
    assert figures["in_rms_a"] == pytest.approx(math.sqrt(4 * BOLTZMANN * 300.15 / 1e3 * 3.5e9), rel=0.012)
    assert figures["in_density_a"] == pytest.approx(math.sqrt(4 * BOLTZMANN * 300.15 / 1e3), rel=1e-3)


def test_noise_just_past_its_limit(tmp_path):
    # 100 ohm gives 761.7 nA and 90 ohm gives 802.9 nA against 800 nA
    near = run("noise", ONE_KOHM.replace("R1 IN VSS 1k", "R1 IN VSS 100"), tmp_path / "near")
    assert near["in_rms_a"] < limit("noise", "max")
    past = run("noise", ONE_KOHM.replace("R1 IN VSS 1k", "R1 IN VSS 90"), tmp_path / "past")
    assert past["in_rms_a"] > limit("noise", "max")


def test_a_noise_sweep_that_stops_short_of_3_5_ghz_prints_no_figure(tmp_path):
    figures = run("noise", ONE_KOHM, tmp_path, ("dec 100 350 3.5g", "dec 20 1k 3.5g"))
    assert "in_rms_a" not in figures and "in_density_a" in figures


# step

def single_pole(tau_s):
    return f"""
.subckt tia_pair VDD VSS IN OUT OUTREF
Vsense IN VSS 0
H1 drive VSS Vsense -1000
R1 drive mid 1k
C1 mid VSS {tau_s / 1e3}
E1 OUT VSS mid VSS 1
E2 OUTREF VSS mid VSS 1
Rsupply VDD VSS 1k
.ends"""


def test_settling_of_a_single_pole_of_known_time_constant(tmp_path):
    # 2 % of a step is reached at tau ln 50 = 3.912 tau after it; the input's 10 ps edge adds about 5 ps
    figures = run("step", single_pole(100e-12), tmp_path)
    assert figures["settle_ps"] == pytest.approx(391.2 + 5, abs=8)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.1)


def test_settling_just_past_its_limit(tmp_path):
    under = run("step", single_pole(250e-12), tmp_path / "under")
    assert under["settle_ps"] < limit("settling", "max")
    over = run("step", single_pole(258e-12), tmp_path / "over")
    assert over["settle_ps"] > limit("settling", "max")


def test_a_ringing_step_settles_late_and_overshoots(tmp_path):
    # Q = 2 at 3 GHz: the envelope falls as exp(-pi f0 t / Q), under 2 % after ln(50) Q / (pi f0) = 830 ps
    figures = run("step", filter_stand_in(-1000.0, 3e9, 2.0).replace("VDD VSS 1k", "VDD VSS 1k"), tmp_path)
    assert 600 < figures["settle_ps"] < 900
    assert figures["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi / math.sqrt(4 * 2.0 ** 2 - 1)), abs=2)


# op

def fixed_nets(vce4_v, supply_ohm=500.0):
    """Every net the op bench reads held by a source; IN through 1 kohm, so light moves Q1's V_CE."""
    return f"""
.subckt tia_pair VDD VSS IN OUT OUTREF
Rin IN VSS 1k
Vout OUT VSS 1.2
Voutref OUTREF VSS 1.2
Vvb1 VB1 VSS 1.1
xsig IN OUT VB1 VSS core_stand_in
xref OUTREF VB1 VSS replica_stand_in
xbias VB1 VSS bias_stand_in
Rsupply VDD VSS {supply_ohm}
.ends
.subckt core_stand_in IN OUT VB1 VSS
Vx x VSS 0.9
Ve2 e2 VSS 0.05
Vc2 c2 VSS 0.95
Vy y VSS 2.0
Vc4 c4 OUT {vce4_v}
.ends
.subckt replica_stand_in OUT VB1 VSS
Rin in VSS 1k
Vx x VSS 0.9
Ve2 e2 VSS 0.05
Vc2 c2 VSS 0.95
Vy y VSS 2.0
Vc4 c4 OUT 1.0
.ends
.subckt bias_stand_in VB1 VSS
Va a VSS 0.7
Vbq bq VSS 0.65
Vsk sk VSS 0.35
Veb1 eb1 VSS 0.3
.ends"""


def test_op_on_fixed_nets_by_hand(tmp_path):
    # dark: V_CE1 = 0.9, V_CE2 = 0.9, V_CE3 = 1.05, V_CE4 = 1.3, the bias block's 0.7, 0.65, 0.35 and 0.8:
    # largest 1.3 V, least 0.35 V; 2.5 V over 500 ohm is 12.5 mW. With 1 mA into IN, V(IN) = 1 V and V_CE1 = -0.1 V
    figures = run("op", fixed_nets(1.3), tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.3, abs=1e-6)
    assert figures["vce_min_v"] == pytest.approx(0.35, abs=1e-6)
    assert figures["power_w"] == pytest.approx(0.0125, rel=1e-6)
    assert figures["vce_lit_v"] == pytest.approx(1.3, abs=1e-6)
    assert figures["power_lit_w"] == pytest.approx(0.0125, rel=1e-6)
    assert figures["vout_v"] == pytest.approx(1.2) and figures["voutref_v"] == pytest.approx(1.2)


def test_op_just_past_its_limits(tmp_path):
    figures = run("op", fixed_nets(1.401, 312.0), tmp_path)
    assert figures["vce_max_v"] > limit("vce", "max")
    assert figures["power_w"] > limit("power", "max")
    assert figures["power_w"] == pytest.approx(2.5 ** 2 / 312.0, rel=1e-5)


def test_op_with_a_net_missing_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run("op", fixed_nets(1.3).replace("Vc4 c4 OUT", "Vc5 c5 OUT"), tmp_path)


# the planted fault's patch still fits the committed sizes

def test_the_halved_rf_patch_applies_to_the_committed_sizes():
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", "tests/faults/halved_rf.patch"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    text = (ROOT / "tests" / "faults" / "halved_rf.patch").read_text()
    assert text.startswith("Deliberate test bug")
    old, new = (float(value) for value in re.findall(r"^[-+]r_f_ohm = (\S+)$", text, re.M))
    assert new == pytest.approx(old / 2, rel=1e-5)
