"""tia_pair's op, ac, noise, step, offset, psrr and startup benches read what they should, on stand-ins whose answers are known.

Each bench deck (make netlists) runs on its own model block (tt, 27 C, 2.5 V)
with a test stand-in in place of tia_pair: a 1 kohm input and a noiseless copy
of it, a current-controlled source into a two-pole filter of known Q, a single
pole of known time constant, fixed voltages on the nets the op and offset
benches read, dividers of VDD, or poles behind VDD with tia_pair's own bias
block beside them. Each row with a limit has a case just past it, and each
bench but offset a broken stand-in whose figure must go missing; a floating
OUTREF gives the offset bench a figure far past its row.
"""

import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest
from scipy import optimize

from stagesizer import kit, spice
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


def test_ac_just_inside_and_just_past_the_bandwidth_limit(tmp_path):
    # Q = 1 / sqrt(2) falls 3 dB at f0 itself, with no peaking
    quality = 1 / math.sqrt(2)
    for name, share in (("inside", 1.001), ("past", 0.999)):
        figures = run("ac", filter_stand_in(1000.0, share * limit("bandwidth", "min"), quality), tmp_path / name)
        assert figures["bw_hz"] == pytest.approx(share * limit("bandwidth", "min"), rel=1e-4)
        assert (figures["bw_hz"] >= limit("bandwidth", "min")) == (name == "inside")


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
    # from 1 kHz at 20 points a decade the last point under 3.5 GHz is 3.162 GHz
    figures = run("noise", ONE_KOHM, tmp_path, ("dec 100 $&noise_start_hz $&noise_stop_hz", "dec 20 1k 3.5g"))
    assert "in_rms_a" not in figures and "in_density_a" in figures
    assert figures["noise_last_hz"] == pytest.approx(10 ** 9.5, rel=1e-5)


BENCH_PARAMETERS = ".param c_pd_f=3e-13 c_block_f=3.3e-09 noise_stop_hz=3500000000"


def test_the_noise_sweep_ends_at_a_stop_off_the_grid_of_350_hz(tmp_path):
    # 0.7 times 4.3 Gb/s is 3.01 GHz, 350 Hz times 10^(693.45 / 100): the sweep starts at 301 Hz and ends on it
    figures = run("noise", ONE_KOHM, tmp_path, (BENCH_PARAMETERS, BENCH_PARAMETERS.replace("3500000000", "3010000000")))
    assert figures["noise_last_hz"] == pytest.approx(3.01e9, rel=1e-6)
    assert figures["in_rms_a"] == pytest.approx(math.sqrt(4 * BOLTZMANN * 300.15 / 1e3 * 3.01e9), rel=0.012)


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


def run_log(folder, name):
    return "".join(path.read_text(errors="replace") for path in sorted((folder / name).glob(f"{name}*.log")))


def test_a_step_run_that_stops_short_prints_no_figure(tmp_path):
    # ngspice's stop when interrupts the transient at 2 ns, as a refused step would end it
    change = ("tran 0.5p 5n\n", "stop when time > 2n\ntran 0.5p 5n\n")
    with pytest.raises(spice.SpiceError, match="bench_step"):
        run("step", single_pole(100e-12), tmp_path, change)
    log = run_log(tmp_path, "bench_step")
    assert re.search(r"^error: the transient ends at 2\.\d+E-09 s, short of 5 ns$", log, re.M), log[-2000:]
    assert not re.search(r"^(settle_ps|overshoot_pct) =", log, re.M)


def test_a_step_run_that_reaches_its_stop_prints_its_figures_and_no_error(tmp_path):
    figures = run("step", single_pole(100e-12), tmp_path)
    assert {"settle_ps", "overshoot_pct"} <= set(figures)
    assert "error" not in run_log(tmp_path, "bench_step").lower()


def test_a_ringing_step_settles_late_and_overshoots(tmp_path):
    # Q = 2 at 3 GHz: the envelope falls as exp(-pi f0 t / Q), under 2 % after ln(50) Q / (pi f0) = 830 ps
    figures = run("step", filter_stand_in(-1000.0, 3e9, 2.0), tmp_path)
    assert 600 < figures["settle_ps"] < 900
    assert figures["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi / math.sqrt(4 * 2.0 ** 2 - 1)), abs=2)


# op

def fixed_nets(vce4_v, supply_ohm=500.0, vce4_per_v=0.0, supply_per_v=0.0):
    """Every net the op bench reads held by a source; IN through 1 kohm, so light moves Q1's V_CE, and moves the
    signal TIA's V_CE4 and the supply current by vce4_per_v and supply_per_v (A) for each volt at IN."""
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
Gsupply VDD VSS IN VSS {supply_per_v}
.ends
.subckt core_stand_in IN OUT VB1 VSS
Vx x VSS 0.9
Ve2 e2 VSS 0.05
Vc2 c2 VSS 0.95
Vy y VSS 2.0
Vc4 c4 lit {vce4_v}
Ec4 lit OUT IN VSS {vce4_per_v}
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


PROJECT = tomllib.loads((ROOT / "signoff" / "tia_pair.toml").read_text())


def project_limit(row, side):
    return next(spec for spec in PROJECT["spec"] if spec["name"] == row)[side]


def lit_nets(order, step):
    """fixed_nets whose largest V_CE with light and power with light lie step from their limits, both at 1 mA
    (rising) or both at 100 uA (falling); IN reads 0.1 V at 100 uA and 1 V at 1 mA."""
    vce_v, power_w = project_limit("vce_lit", "max") + step, project_limit("power_lit", "max") + step / 100
    if order == "rising":
        # V_CE4 1 V dark, 1.04 V at 100 uA; 5 mA dark, 5.3 mA at 100 uA
        return fixed_nets(1.0, 500.0, vce_v - 1.0, power_w / 2.5 - 5e-3)
    # V_CE4 about 0.5 V and 6.2 mA at 1 mA
    return fixed_nets(vce_v + 0.1, 2.5 / (power_w / 2.5 + 2e-4), -1.0, -2e-3)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_op_with_light_just_inside_and_just_past_its_limits(tmp_path, order):
    # the bench takes the larger of the runs at 100 uA and at 1 mA, whichever it is
    inside = run("op", lit_nets(order, -0.001), tmp_path / "inside")
    assert inside["vce_lit_v"] == pytest.approx(project_limit("vce_lit", "max") - 0.001, abs=1e-6)
    assert inside["power_lit_w"] == pytest.approx(project_limit("power_lit", "max") - 1e-5, rel=1e-6)
    assert inside["vce_lit_v"] < project_limit("vce_lit", "max") and inside["power_lit_w"] < project_limit("power_lit", "max")
    past = run("op", lit_nets(order, 0.001), tmp_path / "past")
    assert past["vce_lit_v"] == pytest.approx(project_limit("vce_lit", "max") + 0.001, abs=1e-6)
    assert past["power_lit_w"] == pytest.approx(project_limit("power_lit", "max") + 1e-5, rel=1e-6)
    assert past["vce_lit_v"] > project_limit("vce_lit", "max") and past["power_lit_w"] > project_limit("power_lit", "max")


def test_op_with_a_net_missing_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run("op", fixed_nets(1.3).replace("Vc4 c4 lit", "Vc5 c5 lit"), tmp_path)


# offset

def held_outputs(vout_v, voutref_v):
    return f"""
.subckt tia_pair VDD VSS IN OUT OUTREF
Rin IN VSS 1k
Vout OUT VSS {vout_v}
Voutref OUTREF VSS {voutref_v}
Rsupply VDD VSS 1k
.ends"""


@pytest.mark.parametrize("offset_v, met", [(0.00999, True), (0.01001, False), (-0.00999, True), (-0.01001, False)])
def test_offset_of_held_outputs_just_inside_and_just_past_its_limits(tmp_path, offset_v, met):
    figures = run("offset", held_outputs(1.2 + offset_v, 1.2), tmp_path)
    assert figures["vos_v"] == pytest.approx(offset_v, abs=1e-9)
    assert figures["vout_v"] == pytest.approx(1.2 + offset_v) and figures["voutref_v"] == pytest.approx(1.2)
    assert (limit("offset", "min") <= figures["vos_v"] <= limit("offset", "max")) == met


def test_offset_with_outref_floating_reads_far_past_its_limit(tmp_path):
    # ngspice finds a floating OUTREF at 0 V by gmin stepping and reports no error, so the row must catch it
    figures = run("offset", held_outputs(1.21, 1.2).replace("Voutref OUTREF VSS 1.2\n", ""), tmp_path)
    assert figures["voutref_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["vos_v"] > 100 * limit("offset", "max")


# the planted fault's patch still fits the committed sizes

def test_the_halved_rf_patch_applies_to_the_committed_sizes():
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", "tests/faults/halved_rf.patch"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    text = (ROOT / "tests" / "faults" / "halved_rf.patch").read_text()
    assert text.startswith("Deliberate test bug")
    old, new = (float(value) for value in re.findall(r"^[-+]r_f_ohm = (\S+)$", text, re.M))
    assert new == pytest.approx(old / 2, rel=1e-5)


# psrr

PSRR_GRID_HZ = [10 ** (6 + step / 100) for step in range(401)]


def divider_stand_in(top_ohm, bottom_ohm, top_f, ref_top_ohm, ref_bottom_ohm):
    """OUT follows VDD through a divider with a capacitor across its upper resistor, OUTREF through a plain one."""
    return f"""
.subckt tia_pair VDD VSS IN OUT OUTREF
Rin IN VSS 1k
R1 VDD mid {top_ohm}
C1 VDD mid {top_f}
R2 mid VSS {bottom_ohm}
E1 OUT VSS mid VSS 1
R3 VDD midref {ref_top_ohm}
R4 midref VSS {ref_bottom_ohm}
E2 OUTREF VSS midref VSS 1
.ends"""


def divider_ratio(top_ohm, bottom_ohm, top_f, frequency_hz):
    top = top_ohm / (1 + 2j * math.pi * frequency_hz * top_ohm * top_f)
    return bottom_ohm / (top + bottom_ohm)


def decibels(ratio):
    return 20 * math.log10(abs(ratio))


def test_psrr_of_dividers_of_known_ratio(tmp_path):
    # OUT at 1/4 of VDD is -12.041 dB, OUT - OUTREF at 1/4 - 1/10 is -16.478 dB, at every frequency
    figures = run("psrr", divider_stand_in(3e3, 1e3, 1e-18, 9e3, 1e3), tmp_path)
    for name in ("psrr_out_db", "psrr_out_worst_db"):
        assert figures[name] == pytest.approx(20 * math.log10(0.25), abs=0.05)
    for name in ("psrr_diff_db", "psrr_diff_worst_db"):
        assert figures[name] == pytest.approx(20 * math.log10(0.15), abs=0.05)


def test_psrr_of_a_divider_that_rises_towards_vdd(tmp_path):
    # 0.5 pF across the upper 3 kohm lifts OUT towards VDD above 106 MHz, so its largest ratio is at 10 GHz,
    # the sweep's last point
    figures = run("psrr", divider_stand_in(3e3, 1e3, 0.5e-12, 9e3, 1e3), tmp_path)
    out = [divider_ratio(3e3, 1e3, 0.5e-12, frequency) for frequency in PSRR_GRID_HZ]
    diff = [ratio - 0.1 for ratio in out]
    at_10_mhz = PSRR_GRID_HZ.index(min(PSRR_GRID_HZ, key=lambda frequency: abs(frequency - 1e7)))
    assert figures["psrr_out_db"] == pytest.approx(decibels(out[at_10_mhz]), abs=0.05)
    assert figures["psrr_diff_db"] == pytest.approx(decibels(diff[at_10_mhz]), abs=0.05)
    assert figures["psrr_out_worst_db"] == pytest.approx(max(map(decibels, out)), abs=0.05)
    assert figures["psrr_diff_worst_db"] == pytest.approx(max(map(decibels, diff)), abs=0.05)
    assert figures["psrr_out_worst_db"] > figures["psrr_out_db"] + 10


def test_psrr_with_the_output_dead_voids_the_run(tmp_path):
    broken = divider_stand_in(3e3, 1e3, 1e-18, 9e3, 1e3).replace("E1 OUT VSS mid VSS 1", "E1 OUT VSS mid VSS 0")
    with pytest.raises(spice.SpiceError, match="bench_psrr"):
        run("psrr", broken, tmp_path)


# startup

START_LIMIT_NS = next(spec for spec in PROJECT["spec"] if spec["name"] == "startup")["max"]
RAMP_S = 1e-6
START_FIGURES = ("start_ns", "start_out_ns", "vce_start_max_v")


def at_corner(text, corner):
    """The deck with its model block set to a corner's libraries, supply and temperature."""
    settings = kit.corner(corner)
    swaps = [(rf"^\.lib {re.escape(line.split()[1])} \w+$", line) for line in kit.corner_libraries(corner)]
    swaps += [(r"^\.param vdd=2\.5$", f".param vdd={settings['vdd']}"),
              (r"^\.options temp=27$", f".options temp={settings['temp']}")]
    for old, new in swaps:
        text, count = re.subn(old, new, text, flags=re.M)
        assert count == 1, f"no line {old} in the model block"
    return text


def start_figures(stand_in, folder, corner="tt", change=None):
    text = with_stand_in("startup", stand_in, change)
    found = spice.run(spice.Deck("bench_startup", at_corner(text, corner)), folder).figures
    missing = [key for key in START_FIGURES if key not in found]
    assert not missing, f"the startup bench printed no {', '.join(missing)}"
    return found


def settled_after_ramp_ns(tau_s):
    """A single pole driven by a ramp of RAMP_S lags it by tau (1 - exp(-RAMP_S / tau)) exp(-(t - RAMP_S) / tau)
    over RAMP_S of the final value; the time from the ramp's start until that is 2 %."""
    lag = tau_s / RAMP_S * (math.exp(RAMP_S / tau_s) - 1)
    return 1e9 * tau_s * math.log(50 * lag)


CORE_NETS = """
.subckt core_nets VDD VSS OUT x_ratio=0.3 c2_ratio=0.6 y_ratio=0.9 c4_ratio=0.2
Ex x VSS VDD VSS {x_ratio}
Ec2 c2 VSS VDD VSS {c2_ratio}
Ve2 e2 VSS 0
Ey y VSS VDD VSS {y_ratio}
Ec4 c4 OUT VDD VSS {c4_ratio}
Rin in VSS 1k
.ends"""

# the core's nets as shares of VDD: V_CE1 0.3 VDD, V_CE2 0.6, V_CE3 0.3 and V_CE4 c4_ratio in the signal TIA,
# 0.3, 0.25, 0.7 and 0.2 in the replica
CORES = """
xsig VDD VSS OUT core_nets c4_ratio={c4_ratio}
xref VDD VSS OUTREF core_nets c2_ratio=0.25 y_ratio=0.95"""


def pole(name, net, share, tau_s):
    """A net at a share of VDD behind one pole of time constant tau_s."""
    return (f"E{name} d{name} VSS VDD VSS {share}\nR{name} d{name} p{name} 1k\nC{name} p{name} VSS {tau_s / 1e3}\n"
            f"B{name} {net} VSS V=v(p{name})\n")


TAUS_S = {"vb1": 1e-6, "vb3": 0.5e-6, "vtg": 0.2e-6, "supply": 0.3e-6, "out": 2e-6}


def single_poles(c4_ratio=0.2, cores=CORES, **taus_s):
    """The bias nets, the supply current and both outputs behind poles of known time constant (TAUS_S, or as
    given); OUTREF's is three quarters of OUT's."""
    tau = {**TAUS_S, **taus_s}
    return f"""
.subckt tia_pair VDD VSS IN OUT OUTREF
Rin IN VSS 1k
{pole("vb1", "VB1", 0.44, tau["vb1"])}{pole("vb3", "VB3", 0.72, tau["vb3"])}{pole("vtg", "VTG", 0.48, tau["vtg"])}
{pole("out", "OUT", 0.48, tau["out"])}{pole("ref", "OUTREF", 0.48, 0.75 * tau["out"])}
{pole("supply", "share", 1, tau["supply"])}Gsupply VDD VSS share VSS 1m
{cores.format(c4_ratio=c4_ratio)}
.ends
{CORE_NETS}"""


def test_startup_of_single_poles_of_known_time_constant(tmp_path):
    # VB1 at 1 us is the slowest bias quantity (4453 ns), OUT at 2 us the slower output (8344 ns); the bench takes
    # the last 10 ns step outside 2 %, so it may read up to one step early
    figures = start_figures(single_poles(), tmp_path)
    assert figures["start_ns"] == pytest.approx(settled_after_ramp_ns(1e-6), abs=15)
    assert figures["start_out_ns"] == pytest.approx(settled_after_ramp_ns(2e-6), abs=15)
    assert figures["vce_start_max_v"] == pytest.approx(0.7 * 2.5, abs=1e-3)


@pytest.mark.parametrize("quantity", ["vb1", "vb3", "vtg", "supply"])
def test_startup_waits_for_each_bias_quantity(tmp_path, quantity):
    # the one at 1.5 us settles at 6396 ns, every other at 0.2 us by 1459 ns
    taus_s = {name: 0.2e-6 for name in ("vb1", "vb3", "vtg", "supply")} | {quantity: 1.5e-6}
    figures = start_figures(single_poles(**taus_s), tmp_path)
    assert figures["start_ns"] == pytest.approx(settled_after_ramp_ns(1.5e-6), abs=15)


def test_startup_reads_the_signal_tia_v_ce(tmp_path):
    # Q4 of the signal TIA at 0.8 VDD is the largest
    figures = start_figures(single_poles(c4_ratio=0.8), tmp_path)
    assert figures["vce_start_max_v"] == pytest.approx(0.8 * 2.5, abs=1e-3)


VCE_START_LIMIT_V = next(spec for spec in PROJECT["spec"] if spec["name"] == "vce_startup")["max"]
# every other V_CE at or under 0.5 VDD (1.25 V), so that Q4 of the signal TIA is the largest
LOW_CORES = """
xsig VDD VSS OUT core_nets c2_ratio=0.4 c4_ratio={c4_ratio}
xref VDD VSS OUTREF core_nets c2_ratio=0.4"""


def test_startup_v_ce_just_past_its_limit(tmp_path):
    under = start_figures(single_poles(c4_ratio=(VCE_START_LIMIT_V - 0.001) / 2.5, cores=LOW_CORES), tmp_path / "under")
    assert under["vce_start_max_v"] == pytest.approx(VCE_START_LIMIT_V - 0.001, abs=1e-4)
    over = start_figures(single_poles(c4_ratio=(VCE_START_LIMIT_V + 0.001) / 2.5, cores=LOW_CORES), tmp_path / "over")
    assert over["vce_start_max_v"] == pytest.approx(VCE_START_LIMIT_V + 0.001, abs=1e-4)
    assert under["vce_start_max_v"] < VCE_START_LIMIT_V < over["vce_start_max_v"]


def tau_settling_at(start_ns):
    return optimize.brentq(lambda tau_s: settled_after_ramp_ns(tau_s) - start_ns, 0.1e-6, 10e-6)


def test_startup_just_past_its_limit(tmp_path):
    under = start_figures(single_poles(vb1=tau_settling_at(START_LIMIT_NS - 50)), tmp_path / "under")
    assert under["start_ns"] < START_LIMIT_NS
    over = start_figures(single_poles(vb1=tau_settling_at(START_LIMIT_NS + 50)), tmp_path / "over")
    assert over["start_ns"] > START_LIMIT_NS


def bias_block_stand_in():
    """tia_pair with its own tia_bias from the deck, and the TIAs' nets as fixed shares of VDD."""
    text = (ROOT / "build" / "benches" / "tia_pair_startup.spice").read_text()
    start = text.index(".subckt tia_bias ")
    block = text[start:text.index(".ends", start) + len(".ends")]
    return f"""
.subckt tia_pair VDD VSS IN OUT OUTREF
Rin IN VSS 1k
Eout OUT VSS VDD VSS 0.48
Eoutref OUTREF VSS VDD VSS 0.48
xbias VDD VSS VB1 VB3 VTG tia_bias
{CORES.format(c4_ratio=0.2)}
.ends
{CORE_NETS}
{block}"""


@pytest.mark.parametrize("corner", ["cold_lv", "hot_hv"])
def test_startup_of_the_bias_block(tmp_path, corner):
    figures = start_figures(bias_block_stand_in(), tmp_path, corner)
    print(f"{corner}: " + ", ".join(f"{name} {figures[name]:.0f}" for name in
                                    ("start_vb1_ns", "start_vb3_ns", "start_vtg_ns", "start_supply_ns", "start_ns")))
    assert figures["start_ns"] < START_LIMIT_NS


def test_startup_of_the_bias_block_without_its_kick_fails(tmp_path):
    stand_in, count = re.subn(r"^XMNSK .*\n", "", bias_block_stand_in(), flags=re.M)
    assert count == 1
    figures = start_figures(stand_in, tmp_path, "cold_lv")
    assert figures["start_ns"] > START_LIMIT_NS


def test_startup_with_a_bias_net_missing_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="bench_startup"):
        start_figures(bias_block_stand_in().replace("xbias VDD VSS VB1 VB3 VTG", "xbias VDD VSS VB1 VB3 VTG2"), tmp_path)


def test_a_startup_run_that_stops_short_prints_no_figure(tmp_path):
    # at slow the defaults once ended the run at 1.745 us (timestep too small) and it still printed figures;
    # here ngspice's stop when interrupts it at 5 us
    change = ("tran 10n 100u 0 10n\n", "stop when time > 5u\ntran 10n 100u 0 10n\n")
    with pytest.raises(spice.SpiceError, match="bench_startup"):
        spice.run(spice.Deck("bench_startup", with_stand_in("startup", single_poles(), change)), tmp_path)
    log = run_log(tmp_path, "bench_startup")
    assert re.search(r"^error: the transient ends at 5\.\d+E-06 s, short of 100 us$", log, re.M), log[-2000:]
    assert not re.search(r"^(start_\w+|vce_start_max_v) =", log, re.M)


def test_a_startup_run_that_reaches_its_stop_prints_its_figures_and_no_error(tmp_path):
    start_figures(single_poles(), tmp_path)
    assert "error" not in run_log(tmp_path, "bench_startup").lower()


def test_startup_without_its_figure_fails(tmp_path):
    line = 'echo "start_ns = $&start_ns"\n'
    assert with_stand_in("startup", single_poles()).count(line) == 1
    with pytest.raises(AssertionError, match="the startup bench printed no start_ns"):
        start_figures(single_poles(), tmp_path, change=(line, ""))
