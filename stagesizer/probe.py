"""The loop gain of tia_pair's signal TIA around R_F, measured with Tian's probe.

The cell is flattened as an extraction names it (x1/n becomes x1_n), so that a
schematic and an extracted layout are read alike. R_F is the one chain of
resistor segments from the OUT port to the net that is an npn's base and
another npn's collector (Q2's bases and Q1's collectors), each link of it a net
that joins exactly two segment terminals; the OUT-side terminal of its first
segment moves to a new node, and the probe sits between that node and OUT. A
voltage run and a current run in the specification's environment give T(f) by
Tian's formula.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from stagesizer import kit, spice, verify

CELL = "tia_pair"
SWEEP = "dec 100 1meg 100g"
REFERENCE_HZ = 10e6
FEEDBACK_SENSE_DEG = 45
RESISTOR_CELLS = ("rppd", "rsil", "rhigh")
GROUNDS = ("0", "gnd")
PASSED_THROUGH = (".include", ".inc", ".lib", ".model", ".param", ".global", ".func")
# the cell's ports and the bench's nets they are tied to
BENCH_NETS = {"vdd": "vdd", "vss": "0", "in": "in", "out": "out", "outref": "outref"}
SIZES = "designs/tia_pair/sizes.toml"


def environment(c_pd_f, c_block_f):
    """IN with the photodiode and no drive, the supply, and both outputs' loads."""
    return ["Iin 0 in dc 0 ac 0", f"Cpd in 0 {c_pd_f:.10g}", *verify.supply_and_loads(c_block_f)]


# the specification's photodiode and rate, for netlists probed without sizes
ENVIRONMENT = ["Iin 0 in dc 0 ac 0", f"Cpd in 0 {0.3e-12:.10g}", *verify.SUPPLY_AND_LOADS]


def sized_environment(path):
    """The environment of a sizes.toml: its photodiode and the coupling capacitor of its rate."""
    from stagesizer import apply, report
    try:
        design, _ = report.read(path)
        values = apply.bench_parameters(design)
    except (report.ReportError, apply.ApplyError) as problem:
        raise ProbeError(str(problem)) from None
    return environment(values["c_pd_f"], values["c_block_f"])


class ProbeError(RuntimeError):
    """A netlist that cannot be read, or no single R_F in it."""


class LoopError(RuntimeError):
    """A simulation that failed, or a loop gain that never falls through 1."""


@dataclass
class Subcircuit:
    name: str
    ports: list
    has_parameters: bool
    cards: list = field(default_factory=list)  # (line number, card)


@dataclass
class Netlist:
    where: str
    subcircuits: dict  # lower-case name: Subcircuit, the first definition as in ngspice
    definitions: list  # every .subckt ... .ends as read
    passed: list  # top-level cards that go into the deck as they are


@dataclass
class Device:
    name: str
    nodes: list
    rest: list
    cell: str = ""

    def card(self):
        return " ".join([self.name, *self.nodes, *self.rest])


# reading

def _cards(text, where):
    """(line number, card), continuation lines joined and comments dropped."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.sub(r"\s[;$].*$", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise ProbeError(f"{where}:{number}: a continuation line with no card before it")
            cards[-1] = (cards[-1][0], f"{cards[-1][1]} {line[1:].strip()}")
        else:
            cards.append((number, line.strip()))
    return cards


def read(text, where):
    subcircuits, definitions, passed, current = {}, [], [], None
    for number, card in _cards(text, where):
        words = card.split()
        word = words[0].lower()
        if word == ".subckt":
            if current:
                raise ProbeError(f"{where}:{number}: .subckt inside .subckt {current.name}, which has no .ends")
            if len(words) < 2:
                raise ProbeError(f"{where}:{number}: .subckt with no name")
            ports = []
            for port in words[2:]:
                if "=" in port or port.lower() == "params:":
                    break
                ports.append(port)
            current = Subcircuit(words[1], ports, len(ports) < len(words) - 2)
            definitions.append([card])
        elif word == ".ends":
            if not current:
                raise ProbeError(f"{where}:{number}: .ends with no .subckt")
            subcircuits.setdefault(current.name.lower(), current)
            definitions[-1].append(card)
            current = None
        elif current:
            current.cards.append((number, card))
            definitions[-1].append(card)
        elif word == ".end":
            break
        elif word in PASSED_THROUGH:
            passed.append(card)
        else:
            raise ProbeError(f"{where}:{number}: {card[:40]!r} is outside any subcircuit, so this is no netlist of cells")
    if current:
        raise ProbeError(f"{where}: .subckt {current.name} has no .ends")
    return Netlist(where, subcircuits, ["\n".join(lines) for lines in definitions], passed)


def _is_number(word):
    return re.fullmatch(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?[a-z]*", word, re.I) is not None


def device(card):
    """A card split into name, nodes and the rest; nodes is None where the element's nodes cannot be told apart."""
    words = card.split()
    name, letter = words[0], words[0][0].lower()
    plain = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        plain.append(word)
    if letter == "x":
        if not plain:
            return Device(name, None, words[1:])
        return Device(name, plain[:-1], words[len(plain):], cell=plain[-1])
    if letter in "dqmj":
        # nodes, a model, then an optional area
        while plain and _is_number(plain[-1]):
            plain.pop()
        count = len(plain) - 1
    elif letter in "rclvifh":
        count = 2
    elif letter in "eg" and len(words) > 5 and not re.search(r"[={(]", " ".join(words[3:5])):
        count = 4
    else:
        return Device(name, None, words[1:])
    if count < 1 or len(words) < count + 2:
        return Device(name, None, words[1:])
    return Device(name, words[1:count + 1], words[count + 1:])


# flattening

def flatten(netlist, cell=CELL):
    """The cell's devices with every subcircuit of the netlist expanded, x1/n named x1_n.

    Kit cells, npn cells and subcircuits with parameters stay whole.
    """
    top = netlist.subcircuits.get(cell.lower())
    if top is None:
        raise ProbeError(f"{netlist.where}: no .subckt {cell}")
    return _expand(netlist, top, "", dict(zip((port.lower() for port in top.ports), top.ports)), [top.name.lower()])


def _expand(netlist, subcircuit, prefix, nets, path):
    devices = []
    for number, card in subcircuit.cards:
        words = card.split()
        if words[0].startswith("."):
            raise ProbeError(f"{netlist.where}:{number}: {words[0]} inside .subckt {subcircuit.name} cannot be flattened")
        part = device(card)
        if part.nodes is None:
            if prefix:
                raise ProbeError(f"{netlist.where}:{number}: cannot tell the nodes of {card[:40]!r} to flatten it")
            devices.append(part)
            continue
        if prefix:
            part = replace(part, name=f"{part.name[0]}{prefix}_{part.name[1:]}",
                           nodes=[_net(node, prefix, nets) for node in part.nodes])
            if part.name[0].lower() in "fh" and part.rest:
                part.rest = [f"{part.rest[0][0]}{prefix}_{part.rest[0][1:]}", *part.rest[1:]]
        inner = netlist.subcircuits.get(part.cell.lower())
        if not part.cell or inner is None or inner.has_parameters or part.cell.lower().startswith("npn"):
            devices.append(part)
            continue
        if part.cell.lower() in path:
            raise ProbeError(f"{netlist.where}:{number}: {part.cell} contains itself")
        if len(part.nodes) != len(inner.ports):
            raise ProbeError(f"{netlist.where}:{number}: {words[0]} has {len(part.nodes)} nodes, "
                             f"but {inner.name} has {len(inner.ports)} ports")
        instance = words[0] if not prefix else f"{prefix}_{words[0]}"
        ports = {port.lower(): node for port, node in zip(inner.ports, part.nodes)}
        devices += _expand(netlist, inner, instance, ports, path + [part.cell.lower()])
    return devices


def _net(node, prefix, nets):
    if node.lower() in GROUNDS:
        return node
    return nets.get(node.lower(), f"{prefix}_{node}")


# R_F and the probe

def _whole_net(node):
    """A net's name without the piece that an rc extraction adds (NET__3 is a piece of NET)."""
    return node.lower().split("__")[0]


def _is_resistor(part):
    return part.nodes is not None and len(part.nodes) >= 2 and (
        part.cell.lower() in RESISTOR_CELLS or (not part.cell and part.name[0].lower() == "r"))


def _is_wiring(part):
    """A resistor or capacitor card of an extraction's wiring: a primitive R or C, not a kit cell."""
    return not part.cell and part.name[0].lower() in "rc" and part.nodes is not None


def _terminals(devices):
    """{whole net: [(device, terminal index)]} of every terminal but the wiring's and the resistors' bodies."""
    found = {}
    for part in devices:
        if part.nodes is None or _is_wiring(part) and part.name[0].lower() == "c":
            continue
        if _is_wiring(part) and len({_whole_net(node) for node in part.nodes[:2]}) == 1:
            # a wire between two pieces of one net
            continue
        ends = part.nodes[:2] if part.cell.lower() in RESISTOR_CELLS else part.nodes
        for index, node in enumerate(ends):
            found.setdefault(_whole_net(node), []).append((part, index))
    return found


def _follow(first, side, terminals, ends):
    """The chain of segments from a resistor's terminal on OUT, [(segment, index of its OUT-side terminal)], and
    why it stops short of X (None when it reaches a net of ends)."""
    chain, part, index = [], first, side
    seen = {id(first)}
    while True:
        chain.append((part, index))
        far = _whole_net(part.nodes[1 - index])
        if far in ends:
            return chain, None
        joined = [(other, at) for other, at in terminals.get(far, []) if other is not part]
        if len(joined) != 1:
            count = len(joined) + 1
            return chain, (f"{part.name} ends on {far}, which joins {count} terminal{'s' if count > 1 else ''}, not"
                           " the two of a link between segments")
        part, at = joined[0]
        if not _is_resistor(part) or id(part) in seen:
            return chain, f"{far} leads from {chain[-1][0].name} to {part.name}, which is no further segment"
        seen.add(id(part))
        index = at


def feedback_chain(devices, out="OUT", cell=CELL):
    """R_F as its chain of segments from OUT to X: [(segment, index of its OUT-side terminal)]."""
    bases, collectors = {}, {}
    for part in devices:
        if part.nodes is None:
            continue
        if part.cell.lower().startswith("npn") and len(part.nodes) >= 3:
            collectors.setdefault(_whole_net(part.nodes[0]), set()).add(part.name)
            bases.setdefault(_whole_net(part.nodes[1]), set()).add(part.name)
    shared = {net for net, names in bases.items() if collectors.get(net, set()) - names}
    terminals = _terminals(devices)
    found, broken = [], []
    for part in devices:
        if not _is_resistor(part) or _is_wiring(part) and len({_whole_net(node) for node in part.nodes[:2]}) == 1:
            continue
        for side in (0, 1):
            if _whole_net(part.nodes[side]) == out.lower() and _whole_net(part.nodes[1 - side]) != out.lower():
                chain, stopped = _follow(part, side, terminals, shared)
                (broken if stopped else found).append((chain, stopped))
    looked_for = ("a chain of resistor segments from OUT to a net that is an npn's base and another npn's collector,"
                  " through links that each join two segment terminals")
    if not found:
        why = "; ".join(stopped for _, stopped in broken)
        raise ProbeError(f"no R_F in {cell}: looked for {looked_for}, and found none" + (f" ({why})" if why else ""))
    if len(found) > 1:
        names = ", ".join(" + ".join(part.name for part, _ in chain) + f" ({_ends(chain)})" for chain, _ in found)
        raise ProbeError(f"{len(found)} resistors in {cell} could be R_F, each {looked_for}: {names}")
    return found[0][0]


def _ends(chain):
    first, side = chain[0]
    last, index = chain[-1]
    return f"{first.nodes[side]} to {last.nodes[1 - index]}"


def probe_cards(forward, back):
    """Tian's probe: a 0 V source from R_F's side to the amplifier's output, and a current into R_F's side."""
    return [f"Vtian {forward} {back} dc 0 ac {{tian_v}}", f"Itian 0 {forward} dc 0 ac {{tian_i}}"]


def probed(devices, chain):
    """The cards with the OUT-side terminal of R_F's first segment on a new node and the probe added, the probe's
    two nodes, and the capacitors that moved with R_F."""
    used = {node.lower() for part in devices for node in part.nodes or ()}
    forward = "tian_f"
    while forward in used:
        forward += "_"
    resistor, side = chain[0]
    back = resistor.nodes[side]
    out = _whole_net(back)
    along = {_whole_net(part.nodes[1 - index]) for part, index in chain}
    cards, alongside = [], []
    for part in devices:
        # Wiring capacitance from OUT to X or to a link of R_F is part of the feedback path and would bypass the
        # probe, so it moves too.
        ends = sorted(map(_whole_net, part.nodes[:2])) if part.nodes and len(part.nodes) >= 2 else []
        beside = part.name[0].lower() == "c" and not part.cell and out in ends and len(set(ends) & along) == 1
        if part is resistor or beside:
            nodes = [forward if _whole_net(node) == out and index < 2 else node for index, node in enumerate(part.nodes)]
            part = replace(part, nodes=nodes)
            if beside:
                alongside.append(part.name)
        cards.append(part.card())
    return cards + probe_cards(forward, back), forward, back, alongside


# the deck

def deck(netlist, header, cell=CELL, around=None):
    """The deck's text, R_F's chain, the capacitors moved with it, and the vectors of the probe's forward side, return side
    and current."""
    top = netlist.subcircuits.get(cell.lower())
    devices = flatten(netlist, cell)
    ports = {port.lower(): port for port in top.ports}
    if sorted(port.lower() for port in top.ports) != sorted(BENCH_NETS):
        raise ProbeError(f"{cell} has the ports {' '.join(top.ports)}; the loop bench ties exactly VDD VSS IN OUT OUTREF")
    chain = feedback_chain(devices, ports["out"], cell)
    cards, forward, back, alongside = probed(devices, chain)
    loop_cell = f"{cell}_loop"
    nodes = " ".join(BENCH_NETS[port.lower()] for port in top.ports)

    def vector(node):
        return BENCH_NETS.get(node.lower(), f"xdut.{node.lower()}")

    vectors = [f"v({vector(forward)})", f"v({vector(back)})", "i(v.xdut.vtian)"]
    runs = [f"ac {SWEEP}", f"write tian_voltage.raw {' '.join(vectors)}", "alterparam tian_v=0", "alterparam tian_i=1",
            "reset", f"ac {SWEEP}", f"write tian_current.raw {' '.join(vectors)}"]
    lines = [f"* {cell}: loop gain around R_F by Tian's probe", f'.include "{header}"', *netlist.passed,
             *netlist.definitions, f".subckt {loop_cell} {' '.join(top.ports)}", *cards, ".ends",
             ".param tian_v=1 tian_i=0", f"xdut {nodes} {loop_cell}", *(around or ENVIRONMENT), ".control", *runs, ".endc", ".end"]
    return "\n".join(lines) + "\n", chain, alongside, vectors


def corner_header(corner):
    return "\n".join(verify.corner_lines(corner)) + "\n"


# the loop gain

def tian_loop_gain(forward_v, back_v, probe_i):
    """T = (Tv Ti - 1) / (Tv + Ti + 2), written without its divisions.

    Tv = -v_back / v_forward in the voltage run; Ti = i_back / i_forward in the
    current run, where 1 A goes into the forward side and i_back = i(Vtian).
    """
    into_back, into_forward = probe_i, 1 - probe_i
    return -(back_v * into_back + forward_v * into_forward) / (
        forward_v * into_back - back_v * into_forward + 2 * forward_v * into_forward)


def loop_figures(frequency_hz, loop_gain):
    """|T| at 10 MHz in dB, the first frequency where |T| falls through 1, and 180 degrees plus T's phase there."""
    frequency = np.real(np.asarray(frequency_hz)).astype(float)
    loop_gain = np.asarray(loop_gain)
    if len(frequency) < 2 or not np.all(np.diff(frequency) > 0) or not np.all(np.isfinite(loop_gain)):
        raise LoopError("the AC sweeps cannot be read")
    if not frequency[0] <= REFERENCE_HZ <= frequency[-1]:
        raise LoopError("the AC sweep does not cover 10 MHz")
    logs = np.log(frequency)
    decibels = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    # negative feedback: the loop's own transmission -T lies near 180 degrees at 10 MHz, so T near 0
    reference = (float(np.interp(math.log(REFERENCE_HZ), logs, phase)) + 180) % 360 - 180
    if abs(reference) > FEEDBACK_SENSE_DEG:
        raise LoopError(f"the phase of T at 10 MHz is {reference:.1f} degrees, more than {FEEDBACK_SENSE_DEG} from 0,"
                        " so the loop around R_F is no negative feedback")
    falls = np.nonzero((decibels[:-1] >= 0) & (decibels[1:] < 0))[0]
    if len(falls) == 0:
        raise LoopError(f"|T| never falls through 1 from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz "
                        f"(it runs from {decibels.max():.2f} to {decibels.min():.2f} dB)")
    left = falls[0]
    rises = np.nonzero((decibels[left + 1:-1] < 0) & (decibels[left + 2:] >= 0))[0]
    if len(rises):
        raise LoopError(f"|T| rises through 1 again near {frequency[left + 2 + rises[0]]:.3g} Hz, "
                        "so one crossover does not describe the loop")
    share = decibels[left] / (decibels[left] - decibels[left + 1])
    crossover = math.exp(logs[left] + share * (logs[left + 1] - logs[left]))
    margin = 180 + phase[left] + share * (phase[left + 1] - phase[left])
    return {"t0_db": float(np.interp(math.log(REFERENCE_HZ), logs, decibels)), "fc_hz": crossover, "pm_deg": float(margin)}


def measure(netlist_path, header, folder, cell=CELL, seed=spice.SEED, around=None):
    """Runs the probe on a netlist in an environment (the 5 Gb/s one unless given); returns the figures, R_F's
    chain of segments and the capacitors moved with it."""
    netlist_path = Path(netlist_path)
    try:
        text = netlist_path.read_text(errors="replace")
    except OSError as problem:
        raise ProbeError(f"cannot read {netlist_path}: {problem.strerror or problem}") from None
    header = Path(header)
    if not header.is_file():
        raise ProbeError(f"no corner header {header}")
    deck_text, chain, alongside, vectors = deck(read(text, str(netlist_path)), header.resolve(), cell, around)
    try:
        result = spice.run(spice.Deck("loop", deck_text), folder, seed=seed)
    except spice.SpiceError as problem:
        raise LoopError(str(problem)) from None
    except kit.KitError as problem:
        raise ProbeError(str(problem)) from None
    runs = []
    for name in ("tian_voltage", "tian_current"):
        if name not in result.traces:
            raise LoopError(f"the run wrote no {name}.raw")
        traces = result.traces[name]
        missing = [vector for vector in ["frequency", *vectors] if vector not in traces]
        if missing:
            raise LoopError(f"the {name} run wrote no {', '.join(missing)}")
        runs.append(traces)
    voltage, current = runs
    loop_gain = tian_loop_gain(voltage[vectors[0]], voltage[vectors[1]], current[vectors[2]])
    return loop_figures(voltage["frequency"], loop_gain), chain, alongside


def parser():
    made = argparse.ArgumentParser(prog="python3 -m stagesizer.probe",
                                   description="tia_pair's loop gain around R_F by Tian's probe. Under signoff it reads "
                                               "$SIGNOFF_NETLIST and $SIGNOFF_HEADER and works in $SIGNOFF_DIR.")
    made.add_argument("--netlist", help="the cells' netlist (default: $SIGNOFF_NETLIST)")
    made.add_argument("--corner", help="a corner of stagesizer.kit, in place of $SIGNOFF_HEADER")
    made.add_argument("--cell", default=CELL)
    made.add_argument("--sizes", default=SIZES, help=f"the sizes whose photodiode and rate set the environment"
                                                     f" (default: {SIZES})")
    made.add_argument("--folder", help="where the runs go (default: $SIGNOFF_DIR, or build/loop/CORNER)")
    return made


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise ProbeError("give --netlist, or run under signoff, which sets $SIGNOFF_NETLIST")
        if arguments.corner:
            try:
                text = corner_header(arguments.corner)
            except kit.KitError as problem:
                raise ProbeError(str(problem)) from None
            folder = Path(arguments.folder or Path("build") / "loop" / arguments.corner)
            header = folder / "header.spice"
            try:
                folder.mkdir(parents=True, exist_ok=True)
                header.write_text(text)
            except OSError as problem:
                raise ProbeError(f"cannot write {header}: {problem.strerror or problem}") from None
        elif os.environ.get("SIGNOFF_HEADER"):
            header = Path(os.environ["SIGNOFF_HEADER"])
            folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ".")
        else:
            raise ProbeError("give --corner, or run under signoff, which sets $SIGNOFF_HEADER")
        seed = os.environ.get("SIGNOFF_SEED") or str(spice.SEED)
        if not seed.isdigit():
            raise ProbeError(f"$SIGNOFF_SEED is {seed!r}, not a whole number")
        seed = int(seed)
        around = sized_environment(arguments.sizes)
        figures, chain, alongside = measure(netlist, header, folder, arguments.cell, seed, around)
    except ProbeError as problem:
        print(f"probe: {problem}", file=sys.stderr)
        return 2
    except LoopError as problem:
        print(f"probe: {problem}", file=sys.stderr)
        return 1
    print(f"R_F is {' + '.join(part.name for part, _ in chain)}, from {_ends(chain)}"
          + "".join(f"; {name} moves with it" for name in alongside))
    print(f"t0_db = {figures['t0_db']:.4f}")
    print(f"fc_hz = {figures['fc_hz']:.6g}")
    print(f"pm_deg = {figures['pm_deg']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
