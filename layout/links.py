"""Link resistance of the matched resistor rows, A against B, from their extraction with wiring resistance.

Each side's resistance from P to M is solved on the extracted network: the wire resistors Magic wrote and every
rppd segment at the kit's value at tt for its drawn w and l. The segments of A and B are drawn alike, so the
difference between the sides is the difference of their links. Run: python -m layout.links [CELL ...]
"""

import re
import sys
from pathlib import Path

import numpy as np

from stagesizer import kit

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "signoff" / "prims" / "netlists"
ROWS = ("arr_rppd_rs", "arr_rppd_rl1", "arr_rppd_rf", "arr_rppd_rl2", "arr_rppd_re2", "arr_rppd_rc4")
# the difference allowed: in R_E2's row in ohm (0.2 mV of offset at about 1 mV an ohm), elsewhere a share of R
LIMIT_OHM = {"arr_rppd_re2": 0.2}
LIMIT_SHARE = 0.0005
VALUE = re.compile(r"^([0-9.eE+-]+)(u|m|k|meg)?$", re.I)
SCALE = {None: 1.0, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class LinkError(ValueError):
    """An extracted netlist that cannot be read, or a side whose ports the network does not join."""


def _number(text, where):
    found = VALUE.match(text)
    if not found:
        raise LinkError(f"{where}: cannot read the value {text!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower() if found.group(2) else None]


def read_network(path):
    """(ports, [(node, node, ohm)]) of an extracted row: its wire resistors and its rppd segments at tt."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as problem:
        raise LinkError(f"cannot read the extracted netlist {path}: {problem.strerror or problem}") from None
    ports, branches, ended = None, [], False
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports = words[2:]
        elif head == ".ends":
            ended = True
        elif head.startswith("r"):
            if len(words) < 4:
                raise LinkError(f"{where}: a resistor needs two nodes and a value: {line!r}")
            branches.append((words[1], words[2], _number(words[3], where)))
        elif head.startswith("x") and "rppd" in words:
            at = words.index("rppd")
            params = dict(word.split("=", 1) for word in words[at + 1:] if "=" in word)
            if at < 3 or "w" not in params or "l" not in params:
                raise LinkError(f"{where}: an rppd needs two nodes, w and l: {line!r}")
            w_um, l_um = _number(params["w"], where) * 1e6, _number(params["l"], where) * 1e6
            branches.append((words[1], words[2], kit.rppd_resistance_ohm(w_um, l_um, "tt")))
        elif head.startswith("c"):
            continue
        else:
            raise LinkError(f"{where}: an element the link reader does not know: {line!r}")
    if ports is None or not ended:
        raise LinkError(f"{path} holds no whole .subckt")
    if not branches:
        raise LinkError(f"{path} holds no resistor")
    return ports, branches


def resistance_ohm(branches, start, end):
    """Resistance between two nodes of a network of (node, node, ohm) branches."""
    joined = {}
    for a, b, _ in branches:
        joined.setdefault(a, set()).add(b)
        joined.setdefault(b, set()).add(a)
    if start not in joined or end not in joined:
        raise LinkError(f"node {start if start not in joined else end} is on no resistor")
    reached, frontier = {start}, [start]
    while frontier:
        for other in joined[frontier.pop()] - reached:
            reached.add(other)
            frontier.append(other)
    if end not in reached:
        raise LinkError(f"no path of resistors joins {start} and {end}")
    index = {node: i for i, node in enumerate(sorted(reached - {end}))}
    conductance = np.zeros((len(index), len(index)))
    for a, b, ohm in branches:
        if a not in reached or a == b:
            continue
        if ohm <= 0:
            raise LinkError(f"a resistor of {ohm} ohm between {a} and {b}")
        g = 1.0 / ohm
        for node in (a, b):
            if node in index:
                conductance[index[node], index[node]] += g
        if a in index and b in index:
            conductance[index[a], index[b]] -= g
            conductance[index[b], index[a]] -= g
    current = np.zeros(len(index))
    current[index[start]] = 1.0
    return float(np.linalg.solve(conductance, current)[index[start]])


def sides(path):
    """{side: resistance P to M in ohm} of A and B of an extracted resistor row."""
    ports, branches = read_network(path)
    found = {}
    for side in "AB":
        if f"P{side}" not in ports or f"M{side}" not in ports:
            raise LinkError(f"{path}: the row has no ports P{side} and M{side}")
        found[side] = resistance_ohm(branches, f"P{side}", f"M{side}")
    return found


def limit_ohm(cell, value_ohm):
    """The A-to-B difference allowed in a row."""
    return LIMIT_OHM.get(cell, LIMIT_SHARE * value_ohm)


def report(cells=ROWS, folder=None):
    """[(cell, R_A, R_B, difference, limit)] of each row, read from signoff's extraction."""
    folder = EXTRACTED if folder is None else folder
    rows = []
    for cell in cells:
        found = sides(Path(folder) / f"{cell}.spice")
        value = (found["A"] + found["B"]) / 2
        rows.append((cell, found["A"], found["B"], found["A"] - found["B"], limit_ohm(cell, value)))
    return rows


def main(cells):
    try:
        rows = report(cells or ROWS)
    except LinkError as problem:
        print(f"layout.links: {problem}", file=sys.stderr)
        return 2
    print("| row | A (ohm) | B (ohm) | A - B (ohm) | limit (ohm) |")
    print("|---|---|---|---|---|")
    over = []
    for cell, a, b, difference, limit in rows:
        print(f"| {cell} | {a:.4f} | {b:.4f} | {difference:+.4f} | {limit:.4f} |")
        if abs(difference) >= limit:
            over.append(cell)
    if over:
        print(f"layout.links: A and B differ by the limit or more in {', '.join(over)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
