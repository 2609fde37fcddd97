"""Layers and rule values of IHP SG13G2 for the project's own primitives.

Every value is named by its rule in the SG13G2 layout rules (Rev. 0.4); the
section is given above each group. Lengths are in um, areas in um2. The layout
generators work in database units of 1 nm and keep to the 5 nm drawing grid.
"""

import math

KIT = "ihp-sg13g2"
DBU_UM = 0.001
GRID_UM = 0.005  # section 3.1
GRID_NM = round(GRID_UM / DBU_UM)

# GDS layer and datatype, section 2
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "TEXT": (63, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "prBoundary": (189, 0),
}

RULES = {
    # 5.1 NWell
    "NW.a": 0.62,
    "NW.c1": 0.62,
    "NW.d1": 0.62,
    "NW.e1": 0.62,
    "NW.f1": 0.62,
    # 5.5 Activ
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Act.c": 0.23,
    "Act.d": 0.122,
    # 5.7 ThickGateOx
    "TGO.a": 0.27,
    "TGO.b": 0.27,
    "TGO.c": 0.34,
    "TGO.f": 0.86,
    # 5.8 GatPoly
    "Gat.a": 0.13,
    "Gat.a3": 0.45,
    "Gat.a4": 0.40,
    "Gat.b": 0.18,
    "Gat.b1": 0.25,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "Gat.e": 0.09,
    # 5.10 pSD
    "pSD.a": 0.31,
    "pSD.b": 0.31,
    "pSD.c": 0.18,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.d1": 0.03,
    "pSD.i1": 0.40,
    "pSD.j1": 0.40,
    "pSD.k": 0.25,
    "pSD.n": 0.18,
    # 5.12 EXTBlock
    "EXTB.a": 0.31,
    "EXTB.c": 0.31,
    # 5.13 SalBlock
    "Sal.a": 0.42,
    "Sal.c": 0.20,
    "Sal.d": 0.20,
    "Sal.e": 0.20,
    # 5.14 Cont
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.b1": 0.20,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "Cnt.g1": 0.09,
    "Cnt.g2": 0.09,
    # 5.16 Metal1
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c": 0.00,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    "M1.e": 0.22,
    # 5.17 Metal(n=2-5)
    "Mn.a": 0.20,
    "Mn.b": 0.21,
    "Mn.c": 0.005,
    "Mn.c1": 0.05,
    "Mn.d": 0.144,
    "Mn.e": 0.24,
    # 5.19 Via1
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.b1": 0.29,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    # 5.20 Via(n=2-4)
    "Vn.a": 0.19,
    "Vn.b": 0.22,
    "Vn.b1": 0.29,
    "Vn.c": 0.005,
    "Vn.c1": 0.05,
    # 5.21 TopVia1
    "TV1.a": 0.42,
    "TV1.b": 0.42,
    "TV1.c": 0.10,
    "TV1.d": 0.42,
    # 5.22 TopMetal1
    "TM1.a": 1.64,
    "TM1.b": 1.64,
    # 6.3 Rppd
    "Rppd.a": 0.50,
    "Rppd.b": 0.18,
    "Rppd.c": 0.20,
    "Rppd.d": 0.18,
    "Rppd.e": 0.50,
    # 6.11 MIM
    "MIM.a": 1.14,
    "MIM.b": 0.60,
    "MIM.c": 0.60,
    "MIM.d": 0.36,
    "MIM.e": 0.60,
    "MIM.f": 1.30,
    "MIM.g": 5625.0,
    # 7.2 Latch-up
    "LU.b": 20.0,
}

# wide-metal spaces: the width a line must exceed and the parallel run beyond which the space applies, in um
# (5.16 M1.e, 5.17 Mn.e)
WIDE_SPACE = {"M1.e": (0.30, 1.0), "Mn.e": (0.39, 1.0)}

# metal stack from Metal1 upwards, with the via above each layer
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}


class RuleError(ValueError):
    """A primitive was asked for something the kit's rules or this module do not allow."""


def rule(name):
    try:
        return RULES[name]
    except KeyError:
        raise RuleError(f"no layout rule named {name!r}") from None


def layer(name):
    try:
        return LAYERS[name]
    except KeyError:
        raise RuleError(f"no layer named {name!r}") from None


def require_kit(name):
    if name != KIT:
        raise RuleError(f"kit {name!r} is not supported; the primitives are drawn for {KIT}")


def nm(value_um, what="value"):
    """A length in um as whole nm on the 5 nm drawing grid."""
    try:
        value = float(value_um)
    except (TypeError, ValueError):
        raise RuleError(f"{what} = {value_um!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise RuleError(f"{what} = {value_um!r} is not a finite number")
    steps = value / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise RuleError(f"{what} = {value_um} um is not on the {GRID_UM} um grid")
    return int(round(steps)) * GRID_NM


def at_least(value_um, rule_name, what):
    """A drawn size, checked against the minimum its rule sets, in nm."""
    size = nm(value_um, what)
    if size < nm(rule(rule_name)):
        raise RuleError(f"{what} = {value_um} um is under {rule(rule_name)} um ({rule_name})")
    return size


def rule_nm(name):
    """A rule value in nm, rounded up to the grid."""
    value = rule(name) / DBU_UM
    return int(-(-round(value, 6) // GRID_NM) * GRID_NM)


# maximum DC current densities, SG13G2 Process Specification section 2.15 (11 years at 105 C): for each metal
# the current a line may carry up to the width given, in mA and um, and the current per um of width above it;
# the current of one cut; rppd per um of width
CURRENT_PER_LINE = {"Metal1": (0.36, 0.36, 1.0), "Metal2": (0.6, 0.3, 2.0), "Metal3": (0.6, 0.3, 2.0),
                    "Metal4": (0.6, 0.3, 2.0), "Metal5": (0.6, 0.3, 2.0)}
CURRENT_PER_CUT_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4}
RPPD_MA_PER_UM = 1.2


def _current_ma(amps):
    try:
        value = float(amps)
    except (TypeError, ValueError):
        raise RuleError(f"current {amps!r} is not a number") from None
    if not value >= 0 or value == float("inf"):
        raise RuleError(f"current {amps!r} A is not a finite current of at least zero")
    return round(value * 1e3, 9)


def width_for_current_nm(metal, amps):
    """Least width on the grid of a line of the metal carrying the DC current (at least the minimum width)."""
    if metal not in CURRENT_PER_LINE:
        raise RuleError(f"no current-density figure for {metal}")
    current = _current_ma(amps)
    up_to_ma, up_to_um, per_um = CURRENT_PER_LINE[metal]
    least = rule_nm({"Metal1": "M1.a"}.get(metal, "Mn.a"))
    if current <= up_to_ma:
        return least
    width = round(current / per_um / DBU_UM, 6)
    return max(least, math.ceil(width / GRID_NM) * GRID_NM)


def cuts_for_current(cut, amps):
    """Least number of cuts of the layer (Cont, Via1 to Via4) that carry the DC current, at least one."""
    if cut not in CURRENT_PER_CUT_MA:
        raise RuleError(f"no current-density figure for {cut}")
    return max(1, math.ceil(round(_current_ma(amps) / CURRENT_PER_CUT_MA[cut], 9)))


def rppd_width_for_current_um(amps):
    return _current_ma(amps) / RPPD_MA_PER_UM
