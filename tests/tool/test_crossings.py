from pathlib import Path

import pytest

from stagesizer import cli, crossings

ROOT = Path(__file__).resolve().parents[2]


def test_every_crossing_once():
    found = crossings.crossings()
    assert len(found) == 3 * 2 ** 4 and len({name for name, _ in found}) == len(found)
    assert dict(found)["slow_rwcs_cbcs_hot_lv"] == {"mos": "ss", "res": "wcs", "cap": "bcs", "hbt": "wcs",
                                                     "vdd": 2.375, "temp": 125}


DECK = "title\n.param vdd=2.5\n.options temp=27\n" + "".join(
    f".lib {name} {section}\n" for name, section in (("cornerMOShv.lib", "mos_tt"), ("cornerHBT.lib", "hbt_typ"),
                                                     ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")))
TYPICAL = {"mos": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "vdd": 2.5, "temp": 27}


def test_a_deck_moves_to_a_crossing_and_a_deck_without_its_models_is_refused():
    deck = DECK
    moved = crossings.deck_at(deck, dict(crossings.crossings())["fast_rbcs_cwcs_cold_hv"])
    for line in (".lib cornerMOShv.lib mos_ff", ".lib cornerHBT.lib hbt_bcs", ".lib cornerRES.lib res_bcs",
                 ".lib cornerCAP.lib cap_wcs", ".temp -40", ".param vdd=2.625"):
        assert line in moved
    assert ".options temp" not in moved
    with pytest.raises(crossings.CrossingError, match="model block"):
        crossings.deck_at(deck.replace(".lib cornerCAP.lib cap_typ\n", ""), TYPICAL)


def test_a_deck_without_its_supply_parameter_is_refused():
    with pytest.raises(crossings.CrossingError, match="sets no .param vdd"):
        crossings.deck_at(DECK.replace(".param vdd=2.5\n", ""), TYPICAL)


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
                                         ({"op.vce_max_v": 1.401}, "vce"), ({"op.vce_lit_v": 1.401}, "vce_lit"),
                                         ({"op.power_lit_w": 0.0201}, "power_lit")])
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


def configuration(tmp_path, locked=None, project=None):
    """A copy of the signoff configuration under tmp_path, with a change to either file."""
    folder = tmp_path / "signoff"
    folder.mkdir(exist_ok=True)
    for name, change in ((crossings.LOCKED, locked), (crossings.PROJECT, project)):
        text = (ROOT / "signoff" / name).read_text()
        (folder / name).write_text(change(text) if change else text)
    return tmp_path


def changed(old, new):
    def change(text):
        assert text.count(old) == 1, f"{old!r} is not once in the file"
        return text.replace(old, new)
    return change


def added(row):
    return lambda text: text + "\n[[spec]]\n" + row + "\n"


VCE_LIT_FIGURE = 'figure = "op.vce_lit_v"\n'


@pytest.mark.parametrize("locked, project, says", [
    (changed('name = "gain"', 'name = = "gain"'), None, "cannot read .*tia_pair.limits.toml"),
    (None, changed('name = "vce_lit"', 'name = "vce_lit'), "cannot read .*tia_pair.toml"),
    (None, changed(VCE_LIT_FIGURE, ""), r"spec row \d+ \(vce_lit\) has no figure"),
    (changed('name = "power"\n', ""), None, r"spec row \d+ \(no name\) has no name"),
    (None, changed('max = 1.4\nunit = "V"\nabout = "largest V_CE of any npn13G2 with', 'max = "1.4"\nunit = "V"\nabout ='
                   ' "largest V_CE of any npn13G2 with'), "the max of the row vce_lit is '1.4', not a number"),
    (None, changed('max = 1.4\nunit = "V"\nabout = "largest V_CE of any npn13G2 with', 'unit = "V"\nabout ='
                   ' "largest V_CE of any npn13G2 with'), "the row vce_lit has no min or max"),
], ids=["garbled locked file", "garbled project file", "no figure", "no name", "limit not a number", "no limit"])
def test_a_garbled_configuration_fails_in_one_line(tmp_path, locked, project, says):
    with pytest.raises(crossings.CrossingError, match=says) as caught:
        crossings.limits(configuration(tmp_path, locked, project))
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("row", [
    'name = "vce"\nfigure = "op.vce_max_v"\nmax = 1.5\nunit = "V"',
    'name = "vce"\nfigure = "op.vce_max_v"\nmax = 1.3\nunit = "V"',
    'name = "vce"\nfigure = "op.vce_max_v"\nmin = 0.4\nmax = 1.4\nunit = "V"',
    'name = "vce_relaxed"\nfigure = "op.vce_max_v"\nmax = 1.5\nunit = "V"',
    'name = "vce_tightened"\nfigure = "op.vce_max_v"\nmax = 1.3\nunit = "V"',
    'name = "gain"\nfigure = "ac.tz_ohm"\nmin = 999.9\nunit = "ohm"',
    'name = "gain"\nfigure = "ac.tz_ohm"\nmin = 1000.1\nunit = "ohm"',
], ids=["name looser", "name tighter", "name with a new bound", "figure looser", "figure tighter", "gain looser",
        "gain tighter"])
def test_a_project_row_never_changes_a_locked_row(tmp_path, row):
    with pytest.raises(crossings.CrossingError, match="would change the locked row"):
        crossings.limits(configuration(tmp_path, project=added(row)))


@pytest.mark.parametrize("row", [
    'name = "vce"\nfigure = "op.vce_max_v"\nmax = 1.4\nunit = "V"',
    'name = "vce_lit_100u"\nfigure = "op.vce_max_v"\nmax = 1.3\nunit = "V"\nat = {iin = ["100u"]}',
], ids=["the locked limit again", "the figure under other conditions"])
def test_a_project_row_that_keeps_the_locked_limit_or_its_own_conditions_reads(tmp_path, row):
    assert crossings.limits(configuration(tmp_path, project=added(row))) == crossings.limits(ROOT)


@pytest.mark.parametrize("first, second", [(1.3, 1.5), (1.5, 1.3)])
def test_two_project_rows_of_one_name_fail_in_either_order(tmp_path, first, second):
    rows = [f'name = "vce_twice"\nfigure = "op.vce_twice_v"\nmax = {value}' for value in (first, second)]
    project = added("\n\n[[spec]]\n".join(rows))
    with pytest.raises(crossings.CrossingError, match="two rows are named vce_twice"):
        crossings.limits(configuration(tmp_path, project=project))


def bench_folder(root):
    folder = root / "build" / "benches"
    folder.mkdir(parents=True)
    for bench in ("op", "ac"):
        source = ROOT / "build" / "benches" / f"tia_pair_{bench}.spice"
        assert source.is_file(), f"{source} is missing: run make netlists"
        (folder / source.name).write_text(source.read_text())


def test_crossings_checks_its_limits_before_any_run(tmp_path, capsys, monkeypatch):
    root = configuration(tmp_path, project=changed(VCE_LIT_FIGURE, ""))
    bench_folder(root)

    def no_run(*arguments, **options):
        raise AssertionError("ngspice was run before the limits were read")

    monkeypatch.setattr(crossings.spice, "run_all", no_run)
    assert cli.main(["crossings", "--root", str(root)]) == 2
    error = capsys.readouterr().err
    assert "(vce_lit) has no figure" in error and error.count("\n") == 1


@pytest.mark.parametrize("change, status, says", [
    ({}, 0, "every row met at every crossing"),
    ({"op.vce_lit_v": 1.401}, 1, "rows not met: fast_rbcs_cwcs_cold_hv: vce_lit 1.401 V"),
    ({"ac.bw_hz": 3.499e9}, 1, "rows not met: fast_rbcs_cwcs_cold_hv: bandwidth 3.499 GHz"),
])
def test_crossings_judges_each_crossing_of_stand_in_results(tmp_path, capsys, monkeypatch, change, status, says):
    root = configuration(tmp_path)
    bench_folder(root)
    results = {"slow_rwcs_cbcs_hot_lv": {**figures(), "op.vce_min_v": 0.36},
               "fast_rbcs_cwcs_cold_hv": {**figures(**change), "op.vce_min_v": 0.31}}
    monkeypatch.setattr(crossings, "run", lambda benches, folder, workers: results)
    assert cli.main(["crossings", "--root", str(root)]) == status
    printed = capsys.readouterr().out
    assert says in printed and "| slow_rwcs_cbcs_hot_lv | 1 kohm | 3.5 GHz |" in printed
