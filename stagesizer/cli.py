"""The stagesizer command line."""

import argparse
import os
import shutil
import sys
import time
from pathlib import Path

from stagesizer import dc, kit, method, spice, tables, units


class Refused(Exception):
    """Bad input: one line on stderr and exit status 2."""


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Refused(message)


def _writable_table_folder(root, path):
    """Refuses a root that does not exist, and a table folder that cannot be made or written, before any run."""
    if not root.is_dir():
        raise Refused(f"no project folder {root}: give --root an existing folder")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        probe = path.parent / f".{path.name}.probe"
        probe.write_text("")
        probe.unlink()
    except OSError as problem:
        raise Refused(f"cannot write tables under {path.parent}: {problem.strerror or problem}") from None


def command_tables(arguments):
    try:
        kit.corner(arguments.corner)
        tables.device(arguments.device)
        kit.models(arguments.kit)
    except (kit.KitError, tables.TableError) as problem:
        raise Refused(str(problem)) from None
    if arguments.workers < 1:
        raise Refused(f"--workers must be at least 1, not {arguments.workers}")
    root = Path(arguments.root)
    path = tables.table_path(root, arguments.device, arguments.corner)
    _writable_table_folder(root, path)
    work = root / "build" / "tables" / f"{arguments.device}_{arguments.corner}"
    start = time.monotonic()
    try:
        columns, rows = tables.build(arguments.device, arguments.corner, work, workers=arguments.workers)
        command = f"stagesizer tables --device {arguments.device} --corner {arguments.corner}"
        tables.write(path, arguments.device, arguments.corner, columns, rows, command)
    except (spice.SpiceError, tables.TableError, kit.KitError) as problem:
        raise Refused(str(problem)) from None
    except OSError as problem:
        raise Refused(f"cannot write {path}: {problem.strerror or problem}") from None
    print(f"wrote {path}: {len(rows)} rows in {time.monotonic() - start:.1f} s with {arguments.workers} workers")


TOPOLOGIES = ("cb-tia",)


def _value(text, what, table, key):
    """A value given on the command line, held to the range a sizes file may hold it in."""
    from stagesizer import report
    least, most, unit = report.RANGES[table][key]
    try:
        value = units.parse(text, unit)
    except units.UnitError as problem:
        raise Refused(f"{what}: {problem}") from None
    try:
        return report.in_range(f"{what} {text}", value, least, most, unit)
    except report.ReportError as problem:
        raise Refused(str(problem)) from None


def _tables_present(root):
    for device in tables.DEVICES:
        for corner in kit.CORNERS:
            try:
                tables.read(tables.table_path(root, device, corner))
            except (tables.TableError, kit.KitError) as problem:
                raise Refused(str(problem)) from None


def _ngspice_present():
    if not spice.Ngspice.is_available() or shutil.which("ngspice") is None:
        raise Refused("ngspice is not installed")


def command_size(arguments):
    from stagesizer import loop, report, verify
    from stagesizer.topologies import cb_tia
    if arguments.topology not in TOPOLOGIES:
        raise Refused(f"unknown topology {arguments.topology!r}; known: {', '.join(TOPOLOGIES)}")
    c_pd = _value(arguments.cpd, "--cpd", "environment", "c_pd_f")
    rate = _value(arguments.rate, "--rate", "environment", "rate_bps")
    root = Path(arguments.root)
    _tables_present(root)
    _ngspice_present()
    output = Path(arguments.output) if arguments.output else None
    if output is not None and output.exists() and not output.is_dir():
        raise Refused(f"{output} is not a folder")
    extract = None
    if not arguments.tables_only:
        extract = verify.Extraction(root, Path(root) / "build" / "size", progress=print)
    try:
        sized = cb_tia.size(c_pd, rate, root=root, progress=print, extract=extract)
    except (cb_tia.DesignError, loop.LoopError, dc.OperatingPointError, tables.TableError,
            verify.VerifyError, spice.SpiceError) as problem:
        raise Refused(f"no sizes: {problem}") from None
    print(report_table(sized))
    if extract is not None:
        print(f"{extract.runs} ngspice runs of the schematic")
    unmet = [row.name for row in sized.check.unmet("row")]
    if unmet and not arguments.write_unmet:
        print(f"no sizes written: the prediction misses {', '.join(unmet)}")
        return 1
    if output is not None:
        command = " ".join(["stagesizer size", arguments.topology, "--cpd", arguments.cpd, "--rate", arguments.rate,
                            "-o", str(arguments.output)] + (["--tables-only"] if arguments.tables_only else [])
                           + (["--write-unmet"] if arguments.write_unmet else []))
        try:
            written = report.write(sized, output, command, unmet)
        except report.ReportError as problem:
            raise Refused(str(problem)) from None
        print("wrote " + ", ".join(str(path) for path in written))
    return 1 if unmet else 0


def _sizes(path):
    from stagesizer import report
    try:
        return report.read(path)
    except report.ReportError as problem:
        raise Refused(str(problem)) from None


def command_predict(arguments):
    from stagesizer.topologies import cb_tia
    design, _ = _sizes(arguments.sizes)
    _tables_present(Path(arguments.root))
    try:
        targets = cb_tia.targets_from_limits(arguments.root)
    except cb_tia.DesignError as problem:
        raise Refused(str(problem)) from None
    try:
        found = cb_tia.check(design, targets, root=arguments.root)
    except (cb_tia.DesignError, dc.OperatingPointError) as problem:
        raise Refused(f"no prediction: {problem}") from None
    print(rows_table(found.rows))


def command_apply(arguments):
    from stagesizer import apply, report
    design, _ = _sizes(arguments.sizes)
    missed = report.attempt_misses(arguments.sizes)
    if missed:
        raise Refused(f"{arguments.sizes} is an attempt that misses {', '.join(missed)}; it is not drawn")
    try:
        written = apply.apply(design, arguments.root, f"stagesizer apply {arguments.sizes}")
    except apply.ApplyError as problem:
        raise Refused(str(problem)) from None
    print("wrote " + ", ".join(str(path) for path in written))


def command_verify(arguments):
    from stagesizer import apply, verify
    design, _ = _sizes(arguments.sizes)
    root = Path(arguments.root)
    _tables_present(root)
    _ngspice_present()
    corners = arguments.corner or ["tt", "slow"]
    for corner in corners:
        try:
            kit.corner(corner)
        except kit.KitError as problem:
            raise Refused(str(problem)) from None
    stale = apply.stale(design, root)
    if stale:
        raise Refused(f"{', '.join(stale)} not written from {arguments.sizes}: run stagesizer apply first")
    try:
        path = verify.netlist(root, folder=root / "build" / "verify")
        comparison = verify.compare(design, path, corners, root / "build" / "verify", root=root)
    except (verify.VerifyError, spice.SpiceError) as problem:
        raise Refused(str(problem)) from None
    print(f"{'corner':8s} {'figure':10s} {'ngspice':>12s} {'predicted':>12s} {'ratio':>7s}")
    for corner, figures in comparison.items():
        for key, (simulated, expected, ratio) in figures.items():
            unit = {"tz_ohm": "ohm", "bw_hz": "Hz", "in_rms_a": "A"}[key]
            print(f"{corner:8s} {key:10s} {units.format(simulated, unit):>12s} {units.format(expected, unit):>12s}"
                  f" {ratio:7.3f}")
    missed = verify.misses(comparison)
    if missed:
        print("outside 15 %: " + "; ".join(missed))
        return 1
    print("every figure within 15 % of the prediction")
    return 0


def rows_table(rows):
    """Every row's worst corner and predicted figure against its limit."""
    lines = [f"{'row or budget':38s} {'worst corner':12s} {'predicted':>12s}   limit"]
    for row in rows:
        mark = "" if row.met else "   not met"
        shown = [f"{value:.3f} dB" if row.unit == "dB" else units.format(value, row.unit) for value in (row.value, row.limit)]
        lines.append(f"{row.name:38s} {row.corner:12s} {shown[0]:>12s}   {'>=' if row.sense == 'min' else '<='} {shown[1]}"
                     f"{mark}")
    return "\n".join(lines)


def report_table(sized):
    """The sizes and every row's worst corner, as printed by size."""
    from stagesizer.topologies import cb_tia
    lines = ["", "sizes at tt:"]
    for name, value in cb_tia.variables(sized.design, sized.voltages).items():
        lines.append(f"  {name:10s} {cb_tia.show(name, value)}")
    lines += ["", rows_table(sized.check.rows)]
    for corner, found in sized.check.offsets.items():
        margin = sized.targets_offset_v - found["three_sigma_v"]
        verdict = "caught" if found["fault_shift_v"] > margin else "hidden"
        lines.append(f"offset at {corner}: |mean| + 3 sigma {found['three_sigma_v'] * 1e3:.2f} mV, margin"
                     f" {margin * 1e3:.2f} mV; one replica Q1 unit short shifts it by {found['fault_shift_v'] * 1e3:.2f} mV"
                     f" ({found['fault_formula_v'] * 1e3:.2f} mV by (R_F / R_S) V_T ln(n1 / (n1 - 1))): {verdict}")
    rows = [row.name for row in sized.check.unmet("row")]
    budgets = [row.name for row in sized.check.unmet("budget")]
    lines.append(("rows not met: " + ", ".join(rows)) if rows else "every row met in the prediction")
    if budgets:
        lines.append("budgets of the plan not met, so less margin than it keeps for layout and models: "
                     + ", ".join(budgets))
    lines.append(f"{sized.iterations} iterations in {sized.seconds:.1f} s")
    return "\n".join(lines)


def _whole(text, what, least):
    try:
        value = int(text)
    except ValueError:
        raise Refused(f"{what} must be a whole number, not {text!r}") from None
    if value < least:
        raise Refused(f"{what} must be at least {least}, not {value}")
    return value


def command_mc(arguments):
    import tempfile
    from stagesizer import montecarlo
    count = _whole(arguments.samples, "--samples", 1)
    seed = _whole(arguments.seed, "--seed", 1)
    workers = _whole(arguments.workers, "--workers", 1)
    try:
        kit.corner(arguments.corner)
        text = montecarlo.read_deck(arguments.deck)
        op_text = montecarlo.read_deck(arguments.op_deck)
        montecarlo.corner_deck(text, arguments.corner)
        montecarlo.corner_deck(op_text, arguments.corner, mismatch=False)
    except (kit.KitError, montecarlo.MonteCarloError) as problem:
        raise Refused(str(problem)) from None
    _ngspice_present()
    seeds = list(range(seed, seed + count))
    start = time.monotonic()
    # every run its own folder, so that two runs under one root never share or remove a sample's folder
    runs = Path(arguments.root) / "build" / "mc"
    try:
        runs.mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix=f"{arguments.corner}_{seeds[0]}_{count}_", dir=runs))
    except OSError as problem:
        raise Refused(f"cannot make a run folder under {runs}: {problem.strerror or problem}") from None
    try:
        bounds = montecarlo.window(op_text, arguments.corner, folder / "op")
        values = montecarlo.samples(text, arguments.corner, seeds, folder, workers=workers, bounds=bounds)
    except (montecarlo.MonteCarloError, spice.SpiceError) as problem:
        raise Refused(str(problem)) from None
    print(f"{count} sample{'s' if count > 1 else ''} at {arguments.corner}, seeds {seeds[0]} to {seeds[-1]}, in"
          f" {time.monotonic() - start:.0f} s, in {folder}")
    if count == 1:
        print(f"vos_v = {values[seeds[0]] * 1e3:.3f} mV (one sample, so no sigma)")
        return 0
    mean, sigma, worst = montecarlo.statistics(values.values())
    print(f"mean {mean * 1e3:.3f} mV, sigma {sigma * 1e3:.3f} mV, |mean| + 3 sigma {worst * 1e3:.3f} mV")
    return 0


def command_crossings(arguments):
    from stagesizer import crossings
    workers = _whole(arguments.workers, "--workers", 1)
    root = Path(arguments.root)
    try:
        rows = crossings.limits(root)
    except crossings.CrossingError as problem:
        raise Refused(str(problem)) from None
    benches = {}
    for bench in ("op", "ac"):
        path = root / "build" / "benches" / f"tia_pair_{bench}.spice"
        try:
            benches[bench] = path.read_text()
        except OSError as problem:
            raise Refused(f"cannot read {path}: {problem.strerror or problem}") from None
    _ngspice_present()
    start = time.monotonic()
    try:
        found = crossings.run(benches, root / "build" / "crossings", workers=workers)
    except (crossings.CrossingError, spice.SpiceError) as problem:
        raise Refused(str(problem)) from None
    title, shown_figure, shown_unit = crossings.SHOWN
    print("| crossing | " + " | ".join([*rows, title]) + " |")
    print("|---|" + "---:|" * (len(rows) + 1))
    failing = []
    for crossing, figures in found.items():
        try:
            judged = crossings.judge(figures, rows)
        except crossings.CrossingError as problem:
            raise Refused(f"{crossing}: {problem}") from None
        if shown_figure not in figures:
            raise Refused(f"{crossing}: no figure {shown_figure}")
        cells = []
        for name, value, met in judged:
            unit = rows[name][3]
            # four digits, so that a figure just past its limit does not print as the limit
            shown = f"{value:.3f}" if unit == "dB" else units.format(value, unit, digits=4)
            if not met:
                failing.append(f"{crossing}: {name} {shown}")
            cells.append(shown if met else f"**{shown}**")
        cells.append(units.format(figures[shown_figure], shown_unit))
        print(f"| {crossing} | " + " | ".join(cells) + " |")
    print(f"{len(found)} crossings in {time.monotonic() - start:.0f} s; "
          + (("rows not met: " + "; ".join(failing)) if failing else "every row met at every crossing"))
    return 1 if failing else 0


def command_paper(arguments):
    product, gain_db = method.table1_figures(2340.0, 1.57e9)
    print("The paper's Table 1: Z_T = 2.34 kohm, f_3dB = 1.57 GHz")
    print(f"Z_T f_3dB = {product / 1e12:.2f} THz ohm")
    print(f"Z_T = {gain_db:.1f} dBohm")


def _count(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None


def parser():
    top = Parser(prog="stagesizer", description="Sizes TIA stages on IHP SG13G2.")
    commands = top.add_subparsers(dest="command", parser_class=Parser)
    table = commands.add_parser(
        "tables", help="build one device table",
        description="Builds the table of one unit device at one corner and writes it to"
                    " ROOT/tables/ihp-sg13g2/DEVICE_CORNER.csv.")
    table.add_argument("--device", required=True, help=f"one of {', '.join(tables.DEVICES)}")
    table.add_argument("--corner", required=True, help=f"one of {', '.join(kit.CORNERS)}")
    table.add_argument("--kit", default=kit.KIT, help=f"process kit under $PDK_ROOT (default: {kit.KIT})")
    table.add_argument("--root", default=".", help="existing project folder that holds tables/ (default: .)")
    workers = min(4, os.cpu_count() or 1)
    table.add_argument("--workers", type=_count, default=workers,
                       help=f"ngspice runs at once, one thread each (default: {workers} here, at most 4)")
    table.set_defaults(run=command_tables)
    sizing = commands.add_parser("size", help="size a topology for a photodiode and a bit rate")
    sizing.add_argument("topology", help=f"one of {', '.join(TOPOLOGIES)}")
    sizing.add_argument("--cpd", required=True, help="photodiode capacitance, such as 0.3p")
    sizing.add_argument("--rate", required=True, help="bit rate, such as 5G")
    sizing.add_argument("--root", default=".", help="project folder that holds tables/ and xschem/ (default: .)")
    sizing.add_argument("-o", "--output", help="folder for sizes.toml and sizes.md, written only when sizing succeeds")
    sizing.add_argument("--tables-only", action="store_true",
                        help="size on the device tables alone, without reading the schematic back from ngspice")
    sizing.add_argument("--write-unmet", action="store_true",
                        help="write the sizes even where the prediction misses a row, marked so in their first line,"
                             " and still exit with status 1")
    sizing.set_defaults(run=command_size)
    for name, helping, run in (("predict", "every row's predicted figure for a sizes.toml", command_predict),
                               ("verify", "the sized schematic in ngspice against the prediction", command_verify),
                               ("apply", "a sizes.toml into the xschem schematics", command_apply)):
        command = commands.add_parser(name, help=helping)
        command.add_argument("sizes", help="a sizes.toml written by stagesizer size")
        command.add_argument("--root", default=".", help="project folder (default: .)")
        if name == "verify":
            command.add_argument("--corner", action="append", help="a corner to simulate (default: tt and slow)")
        command.set_defaults(run=run)
    sampling = commands.add_parser("mc", help="the offset bench under mismatch, a sample for each seed")
    sampling.add_argument("--samples", default="40", help="how many samples (default: 40)")
    sampling.add_argument("--seed", default="1", help="the first sample's seed (default: 1)")
    sampling.add_argument("--corner", default="tt", help=f"one of {', '.join(kit.CORNERS)} (default: tt)")
    sampling.add_argument("--deck", default="build/benches/tia_pair_offset.spice",
                          help="the offset bench's netlist (default: build/benches/tia_pair_offset.spice)")
    sampling.add_argument("--op-deck", default="build/benches/tia_pair_op.spice",
                          help="the op bench's netlist, whose OUT and OUTREF set each sample's window"
                               " (default: build/benches/tia_pair_op.spice)")
    sampling.add_argument("--workers", default="2", help="ngspice runs at once (default: 2)")
    sampling.add_argument("--root", default=".", help="project folder (default: .)")
    sampling.set_defaults(run=command_mc)
    crossing = commands.add_parser("crossings", help="the op and ac benches at every crossing of the ranges")
    crossing.add_argument("--workers", default="2", help="ngspice runs at once (default: 2)")
    crossing.add_argument("--root", default=".", help="project folder (default: .)")
    crossing.set_defaults(run=command_crossings)
    paper = commands.add_parser("paper", help="the paper's figure of merit from its Table 1")
    paper.set_defaults(run=command_paper)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        arguments = parser().parse_args(argv)
        if arguments.command is None:
            raise Refused("give a command: tables, size, predict, verify, apply, mc, crossings or paper")
        status = arguments.run(arguments)
    except Refused as problem:
        print(f"stagesizer: {problem}", file=sys.stderr)
        return 2
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
