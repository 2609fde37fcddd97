"""Writes test cells to GDS: klayout -zz -r layout/build.py -rd names=NAME,... -rd out=FOLDER [-rd kit=ihp-sg13g2]

Run under klayout with KLAYOUT_PATH set to the kit, so that the SG13_dev PCells exist.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import klayout.db as db  # noqa: E402

from layout import cells, tech  # noqa: E402


def main(names, folder, kit):
    if not names:
        raise tech.RuleError("no cell named; give -rd names=NAME,...")
    os.makedirs(folder, exist_ok=True)
    for name in names:
        layout, cell = cells.build(name, kit)
        path = os.path.join(folder, f"{name}.gds")
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        layout.write(path + ".part", options)
        os.replace(path + ".part", path)
        print(f"wrote {path}")


try:
    main([name for name in globals().get("names", "").split(",") if name],
         globals().get("out", "build/gds"), globals().get("kit", tech.KIT))
except tech.RuleError as problem:
    print(f"layout/build.py: {problem}", file=sys.stderr)
    sys.exit(2)
