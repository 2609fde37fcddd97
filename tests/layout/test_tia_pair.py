"""tia_pair drawn from its netlists: every device in its matched array, the ports labelled, a lost replica unit
drawn as a dummy, and netlists it cannot draw refused."""

import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from layout import arrays, cells, check_current, tech, tia_pair

ROOT = Path(__file__).resolve().parents[2]
BUILT = ROOT / "build" / "gds" / "tia_pair.gds"
RUNNER = """
import sys
sys.path.insert(0, {root!r})
from layout import arrays, tia_pair
texts = [open(path).read() for path in {paths!r}]
layout, cell, units, record = tia_pair.build(*texts)
layout.write({gds!r})
arrays.write_map({map!r}, cell.name, units, apart=["tia_bias"])
"""
LAYOUTS = []


def netlists():
    paths = [*tia_pair.NETLISTS.values(), tia_pair.BIAS_NETLIST]
    for path in paths:
        assert path.is_file(), f"{path} is missing: make {path.relative_to(ROOT)}"
    return [path.read_text() for path in paths]


def drawn(texts, folder):
    """The GDS and map that layout/tia_pair.py draws from the three netlists, under klayout with the kit's PCells."""
    paths = []
    for name, text in zip(("tia_core", "tia_replica", "tia_bias"), texts):
        paths.append(str(folder / f"{name}.spice"))
        Path(paths[-1]).write_text(text)
    gds, placement = folder / "tia_pair.gds", folder / "tia_pair.map.json"
    script = folder / "draw.py"
    script.write_text(RUNNER.format(root=str(ROOT), paths=paths, gds=str(gds), map=str(placement)))
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    done = subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=600)
    return done, gds, placement


def labels(path):
    layout = db.Layout()
    layout.read(str(path))
    LAYOUTS.append(layout)
    top = layout.top_cell()
    found = {}
    for metal in ("Metal4", "Metal5"):
        for shape in top.shapes(layout.layer(*tech.layer(f"{metal}.pin"))).each():
            if shape.is_text():
                found[shape.text.string] = metal
    return top, found


# the pair as make gds built it

def test_the_built_pair_labels_its_five_ports_in_the_top_cell():
    assert BUILT.is_file(), "make gds writes build/gds/tia_pair.gds"
    top, found = labels(BUILT)
    assert top.name == "tia_pair"
    assert sorted(found) == sorted(tia_pair.PORTS)


def test_the_built_map_holds_every_unit_of_both_tias_with_a_dummy_at_each_row_end():
    units = arrays.read_map(BUILT.with_suffix(".map.json"))
    groups = {}
    for unit in units:
        groups.setdefault(unit["group"], []).append(unit)
    assert sorted(groups) == sorted(tia_pair.NPN + tia_pair.RESISTORS)
    texts = netlists()
    devices = tia_pair.read_tias({"A": texts[0], "B": texts[1]})
    for name, members in groups.items():
        for side in "AB":
            drawn_units = [unit for unit in members if unit["side"] == side]
            in_netlist = [device for device in devices[side] if re.fullmatch(rf"{name}_\d+", device)]
            assert len(drawn_units) == len(in_netlist), (name, side)
        for row in {unit["row"] for unit in members}:
            ends = sorted((unit for unit in members if unit["row"] == row), key=lambda unit: unit["column"])
            assert ends[0]["side"] == ends[-1]["side"] == "dummy", (name, row)


def test_the_signal_tia_and_the_replica_keep_their_own_nets():
    units = arrays.read_map(BUILT.with_suffix(".map.json"))
    for unit in units:
        nets = set(unit["nets"].values()) - set(tia_pair.SHARED)
        if unit["side"] == "A":
            assert not any(net.startswith("ref_") or net == "OUTREF" for net in nets), unit["name"]
        elif unit["side"] == "B":
            assert all(net.startswith("ref_") or net == "OUTREF" for net in nets), unit["name"]
        else:
            assert set(unit["nets"].values()) == {"VSS"}, unit["name"]


def test_the_built_pair_is_within_the_current_density_limits():
    assert check_current.check_built(BUILT) == []


# the replica's fault: a lost unit becomes a dummy and nothing else moves

@pytest.fixture(scope="module")
def short_replica(tmp_path_factory):
    texts = netlists()
    replica = texts[1]
    last = max(re.findall(r"^XQ1_(\d+) ", replica, re.M), key=int)
    faulted = re.sub(rf"^(XQ1_{last}) \S+ \S+ \S+ \S+ ", r"\1 VSS VSS VSS VSS ", replica, flags=re.M)
    assert faulted != replica
    return drawn([texts[0], faulted, texts[2]], tmp_path_factory.mktemp("short"))


def test_a_replica_unit_on_vss_is_drawn_as_a_dummy_in_its_place(short_replica):
    done, gds, placement = short_replica
    assert done.returncode == 0, done.stdout + done.stderr
    built = {unit["name"]: unit for unit in arrays.read_map(BUILT.with_suffix(".map.json"))}
    short = {unit["name"]: unit for unit in arrays.read_map(placement)}
    assert sorted(built) != sorted(short) or any(built[name]["side"] != short[name]["side"] for name in built)
    q1 = [unit for unit in short.values() if unit["group"] == "Q1"]
    built_q1 = [unit for unit in built.values() if unit["group"] == "Q1"]
    count = {side: sum(unit["side"] == side for unit in q1) for side in ("A", "B", "dummy")}
    before = {side: sum(unit["side"] == side for unit in built_q1) for side in ("A", "B", "dummy")}
    assert count == {"A": before["A"], "B": before["B"] - 1, "dummy": before["dummy"] + 1}
    # every unit stands where it stood
    assert sorted((unit["x_nm"], unit["y_nm"]) for unit in q1) == sorted((unit["x_nm"], unit["y_nm"]) for unit in built_q1)


# netlists that cannot be drawn

def test_a_netlist_without_the_replica_fails():
    texts = netlists()
    with pytest.raises(tia_pair.LayoutError, match="no subcircuit tia_replica"):
        tia_pair.read_tias({"A": texts[0], "B": texts[0]})


R_F = cells.sizes()["core"]["segments"]["r_f"]


@pytest.mark.parametrize("pattern, replacement, check, says", [
    (r"^(XR_F_0 .* l=)(\S+)", r"\g<1>13.000e-6", lambda d: tia_pair.resistor_chain(d, "R_F", R_F), "R_F_0 is 3.0 by 13.0 um"),
    (r"^(XR_F_1) r_f_link1 ", r"\1 elsewhere ", lambda d: tia_pair.resistor_chain(d, "R_F", R_F), "not in series"),
    (r"^(XQ2_0) c2 ", r"\1 y ", lambda d: tia_pair.working_units(d, "Q2"), "not on the same nets"),
    (r"^(XQ3_\d+) \S+ \S+ \S+ \S+ ", r"\1 VSS VSS VSS VSS ", lambda d: tia_pair.working_units(d, "Q3"), "every unit of Q3"),
])
def test_a_signal_tia_the_pair_cannot_draw_fails(pattern, replacement, check, says):
    """A segment off the sizes, a broken series chain, units of one device on different nets, a device with every
    unit on VSS."""
    texts = netlists()
    core = re.sub(pattern, replacement, texts[0], flags=re.M)
    assert core != texts[0]
    devices = tia_pair.read_tias({"A": core, "B": texts[1]})
    with pytest.raises(tia_pair.LayoutError, match=says):
        check(devices["A"])


def test_a_device_the_floorplan_does_not_draw_fails(tmp_path):
    texts = netlists()
    core = texts[0].replace(".ends", "XEXTRA x VSS VSS rppd w=1e-6 l=10e-6 m=1 b=0\n.ends", 1)
    done, _, _ = drawn([core, texts[1], texts[2]], tmp_path)
    assert done.returncode != 0 and "does not draw EXTRA" in done.stdout + done.stderr


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(tia_pair.LayoutError, match="cannot read"):
        tia_pair.read(tmp_path / "tia_core.spice")
