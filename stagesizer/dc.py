"""The operating point of tia_pair at any corner, from the device tables.

Each TIA core is solved for its level at X, where R_L1 and R_F must bring
exactly Q1's collector current and Q2's base current. Q1's current follows
from V_B1 over R_S (less any DC input current), Q2's from V_X over its
degeneration, the cascode and R_L2 set V_Y, and the follower, fed through R_C4,
sets V_OUT. Every transistor is read from the table at its own current and
V_CE, so the solution is repeated until the V_CEs settle. The block is the
signal TIA, the replica (dark, with its own Q1 unit count) and the bias block,
whose supply current is given.
"""

import math
from dataclasses import dataclass, field

from scipy.optimize import brentq

from stagesizer import kit, lookup, tables

VCE_MAX_V = 1.4
VCE_MIN_V = 0.4
POWER_MAX_W = 0.020
RESISTORS = ("r_s", "r_l1", "r_f", "r_l2", "r_e2", "r_c4")
TRANSISTORS = ("q1", "q2", "q3", "q4")
PASSES = 12
# V_BE moves about 1 mV for a volt of V_CE, so the V_CEs of the reads need settle only to a millivolt
SETTLED_V = 1e-3


class OperatingPointError(ValueError):
    """No operating point, or one outside the tables."""


CONNECTIONS = ("series", "parallel")
# Rppd.a and Rppd.e of the SG13G2 layout rules: the least drawn width and length of an rppd body
RPPD_LEAST_WIDTH_UM = 0.5
RPPD_LEAST_LENGTH_UM = 0.5
# the drawing grid (SG13G2 layout rules, section 3.1)
GRID_UM = 0.005
# the tallest segment a resistor row of the floorplan takes
SEGMENT_LONGEST_UM = 50.0


@dataclass(frozen=True)
class Segments:
    """How a resistor is drawn: a count of equal rppd segments, in series or side by side in parallel."""
    count: int
    connection: str = "series"

    def __post_init__(self):
        if not isinstance(self.count, int) or isinstance(self.count, bool) or self.count < 1:
            raise OperatingPointError(f"a resistor needs a whole number of segments, not {self.count!r}")
        if self.connection not in CONNECTIONS:
            raise OperatingPointError(f"segments are connected in series or in parallel, not {self.connection!r}")


ONE_BODY = Segments(1)


@dataclass
class Core:
    """One TIA's sizes: unit counts (separate npn13G2 instances, Nx = 1) and rppd resistors at tt, each drawn
    as its segments (one body each unless given)."""
    n1: int
    n2: int
    n3: int
    n4: int
    r_s_ohm: float
    r_l1_ohm: float
    r_f_ohm: float
    r_l2_ohm: float
    r_e2_ohm: float
    r_c4_ohm: float
    widths_um: dict = field(default_factory=lambda: {"r_s": 10.0, "r_l1": 0.5, "r_f": 3.0, "r_l2": 10.0,
                                                      "r_e2": 10.0, "r_c4": 10.0})

    segments: dict = field(default_factory=lambda: {name: ONE_BODY for name in RESISTORS})

    def width_um(self, name):
        return self.widths_um.get(name, 1.0)

    def split(self, name):
        return self.segments.get(name, ONE_BODY)

    def segment_um(self, name):
        """(w, l) of one of the resistor's segments at tt."""
        return segment_um(getattr(self, f"{name}_ohm"), self.width_um(name), self.split(name))

    def __post_init__(self):
        for name in ("n1", "n2", "n3", "n4"):
            units = getattr(self, name)
            if not isinstance(units, int) or isinstance(units, bool) or units < 1:
                raise OperatingPointError(f"{name} must be a whole number of units, not {units!r}")
        for name in RESISTORS:
            value = getattr(self, f"{name}_ohm")
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise OperatingPointError(f"{name} must be a positive resistance, not {value!r}")
        for name, split in self.segments.items():
            if name not in RESISTORS or not isinstance(split, Segments):
                raise OperatingPointError(f"segments of {name!r} as {split!r}: give Segments for one of"
                                          f" {', '.join(RESISTORS)}")


@dataclass
class BiasPoint:
    """What the bias block gives both TIAs at one corner.

    V_B1 comes from a diode-connected npn13G2 unit carrying i_ref1_a over an
    rppd of r_b1_ohm, so each Q1 unit runs at about i_ref1_a. V_B3 is given as
    a voltage, and the follower's tail as a current.
    """
    i_ref1_a: float
    r_b1_ohm: float
    v_b3_v: float
    i_tail_a: float
    i_block_a: float


@dataclass
class TiaPoint:
    corner: str
    vdd_v: float
    i_in_a: float = 0.0
    nodes_v: dict = field(default_factory=dict)
    currents_a: dict = field(default_factory=dict)
    vce_v: dict = field(default_factory=dict)
    vbc_v: dict = field(default_factory=dict)
    units: dict = field(default_factory=dict)
    resistors_ohm: dict = field(default_factory=dict)
    supply_a: float = 0.0
    cut_off: list = field(default_factory=list)
    outside: list = field(default_factory=list)


@dataclass
class OperatingPoint:
    """The block: signal TIA (with its input current), replica (dark) and bias."""
    corner: str
    vdd_v: float
    signal: TiaPoint
    replica: TiaPoint
    bias: BiasPoint
    power_w: float

    @property
    def vce_v(self):
        """Every V_CE of both TIAs, named q1 to q4 and q1_ref to q4_ref."""
        found = dict(self.signal.vce_v)
        found.update({f"{name}_ref": value for name, value in self.replica.vce_v.items()})
        return found

    @property
    def offset_v(self):
        return self.signal.nodes_v["out"] - self.replica.nodes_v["out"]


def resistor_at(r_tt_ohm, corner_name, w_um=1.0):
    """An rppd of value r_tt_ohm at tt, at another corner: same drawn w and l, the corner's sheet and temperature."""
    if not (isinstance(r_tt_ohm, (int, float)) and r_tt_ohm > 0):
        raise OperatingPointError(f"a resistor of {r_tt_ohm!r} ohm cannot be drawn")
    return kit.rppd_resistance_ohm(w_um, rppd_length_um(r_tt_ohm, w_um), corner_name)


def drawn_um(value_um):
    """A drawn length on the 5 nm grid."""
    return round(round(value_um / GRID_UM) * GRID_UM, 3)


def segment_um(r_tt_ohm, w_um, split):
    """(w, l) of each of a resistor's equal segments: in series each takes R / n at the full width, in parallel
    each takes n R at a width of w / n. Every segment has its own two heads, and its length is drawn on the grid."""
    if split.connection == "series":
        width, value = w_um, r_tt_ohm / split.count
    else:
        width, value = w_um / split.count, r_tt_ohm * split.count
    return width, drawn_um(rppd_length_um(value, width))


def segmented_at(r_tt_ohm, corner_name, w_um, split):
    """A resistor of segments at a corner: each segment's body and heads at the corner, then n in series or in
    parallel."""
    width, length = segment_um(r_tt_ohm, w_um, split)
    one = kit.rppd_resistance_ohm(width, length, corner_name)
    return one * split.count if split.connection == "series" else one / split.count


def segments_for(r_tt_ohm, w_um):
    """The segments of a resistor that the layout interleaves A B B A with the replica's, so an even count.

    Series segments keep the width and share the length; each adds two heads,
    so the count is the least even one whose segments are at most the row's
    SEGMENT_LONGEST_UM. Where a series segment's body would come out shorter
    than it is wide (R_E2), the heads would take a large share of it, so the
    resistor is split across its width instead: two parallel segments of w / 2,
    which keep the length and the heads' share of one body.
    """
    try:
        halves = segment_um(r_tt_ohm, w_um, Segments(2, "series"))[1]
    except OperatingPointError:
        halves = 0.0
    if halves >= w_um:
        count = 2
        while segment_um(r_tt_ohm, w_um, Segments(count, "series"))[1] > SEGMENT_LONGEST_UM:
            count += 2
        return Segments(count, "series")
    split = Segments(2, "parallel")
    width, length = segment_um(r_tt_ohm, w_um, split)
    if width < RPPD_LEAST_WIDTH_UM or length < RPPD_LEAST_LENGTH_UM:
        raise OperatingPointError(f"{r_tt_ohm:.4g} ohm at {w_um:g} um: two series segments would be"
                                  f" {halves:.3f} um long, under their width, and two parallel ones {width:g} by"
                                  f" {length:.3f} um, under the least width or length of an rppd")
    return split


def chosen_segments(core):
    """{resistor: Segments} by segments_for, for every resistor of the core."""
    return {name: segments_for(getattr(core, f"{name}_ohm"), core.width_um(name)) for name in RESISTORS}


def rppd_length_um(r_tt_ohm, w_um):
    """The drawn length of an rppd of w_um that gives r_tt_ohm at tt."""
    heads = kit.rppd_resistance_ohm(w_um, 0.0, "tt")
    per_um = kit.rppd_resistance_ohm(w_um, 1.0, "tt") - heads
    length_um = (r_tt_ohm - heads) / per_um
    if length_um <= 0:
        raise OperatingPointError(f"{r_tt_ohm} ohm is less than the heads of a {w_um} um wide rppd")
    return length_um


class Devices:
    """V_BE and beta of npn13G2 units at a corner, through the table."""

    def __init__(self, corner_name, root="."):
        self.corner = corner_name
        try:
            self.table = lookup.Table(tables.table_path(root, "npn13G2", corner_name))
        except tables.TableError as problem:
            raise OperatingPointError(str(problem)) from None
        self.low_v, self.high_v = self.table.outputs()[0], self.table.outputs()[-1]
        self.low_a, self.high_a = self.table.current_range()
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

    def emitter_current(self, drive_v, units, r_e_ohm, vce_v, extra_a=0.0, guess=None):
        """I_C with V_BE(I_C) + R_E (I_E + extra) equal to drive_v; None when that lies under the table (cut off)."""
        low, high = self.low_a * units * (1 + 1e-9), self.high_a * units * (1 - 1e-9)

        def excess(i_c):
            beta = self.beta(i_c, units, vce_v)
            return self.vbe(i_c, units, vce_v) + r_e_ohm * (i_c * (1 + 1 / beta) + extra_a) - drive_v

        # a guess from the last pass narrows the search to a few per cent around it
        if guess is not None and low < guess * 0.97 and guess * 1.03 < high:
            if excess(guess * 0.97) < 0 < excess(guess * 1.03):
                return brentq(excess, guess * 0.97, guess * 1.03, xtol=1e-15, rtol=1e-10)
        if excess(low) > 0:
            return None
        if excess(high) < 0:
            raise OperatingPointError(f"at {self.corner}: {drive_v:.3f} V over {r_e_ohm:.0f} ohm with {units} units"
                                      f" drives more than the table's {self.high_a * 1e3:.1f} mA a unit")
        return brentq(excess, low, high, xtol=1e-15, rtol=1e-10)


def bias_b1_v(bias, devices, n1, signal_base_a):
    """V_B1: the diode unit carries the reference less the Q1 base currents of both TIAs."""
    diode_a = bias.i_ref1_a - signal_base_a
    if diode_a <= 0:
        raise OperatingPointError(f"at {devices.corner}: the Q1 bases take all of the V_B1 branch's current")
    # a diode-connected unit has V_CE = V_BE, near 0.8 V
    vbe = devices.vbe(diode_a, 1, 0.8)
    return vbe + bias.r_b1_ohm * (diode_a * (1 + 1 / devices.beta(diode_a, 1, 0.8))), diode_a


def _tia(core, units_q1, bias, v_b1, devices, resistors, vdd, i_in_a, vce, shifts, last=None):
    """One pass of one TIA at fixed V_CEs for the table reads; returns its nodes and currents.

    shifts adds a V_BE error to a transistor (q1 to q4), as an area mismatch would. last is the
    previous pass, whose currents and levels start the searches.
    """
    r = resistors
    near = (last or {}).get("currents", {})
    i_c1 = devices.emitter_current(v_b1 - shifts.get("q1", 0.0), units_q1, r["r_s"], vce["q1"], extra_a=i_in_a,
                                   guess=near.get("q1") or None)
    if i_c1 is None:
        i_c1, beta1, v_in = 0.0, math.inf, i_in_a * r["r_s"]
    else:
        beta1 = devices.beta(i_c1, units_q1, vce["q1"])
        v_in = r["r_s"] * (i_c1 * (1 + 1 / beta1) + i_in_a)

    def follower(v_x, i_c3):
        """V_OUT where the follower carries its tail and R_F's current, with Y loaded by its base."""
        def excess(v_out):
            i_e4 = bias.i_tail_a + (v_out - v_x) / r["r_f"]
            if i_e4 < least:
                return -1.0
            beta4 = devices.beta(i_e4, core.n4, vce["q4"])
            v_y = vdd - r["r_l2"] * (i_c3 + i_e4 / (1 + beta4))
            return v_out - (v_y - devices.vbe(i_e4 * beta4 / (1 + beta4), core.n4, vce["q4"]) - shifts.get("q4", 0.0))

        # the follower's least emitter current keeps its collector current inside the table
        least = devices.low_a * core.n4 * 1.01
        low = v_x + (least * 1.001 - bias.i_tail_a) * r["r_f"]
        if "r_f" in near:
            around = v_x + near["r_f"] * r["r_f"]
            if low < around - 0.01 and excess(around - 0.01) < 0 < excess(around + 0.01):
                return brentq(excess, around - 0.01, around + 0.01, xtol=1e-9)
        if excess(low) > 0 or excess(vdd) < 0:
            raise OperatingPointError(f"at {devices.corner}: the follower finds no level between"
                                      f" {low:.3f} V and {vdd:.3f} V")
        return brentq(excess, low, vdd, xtol=1e-9)

    def state(v_x):
        i_c2 = devices.emitter_current(v_x - shifts.get("q2", 0.0), core.n2, r["r_e2"], vce["q2"],
                                       guess=near.get("q2"))
        if i_c2 is None:
            raise OperatingPointError(f"at {devices.corner}: Q2 is cut off at V_X = {v_x:.3f} V")
        beta2 = devices.beta(i_c2, core.n2, vce["q2"])
        beta3 = devices.beta(i_c2, core.n3, vce["q3"])
        i_c3 = i_c2 * beta3 / (1 + beta3)
        v_out = follower(v_x, i_c3)
        i_rf = (v_out - v_x) / r["r_f"]
        i_e4 = bias.i_tail_a + i_rf
        beta4 = devices.beta(i_e4, core.n4, vce["q4"])
        i_c4 = i_e4 * beta4 / (1 + beta4)
        i_rl2 = i_c3 + i_e4 / (1 + beta4)
        i_rl1 = (vdd - v_x) / r["r_l1"]
        return {
            "residual": i_rl1 + i_rf - i_c1 - i_c2 / beta2,
            "nodes": {"in": v_in, "b1": v_b1, "x": v_x, "e2": r["r_e2"] * i_c2 * (1 + 1 / beta2),
                      "c2": bias.v_b3_v - devices.vbe(i_c3, core.n3, vce["q3"]) - shifts.get("q3", 0.0),
                      "b3": bias.v_b3_v,
                      "y": vdd - r["r_l2"] * i_rl2, "c4": vdd - r["r_c4"] * i_c4, "out": v_out},
            "currents": {"q1": i_c1, "q2": i_c2, "q3": i_c3, "q4": i_c4, "tail": bias.i_tail_a, "r_f": i_rf,
                         "r_l1": i_rl1, "r_l2": i_rl2, "r_c4": i_c4, "base_q1": i_c1 / beta1 if i_c1 else 0.0,
                         "base_q3": i_c3 / beta3},
        }

    def residual(v_x):
        return state(v_x)["residual"]

    guess = last["nodes"]["x"] if last else None
    low, high = _bracket(residual, 0.3, min(vdd, 1.6), devices.corner, guess=guess, step=0.005 if last else 0.02)
    return state(brentq(residual, low, high, xtol=1e-10))


def _bracket(function, low, high, corner_name, guess=None, step=0.02):
    """Two levels between which the function changes sign, searched outward from a guess.

    Levels where the function cannot be evaluated are stepped over, so the
    search also finds a sign change at the edge of the region it can read.
    """
    guess = 0.5 * (low + high) if guess is None else min(max(guess, low), high)
    known = []

    def value(level):
        try:
            return function(level)
        except OperatingPointError:
            return None

    levels = sorted({guess, *[guess + sign * step * 2 ** k for k in range(8) for sign in (-1, 1)]})
    levels = [level for level in levels if low <= level <= high] + [low, high]
    for level in sorted(set(levels), key=lambda level: abs(level - guess)):
        found = value(level)
        if found is None:
            continue
        known.append((level, found))
        known.sort()
        for (left, left_value), (right, right_value) in zip(known, known[1:]):
            if (left_value > 0) != (right_value > 0):
                # no unreadable level may lie between the two
                return _narrow(value, left, left_value, right, right_value)
    raise OperatingPointError(f"at {corner_name}: no level at X balances the currents")


def _narrow(value, left, left_value, right, right_value):
    """Halves an interval with a sign change until both ends are readable neighbours of the change."""
    while right - left > 1e-3:
        middle = 0.5 * (left + right)
        found = value(middle)
        if found is None:
            break
        if (found > 0) == (left_value > 0):
            left, left_value = middle, found
        else:
            right, right_value = middle, found
    return left, right


def _vce_of(nodes):
    return {"q1": nodes["x"] - nodes["in"], "q2": nodes["c2"] - nodes["e2"], "q3": nodes["y"] - nodes["c2"],
            "q4": nodes["c4"] - nodes["out"]}


def solve_tia(core, bias, corner_name, v_b1, devices, i_in_a=0.0, units_q1=None, errors=None, warm=None):
    """One TIA at a corner with the block's V_B1, repeated until every V_CE read from the table settles.

    errors holds mismatch for a sensitivity: a V_BE error in volts for q1 to q4,
    a relative error for a resistor by its name, and for "tail" a relative error
    of the follower's tail current. warm is a nearby solution to start from.
    """
    settings = kit.corner(corner_name)
    vdd = settings["vdd"]
    units_q1 = core.n1 if units_q1 is None else units_q1
    errors = errors or {}
    unknown = set(errors) - set(TRANSISTORS) - set(RESISTORS) - {"tail"}
    if unknown:
        raise OperatingPointError(f"no mismatch source named {', '.join(sorted(unknown))}")
    resistors = {name: segmented_at(getattr(core, f"{name}_ohm"), corner_name, core.width_um(name), core.split(name))
                 * (1 + errors.get(name, 0.0)) for name in RESISTORS}
    shifts = {name: errors[name] for name in TRANSISTORS if name in errors}
    if "tail" in errors:
        bias = BiasPoint(**{**bias.__dict__, "i_tail_a": bias.i_tail_a * (1 + errors["tail"])})
    vce = {name: 0.9 for name in TRANSISTORS}
    found = None
    if warm is not None:
        vce = {name: (warm.vce_v[name] if name not in warm.cut_off else 0.9) for name in TRANSISTORS}
        found = {"nodes": warm.nodes_v, "currents": warm.currents_a}
    for _ in range(PASSES):
        devices.edge_reads = []
        found = _tia(core, units_q1, bias, v_b1, devices, resistors, vdd, i_in_a, vce, shifts, found)
        # a cut-off Q1 reads nothing from the table, so its V_CE is kept at the last read
        new = _vce_of(found["nodes"])
        if found["currents"]["q1"] == 0:
            new["q1"] = vce["q1"]
        if max(abs(new[name] - vce[name]) for name in TRANSISTORS) < SETTLED_V:
            break
        vce = new
    else:
        raise OperatingPointError(f"at {corner_name}: the V_CEs did not settle in {PASSES} passes")

    nodes, currents = found["nodes"], found["currents"]
    point = TiaPoint(corner_name, vdd, i_in_a, nodes_v=nodes, currents_a=currents, vce_v=_vce_of(nodes),
                     units={"q1": units_q1, "q2": core.n2, "q3": core.n3, "q4": core.n4}, resistors_ohm=resistors)
    point.vbc_v = {"q1": nodes["b1"] - nodes["x"], "q2": nodes["x"] - nodes["c2"], "q3": nodes["b3"] - nodes["y"],
                   "q4": nodes["y"] - nodes["c4"]}
    point.supply_a = currents["r_l1"] + currents["r_l2"] + currents["r_c4"]
    if currents["q1"] == 0:
        point.cut_off = ["q1"]
    point.outside = [f"{corner_name}: a V_CE of {value:.3f} V lies outside the table's {devices.low_v} to"
                     f" {devices.high_v} V and was read at its edge" for value in sorted(set(devices.edge_reads))]
    return point


def solve(core, bias, corner_name, i_in_a=0.0, replica_units_q1=None, root=".", warm=None):
    """The block at a corner: the signal TIA with a DC input current, the dark replica and the bias block.

    warm is a nearby solution of the same block to start from.
    """
    if not (isinstance(i_in_a, (int, float)) and math.isfinite(i_in_a) and i_in_a >= 0):
        raise OperatingPointError(f"the input current must be zero or positive, not {i_in_a!r}")
    devices = Devices(corner_name, root)
    replica_units = core.n1 if replica_units_q1 is None else replica_units_q1

    # V_B1 depends on the Q1 base currents it feeds, so it is settled with the TIAs
    base_a = 0.0
    signal = replica = None
    if warm is not None:
        signal, replica = warm.signal, warm.replica
    for _ in range(PASSES):
        v_b1, _ = bias_b1_v(bias, devices, core.n1, base_a)
        signal = solve_tia(core, bias, corner_name, v_b1, devices, i_in_a, warm=signal)
        replica = solve_tia(core, bias, corner_name, v_b1, devices, 0.0, replica_units, warm=replica)
        new = signal.currents_a["base_q1"] + replica.currents_a["base_q1"]
        if abs(new - base_a) < 1e-10:
            break
        base_a = new
    vdd = kit.corner(corner_name)["vdd"]
    power = vdd * (signal.supply_a + replica.supply_a + bias.i_block_a)
    return OperatingPoint(corner_name, vdd, signal, replica, bias, power)


def violations(point, dark=True):
    """What the block breaks, a line each: V_CE over BVCEO, a V_CE under the model's range, power, table edges.

    The 0.4 V floor holds in the dark only: with light, Q1 may cut off and the
    lit TIA's V_CEs are held to BVCEO alone.
    """
    found = []
    vce = point.vce_v
    for name in sorted(vce):
        if vce[name] > VCE_MAX_V:
            found.append(f"{point.corner}: V_CE of {name} is {vce[name]:.3f} V, over {VCE_MAX_V} V")
    for name in sorted(vce):
        lit = not dark and not name.endswith("_ref")
        if vce[name] < VCE_MIN_V and not lit:
            found.append(f"{point.corner}: V_CE of {name} is {vce[name]:.3f} V, under {VCE_MIN_V} V")
    if point.power_w > POWER_MAX_W:
        found.append(f"{point.corner}: power is {point.power_w * 1e3:.2f} mW, over {POWER_MAX_W * 1e3:.0f} mW")
    for tia in (point.signal, point.replica):
        for name, value in tia.currents_a.items():
            if not math.isfinite(value):
                found.append(f"{point.corner}: the current of {name} is {value}")
        found.extend(tia.outside)
    return found
