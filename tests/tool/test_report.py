import re
import tomllib
from pathlib import Path

import pytest

from stagesizer import report
from stagesizer.topologies import cb_tia
from tests.topology.test_cb_tia import segmented_study_design

ROOT = Path(__file__).resolve().parents[2]


@pytest.fixture(scope="module")
def sized():
    design = segmented_study_design()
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
    assert design.core.segments == sized.design.core.segments
    assert data["core"]["segments"]["r_f"] == {"count": 2, "connection": "series", "w_um": 3,
                                               "l_um": pytest.approx(sized.design.core.segment_um("r_f")[1], rel=1e-5)}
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
          ("core.segments.r_f", "w_um", 0.5, 100.0), ("core.segments.r_e2", "l_um", 0.5, 10000.0),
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


@pytest.mark.parametrize("name", ["n1", "n2", "n3", "n4"])
@pytest.mark.parametrize("value, says", [("0", "= 0 is not an even whole number of units from 2 to 1000"),
                                         ("1", "= 1 is not an even whole number"),
                                         ("5", "= 5 is not an even whole number"),
                                         ("999", "= 999 is not an even whole number"),
                                         ("1002", "= 1002 is not an even whole number"),
                                         ("4.0", "= 4.0 is not an even whole number"),
                                         ("true", "= true is not an even whole number"),
                                         ('"4"', '= "4" is not an even whole number')])
def test_unit_counts_must_be_even_whole_numbers_from_two(tmp_path, name, value, says):
    refused(tmp_path, with_value("core", name, value), re.escape(f"[core] {name} {says}"))
    for value in ("2", "1000"):
        report.check(tomllib.loads(with_value("core", name, value)), tmp_path / "sizes.toml")


@pytest.mark.parametrize("value, says", [("0.9001", "tail_l_um is 0.9001 um, not one of the MOS tables' lengths"),
                                         ("0.4499", "tail_l_um is 0.4499 um; give one from 0.45 um to 1.8 um"),
                                         ("1.8001", "tail_l_um is 1.8001 um; give one from 0.45 um to 1.8 um"),
                                         ("true", "tail_l_um = true is not a number")])
def test_the_tail_length_must_be_one_of_the_mos_tables(tmp_path, value, says):
    refused(tmp_path, with_value("bias", "tail_l_um", value), re.escape(says))
    for length in ("0.45", "0.9", "1.8"):
        report.check(tomllib.loads(with_value("bias", "tail_l_um", length)), tmp_path / "sizes.toml")


def with_resistor(name, value):
    """The committed sizes with a resistor of another value and its segments' length to match."""
    from stagesizer import dc
    data = tomllib.loads(COMMITTED.read_text())
    table = data["core"]["segments"][name]
    split = dc.Segments(table["count"], table["connection"])
    length = dc.segment_um(value, data["core"]["widths_um"][name], split)[1]
    return with_value(f"core.segments.{name}", "l_um", repr(length), with_value("core", f"{name}_ohm", repr(value)))


def test_a_resistor_under_the_heads_of_its_segments_is_refused(tmp_path):
    # R_E2 is two parallel segments of 5 um, each twice R_E2, whose two heads are 14 ohm together at tt
    refused(tmp_path, with_value("core", "r_e2_ohm", "6.99"), "13.98 ohm is less than the heads of a 5.0 um wide rppd")
    # a segment drawn at Rppd.e's 0.5 um is read, one drawn a grid step shorter is not
    from stagesizer import dc, kit
    least = kit.rppd_resistance_ohm(5.0, 0.5) / 2
    design, _ = report.read(written(tmp_path, with_resistor("r_e2", least * 1.0001)))
    assert design.core.r_e2_ohm == pytest.approx(least, rel=2e-4)
    shorter = kit.rppd_resistance_ohm(5.0, 0.497) / 2
    assert dc.segment_um(shorter, 10.0, dc.Segments(2, "parallel"))[1] == 0.495
    refused(tmp_path, with_resistor("r_e2", shorter), r"\[core.segments.r_e2\] l_um is .*; give one from 0.5 um")


# the segments of every resistor

@pytest.mark.parametrize("change, says", [
    (lambda text: with_value("core.segments.r_f", "count", "3", text), "count = 3 is not an even whole number of"
                                                                       " segments from 2 to 100"),
    (lambda text: with_value("core.segments.r_f", "count", "0", text), "count = 0 is not an even"),
    (lambda text: with_value("core.segments.r_f", "count", "102", text), "count = 102 is not an even"),
    (lambda text: with_value("core.segments.r_f", "count", "2.0", text), "count = 2.0 is not an even"),
    (lambda text: with_value("core.segments.r_f", "count", '"2"', text), 'count = "2" is not an even'),
    (lambda text: with_value("core.segments.r_f", "connection", '"ladder"', text),
     'connection = "ladder" is neither series nor parallel'),
    (lambda text: with_value("core.segments.r_f", "connection", "2", text), "connection = 2 is neither"),
    (lambda text: with_value("core.segments.r_f", "l_um", None, text), r"\[core.segments.r_f\] has no l_um"),
    (lambda text: with_value("core.segments.r_f", "connection", None, text), r"\[core.segments.r_f\] has no"
                                                                              " connection"),
    (lambda text: with_value("core.segments.r_f", "l_um", '"11 um"', text), 'l_um = "11 um" is not a number'),
    (lambda text: with_value("core.segments.r_f", "w_um", "nan", text), "w_um = nan is not a finite number"),
    (lambda text: re.sub(r"\n\[core\.segments\.r_c4\]\n(.+\n)+", "\n", text), r"\[core.segments\] names r_e2,"
                                                                               " r_f, r_l1, r_l2, r_s, not"),
    (lambda text: re.sub(r"\n\[core\.segments\.\w+\]\n(.+\n)+", "\n", text), r"\[core.segments\] names no resistor"),
], ids=["odd", "zero", "too many", "a real count", "a string count", "a connection unknown", "a number connection",
        "no length", "no connection", "a garbled length", "a garbled width", "a resistor missing", "none"])
def test_garbled_or_missing_segments_are_refused(tmp_path, change, says):
    refused(tmp_path, change(COMMITTED.read_text()), says)


def test_segments_whose_size_does_not_give_their_resistor_are_refused(tmp_path):
    # R_F halved without its segments: the drawn segments would still be the old R_F
    data = tomllib.loads(COMMITTED.read_text())
    r_f = data["core"]["r_f_ohm"]
    refused(tmp_path, with_value("core", "r_f_ohm", repr(r_f / 2)), r"\[core.segments.r_f\] l_um = .* um, but 2 series"
                                                                     " segments of .* ohm are each .* um long")
    report.read(written(tmp_path, with_resistor("r_f", r_f / 2)))
    # a segment one part in 10^5 off its length is read, two parts are not
    length = data["core"]["segments"]["r_f"]["l_um"]
    exact = report.segment_table(report.read(COMMITTED)[0].core, "r_f")["l_um"]
    report.read(written(tmp_path, with_value("core.segments.r_f", "l_um", repr(exact * (1 + 0.9e-5)))))
    refused(tmp_path, with_value("core.segments.r_f", "l_um", repr(exact * (1 + 2e-5))), "l_um = ")
    refused(tmp_path, with_value("core.segments.r_f", "l_um", repr(exact * (1 - 2e-5))), "l_um = ")
    refused(tmp_path, with_value("core.segments.r_f", "w_um", "1.5"), r"w_um = 1.5 um, but 2 series segments of a 3 um"
                                                                      " wide r_f are each 3 um wide")
    refused(tmp_path, with_value("core.segments.r_f", "connection", '"parallel"'), "w_um = 3 um, but 2 parallel"
                                                                                    " segments of a 3 um wide r_f are"
                                                                                    " each 1.5 um wide")
    assert length == pytest.approx(exact, rel=1e-5)


@pytest.mark.parametrize("change, says", [
    (lambda text: with_value("environment", "format", "1", text), "written for format 1"),
    (lambda text: with_value("environment", "format", "3", text), "written for format 3"),
    (lambda text: with_value("environment", "format", "true", text), "written for format true"),
    (lambda text: with_value("environment", "topology", '"cg-tia"', text), "topology cg-tia"),
    (lambda text: with_value("environment", "kit", "1", text), "kit 1 and"),
    (lambda text: with_value("core.widths_um", "r_f", None, text), r"\[core.widths_um\] names r_c4, r_e2, r_l1, r_l2, r_s,"),
    (lambda text: text.replace("[corrections.tt]", "[corrections.typical]"), r"\[corrections.typical\] is no corner"),
    (lambda text: with_value("corrections.tt", "i_tail", None, text).replace("[corrections.tt]\n", "[corrections.tt]\ni_tial = 1.0\n"),
     r"\[corrections.tt\] i_tial is none of i_ref1, i_tail, i_block, v_b3"),
    (lambda text: text.replace("[capacitors]", "[capacitors_drawn]").replace("[environment]", "capacitors = 5\n\n[environment]"),
     "capacitors is 5, not a table"),
], ids=["format 1", "format 3", "format true", "topology", "kit", "a width missing", "a corner unknown", "a correction unknown",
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
