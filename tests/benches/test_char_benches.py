"""The characterisation benches measure the right thing: a cell drawn just past each limit fails its row.

Each bench deck (make netlists) is run on its own model block (tt, 27 C,
2.5 V) with the cell's schematic standing in for the extracted netlist, once as
drawn and once with the cell's device changed by a little more than the row
allows.
"""

import re
import tomllib
from pathlib import Path

import pytest

from stagesizer import spice

ROOT = Path(__file__).resolve().parents[2]
MODEL_LINE = re.compile(r"^\.(lib|param|temp|option)", re.I)


def limits(row):
    config = tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())
    found = [spec for spec in config["spec"] if spec["name"] == row]
    assert len(found) == 1, f"no row {row} in signoff/prims.toml"
    return found[0]["figure"].split(".")[1], found[0]["min"], found[0]["max"]


def deck(bench, cell, change=None):
    path = ROOT / "build" / "benches" / f"{bench}.spice"
    assert path.is_file(), f"{path} is missing: run make netlists"
    text = path.read_text()
    start = text.index(f".subckt {cell} ")
    end = text.index(".ends", start)
    body = text[start:end]
    if change:
        old, new = change
        assert re.search(old, body), f"{old} is not in the cell {cell}"
        body = re.sub(old, new, body)
    return text[:start] + body + text[end:]


def measure(text, folder, figure):
    return spice.run(spice.Deck("bench", text), folder).figures[figure]


CASES = [
    # row, bench, cell, change past the upper limit, change past the lower limit
    ("rppd_r", "char_rppd", "prim_rppd", ("l=7.4e-6", "l=7.66e-6"), ("l=7.4e-6", "l=7.14e-6")),
    ("cmim_c", "char_cmim", "prim_cmim", ("w=8.2e-6", "w=8.53e-6"), ("w=8.2e-6", "w=7.9e-6")),
    ("nmos_id", "char_nmos_hv", "prim_nmos_hv", ("w=2u", "w=2.08u"), ("w=2u", "w=1.92u")),
    ("pmos_id", "char_pmos_hv", "prim_pmos_hv", ("w=4u", "w=4.16u"), ("w=4u", "w=3.84u")),
    # an npn13G2 changes by whole emitters, so the least fault is one more emitter
    ("npn_ic", "char_npn13g2", "prim_npn13g2", ("Nx=1", "Nx=2"), None),
]


@pytest.mark.parametrize("row, bench, cell, above, below", CASES, ids=[case[0] for case in CASES])
def test_bench_passes_the_drawn_size_and_fails_just_past_each_limit(tmp_path, row, bench, cell, above, below):
    figure, least, most = limits(row)
    clean = measure(deck(bench, cell), tmp_path / "clean", figure)
    assert least <= clean <= most
    assert clean == pytest.approx(1.0, abs=1e-3)
    high = measure(deck(bench, cell, above), tmp_path / "above", figure)
    assert most < high < (2.1 if row == "npn_ic" else most + 0.02)
    if below:
        low = measure(deck(bench, cell, below), tmp_path / "below", figure)
        assert least - 0.02 < low < least


def test_bench_with_its_cell_missing_fails(tmp_path):
    text = deck("char_rppd", "prim_rppd").replace(".subckt prim_rppd ", ".subckt prim_other ")
    with pytest.raises(spice.SpiceError, match="char_rppd"):
        spice.run(spice.Deck("char_rppd", text), tmp_path)


def blocks(text):
    return [block.splitlines() for block in re.split(r"\n\s*\n", text) if block.strip()]


def test_every_bench_has_one_model_block_ahead_of_its_control_block():
    paths = sorted((ROOT / "build" / "benches").glob("*.spice"))
    assert paths, "build/benches holds no netlist: run make netlists"
    for path in paths:
        found = blocks(path.read_text())
        models = [i for i, block in enumerate(found) if any(MODEL_LINE.match(line) for line in block)]
        controls = [i for i, block in enumerate(found)
                    if [line for line in block if not line.startswith("*")][:1] == [".control"]]
        assert len(models) == 1, f"{path.name}: {len(models)} model blocks"
        assert len(controls) == 1, f"{path.name}: {len(controls)} control blocks"
        assert models[0] < controls[0], f"{path.name}: the model block follows .control"
