"""Sizes of the passives from the kit's parameters, against ngspice on the kit's own models."""

import pytest

from layout.prims import cmim, rppd
from stagesizer import kit
from stagesizer import spice


def rppd_model_ohm(w_um, l_um, folder):
    deck = f"""rppd of w = {w_um} um, l = {l_um} um
.lib cornerRES.lib res_typ
V1 p 0 1
X1 p 0 0 rppd w={w_um}u l={l_um}u
.control
op
let r = -1 / i(V1)
echo "r = $&r"
.endc
.end
"""
    return spice.run(spice.Deck("rppd_model", deck), folder).figures["r"]


def cmim_model_f(side_um, folder):
    deck = f"""cap_cmim of {side_um} um by {side_um} um
.lib cornerCAP.lib cap_typ
V1 p 0 dc 0 ac 1
X1 p 0 cap_cmim w={side_um}u l={side_um}u
.control
ac lin 1 10meg 10meg
let c = -imag(i(V1)) / (2 * pi * 10e6)
echo "c = $&c"
.endc
.end
"""
    return spice.run(spice.Deck("cmim_model", deck), folder).figures["c"]


def test_rppd_length_for_2_kohm(tmp_path):
    geometry = kit.rppd_geometry()
    offset = geometry["width_offset_m"] + geometry["model_width_offset_m"]
    length = rppd.length_for(2000.0, 1.0, kit.rppd_sheet_ohm("typ"), geometry["head_ohm_m"], offset)
    # 260 ohm x l / 1.012 um + 2 x 35 ohm = 2000 ohm gives l = 7.51 um
    assert length == pytest.approx(7.51, abs=0.005)
    assert rppd_model_ohm(1.0, length, tmp_path) == pytest.approx(2000.0, rel=0.002)


def test_rppd_too_short_for_its_heads_fails():
    with pytest.raises(ValueError, match="heads"):
        rppd.length_for(60.0, 1.0, 260.0, 35e-6, 12e-9)


def test_cmim_side_for_100_ff(tmp_path):
    capacitance = kit.cmim_capacitance("typ")
    side = cmim.side_for(100e-15, capacitance["area_f_per_um2"], capacitance["perimeter_f_per_um"])
    # 1.5 fF/um2 x s^2 + 0.04 fF/um x 4 s = 100 fF gives s = 8.11 um
    assert side == pytest.approx(8.11, abs=0.005)
    assert cmim_model_f(side, tmp_path) == pytest.approx(100e-15, rel=0.005)


def test_cmim_of_no_capacitance_fails():
    with pytest.raises(ValueError):
        cmim.side_for(0.0, 1.5e-15, 4e-17)
