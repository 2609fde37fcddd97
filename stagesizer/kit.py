"""Where the kit's models are, and the few model parameters that sizing reads from them.

This is the only module that names paths under $PDK_ROOT. Parameters are read
from the kit's own model files, so a change of kit release shows up here and
not as a silent difference between the tool and the simulator.
"""

import functools
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"
NOMINAL_TEMP_C = 27.0  # ngspice's default TNOM, which the r3_cmc resistors take
CORNER_SECTIONS = {"typ": "typ", "bcs": "bcs", "wcs": "wcs"}

# the corners of tia_pair's specification: MOS process, resistor, capacitor and HBT libraries, supply, temperature
CORNERS = {
    "tt": {"mos": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "vdd": 2.5, "temp": 27},
    "slow": {"mos": "ss", "res": "wcs", "cap": "wcs", "hbt": "wcs", "vdd": 2.375, "temp": 125},
    "fast": {"mos": "ff", "res": "bcs", "cap": "bcs", "hbt": "bcs", "vdd": 2.625, "temp": -40},
    "lowr": {"mos": "ss", "res": "bcs", "cap": "wcs", "hbt": "wcs", "vdd": 2.375, "temp": 125},
    "highr": {"mos": "ff", "res": "wcs", "cap": "bcs", "hbt": "bcs", "vdd": 2.625, "temp": -40},
    # the project's own corners: most power and follower V_CE, and the follower's least V_CE
    "hot_hv": {"mos": "tt", "res": "bcs", "cap": "typ", "hbt": "typ", "vdd": 2.625, "temp": 125},
    "cold_lv": {"mos": "ss", "res": "wcs", "cap": "wcs", "hbt": "wcs", "vdd": 2.375, "temp": -40},
}


class KitError(RuntimeError):
    """The kit is missing, unknown, or its model files do not say what we expect."""


def _per_kit(function):
    """Caches a reading of the model files for the kit that $PDK_ROOT names now."""
    remembered = functools.lru_cache(maxsize=256)(lambda pdk_root, *arguments: function(*arguments))

    @functools.wraps(function)
    def wrapper(*arguments):
        return remembered(os.environ.get("PDK_ROOT"), *arguments)
    wrapper.cache_clear = remembered.cache_clear
    return wrapper


def root(kit=KIT):
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported; stagesizer knows {KIT}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    path = Path(pdk_root) / kit
    if not path.is_dir():
        raise KitError(f"no kit at {path}")
    return path


def models(kit=KIT):
    path = root(kit) / "libs.tech" / "ngspice" / "models"
    if not path.is_dir():
        raise KitError(f"no ngspice models at {path}")
    return path


def spiceinit(kit=KIT):
    path = root(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"no .spiceinit at {path}")
    return path


@functools.lru_cache(maxsize=64)
def _text_of(path):
    return path.read_text(errors="replace")


def _text(name, kit=KIT):
    path = models(kit) / name
    try:
        return _text_of(path)
    except OSError as problem:
        raise KitError(f"cannot read {path}: {problem}") from None


def _number(expression, where):
    """A model-file value: a number, or a product of numbers such as 0.9*1.5E-15."""
    value = 1.0
    for factor in expression.split("*"):
        try:
            value *= float(factor)
        except ValueError:
            raise KitError(f"cannot read {expression!r} in {where}") from None
    return value


@functools.lru_cache(maxsize=256)
def _section(text, section, where):
    found = re.search(rf"^\.LIB\s+{re.escape(section)}\s*$(.*?)^\.ENDL\s+{re.escape(section)}\s*$", text, re.M | re.S | re.I)
    if not found:
        raise KitError(f"no section {section} in {where}")
    return found.group(1)


@functools.lru_cache(maxsize=1024)
def _param(text, name, where):
    found = re.search(rf"(?:^|[\s+]){re.escape(name)}\s*=\s*([^\s;]+)", text, re.M)
    if not found:
        raise KitError(f"no parameter {name} in {where}")
    return _number(found.group(1), where)


def _corner(res):
    if res not in CORNER_SECTIONS:
        raise KitError(f"unknown corner {res!r}; known: {', '.join(CORNER_SECTIONS)}")
    return CORNER_SECTIONS[res]


@_per_kit
def rppd_sheet_ohm(res="typ", kit=KIT):
    """Sheet resistance of rppd's body at a resistor corner."""
    text = _text("cornerRES.lib", kit)
    return _param(_section(text, f"res_{_corner(res)}", "cornerRES.lib"), "rsh_rppd", "cornerRES.lib")


def _subcircuit(library, name, kit=KIT):
    """The body of a subcircuit in one of the kit's model files."""
    found = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends\s+{name}", _text(library, kit), re.M | re.S | re.I)
    if not found:
        raise KitError(f"no subcircuit {name} in {library}")
    return found.group(1)


@_per_kit
def rppd_geometry(kit=KIT):
    """Head resistance times width (ohm m), and the width offsets of the subcircuit and of the r3_cmc model (m)."""
    body = _subcircuit("resistors_mod.lib", "rppd", kit)
    offset = re.search(r"weff\s*=\s*w\s*\+\s*([^\s]+)", body)
    if not offset:
        raise KitError("no weff = w + ... in rppd of resistors_mod.lib")
    return {
        "head_ohm_m": _param(body, "rzspec", "rppd of resistors_mod.lib"),
        "width_offset_m": _number(offset.group(1), "rppd of resistors_mod.lib"),
        "model_width_offset_m": _param(body, "xw", "rppd of resistors_mod.lib") * 1e-6,
    }


@_per_kit
def cmim_capacitance(cap="typ", kit=KIT):
    """Area (F/um2) and perimeter (F/um) capacitance of cap_cmim at a capacitor corner."""
    corners = _text("cornerCAP.lib", kit)
    area = _param(_section(corners, f"cap_{_corner(cap)}", "cornerCAP.lib"), "cap_carea", "cornerCAP.lib")
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", _text("capacitors_mod.lib", kit), re.M | re.I)
    if not model:
        raise KitError("no model cmim_core in capacitors_mod.lib")
    return {"area_f_per_um2": area, "perimeter_f_per_um": _param(model.group(1), "CJSW", "capacitors_mod.lib")}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None


def corner_libraries(name):
    """The .lib lines of a corner, found through the sourcepath of the kit's .spiceinit."""
    settings = corner(name)
    return [
        f".lib cornerMOShv.lib mos_{settings['mos']}",
        f".lib cornerHBT.lib hbt_{settings['hbt']}",
        f".lib cornerRES.lib res_{settings['res']}",
        f".lib cornerCAP.lib cap_{settings['cap']}",
    ]


@_per_kit
def rppd_tempco(kit=KIT):
    """Temperature coefficients of rppd: body first and second order (1/K, 1/K2) and heads (1/K)."""
    text = _text("resistors_mod.lib", kit)
    found = re.search(r"^\.model\s+res_rppd\b(.*?)(?=^\.ends)", text, re.M | re.S | re.I)
    if not found:
        raise KitError("no model res_rppd in resistors_mod.lib")
    model = found.group(1)
    return _param(model, "tc1", "res_rppd"), _param(model, "tc2", "res_rppd"), _param(model, "tc1rc", "res_rppd")


def rppd_resistance_ohm(w_um, l_um, corner_name="tt", kit=KIT):
    """rppd's resistance at a corner: the corner's sheet resistance and the corner's temperature.

    The body rises with tc1 and tc2 and the heads with tc1rc, each from 27 C.
    """
    settings = corner(corner_name)
    geometry = rppd_geometry(kit)
    tc1, tc2, tc1_head = rppd_tempco(kit)
    rise = settings["temp"] - NOMINAL_TEMP_C
    width = w_um * 1e-6
    body = rppd_sheet_ohm(settings["res"], kit) * l_um * 1e-6 / (width + geometry["width_offset_m"] + geometry["model_width_offset_m"])
    heads = 2 * geometry["head_ohm_m"] / width
    return body * (1 + tc1 * rise + tc2 * rise ** 2) + heads * (1 + tc1_head * rise)


def rppd_terminal_capacitance_f(w_um, l_um, kit=KIT):
    """Capacitance from each terminal of a straight rppd to its body (substrate), as the kit's r3_cmc model gives it.

    The model puts half of the body's area and perimeter, head included, at each
    terminal: a = (l + lhead) w / 2 and p = l + lhead + w, times ca and cp.
    """
    body = _subcircuit("resistors_mod.lib", "rppd", kit)
    where = "rppd of resistors_mod.lib"
    head_um = _param(body, "lhead", where) * 1e6
    length_um = l_um + head_um
    return _param(body, "cax", where) * 0.5 * length_um * w_um + _param(body, "cpx", where) * (length_um + w_um)


def cmim_capacitance_f(w_um, l_um, corner_name="tt", kit=KIT):
    """cap_cmim's capacitance at a corner: area and perimeter terms scaled by TC1 and TC2 from TNOM."""
    settings = corner(corner_name)
    values = cmim_capacitance(settings["cap"], kit)
    tc1, tc2, nominal = cmim_tempco(kit)
    rise = settings["temp"] - nominal
    plates = values["area_f_per_um2"] * w_um * l_um + values["perimeter_f_per_um"] * 2 * (w_um + l_um)
    return plates * (1 + tc1 * rise + tc2 * rise ** 2)


@_per_kit
def cmim_tempco(kit=KIT):
    """First and second order temperature coefficients of cap_cmim (1/K, 1/K2) and their reference temperature."""
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", _text("capacitors_mod.lib", kit), re.M | re.I)
    if not model:
        raise KitError("no model cmim_core in capacitors_mod.lib")
    where = "cmim_core"
    return _param(model.group(1), "TC1", where), _param(model.group(1), "TC2", where), _param(model.group(1), "TNOM", where)


@_per_kit
def hbt_area_sigma(kit=KIT):
    """Relative standard deviation of each npn13G2 instance's area in the mismatch models, whatever its Nx."""
    text = _text("sg13g2_hbt_mod_mismatch.lib", kit)
    found = re.search(r"qarea\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", text)
    if not found:
        raise KitError("no agauss area in sg13g2_hbt_mod_mismatch.lib")
    return _number(found.group(1), "sg13g2_hbt_mod_mismatch.lib")


@_per_kit
def rppd_mismatch(kit=KIT):
    """rppd's mismatch parameters: sheet (relative), width and length (um), from its mismatch model."""
    body = _subcircuit("resistors_mod_mismatch.lib", "rppd", kit)
    where = "rppd of resistors_mod_mismatch.lib"
    return {"sheet": _param(body, "smm_rsh", where) / 100, "width_um": _param(body, "smm_w", where),
            "length_um": _param(body, "smm_l", where)}
