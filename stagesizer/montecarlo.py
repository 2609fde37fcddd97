"""The offset bench under the kit's mismatch models, sample by sample.

The bench deck as netlisted carries its own model block; here its corner
libraries are swapped for their mismatch sections at the chosen corner, its
temperature and supply set to the corner's, and each sample is a run of its
own with the kit's draws seeded by `.option seed`, so that a seed gives the
same sample every time. A sample whose outputs leave the window of the op
bench at the same corner fails the run instead of giving a number.
"""

import math
from pathlib import Path

from stagesizer import crossings, kit, spice


class MonteCarloError(ValueError):
    """A deck or a request the sampling cannot take."""


def corner_deck(text, corner, mismatch=True):
    """The deck with its libraries at the corner's (mismatch) sections, and the corner's supply and temperature."""
    try:
        return crossings.deck_at(text, kit.corner(corner), mismatch=mismatch)
    except crossings.CrossingError as problem:
        raise MonteCarloError(str(problem)) from None


# a sample's OUT and OUTREF may lie this far from the op bench's reading at the corner; mismatch moves
# either by tens of millivolts, and an operating point found in another state by hundreds
WINDOW_V = 0.1


def window(op_text, corner, folder):
    """{figure: (least, most)} of OUT and OUTREF: the op bench's reading at the corner, give or take WINDOW_V."""
    deck = spice.Deck(f"op_{corner}", corner_deck(op_text, corner, mismatch=False))
    figures = spice.run_all([deck], folder)[deck.name].figures
    found = {}
    for name in ("vout_v", "voutref_v"):
        if name not in figures:
            raise MonteCarloError(f"the op bench printed no {name} at {corner}")
        found[name] = (figures[name] - WINDOW_V, figures[name] + WINDOW_V)
    return found


def samples(text, corner, seeds, folder, figure="vos_v", workers=2, bounds=None):
    """{seed: figure} of one run of the deck for each seed; a sample whose OUT or OUTREF lies outside bounds
    (from window()) fails the whole run."""
    deck = corner_deck(text, corner)
    decks = [spice.Deck(f"sample_{seed}", deck, seed=seed) for seed in seeds]
    results = spice.run_all(decks, folder, workers=workers)
    found = {}
    for seed, item in zip(seeds, decks):
        figures = results[item.name].figures
        if figure not in figures:
            raise MonteCarloError(f"{item.name}: the run printed no {figure}")
        for name, (least, most) in (bounds or {}).items():
            if name not in figures:
                raise MonteCarloError(f"{item.name}: the run printed no {name}")
            if not least <= figures[name] <= most:
                raise MonteCarloError(f"{item.name}: {name} = {figures[name]:.4f} V lies outside the op bench's"
                                      f" {least:.4f} to {most:.4f} V, so its operating point is not the block's")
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


def read_deck(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as problem:
        raise MonteCarloError(f"cannot read {path}: {problem.strerror or problem}") from None
