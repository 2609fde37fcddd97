"""Draws npn13G2 patterns for tests/layout/test_arrays.py: klayout -zz -r THIS -rd out=FOLDER

Each pattern goes to FOLDER/NAME.gds with its placement map FOLDER/NAME.map.json.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))))

import klayout.db as db  # noqa: E402

from layout import arrays, tech  # noqa: E402
from layout.prims import shapes  # noqa: E402

PATTERNS = {f"pair_{n}": arrays.checkerboard(n, n) for n in range(2, 13, 2)}
PATTERNS["pair_4_3"] = arrays.checkerboard(4, 3)
PATTERNS["pair_10_9"] = arrays.checkerboard(10, 9)
PATTERNS["one_among_eight"] = ["DBBBD", "DBABD", "DBBBD"]
PATTERNS["no_end_dummies"] = ["ABAB", "BABA"]
# drawn without a ring, so VSS is joined by a vertical of its own
WITHOUT_RING = {"pair_2_no_ring": arrays.checkerboard(2, 2)}

folder = globals().get("out", "build/patterns")
os.makedirs(folder, exist_ok=True)
try:
    for name, pattern in {**PATTERNS, **WITHOUT_RING}.items():
        layout = db.Layout()
        layout.dbu = tech.DBU_UM
        cell = layout.create_cell(name)
        ports, placement = arrays.draw_npn(cell, pattern, ring_around=name not in WITHOUT_RING)
        for net, (metal, rect) in ports.items():
            shapes.pin(cell, metal, rect, net)
        layout.write(os.path.join(folder, f"{name}.gds"))
        arrays.write_map(os.path.join(folder, f"{name}.map.json"), name, placement)
except Exception as problem:
    print(f"draw_patterns.py: {type(problem).__name__}: {problem}", file=sys.stderr)
    sys.exit(2)
