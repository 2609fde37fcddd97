"""tia_pair's core, the common-base TIA, as a topology of the sizing loop.

A Design holds every variable of the core and of the bias it is given. The
bias block is modelled by what it must deliver: reference currents that are a
reference voltage over an rppd, so that they scale as 1/R with the resistor
corner, V_B1 from a diode-connected unit over n1 R_S, V_B3 as a buffered fixed
voltage, and the follower's tail from an hv NMOS mirror. evaluate() gives every row's predicted figure at a
corner from the operating point (dc.py) and the small-signal cascade
(predict.py), both read from the device tables.
"""

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from stagesizer import dc, kit, lookup, predict, tables
from stagesizer.units import BOLTZMANN, ZERO_CELSIUS

V_B1_WIDTH_UM = 2.0


class DesignError(ValueError):
    """A design the topology cannot evaluate."""


@dataclass
class Design:
    """Every variable of tia_pair's core and the environment it is sized for, at tt."""
    c_pd_f: float
    rate_bps: float
    core: dc.Core
    c_peak_f: float
    c_c4_f: float
    i_ref1_a: float
    i_tail_a: float
    v_b3_v: float
    i_block_a: float = 0.5e-3
    tail_w_um: float = 50.0
    tail_l_um: float = 0.9
    # what a simulation of the schematic showed the bias block to give, by corner, against the model:
    # factors on I_REF1, the tail and the block's own current, and V_B3 itself
    corrections: dict = field(default_factory=dict)

    @property
    def f_tia_hz(self):
        """The bandwidth the bit rate asks for, 0.7 times the rate."""
        return 0.7 * self.rate_bps


_devices = {}
_mos = {}


def devices(corner, root="."):
    key = (str(root), corner)
    if key not in _devices:
        _devices[key] = dc.Devices(corner, root)
    return _devices[key]


def mos_table(corner, root="."):
    key = (str(root), corner)
    if key not in _mos:
        try:
            _mos[key] = lookup.Table(tables.table_path(root, "sg13_hv_nmos", corner))
        except tables.TableError as problem:
            raise DesignError(str(problem)) from None
    return _mos[key]


def bias_scale(corner):
    """How much the reference currents move from tt to the corner: as 1/R with the rppd sheet alone.

    The reference voltage is tilted to rise with temperature as the rppd body
    does (its tc1 of 170 ppm/K, 2.8 % from -40 C to 125 C), so the currents it
    drives through rppd follow the sheet's corner but not the temperature.
    """
    return kit.rppd_sheet_ohm("typ") / kit.rppd_sheet_ohm(kit.corner(corner)["res"])


def bias_at(design, corner, root="."):
    """What the bias block gives at a corner; V_B3 is a buffered fixed voltage. Corrections read back from a
    simulation of the schematic, where there are any for the corner, move the model onto it."""
    scale = bias_scale(corner)
    found = design.corrections.get(corner, {})
    return dc.BiasPoint(i_ref1_a=design.i_ref1_a * scale * found.get("i_ref1", 1.0),
                        r_b1_ohm=dc.resistor_at(design.core.n1 * design.core.r_s_ohm, corner, V_B1_WIDTH_UM),
                        v_b3_v=found.get("v_b3", design.v_b3_v),
                        i_tail_a=design.i_tail_a * scale * found.get("i_tail", 1.0),
                        i_block_a=design.i_block_a * scale * found.get("i_block", 1.0))


_last_points = {}


def operating_point(design, corner, i_in_a=0.0, replica_units_q1=None, root=".", bias=None):
    """The block's operating point, started from the last one found at the same corner and input."""
    bias = bias_at(design, corner, root) if bias is None else bias
    key = (str(root), corner, i_in_a, replica_units_q1)
    point = dc.solve(design.core, bias, corner, i_in_a=i_in_a, replica_units_q1=replica_units_q1, root=root,
                     warm=_last_points.get(key))
    _last_points[key] = point
    return point


def _device(table, current_a, units, vce_v):
    """A transistor of separate units from the table at its own current and V_CE (clamped into the table)."""
    vce = min(max(vce_v, table.outputs()[0]), table.outputs()[-1])
    per_unit = current_a / units
    read = {name: table(name, per_unit, vce) for name in ("gm_s", "go_s", "cpi_f", "cmu_f", "ccs_f", "rb_ohm", "beta")}
    return predict.Device(g_m_s=read["gm_s"] * units, g_pi_s=read["gm_s"] * units / read["beta"],
                          c_pi_f=read["cpi_f"] * units, c_mu_f=read["cmu_f"] * units, c_cs_f=read["ccs_f"] * units,
                          g_o_s=read["go_s"] * units, r_b_ohm=read["rb_ohm"] / units, i_c_a=current_a,
                          i_b_a=current_a / read["beta"])


def resistor_parasitics(core):
    """Capacitance of each resistor's body to ground at its two ends, by node, and {resistor: (n, capacitance at
    each link)} of those drawn as n > 1 series segments. The kit's model puts half of each segment's body, head
    included, on each of its terminals; an end at VDD or VSS is an AC ground."""
    found, chains = {}, {}
    for name, nodes in predict.RESISTOR_ENDS.items():
        split = core.split(name)
        per_terminal = kit.rppd_terminal_capacitance_f(*core.segment_um(name))
        # parallel segments all end on the resistor's two nodes; series ones only the outer two do
        per_end = per_terminal * (split.count if split.connection == "parallel" else 1)
        for node in nodes:
            if node is not None:
                found[node] = found.get(node, 0.0) + per_end
        if split.connection == "series" and split.count > 1:
            chains[name] = (split.count, 2 * per_terminal)
    return found, chains


def cascade_at(design, tia, root=".", wiring_f=None):
    """The small-signal cascade of one TIA at its operating point."""
    if tia.cut_off:
        raise DesignError(f"at {tia.corner}: {', '.join(tia.cut_off)} is cut off, so there is no small-signal cascade")
    corner = tia.corner
    table = devices(corner, root).table
    core = design.core
    q = {name: _device(table, tia.currents_a[name], tia.units[name], tia.vce_v[name]) for name in dc.TRANSISTORS}

    # the tail's output conductance, drain capacitance and channel noise from the MOS table
    mos = mos_table(corner, root)
    per_um = tia.currents_a["tail"] / design.tail_w_um
    vds = min(max(tia.nodes_v["out"], mos.outputs()[0]), mos.outputs()[-1])
    length = design.tail_l_um * 1e-6
    g_tail = mos("go_s", per_um, vds, length) * design.tail_w_um
    c_tail = mos("cdb_f", per_um, vds, length) * design.tail_w_um
    temp_k = kit.corner(corner)["temp"] + ZERO_CELSIUS
    tail_noise = 4 * BOLTZMANN * temp_k * mos("gamma", per_um, vds, length) * mos("gm_s", per_um, vds, length) * design.tail_w_um

    parasitics, chains = resistor_parasitics(core)
    for node, capacitance in (wiring_f or {}).items():
        parasitics[node] = parasitics.get(node, 0.0) + capacitance
    r = tia.resistors_ohm
    return predict.Cascade(
        c_pd_f=design.c_pd_f, r_s_ohm=r["r_s"], q1=q["q1"], r_l1_ohm=r["r_l1"], r_f_ohm=r["r_f"], q2=q["q2"],
        r_e2_ohm=r["r_e2"], c_peak_f=kit.cmim_capacitance_f(*cmim_sides_um(design.c_peak_f), corner) if design.c_peak_f else 0.0,
        q3=q["q3"], r_l2_ohm=r["r_l2"], q4=q["q4"], r_c4_ohm=r["r_c4"],
        c_c4_f=kit.cmim_capacitance_f(*cmim_sides_um(design.c_c4_f), corner), g_tail_s=g_tail, c_tail_f=c_tail,
        tail_noise_a2_hz=tail_noise, temp_k=temp_k, parasitics_f=parasitics, chains=chains)


def cmim_sides_um(capacitance_f):
    """A square cap_cmim of the given capacitance at tt, its side on the 5 nm grid."""
    if not capacitance_f > 0:
        raise DesignError(f"a cap_cmim of {capacitance_f!r} F cannot be drawn")
    area = kit.cmim_capacitance("typ")["area_f_per_um2"]
    perimeter = kit.cmim_capacitance("typ")["perimeter_f_per_um"]
    # area a s^2 + perimeter 4 p s = C
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * capacitance_f)) / (2 * area)
    side = round(side / 0.005) * 0.005
    return side, side


@dataclass
class Corner:
    """Every row's predicted figure at one corner, with what the operating point breaks."""
    corner: str
    tz_ohm: float = math.nan
    bw_hz: float = math.nan
    peaking_db: float = math.nan
    in_rms_a: float = math.nan
    power_w: float = math.nan
    vce_max_v: float = math.nan
    vce_min_v: float = math.nan
    peaking_lit_db: float = math.nan
    vce_lit_v: dict = field(default_factory=dict)
    power_lit_w: dict = field(default_factory=dict)
    offset_v: float = 0.0
    violations: list = field(default_factory=list)


LIGHT_A = (100e-6, 1e-3)


def evaluate(design, corner, root=".", wiring_f=None, light=True, small_signal=True):
    """The rows at one corner: operating point in the dark and with light, and the ac and noise figures."""
    found = Corner(corner)
    dark = operating_point(design, corner, root=root)
    found.power_w = dark.power_w
    found.vce_max_v = max(dark.vce_v.values())
    found.vce_min_v = min(dark.vce_v.values())
    found.offset_v = dark.offset_v
    found.violations = dc.violations(dark)
    if small_signal:
        cascade = cascade_at(design, dark.signal, root, wiring_f)
        figures = predict.figures(cascade, design.f_tia_hz)
        found.tz_ohm, found.bw_hz, found.peaking_db, found.in_rms_a = (figures.tz_ohm, figures.bw_hz,
                                                                      figures.peaking_db, figures.in_rms_a)
    if light:
        for current in LIGHT_A:
            lit = operating_point(design, corner, i_in_a=current, root=root)
            found.vce_lit_v[current] = max(lit.vce_v.values())
            found.power_lit_w[current] = lit.power_w
            found.violations += [f"with {current * 1e6:.0f} uA: {line}" for line in dc.violations(lit, dark=False)]
            if small_signal and current == LIGHT_A[0]:
                cascade = cascade_at(design, lit.signal, root, wiring_f)
                found.peaking_lit_db = predict.peaking_db(predict.cascade_response(cascade))
    return found


def with_core(design, **changes):
    """The design with some of its core's variables changed."""
    return replace(design, core=replace(design.core, **changes))


# the sizing loop's steps

@dataclass
class Targets:
    """What the loop sizes for: the specification's rows (targets_from_limits reads them from the locked table)
    and the plan's budgets and margins."""
    z_min_ohm: float
    noise_max_a: float
    peaking_max_db: float
    power_max_w: float
    offset_max_v: float
    vce_max_v: float
    gain_margin: float = 0.02
    bandwidth_margin: float = 0.10
    noise_budget_a: float = 600e-9
    peaking_target_db: float = 0.8
    power_margin: float = 0.02
    supply_budget_a: float = 5.1e-3
    offset_budget_v: float = 9e-3
    vce_ceiling_v: float = 1.3
    vce_floor_v: float = 0.4
    floor_margin_v: float = 0.05
    # eq. 2 sees only the second stage's pole; the input pole and the follower into its load take the rest
    # of the loop's phase, and 80 degrees here left 43.7 degrees on the whole loop at fast in the loop bench
    phase_margin_deg: float = 80.0
    tail_least_a: float = 0.4e-3
    tail_share_a: float = 1.0e-3
    # every unit's f_T at slow stays this many times the bandwidth the bit rate asks for
    unit_ft_ratio: float = 8.0


LIMITS = Path("signoff") / "tia_pair.limits.toml"
# the rows of the locked table that the loop sizes to, by the Targets field and bound that carry them
LIMIT_ROWS = {"gain": ("z_min_ohm", "min"), "noise": ("noise_max_a", "max"), "peaking": ("peaking_max_db", "max"),
              "power": ("power_max_w", "max"), "offset": ("offset_max_v", "max"), "vce": ("vce_max_v", "max")}


def targets_from_limits(root=".", **changes):
    """Targets with the specification's rows read from the project's copy of the locked table; a missing or
    garbled table, or a row without its bound, is refused."""
    import tomllib
    path = Path(root) / LIMITS
    try:
        rows = {row.get("name"): row for row in tomllib.loads(path.read_text()).get("spec", [])}
    except OSError as problem:
        raise DesignError(f"cannot read the limits {path}: {problem.strerror or problem}") from None
    except tomllib.TOMLDecodeError as problem:
        raise DesignError(f"{path}: not TOML: {problem}") from None
    found = {}
    for name, (field_name, bound) in LIMIT_ROWS.items():
        value = rows.get(name, {}).get(bound)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(f"{path}: the row {name} has no {bound} bound")
        found[field_name] = abs(float(value)) if name == "offset" else float(value)
    return replace(Targets(**found), **changes)


@dataclass
class Voltages:
    """The window's voltages at tt, which the loop holds while it moves the sizes."""
    v_in_v: float = 0.30
    v_f_v: float = 0.37
    v_re2_v: float = 0.026
    # raised when no C_peak keeps the peaking at fast within its target
    v_re2_least_v: float = 0.0


@dataclass
class Reason:
    """Why a variable has its value: the equation or constraint, and its inputs."""
    value: float
    rule: str
    inputs: dict = field(default_factory=dict)


WINDOW_CORNERS = tuple(kit.CORNERS)
CEILING_AIM_V = 0.01
HOT_CORNERS = ("slow", "lowr", "hot_hv")
OVERLOAD_A = 1e-3


def thermal_voltage_at(corner):
    from stagesizer.units import thermal_voltage
    return thermal_voltage(kit.corner(corner)["temp"])


def step1_window(design, voltages, targets, root="."):
    """Step 1: V_IN from Q1's floor at 125 C, R_C4 from Q4's ceiling with 1 mA in, V_B3 centring Q2 and Q3."""
    reasons = {}
    floor = targets.vce_floor_v + targets.floor_margin_v
    dark = {corner: operating_point(design, corner, root=root) for corner in WINDOW_CORNERS}
    lit = {corner: operating_point(design, corner, i_in_a=OVERLOAD_A, root=root) for corner in WINDOW_CORNERS}

    corner, least = min(((name, point.signal.vce_v["q1"]) for name, point in dark.items()), key=lambda item: item[1])
    v_in = voltages.v_in_v + (least - floor)
    reasons["v_in_v"] = Reason(v_in, "V_CE1 = V_X - V_IN reaches the floor plus its margin at the least corner",
                               {"corner": corner, "vce1_v": least, "floor_v": floor})

    # the follower's V_CE is highest with Q1 cut off, where only the tail flows through R_C4
    corner, most = max(((name, point.signal.vce_v["q4"]) for name, point in lit.items()), key=lambda item: item[1])
    i_c4 = lit[corner].signal.currents_a["q4"]
    r_c4_corner = lit[corner].signal.resistors_ohm["r_c4"]
    # aimed a little under the ceiling, so that the loop's 1 % settling does not leave it just over
    aim = targets.vce_ceiling_v - CEILING_AIM_V
    r_c4 = design.core.r_c4_ohm * (1 + (most - aim) / (i_c4 * r_c4_corner))
    reasons["r_c4_ohm"] = Reason(r_c4, "V_CE4 = V_RL2 + V_BE4 - I_C4 R_C4 reaches the ceiling with 1 mA into IN",
                                 {"corner": corner, "vce4_v": most, "ceiling_v": targets.vce_ceiling_v, "i_c4_a": i_c4})

    # V_C2 in the middle of the range that keeps Q2 and Q3 between floor and ceiling, dark and with 1 mA
    points = [*dark.values(), *lit.values()]
    lower = max(max(point.signal.nodes_v["e2"] for point in points) + targets.vce_floor_v,
                max(point.signal.nodes_v["y"] for point in points) - targets.vce_ceiling_v)
    upper = min(min(point.signal.nodes_v["y"] for point in points) - targets.vce_floor_v,
                min(point.signal.nodes_v["e2"] for point in points) + targets.vce_ceiling_v)
    typical = dark["tt"].signal.nodes_v
    v_b3 = design.v_b3_v + ((lower + upper) / 2 - typical["c2"])
    reasons["v_b3_v"] = Reason(v_b3, "V_C2 = V_B3 - V_BE3 in the middle of the range that keeps Q2 and Q3 inside"
                                     " the window, dark and with 1 mA into IN",
                               {"lowest_c2_v": lower, "highest_c2_v": upper})
    return reasons, dark, lit


def c_y_f(cascade):
    """Capacitance at Y: the cascode's collector, R_L2's body and the follower's input into its load."""
    q3, q4 = cascade.q3, cascade.q4
    return (q3.c_mu_f + q3.c_cs_f + q4.c_mu_f + q4.c_pi_f * 0.2 + cascade.parasitics_f.get("y", 0.0))


def supply_budget(targets, dark_tt, lit_points):
    """The supply current at tt the block may draw: the plan's budget, less where the power with light at the
    worst corner would pass the power row (with 2 % to spare) at the present ratio of the two."""
    worst = max(lit_points, key=lambda point: point.power_w)
    typical = dark_tt.power_w / dark_tt.vdd_v
    allowed = typical * targets.power_max_w * (1 - targets.power_margin) / worst.power_w
    return min(targets.supply_budget_a, allowed), worst


def step2_second_stage(design, voltages, targets, dark_tt, root=".", budget_a=None):
    """Step 2: I_C2 takes the second stage's share of the supply budget, and A is the smaller of the window's
    V_RL2 / (V_RE2 + V_T) and what eq. 2 allows for that current's gain-bandwidth; V_RE2 is raised until the
    window's A is no more than eq. 2's."""
    from scipy.optimize import brentq
    from stagesizer import method
    v_t = thermal_voltage_at("tt")
    tia = dark_tt.signal
    v_rl2 = dark_tt.vdd_v - tia.nodes_v["y"]
    cascade = cascade_at(design, tia, root)
    capacitance = c_y_f(cascade)
    w_tia = 2 * math.pi * design.f_tia_hz

    # the second stage has what the supply budget leaves after the follower's share
    budget_a = targets.supply_budget_a if budget_a is None else budget_a
    i_c1 = voltages.v_f_v / design.core.r_f_ohm
    i_c2 = (budget_a - dark_tt.bias.i_block_a
            - 2 * (tia.currents_a["r_l1"] + i_c1 + targets.tail_share_a)) / 2
    if i_c2 <= 0:
        raise DesignError(f"the supply budget of {budget_a * 1e3:.2f} mA leaves nothing for the"
                          " second stage")

    def gbw(v_re2):
        """GBW_A = g_m2 / (C_Y (1 + g_m2 R_E2)) = I_C2 / (C_Y (V_T + V_RE2))."""
        return i_c2 / (capacitance * (v_t + v_re2))

    def allowed(v_re2):
        try:
            return method.eq2_voltage_gain(targets.phase_margin_deg, w_tia, gbw(v_re2))
        except method.MethodError:
            return 0.0

    def window(v_re2):
        return v_rl2 / (v_re2 + v_t)

    least = max(v_t, voltages.v_re2_least_v)
    v_re2, rule = least, ("V_RE2 = V_T, the least degeneration" if least == v_t else
                          "V_RE2 at the floor that the peaking at fast set")
    if window(least) > allowed(least):
        # at V_RE2 = V_RL2 - V_T the window's A is one, the least the loop works with
        highest = v_rl2 - v_t
        if window(highest) > allowed(highest):
            raise DesignError(f"bandwidth within the power budget: eq. 2 allows A = {allowed(highest):.2f}, under one,"
                              f" for {i_c2 * 1e3:.2f} mA into {capacitance * 1e15:.0f} fF at"
                              f" {design.f_tia_hz / 1e9:.2f} GHz")
        v_re2 = brentq(lambda value: window(value) - allowed(value), least, highest, xtol=1e-7)
        rule = "V_RE2 raised until the window's A = V_RL2 / (V_RE2 + V_T) is what eq. 2 allows"
    gain = window(v_re2)
    reasons = {
        "i_c2_a": Reason(i_c2, "the second stage's share of the supply budget at tt",
                         {"budget_a": budget_a, "tail_share_a": targets.tail_share_a}),
        "v_re2_v": Reason(v_re2, rule, {"v_t_v": v_t, "eq2_gain_a": allowed(v_re2)}),
        "gain_a": Reason(gain, "A = V_RL2 / (V_RE2 + V_T), no more than eq. 2 allows for GBW_A at the target phase"
                               " margin", {"v_rl2_v": v_rl2, "v_re2_v": v_re2, "gbw_rad_s": gbw(v_re2),
                                           "c_y_f": capacitance, "phase_margin_deg": targets.phase_margin_deg}),
    }
    return reasons, v_rl2


def loop_gain_and_split(cascade):
    """The loop gain T at 10 MHz and the input split s, from the cascade's own values."""
    into_q1 = cascade.q1.g_m_s + cascade.q1.g_pi_s
    split = into_q1 / (into_q1 + 1 / cascade.r_s_ohm)
    z = abs(predict.transimpedance(cascade, [predict.REFERENCE_HZ])[0])
    ratio = z / (split * cascade.r_f_ohm)
    return ratio / (1 - ratio), split


def step3_feedback(design, targets, dark_lowr, dark_slow, root="."):
    """Step 3: the least R_F from the gain row at lowr, and the greatest from eq. 3 at X at slow."""
    from stagesizer import method
    cascade = cascade_at(design, dark_lowr.signal, root)
    loop, split = loop_gain_and_split(cascade)
    z_min = targets.z_min_ohm * (1 + targets.gain_margin)
    # R_F >= Z_T,min (1 + T) / T / s at lowr, drawn at tt
    at_lowr = z_min * (1 + loop) / loop / split
    least = at_lowr * design.core.r_f_ohm / dark_lowr.signal.resistors_ohm["r_f"]
    slow = cascade_at(design, dark_slow.signal, root)
    v_t = thermal_voltage_at("slow")
    gain = (dark_slow.vdd_v - dark_slow.signal.nodes_v["y"]) / (dark_slow.signal.nodes_v["e2"] + v_t)
    # the cascode holds Q2's collector, so C_mu2 is multiplied by 1 + g_m2 / g_m3 rather than by 1 + A
    miller = 1 + slow.q2.g_m_s / slow.q3.g_m_s
    c_pi2 = slow.q2.c_pi_f / (1 + dark_slow.signal.nodes_v["e2"] / v_t) + slow.parasitics_f.get("x", 0.0)
    c_x = slow.q1.c_mu_f + slow.q1.c_cs_f + c_pi2 + miller * slow.q2.c_mu_f
    w_target = 2 * math.pi * design.f_tia_hz * (1 + targets.bandwidth_margin)
    # eq. 3 at X, the input of the inner shunt-feedback amplifier Q2 to Q4 with R_F: Q1's collector side stands
    # for C_PD, the bootstrapped C_pi2 for C_g and C_mu2 for C_gd. Eq. 3 multiplies C_gd by 1 + A, but the
    # cascode holds Q2's collector, so C_mu2 is handed over as miller C_mu2 / (1 + A).
    r_f_slow = method.eq3_feedback_resistance(gain, w_target, c_pi2, miller * slow.q2.c_mu_f / (1 + gain),
                                              slow.q1.c_cs_f + slow.q1.c_mu_f)
    # eq. 11 with R_L1 >> R_F, w_X = (1 + A) / (R_F C_X), must put the X pole of that R_F on the target
    check = method.eq11_x_pole(1e15, r_f_slow, gain, slow.q1.c_cs_f, slow.q1.c_mu_f, c_pi2 + miller * slow.q2.c_mu_f, 0.0)
    if abs(check / w_target - 1) > 1e-3:
        raise DesignError(f"eq. 3 and eq. 11 disagree at X at slow: R_F = {r_f_slow:.1f} ohm from eq. 3 puts the X"
                          f" pole at {check / (2 * math.pi) / 1e9:.3f} GHz, not {w_target / (2 * math.pi) / 1e9:.3f} GHz")
    greatest = r_f_slow * design.core.r_f_ohm / dark_slow.signal.resistors_ohm["r_f"]
    return {"r_f_ohm": Reason(least, "gain at lowr: R_F >= Z_T,min (1 + T) / T / s",
                              {"z_min_ohm": z_min, "loop_gain": loop, "split": split}),
            "r_f_max_ohm": Reason(greatest, "eq. 3 at X at slow: the X pole at the bandwidth target, C_mu2 with the"
                                            " cascode's Miller factor; eq. 11 agrees",
                                  {"gain_a": gain, "c_x_f": c_x, "miller": miller, "target_hz": w_target / (2 * math.pi)})}


def offset_units(design, targets, root=".", corner="slow"):
    """Unit counts of Q1, Q2 and Q4 that share the offset budget with the least capacitance at X and Y.

    Each transistor's sigma at OUT falls as 1/sqrt(n): a_i^2 / n_i. With the
    other sources' share fixed, the counts that meet sum a_i^2 / n_i = R^2 and
    put the least weighted capacitance w_i n_i on the signal path are
    n_i = a_i (sum_j a_j sqrt(w_j)) / (R^2 sqrt(w_i)).
    """
    from stagesizer import offset
    bias = bias_at(design, corner, root)
    here = devices(corner, root)
    parts = offset.budget(design.core, bias, corner, here)
    sigma_target = targets.offset_budget_v / 3 / math.sqrt(2)
    others = sum(value ** 2 for name, value in parts.items() if name not in ("q1", "q2", "q4"))
    room = sigma_target ** 2 - others
    if room <= 0:
        raise DesignError(f"at {corner}: the resistors and Q3 alone take {math.sqrt(others) * 1e3:.2f} mV of the"
                          f" {sigma_target * 1e3:.2f} mV a TIA may have")
    point = dc.solve_tia(design.core, bias, corner, dc.bias_b1_v(bias, here, design.core.n1, 0.0)[0], here)
    table = here.table
    weights = {}
    for name in ("q1", "q2", "q4"):
        units = point.units[name]
        unit = _device(table, point.currents_a[name] / units, 1, point.vce_v[name])
        if name == "q1":
            weights[name] = unit.c_mu_f + unit.c_cs_f
        elif name == "q2":
            # Q2's C_pi is bootstrapped by its degeneration and its C_mu multiplied by the stage's gain
            degeneration = 1 + unit.g_m_s * units * point.resistors_ohm["r_e2"]
            gain = (point.vdd_v - point.nodes_v["y"]) / (point.nodes_v["e2"] + thermal_voltage_at(corner))
            weights[name] = unit.c_pi_f / degeneration + unit.c_mu_f * (1 + gain)
        else:
            weights[name] = unit.c_mu_f
    per_unit = {name: parts[name] * math.sqrt(point.units[name]) for name in weights}
    most = {name: most_units(point.currents_a[name], design.f_tia_hz * targets.unit_ft_ratio, table, point.vce_v[name])
            for name in weights}
    counts = allocate(per_unit, weights, room, most)
    return counts, parts, sigma_target


def most_units(current_a, least_ft_hz, table, vce_v):
    """The most units a current can be shared among with every unit's f_T still at or above least_ft_hz."""
    vce = min(max(vce_v, table.outputs()[0]), table.outputs()[-1])
    low, high = table.current_range()
    if table("ft_hz", min(current_a, high), vce) < least_ft_hz:
        return 1
    if table("ft_hz", low, vce) >= least_ft_hz:
        return max(1, math.floor(current_a / low))
    from scipy.optimize import brentq
    density = brentq(lambda i: table("ft_hz", i, vce) - least_ft_hz, low, min(current_a, high), xtol=1e-12)
    return max(1, math.floor(current_a / density))


def allocate(per_unit, weights, room, most):
    """Counts n_i with sum a_i^2 / n_i = room and the least sum w_i n_i, none over its most.

    A count held at its most leaves less room for the others, which are then
    shared out again by the same rule.
    """
    free = dict(per_unit)
    held = {}
    while free:
        left = room - sum(per_unit[name] ** 2 / held[name] for name in held)
        if left <= 0:
            raise DesignError("the offset budget cannot be met with every unit's f_T above its floor")
        total = sum(free[name] * math.sqrt(weights[name]) for name in free)
        counts = {name: free[name] * total / (left * math.sqrt(weights[name])) for name in free}
        over = [name for name in counts if counts[name] > most[name]]
        if not over:
            return {**counts, **held}
        for name in over:
            held[name] = most[name]
            del free[name]
    left = room - sum(per_unit[name] ** 2 / held[name] for name in held)
    if left < 0:
        raise DesignError("the offset budget cannot be met with every unit's f_T above its floor")
    return held


def noise_units(design, targets, dark_slow, root="."):
    """Unit counts of Q1 and Q2 from eqs. 13 and 12 at slow, with the HBT's base shot and r_b terms."""
    from stagesizer import method
    cascade = cascade_at(design, dark_slow.signal, root)
    tia = dark_slow.signal
    temp_k = cascade.temp_k
    table = devices("slow", root).table
    q1, q2 = cascade.q1, cascade.q2
    unit1 = _device(table, tia.currents_a["q1"] / tia.units["q1"], 1, tia.vce_v["q1"])
    unit2 = _device(table, tia.currents_a["q2"] / tia.units["q2"], 1, tia.vce_v["q2"])
    v_t = thermal_voltage_at("slow")
    gain = (dark_slow.vdd_v - tia.nodes_v["y"]) / (tia.nodes_v["e2"] + v_t)
    ratio = method.gain_ratio(tia.resistors_ohm["r_l1"], tia.resistors_ohm["r_f"], gain)
    f_x = design.f_tia_hz * (1 + targets.bandwidth_margin)
    b_nb = design.f_tia_hz
    gamma = {name: method.hbt_gamma(table("gamma", tia.currents_a[name] / tia.units[name], 0.9), unit.g_m_s, unit.r_b_ohm)
             for name, unit in (("q1", unit1), ("q2", unit2))}
    white = {name: method.hbt_white_per_farad(unit.i_b_a, unit.c_pi_f) for name, unit in (("q1", unit1), ("q2", unit2))}
    alpha2 = (unit2.c_pi_f + unit2.c_mu_f) / unit2.c_pi_f
    beta2 = unit2.c_mu_f / unit2.c_pi_f
    tau2 = unit2.g_m_s / unit2.c_pi_f
    x_opt = method.eq12_optimum_x(alpha2, beta2, gain, ratio, f_x, b_nb, tau2, gamma["q2"], temp_k, white["q2"])
    c_pi1 = method.eq13_optimum_cpi1(
        c_pd_f=design.c_pd_f, eta_e1=0.0, eta1=unit1.c_cs_f / unit1.c_pi_f, beta1=unit1.c_mu_f / unit1.c_pi_f,
        alpha2=alpha2, beta2=beta2, x_opt1=x_opt, gain_a=gain, gain_ratio_a2=ratio, f_x_hz=f_x, b_nb_hz=b_nb,
        tau_veff1_rad_s=unit1.g_m_s / unit1.c_pi_f, tau_veff2_rad_s=tau2, gamma1=gamma["q1"], gamma2=gamma["q2"],
        temp_k=temp_k, white1_per_f=white["q1"], white2_per_f=white["q2"])
    c_pi2 = x_opt * (q1.c_cs_f + q1.c_mu_f)
    return {"q1": c_pi1 / unit1.c_pi_f, "q2": c_pi2 / unit2.c_pi_f}, {"x_opt1": x_opt, "c_pi1_f": c_pi1, "c_pi2_f": c_pi2}


def c_c4_for(r_c4_ohm, f_tia_hz):
    """C_C4 puts the R_C4 C_C4 pole fifty times below the band, so Q4's collector is an AC ground there."""
    return 50 / (2 * math.pi * r_c4_ohm * f_tia_hz)


def iterate(design, voltages, targets, root="."):
    """Steps 1 to 7 once: a new design and voltages, with the reason for every value."""
    reasons, dark, lit = step1_window(design, voltages, targets, root)
    voltages = replace(voltages, v_in_v=reasons["v_in_v"].value)
    design = replace(with_core(design, r_c4_ohm=reasons["r_c4_ohm"].value), v_b3_v=reasons["v_b3_v"].value)

    lit_hot = operating_point(design, "hot_hv", i_in_a=LIGHT_A[0], root=root)
    budget, worst = supply_budget(targets, dark["tt"], [*lit.values(), lit_hot])
    reasons["supply_budget_a"] = Reason(budget, "the plan's supply budget at tt, less where the power with light"
                                                " would pass the power row", {"worst_corner": worst.corner,
                                                                              "worst_power_w": worst.power_w})
    second, v_rl2 = step2_second_stage(design, voltages, targets, dark["tt"], root, budget)
    reasons.update(second)
    voltages = replace(voltages, v_re2_v=second["v_re2_v"].value)
    feedback = step3_feedback(design, targets, dark["lowr"], dark["slow"], root)
    reasons.update(feedback)
    r_f = feedback["r_f_ohm"].value

    # step 4: Q1's current from the window's R_F I_C1, and R_S from V_IN
    i_c1 = voltages.v_f_v / r_f
    r_s = voltages.v_in_v / i_c1
    reasons["i_c1_a"] = Reason(i_c1, "I_C1 = (R_F I_C1) / R_F", {"v_f_v": voltages.v_f_v, "r_f_ohm": r_f})
    reasons["r_s_ohm"] = Reason(r_s, "R_S = V_IN / I_C1", {"v_in_v": voltages.v_in_v, "i_c1_a": i_c1})

    # step 5: Q2's load and degeneration from its current
    i_c2 = second["i_c2_a"].value
    r_l2 = v_rl2 / i_c2
    r_e2 = voltages.v_re2_v / i_c2
    reasons["r_l2_ohm"] = Reason(r_l2, "R_L2 = V_RL2 / I_C2", {"v_rl2_v": v_rl2, "i_c2_a": i_c2})
    reasons["r_e2_ohm"] = Reason(r_e2, "R_E2 = V_RE2 / I_C2", {"v_re2_v": voltages.v_re2_v, "i_c2_a": i_c2})

    # step 7: the follower takes what the supply budget leaves at tt
    typical = dark["tt"]
    others = typical.bias.i_block_a + 2 * (typical.signal.currents_a["r_l1"] + i_c2 + i_c1)
    i_tail = (budget - others) / 2
    if i_tail < targets.tail_least_a:
        raise DesignError(f"the supply budget leaves {i_tail * 1e3:.2f} mA for each follower's tail, under"
                          f" {targets.tail_least_a * 1e3:.2f} mA: raise V_RE2 or lower the second stage's current")
    reasons["i_tail_a"] = Reason(i_tail, "what the supply budget at tt leaves for the follower's tail",
                                 {"budget_a": budget, "others_a": others})
    c_c4 = c_c4_for(reasons["r_c4_ohm"].value, design.f_tia_hz)
    reasons["c_c4_f"] = Reason(c_c4, "R_C4 C_C4 pole at a fiftieth of the band", {"r_c4_ohm": reasons["r_c4_ohm"].value})

    design = replace(with_core(design, r_f_ohm=r_f, r_s_ohm=r_s, r_l2_ohm=r_l2, r_e2_ohm=r_e2),
                     i_tail_a=i_tail, c_c4_f=c_c4, i_ref1_a=i_c1 / design.core.n1)

    # steps 5 to 7: unit counts, from the noise optimum and the offset budget, whichever asks for more
    by_offset, parts, sigma_target = offset_units(design, targets, root)
    by_noise, noise_inputs = noise_units(design, targets, dark["slow"], root)
    # eq. 13 holds Q1's current density fixed, so its optimum comes with a current in proportion to the
    # units; here I_C1 is fixed by the window, and more units only add C_pi without g_m, so it is reported
    counts = {}
    for name in ("q1", "q2", "q4"):
        wanted = {"offset budget at slow": by_offset[name]}
        if name == "q2":
            wanted["eq. 12"] = by_noise["q2"]
        rule = max(wanted, key=wanted.get)
        counts[name] = even_units(wanted[rule])
        told = " and ".join(f"{key} ({value:.2f})" for key, value in wanted.items())
        if name == "q1":
            told += f"; eq. 13 alone would ask for {by_noise['q1']:.2f} at this current density"
        reasons[f"n{name[1]}"] = Reason(counts[name], f"units from the {rule}, the larger of {told}, taken up to an"
                                                      " even count", {"sigma_target_v": sigma_target, **noise_inputs})
    n3 = even_units(counts["q2"] / 2)
    reasons["n3"] = Reason(n3, "half of Q2's units taken up to an even count, at least two", {"n2": counts["q2"]})
    design = replace(with_core(design, n1=counts["q1"], n2=counts["q2"], n3=n3, n4=counts["q4"]),
                     i_ref1_a=i_c1 / counts["q1"])
    design = with_core(design, segments=dc.chosen_segments(design.core))
    reasons["segments"] = Reason(segment_summary(design.core), "the least even count of series segments at most"
                                 f" {dc.SEGMENT_LONGEST_UM:g} um long, or two parallel ones of half the width where"
                                 " a series segment would be shorter than wide")
    reasons["i_ref1_a"] = Reason(design.i_ref1_a, "I_C1 / n1, the V_B1 branch at one Q1 unit's current",
                                 {"i_c1_a": i_c1, "n1": counts["q1"]})
    return design, voltages, reasons


def even_units(wanted):
    """The least even count of units at or above what a rule asks for, at least two: the checkerboard of the
    signal's and the replica's units is common-centroid only for an even count."""
    return max(2, 2 * math.ceil(wanted / 2 - 1e-9))


def segment_summary(core):
    """The segments of every resistor in a few words, as sizes.md shows them."""
    return ", ".join(f"{name} {core.split(name).count} {core.split(name).connection}" for name in dc.RESISTORS)


def variables(design, voltages):
    """The loop's variables by name, for the convergence test and the history."""
    core = design.core
    return {"n1": core.n1, "n2": core.n2, "n3": core.n3, "n4": core.n4, "r_s_ohm": core.r_s_ohm,
            "r_f_ohm": core.r_f_ohm, "r_l2_ohm": core.r_l2_ohm, "r_e2_ohm": core.r_e2_ohm, "r_c4_ohm": core.r_c4_ohm,
            "i_ref1_a": design.i_ref1_a, "i_tail_a": design.i_tail_a, "v_b3_v": design.v_b3_v,
            "c_c4_f": design.c_c4_f, "c_peak_f": design.c_peak_f, "v_in_v": voltages.v_in_v,
            "v_re2_v": voltages.v_re2_v}


def start(c_pd_f, rate_bps, voltages=None):
    """A first trial: the window's voltages, a feedback resistor from the gain row, and a few units each."""
    voltages = voltages or Voltages()
    r_f = 1800.0
    i_c1 = voltages.v_f_v / r_f
    core = dc.Core(n1=6, n2=8, n3=4, n4=6, r_s_ohm=voltages.v_in_v / i_c1, r_l1_ohm=100e3, r_f_ohm=r_f,
                   r_l2_ohm=400.0, r_e2_ohm=max(voltages.v_re2_v / 1.1e-3, 20.0), r_c4_ohm=450.0)
    core = replace(core, segments=dc.chosen_segments(core))
    design = Design(c_pd_f=c_pd_f, rate_bps=rate_bps, core=core, c_peak_f=0.0, c_c4_f=c_c4_for(450.0, 0.7 * rate_bps),
                    i_ref1_a=i_c1 / core.n1, i_tail_a=1e-3, v_b3_v=1.8)
    return design, voltages


PEAKING_CORNERS = ("fast", "highr")
C_PEAK_GRID_F = (0.0, 0.1e-12, 0.2e-12, 0.3e-12, 0.4e-12, 0.5e-12, 0.6e-12, 0.8e-12, 1.0e-12, 1.2e-12, 1.5e-12,
                 1.8e-12, 2.2e-12, 2.7e-12, 3.3e-12)


def c_peak_prediction(design, root=".", wiring_f=None):
    """A function of C_peak giving (C_peak, predicted bandwidth at slow, the worst peaking at fast and highr,
    dark and with 100 uA, and where it is)."""
    slow = cascade_at(design, operating_point(design, "slow", root=root).signal, root, wiring_f)
    watched = {}
    for corner in PEAKING_CORNERS:
        watched[(corner, "dark")] = cascade_at(design, operating_point(design, corner, root=root).signal, root, wiring_f)
        watched[(corner, "100 uA")] = cascade_at(design, operating_point(design, corner, i_in_a=LIGHT_A[0],
                                                                          root=root).signal, root, wiring_f)

    def measure(capacitance):
        drawn = {name: kit.cmim_capacitance_f(*cmim_sides_um(capacitance), name) if capacitance else 0.0
                 for name in ("slow", *PEAKING_CORNERS)}
        bandwidth = predict.bandwidth_hz(predict.cascade_response(replace(slow, c_peak_f=drawn["slow"])))
        peaking = {key: predict.peaking_db(predict.cascade_response(replace(cascade, c_peak_f=drawn[key[0]])))
                   for key, cascade in watched.items()}
        worst = max(peaking, key=peaking.get)
        return (capacitance, bandwidth, peaking[worst], worst)
    return measure


def step10_peaking(design, targets, root=".", wiring_f=None, target_db=None):
    """Step 10: C_peak with the widest bandwidth at slow whose peaking stays within the target at fast and
    highr, dark and with 100 uA into IN. Returns (reason, table of the sweep); the reason's value is None when
    even no C_peak keeps the peaking within the target. target_db stands in for the plan's target where the
    prediction's peaking is known to read off the simulation's."""
    target = targets.peaking_target_db if target_db is None else target_db
    measure = c_peak_prediction(design, root, wiring_f)
    sweep = []
    for capacitance in C_PEAK_GRID_F:
        sweep.append(measure(capacitance))
        if sweep[-1][2] > target:
            break
    # the edge where the peaking passes the target, found to 1 % of C_peak
    if len(sweep) >= 2 and sweep[-1][2] > target >= sweep[-2][2]:
        low, high = sweep[-2][0], sweep[-1][0]
        while high - low > 0.01 * high:
            middle = 0.5 * (low + high)
            row = measure(middle)
            sweep.append(row)
            low, high = (middle, high) if row[2] <= target else (low, middle)
    sweep.sort()
    allowed = [row for row in sweep if row[2] <= target]
    if not allowed:
        return Reason(None, "no C_peak keeps the peaking within the target", {"sweep": sweep}), sweep
    best = max(allowed, key=lambda row: row[1])
    return Reason(best[0], "C_peak with the widest bandwidth at slow whose peaking stays within the target at fast"
                           " and highr, dark and with 100 uA into IN",
                  {"bandwidth_slow_hz": best[1], "peaking_db": best[2], "at": best[3],
                   "target_db": target}), sweep


def blend(design, voltages, proposed, proposed_voltages, relax, held=None):
    """The next trial: every continuous variable moved part of the way to its proposed value, every unit count
    taken as proposed unless the loop holds it."""
    core, new = design.core, proposed.core
    held = held or {}
    counts = {name: held.get(name, getattr(new, name)) for name in ("n1", "n2", "n3", "n4")}
    blended_core = replace(new, **counts, **{name: relax(getattr(core, name), getattr(new, name))
                                             for name in ("r_s_ohm", "r_f_ohm", "r_l2_ohm", "r_e2_ohm", "r_c4_ohm")})
    blended_core = replace(blended_core, segments=dc.chosen_segments(blended_core))
    blended = replace(proposed, core=blended_core,
                      **{name: relax(getattr(design, name), getattr(proposed, name))
                         for name in ("i_tail_a", "v_b3_v", "c_c4_f")})
    # Q1's reference follows the blended R_F and R_S, so that I_C1 R_S stays the window's V_IN
    blended_voltages = replace(proposed_voltages, **{name: relax(getattr(voltages, name), getattr(proposed_voltages, name))
                                                     for name in ("v_in_v", "v_re2_v")})
    i_c1 = blended_voltages.v_in_v / blended_core.r_s_ohm
    blended = replace(blended, i_ref1_a=i_c1 / blended_core.n1)
    return blended, blended_voltages


UNITS_SHOWN = {"_ohm": "ohm", "_a": "A", "_v": "V", "_f": "F"}


def show(name, value):
    """A variable's value with its unit, for the progress lines."""
    from stagesizer import units
    for ending, unit in UNITS_SHOWN.items():
        if name.endswith(ending):
            return units.format(value, unit)
    return f"{value}"


# the check at every corner, and the whole sizing

CHECK_CORNERS = WINDOW_CORNERS
OFFSET_CORNERS = ("tt", "slow", "fast")


ROW_UNITS = {"gain": "ohm", "bandwidth": "Hz", "noise": "A", "peaking": "dB", "power": "W", "offset": "V",
             "vce": "V", "supply": "A"}


@dataclass
class Row:
    """One row of the specification or one budget of the plan, with its worst corner."""
    name: str
    limit: float
    sense: str
    corner: str
    value: float
    kind: str = "row"

    @property
    def unit(self):
        return next(unit for word, unit in ROW_UNITS.items() if word in self.name)

    @property
    def met(self):
        return self.value >= self.limit if self.sense == "min" else self.value <= self.limit


@dataclass
class Check:
    corners: dict
    offsets: dict
    rows: list

    def unmet(self, kind=None):
        return [row for row in self.rows if not row.met and (kind is None or row.kind == kind)]


def offset_at(design, corner, root="."):
    """sigma of v(OUT) - v(OUTREF), |mean| + 3 sigma with a zero mean, and the planted fault's shift."""
    from stagesizer import offset
    if design.core.n1 < 2:
        raise DesignError(f"Q1 of {design.core.n1} unit cannot lose one for the planted fault; the loop needs two"
                          " units or more")
    bias = bias_at(design, corner, root)
    parts = offset.budget(design.core, bias, corner, devices(corner, root))
    sigma = offset.output_sigma_v(parts)
    shift = operating_point(design, corner, replica_units_q1=design.core.n1 - 1, root=root).offset_v
    formula = offset.fault_shift_v(design.core.r_f_ohm, design.core.r_s_ohm, design.core.n1, kit.corner(corner)["temp"])
    return {"sigma_v": sigma, "three_sigma_v": 3 * sigma, "fault_shift_v": shift, "fault_formula_v": formula,
            "parts_v": parts}


def check(design, targets, root=".", wiring_f=None, peaking_read_back=None):
    """Every row at every corner and both project corners, and the plan's budgets. peaking_read_back
    ({corner: dB}, the worst of dark and 100 uA) is ngspice's peaking at fast and highr, which the budget on
    C_peak's step then judges in place of the prediction."""
    corners = {name: evaluate(design, name, root, wiring_f) for name in CHECK_CORNERS}
    offsets = {name: offset_at(design, name, root) for name in OFFSET_CORNERS}
    rows = []

    def row(name, limit, sense, values, kind="row"):
        corner, value = lookup.worst(values, sense)
        rows.append(Row(name, limit, sense, corner, value, kind))

    row("gain", targets.z_min_ohm, "min", {name: c.tz_ohm for name, c in corners.items()})
    row("bandwidth", design.f_tia_hz, "min", {name: c.bw_hz for name, c in corners.items()})
    row("noise", targets.noise_max_a, "max", {name: c.in_rms_a for name, c in corners.items()})
    row("peaking", targets.peaking_max_db, "max", {name: c.peaking_db for name, c in corners.items()})
    row("power", targets.power_max_w, "max", {name: c.power_w for name, c in corners.items()})
    row("offset", targets.offset_max_v, "max", {name: o["three_sigma_v"] for name, o in offsets.items()})
    row("vce", targets.vce_max_v, "max", {name: c.vce_max_v for name, c in corners.items()})
    row("vce with light", targets.vce_max_v, "max", {name: max(c.vce_lit_v.values()) for name, c in corners.items()})
    row("power with light", targets.power_max_w, "max",
        {name: max(c.power_lit_w.values()) for name, c in corners.items()})
    row("peaking with light", targets.peaking_max_db, "max", {name: c.peaking_lit_db for name, c in corners.items()})
    row("vce floor in the dark", targets.vce_floor_v, "min", {name: c.vce_min_v for name, c in corners.items()},
        "budget")
    row("bandwidth at slow with margin", design.f_tia_hz * (1 + targets.bandwidth_margin), "min",
        {"slow": corners["slow"].bw_hz}, "budget")
    row("offset at 125 C", targets.offset_budget_v, "max", {"slow": offsets["slow"]["three_sigma_v"]}, "budget")
    row("noise at 125 C", targets.noise_budget_a, "max", {name: corners[name].in_rms_a for name in HOT_CORNERS},
        "budget")
    row("vce with 1 mA", targets.vce_ceiling_v, "max", {name: c.vce_lit_v[OVERLOAD_A] for name, c in corners.items()},
        "budget")
    if peaking_read_back is None:
        row("peaking at fast and highr", targets.peaking_target_db, "max",
            {name: max(corners[name].peaking_db, corners[name].peaking_lit_db) for name in PEAKING_CORNERS}, "budget")
    else:
        row("peaking at fast and highr in ngspice", targets.peaking_target_db, "max",
            {name: peaking_read_back[name] for name in PEAKING_CORNERS}, "budget")
    row("supply current at tt", targets.supply_budget_a, "max",
        {"tt": corners["tt"].power_w / kit.corner("tt")["vdd"]}, "budget")
    return Check(corners, offsets, rows)


V_F_START_V = 0.37
V_F_STEP_V = 0.01
V_F_RANGE_V = (0.28, 0.49)
# a direction of the search ends after this many candidates in a row that widen nothing
V_F_PATIENCE = 2
# candidates settled again with the schematic read back, the widest on the tables first
FINALISTS = 2
PEAKING_RETRIES = 5
# C_peak from the read-back: the prediction's target moved by what it reads high, at most this many times
READ_BACK_PEAKING_PASSES = 3


@dataclass
class Sized:
    design: Design
    voltages: Voltages
    reasons: dict
    check: Check
    history: list
    iterations: int
    seconds: float
    candidates: list
    targets_offset_v: float = 0.010


@dataclass
class Candidate:
    """One R_F I_C1 converged and its C_peak chosen."""
    design: Design
    voltages: Voltages
    reasons: dict
    bandwidth_hz: float
    history: list
    held: dict


def peaking_from_read_back(design, targets, extract, root="."):
    """Step 10 on the schematic: C_peak with the widest bandwidth at slow whose peaking in ngspice stays within
    the target at fast and highr, dark and with 100 uA into IN.

    The prediction's sweep proposes a C_peak; ngspice reads that C_peak's
    peaking, and the prediction's target is moved by what the prediction
    reads high at the worst point, until the proposal stops moving.
    """
    points = [("slow", 0.0)] + [(corner, current) for corner in PEAKING_CORNERS for current in (0.0, LIGHT_A[0])]
    chosen, _ = step10_peaking(design, targets, root)
    tried, target = [], targets.peaking_target_db
    capacitance = chosen.value
    for _ in range(READ_BACK_PEAKING_PASSES):
        if capacitance is None or capacitance <= 0:
            break
        trial = replace(design, c_peak_f=capacitance)
        read = extract.responses(trial, points)
        worst = max(points[1:], key=lambda point: read[point]["peaking_db"])
        predicted_worst = c_peak_prediction(design, root)(capacitance)[2]
        tried.append({"c_peak_f": capacitance, "bandwidth_slow_hz": read[("slow", 0.0)]["bw_hz"],
                      "peaking_db": read[worst]["peaking_db"], "at": worst, "predicted_db": predicted_worst,
                      "by_corner": {corner: max(read[(corner, current)]["peaking_db"] for current in (0.0, LIGHT_A[0]))
                                    for corner in PEAKING_CORNERS}})
        # where the prediction reads high by d dB, its sweep is held to the target plus d
        target = targets.peaking_target_db + (predicted_worst - read[worst]["peaking_db"])
        proposal = step10_peaking(design, targets, root, target_db=target)[0].value
        if proposal is None or abs(proposal - capacitance) <= 0.01 * capacitance:
            break
        capacitance = proposal
    allowed = [row for row in tried if row["peaking_db"] <= targets.peaking_target_db]
    if not allowed:
        return chosen, tried
    best = max(allowed, key=lambda row: row["bandwidth_slow_hz"])
    corner, current = best["at"]
    return Reason(best["c_peak_f"], "C_peak with the widest bandwidth at slow whose peaking in ngspice stays within"
                                    " the target at fast and highr, dark and with 100 uA into IN; the prediction's"
                                    " sweep proposes each trial with its target moved by what it reads high",
                  {"bandwidth_slow_hz": best["bandwidth_slow_hz"], "peaking_db": best["peaking_db"],
                   "at": f"{corner} with {current * 1e6:.0f} uA", "predicted_db": best["predicted_db"],
                   "target_db": targets.peaking_target_db, "by_corner": best["by_corner"], "trials": tried}), tried


def size(c_pd_f, rate_bps, targets=None, root=".", progress=print, extract=None):
    """The whole loop for a photodiode and a bit rate: R_F I_C1 searched on the tables in steps of 10 mV, each
    candidate converged and its C_peak chosen, the widest finalists settled again with the schematic read back,
    and the widest slow-corner bandwidth that meets every row and budget kept."""
    import time
    from stagesizer import loop
    targets = targets or targets_from_limits(root)
    start_time = time.monotonic()
    design, voltages = start(c_pd_f, rate_bps)
    candidates, iterations = [], 0
    target = design.f_tia_hz * (1 + targets.bandwidth_margin)

    def attempt(v_f, design, voltages, reading=None):
        """One candidate R_F I_C1: the loop to convergence, then C_peak; None where it stops."""
        nonlocal iterations
        progress(f"R_F I_C1 = {v_f:.2f} V" + (", reading the schematic back from ngspice" if reading else ""))
        trial_voltages = replace(voltages, v_f_v=v_f)
        trial = design
        history = []
        for _ in range(PEAKING_RETRIES + 1):
            try:
                outcome = loop.run(sys_modules_cb_tia(), trial, trial_voltages, targets, root, progress=progress,
                                   extract=reading)
                iterations += outcome.iterations
                history += outcome.history
                least, most = outcome.reasons["r_f_ohm"].value, outcome.reasons["r_f_max_ohm"].value
                if least > most:
                    raise DesignError(f"R_F: the gain row at lowr needs at least {least:.0f} ohm and eq. 3 at X"
                                      f" allows at most {most:.0f} ohm for the bandwidth at slow, so no size meets"
                                      " both")
                if reading is not None:
                    chosen, _ = peaking_from_read_back(outcome.design, targets, reading, root)
                else:
                    chosen, _ = step10_peaking(outcome.design, targets, root)
            except (DesignError, loop.LoopError, dc.OperatingPointError) as problem:
                candidates.append({"v_f_v": v_f, "stopped": str(problem), "read_back": reading is not None})
                progress(f"  stopped: {problem}")
                return None
            if chosen.value is not None:
                break
            # no C_peak holds the peaking: less gain in the second stage, and the loop again
            trial_voltages = replace(outcome.voltages, v_re2_least_v=outcome.voltages.v_re2_v * 1.3)
            trial = outcome.design
            progress(f"  no C_peak holds the peaking at fast; V_RE2 at least {trial_voltages.v_re2_least_v * 1e3:.1f} mV")
        else:
            candidates.append({"v_f_v": v_f, "stopped": f"no C_peak holds the peaking at fast after {PEAKING_RETRIES}"
                                                         " rises of V_RE2", "read_back": reading is not None})
            return None
        bandwidth = chosen.inputs["bandwidth_slow_hz"]
        candidates.append({"v_f_v": v_f, "bandwidth_slow_hz": bandwidth, "c_peak_f": chosen.value,
                           "read_back": reading is not None})
        progress(f"  C_peak {chosen.value * 1e12:.3f} pF: {bandwidth / 1e9:.3f} GHz at slow")
        return Candidate(replace(outcome.design, c_peak_f=chosen.value), outcome.voltages,
                         dict(outcome.reasons, c_peak_f=chosen), bandwidth, history, outcome.held)

    # the search on the tables: from the start a step at a time either way, each candidate started from the
    # sizes of the last one that converged, until several in a row widen nothing or stop
    first = attempt(V_F_START_V, design, voltages)
    tried = {V_F_START_V: first}
    for direction in (1, -1):
        level, idle = V_F_START_V, 0 if first is not None else 1
        near = (first.design, first.voltages) if first is not None else (design, voltages)
        while idle < V_F_PATIENCE:
            level = round(level + direction * V_F_STEP_V, 3)
            if not V_F_RANGE_V[0] <= level <= V_F_RANGE_V[1]:
                break
            best = max((entry.bandwidth_hz for entry in tried.values() if entry is not None), default=0.0)
            entry = tried[level] = attempt(level, *near)
            if entry is not None:
                near = (entry.design, entry.voltages)
            idle = 0 if entry is not None and entry.bandwidth_hz > best else idle + 1
    found = sorted(((level, entry) for level, entry in tried.items() if entry is not None),
                   key=lambda item: -item[1].bandwidth_hz)
    if not found:
        raise DesignError("no R_F I_C1 gave sizes: " + "; ".join(f"{c['v_f_v']:.2f} V: {c['stopped']}"
                                                                 for c in candidates))

    def ranked(level_and_entry):
        """Every row and budget met first, then every row, then the widest bandwidth at slow."""
        entry = level_and_entry[1]
        judged = check(entry.design, targets, root, peaking_read_back=entry.reasons["c_peak_f"].inputs.get("by_corner"))
        return (not judged.unmet(), not judged.unmet("row"), entry.bandwidth_hz), judged

    finalists = found[:FINALISTS]
    if extract is not None:
        settled = []
        for level, entry in finalists:
            again = attempt(level, entry.design, entry.voltages, reading=extract)
            if again is not None:
                settled.append((level, again))
        if not settled:
            raise DesignError(f"with the schematic read back: {candidates[-1]['stopped']}")
        finalists = settled
    progress("checking every corner")
    scored = sorted((ranked(item) + (item,) for item in finalists), key=lambda scored_item: scored_item[0],
                    reverse=True)
    (met_all, met_rows, bandwidth), found_check, (level, kept) = scored[0]
    rule = ("R_F I_C1 with the widest bandwidth at slow that meets every row and budget" if met_all else
            "R_F I_C1 with the widest bandwidth at slow that meets every row, none keeping every budget" if met_rows
            else "R_F I_C1 with the widest bandwidth at slow, none meeting every row")
    reasons = dict(kept.reasons)
    for name, (value, held_from, values) in kept.held.items():
        proposed = reasons.get(name)
        reasons[name] = Reason(value, f"held at the largest of {', '.join(map(str, values))}, between which its"
                                      f" proposals cycled from pass {held_from} on (the last pass proposed"
                                      f" {proposed.value if proposed else 'none'}: {proposed.rule if proposed else ''})",
                               dict(proposed.inputs) if proposed else {})
    reasons["v_f_v"] = Reason(kept.voltages.v_f_v, f"{rule}, searched in steps of {V_F_STEP_V} V from {V_F_START_V} V"
                                                   f" on the tables, the {len(finalists)} widest settled again"
                                                   + (" with the schematic read back" if extract is not None else ""),
                              {"candidates": candidates, "target_hz": target})
    return Sized(kept.design, kept.voltages, reasons, found_check, kept.history, iterations,
                 time.monotonic() - start_time, candidates, targets.offset_max_v)


def sys_modules_cb_tia():
    import sys
    return sys.modules[__name__]
