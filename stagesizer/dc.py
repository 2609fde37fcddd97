"""The operating point of tia_pair's core at any corner, from the device tables.

The output level follows from the current balance at X. For a trial V_X,
Q2's current comes from its degeneration (V_X = V_BE2 + I_E2 R_E2), the
cascode and R_L2 set V_Y, the follower sets V_OUT = V_Y - V_BE4, and R_F
carries (V_OUT - V_X) / R_F into X. V_X is found where R_L1 and R_F bring
exactly Q1's collector current and Q2's base current. Q1's current is set by
its base bias over R_S. The biases (V_B1, V_B3 and the follower's tail) come
from the bias block and are inputs here.
"""

import math
from dataclasses import dataclass, field

from scipy.optimize import brentq

from stagesizer import kit, lookup, tables

VCE_MAX_V = 1.4
VCE_MIN_V = 0.4
POWER_MAX_W = 0.020


class OperatingPointError(ValueError):
    """No operating point, or one outside the tables."""


@dataclass
class Core:
    """One TIA's sizes: unit counts (separate npn13G2 instances, Nx = 1) and resistors at tt."""
    n1: int
    n2: int
    n3: int
    n4: int
    r_s_ohm: float
    r_l1_ohm: float
    r_f_ohm: float
    r_l2_ohm: float
    r_e2_ohm: float
    resistor_width_um: float = 1.0


@dataclass
class Bias:
    """What the bias block gives one TIA at a corner."""
    v_b1_v: float
    v_b3_v: float
    i_tail_a: float
    i_block_a: float = 0.0  # the bias block's own supply current, shared by both TIAs


@dataclass
class OperatingPoint:
    corner: str
    vdd_v: float
    nodes_v: dict = field(default_factory=dict)
    currents_a: dict = field(default_factory=dict)
    vce_v: dict = field(default_factory=dict)
    vbc_v: dict = field(default_factory=dict)
    resistors_ohm: dict = field(default_factory=dict)
    power_w: float = 0.0
    outside: list = field(default_factory=list)


def resistor_at(r_tt_ohm, corner_name, w_um=1.0):
    """An rppd of value r_tt_ohm at tt, at another corner: same drawn w and l, the corner's sheet and temperature."""
    if not r_tt_ohm > 0:
        raise OperatingPointError(f"a resistor of {r_tt_ohm} ohm cannot be drawn")
    heads = kit.rppd_resistance_ohm(w_um, 0.0, "tt")
    per_um = kit.rppd_resistance_ohm(w_um, 1.0, "tt") - heads
    length_um = (r_tt_ohm - heads) / per_um
    if length_um <= 0:
        raise OperatingPointError(f"{r_tt_ohm} ohm is less than the heads of a {w_um} um wide rppd")
    return kit.rppd_resistance_ohm(w_um, length_um, corner_name)


class Devices:
    """V_BE and beta of npn13G2 units at a corner, through the table."""

    def __init__(self, corner_name, root="."):
        self.corner = corner_name
        try:
            self.table = lookup.Table(tables.table_path(root, "npn13G2", corner_name))
        except tables.TableError as problem:
            raise OperatingPointError(str(problem)) from None
        self.low_v, self.high_v = self.table.outputs()[0], self.table.outputs()[-1]
        self.edge_reads = []

    def vbe(self, i_c_a, units, vce_v):
        return self._read("vbe_v", i_c_a, units, vce_v)

    def beta(self, i_c_a, units, vce_v):
        return self._read("beta", i_c_a, units, vce_v)

    def _read(self, column, i_c_a, units, vce_v):
        # V_BE hardly moves with V_CE, so a V_CE outside the table is read at its nearest edge and recorded
        vce = min(max(vce_v, self.low_v), self.high_v)
        if vce != vce_v:
            self.edge_reads.append(vce_v)
        try:
            return self.table(column, i_c_a / units, vce)
        except lookup.OutsideTable as problem:
            raise OperatingPointError(f"at {self.corner}: {problem}") from None


def _collector_current(v_be_plus_drop, units, r_e_ohm, devices, vce_v):
    """I_C with V_BE(I_C) + I_E R_E equal to the given voltage, by a bracketed search in the table's range."""
    low, high = (value * units for value in devices.table.current_range())

    def excess(i_c):
        beta = devices.beta(i_c, units, vce_v)
        return devices.vbe(i_c, units, vce_v) + i_c * (1 + 1 / beta) * r_e_ohm - v_be_plus_drop

    if excess(low) > 0 or excess(high) < 0:
        raise OperatingPointError(f"at {devices.corner}: {v_be_plus_drop:.3f} V over {r_e_ohm:.0f} ohm with {units} units"
                                  f" gives a current outside the table")
    return brentq(excess, low, high, xtol=1e-12, rtol=1e-10)


def solve(core, bias, corner_name, root="."):
    """The core's operating point at a corner with the given biases."""
    settings = kit.corner(corner_name)
    vdd = settings["vdd"]
    devices = Devices(corner_name, root)
    resistors = {name: resistor_at(getattr(core, f"{name}_ohm"), corner_name, core.resistor_width_um)
                 for name in ("r_s", "r_l1", "r_f", "r_l2", "r_e2")}

    # Q1 from its base bias over R_S; V_CE1 is refined once V_X is known
    vce1 = 0.6
    for _ in range(4):
        i_c1 = _collector_current(bias.v_b1_v, core.n1, resistors["r_s"], devices, vce1)
        beta1 = devices.beta(i_c1, core.n1, vce1)
        v_in = i_c1 * (1 + 1 / beta1) * resistors["r_s"]

        def balance(v_x):
            return _x_balance(v_x, core, bias, resistors, devices, vdd, i_c1, beta1)[0]

        v_x = brentq(balance, *_bracket(balance, 0.4, vdd, corner_name), xtol=1e-9)
        vce1 = v_x - v_in

    # the last pass, whose table reads are the ones the point stands on
    devices.edge_reads = []
    devices.beta(i_c1, core.n1, vce1)
    _, state = _x_balance(v_x, core, bias, resistors, devices, vdd, i_c1, beta1)
    point = OperatingPoint(corner_name, vdd, resistors_ohm=resistors)
    point.nodes_v = {"in": v_in, "x": v_x, "e2": state["v_e2"], "c2": state["v_c2"], "y": state["v_y"],
                     "out": state["v_out"], "b1": bias.v_b1_v, "b3": bias.v_b3_v}
    point.currents_a = {"q1": i_c1, "q2": state["i_c2"], "q3": state["i_c3"], "q4": state["i_e4"],
                        "r_l1": state["i_rl1"], "r_f": state["i_rf"], "r_l2": state["i_rl2"], "tail": bias.i_tail_a}
    point.vce_v = {"q1": v_x - v_in, "q2": state["v_c2"] - state["v_e2"], "q3": state["v_y"] - state["v_c2"],
                   "q4": vdd - state["v_out"]}
    point.vbc_v = {"q1": bias.v_b1_v - v_x, "q2": v_x - state["v_c2"], "q3": bias.v_b3_v - state["v_y"],
                   "q4": state["v_y"] - vdd}
    # the supply feeds R_L1, R_L2 and Q4's collector of both TIAs, and the bias block
    per_tia = state["i_rl1"] + state["i_rl2"] + state["i_c4"]
    point.power_w = vdd * (2 * per_tia + bias.i_block_a)
    point.outside = [f"{corner_name}: a V_CE of {value:.3f} V lies outside the table's {devices.low_v} to"
                     f" {devices.high_v} V and was read at its edge" for value in sorted(set(devices.edge_reads))]
    return point


def _bracket(function, low, high, corner_name, steps=200):
    """The first pair of grid levels between which the function changes sign, where it can be evaluated."""
    previous = None
    for index in range(steps + 1):
        level = low + (high - low) * index / steps
        try:
            value = function(level)
        except OperatingPointError:
            previous = None
            continue
        if previous is not None and (previous[1] > 0) != (value > 0):
            return previous[0], level
        previous = (level, value)
    raise OperatingPointError(f"at {corner_name}: no level at X balances the currents")


def _x_balance(v_x, core, bias, resistors, devices, vdd, i_c1, beta1):
    vce2_guess = 0.6
    i_c2 = _collector_current(v_x, core.n2, resistors["r_e2"], devices, vce2_guess)
    beta2 = devices.beta(i_c2, core.n2, vce2_guess)
    v_e2 = i_c2 * (1 + 1 / beta2) * resistors["r_e2"]
    v_c2 = bias.v_b3_v - devices.vbe(i_c2, core.n3, 0.9)
    i_c3 = i_c2 * devices.beta(i_c2, core.n3, 0.9) / (1 + devices.beta(i_c2, core.n3, 0.9))

    # the follower carries its tail and R_F's current; its base current loads Y
    v_out = v_y = 0.0
    i_rf = 0.0
    for _ in range(30):
        # only the reads of the settled pass are kept
        mark = len(devices.edge_reads)
        i_e4 = bias.i_tail_a + i_rf
        if i_e4 <= 0:
            raise OperatingPointError(f"at {devices.corner}: R_F takes more than the follower's tail")
        beta4 = devices.beta(i_e4, core.n4, 1.0)
        i_b4 = i_e4 / (1 + beta4)
        v_y = vdd - resistors["r_l2"] * (i_c3 + i_b4)
        v_out = v_y - devices.vbe(i_e4 * beta4 / (1 + beta4), core.n4, vdd - v_out)
        new_rf = (v_out - v_x) / resistors["r_f"]
        if abs(new_rf - i_rf) < 1e-12:
            break
        i_rf = new_rf
        del devices.edge_reads[mark:]
    else:
        raise OperatingPointError(f"at {devices.corner}: the follower's current did not settle in 30 passes")
    i_rl1 = (vdd - v_x) / resistors["r_l1"]
    residual = i_rl1 + i_rf - i_c1 - i_c2 / beta2
    state = {"i_c2": i_c2, "v_e2": v_e2, "v_c2": v_c2, "i_c3": i_c3, "v_y": v_y, "v_out": v_out, "i_rf": i_rf,
             "i_rl1": i_rl1, "i_rl2": i_c3 + i_b4, "i_e4": i_e4, "i_c4": i_e4 * beta4 / (1 + beta4)}
    return residual, state


def violations(point):
    """What the operating point breaks, a line each: V_CE over BVCEO, V_CE1 under the model's range, power."""
    found = []
    for name, value in sorted(point.vce_v.items()):
        if value > VCE_MAX_V:
            found.append(f"{point.corner}: V_CE of {name} is {value:.3f} V, over {VCE_MAX_V} V")
    for name, value in sorted(point.vce_v.items()):
        if value < VCE_MIN_V:
            found.append(f"{point.corner}: V_CE of {name} is {value:.3f} V, under {VCE_MIN_V} V")
    if point.power_w > POWER_MAX_W:
        found.append(f"{point.corner}: power is {point.power_w * 1e3:.2f} mW, over {POWER_MAX_W * 1e3:.0f} mW")
    for name, value in point.currents_a.items():
        if not math.isfinite(value):
            found.append(f"{point.corner}: the current of {name} is {value}")
    found.extend(point.outside)
    return found
