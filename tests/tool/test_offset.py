import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from stagesizer import dc, kit, offset, report, spice
from stagesizer.topologies import cb_tia

ROOT = Path(__file__).resolve().parents[2]


def test_fault_shift_at_4_5_and_12_units():
    # V_T = 25.86 mV at 27 C; ln(4/3) = 0.2877, ln(5/4) = 0.2231 and ln(12/11) = 0.0870, times R_F / R_S
    assert offset.fault_shift_v(1.3, 1.0, 4, 27) == pytest.approx(9.67e-3, rel=2e-3)
    assert offset.fault_shift_v(1.3, 1.0, 12, 27) == pytest.approx(2.93e-3, rel=2e-3)
    # the study's NU4 (1860 ohm over 1450 ohm, 5 units) predicts 7.40 mV at tt and 9.82 mV at slow
    assert offset.fault_shift_v(1860, 1450, 5, 27) == pytest.approx(7.40e-3, rel=2e-3)
    assert offset.fault_shift_v(1860, 1450, 5, 125) == pytest.approx(9.82e-3, rel=2e-3)
    for units in (1, 2.5, True):
        with pytest.raises(offset.OffsetError):
            offset.fault_shift_v(1.3, 1.0, units, 27)


def test_vbe_sigma_of_one_instance_and_of_four():
    assert kit.hbt_area_sigma() == pytest.approx(0.1)
    # at low current I_C / g_m is V_T: 25.86 mV at 27 C and 34.31 mV at 125 C, a tenth of it per instance
    assert offset.vbe_sigma_v(offset.thermal_voltage(27), 1) == pytest.approx(2.586e-3, rel=1e-3)
    assert offset.vbe_sigma_v(offset.thermal_voltage(125), 1) == pytest.approx(3.431e-3, rel=1e-3)
    assert offset.vbe_sigma_v(offset.thermal_voltage(27), 4) == pytest.approx(1.293e-3, rel=1e-3)
    with pytest.raises(offset.OffsetError):
        offset.vbe_sigma_v(0.026, 0)
    with pytest.raises(offset.OffsetError):
        offset.vbe_sigma_v(0.026, 2.5)
    with pytest.raises(offset.OffsetError):
        offset.vbe_sigma_v(-0.026, 1)


def test_loop_gains_at_one_point_by_hand():
    # A_t = 5, R_L1 = 6 k, R_F = 2 k: T = 5 x 6 / 8 = 3.75; 5 / 4.75 = 1.0526; 5 x 1.5 k / 4.75 = 1579 ohm; 1 / 4.75
    gains = offset.loop_gains(5.0, 6e3, 2e3)
    assert gains["input_v"] == pytest.approx(1.0526, rel=1e-4)
    assert gains["x_a"] == pytest.approx(1578.9, rel=1e-4)
    assert gains["follower_v"] == pytest.approx(0.21053, rel=1e-4)
    # with a very large gain the input path tends to 1 + R_F / R_L1
    assert offset.loop_gains(1e7, 6e3, 2e3)["input_v"] == pytest.approx(1 + 2 / 6, rel=1e-5)


def test_output_sigma_adds_in_quadrature_for_the_pair():
    assert offset.output_sigma_v({"q1": 3e-3, "q2": 4e-3}) == pytest.approx(math.sqrt(2) * 5e-3)
    assert offset.output_sigma_v({"q2": 4e-3, "q1": 3e-3}) == pytest.approx(math.sqrt(2) * 5e-3)
    with pytest.raises(offset.OffsetError):
        offset.output_sigma_v({})
    with pytest.raises(offset.OffsetError):
        offset.output_sigma_v({"q1": math.nan})


def test_margin_just_past_the_limit():
    assert offset.three_sigma_margin_v(3.3e-3) == pytest.approx(0.1e-3)
    assert offset.three_sigma_margin_v(3.34e-3) < 0
    assert offset.three_sigma_margin_v(3.0e-3, mean_v=-1.1e-3) < 0


def mismatch_runs(text, count, folder):
    decks = [spice.Deck(f"sample{index:03d}", text, seed=index + 1) for index in range(count)]
    return list(spice.run_all(decks, folder, workers=4).values())


RPPD_DECK = """rppd mismatch sample
.lib cornerRES.lib res_typ_mismatch
V1 p 0 1
X1 p 0 0 rppd w=1u l=10u
.control
op
let r = -1 / i(V1)
echo "r = $&r"
.endc
.end
"""

PAIR_DECK = """two npn13G2 instances at 100 uA each
.lib cornerHBT.lib hbt_typ_mismatch
I1 0 a 100u
X1 a a 0 0 npn13G2 Nx=1
I2 0 b 100u
X2 b b 0 0 npn13G2 Nx=1
.control
op
let difference = v(a) - v(b)
echo "difference = $&difference"
.endc
.end
"""


def test_rppd_sigma_against_200_mismatch_samples(tmp_path):
    values = np.array([run.figures["r"] for run in mismatch_runs(RPPD_DECK, 200, tmp_path)])
    measured = values.std(ddof=1) / values.mean()
    assert offset.rppd_sigma(1.0, 10.0) == pytest.approx(measured, rel=0.12)


def test_vbe_difference_of_two_instances_against_200_mismatch_samples(tmp_path):
    from stagesizer import lookup, tables
    values = np.array([run.figures["difference"] for run in mismatch_runs(PAIR_DECK, 200, tmp_path)])
    npn = lookup.Table(tables.table_path(ROOT, "npn13G2", "tt"))
    ratio = 100e-6 / npn("gm_s", 100e-6, 0.78)
    assert 0.028 < ratio < 0.034
    assert math.sqrt(2) * offset.vbe_sigma_v(ratio, 1) == pytest.approx(values.std(ddof=1), rel=0.12)


def test_a_design_of_one_q1_unit_is_refused_for_the_planted_fault():
    design, _ = report.read(ROOT / "designs" / "tia_pair" / "sizes.toml")
    design = replace(design, core=replace(design.core, n1=1))
    with pytest.raises((cb_tia.DesignError, offset.OffsetError, dc.OperatingPointError), match="unit"):
        cb_tia.offset_at(design, "tt", root=ROOT)
