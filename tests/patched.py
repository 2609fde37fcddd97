"""The deliberate test bugs of tests/faults, applied to copies of the product's files, never to the files."""

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

from stagesizer import verify

ROOT = Path(__file__).resolve().parents[1]
REPLICA_FAULT = ROOT / "tests" / "faults" / "replica_q1_one_unit_short.patch"


def patched_module(patch, relative, folder, name):
    """The module at relative (from the project's root), loaded from a copy with the patch applied."""
    copy = Path(folder) / "patched"
    (copy / relative).parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / relative, copy / relative)
    done = subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(patch)], capture_output=True, text=True)
    assert done.returncode == 0, f"{patch.name} does not apply to {relative}: {done.stdout}{done.stderr}"
    spec = importlib.util.spec_from_file_location(name, copy / relative)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def faulted_replica(design, folder):
    """The replica's netlist as the generator with the replica fault draws it for these sizes."""
    folder = Path(folder)
    shutil.copytree(ROOT / "xschem", folder / "xschem")
    shutil.copytree(ROOT / "views", folder / "views")
    faulted = patched_module(REPLICA_FAULT, "stagesizer/apply.py", folder, "apply_with_the_replica_fault")
    faulted.apply(design, folder, "a test with the deliberate replica fault")
    return verify.netlist(folder, "tia_replica", folder / "spice").read_text()


def subcircuit(text, cell):
    """The .subckt cell ... .ends lines of a netlist."""
    found = re.search(rf"^\.subckt {cell} .*?^\.ends\b", text, re.M | re.S | re.I)
    assert found, f"no subcircuit {cell}"
    return found.group(0)


def with_subcircuit(text, cell, replacement):
    """The netlist with one subcircuit swapped for another definition of it."""
    return text.replace(subcircuit(text, cell), subcircuit(replacement, cell))
