import tomllib
from pathlib import Path

import pytest

from stagesizer import report
from stagesizer.topologies import cb_tia
from tests.topology.test_cb_tia import study_design


@pytest.fixture(scope="module")
def sized():
    design = study_design()
    check = cb_tia.check(design, cb_tia.Targets())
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
