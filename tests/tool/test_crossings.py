from pathlib import Path

import pytest

from stagesizer import cli, crossings

ROOT = Path(__file__).resolve().parents[2]


def test_every_crossing_once():
    found = crossings.crossings()
    assert len(found) == 3 * 2 ** 4 and len({name for name, _ in found}) == len(found)
    assert dict(found)["slow_rwcs_cbcs_hot_lv"] == {"mos": "ss", "res": "wcs", "cap": "bcs", "hbt": "wcs",
                                                     "vdd": 2.375, "temp": 125}


def test_a_deck_moves_to_a_crossing_and_a_deck_without_its_models_is_refused():
    deck = "title\n.param vdd=2.5\n.options temp=27\n" + "".join(
        f".lib {name} {section}\n" for name, section in (("cornerMOShv.lib", "mos_tt"), ("cornerHBT.lib", "hbt_typ"),
                                                         ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")))
    moved = crossings.deck_at(deck, dict(crossings.crossings())["fast_rbcs_cwcs_cold_hv"])
    for line in (".lib cornerMOShv.lib mos_ff", ".lib cornerHBT.lib hbt_bcs", ".lib cornerRES.lib res_bcs",
                 ".lib cornerCAP.lib cap_wcs", ".temp -40", ".param vdd=2.625"):
        assert line in moved
    assert ".options temp" not in moved
    with pytest.raises(crossings.CrossingError, match="model block"):
        crossings.deck_at(deck.replace(".lib cornerCAP.lib cap_typ\n", ""), {"mos": "tt", "res": "typ", "cap": "typ",
                                                                             "hbt": "typ", "vdd": 2.5, "temp": 27})


def figures(**changes):
    found = {"ac.tz_ohm": 1000.0, "ac.bw_hz": 3.5e9, "ac.peaking_db": 1.0, "op.power_w": 0.020, "op.vce_max_v": 1.4,
             "op.vce_lit_v": 1.4, "op.power_lit_w": 0.020}
    found.update(changes)
    return found


def test_the_rows_are_those_of_the_signoff_configuration():
    rows = crossings.limits(ROOT)
    assert rows["gain"] == ("ac.tz_ohm", 1000, None, "ohm")
    assert rows["vce_lit"][0] == "op.vce_lit_v" and rows["vce_lit"][2] == 1.4


@pytest.mark.parametrize("change, row", [({"ac.tz_ohm": 999.9}, "gain"), ({"ac.bw_hz": 3.4999e9}, "bandwidth"),
                                         ({"ac.peaking_db": 1.001}, "peaking"), ({"op.power_w": 0.02001}, "power"),
                                         ({"op.vce_max_v": 1.401}, "vce"), ({"op.power_lit_w": 0.0201}, "power_lit")])
def test_just_past_each_limit_and_on_it(change, row):
    rows = crossings.limits(ROOT)
    assert all(met for _, _, met in crossings.judge(figures(), rows))
    assert [name for name, _, met in crossings.judge(figures(**change), rows) if not met] == [row]


def test_a_missing_figure_fails():
    found = figures()
    del found["op.vce_lit_v"]
    with pytest.raises(crossings.CrossingError, match="op.vce_lit_v"):
        crossings.judge(found, crossings.limits(ROOT))


def test_crossings_refuses_missing_benches_and_configuration(tmp_path, capsys):
    assert cli.main(["crossings", "--root", str(tmp_path)]) == 2
    assert "cannot read" in capsys.readouterr().err
    with pytest.raises(crossings.CrossingError, match="cannot read"):
        crossings.limits(tmp_path)
