import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from stagesizer import apply, dc, kit, verify
from tests import patched
from tests.topology.test_cb_tia import segmented_study_design, study_design

ROOT = Path(__file__).resolve().parents[2]
INSTANCE = re.compile(r"^(X\S+) (.*?) (npn13G2|rppd|cap_cmim|sg13_hv_nmos)\s*(.*)$")


def drawn(tmp_path, design):
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    apply.apply(design, tmp_path, "a test")
    return {cell: verify.netlist(tmp_path, cell, tmp_path / "spice").read_text() for cell in ("tia_core", "tia_replica")}


def devices(text):
    found = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match:
            name, nodes, model, parameters = match.groups()
            found[name] = (nodes.split(), model, dict(part.split("=") for part in parameters.split()))
    return found


ENDS = {"r_s": ("IN", "VSS"), "r_l1": ("VDD", "x"), "r_f": ("OUT", "x"), "r_e2": ("e2", "VSS"), "r_l2": ("VDD", "y"),
        "r_c4": ("VDD", "c4")}


def segments_of(found, resistor):
    """The netlisted segments of a resistor, R_F_0 first, as (nodes, parameters)."""
    prefix = f"X{resistor.upper()}_"
    names = sorted((name for name in found if re.fullmatch(re.escape(prefix) + r"\d+", name)),
                   key=lambda name: int(name[len(prefix):]))
    return [(found[name][0], found[name][2]) for name in names]


def drawn_value_ohm(segments, connection):
    """The tt value of a resistor from its netlisted segments."""
    values = [kit.rppd_resistance_ohm(float(parameters["w"]) * 1e6, float(parameters["l"]) * 1e6)
              for _, parameters in segments]
    return sum(values) if connection == "series" else 1 / sum(1 / value for value in values)


def check_segments(found, core, ends=ENDS):
    for resistor in dc.RESISTORS:
        split = core.split(resistor)
        segments = segments_of(found, resistor)
        assert len(segments) == split.count, resistor
        width, length = core.segment_um(resistor)
        for nodes, parameters in segments:
            assert float(parameters["w"]) * 1e6 == pytest.approx(width)
            assert float(parameters["l"]) * 1e6 == pytest.approx(length, abs=0.0025)
            assert nodes[2] == "VSS"
        plus, minus = ends[resistor]
        if split.connection == "parallel":
            assert all(nodes[:2] == [plus, minus] for nodes, _ in segments), resistor
        else:
            # a chain from plus to minus through links that join exactly two segment terminals
            chain = [node for nodes, _ in segments for node in nodes[:2]]
            assert chain[0] == plus and chain[-1] == minus, resistor
            links = chain[1:-1]
            assert all(links[index] == links[index + 1] for index in range(0, len(links), 2)), resistor
            assert len(set(links)) == split.count - 1
        assert drawn_value_ohm(segments, split.connection) == pytest.approx(getattr(core, f"{resistor}_ohm"),
                                                                            rel=1e-3)


def test_every_device_of_the_netlisted_core_matches_the_sizes(tmp_path):
    design = segmented_study_design()
    core = design.core
    netlists = drawn(tmp_path, design)
    found = devices(netlists["tia_core"])
    for prefix, units in (("XQ1_", core.n1), ("XQ2_", core.n2), ("XQ3_", core.n3), ("XQ4_", core.n4)):
        names = [name for name in found if name.startswith(prefix)]
        assert len(names) == units, prefix
        assert all(found[name][2] == {"Nx": "1"} for name in names)
    assert {split.connection for split in core.segments.values()} == {"series", "parallel"}
    check_segments(found, core)
    for name, capacitance in (("XCPEAK", design.c_peak_f), ("XCC4", design.c_c4_f)):
        parameters = found[name][2]
        side = float(parameters["w"]) * 1e6
        assert kit.cmim_capacitance_f(side, side) == pytest.approx(capacitance, rel=5e-3)
    assert found["XMTAIL"][2]["ng"] == "10"
    # no subcircuit of ours is multiplied, and every kit device is drawn once
    assert all(parameters.get("m", "1") == "1" for _, _, parameters in found.values())
    assert ".subckt tia_core VDD VSS IN OUT VB1 VB3 VTG" in netlists["tia_core"]


def test_the_replica_is_the_core_with_its_input_open(tmp_path):
    netlists = drawn(tmp_path, study_design())
    core, replica = devices(netlists["tia_core"]), devices(netlists["tia_replica"])
    assert set(core) == set(replica)
    assert ".subckt tia_replica VDD VSS OUT VB1 VB3 VTG" in netlists["tia_replica"]
    assert replica["XQ1_0"][0][2] == "in" and core["XQ1_0"][0][2] == "IN"


def test_the_replica_fault_leaves_one_q1_unit_in_place_with_every_terminal_on_vss(tmp_path):
    design = study_design()
    replica = devices(patched.faulted_replica(design, tmp_path / "faulted"))
    clean = devices(drawn(tmp_path / "clean", design)["tia_replica"])
    last = f"XQ1_{design.core.n1 - 1}"
    assert set(replica) == set(clean)
    assert replica[last][0] == ["VSS"] * 4 and clean[last][0] == ["x", "VB1", "in", "VSS"]
    assert all(replica[name] == clean[name] for name in clean if name != last)


def test_stale_names_the_files_that_other_sizes_would_change(tmp_path):
    design = study_design()
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    apply.apply(design, tmp_path, "a test")
    assert apply.stale(design, tmp_path) == []
    other = replace(design, core=replace(design.core, r_f_ohm=1900.0))
    assert apply.stale(other, tmp_path) == ["xschem/tia_core.sch", "xschem/tia_replica.sch"]


def test_lengths_keep_to_the_grid():
    assert apply.drawn_um(20.7231) == 20.725
    assert apply.drawn_um(2.1849) == 2.185


def test_a_folder_that_cannot_be_written_is_refused(tmp_path):
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    (tmp_path / "views").write_text("a file where the folder should be\n")
    with pytest.raises(apply.ApplyError, match="cannot write"):
        apply.apply(study_design(), tmp_path, "a test")
    assert apply.stale(study_design(), tmp_path)


def test_without_the_bias_block_nothing_is_drawn(tmp_path):
    with pytest.raises(apply.ApplyError, match="cannot read .*tia_bias"):
        apply.apply(study_design(), tmp_path, "a test")
    assert not (tmp_path / "xschem").exists()


def test_the_bias_block_follows_the_sizes():
    design = study_design()
    text = apply.bias_text(design, (ROOT / "xschem" / "tia_bias.sch").read_text())
    found = {match.group(1): dict(part.split("=", 1) for part in match.group(2).split())
             for match in re.finditer(r"\{name=(\S+) ([^}]*)\}", text)}

    # 3 uA in each 4 um finger, one instance a finger: 44 uA a Q1 unit is 58.665 um, the tail's tenth 133.335 um
    mpb1 = [name for name in found if re.fullmatch(r"MPB1_\d+", name)]
    assert len(mpb1) == 15 and {found[name]["w"] for name in mpb1} == {"3.91u"}
    mptg = [name for name in found if re.fullmatch(r"MPTG_\d+", name)]
    assert len(mptg) == 33 and {found[name]["w"] for name in mptg} == {"4.04u"}

    r_b1 = sum(kit.rppd_resistance_ohm(2.0, float(found[name]["l"]) * 1e6) for name in found if name.startswith("RB1_"))
    assert r_b1 == pytest.approx(design.core.n1 * design.core.r_s_ohm, rel=1e-3)
    rb3 = [name for name in found if re.fullmatch(r"RB3_\d+", name)]
    assert len(rb3) == apply.RB3_SEGMENTS
    r_b3 = sum(kit.rppd_resistance_ohm(1.0, float(found[name]["l"]) * 1e6) for name in rb3)
    assert r_b3 * apply.V_B3_CURRENT_A == pytest.approx(design.v_b3_v, rel=1e-3)
    assert found["MNTG"]["w"] == "5u" and found["MNTG"]["l"] == "0.9u"

    mark = apply.BIAS_MARK.format(command="stagesizer apply")
    with pytest.raises(apply.ApplyError, match="0 lines marking"):
        apply.bias_text(design, text.replace(mark, "T {no mark}"))


# the committed design: its schematics are drawn from its sizes, and their netlists hold what the sizes say

SIZES = ROOT / "designs" / "tia_pair" / "sizes.toml"


def test_the_committed_schematics_are_drawn_from_the_committed_sizes():
    from stagesizer import report
    design, _ = report.read(SIZES)
    assert apply.stale(design, ROOT) == []


def test_every_device_of_the_netlisted_pair_matches_the_committed_sizes():
    from stagesizer import report
    design, data = report.read(SIZES)
    core = design.core
    texts = {}
    for cell in ("tia_core", "tia_replica", "tia_bias", "tia_pair"):
        path = ROOT / "build" / "spice" / f"{cell}.spice"
        assert path.is_file(), f"{path} is missing: run make netlists"
        texts[cell] = path.read_text()
    for cell in ("tia_core", "tia_replica"):
        found = devices(texts[cell])
        for prefix, units in (("XQ1_", core.n1), ("XQ2_", core.n2), ("XQ3_", core.n3), ("XQ4_", core.n4)):
            assert len([name for name in found if name.startswith(prefix)]) == units, (cell, prefix)
        ends = ENDS if cell == "tia_core" else {**ENDS, "r_s": ("in", "VSS")}
        check_segments(found, core, ends)
        for resistor in dc.RESISTORS:
            written = data["core"]["segments"][resistor]
            for _, parameters in segments_of(found, resistor):
                assert float(parameters["l"]) * 1e6 == pytest.approx(written["l_um"], abs=0.0025)
                assert float(parameters["w"]) * 1e6 == pytest.approx(written["w_um"], abs=0.0025)
        side = float(found["XCPEAK"][2]["w"]) * 1e6
        assert side == pytest.approx(data["capacitors"]["c_peak_side_um"], abs=0.005)
    assert "xsig VDD VSS IN OUT VB1 VB3 VTG tia_core" in texts["tia_pair"]
    assert "xref VDD VSS OUTREF VB1 VB3 VTG tia_replica" in texts["tia_pair"]
    assert "xbias VDD VSS VB1 VB3 VTG tia_bias" in texts["tia_pair"]


@pytest.mark.parametrize("patch", sorted((ROOT / "tests" / "faults").glob("*.patch")), ids=lambda path: path.stem)
def test_every_planted_fault_applies_to_the_committed_files_and_says_it_is_a_test_bug(patch, tmp_path):
    # a resize moves the lines a patch of sizes.toml or of the generator holds; signoff's fault check would then
    # report an error instead of a catch
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug:")
    targets = re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.M)
    assert targets, f"{patch.name} patches no file"
    for target in targets:
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / target, tmp_path / target)
    done = subprocess.run(["patch", "-p1", "--dry-run", "-d", str(tmp_path), "-i", str(patch)], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
