"""The decoupling study of tia_bias: each capacitor sized by its share of tia_pair's input noise at slow.

Each of CB1, CPF, CB3 and CTG is replaced in tia_pair's noise and ac decks by cap_cmim units worth a rung of a
ladder, from twice down to a sixty-fourth of its reference value, one capacitor at a time with the others at their
reference. A capacitor keeps the smallest rung that adds at most 2 % to the integrated input noise and keeps the
bandwidth at slow at or above the schematic budget; the rungs are then run together and raised one at a time, the
cheapest repair first, until the combination holds both. Last, tia_pair's start-up bench runs at every corner, and
where the start-up rows (vce_startup and startup) fail, the single raise of one capacitor that adds the least
capacitance and holds them is taken.

    .venv/bin/python -m tests.bias.decoupling_study [--workers 2] [--corners]
"""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from stagesizer import crossings, kit, spice

ROOT = Path(__file__).resolve().parents[2]
REFERENCE = ROOT / "tests" / "cases" / "bias" / "decoupling_reference.toml"
BENCHES = {"noise": ROOT / "build" / "benches" / "tia_pair_noise.spice",
           "ac": ROOT / "build" / "benches" / "tia_pair_ac.spice"}
FOLDER = ROOT / "build" / "bias_study"
GROUPS = ("CB1", "CPF", "CB3", "CTG")
RUNGS = (2.0, 1.0, 1 / 2, 1 / 4, 1 / 8, 1 / 16, 1 / 32, 1 / 64)
CORNER = "slow"
NOISE_ADDED = 0.02
# f_3dB budget at slow on the schematic: 10 % over the 3.5 GHz row for layout parasitics
BANDWIDTH_FLOOR_HZ = 3.85e9
# largest square cap_cmim (MIM.g, 5625 um2)
SIDE_MAX_UM = 75.0
GRID_UM = 0.005
FIGURES = {"noise": ("in_rms_a",), "ac": ("bw_hz", "peaking_db", "tz_ohm")}
STARTUP_BENCH = ROOT / "build" / "benches" / "tia_pair_startup.spice"
# the rows vce_startup and startup of signoff/tia_pair.toml
VCE_STARTUP_MAX_V = 1.4
START_MAX_NS = 5000.0
STARTUP_FIGURES = ("vce_start_max_v", "start_ns")
# configurations run at once in the start-up search, each at every corner
STARTUP_BATCH = 2


class StudyError(RuntimeError):
    """A reference, deck or run the study cannot use."""


# reference

def load_reference(path=REFERENCE):
    """{group: {plus, minus, units, side_um}} of the reference drawing; a missing or garbled file fails."""
    try:
        found = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise StudyError(f"cannot read the reference {path}: {problem}") from None
    reference = {}
    for group in GROUPS:
        entry = found.get(group)
        if not isinstance(entry, dict):
            raise StudyError(f"{path}: no table [{group}]")
        plus, minus, units, side = (entry.get(key) for key in ("plus", "minus", "units", "side_um"))
        if not (isinstance(plus, str) and isinstance(minus, str) and plus and minus and plus != minus):
            raise StudyError(f"{path}: [{group}] needs two different nets plus and minus")
        if not isinstance(units, int) or isinstance(units, bool) or units < 1:
            raise StudyError(f"{path}: [{group}] units = {units!r} is not a whole number of at least 1")
        if not isinstance(side, (int, float)) or isinstance(side, bool) or not 0 < side <= SIDE_MAX_UM:
            raise StudyError(f"{path}: [{group}] side_um = {side!r} is not a side from 0 to {SIDE_MAX_UM} um")
        reference[group] = {"plus": plus, "minus": minus, "units": units, "side_um": float(side)}
    return reference


def load_chosen(path=REFERENCE):
    """{group: factor} of the rungs the study chose, as the reference file records them."""
    try:
        found = tomllib.loads(Path(path).read_text()).get("chosen")
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise StudyError(f"cannot read the reference {path}: {problem}") from None
    if not isinstance(found, dict) or sorted(found) != sorted(GROUPS):
        raise StudyError(f"{path}: [chosen] must give a rung for each of {', '.join(GROUPS)}")
    for group, factor in found.items():
        if isinstance(factor, bool) or factor not in RUNGS:
            raise StudyError(f"{path}: [chosen] {group} = {factor!r} is not a rung of the ladder")
    return {group: float(found[group]) for group in GROUPS}


def capacitance_f(entry, corner="tt"):
    """A reference group's capacitance at a corner."""
    return entry["units"] * kit.cmim_capacitance_f(entry["side_um"], entry["side_um"], corner)


def mim_units(target_f):
    """(units, side in um) of equal square cap_cmim units that come nearest to a capacitance at tt."""
    if not target_f > 0:
        raise StudyError(f"a capacitance of {target_f} F cannot be drawn")
    coefficients = kit.cmim_capacitance("typ")
    area, perimeter = coefficients["area_f_per_um2"], coefficients["perimeter_f_per_um"]
    units = max(1, math.ceil(target_f / kit.cmim_capacitance_f(SIDE_MAX_UM, SIDE_MAX_UM, "tt")))
    each = target_f / units
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * each)) / (2 * area)
    return units, max(round(side / GRID_UM) * GRID_UM, 1.14)


# decks

def _block(text):
    """(start, end) of the tia_bias subcircuit's body in a deck."""
    found = re.search(r"^\.subckt tia_bias .*\n", text, re.M)
    if not found:
        raise StudyError("the deck holds no subcircuit tia_bias")
    end = text.find("\n.ends", found.end())
    if end < 0:
        raise StudyError("the subcircuit tia_bias has no .ends")
    return found.end(), end + 1


def _group_nets(line):
    """The two nets a capacitor's line joins: a cap_cmim's plates, or a MOS's gate and its channel and body."""
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) == 3 and nodes[-1] == "cap_cmim":
        return {nodes[0], nodes[1]}
    if len(nodes) == 5 and nodes[-1] in ("sg13_hv_nmos", "sg13_hv_pmos"):
        drain, gate, source, body = nodes[:4]
        if drain == source == body != gate:
            return {gate, drain}
    raise StudyError(f"cannot read the capacitor line {line.strip()!r}")


def with_capacitor(text, group, target_f, entry):
    """The deck with every unit of a group in tia_bias replaced by cap_cmim units worth target_f at tt."""
    start, end = _block(text)
    body = text[start:end]
    pattern = re.compile(rf"^XM?{re.escape(group)}(?:_\w+)?\s.*\n", re.M)
    lines = pattern.findall(body)
    if not lines:
        raise StudyError(f"tia_bias has no unit of {group}")
    for line in lines:
        if _group_nets(line) != {entry["plus"], entry["minus"]}:
            raise StudyError(f"{line.strip()!r} does not join {entry['plus']} and {entry['minus']}")
    units, side = mim_units(target_f)
    drawn = "".join(f"X{group}_study{index} {entry['plus']} {entry['minus']} cap_cmim w={side:.3f}u l={side:.3f}u m=1\n"
                    for index in range(1, units + 1))
    body = pattern.sub("", body)
    return text[:start] + drawn + body + text[end:]


def configured(text, factors, reference):
    """The deck with every group of factors at that multiple of its reference capacitance."""
    for group, factor in factors.items():
        text = with_capacitor(text, group, factor * capacitance_f(reference[group]), reference[group])
    return text


# choices

def holds(found, base):
    """Whether one run's figures keep the noise within 2 % of the reference and the bandwidth at its floor."""
    return found["in_rms_a"] <= base["in_rms_a"] * (1 + NOISE_ADDED) and found["bw_hz"] >= BANDWIDTH_FLOOR_HZ


def smallest_rung(ladder, base):
    """The smallest factor of {factor: figures} that holds; none holds fails."""
    kept = [factor for factor, found in ladder.items() if holds(found, base)]
    if not kept:
        raise StudyError("no rung of the ladder holds the noise and the bandwidth")
    return min(kept)


def repair(chosen, evaluate, reference, base):
    """Raises one group a rung at a time until the combination holds: each step the raise that buys the most
    bandwidth per farad while the bandwidth is short, otherwise the most noise. Returns (factors, figures, steps)."""
    current = evaluate([chosen])[0]
    steps = []
    while not holds(current, base):
        raised = [dict(chosen, **{group: chosen[group] * 2}) for group in GROUPS if chosen[group] * 2 <= max(RUNGS)]
        if not raised:
            raise StudyError("every capacitor is at the top rung and the combination still does not hold")
        results = evaluate(raised)
        short = current["bw_hz"] < BANDWIDTH_FLOOR_HZ

        def value(factors, found):
            group = next(name for name in GROUPS if factors[name] != chosen[name])
            added_f = (factors[group] - chosen[group]) * capacitance_f(reference[group])
            bought = found["bw_hz"] - current["bw_hz"] if short else current["in_rms_a"] - found["in_rms_a"]
            return bought / added_f

        best = max(range(len(raised)), key=lambda index: (value(raised[index], results[index]), -index))
        group = next(name for name in GROUPS if raised[best][name] != chosen[name])
        steps.append((group, chosen[group], raised[best][group], "bandwidth" if short else "noise"))
        chosen, current = raised[best], results[best]
    return chosen, current, steps


def startup_holds(by_corner):
    """Whether the start-up rows hold at every corner of {corner: figures}."""
    return all(found["vce_start_max_v"] <= VCE_STARTUP_MAX_V and found["start_ns"] <= START_MAX_NS
               for found in by_corner.values())


def raise_for_startup(chosen, evaluate, reference):
    """The chosen rungs as they are when the start-up rows hold, else with the one raise of one capacitor, to any
    higher rung, that adds the least capacitance at tt and holds them; candidates run cheapest first, a batch at a
    time. Returns (factors, {corner: figures}, steps); no single raise that holds fails."""
    found = evaluate([chosen])[0]
    if startup_holds(found):
        return chosen, found, []
    candidates = sorted(((factor - chosen[group]) * capacitance_f(reference[group]), GROUPS.index(group), group, factor)
                        for group in GROUPS for factor in RUNGS if factor > chosen[group])
    for start in range(0, len(candidates), STARTUP_BATCH):
        batch = candidates[start:start + STARTUP_BATCH]
        configurations = [dict(chosen, **{group: factor}) for _, _, group, factor in batch]
        for (_, _, group, factor), factors, result in zip(batch, configurations, evaluate(configurations)):
            if startup_holds(result):
                return factors, result, [(group, chosen[group], factor, "start-up")]
    raise StudyError("no single raise of one capacitor holds the start-up rows")


# runs

def _decks():
    texts = {}
    for name, path in BENCHES.items():
        if not path.is_file():
            target = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
            raise StudyError(f"{path} is missing: make {target}")
        texts[name] = path.read_text()
    return texts


def _key(factors):
    steps = {group: round(math.log2(factor)) for group, factor in factors.items()}
    return "_".join(f"{group}{'p' if step >= 0 else 'm'}{abs(step)}" for group, step in sorted(steps.items())) or "drawn"


class Runner:
    """Runs configurations ({group: factor}, or None for the deck as drawn) at a corner, each once."""

    def __init__(self, reference, workers, folder=FOLDER):
        self.reference = reference
        self.workers = workers
        self.folder = folder
        self.texts = _decks()
        self.done = {}

    def __call__(self, configurations, corner=CORNER):
        decks, names = [], []
        for factors in configurations:
            name = f"{corner}_{_key(factors or {})}"
            names.append(name)
            if name in self.done or name in [deck.name.rsplit("_", 1)[0] for deck in decks]:
                continue
            for bench, text in self.texts.items():
                text = configured(text, factors, self.reference) if factors else text
                decks.append(spice.Deck(f"{name}_{bench}", crossings.deck_at(text, kit.corner(corner))))
        for deck_name, result in spice.run_all(decks, self.folder, workers=self.workers).items():
            name, bench = deck_name.rsplit("_", 1)
            missing = [key for key in FIGURES[bench] if key not in result.figures]
            if missing:
                raise StudyError(f"{deck_name} printed no {', '.join(missing)}")
            self.done.setdefault(name, {}).update({key: result.figures[key] for key in FIGURES[bench]})
        return [self.done[name] for name in names]


class StartupRunner:
    """Runs tia_pair's start-up bench for configurations ({group: factor}) at every corner, each once; returns
    {corner: figures} for each."""

    def __init__(self, reference, workers, folder=FOLDER, corners=None):
        if not STARTUP_BENCH.is_file():
            target = STARTUP_BENCH.relative_to(ROOT) if STARTUP_BENCH.is_relative_to(ROOT) else STARTUP_BENCH
            raise StudyError(f"{STARTUP_BENCH} is missing: make {target}")
        self.reference, self.workers, self.folder = reference, workers, folder
        self.text = STARTUP_BENCH.read_text()
        self.corners = list(kit.CORNERS) if corners is None else list(corners)
        self.done = {}

    def __call__(self, configurations):
        decks, keys, names = [], [], {}
        for factors in configurations:
            key = _key(factors)
            keys.append(key)
            if key in self.done or key in keys[:-1]:
                continue
            text = configured(self.text, factors, self.reference)
            for corner in self.corners:
                names[f"startup_{key}_{corner}"] = (key, corner)
                decks.append(spice.Deck(f"startup_{key}_{corner}", crossings.deck_at(text, kit.corner(corner))))
        for deck_name, result in spice.run_all(decks, self.folder, workers=self.workers).items():
            missing = [name for name in STARTUP_FIGURES if name not in result.figures]
            if missing:
                raise StudyError(f"{deck_name} printed no {', '.join(missing)}")
            key, corner = names[deck_name]
            self.done.setdefault(key, {})[corner] = {name: result.figures[name] for name in STARTUP_FIGURES}
        return [self.done[key] for key in keys]


def margins(reference, workers, folder=FOLDER, rungs=(1.0, 1 / 4, 1 / 16, 1 / 64)):
    """Lines of the phase margin of both loops of tia_bias (the phase-margin test's decks) at every corner, with CPF
    at each rung of its reference and as drawn."""
    from tests.bias import test_bias_block

    path = ROOT / "build" / "benches" / "bias_char.spice"
    if not path.is_file():
        raise StudyError(f"{path} is missing: make {path.relative_to(ROOT)}")
    text = path.read_text()
    variants = {f"CPF x{factor:g}": configured(text, {"CPF": factor}, reference) for factor in rungs}
    variants["as drawn"] = text
    decks, names = [], {}
    for number, (label, deck_text) in enumerate(variants.items()):
        for loop in test_bias_block.LOOPS:
            for corner in kit.CORNERS:
                name = f"margin{number}_{loop}_{corner}"
                names[name] = (label, loop, corner)
                decks.append(spice.Deck(name, test_bias_block.loop_deck(loop, corner, deck_text)))
    found = {}
    for name, result in spice.run_all(decks, folder, workers=workers).items():
        if "margin" not in result.figures:
            raise StudyError(f"{name}: no unity-gain crossing")
        found[names[name]] = result.figures["margin"]
    lines = ["phase margin (deg) of the core loop and the V_B3 buffer: " + ", ".join(kit.CORNERS)]
    for label in variants:
        for loop in test_bias_block.LOOPS:
            lines.append(f"{label:<12} {loop:<5} " + " ".join(f"{found[(label, loop, corner)]:5.1f}" for corner in kit.CORNERS))
    return lines


def revision():
    """The commit, and whether the working tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        raise StudyError(f"git cannot name the commit: {head.stderr.strip()}")
    return f"working tree at {head.stdout.strip()}" if status.stdout.strip() else f"commit {head.stdout.strip()}"


def _row(label, found, base):
    return (f"{label:<24} {found['in_rms_a'] * 1e9:8.2f} {100 * (found['in_rms_a'] / base['in_rms_a'] - 1):+7.3f}"
            f" {found['bw_hz'] / 1e9:8.4f} {100 * (found['bw_hz'] / base['bw_hz'] - 1):+7.3f}"
            f" {found['peaking_db']:7.3f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="tests.bias.decoupling_study")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--corners", action="store_true", help="also run the reference, the choice and the drawing at every corner")
    parser.add_argument("--margins", action="store_true", help="also run both loops of tia_bias with CPF on its rungs")
    options = parser.parse_args(arguments)
    reference = load_reference()
    run = Runner(reference, options.workers)
    lines = [f"decoupling study of tia_bias at {CORNER}, {revision()}",
             f"{'':<24} {'noise nA':>8} {'added %':>7} {'bw GHz':>8} {'bw %':>7} {'peak dB':>7}"]

    ones = {group: 1.0 for group in GROUPS}
    base, drawn = run([ones, None])
    lines.append(_row("reference", base, base))
    lines.append(_row("as drawn", drawn, base))
    chosen = {}
    for group in GROUPS:
        ladder_factors = [dict(ones, **{group: factor}) for factor in RUNGS]
        ladder = dict(zip(RUNGS, run(ladder_factors)))
        for factor, found in ladder.items():
            picofarads = factor * capacitance_f(reference[group]) * 1e12
            lines.append(_row(f"{group} x{factor:g} ({picofarads:.3f} pF)", found, base))
        chosen[group] = smallest_rung(ladder, base)
    lines.append("each alone: " + ", ".join(f"{group} x{chosen[group]:g}" for group in GROUPS))

    final, found, steps = repair(chosen, run, reference, base)
    for group, before, after, reason in steps:
        lines.append(f"raised {group} from x{before:g} to x{after:g} for the {reason}")
    lines.append(_row("together", found, base))

    start_runner = StartupRunner(reference, options.workers)
    before = start_runner([final])[0]
    lines.append("start-up, largest V_CE (V) and start (ns) at " + ", ".join(kit.CORNERS) + ":")
    lines.append("  together   " + " ".join(f"{before[corner]['vce_start_max_v']:.4f}/{before[corner]['start_ns']:.0f}"
                                            for corner in kit.CORNERS))
    final, after, steps = raise_for_startup(final, start_runner, reference)
    for group, low, high, reason in steps:
        lines.append(f"raised {group} from x{low:g} to x{high:g} for the {reason}")
        lines.append("  raised     " + " ".join(f"{after[corner]['vce_start_max_v']:.4f}/{after[corner]['start_ns']:.0f}"
                                                for corner in kit.CORNERS))
        found = run([final])[0]
        lines.append(_row("with the raise", found, base))
    for group in GROUPS:
        lines.append(f"chosen {group}: x{final[group]:g} of the reference, "
                     + ", ".join(f"{capacitance_f(reference[group], corner) * final[group] * 1e12:.3f} pF at {corner}"
                                 for corner in ("tt", "slow", "fast")))

    if options.margins:
        lines += margins(reference, options.workers)

    if options.corners:
        lines.append("every corner: reference, chosen, as drawn")
        for corner in kit.CORNERS:
            for label, found in zip(("reference", "chosen", "as drawn"), run([ones, final, None], corner)):
                lines.append(_row(f"{corner} {label}", found, run([ones], corner)[0]))
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "decoupling.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, spice.SpiceError, kit.KitError) as problem:
        print(f"decoupling study: {problem}", file=sys.stderr)
        sys.exit(2)
