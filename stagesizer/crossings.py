"""The shortest testbenches (op and ac) at the crossings the ranges allow beyond the corners.

A crossing takes the devices (MOS and HBT together), the resistors, the
capacitors, the temperature and the supply each at one end of its range, so
that passives meet transistors of the other sense and heat meets either
supply. Each bench deck as netlisted is run with its model block moved to the
crossing.
"""

import itertools
import math
import re
import tomllib
from pathlib import Path

from stagesizer import spice

LIBRARY = re.compile(r"^\.lib\s+(corner\w+\.lib)\s+(\w+)\s*$", re.I | re.M)
DEVICES = {"slow": ("ss", "wcs"), "typical": ("tt", "typ"), "fast": ("ff", "bcs")}
ENDS = {"res": ("bcs", "wcs"), "cap": ("bcs", "wcs"), "temp": (-40, 125), "vdd": (2.375, 2.625)}


class CrossingError(ValueError):
    """A deck that cannot be moved to a crossing."""


def crossings():
    """Every crossing as (name, settings) with the settings of kit.CORNERS."""
    found = []
    for devices, res, cap, temp, vdd in itertools.product(DEVICES, *ENDS.values()):
        mos, hbt = DEVICES[devices]
        name = f"{devices}_r{res}_c{cap}_{'cold' if temp < 0 else 'hot'}_{'lv' if vdd < 2.5 else 'hv'}"
        found.append((name, {"mos": mos, "res": res, "cap": cap, "hbt": hbt, "vdd": vdd, "temp": temp}))
    return found


def deck_at(text, settings, mismatch=False):
    """The deck with its model block at the given libraries, supply and temperature."""
    sections = {"cornerMOShv.lib": f"mos_{settings['mos']}", "cornerHBT.lib": f"hbt_{settings['hbt']}",
                "cornerRES.lib": f"res_{settings['res']}", "cornerCAP.lib": f"cap_{settings['cap']}"}
    found = LIBRARY.findall(text)
    if sorted(name for name, _ in found) != sorted(sections):
        raise CrossingError(f"the deck's model block names {', '.join(n for n, _ in found) or 'no library'},"
                            f" not {', '.join(sorted(sections))}")
    ending = "_mismatch" if mismatch else ""
    text = LIBRARY.sub(lambda match: f".lib {match.group(1)} {sections[match.group(1)]}{ending}", text)
    if not re.search(r"^\.param\s+vdd\s*=", text, re.M):
        raise CrossingError("the deck sets no .param vdd")
    text = re.sub(r"^\.param\s+vdd\s*=.*$", f".param vdd={settings['vdd']}", text, flags=re.M)
    text = re.sub(r"^\.options\s+temp\s*=.*$", "", text, flags=re.M)
    title, _, rest = text.partition("\n")
    return f"{title}\n.temp {settings['temp']}\n{rest}"


def run(benches, folder, workers=2, points=None):
    """{crossing: {bench.figure: value}} of every bench deck at every crossing."""
    points = points if points is not None else crossings()
    decks, owners = [], []
    for name, settings in points:
        for bench, text in benches.items():
            decks.append(spice.Deck(f"{name}_{bench}", deck_at(text, settings)))
            owners.append(name)
    results = spice.run_all(decks, folder, workers=workers)
    found = {}
    for deck, name in zip(decks, owners):
        bench = deck.name[len(name) + 1:]
        found.setdefault(name, {}).update({f"{bench}.{key}": value for key, value in results[deck.name].figures.items()})
    return found


# the rows judged at the crossings, by their names in the signoff configuration, and one figure shown without a limit
ROWS = ("gain", "bandwidth", "peaking", "power", "vce", "vce_lit", "power_lit")
SHOWN = ("least V_CE, dark", "op.vce_min_v", "V")
LOCKED = "tia_pair.limits.toml"
PROJECT = "tia_pair.toml"


def _limit(row):
    return row.get("min"), row.get("max")


def spec_rows(path):
    """The [[spec]] rows of one signoff file; a file that cannot be read, a row without a name or figure, a
    limit that is not a number and two rows of one name fail, naming the file."""
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise CrossingError(f"cannot read {path}: {problem}") from None
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise CrossingError(f"{path}: spec is not a list of tables")
    names = set()
    for number, row in enumerate(rows, 1):
        for key in ("name", "figure"):
            if not isinstance(row.get(key), str):
                raise CrossingError(f"{path}: spec row {number} ({row.get('name', 'no name')}) has no {key}")
        for key in ("min", "max"):
            value = row.get(key, 0)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CrossingError(f"{path}: the {key} of the row {row['name']} is {value!r}, not a number")
        if not isinstance(row.get("unit", ""), str):
            raise CrossingError(f"{path}: the unit of the row {row['name']} is {row['unit']!r}, not a word")
        if row["name"] in names:
            raise CrossingError(f"{path}: two rows are named {row['name']}")
        names.add(row["name"])
    return rows


def limits(root):
    """{row: (figure, least, most, unit)} of ROWS, from the locked table and the project's configuration.

    A project row may add to the locked rows but never change one: a project row that takes a locked row's
    name, or its figure under the same conditions, with another limit fails.
    """
    locked_path, project_path = (Path(root) / "signoff" / name for name in (LOCKED, PROJECT))
    locked, project = spec_rows(locked_path), spec_rows(project_path)
    for row in project:
        for own in locked:
            same = row["name"] == own["name"] or (row["figure"] == own["figure"] and row.get("at") == own.get("at"))
            if same and _limit(row) != _limit(own):
                raise CrossingError(f"{project_path}: the row {row['name']} ({row['figure']}, min {row.get('min')},"
                                    f" max {row.get('max')}) would change the locked row {own['name']} ({own['figure']},"
                                    f" min {own.get('min')}, max {own.get('max')}) of {locked_path}")
    found = {}
    for row in locked + project:
        if row["name"] in ROWS and "at" not in row:
            if _limit(row) == (None, None):
                raise CrossingError(f"the row {row['name']} has no min or max, so it cannot be judged")
            found[row["name"]] = (row["figure"], row.get("min"), row.get("max"), row.get("unit", ""))
    missing = [name for name in ROWS if name not in found]
    if missing:
        raise CrossingError(f"no row {', '.join(missing)} in the signoff configuration")
    return found


def judge(figures, rows):
    """[(row, value, met)] of one crossing's figures ({bench.figure: value}); a figure missing fails."""
    judged = []
    for name, (figure, least, most, _) in rows.items():
        if figure not in figures:
            raise CrossingError(f"no figure {figure} for the row {name}")
        value = figures[figure]
        met = (least is None or value >= least) and (most is None or value <= most)
        judged.append((name, value, met))
    return judged
