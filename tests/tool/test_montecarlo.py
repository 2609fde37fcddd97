from pathlib import Path

import pytest

from stagesizer import cli, montecarlo, report

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "build" / "benches" / "tia_pair_offset.spice"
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
    (["mc", "--samples", "1"], "--samples must be at least 2, not 1"),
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


def test_40_samples_at_tt_against_the_prediction_and_the_planted_faults_shift(tmp_path):
    # seeds 1 to 40 are those signoff's offset row runs; the replica with a Q1 unit fewer sees the same draws
    # for every other device, so the two sets are paired
    _, data = report.read(SIZES)
    predicted = data["offset"]["tt"]
    seeds = list(range(1, 41))
    clean = montecarlo.samples(deck_text(), "tt", seeds, tmp_path / "clean")
    faulted = montecarlo.samples(montecarlo.without_one_unit(deck_text()), "tt", seeds, tmp_path / "faulted")
    _, sigma, _ = montecarlo.statistics(clean.values())
    assert sigma / predicted["sigma_v"] == pytest.approx(1.0, abs=0.25)
    shift = sum(faulted[seed] - clean[seed] for seed in seeds) / len(seeds)
    assert shift == pytest.approx(predicted["fault_shift_v"], rel=0.10)
    assert shift + 3 * sigma > 0.010
