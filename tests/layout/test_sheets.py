from pathlib import Path

import pytest

from layout import arrays, sheets

ROOT = Path(__file__).resolve().parents[2]


@pytest.mark.parametrize("name", list(sheets.sheets()))
def test_the_committed_sheets_are_what_the_generator_writes_from_the_built_maps(name):
    path = ROOT / "build" / "gds" / f"{name}.map.json"
    assert path.is_file(), f"{path} is missing: run make gds"
    schematic, symbol = sheets.sheet_text(name, arrays.read_map(path))
    assert (ROOT / "xschem" / "prims" / f"{name}.sch").read_text() == schematic, "run make sheets"
    assert (ROOT / "xschem" / "prims" / f"{name}.sym").read_text() == symbol, "run make sheets"


def test_every_unit_of_the_map_is_an_instance_dummies_too():
    units = arrays.read_map(ROOT / "build" / "gds" / "arr_npn_q1_short.map.json")
    schematic, _ = sheets.sheet_text("arr_npn_q1_short", units)
    for unit in units:
        assert f"name={unit['name']} " in schematic
    assert sum(unit["side"] == "dummy" for unit in units) == 5


def unit(**changes):
    base = {"name": "QA_0", "device": "npn13G2", "side": "A", "row": 0, "column": 1, "x_nm": 0, "y_nm": 0,
            "nets": {"C": "CA", "B": "BA", "E": "EA", "S": "VSS"}}
    return {**base, **changes}


def test_a_unit_without_a_terminal_or_of_an_unknown_device_fails():
    with pytest.raises(sheets.SheetError, match="has the nets"):
        sheets.sheet_text("arr_npn_q1", [unit(nets={"C": "CA", "B": "BA", "E": "EA"})])
    with pytest.raises(sheets.SheetError, match="which no array sheet draws"):
        sheets.sheet_text("arr_npn_q1", [unit(device="pnpMPA", nets={})])
    with pytest.raises(sheets.SheetError, match="no sheet for"):
        sheets.sheet_text("arr_unknown", [unit()])
