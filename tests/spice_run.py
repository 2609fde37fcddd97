"""A batch ngspice run for the tests: one folder, one thread, the kit's .spiceinit beside the deck."""

import os
import re
import shutil
import subprocess

from stagesizer import kit

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def run(deck, folder, minutes=2):
    """Runs the deck in folder and returns {name: value} of every 'name = number' line; any error fails."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(kit.spiceinit(), os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, "deck.spice"), "w") as file:
        file.write(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60 * minutes)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*error|could not find|no such", text, re.I | re.M):
        raise RuntimeError(f"ngspice failed on {folder}/deck.spice:\n{text[-2000:]}")
    figures = {}
    for line in done.stdout.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures
