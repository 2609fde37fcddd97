"""The closed forms against the integrals they come from: sympy for eq. 8, numerical minima for eqs. 8, 12 and 13."""

import math

import numpy as np
import pytest
import sympy
from scipy.integrate import quad
from scipy.optimize import minimize_scalar

from stagesizer import method

TEMP_K = 300.15
FOUR_KT = 4 * method.BOLTZMANN * TEMP_K


def argmin(function, guess):
    """The minimum of a function of one positive size, searched in log size around a guess."""
    found = minimize_scalar(lambda log_x: function(math.exp(log_x)), bracket=(math.log(guess) - 3, math.log(guess) + 3),
                            method="brent", tol=1e-12)
    return math.exp(found.x)


def draw_points(count=6, seed=7):
    generator = np.random.default_rng(seed)
    for _ in range(count):
        yield {
            "c_pd_f": generator.uniform(0.1e-12, 1e-12),
            "alpha": generator.uniform(1.0, 1.5),
            "beta": generator.uniform(0.05, 0.4),
            "gain_a": generator.uniform(2, 20),
            "f_tia_hz": generator.uniform(1e9, 7e9),
            "b_nb_hz": generator.uniform(1e9, 8e9),
            "tau_veff_rad_s": generator.uniform(5e10, 1.5e12),
            "gamma": generator.choice([0.5, 2 / 3, 1.0]),
        }


# eq. 7 and eq. 8

def test_sympy_eq8_is_where_the_derivative_of_eq7_vanishes():
    x, c, k, m, a, b = sympy.symbols("x C k m a b", positive=True)
    noise = a * (k * x + c) + b * (m * x + c) ** 2 / x
    roots = [root for root in sympy.solve(sympy.diff(noise, x), x) if root.is_positive]
    assert len(roots) == 1
    assert sympy.simplify(roots[0] - c / sympy.sqrt(m ** 2 + a * k / b)) == 0
    assert sympy.simplify(sympy.diff(noise, x, 2).subs(x, roots[0])).is_positive
    # without the R_F term the optimum is m C_gs = C_PD, that is C_g + C_gd = C_PD
    assert sympy.simplify(roots[0].subs(a, 0) * m - c) == 0

    # a / b of eq. 7's coefficients is the term under eq. 8's root
    f, band, gain, tau, gamma, four_kt = sympy.symbols("f_TIA B_NB A tau gamma fourkT", positive=True)
    a_eq7 = four_kt * 2 * sympy.pi * f * band / (1 + gain)
    b_eq7 = four_kt * (gamma / 3) * (2 * sympy.pi) ** 2 * band ** 3 / tau
    eq8_term = (3 / gamma) / (2 * sympy.pi) * tau * f / band ** 2 / (1 + gain)
    assert sympy.simplify(a_eq7 / b_eq7 - eq8_term) == 0


@pytest.mark.parametrize("point", list(draw_points()), ids=lambda point: f"A{point['gain_a']:.1f}")
def test_eq8_is_the_numerical_minimum_of_eq7(point):
    arguments = dict(point)
    closed = method.eq8_optimum_cgs(**arguments)
    found = argmin(lambda c_gs: method.eq7_integrated_noise(c_gs_f=c_gs, temp_k=TEMP_K, **arguments), closed)
    assert found == pytest.approx(closed, rel=1e-4)


@pytest.mark.parametrize("point", list(draw_points(5, seed=11)), ids=lambda point: f"A{point['gain_a']:.1f}")
def test_the_printed_eq7_has_another_minimum_unless_beta_is_zero(point):
    arguments = dict(point)
    closed = method.eq8_optimum_cgs(**arguments)
    printed = argmin(lambda c_gs: method.eq7_integrated_noise_as_printed(c_gs_f=c_gs, temp_k=TEMP_K, **arguments), closed)
    assert abs(printed / closed - 1) > 0.01
    arguments["beta"] = 0.0
    closed = method.eq8_optimum_cgs(**arguments)
    printed = argmin(lambda c_gs: method.eq7_integrated_noise_as_printed(c_gs_f=c_gs, temp_k=TEMP_K, **arguments), closed)
    assert printed == pytest.approx(closed, rel=1e-4)


# eq. 12 and eq. 13: the common-base TIA

def integrated(density, band_hz):
    return quad(density, 0.0, band_hz, epsabs=0, epsrel=1e-11, limit=200)[0]


def node_x(c_x0, c_pi2, p):
    """R_L1 || R_F/(1+A) from eq. 11 at the pole f_X, and R_L1 || R_F from A''."""
    capacitance = c_x0 + (p["alpha2"] + (1 + p["gain_a"]) * p["beta2"]) * c_pi2
    closed_loop = 1 / (2 * math.pi * p["f_x_hz"] * capacitance)
    return closed_loop * p["gain_ratio_a2"]


def x_node_noise(c_pi2, c_x0, p):
    open_loop = node_x(c_x0, c_pi2, p)
    g_m2 = p["tau_veff2_rad_s"] * c_pi2
    cap = c_x0 + (p["alpha2"] + p["beta2"]) * c_pi2

    def density(f):
        return (FOUR_KT / open_loop + (2 * math.pi * f) ** 2 * FOUR_KT * p["gamma2"] * cap ** 2 / g_m2
                + p["white2_per_f"] * c_pi2)
    return integrated(density, p["b_nb_hz"])


CB_POINTS = [
    {"alpha2": 1.0, "beta2": 0.15, "gain_a": 6.0, "gain_ratio_a2": 3.2, "f_x_hz": 5.1e9, "b_nb_hz": 3.9e9,
     "tau_veff2_rad_s": 9e11, "gamma2": 0.5},
    {"alpha2": 1.2, "beta2": 0.3, "gain_a": 12.0, "gain_ratio_a2": 6.5, "f_x_hz": 8e9, "b_nb_hz": 7e9,
     "tau_veff2_rad_s": 3e11, "gamma2": 2 / 3},
    {"alpha2": 1.05, "beta2": 0.08, "gain_a": 3.0, "gain_ratio_a2": 2.1, "f_x_hz": 3e9, "b_nb_hz": 2.2e9,
     "tau_veff2_rad_s": 1.4e12, "gamma2": 0.5},
]


@pytest.mark.parametrize("white", [0.0, 2 * method.CHARGE * 2e-6 / 5e-15])
@pytest.mark.parametrize("point", CB_POINTS, ids=["5Gb", "10Gb", "2G5b"])
def test_eq12_is_the_numerical_minimum_at_node_x(point, white):
    p = dict(point, white2_per_f=white)
    c_x0 = 12e-15
    closed = method.eq12_optimum_x(p["alpha2"], p["beta2"], p["gain_a"], p["gain_ratio_a2"], p["f_x_hz"], p["b_nb_hz"],
                                   p["tau_veff2_rad_s"], p["gamma2"], TEMP_K, white2_per_f=white)
    found = argmin(lambda c_pi2: x_node_noise(c_pi2, c_x0, p), closed * c_x0) / c_x0
    assert found == pytest.approx(closed, rel=1e-4)


def whole_noise(c_pi1, p, x_opt1):
    side = p["eta1"] + p["beta1"]
    c_x0 = side * c_pi1
    c_pi2 = x_opt1 * c_x0
    open_loop = node_x(c_x0, c_pi2, p)
    g_m1, g_m2 = p["tau_veff1_rad_s"] * c_pi1, p["tau_veff2_rad_s"] * c_pi2
    cap1 = (1 + p["eta_e1"]) * c_pi1 + p["c_pd_f"]
    cap2 = c_x0 + (p["alpha2"] + p["beta2"]) * c_pi2

    def density(f):
        omega_sq = (2 * math.pi * f) ** 2
        return (FOUR_KT / p["r_s_ohm"] + FOUR_KT / open_loop
                + omega_sq * FOUR_KT * p["gamma1"] * cap1 ** 2 / g_m1
                + omega_sq * FOUR_KT * p["gamma2"] * cap2 ** 2 / g_m2
                + p["white1_per_f"] * c_pi1 + p["white2_per_f"] * c_pi2)
    return integrated(density, p["b_nb_hz"])


@pytest.mark.parametrize("white", [(0.0, 0.0), (2 * method.CHARGE * 5e-6 / 8e-15, 2 * method.CHARGE * 2e-6 / 5e-15)],
                         ids=["mos-like", "with-base-shot"])
@pytest.mark.parametrize("point", CB_POINTS, ids=["5Gb", "10Gb", "2G5b"])
def test_eq13_is_the_numerical_minimum_of_the_whole_input_noise(point, white):
    p = dict(point, white1_per_f=white[0], white2_per_f=white[1], c_pd_f=0.3e-12, eta_e1=0.4, eta1=0.35, beta1=0.25,
             tau_veff1_rad_s=1.1e12, gamma1=0.5, r_s_ohm=3.5e3)
    x_opt1 = method.eq12_optimum_x(p["alpha2"], p["beta2"], p["gain_a"], p["gain_ratio_a2"], p["f_x_hz"], p["b_nb_hz"],
                                   p["tau_veff2_rad_s"], p["gamma2"], TEMP_K, white2_per_f=white[1])
    closed = method.eq13_optimum_cpi1(p["c_pd_f"], p["eta_e1"], p["eta1"], p["beta1"], p["alpha2"], p["beta2"], x_opt1,
                                      p["gain_a"], p["gain_ratio_a2"], p["f_x_hz"], p["b_nb_hz"], p["tau_veff1_rad_s"],
                                      p["tau_veff2_rad_s"], p["gamma1"], p["gamma2"], TEMP_K,
                                      white1_per_f=white[0], white2_per_f=white[1])
    found = argmin(lambda c_pi1: whole_noise(c_pi1, p, x_opt1), closed)
    assert found == pytest.approx(closed, rel=1e-4)


def test_eq10_density_has_each_term():
    arguments = dict(f_hz=0.0, r_s_ohm=3.5e3, r_f_ohm=5e3, r_l1_ohm=10e3, c_e1_f=1e-15, c_pi1_f=20e-15, c_pd_f=0.3e-12,
                     g_m1_s=0.02, gamma1=0.5, c_d1_f=5e-15, c_mu1_f=3e-15, c_mu2_f=2e-15, c_pi2_f=10e-15, g_m2_s=0.01,
                     gamma2=0.5, temp_k=TEMP_K)
    assert method.eq10_input_noise_density(**arguments) == pytest.approx(FOUR_KT / 3.5e3 + FOUR_KT * (1 / 5e3 + 1 / 10e3))
    arguments.update(f_hz=1e9)
    high = method.eq10_input_noise_density(**arguments)
    q1 = (2 * math.pi * 1e9) ** 2 * FOUR_KT * 0.5 * (321e-15) ** 2 / 0.02
    q2 = (2 * math.pi * 1e9) ** 2 * FOUR_KT * 0.5 * (20e-15) ** 2 / 0.01
    assert high == pytest.approx(FOUR_KT / 3.5e3 + FOUR_KT * 3 / 10e3 + q1 + q2, rel=1e-12)
