import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from stagesizer import apply, dc, kit, verify
from tests.topology.test_cb_tia import study_design

ROOT = Path(__file__).resolve().parents[2]
INSTANCE = re.compile(r"^(X\S+) (.*?) (npn13G2|rppd|cap_cmim|sg13_hv_nmos)\s*(.*)$")


def drawn(tmp_path, design, replica_units_q1=None):
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    apply.apply(design, tmp_path, "a test", replica_units_q1)
    return {cell: verify.netlist(tmp_path, cell, tmp_path / "spice").read_text() for cell in ("tia_core", "tia_replica")}


def devices(text):
    found = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match:
            name, nodes, model, parameters = match.groups()
            found[name] = (nodes.split(), model, dict(part.split("=") for part in parameters.split()))
    return found


def test_every_device_of_the_netlisted_core_matches_the_sizes(tmp_path):
    design = study_design()
    core = design.core
    netlists = drawn(tmp_path, design)
    found = devices(netlists["tia_core"])
    for prefix, units in (("XQ1_", core.n1), ("XQ2_", core.n2), ("XQ3_", core.n3), ("XQ4_", core.n4)):
        names = [name for name in found if name.startswith(prefix)]
        assert len(names) == units, prefix
        assert all(found[name][2] == {"Nx": "1"} for name in names)
    for resistor in dc.RESISTORS:
        nodes, model, parameters = found[f"XR_{resistor.split('_')[1].upper()}"]
        width, length = (float(parameters[key]) * 1e6 for key in ("w", "l"))
        assert width == pytest.approx(core.width_um(resistor))
        assert kit.rppd_resistance_ohm(width, length) == pytest.approx(getattr(core, f"{resistor}_ohm"), rel=1e-3)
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


def test_the_replica_may_have_a_q1_unit_fewer(tmp_path):
    design = study_design()
    netlists = drawn(tmp_path, design, replica_units_q1=design.core.n1 - 1)
    assert len([name for name in devices(netlists["tia_replica"]) if name.startswith("XQ1_")]) == design.core.n1 - 1
    assert len([name for name in devices(netlists["tia_core"]) if name.startswith("XQ1_")]) == design.core.n1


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
    (tmp_path / "xschem").write_text("a file where the folder should be\n")
    with pytest.raises(apply.ApplyError, match="cannot write"):
        apply.apply(study_design(), tmp_path, "a test")
