"""The offset bench under the kit's mismatch models, sample by sample.

The bench deck as netlisted carries its own model block; here its corner
libraries are swapped for their mismatch sections at the chosen corner, its
temperature and supply set to the corner's, and each sample is a run of its
own with the kit's draws seeded by `.option seed`, so that a seed gives the
same sample every time.
"""

import math
from pathlib import Path

from stagesizer import crossings, kit, spice


class MonteCarloError(ValueError):
    """A deck or a request the sampling cannot take."""


def corner_deck(text, corner):
    """The deck with its libraries at the corner's mismatch sections, and the corner's supply and temperature."""
    try:
        return crossings.deck_at(text, kit.corner(corner), mismatch=True)
    except crossings.CrossingError as problem:
        raise MonteCarloError(str(problem)) from None


def samples(text, corner, seeds, folder, figure="vos_v", workers=2):
    """{seed: figure} of one run of the deck for each seed."""
    deck = corner_deck(text, corner)
    decks = [spice.Deck(f"sample_{seed}", deck, seed=seed) for seed in seeds]
    results = spice.run_all(decks, folder, workers=workers)
    found = {}
    for seed, item in zip(seeds, decks):
        figures = results[item.name].figures
        if figure not in figures:
            raise MonteCarloError(f"{item.name}: the run printed no {figure}")
        found[seed] = figures[figure]
    return found


def statistics(values):
    """mean, sample sigma and |mean| + 3 sigma."""
    values = list(values)
    if len(values) < 2:
        raise MonteCarloError(f"a sigma needs two samples or more, not {len(values)}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, abs(mean) + 3 * sigma


def without_one_unit(text, cell="tia_replica", prefix="XQ1_"):
    """The deck with the last unit of a transistor removed from one cell: the planted fault's netlist."""
    start = text.index(f".subckt {cell} ")
    end = text.index(".ends", start)
    body = text[start:end].splitlines()
    units = [index for index, line in enumerate(body) if line.startswith(prefix)]
    if len(units) < 2:
        raise MonteCarloError(f"{cell} has {len(units)} {prefix} units; one cannot be taken away")
    del body[units[-1]]
    return text[:start] + "\n".join(body) + "\n" + text[end:]


def read_deck(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as problem:
        raise MonteCarloError(f"cannot read {path}: {problem.strerror or problem}") from None
