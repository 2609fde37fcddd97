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
    with pytest.raises(kit.KitError, match="rzspec"):
        kit.rppd_geometry()
    with pytest.raises(kit.KitError, match="res_rppd"):
        kit.rppd_tempco()


def test_corners_are_those_of_the_locked_specification():
    import tomllib
    locked = tomllib.loads((Path(__file__).resolve().parents[2] / "signoff" / "tia_pair.limits.toml").read_text())
    table = {}
    for row in locked["corner"]:
        table[row["name"]] = {"mos": row["process"], "res": row.get("res", "typ"), "cap": row.get("cap", "typ"),
                              "hbt": row.get("hbt", "typ"), "vdd": row["vdd"], "temp": row["temp"]}
    assert {name: kit.CORNERS[name] for name in table} == table
    assert set(kit.CORNERS) - set(table) == {"hot_hv", "cold_lv"}
    assert kit.CORNERS["hot_hv"] == {"mos": "tt", "res": "bcs", "cap": "typ", "hbt": "typ", "vdd": 2.625, "temp": 125}
    assert kit.CORNERS["cold_lv"] == {"mos": "ss", "res": "wcs", "cap": "wcs", "hbt": "wcs", "vdd": 2.375, "temp": -40}


def test_corner_libraries_name_each_kind():
    assert kit.corner_libraries("lowr") == [".lib cornerMOShv.lib mos_ss", ".lib cornerHBT.lib hbt_wcs",
                                            ".lib cornerRES.lib res_bcs", ".lib cornerCAP.lib cap_wcs"]
    with pytest.raises(kit.KitError, match="corner"):
        kit.corner_libraries("nominal")


PASSIVES_DECK = """rppd and cap_cmim at {corner}
{libraries}
V1 p 0 1
X1 p 0 0 rppd w=1u l=20u
V2 q 0 dc 0 ac 1
X2 q 0 cap_cmim w=20u l=20u
.control
option temp = {temp}
op
let r = -1 / i(V1)
echo "r = $&r"
ac lin 1 10meg 10meg
let c = -imag(i(V2)) / (2 * pi * 10e6)
echo "c = $&c"
.endc
.end
"""


@pytest.mark.parametrize("corner", ["slow", "fast", "lowr"])
def test_passives_at_a_corner_against_ngspice(tmp_path, corner):
    from stagesizer import spice
    text = PASSIVES_DECK.format(corner=corner, libraries="\n".join(kit.corner_libraries(corner)),
                                temp=kit.corner(corner)["temp"])
    figures = spice.run(spice.Deck(f"passives_{corner}", text), tmp_path).figures
    assert kit.rppd_resistance_ohm(1.0, 20.0, corner) == pytest.approx(figures["r"], rel=1e-4)
    assert kit.cmim_capacitance_f(20.0, 20.0, corner) == pytest.approx(figures["c"], rel=1e-4)


def test_corner_scaling_has_the_right_sense():
    # rppd rises with temperature and with its wcs sheet; the slow corner is both
    typical = kit.rppd_resistance_ohm(1.0, 20.0, "tt")
    assert kit.rppd_resistance_ohm(1.0, 20.0, "slow") > 1.1 * typical
    assert kit.rppd_resistance_ohm(1.0, 20.0, "fast") < 0.9 * typical
    assert kit.cmim_capacitance_f(20.0, 20.0, "slow") > kit.cmim_capacitance_f(20.0, 20.0, "fast")


BODY_DECK = """capacitance of an rppd's terminal to its body at 1 GHz
.lib cornerRES.lib res_typ
V1 a 0 dc 0 ac 1
V2 b 0 dc 0
X1 a b 0 rppd w={w}u l={l}u
.control
ac lin 1 1e9 1e9
let c = imag(-i(V1)) / (2 * pi * 1e9) - imag(i(V2)) / (2 * pi * 1e9)
echo "c = $&c"
.endc
.end
"""


@pytest.mark.parametrize("w, l", [(10.0, 55.5), (0.5, 194.0)])
def test_rppd_terminal_capacitance_against_ngspice(tmp_path, w, l):
    # the current into the driven end less what reaches the far end through the body's resistance
    from stagesizer import spice
    figures = spice.run(spice.Deck("rppd_body", BODY_DECK.format(w=w, l=l)), tmp_path).figures
    assert kit.rppd_terminal_capacitance_f(w, l) == pytest.approx(figures["c"], rel=0.02)
