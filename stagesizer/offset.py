"""Offset of v(OUT) - v(OUTREF) predicted from the kit's mismatch parameters and the unit counts.

Every npn13G2 instance draws its own area, so a transistor of n separate units
shows (I_C / g_m) sigma_area / sqrt(n) of V_BE mismatch. Each source reaches OUT
through the closed loop at X: an input-referred voltage at Q2 by A_t / (1 + T),
a current at X by A_t (R_L1 || R_F) / (1 + T), and a voltage at the follower by
1 / (1 + T), where A_t is the gain from X to OUT and T = A_t R_L1 / (R_L1 + R_F).
Signal and replica are drawn alike, so their difference has sqrt(2) times the
sigma of one.
"""

import math

from stagesizer import kit
from stagesizer.units import thermal_voltage


class OffsetError(ValueError):
    """Input the offset budget cannot take."""


def vbe_sigma_v(i_over_gm_v, units, area_sigma=None):
    """V_BE mismatch of one transistor made of separate unit instances.

    V_BE depends on the current over the area, so a relative area error moves it
    by I_C / g_m times that error, where g_m is the terminal transconductance
    (V_T n_F at low current, more where the emitter and base resistances drop).
    """
    if not isinstance(units, int) or isinstance(units, bool) or units < 1:
        raise OffsetError(f"a transistor needs a whole number of units, not {units!r}")
    if not (math.isfinite(i_over_gm_v) and i_over_gm_v > 0):
        raise OffsetError(f"I_C / g_m must be positive, not {i_over_gm_v!r}")
    area_sigma = kit.hbt_area_sigma() if area_sigma is None else area_sigma
    return i_over_gm_v * area_sigma / math.sqrt(units)


def rppd_sigma(w_um, l_um, parameters=None):
    """Relative sigma of an rppd: sheet over sqrt(w l), width over w sqrt(l), length over l sqrt(w), in um."""
    if not (w_um > 0 and l_um > 0):
        raise OffsetError(f"an rppd of {w_um} by {l_um} um cannot be drawn")
    p = kit.rppd_mismatch() if parameters is None else parameters
    return math.sqrt(p["sheet"] ** 2 / (w_um * l_um) + (p["width_um"] / w_um) ** 2 / l_um + (p["length_um"] / l_um) ** 2 / w_um)


def loop_gains(gain_to_out, r_l1_ohm, r_f_ohm):
    """Gains to OUT of a voltage at Q2's input, a current into X and a voltage at the follower."""
    if not (gain_to_out > 0 and r_l1_ohm > 0 and r_f_ohm > 0):
        raise OffsetError("the loop needs a positive gain and resistors")
    loop = gain_to_out * r_l1_ohm / (r_l1_ohm + r_f_ohm)
    parallel = r_l1_ohm * r_f_ohm / (r_l1_ohm + r_f_ohm)
    return {"input_v": gain_to_out / (1 + loop), "x_a": gain_to_out * parallel / (1 + loop), "follower_v": 1 / (1 + loop)}


def output_sigma_v(contributions):
    """sigma of v(OUT) - v(OUTREF) from {name: sigma at OUT of one TIA}."""
    if not contributions:
        raise OffsetError("no mismatch source")
    for name, value in contributions.items():
        if not (math.isfinite(value) and value >= 0):
            raise OffsetError(f"the contribution of {name} is {value}")
    return math.sqrt(2) * math.sqrt(sum(value ** 2 for value in contributions.values()))


def fault_shift_v(z_t_ohm, r_s_ohm, units, temp_c):
    """Shift at OUT when the replica's Q1 loses one of its units: (Z_T / R_S) V_T ln(n / (n - 1))."""
    if not isinstance(units, int) or units < 2:
        raise OffsetError(f"a transistor of {units!r} units cannot lose one and keep working")
    return z_t_ohm / r_s_ohm * thermal_voltage(temp_c) * math.log(units / (units - 1))


def three_sigma_margin_v(sigma_v, mean_v=0.0, limit_v=0.010):
    """What the clean design leaves of the offset row: limit - (|mean| + 3 sigma)."""
    return limit_v - (abs(mean_v) + 3 * sigma_v)
