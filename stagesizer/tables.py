"""Device tables: one unit device swept over current density at a few output voltages.

A first ngspice run sweeps the controlling voltage of an npn13G2 with Nx = 1,
or of an hv MOS with W = 1 um at each listed length, and finds the bias of
every target current. Each bias point then gets a run of its own: an operating
point with self-heating on (the DC columns), two AC runs at 1 GHz that drive
the input and then the output terminal (the small-signal conductances and the
terminal capacitances), and a .noise run at 1 GHz with the output held through
a noiseless 1 ohm, which gives the collector or channel noise generator at the
terminal. gamma is that noise over 4kT g_m. The small-signal runs sit far above
the pole of the npn13G2 model's thermal network (near 14 MHz), where the
device's temperature no longer follows the signal, as in the block at GHz.
The noiseless 1 ohm stays in series with the output during both AC runs as
well, and the tables carry what it moves: at 0.71 mA, 0.9 V and tt the input
capacitance reads 0.32 % and g_o 0.06 % above a deck with the output shorted.
"""

import csv
import io
import math
import os
from pathlib import Path

import numpy as np

from stagesizer import kit, spice, units
from stagesizer.units import BOLTZMANN, ZERO_CELSIUS

AC_HZ = 1e9
NOISE_HZ = 1e9
POINTS = 25
# a bias point lands on its target current within the sweep's interpolation
CURRENT_TOLERANCE = 0.05

MOS = {
    "columns": ["id_a", "vds_v", "vgs_v", "l_m", "gm_s", "go_s", "cgs_f", "cgd_f", "cdb_f", "rg_ohm", "ft_hz", "gamma"],
    "currents_a": (0.1e-6, 100e-6),
    "outputs_v": (0.5, 1.25, 2.0),
    "lengths_um": (0.45, 0.9, 1.8),
    "sweep_v": (0.0, 3.3, 0.01),
}

DEVICES = {
    "npn13G2": {
        "columns": ["ic_a", "vce_v", "vbe_v", "gm_s", "go_s", "cpi_f", "cmu_f", "ccs_f", "rb_ohm", "beta", "ft_hz", "gamma"],
        "currents_a": (1e-6, 3e-3),
        "outputs_v": (0.4, 0.9, 1.4),
        "points": 33,
        "lengths_um": (None,),
        "sweep_v": (0.35, 1.10, 0.002),
    },
    "sg13_hv_nmos": MOS,
    "sg13_hv_pmos": MOS,
}


class TableError(RuntimeError):
    """A table that cannot be built, read or trusted."""


def device(name):
    try:
        return DEVICES[name]
    except KeyError:
        raise TableError(f"unknown device {name!r}; known: {', '.join(DEVICES)}") from None


def targets(name):
    spec = device(name)
    low, high = spec["currents_a"]
    return np.geomspace(low, high, spec.get("points", POINTS))


def _header(title, corner_name):
    settings = kit.corner(corner_name)
    return "\n".join([
        title,
        f".lib cornerMOShv.lib mos_{settings['mos']}",
        f".lib cornerHBT.lib hbt_{settings['hbt']}",
        f".temp {settings['temp']}",
    ])


def _instance(name, length, drain, gate, tag=""):
    if name == "npn13G2":
        return f"X{tag} {drain} {gate} 0 0 npn13G2 Nx=1"
    return f"X{tag} {drain} {gate} 0 0 {name} w=1u l={length}u ng=1"


def _sign(name):
    return -1.0 if name == "sg13_hv_pmos" else 1.0


# first run: the bias of each target current

def sweep_deck(name, corner_name):
    spec = device(name)
    sign = _sign(name)
    start, stop, step = spec["sweep_v"]
    outputs = spec["outputs_v"]
    lines = [_header(f"sweep of {name} at {corner_name}", corner_name),
             f"Vin in 0 {sign * start}",
             f"Vout out 0 {sign * outputs[0]}"]
    for index, length in enumerate(spec["lengths_um"]):
        lines += [f"Vm{index} out o{index} 0", _instance(name, length, f"o{index}", "in", f"d{index}")]
    out_step = outputs[1] - outputs[0]
    lines += [".control",
              f"dc Vin {sign * start} {sign * stop} {sign * step} Vout {sign * outputs[0]} {sign * outputs[-1]} {sign * out_step}",
              "write sweep.raw",
              ".endc", ".end"]
    return spice.Deck(f"{name}_{corner_name}_sweep", "\n".join(lines))


def biases(name, traces):
    """{(output V, length): [(target current, input V)]} by interpolation in the sweep; unreachable targets are left out."""
    spec = device(name)
    sweep = traces.get("sweep", {})
    if "v(v-sweep)" not in sweep:
        raise TableError(f"{name}: the sweep has no sweep vector")
    inputs = np.abs(sweep["v(v-sweep)"])
    count = len(spec["outputs_v"])
    if len(inputs) % count:
        raise TableError(f"{name}: the sweep has {len(inputs)} points, not a multiple of {count}")
    per = len(inputs) // count
    found = {}
    for index, length in enumerate(spec["lengths_um"]):
        key = f"i(vm{index})"
        if key not in sweep:
            raise TableError(f"{name}: the sweep has no current {key}")
        current = np.abs(np.asarray(sweep[key]))
        for which, output in enumerate(spec["outputs_v"]):
            segment_in = inputs[which * per:(which + 1) * per]
            segment_i = current[which * per:(which + 1) * per]
            rising = np.maximum.accumulate(segment_i)
            points = []
            for target in targets(name):
                if not segment_i.min() < target < segment_i.max():
                    continue
                position = np.searchsorted(rising, target)
                left, right = max(position - 1, 0), min(position, per - 1)
                if right == left or rising[left] <= 0 or rising[right] == rising[left]:
                    continue
                share = (math.log(target) - math.log(rising[left])) / (math.log(rising[right]) - math.log(rising[left]))
                points.append((target, segment_in[left] + share * (segment_in[right] - segment_in[left])))
            found[(output, length)] = points
    return found


# second run: one bias point

def point_deck(name, corner_name, index, output, length, bias):
    sign = _sign(name)
    if name == "npn13G2":
        instance = "q.x1.qnpn13g2"
        resistance = [f"let rb = @x1:npn13g2_nx_vbic[rbx] + 1 / @{instance}[gx]", 'echo "rb = $&rb"']
        noise_vector = f"onoise_{instance}_ic"
    else:
        instance = f"n.x1.n{name}"
        resistance = [f"let rb = @{instance}[rg]", 'echo "rb = $&rb"']
        noise_vector = f"onoise_{instance}_idid"
    omega = 2 * math.pi * AC_HZ
    lines = [_header(f"point {index} of {name} at {corner_name}", corner_name),
             f"Vin in 0 dc {sign * bias:.6f} ac 0",
             f"Vout oo 0 dc {sign * output} ac 0",
             "Rload oo out r=1 noisy=0",
             _instance(name, length, "out", "in", "1"),
             ".control",
             "op",
             "let current = abs(i(Vout))",
             "let control = abs(i(Vin))",
             'echo "current = $&current"',
             'echo "control = $&control"',
             *resistance,
             "alter Vin ac = 1",
             f"ac lin 1 {AC_HZ} {AC_HZ}",
             "let gm = abs(real(i(Vout)))",
             f"let cin = -imag(i(Vin)) / {omega}",
             'echo "gm = $&gm"',
             'echo "cin = $&cin"',
             "alter Vin ac = 0",
             "alter Vout ac = 1",
             f"ac lin 1 {AC_HZ} {AC_HZ}",
             "let go = -real(i(Vout))",
             f"let cout = -imag(i(Vout)) / {omega}",
             f"let cfeedback = imag(i(Vin)) / {omega}",
             'echo "go = $&go"',
             'echo "cout = $&cout"',
             'echo "cfeedback = $&cfeedback"',
             "alter Vout ac = 0",
             "alter Vin ac = 1",
             f"noise v(out) Vin lin 1 {NOISE_HZ} {NOISE_HZ} 1",
             f"let noise = {noise_vector} ^ 2",
             'echo "noise = $&noise"',
             ".endc", ".end"]
    return spice.Deck(f"{name}_{corner_name}_{index:03d}", "\n".join(lines))


def row(name, corner_name, output, length, figures):
    """A table row from the figures of one point run."""
    for key in ("current", "control", "rb", "gm", "cin", "go", "cout", "cfeedback", "noise"):
        if key not in figures:
            raise TableError(f"{name} at {corner_name}: a point run printed no {key}")
    kelvin = kit.corner(corner_name)["temp"] + ZERO_CELSIUS
    gm = figures["gm"]
    if gm <= 0:
        raise TableError(f"{name} at {corner_name}: g_m is {gm}")
    feedback = figures["cfeedback"]
    input_other = figures["cin"] - feedback
    output_other = figures["cout"] - feedback
    transit = gm / (2 * math.pi * (input_other + feedback))
    gamma = figures["noise"] / (4 * BOLTZMANN * kelvin * gm)
    if name == "npn13G2":
        beta = figures["current"] / figures["control"] if figures["control"] > 0 else math.inf
        return [figures["current"], output, figures["bias"], gm, figures["go"], input_other, feedback,
                output_other, figures["rb"], beta, transit, gamma]
    return [figures["current"], output, figures["bias"], length * 1e-6, gm, figures["go"], input_other, feedback,
            output_other, figures["rb"], transit, gamma]


def build(name, corner_name, folder, workers=1, executor=None):
    """Rows of the table of one device at one corner."""
    spec = device(name)
    kit.corner(corner_name)
    first = spice.run(sweep_deck(name, corner_name), folder)
    points = []
    for (output, length), pairs in biases(name, first.traces).items():
        for target, bias in pairs:
            points.append((output, length, bias))
    if not points:
        raise TableError(f"{name} at {corner_name}: no target current was reached")
    decks = [point_deck(name, corner_name, index, output, length, bias) for index, (output, length, bias) in enumerate(points)]
    results = spice.run_all(decks, folder, workers=workers, executor=executor)
    rows = []
    for deck, (output, length, bias) in zip(decks, points):
        figures = dict(results[deck.name].figures, bias=bias)
        rows.append(row(name, corner_name, output, length, figures))
    return spec["columns"], rows


def write(path, name, corner_name, columns, rows, command):
    """Writes the table through a temporary file and a rename."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = io.StringIO()
    settings = kit.corner(corner_name)
    text.write(f"# generated by: {command}\n")
    text.write(f"# kit: {kit.KIT}\n")
    text.write(f"# device: {name}\n")
    text.write(f"# corner: {corner_name}\n")
    text.write(f"# libraries: MOS {settings['mos']}, HBT {settings['hbt']}, at {settings['temp']} C\n")
    text.write(f"# small-signal columns at: {units.format(AC_HZ, 'Hz')}\n")
    text.write(f"# rows: {len(rows)}\n")
    text.write("# one unit device (npn13G2 with Nx = 1, or W = 1 um and ng = 1); do not edit, rebuild with the command above\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(columns)
    for values in rows:
        writer.writerow([f"{value:.6g}" for value in values])
    temporary = path.with_suffix(".csv.part")
    temporary.write_text(text.getvalue())
    os.replace(temporary, path)


def read(path):
    """(device, corner, columns, array) of a table.

    A missing, cut, garbled or damaged table fails with one line that names its
    path: the row count must match the header, every current must be positive
    and within the device's listed range, and every listed output voltage (and
    length) must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table at {path}")
    lines = path.read_text(errors="replace").splitlines()
    comments = [line for line in lines if line.startswith("#")]
    body = [line for line in lines if line and not line.startswith("#")]
    fields = dict(line[2:].split(": ", 1) for line in comments if ": " in line)
    if len(body) < 2:
        raise TableError(f"{path}: no rows")
    if fields.get("kit") != kit.KIT or "device" not in fields or "corner" not in fields:
        raise TableError(f"{path}: the header does not name the kit {kit.KIT}, the device and the corner")
    name, corner_name = fields["device"], fields["corner"]
    try:
        kit.corner(corner_name)
        spec = device(name)
    except (kit.KitError, TableError) as problem:
        raise TableError(f"{path}: {problem}") from None
    columns = body[0].split(",")
    if columns != spec["columns"]:
        raise TableError(f"{path}: columns {', '.join(columns)} are not those of {name}")
    values = []
    for number, line in enumerate(body[1:], start=2):
        cells = line.split(",")
        if len(cells) != len(columns):
            raise TableError(f"{path}: row {number} has {len(cells)} values, not {len(columns)}")
        try:
            parsed = [float(cell) for cell in cells]
        except ValueError:
            raise TableError(f"{path}: row {number} has a value that is not a number") from None
        if not all(math.isfinite(value) for value in parsed):
            raise TableError(f"{path}: row {number} has a value that is not finite")
        values.append(parsed)
    values = np.array(values)
    _check_rows(path, spec, fields, values)
    return name, corner_name, columns, values


def _check_rows(path, spec, fields, values):
    """Refuses a table whose rows are fewer than its header says, or lie outside what was built."""
    try:
        count = int(fields.get("rows", ""))
    except ValueError:
        raise TableError(f"{path}: the header gives no row count") from None
    if count != len(values):
        raise TableError(f"{path}: {len(values)} rows, but the header says {count}")
    low, high = spec["currents_a"]
    currents = values[:, 0]
    for number, current in enumerate(currents, start=2):
        if not low * (1 - CURRENT_TOLERANCE) <= current <= high * (1 + CURRENT_TOLERANCE):
            raise TableError(f"{path}: row {number} has a current of {_amperes(current)},"
                             f" outside the built range {_amperes(low)} to {_amperes(high)}")
    present = sorted(set(values[:, 1]))
    listed = sorted(spec["outputs_v"])
    if len(present) != len(listed) or not np.allclose(present, listed, rtol=0, atol=1e-9):
        raise TableError(f"{path}: output voltages {_volts_list(present)}, not the built {_volts_list(listed)}")
    if spec["lengths_um"] != (None,):
        lengths = sorted(set(values[:, spec["columns"].index("l_m")] * 1e6))
        if len(lengths) != len(spec["lengths_um"]) or not np.allclose(lengths, sorted(spec["lengths_um"]), rtol=1e-6):
            raise TableError(f"{path}: lengths {', '.join(units.format(value * 1e-6, 'm') for value in lengths)},"
                             f" not the built {', '.join(units.format(value * 1e-6, 'm') for value in spec['lengths_um'])}")


def _amperes(value):
    return units.format(float(value), "A")


def _volts_list(values):
    return ", ".join(units.format(float(value), "V") for value in values)


def table_path(root, name, corner_name):
    return Path(root) / "tables" / kit.KIT / f"{name}_{corner_name}.csv"
