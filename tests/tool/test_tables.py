import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from stagesizer import cli, kit, lookup, spice, tables
from stagesizer.units import thermal_voltage

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "tables"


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
    assert row["gm_s"] == pytest.approx(row["ic_a"] / (1.018 * thermal_voltage(27)), rel=0.05)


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


def test_every_row_has_a_positive_output_conductance():
    for name in tables.DEVICES:
        for corner in kit.CORNERS:
            read = table(name, corner)
            negative = read.values[read.column("go_s") <= 0]
            assert len(negative) == 0, f"{name} at {corner}: {len(negative)} rows with go_s <= 0"


@pytest.mark.parametrize("pair", [("slow", "lowr"), ("fast", "highr")])
def test_corners_that_differ_only_in_passives_share_their_device_rows(pair):
    for name in tables.DEVICES:
        first, second = (table(name, corner).values for corner in pair)
        assert np.array_equal(first, second), name


# a second simulation: y-parameters of one device at 1 GHz from its own bias, and f_T from h21 at 10 GHz,
# where f |h21| has flattened (f_beta is near 1 GHz at slow)

NPN_AC_DECK = """npn13G2 at {ic} A: y-parameters at 1 GHz and h21 at 10 GHz
{libraries}
.temp {temp}
* a base current sets the bias; a 1 F capacitor makes the base an AC short for the y-parameters
Ib 0 b dc {ib} ac 0
Cb b 0 1
Vbe_ac bb b dc 0 ac 0
Vce c 0 dc {vce} ac 0
X1 c bb 0 0 npn13G2 Nx=1
* the same bias with the base open to an AC current, for h21
Ib2 0 b2 dc {ib} ac 0
Vce2 c2 0 dc {vce} ac 0
X2 c2 b2 0 0 npn13G2 Nx=1
.control
op
let ic = abs(i(Vce))
echo "ic = $&ic"
alter Vbe_ac ac = 1
ac lin 1 1e9 1e9
let gm = real(-i(Vce))
let cin = -imag(i(Vbe_ac)) / (2 * pi * 1e9)
echo "gm = $&gm"
echo "cin = $&cin"
alter Vbe_ac ac = 0
alter Vce ac = 1
ac lin 1 1e9 1e9
let cmu = imag(i(Vbe_ac)) / (2 * pi * 1e9)
echo "cmu = $&cmu"
alter Vce ac = 0
alter Ib2 ac = 1
ac lin 1 10e9 10e9
let ft = 10e9 * abs(i(Vce2))
echo "ft = $&ft"
.endc
.end
"""


@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_npn_small_signal_columns_against_an_ac_run_at_1_ghz(tmp_path, corner):
    npn = table("npn13G2", corner)
    settings = kit.corner(corner)
    libraries = "\n".join(line for line in kit.corner_libraries(corner) if "HBT" in line)
    vce = 0.9
    base = 1e-3 / npn("beta", 1e-3, vce)
    text = NPN_AC_DECK.format(ic=1e-3, libraries=libraries, temp=settings["temp"], ib=base, vce=vce)
    figures = spice.run(spice.Deck(f"npn_ac_{corner}", text), tmp_path).figures
    current = figures["ic"]
    assert 0.9e-3 < current < 1.1e-3
    cmu = npn("cmu_f", current, vce)
    assert npn("gm_s", current, vce) == pytest.approx(figures["gm"], rel=0.03)
    assert cmu == pytest.approx(figures["cmu"], rel=0.03)
    assert npn("cpi_f", current, vce) == pytest.approx(figures["cin"] - figures["cmu"], rel=0.03)
    assert npn("ft_hz", current, vce) == pytest.approx(figures["ft"], rel=0.03)


MOS_AC_DECK = """{name} W = 1 um, L = 0.45 um at {vgs} V: f_T from h21 at a tenth of the table's f_T
{libraries}
.temp 27
Vg g 0 dc {vgs}
Ig 0 g dc 0 ac 1
Vd d 0 dc {vds}
X1 d g 0 0 {name} w=1u l=0.45u ng=1
.control
op
ac lin 1 {f} {f}
let ft = {f} * abs(i(Vd) / 1)
echo "ft = $&ft"
.endc
.end
"""


@pytest.mark.parametrize("name", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_mos_ft_against_h21_of_a_second_simulation(tmp_path, name):
    read = table(name)
    sign = -1 if name == "sg13_hv_pmos" else 1
    rows = read.values[np.isclose(read.column("l_m"), 0.45e-6) & np.isclose(read.column("vds_v"), 1.25)]
    row = dict(zip(read.columns, rows[len(rows) // 2]))
    # Vg is an AC short, so the gate is driven through a large resistor in the source's place
    text = MOS_AC_DECK.format(name=name, vgs=sign * row["vgs_v"], vds=sign * row["vds_v"],
                              libraries=kit.corner_libraries("tt")[0], f=row["ft_hz"] / 10)
    text = text.replace("Vg g 0 dc", "Vg gg 0 dc").replace("Ig 0 g dc 0 ac 1", "Rg gg g 1e12\nIg 0 g dc 0 ac 1")
    figures = spice.run(spice.Deck(f"{name}_ft", text), tmp_path).figures
    assert row["ft_hz"] == pytest.approx(figures["ft"], rel=0.03)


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


def damaged(tmp_path, change):
    """A copy of the committed npn13G2 table at tt with one change to its lines."""
    lines = tables.table_path(ROOT, "npn13G2", "tt").read_text().splitlines()
    path = tmp_path / "npn13G2_tt.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def data_start(lines):
    return next(index for index, line in enumerate(lines) if line.startswith("ic_a")) + 1


def cut_at_a_row_boundary(lines):
    return lines[:data_start(lines) + 30]


def one_current_a_thousand_times(lines):
    start = data_start(lines)
    row = start + 20
    cells = lines[row].split(",")
    cells[0] = f"{float(cells[0]) * 1000:.6g}"
    return lines[:row] + [",".join(cells)] + lines[row + 1:]


def one_current_negative(lines):
    start = data_start(lines)
    return lines[:start + 5] + ["-" + lines[start + 5]] + lines[start + 6:]


def no_rows_at_0v9(lines):
    kept = [line for line in lines if not (line[:1].isdigit() and line.split(",")[1] == "0.9")]
    return [f"# rows: {len(kept) - data_start(kept)}" if line.startswith("# rows:") else line for line in kept]


def corner_typical(lines):
    return ["# corner: typical" if line.startswith("# corner:") else line for line in lines]


@pytest.mark.parametrize("change, says", [
    (cut_at_a_row_boundary, "header says"),
    (one_current_a_thousand_times, "outside the built range 1 uA to 3 mA"),
    (one_current_negative, "outside the built range"),
    (no_rows_at_0v9, "output voltages 400 mV, 1.4 V, not the built 400 mV, 900 mV, 1.4 V"),
    (corner_typical, "unknown corner 'typical'"),
], ids=lambda value: getattr(value, "__name__", ""))
def test_a_damaged_table_is_refused_in_one_line_naming_it(tmp_path, change, says):
    path = damaged(tmp_path, change)
    with pytest.raises(tables.TableError) as caught:
        lookup.Table(path)
    message = str(caught.value)
    assert message.startswith(str(path)) and says in message
    assert "\n" not in message and "np.float64" not in message


def test_the_undamaged_copy_reads(tmp_path):
    path = damaged(tmp_path, lambda lines: lines)
    assert path.read_text() == tables.table_path(ROOT, "npn13G2", "tt").read_text()
    committed = table("npn13G2")
    read = lookup.Table(path)
    assert (read.device, read.corner) == ("npn13G2", "tt")
    assert read.values.shape == committed.values.shape and np.array_equal(read.values, committed.values)
    assert read("gm_s", 1e-4, 0.9) == committed("gm_s", 1e-4, 0.9)


def test_outside_messages_give_units():
    npn = table("npn13G2")
    with pytest.raises(lookup.OutsideTable) as caught:
        npn("gm_s", 10e-3, 0.9)
    assert "10 mA is outside" in str(caught.value) and "np.float64" not in str(caught.value)
    with pytest.raises(lookup.OutsideTable, match="1.5 V is outside 400 mV to 1.4 V"):
        npn("gm_s", 1e-3, 1.5)


def test_missing_table_fails_with_its_path(tmp_path):
    with pytest.raises(tables.TableError, match=str(tmp_path)):
        lookup.Table(tmp_path / "npn13G2_tt.csv")


# the worst corner

@pytest.mark.parametrize("values", [{"tt": 3.0, "slow": 1.0, "fast": 5.0}, {"fast": 5.0, "slow": 1.0, "tt": 3.0},
                                    {"slow": 1.0, "fast": 5.0, "tt": 3.0}])
def test_worst_corner_in_any_order(values):
    assert lookup.worst(values, "min") == ("slow", 1.0)
    assert lookup.worst(values, "max") == ("fast", 5.0)


@pytest.mark.parametrize("values", [{"fast": 1.0, "tt": 3.0, "slow": 1.0}, {"slow": 1.0, "tt": 3.0, "fast": 1.0}])
def test_a_tie_goes_to_the_corner_listed_first_in_either_order(values):
    assert lookup.worst(values, "min") == ("slow", 1.0)
    tied = {name: 2.0 for name in reversed(list(kit.CORNERS))}
    assert lookup.worst(tied, "max") == ("tt", 2.0)
    assert lookup.worst({"zeta": 1.0, "alpha": 1.0}, "min") == ("alpha", 1.0)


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
    (["tables", "--device", "npn13G2", "--corner", "tt", "--workers", "-1"], "at least 1, not -1"),
    (["tables", "--device", "npn13G2", "--corner", "tt", "--workers", "x"], "'x' is not a whole number"),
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


def test_a_root_that_does_not_exist_is_refused(tmp_path, capsys):
    missing = tmp_path / "no_such_project"
    assert cli.main(["tables", "--device", "npn13G2", "--corner", "tt", "--root", str(missing)]) == 2
    error = capsys.readouterr().err
    assert "no project folder" in error and error.count("\n") == 1
    assert not missing.exists()


def test_a_table_folder_that_cannot_be_made_is_refused(tmp_path, capsys):
    (tmp_path / "tables").write_text("a file where the folder should be\n")
    assert cli.main(["tables", "--device", "npn13G2", "--corner", "tt", "--root", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert "cannot write tables under" in error and error.count("\n") == 1


def test_a_table_that_cannot_be_written_is_refused_and_the_old_one_kept(tmp_path, monkeypatch, capsys):
    path = tables.table_path(tmp_path, "npn13G2", "tt")
    path.parent.mkdir(parents=True)
    shutil.copy(tables.table_path(ROOT, "npn13G2", "tt"), path)
    before = path.read_text()

    def read_only(*arguments, **options):
        raise PermissionError(13, "Permission denied")
    monkeypatch.setattr(tables.os, "replace", read_only)
    assert cli.main(["tables", "--device", "npn13G2", "--corner", "tt", "--root", str(tmp_path), "--workers", "2"]) == 2
    error = capsys.readouterr().err
    assert "Permission denied" in error and error.count("\n") == 1
    assert path.read_text() == before


def test_tables_help_lists_devices_corners_and_defaults(capsys):
    with pytest.raises(SystemExit):
        cli.parser().parse_args(["tables", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    for word in [*tables.DEVICES, *kit.CORNERS, "default: ihp-sg13g2", "default: ."]:
        assert word in text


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
