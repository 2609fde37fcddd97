import shutil
from pathlib import Path

import pytest

from stagesizer import cli, loop, tables

ROOT = Path(__file__).resolve().parents[2]
SIZE = ["size", "cb-tia", "--cpd", "0.3p", "--rate", "5G", "--tables-only"]


@pytest.fixture
def written(tmp_path):
    """An output folder that already holds sizes, which a failed run must leave as they were."""
    folder = tmp_path / "design"
    folder.mkdir()
    (folder / "sizes.toml").write_text("# earlier sizes\n")
    (folder / "sizes.md").write_text("earlier\n")
    return folder


def untouched(folder):
    return (folder / "sizes.toml").read_text() == "# earlier sizes\n" and (folder / "sizes.md").read_text() == "earlier\n"


def one_line(capsys, says):
    error = capsys.readouterr().err
    assert says in error and error.count("\n") == 1, error


@pytest.mark.parametrize("arguments, says", [
    (["size", "cb-tia", "--cpd", "0.3", "--rate", "5G"], "--cpd 0.3 is 300 mF; give one from 10 fF to 10 pF"),
    (["size", "cb-tia", "--cpd", "three", "--rate", "5G"], "cannot read 'three'"),
    (["size", "cb-tia", "--cpd=-0.3p", "--rate", "5G"], "must be positive"),
    (["size", "cb-tia", "--cpd", "0.3p", "--rate", "0"], "must be positive"),
    (["size", "cb-tia", "--cpd", "0.3p", "--rate", "5 GHz"], "is not in b/s"),
    (["size", "nokit-tia", "--cpd", "0.3p", "--rate", "5G"], "unknown topology"),
])
def test_bad_input_is_one_line_and_touches_nothing(capsys, written, arguments, says):
    assert cli.main(arguments + ["-o", str(written)]) == 2
    one_line(capsys, says)
    assert untouched(written)


def test_a_garbled_table_is_refused(tmp_path, capsys, written):
    shutil.copytree(ROOT / "tables", tmp_path / "tables")
    path = tables.table_path(tmp_path, "npn13G2", "slow")
    path.write_text(path.read_text().replace("ic_a,vce_v", "ic_a,vce"))
    assert cli.main(SIZE + ["--root", str(tmp_path), "-o", str(written)]) == 2
    one_line(capsys, "npn13G2_slow.csv: columns")
    assert untouched(written)


def test_a_missing_table_is_refused(tmp_path, capsys, written):
    shutil.copytree(ROOT / "tables", tmp_path / "tables")
    tables.table_path(tmp_path, "sg13_hv_nmos", "hot_hv").unlink()
    assert cli.main(SIZE + ["--root", str(tmp_path), "-o", str(written)]) == 2
    one_line(capsys, "no table at")
    assert untouched(written)


def test_without_ngspice_nothing_is_touched(tmp_path, capsys, monkeypatch, written):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cli.main(SIZE + ["-o", str(written)]) == 2
    one_line(capsys, "ngspice is not installed")
    assert untouched(written)


def test_no_convergence_is_one_line_and_touches_nothing(capsys, monkeypatch, written):
    monkeypatch.setattr(loop, "ITERATIONS", 2)
    assert cli.main(SIZE + ["-o", str(written)]) == 2
    one_line(capsys, "no convergence in 2 iterations")
    assert untouched(written)


def test_an_output_that_is_a_file_is_refused(tmp_path, capsys):
    (tmp_path / "design").write_text("")
    assert cli.main(SIZE + ["-o", str(tmp_path / "design")]) == 2
    one_line(capsys, "is not a folder")


@pytest.mark.parametrize("command", ["predict", "verify", "apply"])
def test_a_missing_or_garbled_sizes_file_is_refused(tmp_path, capsys, command):
    assert cli.main([command, str(tmp_path / "sizes.toml")]) == 2
    one_line(capsys, "cannot read")
    (tmp_path / "sizes.toml").write_text("n1 = = 4\n")
    assert cli.main([command, str(tmp_path / "sizes.toml")]) == 2
    one_line(capsys, "not TOML")
