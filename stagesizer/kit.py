"""Where the kit's models are, and the few model parameters that sizing reads from them.

This is the only module that names paths under $PDK_ROOT. Parameters are read
from the kit's own model files, so a change of kit release shows up here and
not as a silent difference between the tool and the simulator.
"""

import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"
CORNER_SECTIONS = {"typ": "typ", "bcs": "bcs", "wcs": "wcs"}


class KitError(RuntimeError):
    """The kit is missing, unknown, or its model files do not say what we expect."""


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


def _text(name, kit=KIT):
    path = models(kit) / name
    try:
        return path.read_text(errors="replace")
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


def _section(text, section, where):
    found = re.search(rf"^\.LIB\s+{re.escape(section)}\s*$(.*?)^\.ENDL\s+{re.escape(section)}\s*$", text, re.M | re.S | re.I)
    if not found:
        raise KitError(f"no section {section} in {where}")
    return found.group(1)


def _param(text, name, where):
    found = re.search(rf"(?:^|[\s+]){re.escape(name)}\s*=\s*([^\s;]+)", text, re.M)
    if not found:
        raise KitError(f"no parameter {name} in {where}")
    return _number(found.group(1), where)


def _corner(res):
    if res not in CORNER_SECTIONS:
        raise KitError(f"unknown corner {res!r}; known: {', '.join(CORNER_SECTIONS)}")
    return CORNER_SECTIONS[res]


def rppd_sheet_ohm(res="typ", kit=KIT):
    """Sheet resistance of rppd's body at a resistor corner."""
    text = _text("cornerRES.lib", kit)
    return _param(_section(text, f"res_{_corner(res)}", "cornerRES.lib"), "rsh_rppd", "cornerRES.lib")


def rppd_geometry(kit=KIT):
    """Head resistance times width (ohm m), and the width offsets of the subcircuit and of the r3_cmc model (m)."""
    text = _text("resistors_mod.lib", kit)
    found = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends\s+rppd", text, re.M | re.S | re.I)
    if not found:
        raise KitError("no subcircuit rppd in resistors_mod.lib")
    body = found.group(1)
    offset = re.search(r"weff\s*=\s*w\s*\+\s*([^\s]+)", body)
    if not offset:
        raise KitError("no weff = w + ... in rppd of resistors_mod.lib")
    return {
        "head_ohm_m": _param(body, "rzspec", "rppd of resistors_mod.lib"),
        "width_offset_m": _number(offset.group(1), "rppd of resistors_mod.lib"),
        "model_width_offset_m": _param(body, "xw", "rppd of resistors_mod.lib") * 1e-6,
    }


def cmim_capacitance(cap="typ", kit=KIT):
    """Area (F/um2) and perimeter (F/um) capacitance of cap_cmim at a capacitor corner."""
    corners = _text("cornerCAP.lib", kit)
    area = _param(_section(corners, f"cap_{_corner(cap)}", "cornerCAP.lib"), "cap_carea", "cornerCAP.lib")
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", _text("capacitors_mod.lib", kit), re.M | re.I)
    if not model:
        raise KitError("no model cmim_core in capacitors_mod.lib")
    return {"area_f_per_um2": area, "perimeter_f_per_um": _param(model.group(1), "CJSW", "capacitors_mod.lib")}
