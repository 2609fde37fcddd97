"""Offset of v(OUT) - v(OUTREF) predicted from the kit's mismatch parameters and the unit counts.

Every npn13G2 instance draws its own area, so a transistor of n separate units
shows (I_C / g_m) sigma_area / sqrt(n) of V_BE mismatch, and every rppd its
sheet, width and length errors. Each source reaches OUT through the closed
loop. budget() finds that gain for every source by solving the operating point
with the source moved a little each way, so the loop gain at DC (where the
100 nF block leaves OUT unloaded) is the one used. loop_gains() gives the same
paths in closed form. Signal and replica are drawn alike, so their difference
has sqrt(2) times the sigma of one; the bias block is shared and cancels.
"""

import math

from stagesizer import dc, kit
from stagesizer.units import thermal_voltage

STEP_V = 1e-3
STEP_RELATIVE = 1e-3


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


def fault_shift_v(r_f_ohm, r_s_ohm, units, temp_c):
    """Shift at OUT when the replica's Q1 loses one of its units: (R_F / R_S) V_T ln(n / (n - 1)).

    At DC the 100 nF block leaves OUT unloaded and the loop gain is high, so Q1's
    error current reaches OUT through R_F. The formula holds V_IN fixed; the
    faulted replica's V_IN falls a little, so the operating point (dc.solve with
    replica_units_q1) gives about 0.8 of it.
    """
    if not isinstance(units, int) or isinstance(units, bool) or units < 2:
        raise OffsetError(f"a transistor of {units!r} units cannot lose one and keep working")
    if not (r_f_ohm > 0 and r_s_ohm > 0):
        raise OffsetError("R_F and R_S must be positive")
    return r_f_ohm / r_s_ohm * thermal_voltage(temp_c) * math.log(units / (units - 1))


def three_sigma_margin_v(sigma_v, mean_v=0.0, limit_v=0.010):
    """What the clean design leaves of the offset row: limit - (|mean| + 3 sigma)."""
    return limit_v - (abs(mean_v) + 3 * sigma_v)


def budget(core, bias, corner_name, devices, v_b1=None, area_sigma=None):
    """sigma at OUT of one TIA from each mismatch source, in V, by name (q1 to q4 and the resistors)."""
    if v_b1 is None:
        v_b1, _ = dc.bias_b1_v(bias, devices, core.n1, 0.0)
    point = dc.solve_tia(core, bias, corner_name, v_b1, devices)

    def moved(errors):
        return dc.solve_tia(core, bias, corner_name, v_b1, devices, errors=errors, warm=point).nodes_v["out"]

    found = {}
    for name in dc.TRANSISTORS:
        units = point.units[name]
        current = point.currents_a[name] / units
        vce = min(max(point.vce_v[name], devices.low_v), devices.high_v)
        i_over_gm = current / devices.table("gm_s", current, vce)
        gain = (moved({name: STEP_V}) - moved({name: -STEP_V})) / (2 * STEP_V)
        found[name] = abs(gain) * vbe_sigma_v(i_over_gm, units, area_sigma)
    for name in dc.RESISTORS:
        # n equal segments, in series or in parallel, each draw their own errors: sigma / sqrt(n) of one
        gain = (moved({name: STEP_RELATIVE}) - moved({name: -STEP_RELATIVE})) / (2 * STEP_RELATIVE)
        found[name] = abs(gain) * rppd_sigma(*core.segment_um(name)) / math.sqrt(core.split(name).count)
    return found
