from pathlib import Path

import pytest

from stagesizer import kit

GARBLED = Path(__file__).resolve().parents[1] / "cases" / "kit_garbled"


def test_parameters_read_from_the_kit():
    assert kit.rppd_sheet_ohm("typ") == 260.0
    assert kit.rppd_sheet_ohm("bcs") < kit.rppd_sheet_ohm("typ") < kit.rppd_sheet_ohm("wcs")
    geometry = kit.rppd_geometry()
    assert geometry["head_ohm_m"] == pytest.approx(35e-6)
    capacitance = kit.cmim_capacitance("typ")
    assert capacitance["area_f_per_um2"] == pytest.approx(1.5e-15)
    assert kit.cmim_capacitance("wcs")["area_f_per_um2"] == pytest.approx(1.1 * 1.5e-15)


def test_unknown_kit_and_corner_fail():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.models("nokit")
    with pytest.raises(kit.KitError, match="corner"):
        kit.rppd_sheet_ohm("slowest")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.root()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no kit"):
        kit.models()


def test_garbled_model_files_fail(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(GARBLED))
    with pytest.raises(kit.KitError, match="two-hundred-sixty"):
        kit.rppd_sheet_ohm("typ")
    with pytest.raises(kit.KitError, match="res_bcs"):
        kit.rppd_sheet_ohm("bcs")
    with pytest.raises(kit.KitError, match="cmim_core"):
        kit.cmim_capacitance("typ")
    with pytest.raises(kit.KitError, match="resistors_mod.lib"):
        kit.rppd_geometry()
