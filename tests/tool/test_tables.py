import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from stagesizer import cli, kit, lookup, tables

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "tables"
BOLTZMANN, CHARGE = 1.380649e-23, 1.602176634e-19


def table(name, corner="tt"):
    return lookup.Table(tables.table_path(ROOT, name, corner))


def first_row(name, corner="tt", output=0.9):
    values = table(name, corner).values
    rows = values[np.isclose(values[:, 1], output)]
    return dict(zip(tables.device(name)["columns"], rows[np.argmin(rows[:, 0])]))


# the fifteen tables

@pytest.mark.parametrize("name", list(tables.DEVICES))
@pytest.mark.parametrize("corner", list(kit.CORNERS))
def test_every_table_is_committed_and_reads(name, corner):
    read = table(name, corner)
    assert (read.device, read.corner) == (name, corner)
    assert len(read.values) >= 50


def test_a_rebuilt_table_equals_the_committed_one(tmp_path):
    path = tables.table_path(tmp_path, "npn13G2", "tt")
    assert cli.main(["tables", "--device", "npn13G2", "--corner", "tt", "--root", str(tmp_path), "--workers", "2"]) == 0
    committed = tables.table_path(ROOT, "npn13G2", "tt").read_text()
    assert path.read_text() == committed


# hand calculations, one point each

def model_text():
    return (kit.models() / "sg13g2_hbt_mod.lib").read_text(errors="replace")


def test_npn_gm_is_ic_over_nf_vt_at_low_current():
    assert "+ nf = 1.018" in model_text()
    row = first_row("npn13G2")
    thermal_v = BOLTZMANN * (27 + 273.15) / CHARGE
    assert row["gm_s"] == pytest.approx(row["ic_a"] / (1.018 * thermal_v), rel=0.05)


def test_npn_cpi_at_low_current_from_cje_and_tf():
    text = model_text()
    for written in ("cje = '8.418E-15*(Nx*0.25)**0.975*vbic_cje'", "+ pe = 0.92", "+ me = 0.12",
                    "cbeo = '8.00E-16*(Nx*0.25)**0.975'", "tf = '2.08E-13*vbic_tf*((temper+273)/300)**0.7'"):
        assert written in text
    row = first_row("npn13G2")
    area = 0.25 ** 0.975
    depletion = 8.418e-15 * area / (1 - row["vbe_v"] / 0.92) ** 0.12
    overlap = 8.00e-16 * area
    diffusion = 2.08e-13 * (300 / 300) ** 0.7 * row["gm_s"]
    assert row["cpi_f"] == pytest.approx(depletion + overlap + diffusion, rel=0.10)


def test_npn_gamma_is_near_one_half_at_low_current():
    assert 0.45 < first_row("npn13G2")["gamma"] < 0.55


@pytest.mark.parametrize("name", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_mos_ft_from_the_tables_own_columns(name):
    values = table(name).values
    columns = tables.device(name)["columns"]
    gm, cgs, cgd, ft = (values[:, columns.index(column)] for column in ("gm_s", "cgs_f", "cgd_f", "ft_hz"))
    assert np.allclose(ft, gm / (2 * math.pi * (cgs + cgd)), rtol=1e-4)
    # a thick-oxide device of 1 um by 0.45 um has a gate of about 2 fF
    short = values[np.isclose(values[:, columns.index("l_m")], 0.45e-6)]
    assert 1e-15 < np.median(short[:, columns.index("cgs_f")] + short[:, columns.index("cgd_f")]) < 4e-15


def test_slow_corner_is_slower():
    fast, slow = table("npn13G2", "fast"), table("npn13G2", "slow")
    assert fast("ft_hz", 1e-3, 1.0) > slow("ft_hz", 1e-3, 1.0)


# lookup

def test_points_on_each_edge_pass_and_just_outside_fail():
    npn = table("npn13G2")
    rows = npn.values[np.isclose(npn.values[:, 1], 0.9)]
    low, high = rows[:, 0].min(), rows[:, 0].max()
    npn("gm_s", low, 0.9)
    npn("gm_s", high, 0.9)
    npn("gm_s", high * 0.5, 1.4)
    with pytest.raises(lookup.OutsideTable):
        npn("gm_s", low * 0.999, 0.9)
    with pytest.raises(lookup.OutsideTable):
        npn("gm_s", high * 1.001, 0.9)
    with pytest.raises(lookup.OutsideTable):
        npn("gm_s", 1e-4, 0.399)
    with pytest.raises(lookup.OutsideTable):
        npn("gm_s", 1e-4, 1.401)


def test_interpolation_lies_between_its_neighbours():
    npn = table("npn13G2")
    below, above = npn("gm_s", 1e-4, 0.4), npn("gm_s", 1e-4, 0.9)
    middle = npn("gm_s", 1e-4, 0.65)
    assert min(below, above) <= middle <= max(below, above)
    assert npn("ic_a", 2e-4, 0.9) == pytest.approx(2e-4, rel=1e-3)


def test_mos_lookup_needs_a_listed_length():
    nmos = table("sg13_hv_nmos")
    assert nmos.lengths() == pytest.approx([0.45e-6, 0.9e-6, 1.8e-6])
    nmos("gm_s", 1e-6, 1.25, 0.9e-6)
    with pytest.raises(lookup.OutsideTable, match="give one"):
        nmos("gm_s", 1e-6, 1.25)
    with pytest.raises(lookup.OutsideTable, match="not one of"):
        nmos("gm_s", 1e-6, 1.25, 0.6e-6)
    with pytest.raises(tables.TableError, match="no column"):
        nmos("beta", 1e-6, 1.25, 0.9e-6)


@pytest.mark.parametrize("case, says", [("truncated.csv", "row"), ("garbled.csv", "not a number"), ("no_kit.csv", "kit")])
def test_garbled_or_truncated_tables_fail(case, says):
    with pytest.raises(tables.TableError, match=says):
        lookup.Table(CASES / case)


def test_missing_table_fails_with_its_path(tmp_path):
    with pytest.raises(tables.TableError, match=str(tmp_path)):
        lookup.Table(tmp_path / "npn13G2_tt.csv")


# the worst corner

@pytest.mark.parametrize("values", [{"tt": 3.0, "slow": 1.0, "fast": 5.0}, {"fast": 5.0, "slow": 1.0, "tt": 3.0},
                                    {"slow": 1.0, "fast": 5.0, "tt": 3.0}])
def test_worst_corner_in_any_order(values):
    assert lookup.worst(values, "min") == ("slow", 1.0)
    assert lookup.worst(values, "max") == ("fast", 5.0)


def test_worst_of_nothing_or_of_a_bad_value_fails():
    with pytest.raises(ValueError):
        lookup.worst({}, "min")
    with pytest.raises(ValueError):
        lookup.worst({"tt": 1.0, "slow": math.nan}, "min")
    with pytest.raises(ValueError):
        lookup.worst({"tt": 1.0}, "least")


# the command line

@pytest.mark.parametrize("arguments, says", [
    (["tables", "--device", "npn13G3", "--corner", "tt"], "unknown device"),
    (["tables", "--device", "npn13G2", "--corner", "typical"], "unknown corner"),
    (["tables", "--device", "npn13G2", "--corner", "tt", "--kit", "nokit"], "nokit"),
    (["tables", "--device", "npn13G2"], "--corner"),
    (["tables", "--device", "npn13G2", "--corner", "tt", "--workers", "0"], "workers"),
    ([], "command"),
])
def test_bad_input_is_one_line_and_status_2(tmp_path, capsys, arguments, says):
    assert cli.main(arguments + ["--root", str(tmp_path)] if arguments else arguments) == 2
    error = capsys.readouterr().err
    assert says in error and error.count("\n") == 1
    assert not (tmp_path / "tables").exists()


def test_without_ngspice_nothing_written_is_touched(tmp_path, monkeypatch, capsys):
    path = tables.table_path(tmp_path, "npn13G2", "tt")
    path.parent.mkdir(parents=True)
    shutil.copy(tables.table_path(ROOT, "npn13G2", "tt"), path)
    before = path.read_text()
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cli.main(["tables", "--device", "npn13G2", "--corner", "tt", "--root", str(tmp_path)]) == 2
    assert "ngspice" in capsys.readouterr().err
    assert path.read_text() == before


# a second simulation: the models' own operating-point capacitances at one table point

OP_DECK = """operating-point capacitances at one point
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
Vg g 0 {vgs}
Vd d 0 {vds}
X1 d g 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
Vb b 0 {vbe}
Vc c 0 {vce}
X2 c b 0 0 npn13G2 Nx=1
.control
op
let cgd = @n.x1.nsg13_hv_nmos[cgdol] + @n.x1.nsg13_hv_nmos[cgd]
let cmu = @q.x2.qnpn13g2[cbc] + @q.x2.qnpn13g2[cbcx] + @q.x2.qnpn13g2[cbep]
let beta = @q.x2.qnpn13g2[beta]
let cgs = @n.x1.nsg13_hv_nmos[cgg] + @n.x1.nsg13_hv_nmos[cgsol] - @n.x1.nsg13_hv_nmos[cgd]
let gds = @n.x1.nsg13_hv_nmos[gds]
let ccs = @q.x2.qnpn13g2[cbcp]
echo "cgs = $&cgs"
echo "gds = $&gds"
echo "ccs = $&ccs"
echo "cgd = $&cgd"
echo "cmu = $&cmu"
echo "beta = $&beta"
.endc
.end
"""


def test_table_columns_against_the_models_operating_point(tmp_path):
    from stagesizer import spice
    nmos = table("sg13_hv_nmos").values
    columns = tables.device("sg13_hv_nmos")["columns"]
    short = nmos[np.isclose(nmos[:, columns.index("l_m")], 0.45e-6) & np.isclose(nmos[:, 1], 1.25)]
    mos = dict(zip(columns, short[len(short) // 2]))
    npn = first_row("npn13G2")
    text = OP_DECK.format(vgs=mos["vgs_v"], vds=mos["vds_v"], vbe=npn["vbe_v"], vce=npn["vce_v"])
    figures = spice.run(spice.Deck("op_capacitances", text), tmp_path).figures
    assert mos["cgd_f"] == pytest.approx(figures["cgd"], rel=0.05)
    assert npn["cmu_f"] == pytest.approx(figures["cmu"], rel=0.05)
    assert npn["beta"] == pytest.approx(figures["beta"], rel=0.05)
    assert mos["go_s"] == pytest.approx(figures["gds"], rel=0.05)
    # the terminal measurement also holds the subcircuits' own parasitics, which the model's figures lack
    assert mos["cgs_f"] == pytest.approx(figures["cgs"], rel=0.15)
    assert npn["ccs_f"] == pytest.approx(figures["ccs"], rel=0.15)
