import json
from pathlib import Path

import pytest

from stagesizer import cli, loop, report
from stagesizer.topologies import cb_tia

ROOT = Path(__file__).resolve().parents[2]
SIZES = ROOT / "designs" / "tia_pair" / "sizes.toml"
STUDY_SIZES = json.loads((ROOT / "tests" / "fixtures" / "study" / "candNU4.json").read_text())["NU4"]


def test_moves_just_under_and_just_over_one_per_cent():
    # a move is taken relative to the larger of the two values
    largest, names = loop.moved({"a": 100.0, "b": 1.0}, {"a": 100.99, "b": 1.0})
    assert names == [] and largest == pytest.approx(0.99 / 100.99)
    assert loop.moved({"a": 100.0, "b": 1.0}, {"a": 101.02, "b": 1.0})[1] == ["a"]
    assert loop.moved({"a": 101.02}, {"a": 100.0})[1] == ["a"]
    assert loop.moved({"a": 100.99}, {"a": 100.0})[1] == []
    assert loop.moved({"n": 4}, {"n": 5})[1] == ["n"]


def test_relax_moves_reals_part_way_and_keeps_whole_numbers():
    assert loop.relax(1.0, 2.0, 0.5) == 1.5
    assert loop.relax(4, 5, 0.5) == 5


class Counting:
    """A topology of one variable that halves its distance to 1 each pass, or never settles."""

    def __init__(self, settles=True):
        self.settles = settles

    def iterate(self, design, voltages, targets, root):
        return (1.0 if self.settles else design * -1.5), voltages, {}

    def blend(self, design, voltages, proposed, proposed_voltages, relax, held=None):
        return relax(design, proposed), voltages

    def variables(self, design, voltages):
        return {"x": design}

    def show(self, name, value):
        return f"{value:.4f}"


def test_a_loop_that_settles_stops_with_its_history():
    lines = []
    outcome = loop.run(Counting(), 2.0, None, None, progress=lines.append)
    assert outcome.design == pytest.approx(1.0, rel=0.02)
    assert outcome.iterations == len(lines) == len(outcome.history) - 1
    assert lines[-1].endswith("nothing moved by 1 % or more")


def test_a_loop_that_does_not_settle_stops_after_20_iterations_and_says_so():
    lines = []
    with pytest.raises(loop.LoopError, match="no convergence in 20 iterations; still moving: x"):
        loop.run(Counting(settles=False), 2.0, None, None, progress=lines.append)
    assert len(lines) == 20


def test_a_count_that_returns_to_a_value_it_left_has_cycled():
    assert loop.cycle([4, 5, 4]) == (4, 5, 4)
    assert loop.cycle([5, 4, 5]) == (5, 4, 5)
    assert loop.cycle([3, 4, 5, 3]) == (3, 4, 5, 3)
    assert loop.cycle([6, 4, 5, 4]) == (4, 5, 4)
    for settling in ([4], [4, 5], [4, 5, 5], [5, 4, 4], [4, 5, 6], [6, 5, 4], [4, 4, 4]):
        assert loop.cycle(settling) is None, settling


class Alternating(Counting):
    """A topology of a real x that settles and a count that takes turns between two values, given in order."""

    def __init__(self, turns):
        super().__init__()
        self.turns = turns
        self.passes = 0

    def iterate(self, design, voltages, targets, root):
        self.passes += 1
        return (1.0, self.turns[self.passes % 2]), voltages, {}

    def blend(self, design, voltages, proposed, proposed_voltages, relax, held=None):
        return (relax(design[0], proposed[0]), (held or {}).get("n", proposed[1])), voltages

    def variables(self, design, voltages):
        return {"x": design[0], "n": design[1]}


@pytest.mark.parametrize("turns", [(4, 5), (5, 4)])
def test_a_count_that_takes_turns_is_held_at_the_larger_and_the_loop_settles(turns):
    outcome = loop.run(Alternating(turns), (2.0, 4), None, None, progress=lambda line: None)
    assert outcome.design[1] == 5
    value, held_from, values = outcome.held["n"]
    assert value == 5 and held_from == 3 and set(values) == {4, 5}


# the whole loop on the tables

@pytest.fixture(scope="module")
def sized():
    return cb_tia.size(0.3e-12, 5e9, progress=lambda line: None)


def test_the_loop_sizes_0_3_pf_at_5_gbs_and_meets_every_row(sized):
    assert [row.name for row in sized.check.unmet("row")] == []
    assert sized.iterations <= 3 * loop.ITERATIONS
    # the planted fault moves the offset past its limit at every offset corner
    for corner, found in sized.check.offsets.items():
        assert found["three_sigma_v"] + found["fault_shift_v"] > 0.010, corner


def test_the_loop_gives_every_matched_device_an_even_unit_count(sized):
    core = sized.design.core
    assert all(getattr(core, name) % 2 == 0 and getattr(core, name) >= 2 for name in ("n1", "n2", "n3", "n4"))


def test_the_loop_draws_every_resistor_in_the_segments_of_the_rule(sized):
    from stagesizer import dc
    core = sized.design.core
    assert core.segments == dc.chosen_segments(core)
    assert all(split.count >= 2 and split.count % 2 == 0 for split in core.segments.values())


def test_the_committed_sizes_hold_even_counts_and_the_rules_segments():
    from stagesizer import dc
    design, data = report.read(SIZES)
    assert design.core.segments == dc.chosen_segments(design.core)
    assert all(data["core"][name] % 2 == 0 for name in ("n1", "n2", "n3", "n4"))


def ours(sized):
    core = sized.design.core
    return {"n1": core.n1, "n2": core.n2, "n4": core.n4, "rs": core.r_s_ohm, "rf": core.r_f_ohm, "re2": core.r_e2_ohm,
            "rl2": core.r_l2_ohm, "rc4": core.r_c4_ohm, "itail": sized.design.i_tail_a,
            "cpk": sized.design.c_peak_f, "ic1": sized.design.i_ref1_a * core.n1}


STUDY_CPK_F = 1.02e-12


@pytest.mark.parametrize("name", ["rs", "rf", pytest.param("re2", marks=pytest.mark.xfail(
    strict=True, reason="listed in signoff/pending as stagesizer:nu4-distance: R_E2 lands 52 % above NU4's 55 ohm")),
    "rl2", "rc4", "itail", "ic1", "cpk"])
def test_how_far_the_loop_lands_from_the_studys_nu4(sized, name):
    study = STUDY_CPK_F if name == "cpk" else STUDY_SIZES[name]
    assert ours(sized)[name] == pytest.approx(study, rel=0.30)


@pytest.mark.parametrize("name", ["n1", "n2", "n4"])
def test_how_many_units_the_loop_lands_from_the_studys_nu4(sized, name):
    assert abs(ours(sized)[name] - STUDY_SIZES[name]) <= 2


def test_stagesizer_size_on_the_tables_holds_r_f_to_the_committed_sizes(tmp_path, capsys):
    # the committed R_F is the gain floor at lowr with the schematic read back; the tables alone land within 5 %
    # of it (1814 against 1788 ohm). The loop's bound at X is eq. 3, so a wrong eq. 3 leaves no sizes here.
    status = cli.main(["size", "cb-tia", "--cpd", "0.3p", "--rate", "5G", "--tables-only", "-o", str(tmp_path)])
    printed = capsys.readouterr()
    assert status == 0, printed.err
    committed, _ = report.read(SIZES)
    sized, _ = report.read(tmp_path / "sizes.toml")
    assert sized.core.r_f_ohm == pytest.approx(committed.core.r_f_ohm, rel=0.05)
    assert "| r_f_max_ohm |" in (tmp_path / "sizes.md").read_text()


def with_a_row_missed(sized, name="gain"):
    """The same sizing with one row's predicted figure moved just past its limit."""
    import copy
    missed = copy.deepcopy(sized)
    row = next(row for row in missed.check.rows if row.name == name)
    row.value = row.limit * (0.999 if row.sense == "min" else 1.001)
    return missed


def test_size_with_a_row_missed_writes_nothing_and_exits_1(sized, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cb_tia, "size", lambda *arguments, **keywords: with_a_row_missed(sized))
    status = cli.main(["size", "cb-tia", "--cpd", "0.3p", "--rate", "5G", "--tables-only", "-o", str(tmp_path)])
    assert status == 1
    assert "no sizes written: the prediction misses gain" in capsys.readouterr().out
    assert list(tmp_path.iterdir()) == []


def test_size_with_a_row_missed_writes_an_attempt_only_when_asked(sized, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cb_tia, "size", lambda *arguments, **keywords: with_a_row_missed(sized))
    status = cli.main(["size", "cb-tia", "--cpd", "0.3p", "--rate", "5G", "--tables-only", "--write-unmet",
                       "-o", str(tmp_path)])
    assert status == 1
    first = (tmp_path / "sizes.toml").read_text().splitlines()[0]
    assert first == "# an attempt, not a sizing: the prediction misses gain"
    assert (tmp_path / "sizes.md").read_text().startswith("<!-- an attempt, not a sizing: the prediction misses gain")
    capsys.readouterr()
    assert cli.main(["apply", str(tmp_path / "sizes.toml"), "--root", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert "is an attempt that misses gain; it is not drawn" in error and error.count("\n") == 1


def test_a_row_met_exactly_at_its_limit_is_written(sized, tmp_path, monkeypatch):
    import copy
    exact = copy.deepcopy(sized)
    row = next(row for row in exact.check.rows if row.name == "gain")
    row.value = row.limit
    monkeypatch.setattr(cb_tia, "size", lambda *arguments, **keywords: exact)
    assert cli.main(["size", "cb-tia", "--cpd", "0.3p", "--rate", "5G", "--tables-only", "-o", str(tmp_path)]) == 0
    assert not (tmp_path / "sizes.toml").read_text().startswith("# an attempt")


def test_the_loop_keeps_at_least_the_bandwidth_margin_of_nu4(sized):
    # NU4 in the study: 3.85 GHz at slow
    rows = {row.name: row for row in sized.check.rows}
    assert rows["bandwidth"].value >= 3.85e9


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as stagesizer:gain-margin: the loop keeps less"
                                       " margin than NU4 on gain at lowr")
def test_the_loop_keeps_at_least_the_gain_margin_of_nu4(sized):
    # NU4 in the study: 1037 ohm at lowr
    rows = {row.name: row for row in sized.check.rows}
    assert rows["gain"].value >= 1037


def test_a_10_gbs_variant_says_which_row_no_size_meets():
    with pytest.raises(cb_tia.DesignError, match="bandwidth within the power budget"):
        cb_tia.size(0.15e-12, 10e9, progress=lambda line: None)


def test_a_2_5_gbs_variant_for_0_5_pf_meets_every_row():
    found = cb_tia.size(0.5e-12, 2.5e9, progress=lambda line: None)
    assert found.check.unmet() == []
    assert found.design.f_tia_hz == pytest.approx(1.75e9)


@pytest.mark.parametrize("arguments, says", [
    (["size", "cb-tia", "--cpd", "0.3x", "--rate", "5G"], "--cpd"),
    (["size", "cb-tia", "--cpd=-0.3p", "--rate", "5G"], "must be positive"),
    (["size", "cb-tia", "--cpd", "0.3p", "--rate", "0"], "must be positive"),
    (["size", "cs-tia", "--cpd", "0.3p", "--rate", "5G"], "unknown topology"),
    (["size", "cb-tia", "--rate", "5G"], "--cpd"),
])
def test_size_refuses_bad_input_in_one_line(capsys, arguments, says):
    assert cli.main(arguments) == 2
    error = capsys.readouterr().err
    assert says in error and error.count("\n") == 1


def test_size_refuses_a_missing_table(tmp_path, capsys):
    assert cli.main(["size", "cb-tia", "--cpd", "0.3p", "--rate", "5G", "--root", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert "no table at" in error and error.count("\n") == 1
