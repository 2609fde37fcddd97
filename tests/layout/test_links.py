import json
import subprocess
from pathlib import Path

import pytest

from layout import links
from stagesizer import kit

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "links"
# Metal2 and Metal3 sheet resistance and one via cut, the typical figures of the kit's Magic extraction rules
SHEET_OHM = 0.088
CUT_OHM = 9.0


def case_with(tmp_path, name, change):
    text = (CASES / "series_equal.spice").read_text()
    path = tmp_path / name
    path.write_text(change(text))
    return path


# the reader and the solver

def test_a_bridge_in_closed_form():
    # V(n1) = 6/11 with 1 V across by symmetry, so 16/2200 A flows: 137.5 ohm
    ports, branches = links.read_network(CASES / "bridge.spice")
    assert ports == ["PA", "MA", "PB", "MB", "VSS"]
    assert links.resistance_ohm(branches, "PA", "MA") == pytest.approx(137.5, rel=1e-9)
    assert links.resistance_ohm(branches, "PB", "MB") == pytest.approx(10e3, rel=1e-9)


def test_segments_count_at_the_kits_value_and_capacitors_are_left_out():
    found = links.sides(CASES / "series_equal.spice")
    assert found["A"] == pytest.approx(2 * kit.rppd_resistance_ohm(2.0, 10.0) + 12.5, rel=1e-9)
    assert found["A"] == found["B"]


@pytest.mark.parametrize("case, says", [("garbled.spice", "does not know"), ("no_subckt.spice", "no whole .subckt"),
                                        ("open_side.spice", "no path of resistors"), ("missing.spice", "cannot read")])
def test_missing_garbled_and_open_netlists_fail(case, says):
    with pytest.raises(links.LinkError, match=says):
        links.sides(CASES / case)


def test_a_value_that_is_no_number_fails(tmp_path):
    path = case_with(tmp_path, "bad.spice", lambda text: text.replace("Rw1 b1 b2 12.5", "Rw1 b1 b2 twelve"))
    with pytest.raises(links.LinkError, match="cannot read the value"):
        links.sides(path)


# the limits, a case just past each in both orders

def over_by(tmp_path, name, delta):
    return case_with(tmp_path, name, lambda text: text.replace("Rw1 b1 b2 12.5", f"Rw1 b1 b2 {12.5 + delta!r}"))


@pytest.mark.parametrize("sign", [1, -1])
def test_the_re2_row_allows_under_0_2_ohm_either_way(tmp_path, sign):
    (tmp_path / "under").mkdir()
    (tmp_path / "over").mkdir()
    over_by(tmp_path / "under", "arr_rppd_re2.spice", sign * 0.199)
    over_by(tmp_path / "over", "arr_rppd_re2.spice", sign * 0.201)
    [(_, _, _, difference, limit)] = links.report(["arr_rppd_re2"], tmp_path / "under")
    assert abs(difference) < limit == 0.2
    [(_, _, _, difference, limit)] = links.report(["arr_rppd_re2"], tmp_path / "over")
    assert abs(difference) > limit


def test_other_rows_allow_under_0_05_percent(tmp_path, monkeypatch, capsys):
    value = 2 * kit.rppd_resistance_ohm(2.0, 10.0) + 12.5
    over_by(tmp_path, "arr_rppd_rs.spice", -0.0005 * value * 1.01)
    monkeypatch.setattr(links, "EXTRACTED", tmp_path)
    assert links.main(["arr_rppd_rs"]) == 1
    assert "differ by the limit or more in arr_rppd_rs" in capsys.readouterr().err
    over_by(tmp_path, "arr_rppd_rs.spice", -0.0005 * value * 0.99)
    assert links.main(["arr_rppd_rs"]) == 0


# the drawn rows, extracted with resistance, against a hand count

def hand_count_ohm(record, nets):
    """Squares of every wire of the nets times the sheet, and each via level's cut over its cuts."""
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    ohm = 0.0
    for wire in record["wires"]:
        if wire["net"] in nets:
            length = abs(wire["end"][0] - wire["start"][0]) + abs(wire["end"][1] - wire["start"][1])
            ohm += SHEET_OHM * length / wire["width_nm"]
    for stack in record["stacks"]:
        if stack["net"] in nets and stack["bottom"] in metals:
            levels = metals.index(stack["top"]) - metals.index(stack["bottom"])
            ohm += levels * CUT_OHM / (stack["columns"] * stack["rows"])
    return ohm


@pytest.fixture(scope="module")
def extracted():
    done = {}
    for cell in ("arr_rppd_rs", "arr_rppd_re2"):
        assert (ROOT / "build" / "gds" / f"{cell}.gds").is_file(), "run make gds"
        run = subprocess.run(["signoff", "extract", "signoff/prims.toml", cell], cwd=ROOT, capture_output=True,
                             text=True, timeout=600)
        assert run.returncode == 0, run.stdout + run.stderr
        done[cell] = ROOT / "build" / "extracted" / f"{cell}.spice"
    return done


def test_the_series_link_is_equal_and_near_its_hand_count(extracted):
    found = links.sides(extracted["arr_rppd_rs"])
    assert abs(found["A"] - found["B"]) < links.limit_ohm("arr_rppd_rs", found["A"])
    record = json.loads((ROOT / "build" / "gds" / "arr_rppd_rs.route.json").read_text())
    segment = [unit for unit in json.loads((ROOT / "build" / "gds" / "arr_rppd_rs.map.json").read_text())["units"]
               if unit["side"] == "A"][0]
    wiring = found["A"] - 2 * kit.rppd_resistance_ohm(segment["w_nm"] / 1000, segment["l_nm"] / 1000)
    hand = hand_count_ohm(record, {"A0"})
    print(f"arr_rppd_rs: A {found['A']:.4f} ohm, B {found['B']:.4f} ohm, wiring {wiring:.3f} ohm, hand {hand:.3f} ohm")
    assert hand == pytest.approx(wiring, rel=0.25)


def test_the_parallel_links_are_equal_and_near_their_hand_count(extracted):
    found = links.sides(extracted["arr_rppd_re2"])
    assert abs(found["A"] - found["B"]) < 0.2
    record = json.loads((ROOT / "build" / "gds" / "arr_rppd_re2.route.json").read_text())
    segment = [unit for unit in json.loads((ROOT / "build" / "gds" / "arr_rppd_re2.map.json").read_text())["units"]
               if unit["side"] == "A"][0]
    wiring = found["A"] - kit.rppd_resistance_ohm(segment["w_nm"] / 1000, segment["l_nm"] / 1000) / 2
    # two paths in parallel, each through its riser and half the track at both ends
    hand = hand_count_ohm(record, {"PA", "MA"}) / 4
    print(f"arr_rppd_re2: A {found['A']:.4f} ohm, B {found['B']:.4f} ohm, wiring {wiring:.3f} ohm, hand {hand:.3f} ohm")
    assert hand == pytest.approx(wiring, rel=0.25)
