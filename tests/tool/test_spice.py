import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from stagesizer import spice


def deck(name, lines):
    return spice.Deck(name, f"{name}\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n{lines}\n.endc\n.end\n")


def test_printed_figures_are_read(tmp_path):
    result = spice.run(deck("current", 'let i1 = -i(V1)\necho "i1 = $&i1"'), tmp_path)
    assert result.figures["i1"] == pytest.approx(1e-3)


def test_raw_files_written_by_the_deck_are_read(tmp_path):
    text = "sweep\nV1 a 0 1\nR1 a 0 1k\n.control\ndc V1 0 2 1\nwrite sweep.raw\n.endc\n.end\n"
    result = spice.run(spice.Deck("dc_sweep", text), tmp_path)
    assert list(result.traces["sweep"]["v(a)"]) == pytest.approx([0.0, 1.0, 2.0])


@pytest.mark.parametrize("lines, says", [
    ('echo "gain = abc"', "cannot read"),
    ('echo "x = nan"', "not a finite"),
    ('echo "x = inf"', "not a finite"),
])
def test_result_lines_that_do_not_parse_fail(tmp_path, lines, says):
    with pytest.raises(spice.SpiceError, match=says):
        spice.run(deck("garbled", lines), tmp_path)


def test_ngspice_error_fails_with_the_deck_name(tmp_path):
    text = "broken\nV1 a 0 1\nX1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="^broken:"):
        spice.run(spice.Deck("broken", text), tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.Ngspice, "is_available", classmethod(lambda cls: False))
    with pytest.raises(spice.SpiceError, match="not installed"):
        spice.run(deck("current", ""), tmp_path)


def test_a_run_past_its_time_fails(tmp_path, monkeypatch):
    def too_long(*arguments, **options):
        raise subprocess.TimeoutExpired("ngspice", 1)
    monkeypatch.setattr(spice.Ngspice, "run", classmethod(lambda cls, *a, **k: too_long()))
    with pytest.raises(spice.SpiceError, match="ran past"):
        spice.run(deck("current", ""), tmp_path)


def test_fixed_seed_repeats_and_another_seed_differs(tmp_path):
    lines = 'let x = sgauss(0)\necho "x = $&x"'
    first = spice.run(deck("draw", lines), tmp_path / "a", seed=1).figures["x"]
    again = spice.run(deck("draw", lines), tmp_path / "b", seed=1).figures["x"]
    other = spice.run(deck("draw", lines), tmp_path / "c", seed=2).figures["x"]
    assert first == again != other


MISMATCH_DECK = """one npn13G2 under the kit's mismatch models
.lib cornerHBT.lib hbt_typ_mismatch
Vb b 0 0.85
Vc c 0 1.0
X1 c b 0 0 npn13G2 Nx=1
.control
op
let ic = -i(Vc)
echo "ic = $&ic"
.endc
.end
"""


def test_a_seed_fixes_the_kits_mismatch_draws(tmp_path):
    draw = spice.Deck("mismatch", MISMATCH_DECK)
    first = spice.run(draw, tmp_path / "a", seed=1).figures["ic"]
    again = spice.run(draw, tmp_path / "b", seed=1).figures["ic"]
    other = spice.run(draw, tmp_path / "c", seed=2).figures["ic"]
    assert first == again
    assert abs(other / first - 1) > 1e-4


def test_a_sample_seed_goes_with_its_deck_and_a_deck_that_seeds_itself_is_refused(tmp_path):
    results = spice.run_all([spice.Deck(f"sample{index}", MISMATCH_DECK, seed=seed) for index, seed in enumerate((1, 2, 1))], tmp_path)
    first, other, again = (result.figures["ic"] for result in results.values())
    assert first == again != other
    with pytest.raises(spice.SpiceError, match="sets its own seed"):
        spice.run(spice.Deck("own_seed", MISMATCH_DECK.replace(".lib", ".options seed=4\n.lib", 1)), tmp_path)


def test_batch_at_and_over_its_run_limit(tmp_path):
    decks = [deck(f"run{index}", 'echo "n = 1"') for index in range(3)]
    assert len(spice.run_all(decks[:2], tmp_path, workers=2, run_limit=2)) == 2
    with pytest.raises(spice.SpiceError, match="over the limit"):
        spice.run_all(decks, tmp_path, workers=2, run_limit=2)


def test_batch_on_a_given_executor_keeps_the_order(tmp_path):
    decks = [deck(f"run{index}", f'echo "n = {index}"') for index in range(4)]
    with ThreadPoolExecutor(max_workers=2) as executor:
        results = spice.run_all(decks, tmp_path, executor=executor)
    assert [result.figures["n"] for result in results.values()] == [0, 1, 2, 3]


def test_decks_that_would_share_a_folder_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="share"):
        spice.run_all([deck("same", ""), deck("same", "")], tmp_path)
    with pytest.raises(spice.SpiceError, match="plain file name"):
        spice.run(deck("../up", ""), tmp_path)


# the console log

def test_a_run_writes_its_console_log_in_its_own_folder_and_nothing_where_it_was_started(tmp_path, monkeypatch):
    started = tmp_path / "started_here"
    started.mkdir()
    monkeypatch.chdir(started)
    spice.run(deck("console", 'echo "x = 1"'), tmp_path / "runs")
    assert list(started.iterdir()) == []
    assert (tmp_path / "runs" / "console" / "console.exe.log").is_file()


def fake_ngspice(folder, console_line):
    """A stand-in for ngspice that writes a clean log with one figure, and prints console_line on its console."""
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n"
                      "while [ $# -gt 1 ]; do [ \"$1\" = -o ] && log=$2; shift; done\n"
                      "echo 'x = 1' > \"$log\"\n"
                      f"echo '{console_line}'\n")
    script.chmod(0o755)
    return script


@pytest.mark.parametrize("console_line, fails", [
    ("Note: nothing wrong here", False),
    ("Error: on the console alone", True),
])
def test_an_error_on_the_console_alone_fails_the_run(tmp_path, monkeypatch, console_line, fails):
    script = fake_ngspice(tmp_path, console_line)
    monkeypatch.setattr(spice.Ngspice, "spice_exe", [str(script)])
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    if fails:
        with pytest.raises(spice.SpiceError, match="on the console alone"):
            spice.run(deck("faked", ""), tmp_path / "runs")
    else:
        assert spice.run(deck("faked", ""), tmp_path / "runs").figures == {"x": 1.0}


def test_a_run_that_writes_no_log_fails(tmp_path, monkeypatch):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\nexit 0\n")
    script.chmod(0o755)
    monkeypatch.setattr(spice.Ngspice, "spice_exe", [str(script)])
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(spice.SpiceError, match="wrote no log"):
        spice.run(deck("silent", ""), tmp_path / "runs")


@pytest.mark.parametrize("line, fails", [
    ("Warning: spfactor.c, 230, Pivot for step = 1668 not found", False),
    ("Warning: singular matrix:  check nodes n.x1.a and n.x1.b", False),
    ("Warning: spfactor.c, 230, Pivot for step = 1668 not found; gmin stepping failed", True),
    ("Error: no such vector v(out)", True),
    ("Warning: model npn13G2 not found", True),
    ("doAnalyses: iteration limit reached", True),
])
def test_a_pivot_step_of_gmin_stepping_is_no_failure_and_every_other_not_found_is(line, fails):
    assert bool(spice.PROBLEM.match(line)) == fails
