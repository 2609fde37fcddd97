"""The bandwidth's sensitivity to wiring capacitance at each net of tia_pair, and the wiring budget it sets.

A copy of the ac bench deck gets a capacitor to ground at one net of the signal TIA or of the replica, is
moved to a corner, and the bench's own measurement gives the -3 dB frequency and the peaking; the bandwidth
lost at slow and the peaking gained at fast per femtofarad are the net's sensitivities. The bench drives only
the signal TIA, so a copy that loads a replica net drives the replica's input node with the AC current instead
and measures at OUTREF.
"""

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from stagesizer import crossings, kit, spice, units

CELLS = {"signal": "tia_core", "replica": "tia_replica"}
NETS = ("x", "y", "in", "e2", "c2", "c4", "out")
SHOWN = {"x": "X", "y": "Y", "in": "IN", "e2": "e2", "c2": "c2", "c4": "c4", "out": "OUT"}
GROUND = "vss"
ADDED_F = (1e-15, 5e-15, 10e-15)
CORNER = "slow"
PEAKING_CORNER = "fast"
DECK = Path("build") / "benches" / "tia_pair_ac.spice"
FOLDER = Path("build") / "wiring"

# budget rules
MARGIN_NETS = ("x", "y", "in")
MARGIN_SHARE = 1 / 3
LOAD_NETS = ("out",)
LOAD_SHARE = 0.10
MATCH_SHARE = 0.05
# a budget on a straight line costs exactly its share, give or take the last bits of a float
ROUNDING = 1e-9
CORRECTIONS = 3


class WiringError(RuntimeError):
    """A deck that cannot be loaded or a run that gives no figure."""


def shown(tia, net):
    """A net's name as the plan writes it: OUTREF for the replica's output."""
    return "OUTREF" if (tia, net) == ("replica", "out") else SHOWN[net]


# budget arithmetic
def sensitivity_hz_per_f(reference_hz, loaded_hz, added_f):
    """S = (f_reference - f_loaded) / C_added, positive when the bandwidth falls."""
    if added_f <= 0:
        raise WiringError(f"an added capacitance of {added_f!r} F gives no sensitivity")
    return (reference_hz - loaded_hz) / added_f


def peaking_sensitivity_db_per_f(reference_db, loaded_db, added_f):
    """S_p = (p_loaded - p_reference) / C_added, positive when the peaking rises."""
    if added_f <= 0:
        raise WiringError(f"an added capacitance of {added_f!r} F gives no sensitivity")
    return (loaded_db - reference_db) / added_f


def margin_hz(bandwidth_hz, limit_hz):
    """The bandwidth above the row's limit."""
    return bandwidth_hz - limit_hz


def peaking_margin_db(peaking_db, limit_db):
    """The peaking below the row's limit."""
    return limit_db - peaking_db


def worst_sensitivity(sensitivities):
    """The greatest of the measured sensitivities, which gives the least budget."""
    values = list(sensitivities)
    if not values or not all(math.isfinite(value) for value in values):
        raise WiringError(f"the sensitivities {values} cannot set a budget")
    return max(values)


def margin_budget_f(margin, sensitivity, share=MARGIN_SHARE):
    """C = share * margin / S; no margin allows no capacitance, and a row that capacitance does not move towards
    its limit is not bound."""
    if not (math.isfinite(margin) and math.isfinite(sensitivity)):
        raise WiringError(f"a margin of {margin!r} and a sensitivity of {sensitivity!r} per F set no budget")
    if margin <= 0:
        return 0.0
    if sensitivity <= 0:
        return math.inf
    return share * margin / sensitivity


def load_budget_f(load_f, share=LOAD_SHARE):
    """C = share * C_load."""
    if not (math.isfinite(load_f) and load_f > 0):
        raise WiringError(f"a load of {load_f!r} F sets no budget")
    return share * load_f


def matched(signal_f, replica_f, share=MATCH_SHARE):
    """|C_signal - C_replica| <= share * max(C_signal, C_replica)."""
    return abs(signal_f - replica_f) <= share * max(signal_f, replica_f)


def one_pole_capacitance_f(reference_hz, loaded_hz, added_f):
    """C_node = C_added f_loaded / (f_reference - f_loaded), from f proportional to 1 / (C_node + C_added)."""
    if added_f <= 0 or not loaded_hz < reference_hz:
        raise WiringError(f"{reference_hz!r} Hz falling to {loaded_hz!r} Hz with {added_f!r} F fits no pole")
    return added_f * loaded_hz / (reference_hz - loaded_hz)


@dataclass
class Budget:
    farads: float | None  # None where no rule sets a budget
    rule: str
    scaled: float = 1.0  # the product of the factors applied after the budget's own runs

    @property
    def reason(self):
        return self.rule if self.scaled == 1.0 else f"{self.rule}, times {self.scaled:.3f} after its own runs"


BANDWIDTH_RULE = f"a third of the bandwidth margin at {CORNER}"
PEAKING_RULE = f"a third of the peaking margin at {PEAKING_CORNER}"


def budgets(margin, sensitivities, peaking_margin, peaking_sensitivities, loads_f):
    """{(tia, net): Budget}.

    margin and sensitivities ({(tia, net): [S, ...]}) are the bandwidth's at CORNER, peaking_margin and
    peaking_sensitivities ({net: [S_p, ...]}) the signal TIA's peaking at PEAKING_CORNER, and loads_f is
    {tia: farads} of the output loads. X, Y and IN get the lesser of the two margin budgets.
    """
    found = {}
    for net in NETS:
        if net in MARGIN_NETS:
            if ("signal", net) not in sensitivities:
                raise WiringError(f"no bandwidth sensitivity of the signal net {SHOWN[net]}")
            if net not in peaking_sensitivities:
                raise WiringError(f"no peaking sensitivity of the signal net {SHOWN[net]}")
            by_bandwidth = margin_budget_f(margin, worst_sensitivity(sensitivities[("signal", net)]))
            by_peaking = margin_budget_f(peaking_margin, worst_sensitivity(peaking_sensitivities[net]))
            budget = min(by_bandwidth, by_peaking)
            if math.isinf(budget):
                rule = "neither row moves towards its limit"
            else:
                rule = BANDWIDTH_RULE if by_bandwidth <= by_peaking else PEAKING_RULE
            found[("signal", net)] = Budget(budget, rule)
            found[("replica", net)] = Budget(budget, f"that of the signal {SHOWN[net]}, which it must match")
        elif net in LOAD_NETS:
            for tia in CELLS:
                if tia not in loads_f:
                    raise WiringError(f"no output load of the {tia} TIA")
                found[(tia, net)] = Budget(load_budget_f(loads_f[tia]), "a tenth of the load")
        else:
            for tia in CELLS:
                found[(tia, net)] = Budget(None, "none set")
    return found


def judge(wiring_f, budgets_found):
    """[miss] for every net past its budget and every signal and replica pair further apart than MATCH_SHARE.

    wiring_f is {(tia, net): farads} for every net of both TIAs; a net without a finite figure fails.
    """
    misses = []
    for tia in CELLS:
        for net in NETS:
            value = wiring_f.get((tia, net))
            if value is None or not math.isfinite(value) or value < 0:
                raise WiringError(f"no wiring capacitance for {shown(tia, net)} of the {tia} TIA: {value!r}")
    for (tia, net), budget in budgets_found.items():
        value = wiring_f[(tia, net)]
        if budget.farads is not None and value > budget.farads:
            misses.append(f"{shown(tia, net)} of the {tia} TIA: {units.format(value, 'F', 4)}"
                          f" over its budget of {units.format(budget.farads, 'F', 4)}")
    for net in NETS:
        signal, replica = wiring_f[("signal", net)], wiring_f[("replica", net)]
        if not matched(signal, replica):
            misses.append(f"{SHOWN[net]}: signal {units.format(signal, 'F', 4)} and replica"
                          f" {units.format(replica, 'F', 4)} differ by more than {MATCH_SHARE:.0%}")
    return misses


# an extraction

# the pair's net in a netlist that signoff extract writes: the signal TIA's inner nets under xsig, the
# replica's under xref, the ports by their own names
EXTRACTED = {"signal": {"in": "IN", "out": "OUT"}, "replica": {"in": "xref_in", "out": "OUTREF"}}


def extracted_name(tia, net):
    """The name of a TIA's net in the flat netlist that signoff extract writes for tia_pair."""
    return EXTRACTED[tia].get(net, f"{'xsig' if tia == 'signal' else 'xref'}_{net}")


def extracted_wiring_f(text):
    """{(tia, net): F} of every net of both TIAs: the sum of the extracted capacitors with a terminal on any node of
    the net (NET or NET__node), a capacitor between two of the nets counting for both. A capacitor line that cannot
    be read, or a net with no capacitor, fails."""
    names = {extracted_name(tia, net): (tia, net) for tia in CELLS for net in NETS}
    found = dict.fromkeys(names.values(), 0.0)
    seen = set()
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(("C", "c")) or line.startswith(("*",)):
            continue
        words = line.split()
        if len(words) < 4:
            raise WiringError(f"line {number}: a capacitor needs two nodes and a value: {line!r}")
        try:
            value = units.parse(words[3])
        except (ValueError, units.UnitError) as problem:
            raise WiringError(f"line {number}: cannot read the capacitance {words[3]!r} ({problem})") from None
        if not math.isfinite(value) or value < 0:
            raise WiringError(f"line {number}: a capacitance of {words[3]!r} cannot be wiring")
        for node in {words[1].split("__")[0], words[2].split("__")[0]}:
            if node in names:
                found[names[node]] += value
                seen.add(names[node])
    missing = [extracted_name(*key) for key in found if key not in seen]
    if missing:
        raise WiringError(f"no extracted capacitor on {', '.join(missing)}")
    return found


def extracted_report(wiring_f, source):
    """The extracted wiring of each net as markdown, signal beside replica, with their difference."""
    lines = [f"Extracted wiring per net of `{source}` (the sum of the capacitors on each net):", "",
             "| net | signal TIA | replica | apart |", "|---|---:|---:|---:|"]
    for net in NETS:
        signal, replica = wiring_f[("signal", net)], wiring_f[("replica", net)]
        apart = abs(signal - replica) / max(signal, replica) if max(signal, replica) > 0 else 0.0
        lines.append(f"| {SHOWN[net]} | {signal * 1e15:.1f} fF | {replica * 1e15:.1f} fF | {apart:.1%} |")
    return "\n".join(lines)


# decks
def _subcircuit(text, cell):
    found = list(re.finditer(rf"^\.subckt\s+{cell}\b[^\n]*\n.*?^\.ends\b", text, re.M | re.S | re.I))
    if len(found) != 1:
        raise WiringError(f"the deck holds {len(found)} subcircuits {cell}, not one")
    return found[0]


def cell_nets(text, cell):
    """The nets of a subcircuit in lower case: its ports and every node word of its element lines."""
    block = _subcircuit(text, cell).group(0).splitlines()
    nets = set(word.lower() for word in block[0].split()[2:])
    for line in block[1:-1]:
        if line.strip() and not line.lstrip().startswith(("*", ".")):
            nets.update(word.lower() for word in line.split()[1:] if "=" not in word)
    return nets


def _inserted(text, cell, line):
    block = _subcircuit(text, cell)
    end = block.end() - len(".ends")
    return text[:end] + line + "\n" + text[end:]


def loaded(text, tia, net, capacitance_f):
    """The deck with a capacitor from the net of one TIA to its ground."""
    cell = CELLS[tia]
    nets = cell_nets(text, cell)
    for name in (net, GROUND):
        if name not in nets:
            raise WiringError(f"{cell} has no net {name}")
    return _inserted(text, cell, f"Cwire_{net} {net} {GROUND} {capacitance_f:.12g}")


INPUT = re.compile(r"^(Iin\s+0\s+in\s+dc\s+\{iin\}\s+ac\s+)1(\s*)$", re.M | re.I)
MAGNITUDE = re.compile(r"^(let\s+z\s*=\s*abs\(v\()out(\)\)\s*)$", re.M | re.I)


def replica_driven(text):
    """The deck with its AC current into the replica's input node instead of IN, measured at OUTREF."""
    for pattern, what in ((INPUT, "a source Iin 0 in dc {iin} ac 1"), (MAGNITUDE, "a line let z = abs(v(out))")):
        if len(pattern.findall(text)) != 1:
            raise WiringError(f"the deck holds not exactly one {what}")
    if "in" not in cell_nets(text, CELLS["replica"]):
        raise WiringError(f"{CELLS['replica']} has no net in")
    text = INPUT.sub(r"\g<1>0\g<2>", text)
    text = MAGNITUDE.sub(r"\g<1>outref\g<2>", text)
    return _inserted(text, CELLS["replica"], f"Iwire_test {GROUND} in dc 0 ac 1")


LOADS = {"signal": ("Cout", "out"), "replica": ("Coutref", "outref")}


def loads_f(text):
    """{tia: farads} of the output loads in the deck, Cout at out and Coutref at outref."""
    found = {}
    for tia, (name, node) in LOADS.items():
        lines = re.findall(rf"^{name}\s+{node}\s+0\s+(\S+)", text, re.M | re.I)
        if len(lines) != 1:
            raise WiringError(f"the deck holds {len(lines)} capacitors {name} from {node} to 0, not one")
        try:
            found[tia] = units.parse(lines[0], "F")
        except units.UnitError as problem:
            raise WiringError(f"the load {name}: {problem}") from None
    return found


def figure(result, name):
    """One figure the bench printed; a run without it fails."""
    if name not in result.figures:
        raise WiringError(f"{result.name}: the run printed no {name}")
    return result.figures[name]


# measurement
def _femtofarads(capacitance_f):
    return f"{capacitance_f * 1e15:.6g}".replace(".", "p")


@dataclass
class Study:
    limit_hz: float
    peaking_limit_db: float
    loads_f: dict  # {tia: farads} of the output loads
    reference_hz: dict = field(default_factory=dict)  # {tia: Hz} at CORNER
    bandwidth_hz: dict = field(default_factory=dict)  # {(tia, net, added): Hz} at CORNER
    crosstalk_hz: float = math.nan  # signal bandwidth with the largest capacitor at the replica's X
    reference_peaking_db: float = math.nan  # at PEAKING_CORNER
    peaking_db: dict = field(default_factory=dict)  # {(net, added): dB} of the signal TIA at PEAKING_CORNER
    budgets: dict = field(default_factory=dict)
    applied: dict = field(default_factory=dict)  # {label: (Hz at CORNER, dB at PEAKING_CORNER)}

    @property
    def margin_hz(self):
        return margin_hz(self.reference_hz["signal"], self.limit_hz)

    @property
    def peaking_margin_db(self):
        return peaking_margin_db(self.reference_peaking_db, self.peaking_limit_db)

    def sensitivities(self):
        """{(tia, net): [S at each added capacitance]} of the nets measured."""
        return {(tia, net): [sensitivity_hz_per_f(self.reference_hz[tia], self.bandwidth_hz[(tia, net, added)], added)
                             for added in ADDED_F]
                for tia, net in dict.fromkeys((tia, net) for tia, net, _ in self.bandwidth_hz)}

    def peaking_sensitivities(self):
        """{net: [S_p at each added capacitance]} of the signal TIA at PEAKING_CORNER."""
        return {net: [peaking_sensitivity_db_per_f(self.reference_peaking_db, self.peaking_db[(net, added)], added)
                      for added in ADDED_F]
                for net in dict.fromkeys(net for net, _ in self.peaking_db)}


def rows(root):
    """The bandwidth row's least value and the peaking row's greatest, from the signoff configuration."""
    found = crossings.limits(root)
    bandwidth_figure, least, _, _ = found["bandwidth"]
    peaking_figure, _, most, _ = found["peaking"]
    if bandwidth_figure != "ac.bw_hz" or least is None:
        raise WiringError(f"the bandwidth row judges {bandwidth_figure} with least {least}, not ac.bw_hz with a least")
    if peaking_figure != "ac.peaking_db" or most is None:
        raise WiringError(f"the peaking row judges {peaking_figure} with most {most}, not ac.peaking_db with a most")
    return least, most


def _run(decks, folder, workers):
    return spice.run_all([spice.Deck(name, text) for name, text in decks.items()], folder, workers=workers)


def _name(corner, tia, net, added):
    return f"{corner}_{tia}_{net}_{_femtofarads(added)}ff"


def measure(text, limit_hz, peaking_limit_db, folder, workers=2, tias=tuple(CELLS), nets=NETS, peaking=True):
    """The study on the ac deck's text. Narrowed by tias, nets or peaking it is a shorter run without budgets."""
    study = Study(limit_hz, peaking_limit_db, loads_f(text))
    slow, fast = kit.corner(CORNER), kit.corner(PEAKING_CORNER)
    benches = {tia: text if tia == "signal" else replica_driven(text) for tia in tias}

    # one capacitor a run
    decks = {}
    for tia in tias:
        decks[f"{CORNER}_{tia}"] = crossings.deck_at(benches[tia], slow)
        for net in nets:
            for added in ADDED_F:
                decks[_name(CORNER, tia, net, added)] = crossings.deck_at(loaded(benches[tia], tia, net, added), slow)
    if "signal" in tias and "replica" in tias:
        decks[f"{CORNER}_signal_replica_x"] = crossings.deck_at(loaded(text, "replica", "x", ADDED_F[-1]), slow)
    if peaking:
        decks[f"{PEAKING_CORNER}_signal"] = crossings.deck_at(text, fast)
        for net in nets:
            for added in ADDED_F:
                decks[_name(PEAKING_CORNER, "signal", net, added)] = crossings.deck_at(
                    loaded(text, "signal", net, added), fast)
    results = _run(decks, folder, workers)

    for tia in tias:
        study.reference_hz[tia] = figure(results[f"{CORNER}_{tia}"], "bw_hz")
        for net in nets:
            for added in ADDED_F:
                study.bandwidth_hz[(tia, net, added)] = figure(results[_name(CORNER, tia, net, added)], "bw_hz")
    if f"{CORNER}_signal_replica_x" in results:
        study.crosstalk_hz = figure(results[f"{CORNER}_signal_replica_x"], "bw_hz")
    if peaking:
        study.reference_peaking_db = figure(results[f"{PEAKING_CORNER}_signal"], "peaking_db")
        for net in nets:
            for added in ADDED_F:
                study.peaking_db[(net, added)] = figure(results[_name(PEAKING_CORNER, "signal", net, added)],
                                                        "peaking_db")
    if tuple(tias) != tuple(CELLS) or tuple(nets) != NETS or not peaking:
        return study

    study.budgets = budgets(study.margin_hz, study.sensitivities(), study.peaking_margin_db,
                            study.peaking_sensitivities(), study.loads_f)
    # The secants of the 1, 5 and 10 fF runs need not hold at the budget itself (the response is not a straight
    # line, and the peaking is read on the sweep's grid), so a budget whose own run costs more than its share is
    # scaled down by the ratio and run again.
    for round_number in range(CORRECTIONS + 1):
        _apply(study, text, folder, workers, slow, fast)
        factors = over_share_factors(study)
        if not factors or round_number == CORRECTIONS:
            break
        for net, factor in factors.items():
            scale_budget(study.budgets, net, factor)
    return study


def _listed(nets):
    names = [SHOWN[net] for net in nets]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def applied_sets(study):
    """[(label, {net: farads})]: each budget of the signal TIA alone, X, Y and IN together, OUT as well, and the
    nets that raise the peaking without those that lower it."""
    usable = {net: study.budgets[("signal", net)].farads for net in MARGIN_NETS + LOAD_NETS}
    usable = {net: value for net, value in usable.items() if 0 < value < math.inf}
    found = [(f"{SHOWN[net]} at its budget", {net: value}) for net, value in usable.items()]
    together = {net: value for net, value in usable.items() if net in MARGIN_NETS}
    if len(together) > 1:
        found.append((f"{_listed(together)} at their budgets", together))
    if len(usable) > len(together) and together:
        found.append((f"{_listed(usable)} at their budgets", usable))
    peaking_sensitivities = study.peaking_sensitivities()
    raising = {net: value for net, value in usable.items() if worst_sensitivity(peaking_sensitivities[net]) > 0}
    if len(raising) > 1 and raising not in [capacitors for _, capacitors in found]:
        found.append((f"{_listed(raising)} at their budgets", raising))
    return found


def _apply(study, text, folder, workers, slow, fast):
    """The signal TIA with its budgets added as capacitors: the bandwidth at CORNER, the peaking at PEAKING_CORNER."""
    sets = applied_sets(study)
    study.applied = {}
    decks = {}
    for number, (_, capacitors) in enumerate(sets):
        loaded_text = text
        for net, value in capacitors.items():
            loaded_text = loaded(loaded_text, "signal", net, value)
        decks[f"{CORNER}_signal_budgets_{number}"] = crossings.deck_at(loaded_text, slow)
        decks[f"{PEAKING_CORNER}_signal_budgets_{number}"] = crossings.deck_at(loaded_text, fast)
    results = _run(decks, folder, workers)
    for number, (label, _) in enumerate(sets):
        study.applied[label] = (figure(results[f"{CORNER}_signal_budgets_{number}"], "bw_hz"),
                                figure(results[f"{PEAKING_CORNER}_signal_budgets_{number}"], "peaking_db"))


def _costs(study, label):
    """(bandwidth lost, peaking gained) in a run with budgets added."""
    if label not in study.applied:
        raise WiringError(f"no run with {label}")
    bandwidth, peaking = study.applied[label]
    return study.reference_hz["signal"] - bandwidth, peaking - study.reference_peaking_db


def over_share_factors(study):
    """{net: factor < 1} of every margin net whose run alone at its budget costs more than its share of a margin;
    the factor is the share over the cost, of the row that is further over."""
    factors = {}
    for label, capacitors in applied_sets(study):
        net = next(iter(capacitors))
        if len(capacitors) != 1 or net not in MARGIN_NETS:
            continue
        found = [MARGIN_SHARE * margin / cost
                 for cost, margin in zip(_costs(study, label), (study.margin_hz, study.peaking_margin_db))
                 if cost > MARGIN_SHARE * margin * (1 + ROUNDING)]
        if found:
            factors[net] = min(found)
    return factors


def scale_budget(budgets_found, net, factor):
    """The budget of the net in both TIAs times the factor, recorded with the signal net's budget."""
    if not 0 < factor < 1:
        raise WiringError(f"a budget is scaled down by a factor between 0 and 1, not {factor!r}")
    for tia in CELLS:
        budgets_found[(tia, net)].farads *= factor
    budgets_found[("signal", net)].scaled *= factor


def applied_misses(study):
    """[miss] of the runs with the budgets added: a net alone that costs more than its share of either margin, and
    any set that takes the bandwidth under its row or the peaking over its row."""
    misses = []
    for label, capacitors in applied_sets(study):
        bandwidth_cost, peaking_cost = _costs(study, label)
        bandwidth, peaking = study.applied[label]
        net = next(iter(capacitors))
        if len(capacitors) == 1 and net in MARGIN_NETS:
            if bandwidth_cost > MARGIN_SHARE * study.margin_hz * (1 + ROUNDING):
                misses.append(f"{label}: the bandwidth falls by {_hz(bandwidth_cost, 3)}, more than a third"
                              f" of the margin ({_hz(MARGIN_SHARE * study.margin_hz, 3)})")
            if peaking_cost > MARGIN_SHARE * study.peaking_margin_db * (1 + ROUNDING):
                misses.append(f"{label}: the peaking rises by {peaking_cost:.3f} dB, more"
                              f" than a third of the margin ({MARGIN_SHARE * study.peaking_margin_db:.3f} dB)")
        if bandwidth < study.limit_hz:
            misses.append(f"{label}: the bandwidth at {CORNER} is {_hz(bandwidth)}, under {_hz(study.limit_hz)}")
        if peaking > study.peaking_limit_db:
            misses.append(f"{label}: the peaking at {PEAKING_CORNER} is {peaking:.3f} dB, over"
                          f" {study.peaking_limit_db:g} dB")
    return misses


# report
def _per_femtofarad(value_per_f, scale=1e-21, digits=1):
    text = f"{value_per_f * scale:.{digits}f}"
    return text[1:] if float(text) == 0 and text.startswith("-") else text


def _budget_text(budget):
    if budget.farads is None:
        return "none"
    if math.isinf(budget.farads):
        return "not bound"
    return f"{budget.farads * 1e15:.2f}"


def _hz(value, digits=4):
    return units.format(value, "Hz", digits)


def _one_pole_text(study, net="x", tolerance=0.01):
    reference = study.reference_hz["signal"]
    largest = ADDED_F[-1]
    try:
        node = one_pole_capacitance_f(reference, study.bandwidth_hz[("signal", net, largest)], largest)
    except WiringError:
        return f"The {SHOWN[net]} runs fit no pole at {SHOWN[net]}, because the bandwidth does not fall."
    error = max(abs(reference * node / (node + added) / study.bandwidth_hz[("signal", net, added)] - 1)
                for added in ADDED_F[:-1])
    fit = (f"Taking the bandwidth as proportional to 1 / (C + C_added), the {largest * 1e15:g} fF run at"
           f" {SHOWN[net]} gives C = {node * 1e15:.1f} fF of the net's own, which predicts the other runs within"
           f" {error:.2%}.")
    if error > tolerance:
        return f"{fit} The {SHOWN[net]} runs therefore do not behave as one pole at {SHOWN[net]}."
    return (f"{fit} {SHOWN[net]} therefore behaves as one pole, and its sensitivity is close to the bandwidth over"
            " that capacitance.")


def report(study, command, commit):
    """The study as a markdown document."""
    sensitivities = study.sensitivities()
    peaking_sensitivities = study.peaking_sensitivities()
    margin = study.margin_hz
    peaking_margin = study.peaking_margin_db
    reference = study.reference_hz["signal"]
    added_text = ", ".join(f"{added * 1e15:g} fF" for added in ADDED_F)
    loads = sorted(set(study.loads_f.values()))
    load_text = " and ".join(units.format(value, "F") for value in loads)
    lines = [
        "# Wiring capacitance budget of tia_pair", "",
        f"The figures come from `{command}` on the working tree at {commit}. Each run is a copy of the ac bench"
        f" deck at the {CORNER} or the {PEAKING_CORNER} corner with one capacitor to ground added at one net, read by"
        f" the bench's own measurements. A net's sensitivity is the bandwidth lost at {CORNER}, or the peaking"
        f" gained at {PEAKING_CORNER}, per femtofarad added, from runs with {added_text}. A negative sensitivity"
        " means that the net's capacitance moves the row away from its limit.", "",
        f"The schematic's bandwidth at {CORNER} is {_hz(reference)}, and the bandwidth row asks for at least"
        f" {_hz(study.limit_hz)}. The margin is therefore {_hz(margin)}, and a third of it is {_hz(margin / 3)}."
        f" The peaking at {PEAKING_CORNER} is {study.reference_peaking_db:.3f} dB against a row of at most"
        f" {study.peaking_limit_db:g} dB, a margin of {peaking_margin:.3f} dB.", "",
        "## Budgets", "",
        "A budget is the wiring capacitance to ground that a net may carry in the extracted layout. X, Y and IN may"
        f" each cost a third of the bandwidth margin at {CORNER}, so their budget is that third divided by the"
        " greatest of the net's bandwidth sensitivities. Capacitance at Y raises the bandwidth but also the peaking"
        f" at {PEAKING_CORNER}, so X, Y and IN may likewise cost at most a third of the peaking margin, and the"
        " lesser of the two budgets holds. A budget whose own run (below) costs more than its share is scaled"
        f" down by that ratio and run again, at most {CORRECTIONS} times. OUT and OUTREF may carry"
        f" {LOAD_SHARE:.0%} of their {load_text} load."
        f" A signal net and its replica net must stay within {MATCH_SHARE:.0%} of each other, so a replica net has"
        " the budget of its signal net. No budget is set for e2, c2 and c4. A budget marked not bound belongs to a"
        " net whose capacitance moves neither row towards its limit.", "",
        "| net | TIA | " + " | ".join(f"MHz/fF at {added * 1e15:g} fF" for added in ADDED_F)
        + f" | mdB/fF at {PEAKING_CORNER}, {ADDED_F[0] * 1e15:g} to {ADDED_F[-1] * 1e15:g} fF | budget (fF) | set by |",
        "|---|---|" + "---:|" * len(ADDED_F) + "---:|---:|---|"]
    for tia in CELLS:
        for net in NETS:
            budget = study.budgets[(tia, net)]
            peaking_text = ""
            if tia == "signal" and net in peaking_sensitivities:
                peaking_text = ", ".join(_per_femtofarad(value, 1e-12, 0) for value in peaking_sensitivities[net])
            lines.append(f"| {shown(tia, net)} | {tia} | "
                         + " | ".join(_per_femtofarad(value) for value in sensitivities[(tia, net)])
                         + f" | {peaking_text} | {_budget_text(budget)} | {budget.reason} |")
    crosstalk = study.crosstalk_hz - reference
    lines += [
        "", _one_pole_text(study), "",
        "The replica's sensitivities are those of its own bandwidth, which no row of the specification"
        " judges. The bench drives only the signal TIA, so for these runs the AC current goes into the replica's"
        " input node (which has no photodiode capacitance) and the response is read at OUTREF. The replica's"
        f" bandwidth at {CORNER} is {_hz(study.reference_hz['replica'])}. With {ADDED_F[-1] * 1e15:g} fF at the"
        f" replica's X the signal bandwidth is {_hz(study.crosstalk_hz)}, "
        + (f"a change of {_hz(crosstalk, 3)}." if abs(crosstalk) >= 0.5e6 else "unchanged to within 0.5 MHz."),
        ""]

    lines += ["## Budgets applied", "",
              f"The signal TIA with its budgets added as capacitors, bandwidth at {CORNER} and peaking at"
              f" {PEAKING_CORNER}:", "",
              "| capacitors | bandwidth | change | peaking (dB) | change (dB) |", "|---|---:|---:|---:|---:|",
              f"| none | {_hz(reference)} | | {study.reference_peaking_db:.3f} | |"]
    for label, (bandwidth, peaking_value) in study.applied.items():
        lines.append(f"| {label} | {_hz(bandwidth)} | {_hz(bandwidth - reference, 3)} | {peaking_value:.3f}"
                     f" | {peaking_value - study.reference_peaking_db:+.3f} |")
    misses = applied_misses(study)
    lines += [""]
    if misses:
        lines += ["These runs miss:", ""] + [f"- {miss}" for miss in misses]
    else:
        lines += ["In these runs every net alone costs at most a third of each margin, and every set keeps the"
                  " bandwidth and the peaking within their rows."]
    lines += [""]

    lines += [f"## Peaking at {PEAKING_CORNER}", "",
              f"The last column extends the change of the {ADDED_F[-1] * 1e15:g} fF run in a straight line to the"
              " peaking row. It is information only.", "",
              "| net | " + " | ".join(f"dB at {added * 1e15:g} fF" for added in ADDED_F) + " | fF to reach the row |",
              "|---|" + "---:|" * (len(ADDED_F) + 1)]
    load = study.loads_f["signal"]
    for net in NETS:
        change = study.peaking_db[(net, ADDED_F[-1])] - study.reference_peaking_db
        reach = (study.peaking_limit_db - study.reference_peaking_db) / change * ADDED_F[-1] if change > 0 else None
        if reach is None:
            reach_text = "does not rise"
        elif reach > load:
            reach_text = f"over {units.format(load, 'F')}"
        else:
            reach_text = f"{reach * 1e15:.0f}"
        lines.append(f"| {SHOWN[net]} | " + " | ".join(f"{study.peaking_db[(net, added)]:.3f}" for added in ADDED_F)
                     + f" | {reach_text} |")

    lines += ["", "## Runs", "", f"The bandwidth of each run at {CORNER}:", "",
              "| net | TIA | " + " | ".join(f"{added * 1e15:g} fF" for added in ADDED_F) + " |",
              "|---|---|" + "---:|" * len(ADDED_F)]
    for tia in CELLS:
        for net in NETS:
            lines.append(f"| {shown(tia, net)} | {tia} | "
                         + " | ".join(_hz(study.bandwidth_hz[(tia, net, added)], 5) for added in ADDED_F) + " |")
    return "\n".join(lines)


def commit(root):
    """The short hash of the working tree's commit."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                          timeout=60)
    if done.returncode != 0 or not done.stdout.strip():
        raise WiringError(f"cannot read the commit of {root}: {done.stderr.strip()}")
    return done.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stagesizer.wiring",
                                     description="The wiring capacitance budget per net of tia_pair, as markdown.")
    parser.add_argument("--root", default=".", help="project folder (default: .)")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once (default: 2)")
    parser.add_argument("--extracted", help="only read this netlist of signoff extract and print each net's wiring")
    arguments = parser.parse_args(argv)
    if arguments.extracted:
        try:
            print(extracted_report(extracted_wiring_f(Path(arguments.extracted).read_text()), arguments.extracted))
        except WiringError as problem:
            print(f"wiring: {problem}", file=sys.stderr)
            return 2
        except OSError as problem:
            print(f"wiring: cannot read {problem.filename}: {problem.strerror or problem}", file=sys.stderr)
            return 2
        return 0
    if arguments.workers < 1:
        parser.error(f"--workers must be at least 1, not {arguments.workers}")
    root = Path(arguments.root)
    try:
        limit_hz, peaking_limit_db = rows(root)
        text = (root / DECK).read_text()
        study = measure(text, limit_hz, peaking_limit_db, root / FOLDER, workers=arguments.workers)
        print(report(study, f"python -m stagesizer.wiring --workers {arguments.workers}", commit(root)))
    except (WiringError, crossings.CrossingError, spice.SpiceError, kit.KitError) as problem:
        print(f"wiring: {problem}", file=sys.stderr)
        return 2
    except OSError as problem:
        print(f"wiring: cannot read {problem.filename}: {problem.strerror or problem}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
