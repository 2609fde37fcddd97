import re
import tomllib
from pathlib import Path

import pytest

from stagesizer import report
from stagesizer.topologies import cb_tia
from tests.topology.test_cb_tia import study_design

ROOT = Path(__file__).resolve().parents[2]


@pytest.fixture(scope="module")
def sized():
    design = study_design()
    check = cb_tia.check(design, cb_tia.targets_from_limits(ROOT))
    reasons = {"r_f_ohm": cb_tia.Reason(1860.0, "gain at lowr", {"z_min_ohm": 1020.0, "split": 0.9})}
    history = [cb_tia.variables(design, cb_tia.Voltages()), cb_tia.variables(design, cb_tia.Voltages())]
    return cb_tia.Sized(design, cb_tia.Voltages(), reasons, check, history, 1, 0.0,
                        [{"v_f_v": 0.37, "bandwidth_slow_hz": 3.8e9, "c_peak_f": 1e-12}])


def test_sizes_read_back_as_they_were_written(tmp_path, sized):
    paths = report.write(sized, tmp_path / "design", "stagesizer size cb-tia --cpd 0.3p --rate 5G")
    assert [path.name for path in paths] == ["sizes.toml", "sizes.md"]
    design, data = report.read(tmp_path / "design" / "sizes.toml")
    assert design.core.n1 == sized.design.core.n1
    assert design.core.r_f_ohm == pytest.approx(sized.design.core.r_f_ohm, rel=1e-5)
    assert design.c_peak_f == pytest.approx(sized.design.c_peak_f, rel=1e-5)
    assert data["predicted"]["gain"]["worst_corner"] == "lowr"
    text = (tmp_path / "design" / "sizes.md").read_text()
    assert "| r_f_ohm | 1.86 kohm | gain at lowr | z_min_ohm 1.02 kohm; split 0.9 |" in text
    assert not list((tmp_path / "design").glob(".*.part"))


def test_the_same_sizes_give_the_same_text(sized):
    assert report.sizes_toml(sized, "x") == report.sizes_toml(sized, "x")
    assert report._number(1860.0000001) == "1860" and report._number(3.5e9) == "3.5e09"


def damage(tmp_path, sized, change):
    text = report.sizes_toml(sized, "x")
    path = tmp_path / "sizes.toml"
    path.write_text(change(text))
    return path


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("n1 = ", "n1 = = "), "not TOML"),
    (lambda text: text.replace("r_f_ohm = ", "r_f = "), "no r_f_ohm in [core]"),
    (lambda text: text.replace('kit = "ihp-sg13g2"', 'kit = "nokit"'), "kit nokit"),
    (lambda text: text.replace("c_pd_f = 3e-13", "c_pd_f = -3e-13"), "c_pd_f must be positive"),
    (lambda text: text.replace("n2 = 8", "n2 = 0"), "n2"),
])
def test_a_damaged_sizes_file_is_refused_naming_it(tmp_path, sized, change, says):
    path = damage(tmp_path, sized, change)
    with pytest.raises(report.ReportError) as caught:
        report.read(path)
    assert str(path) in str(caught.value) and says in str(caught.value)


def test_a_missing_sizes_file_is_refused(tmp_path):
    with pytest.raises(report.ReportError, match="cannot read"):
        report.read(tmp_path / "sizes.toml")


def test_a_folder_that_cannot_be_written_leaves_nothing(tmp_path, sized):
    (tmp_path / "design").write_text("a file where the folder should be\n")
    with pytest.raises(report.ReportError, match="cannot write sizes"):
        report.write(sized, tmp_path / "design", "x")


# every value the design uses, in type and range

COMMITTED = ROOT / "designs" / "tia_pair" / "sizes.toml"


def with_value(table, key, value, text=None):
    """The committed sizes (or the text given) with one value of one table written anew, None to drop it."""
    text = text if text is not None else COMMITTED.read_text()
    start = text.index(f"\n[{table}]\n")
    end = text.find("\n[", start + 1)
    end = len(text) if end < 0 else end
    line = "" if value is None else f"{key} = {value}\n"
    body, count = re.subn(rf"^{re.escape(key)} = .*\n", line, text[start:end] + "\n", flags=re.M)
    assert count == 1, f"no {key} in [{table}]"
    return text[:start] + body.rstrip("\n") + text[end:]


def written(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def refused(tmp_path, text, says):
    path = written(tmp_path, text)
    with pytest.raises(report.ReportError) as caught:
        report.read(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: ") and "\n" not in message
    assert re.search(says, message), message


RESISTORS = ("r_s_ohm", "r_l1_ohm", "r_f_ohm", "r_l2_ohm", "r_e2_ohm", "r_c4_ohm")
BOUNDS = [("environment", "c_pd_f", 10e-15, 10e-12), ("environment", "rate_bps", 100e6, 50e9),
          *[("core", name, 1.0, 10e6) for name in RESISTORS],
          ("capacitors", "c_peak_f", 1e-15, 100e-12), ("capacitors", "c_c4_f", 1e-15, 100e-12),
          ("bias", "i_ref1_a", 1e-6, 3e-3), ("bias", "i_tail_a", 1e-6, 20e-3), ("bias", "v_b3_v", 0.1, 2.625),
          ("bias", "i_block_a", 1e-6, 20e-3), ("bias", "tail_w_um", 1.0, 1000.0),
          *[("core.widths_um", name, 0.5, 100.0) for name in ("r_s", "r_l1", "r_f", "r_l2", "r_e2", "r_c4")],
          *[("corrections.tt", name, 0.1, 10.0) for name in ("i_ref1", "i_tail", "i_block")],
          ("corrections.tt", "v_b3", 0.1, 2.625)]
EDGE = 1e-6


def bound_id(bound):
    return f"{bound[0]}.{bound[1]}"


@pytest.mark.parametrize("table, key, least, most", BOUNDS, ids=map(bound_id, BOUNDS))
def test_every_value_just_past_each_bound_is_refused_and_on_it_read(tmp_path, table, key, least, most):
    for value in (least * (1 - EDGE), most * (1 + EDGE)):
        refused(tmp_path, with_value(table, key, repr(value)), rf"\[{re.escape(table)}\] {key} is .*; give one from")
    for value in (least, most):
        text = with_value(table, key, repr(value))
        report.check(tomllib.loads(text), tmp_path / "sizes.toml")


@pytest.mark.parametrize("table, key, least, most", BOUNDS, ids=map(bound_id, BOUNDS))
def test_every_value_garbled_zero_or_negative_is_refused(tmp_path, table, key, least, most):
    for value, says in (("true", "= true is not a number"), ('"1k"', '= "1k" is not a number'),
                        ("nan", "= nan is not a finite number"), ("inf", "= inf is not a finite number"),
                        (repr(-least), "must be positive"), ("0", "must be positive")):
        if key == "c_peak_f" and value == "0":
            continue
        refused(tmp_path, with_value(table, key, value), rf"\[{re.escape(table)}\] {key} {re.escape(says)}")


def test_a_design_without_c_peak_reads(tmp_path):
    design, _ = report.read(written(tmp_path, with_value("capacitors", "c_peak_f", "0")))
    assert design.c_peak_f == 0


@pytest.mark.parametrize("value, says", [("0", "n1 = 0 is not a whole number of units from 1 to 1000"),
                                         ("1001", "n1 = 1001 is not a whole number"),
                                         ("4.0", "n1 = 4.0 is not a whole number"),
                                         ("true", "n1 = true is not a whole number"),
                                         ('"4"', 'n1 = "4" is not a whole number')])
def test_unit_counts_must_be_whole_numbers_from_one(tmp_path, value, says):
    refused(tmp_path, with_value("core", "n1", value), re.escape(says))
    report.check(tomllib.loads(with_value("core", "n1", "1000")), tmp_path / "sizes.toml")
    report.check(tomllib.loads(with_value("core", "n4", "1")), tmp_path / "sizes.toml")


@pytest.mark.parametrize("value, says", [("0.9001", "tail_l_um is 0.9001 um, not one of the MOS tables' lengths"),
                                         ("0.4499", "tail_l_um is 0.4499 um; give one from 0.45 um to 1.8 um"),
                                         ("1.8001", "tail_l_um is 1.8001 um; give one from 0.45 um to 1.8 um"),
                                         ("true", "tail_l_um = true is not a number")])
def test_the_tail_length_must_be_one_of_the_mos_tables(tmp_path, value, says):
    refused(tmp_path, with_value("bias", "tail_l_um", value), re.escape(says))
    for length in ("0.45", "0.9", "1.8"):
        report.check(tomllib.loads(with_value("bias", "tail_l_um", length)), tmp_path / "sizes.toml")


def test_a_resistor_under_the_heads_of_its_width_is_refused(tmp_path):
    # at 10 um the two heads of an rppd are 7 ohm together at tt
    refused(tmp_path, with_value("core", "r_e2_ohm", "6.99"), "6.99 ohm is less than the heads of a 10 um wide rppd")
    report.read(written(tmp_path, with_value("core", "r_e2_ohm", "7.01")))


@pytest.mark.parametrize("change, says", [
    (lambda text: with_value("environment", "format", "2", text), "written for format 2"),
    (lambda text: with_value("environment", "format", "true", text), "written for format true"),
    (lambda text: with_value("environment", "topology", '"cg-tia"', text), "topology cg-tia"),
    (lambda text: with_value("environment", "kit", "1", text), "kit 1 and"),
    (lambda text: with_value("core.widths_um", "r_f", None, text), r"\[core.widths_um\] names r_c4, r_e2, r_l1, r_l2, r_s,"),
    (lambda text: text.replace("[corrections.tt]", "[corrections.typical]"), r"\[corrections.typical\] is no corner"),
    (lambda text: with_value("corrections.tt", "i_tail", None, text).replace("[corrections.tt]\n", "[corrections.tt]\ni_tial = 1.0\n"),
     r"\[corrections.tt\] i_tial is none of i_ref1, i_tail, i_block, v_b3"),
    (lambda text: text.replace("[capacitors]", "[capacitors_drawn]").replace("[environment]", "capacitors = 5\n\n[environment]"),
     "capacitors is 5, not a table"),
], ids=["format 2", "format true", "topology", "kit", "a width missing", "a corner unknown", "a correction unknown",
        "a table that is a value"])
def test_a_sizes_file_of_another_kind_or_shape_is_refused(tmp_path, change, says):
    refused(tmp_path, change(COMMITTED.read_text()), says)


@pytest.mark.parametrize("command", ["predict", "verify", "apply"])
@pytest.mark.parametrize("table, key, value, says", [("core", "r_f_ohm", "true", "r_f_ohm = true is not a number"),
                                                     ("environment", "c_pd_f", "1e-30", "c_pd_f is 1e-30 F; give one from 10 fF to 10 pF")])
def test_predict_verify_and_apply_refuse_a_bad_sizes_file_in_one_line(tmp_path, capsys, command, table, key, value, says):
    from stagesizer import cli
    (tmp_path / "xschem").mkdir()
    path = written(tmp_path, with_value(table, key, value))
    assert cli.main([command, str(path), "--root", str(tmp_path)]) == 2
    printed = capsys.readouterr()
    assert printed.out == "" and printed.err.count("\n") == 1
    assert printed.err.startswith(f"stagesizer: {path}: ") and says in printed.err


@pytest.mark.parametrize("key", ["f_tia_hz", "noise_stop_hz"])
@pytest.mark.parametrize("written, refused", [("3.5e9", False), ("3.50003e9", False), ("3.5001e9", True),
                                              ("3.4999e9", True), ("true", True)])
def test_the_written_bandwidth_and_noise_stop_must_follow_the_rate(tmp_path, key, written, refused):
    text = (ROOT / "designs" / "tia_pair" / "sizes.toml").read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"{key} = "))
    (tmp_path / "sizes.toml").write_text(text.replace(line, f"{key} = {written}"))
    if refused:
        with pytest.raises(report.ReportError, match=f"{key} = .* is not 0.7 times the rate"):
            report.read(tmp_path / "sizes.toml")
    else:
        report.read(tmp_path / "sizes.toml")
