"""One point of each equation against a hand calculation; a lost (1 + A), a factor of 2 or a swapped ratio fails."""

import math

import pytest

from stagesizer import cli, method


def test_eq2_at_a_gain_of_4():
    # A = 4 and w_TIA / GBW_A = 0.1: atan(5) = 78.690 deg, atan(0.4) = 21.801 deg, so PM = 79.509 deg
    margin = 180 - math.degrees(math.atan(5)) - math.degrees(math.atan(0.4))
    assert margin == pytest.approx(79.509, abs=1e-3)
    assert method.eq2_voltage_gain(margin, 1e9, 1e10) == pytest.approx(4.0, rel=1e-9)


def test_eq2_gain_falls_as_the_margin_rises():
    assert method.eq2_voltage_gain(80, 1e9, 1e10) > method.eq2_voltage_gain(85, 1e9, 1e10)


def test_eq3_at_a_gain_of_4():
    # w = 2 pi 3.5 GHz = 2.1991e10 rad/s; 100 fF + 5 x 10 fF + 300 fF = 450 fF; 5 / (2.1991e10 x 450 fF) = 505.3 ohm
    assert method.eq3_feedback_resistance(4.0, 2 * math.pi * 3.5e9, 100e-15, 10e-15, 300e-15) == pytest.approx(505.26, rel=1e-4)


def test_eq9_at_a_gain_of_4():
    # 4 / 5 of 505.26 ohm
    assert method.eq9_transimpedance(4.0, 505.26) == pytest.approx(404.21, rel=1e-4)


def test_eq11_at_a_gain_of_4():
    # R_L1 || R_F / 5 = 10 kohm || 1 kohm = 909.09 ohm; 20 + 5 + 30 + 5 x 5 = 80 fF; 1 / (909.09 ohm x 80 fF) = 1.375e10 rad/s
    assert method.eq11_x_pole(10e3, 5e3, 4.0, 20e-15, 5e-15, 30e-15, 5e-15) == pytest.approx(1.375e10, rel=1e-4)


def test_gain_ratio_of_eq12():
    # (10 k || 5 k) / (10 k || 1 k) = 3333.3 / 909.09 = 3.6667
    assert method.gain_ratio(10e3, 5e3, 4.0) == pytest.approx(3.6667, rel=1e-4)


def test_hbt_terms():
    assert method.hbt_gamma(0.5, 0.02, 50.0) == pytest.approx(1.5)
    assert method.hbt_white_per_farad(1e-6, 10e-15) == pytest.approx(2 * 1.602176634e-19 * 1e-6 / 10e-15)


def test_paper_figures():
    product, gain_db = method.table1_figures(2340.0, 1.57e9)
    assert product == pytest.approx(3.674e12, rel=1e-3)
    assert gain_db == pytest.approx(67.38, abs=0.005)


def test_paper_command_prints_them(capsys):
    assert cli.main(["paper"]) == 0
    out = capsys.readouterr().out
    assert "3.67 THz ohm" in out and "67.4 dBohm" in out


@pytest.mark.parametrize("call, says", [
    (lambda: method.eq2_voltage_gain(90, 1e9, 1e10), "90"),
    (lambda: method.eq2_voltage_gain(95, 1e9, 1e10), "90"),
    (lambda: method.eq2_voltage_gain(0, 1e9, 1e10), "no gain"),
    (lambda: method.eq2_voltage_gain(-10, 1e9, 1e10), "no gain"),
    (lambda: method.eq2_voltage_gain(80, 0.0, 1e10), "w_tia"),
    (lambda: method.eq2_voltage_gain(math.nan, 1e9, 1e10), "phase margin"),
    (lambda: method.eq3_feedback_resistance(4.0, 2e10, 100e-15, 10e-15, -1e-15), "c_pd"),
    (lambda: method.eq3_feedback_resistance(4.0, 0.0, 100e-15, 10e-15, 300e-15), "w_tia"),
    (lambda: method.eq8_optimum_cgs(-0.3e-12, 1.2, 0.2, 4.0, 3.5e9, 3.9e9, 1e11, 2 / 3), "c_pd"),
    (lambda: method.eq8_optimum_cgs(0.3e-12, 1.2, 0.2, 4.0, 0.0, 3.9e9, 1e11, 2 / 3), "f_tia"),
    (lambda: method.eq11_x_pole(10e3, 5e3, 4.0, -20e-15, 5e-15, 30e-15, 5e-15), "c_d1"),
    (lambda: method.eq9_transimpedance(4.0, "5k"), "r_f"),
])
def test_bad_input_is_refused(call, says):
    with pytest.raises(method.MethodError, match=says):
        call()


def test_eq2_just_under_90_degrees_still_solves():
    # tan(a + b) = (x + y) / (1 - x y) with x = 1 + A, y = 0.1 A and a + b = 90.1 deg, tan = -572.957:
    # 57.2957 A^2 + 56.1957 A - 573.957 = 0, so A = 2.7124
    assert method.eq2_voltage_gain(89.9, 1e9, 1e10) == pytest.approx(2.7124, rel=1e-4)


def test_eq5_at_one_point():
    # 300 K: 4kT / 1 kohm = 1.65678e-23 A2/Hz; at 1 GHz with 420 fF, 20 mS and gamma = 2/3:
    # 1.65678e-20 x 2/3 x (2 pi 1e9)^2 x (420 fF)^2 / 20 mS = 3.84593e-24 A2/Hz; the sum is 2.04137e-23 A2/Hz
    density = method.eq5_input_noise_density(1e9, 1e3, 100e-15, 300e-15, 20e-15, 20e-3, 2 / 3, 300.0)
    assert density == pytest.approx(2.04137e-23, rel=1e-5)
    assert method.eq5_input_noise_density(0.0, 1e3, 100e-15, 300e-15, 20e-15, 20e-3, 2 / 3, 300.0) == pytest.approx(
        1.65678e-23, rel=1e-5)
