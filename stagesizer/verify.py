"""tia_pair's schematic in ngspice, beside the tool's own prediction.

The schematic is netlisted by xschem exactly as it is drawn, and the decks put
it in the environment of the specification: IN driven by a current source with
the photodiode's capacitance, OUT and OUTREF each loaded by 1 pF and by 50 ohm
through the coupling capacitor of the rate (3.3 nF at 5 Gb/s). The same decks
serve the loop's re-extraction (an .op at each corner, read back into the bias
the loop assumes) and `stagesizer verify` (gain, bandwidth and integrated noise
at a corner, within 15 % of the prediction).
"""

import math
import os
import shutil
import subprocess
import tempfile
from dataclasses import replace
from pathlib import Path

from stagesizer import apply, dc, kit, predict, spice
from stagesizer.topologies import cb_tia

TOLERANCE = 0.15
XSCHEM_MINUTES = 2
AC_POINTS = "dec 100 1meg 100g"


class VerifyError(RuntimeError):
    """A netlist or a simulation that could not be made or read."""


def netlist(root, cell="tia_pair", folder=None):
    """The cell's netlist as xschem writes it from root/xschem, as a subcircuit; returns its path."""
    root = Path(root)
    folder = Path(folder) if folder else root / "build" / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("xschem") is None:
        raise VerifyError("xschem is not installed")
    home = Path(tempfile.mkdtemp(prefix="xschem-home-"))
    (home / ".xschem").mkdir()
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc", "--tcl",
               "set undo_type memory; set top_is_subckt 1", "-o", str(folder.resolve()), "-N", f"{cell}.spice",
               f"xschem/{cell}.sch"]
    try:
        done = subprocess.run(command, cwd=root, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=60 * XSCHEM_MINUTES, env={**os.environ, "HOME": str(home)})
    except subprocess.TimeoutExpired:
        raise VerifyError(f"xschem ran past {XSCHEM_MINUTES} minutes on {cell}") from None
    finally:
        shutil.rmtree(home, ignore_errors=True)
    path = folder / f"{cell}.spice"
    if done.returncode != 0 or not path.is_file():
        raise VerifyError(f"xschem wrote no netlist of {cell}: {(done.stderr or done.stdout).strip()[-300:]}")
    text = path.read_text()
    if f".subckt {cell} " not in text or "IS MISSING" in text:
        raise VerifyError(f"the netlist of {cell} in {path} is incomplete")
    return path


NOISE_DECADES = 7
SPECIFIED_RATE_BPS = 5e9


def supply_and_loads(c_block_f):
    """The supply and both outputs' loads of every deck: 1 pF, and 50 ohm through the coupling capacitor."""
    return ["Vdd vdd 0 {vdd}", "Cout out 0 1p", f"Cblock out outl {c_block_f:.10g}", "Rload outl 0 50",
            "Coutref outref 0 1p", f"Cblockref outref outrefl {c_block_f:.10g}", "Rloadref outrefl 0 50"]


# the loop probe's environment, at the specification's rate
SUPPLY_AND_LOADS = supply_and_loads(apply.coupling_capacitance_f(SPECIFIED_RATE_BPS))


def noise_start_hz(noise_stop_hz):
    """A dec sweep ends at its last grid point under the stop, so it starts a whole number of decades below it."""
    return noise_stop_hz / 10 ** NOISE_DECADES


def corner_lines(corner):
    """A corner's libraries, temperature and supply as deck lines."""
    settings = kit.corner(corner)
    return [*kit.corner_libraries(corner), f".temp {settings['temp']}", f".param vdd = {settings['vdd']}"]


def _header(title, corner, block, c_block_f):
    return [title, *corner_lines(corner), block.rstrip(), "Xdut vdd 0 in out outref tia_pair",
            *supply_and_loads(c_block_f)]


def _block_text(netlist_path):
    text = Path(netlist_path).read_text()
    return "\n".join(line for line in text.splitlines() if not line.startswith("**"))


def small_signal_deck(netlist_path, corner, c_pd_f, c_block_f, noise_stop_hz, i_in_a=0.0):
    """An ac and a noise run at a corner: |Z_T| at 10 MHz, the -3 dB frequency and the integrated input noise."""
    lines = _header(f"tia_pair ac and noise at {corner}", corner, _block_text(netlist_path), c_block_f)
    lines += [f"Iin 0 in dc {i_in_a} ac 1", f"Cpd in 0 {c_pd_f}", ".control", "op", f"ac {AC_POINTS}",
              "write ac.raw v(out)",
              f"noise v(out) Iin dec 100 {noise_start_hz(noise_stop_hz):.10g} {noise_stop_hz:.10g}", "setplot noise1",
              "let last_hz = frequency[length(frequency) - 1]", 'echo "last_hz = $&last_hz"',
              "setplot noise2", "let in_rms_a = inoise_total", 'echo "in_rms_a = $&in_rms_a"', ".endc", ".end"]
    return "\n".join(lines)


def ac_deck(netlist_path, corner, c_pd_f, c_block_f, i_in_a=0.0):
    """An ac run at a corner with a DC input current, writing the sweep of v(out)."""
    lines = _header(f"tia_pair ac at {corner}", corner, _block_text(netlist_path), c_block_f)
    lines += [f"Iin 0 in dc {i_in_a} ac 1", f"Cpd in 0 {c_pd_f}", ".control", "op", f"ac {AC_POINTS}",
              "write ac.raw v(out)", ".endc", ".end"]
    return "\n".join(lines)


def response_figures(frequencies_hz, values):
    """|Z_T| at 10 MHz, the first frequency 3 dB below it and the peaking, from an ac sweep, interpolated in log f."""
    import numpy as np
    frequencies = np.real(np.asarray(frequencies_hz)).astype(float)
    magnitudes = np.abs(np.asarray(values))
    if len(frequencies) < 2 or not np.all(np.diff(frequencies) > 0) or not np.all(np.isfinite(magnitudes)):
        raise VerifyError("the ac sweep cannot be read")
    logs = np.log(frequencies)
    if not frequencies[0] <= predict.REFERENCE_HZ <= frequencies[-1]:
        raise VerifyError("the ac sweep does not cover 10 MHz")
    reference = float(np.interp(math.log(predict.REFERENCE_HZ), logs, magnitudes))
    edge = reference / math.sqrt(2)
    above = frequencies >= predict.REFERENCE_HZ
    below = np.nonzero(above & (magnitudes < edge))[0]
    if len(below) == 0:
        raise VerifyError("the response stays within 3 dB over the whole sweep")
    right = below[0]
    share = (magnitudes[right - 1] - edge) / (magnitudes[right - 1] - magnitudes[right])
    bandwidth = math.exp(logs[right - 1] + share * (logs[right] - logs[right - 1]))
    peaking = max(0.0, 20 * math.log10(float(np.max(magnitudes[above])) / reference))
    return reference, bandwidth, peaking


def op_deck(netlist_path, corner, design):
    """An .op at a corner, printing what the re-extraction reads: Q1's current, the tail's and V_B3."""
    lines = _header(f"tia_pair operating point at {corner}", corner, _block_text(netlist_path),
                    apply.coupling_capacitance_f(design.rate_bps))
    lines += ["Iin 0 in dc 0", ".control", "op"]
    parts = [f"@q.xdut.xsig.xq1_{unit}.qnpn13g2[ic]" for unit in range(design.core.n1)]
    lines += [f"let i_c1 = {' + '.join(parts)}", 'echo "i_c1 = $&i_c1"',
              "let i_tail = @n.xdut.xsig.xmtail.nsg13_hv_nmos[ids]", 'echo "i_tail = $&i_tail"',
              "let v_b3 = v(xdut.vb3)", 'echo "v_b3 = $&v_b3"', "let v_out = v(out)", 'echo "v_out = $&v_out"',
              "let i_vdd = -i(Vdd)", 'echo "i_vdd = $&i_vdd"', ".endc", ".end"]
    return "\n".join(lines)


def predicted(design, corner, root="."):
    """The prediction of the same figures at a corner."""
    point = cb_tia.operating_point(design, corner, root=root)
    return predict.figures(cb_tia.cascade_at(design, point.signal, root), design.f_tia_hz)


def check_noise_end(name, last_hz, noise_stop_hz, tolerance=1e-3):
    """A noise sweep whose last point lies more than the tolerance from its stop fails."""
    if not abs(last_hz / noise_stop_hz - 1) <= tolerance:
        raise VerifyError(f"{name}: the noise sweep ends at {last_hz:.6g} Hz, not {noise_stop_hz:.6g} Hz")


def compare(design, netlist_path, corners, folder, root=".", workers=2):
    """{corner: {figure: (simulated, predicted, ratio)}} for gain, bandwidth and integrated noise."""
    c_block_f = apply.coupling_capacitance_f(design.rate_bps)
    decks = [spice.Deck(f"verify_{corner}", small_signal_deck(netlist_path, corner, design.c_pd_f, c_block_f,
                                                              design.f_tia_hz)) for corner in corners]
    results = spice.run_all(decks, folder, workers=workers)
    found = {}
    for corner, deck in zip(corners, decks):
        figures = dict(results[deck.name].figures)
        sweep = results[deck.name].traces.get("ac", {})
        if "frequency" not in sweep or "v(out)" not in sweep:
            raise VerifyError(f"{deck.name}: the run wrote no ac sweep of v(out)")
        figures["tz_ohm"], figures["bw_hz"], figures["peaking_db"] = response_figures(sweep["frequency"],
                                                                                      sweep["v(out)"])
        for key in ("in_rms_a", "last_hz"):
            if key not in figures:
                raise VerifyError(f"{deck.name}: the run printed no {key}")
        check_noise_end(deck.name, figures["last_hz"], design.f_tia_hz)
        expected = predicted(design, corner, root)
        found[corner] = {key: (figures[key], getattr(expected, key), figures[key] / getattr(expected, key))
                         for key in ("tz_ohm", "bw_hz", "in_rms_a")}
    return found


def misses(comparison, tolerance=TOLERANCE):
    """Lines naming every figure that differs from its prediction by more than the tolerance."""
    return [f"{corner}: {key} simulated {simulated:.4g}, predicted {expected:.4g} (ratio {ratio:.3f})"
            for corner, figures in comparison.items() for key, (simulated, expected, ratio) in figures.items()
            if not abs(ratio - 1) <= tolerance + 1e-12]


EXTRACTION_CORNERS = tuple(kit.CORNERS)


class Extraction:
    """The loop's re-extraction: the trial sizes drawn into a copy of the schematics, netlisted by xschem, an
    .op at every corner, and the bias the loop assumes moved onto what the simulation shows."""

    def __init__(self, root, folder, progress=print, corners=EXTRACTION_CORNERS, workers=2):
        self.root, self.folder = Path(root), Path(folder)
        self.progress, self.corners, self.workers = progress, corners, workers
        self.runs = 0

    def drawn(self, design):
        """The trial sizes drawn into a copy of the schematics and netlisted; returns the netlist's path."""
        work = self.folder / "schematic"
        if work.exists():
            shutil.rmtree(work)
        shutil.copytree(self.root / "xschem", work / "xschem")
        apply.apply(design, work, "stagesizer size (a trial of the loop)")
        return netlist(work, folder=work / "spice")

    def responses(self, design, points):
        """{(corner, DC input current): {tz_ohm, bw_hz, peaking_db}} of the drawn trial in ngspice."""
        path = self.drawn(design)
        c_block_f = apply.coupling_capacitance_f(design.rate_bps)
        decks = [spice.Deck(f"ac_{corner}_{index}", ac_deck(path, corner, design.c_pd_f, c_block_f, current))
                 for index, (corner, current) in enumerate(points)]
        results = spice.run_all(decks, self.folder / "runs", workers=self.workers)
        self.runs += len(decks)
        found = {}
        for point, deck in zip(points, decks):
            sweep = results[deck.name].traces.get("ac", {})
            if "frequency" not in sweep or "v(out)" not in sweep:
                raise VerifyError(f"{deck.name}: the run wrote no ac sweep of v(out)")
            tz, bandwidth, peaking = response_figures(sweep["frequency"], sweep["v(out)"])
            found[point] = {"tz_ohm": tz, "bw_hz": bandwidth, "peaking_db": peaking}
        return found

    def __call__(self, design):
        path = self.drawn(design)
        decks = [spice.Deck(f"op_{corner}", op_deck(path, corner, design)) for corner in self.corners]
        results = spice.run_all(decks, self.folder / "runs", workers=self.workers)
        self.runs += len(decks)
        corrections = {}
        for corner, deck in zip(self.corners, decks):
            measured = results[deck.name].figures
            for key in ("i_c1", "i_tail", "v_b3", "i_vdd"):
                if key not in measured:
                    raise VerifyError(f"{deck.name}: the run printed no {key}")
            if not measured["i_c1"] > 0:
                raise VerifyError(f"{deck.name}: Q1 carries {measured['i_c1']:.3g} A, so the bias block gives it no"
                                  " reference to read back")
            model = cb_tia.operating_point(design, corner, root=self.root)
            before = design.corrections.get(corner, {})
            found = {"i_ref1": before.get("i_ref1", 1.0) * measured["i_c1"] / model.signal.currents_a["q1"],
                     "i_tail": before.get("i_tail", 1.0) * abs(measured["i_tail"]) / model.bias.i_tail_a,
                     "v_b3": measured["v_b3"]}
            tias = model.signal.supply_a + model.replica.supply_a
            own = measured["i_vdd"] - tias
            if own <= 0:
                raise VerifyError(f"{deck.name}: the block draws {measured['i_vdd'] * 1e3:.3f} mA, less than its"
                                  f" two TIAs' {tias * 1e3:.3f} mA in the model")
            found["i_block"] = before.get("i_block", 1.0) * own / model.bias.i_block_a
            corrections[corner] = found
        shown = ", ".join(f"{corner} {values['i_ref1']:.3f} {values['i_tail']:.3f}" for corner, values
                          in corrections.items())
        self.progress(f"  read back from ngspice (I_REF1 and tail factors): {shown}")
        return replace(design, corrections=corrections)
