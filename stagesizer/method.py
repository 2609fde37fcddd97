"""The equations of the reference paper on current-mode common-gate TIAs, one function each.

Equation numbers are the paper's (sections II and III); the forms are those of
the project's derivation notes, with gamma general (2/3 for the paper's MOS,
1/2 for an HBT's collector shot noise) and the HBT's white terms added where
they enter. Capacitances are in F, frequencies in Hz unless the name says
rad_s, resistances in ohm and noise in A2 or A2/Hz.
"""

import math

from scipy.optimize import brentq

from stagesizer.units import BOLTZMANN, CHARGE


class MethodError(ValueError):
    """Input that the equations cannot take."""


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MethodError(f"{name} must be a positive number, not {value!r}")


def _not_negative(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise MethodError(f"{name} must be zero or positive, not {value!r}")


# section II: the common-source TIA of Fig. 1

def eq2_voltage_gain(phase_margin_deg, w_tia_rad_s, gbw_a_rad_s):
    """A from 180 - PM = atan(1 + A) + atan(A w_TIA / GBW_A), by a bracketed root search."""
    _positive(w_tia_rad_s=w_tia_rad_s, gbw_a_rad_s=gbw_a_rad_s)
    if not (isinstance(phase_margin_deg, (int, float)) and math.isfinite(phase_margin_deg)):
        raise MethodError(f"the phase margin must be a number, not {phase_margin_deg!r}")
    if phase_margin_deg >= 90:
        raise MethodError(f"a phase margin of {phase_margin_deg} degrees is at or above 90 degrees")

    def excess(gain):
        return math.degrees(math.atan(1 + gain) + math.atan(gain * w_tia_rad_s / gbw_a_rad_s)) - (180 - phase_margin_deg)

    # the right side rises from 45 degrees at A = 0 towards 180 degrees
    if excess(0.0) > 0:
        raise MethodError(f"no gain reaches a phase margin of {phase_margin_deg} degrees: even A = 0 gives less")
    high = 1.0
    while excess(high) < 0:
        high *= 2
        if high > 1e12:
            raise MethodError(f"no gain reaches a phase margin of {phase_margin_deg} degrees")
    return brentq(excess, 0.0, high, xtol=1e-12, rtol=1e-12)


def eq3_feedback_resistance(gain_a, w_tia_rad_s, c_g_f, c_gd_f, c_pd_f):
    """R_F = (1 + A) / (w_TIA (C_g + (1 + A) C_gd + C_PD))."""
    _positive(gain_a=gain_a, w_tia_rad_s=w_tia_rad_s)
    _not_negative(c_g_f=c_g_f, c_gd_f=c_gd_f, c_pd_f=c_pd_f)
    total = c_g_f + (1 + gain_a) * c_gd_f + c_pd_f
    if total <= 0:
        raise MethodError("the capacitances at the input add up to zero")
    return (1 + gain_a) / (w_tia_rad_s * total)


def eq5_input_noise_density(f_hz, r_f_ohm, c_gs_f, c_pd_f, c_gd_f, g_m_s, gamma, temp_k):
    """S_in(f) = 4kT / R_F + 4kT gamma (2 pi f)^2 (C_gs + C_PD + C_gd)^2 / g_m."""
    _positive(r_f_ohm=r_f_ohm, g_m_s=g_m_s, gamma=gamma, temp_k=temp_k)
    _not_negative(f_hz=f_hz, c_gs_f=c_gs_f, c_pd_f=c_pd_f, c_gd_f=c_gd_f)
    four_kt = 4 * BOLTZMANN * temp_k
    return four_kt / r_f_ohm + four_kt * gamma * (2 * math.pi * f_hz) ** 2 * (c_gs_f + c_pd_f + c_gd_f) ** 2 / g_m_s


def _eq7_terms(c_gs_f, c_pd_f, alpha, beta, gain_a, f_tia_hz, b_nb_hz, tau_veff_rad_s, gamma, temp_k):
    _positive(c_gs_f=c_gs_f, gain_a=gain_a, f_tia_hz=f_tia_hz, b_nb_hz=b_nb_hz, tau_veff_rad_s=tau_veff_rad_s,
              gamma=gamma, temp_k=temp_k, alpha=alpha)
    _not_negative(c_pd_f=c_pd_f, beta=beta)
    four_kt = 4 * BOLTZMANN * temp_k
    k = alpha + (1 + gain_a) * beta
    resistor = four_kt * 2 * math.pi * f_tia_hz * b_nb_hz / (1 + gain_a) * (k * c_gs_f + c_pd_f)
    channel = four_kt * (gamma / 3) * (2 * math.pi) ** 2 * b_nb_hz ** 3 / (tau_veff_rad_s * c_gs_f)
    return resistor, channel


def eq7_integrated_noise(c_gs_f, c_pd_f, alpha, beta, gain_a, f_tia_hz, b_nb_hz, tau_veff_rad_s, gamma, temp_k):
    """Input noise integrated to B_NB with R_F from eq. 3: the derivation notes' form, C_g + C_gd + C_PD in the square."""
    resistor, channel = _eq7_terms(c_gs_f, c_pd_f, alpha, beta, gain_a, f_tia_hz, b_nb_hz, tau_veff_rad_s, gamma, temp_k)
    return resistor + channel * ((alpha + beta) * c_gs_f + c_pd_f) ** 2


def eq7_integrated_noise_as_printed(c_gs_f, c_pd_f, alpha, beta, gain_a, f_tia_hz, b_nb_hz, tau_veff_rad_s, gamma, temp_k):
    """Eq. 7 as the text copy prints it, with (1 + A) C_gd inside the square; kept to show where it differs."""
    resistor, channel = _eq7_terms(c_gs_f, c_pd_f, alpha, beta, gain_a, f_tia_hz, b_nb_hz, tau_veff_rad_s, gamma, temp_k)
    return resistor + channel * ((alpha + (1 + gain_a) * beta) * c_gs_f + c_pd_f) ** 2


def eq8_optimum_cgs(c_pd_f, alpha, beta, gain_a, f_tia_hz, b_nb_hz, tau_veff_rad_s, gamma):
    """C_gs = C_PD / sqrt(m^2 + (3 / gamma)(1 / 2 pi)(tau V_eff f_TIA / B_NB^2) k / (1 + A))."""
    _positive(c_pd_f=c_pd_f, alpha=alpha, gain_a=gain_a, f_tia_hz=f_tia_hz, b_nb_hz=b_nb_hz,
              tau_veff_rad_s=tau_veff_rad_s, gamma=gamma)
    _not_negative(beta=beta)
    k = alpha + (1 + gain_a) * beta
    m = alpha + beta
    resistor_term = (3 / gamma) / (2 * math.pi) * tau_veff_rad_s * f_tia_hz / b_nb_hz ** 2 * k / (1 + gain_a)
    return c_pd_f / math.sqrt(m ** 2 + resistor_term)


def eq9_transimpedance(gain_a, r_f_ohm):
    """Z_T = A R_F / (1 + A)."""
    _positive(gain_a=gain_a, r_f_ohm=r_f_ohm)
    return gain_a * r_f_ohm / (1 + gain_a)


# section III: the current-mode common-gate TIA of Fig. 2, with an npn13G2 input

def parallel(*resistances_ohm):
    _positive(**{f"r{index}": value for index, value in enumerate(resistances_ohm)})
    return 1 / sum(1 / value for value in resistances_ohm)


def eq10_input_noise_density(f_hz, r_s_ohm, r_f_ohm, r_l1_ohm, c_e1_f, c_pi1_f, c_pd_f, g_m1_s, gamma1,
                             c_d1_f, c_mu1_f, c_mu2_f, c_pi2_f, g_m2_s, gamma2, temp_k, white1=0.0, white2=0.0):
    """S_in(f) of the common-base TIA: R_S, R_F || R_L1, Q1 and Q2, and the devices' white terms (A2/Hz)."""
    _positive(r_s_ohm=r_s_ohm, r_f_ohm=r_f_ohm, r_l1_ohm=r_l1_ohm, g_m1_s=g_m1_s, gamma1=gamma1,
              g_m2_s=g_m2_s, gamma2=gamma2, temp_k=temp_k)
    _not_negative(f_hz=f_hz, c_e1_f=c_e1_f, c_pi1_f=c_pi1_f, c_pd_f=c_pd_f, c_d1_f=c_d1_f, c_mu1_f=c_mu1_f,
                  c_mu2_f=c_mu2_f, c_pi2_f=c_pi2_f, white1=white1, white2=white2)
    four_kt = 4 * BOLTZMANN * temp_k
    omega_sq = (2 * math.pi * f_hz) ** 2
    return (four_kt / r_s_ohm + four_kt / parallel(r_f_ohm, r_l1_ohm)
            + omega_sq * four_kt * gamma1 * (c_e1_f + c_pi1_f + c_pd_f) ** 2 / g_m1_s
            + omega_sq * four_kt * gamma2 * (c_d1_f + c_mu1_f + c_mu2_f + c_pi2_f) ** 2 / g_m2_s
            + white1 + white2)


def eq11_x_pole(r_l1_ohm, r_f_ohm, gain_a, c_d1_f, c_mu1_f, c_pi2_f, c_mu2_f):
    """w_X = 1 / ((R_L1 || R_F / (1 + A)) (C_d1 + C_mu1 + C_pi2 + (1 + A) C_mu2)), in rad/s."""
    _positive(gain_a=gain_a)
    _not_negative(c_d1_f=c_d1_f, c_mu1_f=c_mu1_f, c_pi2_f=c_pi2_f, c_mu2_f=c_mu2_f)
    capacitance = c_d1_f + c_mu1_f + c_pi2_f + (1 + gain_a) * c_mu2_f
    if capacitance <= 0:
        raise MethodError("node X has no capacitance")
    return 1 / (parallel(r_l1_ohm, r_f_ohm / (1 + gain_a)) * capacitance)


def gain_ratio(r_l1_ohm, r_f_ohm, gain_a):
    """A'' = (R_L1 || R_F) / (R_L1 || R_F / (1 + A)), of eq. 12."""
    return parallel(r_l1_ohm, r_f_ohm) / parallel(r_l1_ohm, r_f_ohm / (1 + gain_a))


def hbt_white_per_farad(i_b_a, c_pi_f):
    """Base shot noise 2 q I_B per farad of C_pi: linear in the device's size at a fixed current density."""
    _positive(c_pi_f=c_pi_f)
    _not_negative(i_b_a=i_b_a)
    return 2 * CHARGE * i_b_a / c_pi_f


def hbt_gamma(gamma, g_m_s, r_b_ohm):
    """gamma + g_m r_b: the base resistance's noise is a voltage in series with the base, like the collector's."""
    _positive(gamma=gamma, g_m_s=g_m_s)
    _not_negative(r_b_ohm=r_b_ohm)
    return gamma + g_m_s * r_b_ohm


def eq12_optimum_x(alpha2, beta2, gain_a, gain_ratio_a2, f_x_hz, b_nb_hz, tau_veff2_rad_s, gamma2, temp_k,
                   white2_per_f=0.0):
    """X_opt1 = C_pi2 / C_X0 that minimises the noise at X with C_X0 = C_d1 + C_mu1 held fixed."""
    _positive(alpha2=alpha2, gain_a=gain_a, gain_ratio_a2=gain_ratio_a2, f_x_hz=f_x_hz, b_nb_hz=b_nb_hz,
              tau_veff2_rad_s=tau_veff2_rad_s, gamma2=gamma2, temp_k=temp_k)
    _not_negative(beta2=beta2, white2_per_f=white2_per_f)
    k2 = alpha2 + (1 + gain_a) * beta2
    m2 = alpha2 + beta2
    resistor_term = (3 / gamma2) / (2 * math.pi) * tau_veff2_rad_s * f_x_hz / b_nb_hz ** 2 * k2 / gain_ratio_a2
    white_term = (3 / gamma2) * tau_veff2_rad_s * white2_per_f / (4 * BOLTZMANN * temp_k * (2 * math.pi * b_nb_hz) ** 2)
    return 1 / math.sqrt(m2 ** 2 + resistor_term + white_term)


def eq13_optimum_cpi1(c_pd_f, eta_e1, eta1, beta1, alpha2, beta2, x_opt1, gain_a, gain_ratio_a2, f_x_hz, b_nb_hz,
                      tau_veff1_rad_s, tau_veff2_rad_s, gamma1, gamma2, temp_k, white1_per_f=0.0, white2_per_f=0.0):
    """C_pi1 = C_PD / sqrt((1 + eta_e1)^2 + b + c + white), with C_pi2 = X_opt1 (eta1 + beta1) C_pi1."""
    _positive(c_pd_f=c_pd_f, alpha2=alpha2, x_opt1=x_opt1, gain_a=gain_a, gain_ratio_a2=gain_ratio_a2, f_x_hz=f_x_hz,
              b_nb_hz=b_nb_hz, tau_veff1_rad_s=tau_veff1_rad_s, tau_veff2_rad_s=tau_veff2_rad_s, gamma1=gamma1,
              gamma2=gamma2, temp_k=temp_k)
    _not_negative(eta_e1=eta_e1, eta1=eta1, beta1=beta1, beta2=beta2, white1_per_f=white1_per_f, white2_per_f=white2_per_f)
    k2 = alpha2 + (1 + gain_a) * beta2
    m2 = alpha2 + beta2
    side = eta1 + beta1
    b = (3 / gamma1) / (2 * math.pi) * f_x_hz / b_nb_hz ** 2 * tau_veff1_rad_s * side * (1 + x_opt1 * k2) / gain_ratio_a2
    c = (gamma2 / gamma1) * side * (1 + x_opt1 * m2) ** 2 * tau_veff1_rad_s / (tau_veff2_rad_s * x_opt1)
    white = ((3 / gamma1) * tau_veff1_rad_s * (white1_per_f + white2_per_f * x_opt1 * side)
             / (4 * BOLTZMANN * temp_k * (2 * math.pi * b_nb_hz) ** 2))
    return c_pd_f / math.sqrt((1 + eta_e1) ** 2 + b + c + white)


# section IV: the paper's results

def table1_figures(z_t_ohm, f_3db_hz):
    """Z_T f_3dB in ohm Hz and Z_T in dBohm, from the paper's Table 1."""
    _positive(z_t_ohm=z_t_ohm, f_3db_hz=f_3db_hz)
    return z_t_ohm * f_3db_hz, 20 * math.log10(z_t_ohm)
