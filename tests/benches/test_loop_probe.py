"""The loop bench reads loops of known gain, finds R_F in a flat netlist as in the schematic, and refuses bad input."""

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from stagesizer import apply, probe, verify

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "build" / "spice" / "tia_pair.spice"
FLAT = ROOT / "tests" / "cases" / "loop" / "tia_pair_flat.spice"
FLATTENED_FROM = ROOT / "tests" / "cases" / "loop" / "tia_pair_917f398.spice"

# The stand-in's loop, broken at R_F's OUT side: Q2 (20 mS) into R1 = 1 kohm and C1 = 1.6 pF, then GOUT (0.2 S)
# into OUT, where the bench's 50 ohm and 1 pF sit beside RF + RX = 50 ohm (above 10 MHz the 3.3 nF in series with
# the 50 ohm is nearly a short):
#   T(f) = T0 / ((1 + jf/f1) (1 + jf/f2))
#   T0 = GOUT * gm2 R1 * RX / (RF + RX) * (50 || 50) = 0.2 * 20 * 0.5 * 25 = 50, 33.98 dB
#   f1 = 1 / (2 pi 1k 1.6p) = 99.47 MHz, f2 = 1 / (2 pi 25 ohm 1 pF) = 6.366 GHz
#   |T| = 1: (1 + fc^2/f1^2) (1 + fc^2/f2^2) = 2500, a quadratic in fc^2, gives fc = 4.162 GHz
#   pm = 180 - atan(4.162 / 0.09947) - atan(4.162 / 6.366) = 180 - 88.63 - 33.17 = 58.20 degrees
#   t0 = 33.98 - 10 log(1 + (10 / 99.47)^2) = 33.94 dB
# Both halves of the probe count here: Tv and Ti are each about 2 T, so either run alone reads 6 dB high.
# Q1 has its collector on x, as in tia_core, and carries no signal.
PM_DEG, T0_DB, FC_HZ = 58.20, 33.94, 4.162e9


def stand_in(g_out="0.2", feedback="RF OUT x 25"):
    return f"""* a test stand-in for tia_pair: an ideal two-pole loop around R_F
.subckt npn_ideal C B E S gm=1m
G1 C E B E {{gm}}
.ends
.subckt tia_pair VDD VSS IN OUT OUTREF
XQ1 x VB1 IN VSS npn_ideal gm=1m
VBIAS VB1 VSS 0.9
RS IN VSS 1k
XQ2 a x VSS VSS npn_ideal gm=20m
R1 a VSS 1k
C1 a VSS 1.6p
GOUT VSS OUT a VSS {g_out}
{feedback}
RX x VSS 25
RREF OUTREF VSS 1k
RSUPPLY VDD VSS 1k
.ends
"""


def files(folder, text):
    netlist, header = folder / "stand_in.spice", folder / "header.spice"
    netlist.write_text(text)
    header.write_text(".temp 27\n.param vdd=2.5\n")
    return netlist, header


def figures(printed):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in printed.splitlines() if "=" in line)}


# known loops

def test_a_two_pole_loop_of_known_margin_as_signoff_runs_it(tmp_path, monkeypatch, capsys):
    netlist, header = files(tmp_path, stand_in())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert probe.main([]) == 0
    read = figures(capsys.readouterr().out)
    assert read["pm_deg"] == pytest.approx(PM_DEG, abs=2)
    assert read["t0_db"] == pytest.approx(T0_DB, abs=0.2)
    assert read["fc_hz"] == pytest.approx(FC_HZ, rel=0.01)


def test_the_probe_placed_the_wrong_way_round_fails(tmp_path):
    text = (ROOT / "stagesizer" / "probe.py").read_text()
    right = "probe_cards(forward, back), forward, back"
    assert text.count(right) == 1
    path = tmp_path / "probe_swapped.py"
    path.write_text("# Deliberate test bug: a copy of stagesizer/probe.py whose probe has its forward and back sides\n"
                    "# swapped, which the loop bench must refuse.\n" + text.replace(right, "probe_cards(back, forward), forward, back"))
    spec = importlib.util.spec_from_file_location("probe_swapped", path)
    swapped = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(swapped)
    # the swapped probe reads T far from 0 degrees at 10 MHz, before any crossover is looked for
    with pytest.raises(swapped.LoopError, match="no negative feedback"):
        swapped.measure(*files(tmp_path, stand_in()), tmp_path)


def test_a_loop_of_the_wrong_sign_is_refused(tmp_path):
    # GOUT turned round: T = -T0 / ((1 + jf/f1) (1 + jf/f2)) is positive feedback, whose phase at 10 MHz is 180
    with pytest.raises(probe.LoopError, match="phase of T at 10 MHz is .* no negative feedback"):
        probe.measure(*files(tmp_path, stand_in("-0.2")), tmp_path)


def test_the_feedback_sense_just_inside_and_just_past_its_bound():
    # T0 = 10 turned by a fixed phase, with a pole at 1 GHz that adds 0.57 degrees of lag at 10 MHz: a turn of
    # 44 degrees either way is still read, 46 is refused
    frequency = np.logspace(6, 11, 501)
    for turn, refused in ((44, False), (-44, False), (46, True), (-46, True)):
        loop_gain = 10 * np.exp(1j * np.radians(turn)) / (1 + 1j * frequency / 1e9)
        if refused:
            with pytest.raises(probe.LoopError, match="no negative feedback"):
                probe.loop_figures(frequency, loop_gain)
        else:
            assert probe.loop_figures(frequency, loop_gain)["pm_deg"] == pytest.approx(
                180 - math.degrees(math.atan(math.sqrt(99))) + turn, abs=0.5)


def loop_gain(g_out_s, frequency_hz):
    """T of the stand-in with the bench's load: 10 GOUT Z_OUT / (1 + jf/f1), Z_OUT being RF + RX, 1 pF and the
    50 ohm through its coupling capacitor in parallel."""
    omega = 2 * np.pi * np.asarray(frequency_hz)
    coupled = 50 + 1 / (1j * omega * apply.coupling_capacitance_f(verify.SPECIFIED_RATE_BPS))
    z_out = 1 / (1 / 50 + 1j * omega * 1e-12 + 1 / coupled)
    return 10 * g_out_s * z_out / (1 + 1j * np.asarray(frequency_hz) / 99.47e6)


SWEEP_HZ = np.logspace(6, 11, 501)
# |T| is largest at the sweep's 1 MHz, where the coupling capacitor lifts the load to 31.3 ohm: 0.98 there
UNDER_S = 0.98 / np.max(np.abs(loop_gain(1.0, SWEEP_HZ)))


def test_a_loop_just_under_and_just_over_one(tmp_path):
    # GOUT 3.133 mS peaks at |T| = 0.98 at 1 MHz and never reaches 1. GOUT 4.08 mS (T = 1.02 above the coupling
    # capacitor's corner) falls through 1 at 20.38 MHz, with pm = 180 + arg T there = 166.9 degrees
    assert np.max(np.abs(loop_gain(UNDER_S, SWEEP_HZ))) == pytest.approx(0.98)
    (tmp_path / "under").mkdir()
    with pytest.raises(probe.LoopError, match="never falls through 1"):
        probe.measure(*files(tmp_path / "under", stand_in(f"{UNDER_S:.6g}")), tmp_path / "under")
    crossing_hz = optimize.brentq(lambda frequency: abs(loop_gain(4.08e-3, frequency)) - 1, 5e6, 1e8)
    (tmp_path / "over").mkdir()
    read, _, _ = probe.measure(*files(tmp_path / "over", stand_in("4.08m")), tmp_path / "over")
    assert read["fc_hz"] == pytest.approx(crossing_hz, rel=0.01)
    assert read["pm_deg"] == pytest.approx(180 + math.degrees(np.angle(loop_gain(4.08e-3, crossing_hz))), abs=1)


def test_a_loop_that_never_reaches_one_prints_no_figure(tmp_path, capsys):
    netlist, header = files(tmp_path, stand_in(f"{UNDER_S:.6g}"))
    assert probe.main(["--netlist", str(netlist), "--corner", "tt", "--folder", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "pm_deg" not in printed.out and len(printed.err.strip().splitlines()) == 1


def test_a_simulation_that_fails_exits_non_zero(tmp_path, capsys):
    netlist, _ = files(tmp_path, stand_in(feedback="RF OUT x 25\nXLOST a VSS no_such_cell"))
    assert probe.main(["--netlist", str(netlist), "--corner", "tt", "--folder", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "pm_deg" not in printed.out and "loop" in printed.err


def test_tians_formula_on_a_two_port_of_known_return_ratio():
    # forward side i = yl v, return side i = ys v_back + g v_forward: T = g / (ys + yl)
    yl, ys, g = 0.004 + 0.001j, 0.03 + 0.02j, 1.7 - 0.4j
    forward = ys / (yl + ys + g)
    into_back = (ys + g) / (yl + ys + g)
    assert probe.tian_loop_gain(forward, forward - 1, into_back) == pytest.approx(g / (ys + yl))


def test_a_loop_that_rises_through_one_again_is_refused():
    frequency = np.logspace(6, 11, 501)
    loop_gain = 10 / (1 + 1j * frequency / 1e8) + 2 * (frequency / 1e11) ** 2
    with pytest.raises(probe.LoopError, match="rises through 1 again"):
        probe.loop_figures(frequency, loop_gain)


# finding R_F

def test_r_f_of_the_signal_tia_in_the_schematic_is_its_chain_of_segments():
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: run make netlists"
    devices = probe.flatten(probe.read(SCHEMATIC.read_text(), "tia_pair.spice"))
    chain = probe.feedback_chain(devices)
    assert [(part.name, part.nodes[:2], side) for part, side in chain] == [
        ("Xxsig_R_F_0", ["OUT", "xsig_r_f_link1"], 0), ("Xxsig_R_F_1", ["xsig_r_f_link1", "xsig_x"], 0)]


def test_r_f_in_the_flat_case_by_its_nets():
    devices = probe.flatten(probe.read(FLAT.read_text(), FLAT.name))
    chain = probe.feedback_chain(devices)
    assert [(part.name, part.nodes[:2], side) for part, side in chain] == [("X68", ["OUT__1", "xsig_x"], 0)]
    cards, forward, back, alongside = probe.probed(devices, chain)
    assert (forward, back, alongside) == ("tian_f", "OUT__1", ["Cw6"])
    assert "X69 OUTREF xref_x VSS rppd l=20.44u w=3u" in cards


# R_F in segments: a stand-in of two, and the schematic's netlist in the form of an rc extraction

TWO_SEGMENTS = "RF1 OUT link 12.5\nRF2 link x 12.5"


def test_a_two_segment_r_f_reads_as_the_loop_of_one(tmp_path):
    (tmp_path / "one").mkdir()
    (tmp_path / "two").mkdir()
    one, _, _ = probe.measure(*files(tmp_path / "one", stand_in()), tmp_path / "one")
    two, chain, _ = probe.measure(*files(tmp_path / "two", stand_in(feedback=TWO_SEGMENTS)), tmp_path / "two")
    assert [(part.name, side) for part, side in chain] == [("RF1", 0), ("RF2", 0)]
    assert two["pm_deg"] == pytest.approx(PM_DEG, abs=2) and two["pm_deg"] == pytest.approx(one["pm_deg"], abs=0.01)
    assert two["t0_db"] == pytest.approx(one["t0_db"], abs=0.001)


def test_a_chain_turned_round_is_followed_from_out():
    text = stand_in(feedback="RF2 x link 12.5\nRF1 link OUT 12.5")
    devices = probe.flatten(probe.read(text, "stand_in.spice"))
    assert [(part.name, side) for part, side in probe.feedback_chain(devices)] == [("RF1", 1), ("RF2", 1)]


@pytest.mark.parametrize("feedback, says", [
    (TWO_SEGMENTS + "\nRLEAK link VSS 1meg", "RF1 ends on link, which joins 3 terminals, not the two of a link"),
    (TWO_SEGMENTS + "\nXQ9 link VB1 IN VSS npn_ideal gm=1m", "RF1 ends on link, which joins 3 terminals"),
    ("RF1 OUT link 12.5", "RF1 ends on link, which joins 1 terminal, not the two"),
    ("RF1 OUT link 12.5\nCLINK link VSS 1p", "RF1 ends on link, which joins 1 terminal"),
    ("RF1 OUT link 12.5\nVLINK link x 0", "link leads from RF1 to VLINK, which is no further segment"),
], ids=["a third resistor on the link", "a transistor on the link", "a segment missing",
        "a segment missing, its link capacitance kept", "a source in place of a segment"])
def test_a_broken_chain_is_no_r_f(tmp_path, capsys, feedback, says):
    netlist, _ = files(tmp_path, stand_in(feedback=feedback))
    assert probe.main(["--netlist", str(netlist), "--corner", "tt", "--folder", str(tmp_path)]) == 2
    error = one_line_refusal(capsys.readouterr())
    assert "no R_F in tia_pair" in error and says in error


def test_two_chains_from_out_to_x_are_refused():
    text = stand_in(feedback=TWO_SEGMENTS + "\nRG1 OUT other 12.5\nRG2 other x 12.5")
    with pytest.raises(probe.ProbeError, match="2 resistors in tia_pair could be R_F.*RF1 \\+ RF2 \\(OUT to x\\)"):
        probe.feedback_chain(probe.flatten(probe.read(text, "stand_in.spice")))


def extracted(text, broken=None, capacitance=True):
    """The schematic's netlist flat, in the form of signoff's rc extraction: devices renumbered, x1/n as x1_n, R_F's
    OUT side and its link each on pieces of their nets joined by wiring resistors, and wiring capacitance on OUT, X
    and the link (made up for the test). broken: "third" puts a resistor on R_F's link, "missing" drops R_F's second
    segment."""
    devices = probe.flatten(probe.read(text, "tia_pair.spice"))
    link = "xsig_r_f_link1"
    cards = []
    for number, part in enumerate(devices):
        nodes = list(part.nodes)
        if part.name == "Xxsig_R_F_0":
            nodes[:2] = ["OUT__1", f"{link}__1"]
        elif part.name == "Xxsig_R_F_1":
            if broken == "missing":
                continue
            nodes[0] = f"{link}__2"
        cards.append(" ".join([f"X{number}", *nodes, part.cell, *part.rest]))
    wiring = ["Rw0 OUT OUT__1 0.35", f"Rw1 {link}__1 {link}__2 0.2"]
    if capacitance:
        wiring += [f"Cw0 {link}__1 VSS 1.2e-15", "Cw1 xsig_x VSS 2.1e-15", "Cw2 OUT VSS 4.6e-15",
                   f"Cw3 OUT {link}__2 0.3e-15", "Cw4 OUT xsig_x 0.2e-15"]
    if broken == "third":
        wiring.append(f"Xstray {link}__2 VSS VSS rppd w=1e-6 l=10e-6 m=1 b=0")
    ports = re.search(r"^\.subckt tia_pair (.*)$", text, re.M).group(1)
    return "\n".join(["* the schematic of tia_pair flat, in the form of an rc extraction, written by a test",
                      f".subckt tia_pair {ports}", *cards, *wiring, ".ends tia_pair"]) + "\n"


def test_r_f_in_segments_in_the_form_of_an_rc_extraction_of_the_schematic():
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: run make netlists"
    text = extracted(SCHEMATIC.read_text())
    devices = probe.flatten(probe.read(text, "extracted.spice"))
    chain = probe.feedback_chain(devices)
    assert [part.nodes[:2] for part, _ in chain] == [["OUT__1", "xsig_r_f_link1__1"], ["xsig_r_f_link1__2", "xsig_x"]]
    cards, forward, back, alongside = probe.probed(devices, chain)
    assert (forward, back, sorted(alongside)) == ("tian_f", "OUT__1", ["Cw3", "Cw4"])
    assert "Rw1 xsig_r_f_link1__1 xsig_r_f_link1__2 0.2" in cards


@pytest.mark.parametrize("broken, says", [("third", "which joins 3 terminals"), ("missing", "which joins 1 terminal")])
def test_a_broken_chain_in_the_extraction_form_is_no_r_f(broken, says):
    text = extracted(SCHEMATIC.read_text(), broken)
    with pytest.raises(probe.ProbeError, match=f"no R_F in tia_pair: .*{says}"):
        probe.feedback_chain(probe.flatten(probe.read(text, "extracted.spice")))


def test_the_extraction_form_reads_as_the_segmented_schematic_at_tt(tmp_path):
    schematic, _, _ = probe.measure(SCHEMATIC, write_header(tmp_path / "schematic"), tmp_path / "schematic")
    read = {}
    for capacitance in (False, True):
        folder = tmp_path / f"flat_{capacitance}"
        folder.mkdir()
        (folder / "extracted.spice").write_text(extracted(SCHEMATIC.read_text(), capacitance=capacitance))
        read[capacitance], _, _ = probe.measure(folder / "extracted.spice", write_header(folder / "header"), folder)
    # with the wires' pieces alone, the loop is the schematic's
    assert read[False]["pm_deg"] == pytest.approx(schematic["pm_deg"], abs=0.2)
    assert read[False]["fc_hz"] == pytest.approx(schematic["fc_hz"], rel=0.005)
    # the made-up wiring capacitance moves the crossover and the margin, not the loop gain at 10 MHz
    assert read[True]["t0_db"] == pytest.approx(schematic["t0_db"], abs=0.1)
    assert 20 < read[True]["pm_deg"] < 90 and read[True]["pm_deg"] != pytest.approx(schematic["pm_deg"], abs=0.2)


def test_the_flat_case_reads_as_the_schematic_it_was_flattened_from_at_tt(tmp_path):
    # the case's made-up wiring moves the crossover, not the loop gain at 10 MHz
    schematic, _, _ = probe.measure(FLATTENED_FROM, write_header(tmp_path / "schematic"), tmp_path / "schematic")
    flat, _, _ = probe.measure(FLAT, write_header(tmp_path / "flat"), tmp_path / "flat")
    assert flat["t0_db"] == pytest.approx(schematic["t0_db"], abs=0.1)
    assert flat["pm_deg"] == pytest.approx(schematic["pm_deg"], abs=6)
    assert 20 < flat["pm_deg"] < 90


def write_header(folder):
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(probe.corner_header("tt"))
    return header


# bad input

PORTS = "has the ports VDD VSS IN OUT.*; the loop bench ties exactly VDD VSS IN OUT OUTREF"


@pytest.mark.parametrize("case, text, says", [
    ("none", stand_in(feedback="RF OUT y 25\nRY y VSS 25"), "no R_F in tia_pair: looked for a chain of resistor"
                                                          " segments from OUT"),
    ("two", stand_in(feedback="RF OUT x 25\nRF2 OUT x 1meg"), "2 resistors in tia_pair could be R_F"),
    ("garbled", stand_in()[:stand_in().rindex(".ends")], ".subckt tia_pair has no .ends"),
    ("four ports", stand_in().replace("tia_pair VDD VSS IN OUT OUTREF", "tia_pair VDD VSS IN OUT"), PORTS),
    ("six ports", stand_in().replace("tia_pair VDD VSS IN OUT OUTREF", "tia_pair VDD VSS IN OUT OUTREF VB1"), PORTS),
    ("a port twice", stand_in().replace("tia_pair VDD VSS IN OUT OUTREF", "tia_pair VDD VSS IN OUT OUTREF OUT"), PORTS),
], ids=lambda value: value if len(value) < 20 else None)
def test_bad_netlists_fail_in_one_line(tmp_path, capsys, case, text, says):
    netlist, _ = files(tmp_path, text)
    assert probe.main(["--netlist", str(netlist), "--corner", "tt", "--folder", str(tmp_path)]) == 2
    printed = capsys.readouterr()
    assert printed.out == "" and len(printed.err.strip().splitlines()) == 1
    assert re.search(says, printed.err)
    assert not (tmp_path / "loop").exists()


def one_line_refusal(printed):
    assert "pm_deg" not in printed.out and len(printed.err.strip().splitlines()) == 1
    assert "Traceback" not in printed.err
    return printed.err


@pytest.mark.parametrize("case", ["missing", "a folder"])
def test_an_unreadable_netlist_fails_in_one_line(tmp_path, capsys, case):
    netlist = tmp_path / "stand_in.spice"
    if case == "a folder":
        netlist.mkdir()
    assert probe.main(["--netlist", str(netlist), "--corner", "tt", "--folder", str(tmp_path)]) == 2
    assert f"cannot read {netlist}" in one_line_refusal(capsys.readouterr())


def test_a_missing_corner_header_or_a_garbled_seed_fails_in_one_line(tmp_path, capsys, monkeypatch):
    netlist, header = files(tmp_path, stand_in())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert probe.main([]) == 2
    assert "no corner header" in one_line_refusal(capsys.readouterr())
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_SEED", "1x")
    assert probe.main([]) == 2
    assert "$SIGNOFF_SEED is '1x', not a whole number" in one_line_refusal(capsys.readouterr())


def written(kept):
    """probe.deck with the voltage run's raw file cut to the vectors kept (none: no write at all)."""
    whole = probe.deck

    def changed(*arguments, **options):
        text, resistor, alongside, vectors = whole(*arguments, **options)
        line = f"write tian_voltage.raw {' '.join(vectors)}"
        assert text.count(line) == 1
        new = f"write tian_voltage.raw {' '.join(vectors[:kept])}" if kept else ""
        return text.replace(line, new), resistor, alongside, vectors
    return changed


@pytest.mark.parametrize("kept, says", [(0, "the run wrote no tian_voltage.raw"),
                                        (2, r"the tian_voltage run wrote no i\(v\.xdut\.vtian\)$"),
                                        (1, r"the tian_voltage run wrote no v\(out\), i\(v\.xdut\.vtian\)$")])
def test_a_run_that_writes_no_trace_or_lacks_a_vector_fails_in_one_line(tmp_path, capsys, monkeypatch, kept, says):
    monkeypatch.setattr(probe, "deck", written(kept))
    netlist, _ = files(tmp_path, stand_in())
    assert probe.main(["--netlist", str(netlist), "--corner", "tt", "--folder", str(tmp_path)]) == 1
    assert re.search(says, one_line_refusal(capsys.readouterr()).strip())


def test_the_bench_takes_its_environment_from_the_sizes(tmp_path):
    assert probe.sized_environment(ROOT / "designs" / "tia_pair" / "sizes.toml") == probe.ENVIRONMENT
    variant = (ROOT / "designs" / "tia_pair" / "sizes.toml").read_text().replace("c_pd_f = 3e-13", "c_pd_f = 5e-13")
    variant = variant.replace("rate_bps = 5e09", "rate_bps = 2.5e09").replace("f_tia_hz = 3.5e09", "f_tia_hz = 1.75e09")
    variant = variant.replace("noise_stop_hz = 3.5e09", "noise_stop_hz = 1.75e09")
    assert "c_pd_f = 5e-13" in variant and "rate_bps = 2.5e09" in variant
    (tmp_path / "sizes.toml").write_text(variant)
    lines = probe.sized_environment(tmp_path / "sizes.toml")
    assert "Cpd in 0 5e-13" in lines and "Cblock out outl 6.8e-09" in lines


def test_a_missing_or_garbled_sizes_file_fails_the_bench(tmp_path, capsys):
    netlist, _ = files(tmp_path, stand_in())
    (tmp_path / "garbled.toml").write_text("n1 = = 4\n")
    for sizes in (tmp_path / "none.toml", tmp_path / "garbled.toml"):
        assert probe.main(["--netlist", str(netlist), "--corner", "tt", "--folder", str(tmp_path),
                           "--sizes", str(sizes)]) == 2
        printed = capsys.readouterr()
        assert "pm_deg" not in printed.out and ("cannot read" in printed.err or "not TOML" in printed.err)
