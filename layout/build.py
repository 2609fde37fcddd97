"""Writes test cells to GDS: klayout -zz -r layout/build.py -rd names=NAME,... -rd out=FOLDER [-rd kit=ihp-sg13g2]

Run under klayout with KLAYOUT_PATH set to the kit, so that the SG13_dev PCells exist. An array's
placement map goes next to its GDS as NAME.map.json, and the record of its routing as NAME.route.json.
"""

import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import klayout.db as db  # noqa: E402

from layout import arrays, cells, current_table, route, tech, tia_bias, tia_pair  # noqa: E402


def main(names, folder, kit):
    if not names:
        raise tech.RuleError("no cell named; give -rd names=NAME,...")
    os.makedirs(folder, exist_ok=True)
    for name in names:
        if name == tia_bias.NAME:
            layout, cell, record = tia_bias.build_with_record(tia_bias.read(tia_bias.NETLIST), kit)
            placement = None
        elif name == tia_pair.NAME:
            layout, cell, placement, record = tia_pair.build(
                *(tia_pair.read(path) for path in (*tia_pair.NETLISTS.values(), tia_pair.BIAS_NETLIST)), kit=kit)
        else:
            layout, cell, placement, record = cells.build_with_map(name, kit)
        path = os.path.join(folder, f"{name}.gds")
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        layout.write(path + ".part", options)
        os.replace(path + ".part", path)
        print(f"wrote {path}")
        if placement is not None:
            arrays.write_map(os.path.join(folder, f"{name}.map.json"), name, placement,
                             apart=[tia_bias.NAME] if name == tia_pair.NAME else ())
            print(f"wrote {os.path.join(folder, name)}.map.json")
        if record is not None:
            write_record(os.path.join(folder, f"{name}.route.json"), name, record)
            print(f"wrote {os.path.join(folder, name)}.route.json")


def write_record(path, name, record):
    """The route record the current check reads: every wire, stack and resistor with its net and share."""
    text = json.dumps({"generator": "layout/build.py", "cell": name, "table": "designs/tia_pair/currents.toml",
                       **record}, indent=0)
    with open(path + ".part", "w") as handle:
        handle.write(text + "\n")
    os.replace(path + ".part", path)


try:
    main([name for name in globals().get("names", "").split(",") if name],
         globals().get("out", "build/gds"), globals().get("kit", tech.KIT))
except (tech.RuleError, route.RouteError, tia_bias.LayoutError, tia_pair.LayoutError, current_table.TableError,
        arrays.MapError) as problem:
    print(f"layout/build.py: {problem}", file=sys.stderr)
    sys.exit(2)
