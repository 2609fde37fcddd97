"""Batch ngspice runs through spicelib.

Each deck runs in a folder of its own with one thread, a fixed random seed and
the kit's .spiceinit beside it. The seed is given twice: `set rndseed` for
ngspice's own random functions, and `.option seed` in the deck, which is the
only one that reaches the kit's agauss mismatch draws. A batch refuses more decks than its run limit,
and spreads the rest over a pool of workers or over any executor with the
concurrent.futures interface. Any ngspice error, a missing ngspice, a raw file
that cannot be read or a result line that does not parse fails the run and
names its deck.
"""

import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from stagesizer import kit

SEED = 1
RUN_LIMIT = 2000
MINUTES = 5
RESULT = re.compile(r"^\s*(\w+)\s*=\s*(\S*)\s*$")
# A pivot not found while gmin stepping is a step of the stepping, not a failure: a stepping that fails ends in
# one of the other lines.
PROBLEM = re.compile(r"^(?!\s*warning: spfactor\.c, \d+, pivot for step = \d+ not found\s*$)"
                     r"\s*(error\b|.*\berror:|.*could not find|.*unknown subckt|.*no such|.*not found"
                     r"|.*timestep too small|.*simulation\(s\) aborted|.*doAnalyses)", re.I | re.M)


class SpiceError(RuntimeError):
    """A run that failed, with the deck's name."""


class Ngspice(NGspiceSimulator):
    """ngspice as the kit expects it: no compatibility mode beyond the kit's own .spiceinit."""

    _compatibility_mode = ""


@dataclass
class Deck:
    name: str
    text: str
    seed: int | None = None  # a mismatch sample's own seed; the run's seed otherwise


@dataclass
class Result:
    name: str
    figures: dict = field(default_factory=dict)
    traces: dict = field(default_factory=dict)


def _check_name(name):
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", name):
        raise SpiceError(f"deck name {name!r} is not a plain file name")


def run(deck, folder, seed=SEED, minutes=MINUTES):
    """Runs one deck in its own folder; returns the figures it printed and the traces of every raw file it wrote."""
    _check_name(deck.name)
    if not Ngspice.is_available() or shutil.which("ngspice") is None:
        raise SpiceError(f"{deck.name}: ngspice is not installed")
    folder = Path(folder) / deck.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # the kit's .spiceinit names $PDK_ROOT/$PDK, which are written out here so that no environment is changed
    init = kit.spiceinit().read_text().replace("$PDK_ROOT/$PDK", str(kit.root())).replace("$PDK_ROOT", str(kit.root().parent))
    seed = seed if deck.seed is None else deck.seed
    (folder / ".spiceinit").write_text(f"{init}\nset num_threads=1\nset rndseed={int(seed)}\n")
    netlist = folder / f"{deck.name}.spice"
    netlist.write_text(seeded(deck.name, deck.text, seed))

    # spicelib would write its console log beside the caller's working folder, so the run's own is opened here
    console = folder / f"{deck.name}.exe.log"
    try:
        with console.open("w") as output:
            status = Ngspice.run(netlist.name, timeout=60 * minutes, cwd=folder, stdout=output,
                                 stderr=subprocess.STDOUT)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck.name}: ngspice ran past {minutes} minutes") from None

    log = folder / f"{deck.name}.log"
    if not log.is_file():
        raise SpiceError(f"{deck.name}: ngspice wrote no log {log}")
    text = log.read_text(errors="replace") + console.read_text(errors="replace")
    if status != 0:
        raise SpiceError(f"{deck.name}: ngspice exited with status {status}; see {log}")
    for path in (log, console):
        for line in path.read_text(errors="replace").splitlines():
            if PROBLEM.match(line):
                raise SpiceError(f"{deck.name}: {line.strip()}; see {path}")
    return Result(deck.name, _figures(deck.name, text), _traces(deck.name, folder))


def seeded(name, text, seed):
    """The deck with `.option seed` after its title line; a deck that seeds itself is refused."""
    if re.search(r"^\s*\.options?\b.*\bseed\s*=", text, re.I | re.M):
        raise SpiceError(f"{name}: the deck sets its own seed; give it as the deck's seed instead")
    title, _, rest = text.partition("\n")
    text = f"{title}\n.option seed={int(seed)}\n{rest}"
    return text if text.endswith("\n") else text + "\n"


def _figures(name, text):
    """Every 'name = number' line; a line of that form whose value is not a finite number fails."""
    figures = {}
    for line in text.splitlines():
        found = RESULT.match(line)
        if not found:
            continue
        key, value = found.groups()
        try:
            number = float(value)
        except ValueError:
            raise SpiceError(f"{name}: cannot read the result line {line.strip()!r}") from None
        if not math.isfinite(number):
            raise SpiceError(f"{name}: the result line {line.strip()!r} is not a finite number")
        figures[key] = number
    return figures


def _traces(name, folder):
    """The traces of every raw file the deck wrote itself; the batch raw file named after the deck is left out."""
    traces = {}
    for raw in sorted(folder.glob("*.raw")):
        if raw.stem == name:
            continue
        try:
            read = RawRead(str(raw), verbose=False)
            traces[raw.stem] = {trace: read.get_trace(trace).get_wave() for trace in read.get_trace_names()}
        except Exception as problem:
            raise SpiceError(f"{name}: cannot read {raw.name}: {problem}") from None
    return traces


def run_all(decks, folder, workers=1, run_limit=RUN_LIMIT, executor=None, seed=SEED):
    """Runs every deck, each in its own folder; returns {name: Result} in the decks' order.

    executor is any concurrent.futures executor; without one a local pool of workers is used.
    """
    decks = list(decks)
    if len(decks) > run_limit:
        raise SpiceError(f"{len(decks)} runs asked for, over the limit of {run_limit}")
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        raise SpiceError("two decks share a name, so they would share a run folder")
    own = executor is None
    pool = ThreadPoolExecutor(max_workers=max(1, int(workers))) if own else executor
    try:
        futures = [pool.submit(run, deck, folder, seed) for deck in decks]
        return {deck.name: future.result() for deck, future in zip(decks, futures)}
    finally:
        if own:
            pool.shutdown(wait=True, cancel_futures=True)
