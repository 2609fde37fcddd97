import pytest

from layout import currents
from stagesizer import kit

CASES = currents.ROOT / "tests" / "cases" / "currents"
PHOTOCURRENT_A = 1e-3


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return currents.measure(folder=tmp_path_factory.mktemp("currents"))


def run_at(runs, corner, light_a):
    return next(run for run in runs if run.corner == corner and run.light_a == light_a)


# the reader
def test_reader_reads_a_good_table_with_zeros():
    assert currents.load_table(CASES / "good.toml") == {"dummy": 0.0, "tia_core:Q2.E": 1.02e-3,
                                                         "tia_core:net.VTG": 0.0}


@pytest.mark.parametrize("case, message", [
    ("missing.toml", "cannot read"),
    ("garbled.toml", "is not TOML"),
    ("no_current.toml", r"no \[current\] table"),
    ("word.toml", "is not a number"),
    ("negative.toml", "is negative"),
    ("no_dummy.toml", "no key dummy"),
])
def test_reader_refuses_a_bad_table(case, message):
    with pytest.raises(currents.TableError, match=message):
        currents.load_table(CASES / case)


# the reductions
def test_the_largest_value_is_kept_in_either_order():
    low, high = ("tia_core:Q2.E", 1.0e-3, "replica"), ("tia_core:Q2.E", 1.1e-3, "signal TIA")
    assert currents.largest([low, high]) == currents.largest([high, low]) == {"tia_core:Q2.E": (1.1e-3, "signal TIA")}


def test_resistor_segments_add_in_parallel_and_not_in_a_chain():
    assert currents.resistor_current([(("e2", "VSS"), 1e-3), (("VSS", "e2"), 2e-3)], "R_E2") == 3e-3
    chain = [(("IN", "link"), 2e-3), (("link", "VSS"), 1e-3)]
    assert currents.resistor_current(chain, "R_S") == currents.resistor_current(chain[::-1], "R_S") == 2e-3
    with pytest.raises(currents.CurrentsError, match="neither in parallel nor in one chain"):
        currents.resistor_current([(("a", "b"), 1e-3), (("b", "c"), 1e-3), (("b", "d"), 1e-3)], "R_T")


# the runs
def test_the_currents_into_in_equal_the_photocurrent(measured):
    cells, runs = measured
    into = currents.net_currents(run_at(runs, "slow", PHOTOCURRENT_A), "xsig", cells["tia_core"])["IN"]
    assert abs(sum(into) - PHOTOCURRENT_A) < currents.KCL_TOLERANCE_A


def test_q2_emitter_at_slow_is_v_e2_over_r_e2(measured):
    cells, runs = measured
    run = run_at(runs, "slow", 0.0)
    figures = {key: value for key, value, origin in currents.run_figures(run, cells) if origin.endswith("signal TIA")}
    segments = [device for device in cells["tia_core"].devices if device.name.startswith("XR_E2_")]
    assert {tuple(device.nets.values())[:2] for device in segments} == {("e2", "VSS")}
    conductance = sum(1 / kit.rppd_resistance_ohm(float(device.params["w"]) * 1e6, float(device.params["l"]) * 1e6,
                                                  "slow") for device in segments)
    assert figures["tia_core:Q2.E"] == pytest.approx(run.voltages["xdut.xsig.e2"] * conductance, rel=0.02)
    # the emitter also carries the base current, so a swapped collector and emitter shows
    assert figures["tia_core:Q2.E"] == pytest.approx(figures["tia_core:Q2.C"] + figures["tia_core:Q2.B"], abs=1e-9)
    assert figures["tia_core:Q2.E"] > figures["tia_core:Q2.C"]


def test_the_committed_table_is_a_fresh_run(measured):
    assert currents.render(currents.table(*measured)) == currents.TABLE.read_text()


def test_a_failed_run_raises_and_writes_no_table(tmp_path, capsys):
    bench = tmp_path / "tia_pair_op.spice"
    text = currents.BENCH.read_text()
    assert text.count("\nVdd vdd 0 {vdd}\n") == 1
    bench.write_text(text.replace("\nVdd vdd 0 {vdd}\n", "\nVdd vdd 0 {vdd}\nXbroken in 0 nokit_npn\n"))
    output = tmp_path / "table" / "currents.toml"
    assert currents.main(["-o", str(output), "--bench", str(bench), "--folder", str(tmp_path / "runs")]) == 1
    assert "ngspice exited with status 1" in capsys.readouterr().err
    assert not output.parent.exists() or not list(output.parent.iterdir())
