from pathlib import Path

import pytest

from stagesizer import cli, montecarlo, report, spice
from tests import patched

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "build" / "benches" / "tia_pair_offset.spice"
OP_DECK = ROOT / "build" / "benches" / "tia_pair_op.spice"
SIZES = ROOT / "designs" / "tia_pair" / "sizes.toml"


def deck_text():
    assert DECK.is_file(), f"{DECK} is missing: run make netlists"
    return DECK.read_text()


def test_statistics_by_hand():
    # 1, 2, 3 mV: mean 2 mV, sample sigma 1 mV, |mean| + 3 sigma 5 mV; the same in either order
    assert montecarlo.statistics([1e-3, 2e-3, 3e-3]) == pytest.approx((2e-3, 1e-3, 5e-3))
    assert montecarlo.statistics([3e-3, 1e-3, 2e-3]) == pytest.approx((2e-3, 1e-3, 5e-3))
    assert montecarlo.statistics([-2e-3, -3e-3, -1e-3])[2] == pytest.approx(5e-3)
    with pytest.raises(montecarlo.MonteCarloError, match="two samples"):
        montecarlo.statistics([1e-3])


def test_the_corner_deck_takes_the_mismatch_sections():
    text = montecarlo.corner_deck(deck_text(), "slow")
    for line in (".lib cornerMOShv.lib mos_ss_mismatch", ".lib cornerHBT.lib hbt_wcs_mismatch",
                 ".lib cornerRES.lib res_wcs_mismatch", ".lib cornerCAP.lib cap_wcs_mismatch", ".temp 125",
                 ".param vdd=2.375"):
        assert line in text
    assert ".options temp=27" not in text


def test_a_deck_without_its_model_block_is_refused():
    broken = "\n".join(line for line in deck_text().splitlines() if not line.startswith(".lib cornerHBT"))
    with pytest.raises(montecarlo.MonteCarloError, match="model block"):
        montecarlo.corner_deck(broken, "tt")


@pytest.mark.parametrize("arguments, says", [
    (["mc", "--samples", "0"], "--samples must be at least 1, not 0"),
    (["mc", "--seed", "x"], "--seed must be a whole number, not 'x'"),
    (["mc", "--corner", "typical"], "unknown corner"),
])
def test_mc_refuses_bad_input_in_one_line(capsys, arguments, says):
    assert cli.main(arguments) == 2
    error = capsys.readouterr().err
    assert says in error and error.count("\n") == 1


def test_mc_refuses_a_missing_netlist(tmp_path, capsys):
    assert cli.main(["mc", "--deck", str(tmp_path / "none.spice")]) == 2
    error = capsys.readouterr().err
    assert "cannot read" in error and error.count("\n") == 1


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_40_samples_against_the_prediction_and_the_planted_fault(tmp_path, corner):
    # seeds 1 to 40 are those signoff's offset row runs. The faulted replica keeps its lost Q1 unit in place as
    # a dummy, so every device draws as in the clean block and the two sets are paired seed by seed; the
    # faulted set differs only by the shift and by the lost unit's own draw.
    design, data = report.read(SIZES)
    predicted = data["offset"][corner]
    seeds = list(range(1, 41))
    bounds = montecarlo.window(OP_DECK.read_text(), corner, tmp_path / "op")
    clean = montecarlo.samples(deck_text(), corner, seeds, tmp_path / "clean", bounds=bounds)
    faulted_deck = patched.with_subcircuit(deck_text(), "tia_replica", patched.faulted_replica(design, tmp_path / "tree"))
    faulted = montecarlo.samples(faulted_deck, corner, seeds, tmp_path / "faulted", bounds=bounds)
    _, sigma, worst = montecarlo.statistics(clean.values())
    shifts = [faulted[seed] - clean[seed] for seed in seeds]
    mean_shift, shift_sigma, _ = montecarlo.statistics(shifts)
    faulted_worst = montecarlo.statistics(faulted.values())[2]
    print(f"{corner}: clean |mean| + 3 sigma {worst * 1e3:.2f} mV, sigma {sigma / predicted['sigma_v']:.3f} of the"
          f" prediction; shift {mean_shift * 1e3:.3f} mV ({mean_shift / predicted['fault_shift_v']:.3f} of the"
          f" prediction), its sigma {shift_sigma * 1e3:.3f} mV; faulted |mean| + 3 sigma {faulted_worst * 1e3:.2f} mV")
    assert sigma / predicted["sigma_v"] == pytest.approx(1.0, abs=0.25)
    assert mean_shift == pytest.approx(predicted["fault_shift_v"], rel=0.05)
    assert shift_sigma < 0.4 * sigma
    assert faulted_worst > 0.010


def test_a_sample_outside_the_op_benchs_window_fails_the_run(tmp_path):
    # a window that the clean block's OUT lies just above, and one it lies just below
    bounds = montecarlo.window(OP_DECK.read_text(), "tt", tmp_path / "op")
    least, most = bounds["vout_v"]
    middle = (least + most) / 2
    for name, window in (("above", (middle - 0.1, middle - 0.01)), ("below", (middle + 0.01, middle + 0.1))):
        with pytest.raises(montecarlo.MonteCarloError, match="vout_v = .* lies outside the op bench's"):
            montecarlo.samples(deck_text(), "tt", [1], tmp_path / name, bounds={"vout_v": window})
    inside = montecarlo.samples(deck_text(), "tt", [1], tmp_path / "inside", bounds=bounds)[1]
    again = montecarlo.samples(deck_text(), "tt", [1], tmp_path / "again", bounds=bounds)[1]
    assert inside == again and abs(inside) < 0.010


@pytest.mark.parametrize("name", ["vos_v", "voutref_v"])
def test_a_sample_that_prints_no_offset_or_output_level_fails(tmp_path, name):
    line = f'echo "{name} = $&{name}"'
    assert deck_text().count(line) == 1
    with pytest.raises(montecarlo.MonteCarloError, match=f"sample_1: the run printed no {name}"):
        montecarlo.samples(deck_text().replace(line, ""), "tt", [1], tmp_path, bounds={"voutref_v": (0.0, 2.5)})


@pytest.mark.parametrize("name", ["vout_v", "voutref_v"])
def test_an_op_bench_that_prints_no_output_level_gives_no_window(tmp_path, monkeypatch, name):
    printed = {"vout_v": 1.2, "voutref_v": 1.2}
    del printed[name]
    monkeypatch.setattr(montecarlo.spice, "run_all",
                        lambda decks, folder, **options: {deck.name: spice.Result(deck.name, dict(printed)) for deck in decks})
    with pytest.raises(montecarlo.MonteCarloError, match=f"the op bench printed no {name} at tt"):
        montecarlo.window(OP_DECK.read_text(), "tt", tmp_path)


def test_two_runs_under_one_root_keep_their_own_folders(tmp_path, capsys):
    (tmp_path / "build").mkdir()
    for _ in range(2):
        assert cli.main(["mc", "--samples", "2", "--seed", "1", "--deck", str(DECK), "--op-deck", str(OP_DECK),
                         "--root", str(tmp_path)]) == 0
    folders = sorted((tmp_path / "build" / "mc").iterdir())
    assert len(folders) == 2
    assert all((folder / "sample_1").is_dir() and (folder / "sample_2").is_dir() for folder in folders)
    printed = capsys.readouterr().out
    assert all(f"in {folder}" in printed for folder in folders)


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as stagesizer:offset-draws: seed 8130 was a"
                                       " draw of the one-body sizes; on the segmented sizes of 278f976 it reads"
                                       " 2.078 mV")
def test_the_draw_beyond_the_limit_reads_again(tmp_path, capsys):
    # seed 8130 at slow, found by a run of 300 samples from seed 7919 and listed in signoff/pending
    (tmp_path / "build").mkdir()
    assert cli.main(["mc", "--samples", "1", "--seed", "8130", "--corner", "slow", "--deck", str(DECK),
                     "--op-deck", str(OP_DECK), "--root", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "vos_v = 10.185 mV (one sample, so no sigma)" in printed


def test_mc_refuses_a_missing_op_bench(tmp_path, capsys):
    assert cli.main(["mc", "--op-deck", str(tmp_path / "none.spice")]) == 2
    error = capsys.readouterr().err
    assert "cannot read" in error and error.count("\n") == 1
