"""tia_bias drawn from its netlist: a size changed in the sizes reaches the GDS, and netlists it cannot draw fail."""

import dataclasses
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from layout import current_table, route, tech, tia_bias
from stagesizer import apply, dc
from stagesizer.cli import _sizes

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "spice" / "tia_bias.spice"
RUNNER = """
import sys
sys.path.insert(0, {root!r})
from layout import tia_bias
layout, cell = tia_bias.build(tia_bias.read({netlist!r}))
layout.write({gds!r})
"""
# the layouts read are kept, because a cell dies with its layout
LAYOUTS = []


def committed_netlist():
    assert NETLIST.is_file(), f"{NETLIST} is missing: make {NETLIST.relative_to(ROOT)}"
    return NETLIST.read_text()


def drawn(netlist_path, folder):
    """The GDS that layout/tia_bias.py draws from a netlist, under klayout with the kit's PCells."""
    script = folder / "draw.py"
    gds = folder / "tia_bias.gds"
    script.write_text(RUNNER.format(root=str(ROOT), netlist=str(netlist_path), gds=str(gds)))
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    done = subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0 and gds.is_file(), done.stdout + done.stderr
    layout = db.Layout()
    layout.read(str(gds))
    LAYOUTS.append(layout)
    return layout.top_cell()


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.layer(name)))).merged()


def netlisted(design, folder):
    """tia_bias.sch drawn for a design by stagesizer apply, netlisted by xschem as the Makefile does."""
    schematic = folder / "tia_bias.sch"
    schematic.write_text(apply.bias_text(design, (ROOT / "xschem" / "tia_bias.sch").read_text(), "a test"))
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "--tcl",
                           "set undo_type memory; set top_is_subckt 1", "-o", str(folder), "-N", "tia_bias.spice",
                           str(schematic)], cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          timeout=120)
    netlist = folder / "tia_bias.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout + done.stderr
    return netlist


def test_a_size_changed_in_the_sizes_is_drawn(tmp_path):
    design, _ = _sizes(str(ROOT / "designs" / "tia_pair" / "sizes.toml"))
    # 10 % more I_B1 and 60 mV more V_B3 than the committed sizes
    changed = dataclasses.replace(design, i_ref1_a=design.i_ref1_a * 1.1, v_b3_v=design.v_b3_v + 0.06)
    before = apply.mirror_fingers(design.i_ref1_a)
    after = apply.mirror_fingers(changed.i_ref1_a)
    assert after["fingers"] != before["fingers"]
    r_b3_ohm = changed.v_b3_v / apply.V_B3_CURRENT_A / apply.RB3_SEGMENTS
    segment_nm = round(apply.drawn_um(dc.rppd_length_um(r_b3_ohm, apply.V_B3_WIDTH_UM)) * 1000)

    cell = drawn(netlisted(changed, tmp_path), tmp_path)

    bodies = [polygon.bbox() for polygon in region(cell, "PolyRes").each()]
    assert sum(1 for body in bodies if body.height() == segment_nm) == apply.RB3_SEGMENTS
    finger_nm = round(after["finger_um"] * 1000)
    channels = region(cell, "GatPoly") & region(cell, "Activ")
    # MPB1's units are the only gates of that width at L = 2 um
    found = sum(1 for polygon in channels.each() if polygon.bbox().height() == finger_nm
                and polygon.bbox().width() == 2000)
    assert found == after["fingers"]


def test_the_committed_netlist_is_drawn_with_its_ports_ring_and_every_device(tmp_path):
    devices = tia_bias.read_netlist(committed_netlist())
    cell = drawn(NETLIST, tmp_path)
    labels = {shape.text.string for shape in cell.shapes(cell.layout().layer(*tech.layer("Metal4.pin"))).each()
              if shape.is_text()}
    assert labels == set(tia_bias.PORTS)
    counts = {model: sum(1 for device in devices.values() if device.model == model) for model in ("rppd", "cap_cmim")}
    assert region(cell, "PolyRes").count() == counts["rppd"]
    assert region(cell, "MIM").count() == counts["cap_cmim"]
    # the ring is the one Activ shape that encloses every other
    outer = max((polygon for polygon in region(cell, "Activ").each()), key=lambda polygon: polygon.bbox().area())
    assert outer.holes() == 1 and outer.bbox() == region(cell, "Activ").bbox()


# netlists that cannot be drawn

def test_a_netlist_without_the_subcircuit_fails():
    with pytest.raises(tia_bias.LayoutError, match="no subcircuit tia_bias"):
        tia_bias.read_netlist(".subckt other A B\n.ends\n")


def test_wrong_ports_fail():
    text = committed_netlist().replace(".subckt tia_bias VDD VSS VB1 VB3 VTG", ".subckt tia_bias VDD VSS VB1 VTG")
    with pytest.raises(tia_bias.LayoutError, match="ports"):
        tia_bias.read_netlist(text)


def test_a_garbled_device_line_fails():
    text = committed_netlist().replace("XMNTG VTG VTG VSS VSS sg13_hv_nmos", "XMNTG VTG VTG VSS sg13_hv_nmos")
    with pytest.raises(tia_bias.LayoutError, match="cannot draw XMNTG"):
        tia_bias.read_netlist(text)


def test_a_multiplied_instance_fails():
    text = committed_netlist().replace("XRBZ BG BZ VSS rppd w=1e-6 l=50e-6 m=1", "XRBZ BG BZ VSS rppd w=1e-6 l=50e-6 m=2")
    with pytest.raises(tia_bias.LayoutError, match="m=2"):
        tia_bias.read_netlist(text)


def test_a_device_the_floorplan_does_not_place_fails():
    text = committed_netlist().replace(".ends", "XMNEW VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1\n.ends", 1)
    with pytest.raises(tia_bias.LayoutError, match="does not place MNEW"):
        tia_bias.floorplan(tia_bias.read_netlist(text))


def test_a_missing_device_fails():
    text = "\n".join(line for line in committed_netlist().splitlines() if not line.startswith("XRCP "))
    with pytest.raises(tia_bias.LayoutError, match="no RCP"):
        tia_bias.floorplan(tia_bias.read_netlist(text))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(tia_bias.LayoutError, match="make"):
        tia_bias.read(tmp_path / "tia_bias.spice")


# matched rows

def centroid(row, members):
    return sum(index for index, name in enumerate(row) if name in members) / len(members)


@pytest.mark.parametrize("counts", [(18, 33), (33, 18), (4, 4), (1, 8), (8, 1)])
def test_a_symmetric_row_puts_every_centroid_at_its_centre(counts):
    groups = {f"D{index}": [f"D{index}_{unit}" for unit in range(count)] for index, count in enumerate(counts)}
    row = tia_bias.symmetric(groups)
    assert sorted(row) == sorted(name for members in groups.values() for name in members)
    middle = (len(row) - 1) / 2
    for members in groups.values():
        assert centroid(row, members) == pytest.approx(middle)


def test_two_odd_counts_have_no_symmetric_row():
    with pytest.raises(tia_bias.LayoutError, match="odd"):
        tia_bias.symmetric({"A": ["A_1"], "B": ["B_1", "B_2", "B_3"]})


def test_the_committed_rows_end_in_dummies_around_the_matched_units():
    strips, _ = tia_bias.floorplan(tia_bias.read_netlist(committed_netlist()))
    by_first = {strip.names[0]: strip.names for strip in strips}
    for first, last in (("RCD_1", "RCD_2"), ("MPED_1", "MPED_2")):
        names = next(names for names in by_first.values() if first in names)
        matched = names[names.index(first) + 1:names.index(last)]
        assert matched and not any(name.endswith(("D_1", "D_2")) for name in matched)
    folds = {}
    for strip in strips:
        if strip.fold:
            part = strip.names[:strip.lead]
            folds.setdefault(strip.fold, []).append(part)
            assert re.fullmatch(r"(QD|MPGD|MPFD)_\d+", part[0]) and re.fullmatch(r"(QD|MPGD|MPFD)_\d+", part[-1])
            assert not any(re.fullmatch(r"(QD|MPGD|MPFD)_\d+", name) for name in part[1:-1])
    assert sorted(folds) == ["pg", "pgf", "ptat"]


def positions(parts):
    """(x, y) of every unit of parts stacked as strips, each part centred on the widest."""
    widest = max(len(part) for part in parts)
    return {name: ((widest - len(part)) / 2 + index, row) for row, part in enumerate(parts)
            for index, name in enumerate(part)}


@pytest.mark.parametrize("fold", ["ptat", "pg", "pgf"])
def test_every_folded_device_keeps_its_centroid_at_the_centre(fold):
    devices = tia_bias.read_netlist(committed_netlist())
    strips, _ = tia_bias.floorplan(devices)
    parts = [strip.names[1:strip.lead - 1] for strip in strips if strip.fold == fold]
    assert len(parts) > 1
    found = positions(parts)
    centre = (sum(x for x, _ in found.values()) / len(found), (len(parts) - 1) / 2)
    for device in {re.sub(r"(_\d+|\d+)$", "", name) for name in found}:
        members = [found[name] for name in found if re.sub(r"(_\d+|\d+)$", "", name) == device]
        assert sum(x for x, _ in members) / len(members) == pytest.approx(centre[0]), device
        assert sum(y for _, y in members) / len(members) == pytest.approx(centre[1]), device


@pytest.mark.parametrize("count, parts, sizes", [(19, 3, [6, 7, 6]), (51, 5, [10, 10, 11, 10, 10]), (9, 3, [3, 3, 3]),
                                                 (11, 3, [4, 3, 4]), (20, 2, [10, 10]), (9, 1, [9])])
def test_a_fold_reads_the_same_from_both_ends(count, parts, sizes):
    assert tia_bias.part_sizes(count, parts) == sizes


@pytest.mark.parametrize("count, parts", [(19, 2), (3, 4), (5, 0)])
def test_a_fold_without_a_symmetric_split_fails(count, parts):
    with pytest.raises(tia_bias.LayoutError):
        tia_bias.part_sizes(count, parts)


@pytest.mark.parametrize("dummies", [[], ["D_1"], ["D_1", "D_2", "D_3"]])
def test_a_fold_needs_its_dummies_in_pairs(dummies):
    with pytest.raises(tia_bias.LayoutError, match="dummies"):
        tia_bias.folded(["A_1", "B_1", "A_2"], dummies)


def test_a_folded_part_is_placed_between_its_own_pair_of_dummies():
    row = [f"U_{index}" for index in range(1, 8)]
    assert tia_bias.folded(row, ["D_1", "D_2", "D_3", "D_4", "D_5", "D_6"]) == [
        ["D_1", "U_1", "U_2", "D_2"], ["D_3", "U_3", "U_4", "U_5", "D_4"], ["D_5", "U_6", "U_7", "D_6"]]


# strips, MIMs and the current table

def test_only_abutting_mos_strips_of_one_body_share_their_implants():
    devices = tia_bias.read_netlist(committed_netlist())

    def strip(*names):
        return tia_bias.Strip("mos", list(names))
    assert tia_bias.strip_gap(devices, strip("MPCM_1"), strip("MPB1_1")) == 0
    assert tia_bias.strip_gap(devices, strip("MNEA"), strip("MNTG")) == tia_bias.NMOS_GAP
    assert tia_bias.strip_gap(devices, strip("MNEA"), strip("MPCM_1")) == tia_bias.ROW_GAP
    assert tia_bias.strip_gap(devices, strip("MPCM_1"), strip("MNEA")) == tia_bias.ROW_GAP
    assert tia_bias.strip_gap(devices, tia_bias.Strip("npn", ["QCA"]), tia_bias.Strip("npn", ["QB1"])) == tia_bias.ROW_GAP
    assert tia_bias.strip_gap(devices, strip("MPCM_1"), None) == tia_bias.ROW_GAP


def test_a_mim_one_grid_step_too_wide_for_its_shelf_starts_the_next():
    fits = tia_bias.mim_slots([(20000, 10000), (20000, 5000)], 42000)
    assert fits == [(0, 0), (22000, 0)]
    over = tia_bias.mim_slots([(20000, 10000), (20005, 5000)], 42000)
    assert over == [(0, 0), (0, 10000 + tia_bias.MIM_GAP_Y)]
    # the next shelf stands on the taller of the two, whichever comes first
    assert tia_bias.mim_slots([(20000, 5000), (20000, 10000), (30000, 1000)], 42000)[2] == (0, 10000 + tia_bias.MIM_GAP_Y)
    assert tia_bias.mim_slots([(20000, 10000), (20000, 5000), (30000, 1000)], 42000)[2] == (0, 10000 + tia_bias.MIM_GAP_Y)


def test_a_current_table_without_a_net_of_the_block_fails(tmp_path):
    devices = tia_bias.read_netlist(committed_netlist())
    nets = {net for device in devices.values() for net in device.nets.values()}
    text = tia_bias.TABLE.read_text()
    assert '"tia_bias:net.VB1"' in text
    table = tmp_path / "currents.toml"
    table.write_text("\n".join(line for line in text.splitlines() if not line.startswith('"tia_bias:net.VB1"')) + "\n")
    cell = db.Layout().create_cell("T")
    with pytest.raises(route.RouteError, match="VB1"):
        tia_bias.current_router(cell, nets, table)
    tia_bias.current_router(cell, nets, tia_bias.TABLE)


def test_a_garbled_current_table_fails(tmp_path):
    table = tmp_path / "currents.toml"
    table.write_text("[current\n")
    with pytest.raises(current_table.TableError):
        tia_bias.current_router(db.Layout().create_cell("T"), {"VDD"}, table)
