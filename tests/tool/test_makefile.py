import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCHES = sorted(f"build/benches/{path.stem}.spice" for path in (ROOT / "xschem" / "benches").glob("tia_pair_*.sch"))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A copy of the Makefile and its sources, with every netlist it makes present and newer than the sources."""
    copy = tmp_path_factory.mktemp("make")
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    for folder in ("xschem", "views"):
        shutil.copytree(ROOT / folder, copy / folder)
    old = 1_600_000_000
    for path in copy.rglob("*"):
        os.utime(path, (old, old))
    targets = re.findall(r"\S+\.spice", planned(copy))
    assert BENCHES and set(BENCHES) <= set(targets)
    for target in targets:
        (copy / target).parent.mkdir(parents=True, exist_ok=True)
        (copy / target).write_text("")
    return copy


def planned(folder, *arguments):
    """The netlists that make netlists would write, as its dry run names them."""
    done = subprocess.run(["make", "-n", *arguments, "netlists"], cwd=folder, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stderr
    return " ".join(f"{match[0]}/{match[1]}" for match in re.findall(r" -o (\S+) -N (\S+\.spice)", done.stdout))


def benches_written(folder, *arguments):
    return sorted(set(re.findall(r"build/benches/\S+\.spice", planned(folder, *arguments))))


def test_netlists_that_are_newer_than_their_sources_are_left_alone(built):
    assert planned(built) == ""


@pytest.mark.parametrize("source", ["xschem/tia_core.sch", "xschem/tia_replica.sch", "xschem/tia_pair.sch",
                                    "xschem/tia_bias.sch", "views/tia_pair.sym"])
def test_a_changed_cell_reaches_every_tia_pair_bench(built, source):
    written = benches_written(built, "-W", source)
    assert [path for path in written if "tia_pair_" in path] == BENCHES


def test_a_changed_core_leaves_the_primitives_benches_alone(built):
    assert not [path for path in benches_written(built, "-W", "xschem/tia_core.sch") if "char_" in path]


def test_a_changed_bench_schematic_reaches_its_own_deck_only(built):
    assert benches_written(built, "-W", "xschem/benches/tia_pair_noise.sch") == ["build/benches/tia_pair_noise.spice"]
