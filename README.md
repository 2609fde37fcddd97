# stagesizer

stagesizer sizes transimpedance-amplifier stages on IHP SG13G2. It runs the
iterative noise-optimisation loop of the reference paper on current-mode
common-gate TIAs on device tables made by batch ngspice runs, closes the DC
point that the paper's loop leaves open, and hands its sizes to xschem
schematics and a klayout.db layout generator. Its proving block is `tia_pair`,
a 5 Gb/s common-base npn13G2 TIA with a replica that sets the threshold of the
limiting amplifier after it.

Everything that reaches a layout is drawn from the project's own primitives
(`layout/prims/`): thick-oxide MOS transistors, rppd resistors, MIM capacitors,
via stacks and ties, each drawn from the SG13G2 layout rules, and the kit's
npn13G2 PCell placed upright.

## Set-up

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, and ngspice, xschem,
KLayout, Magic, Netgen and `signoff` on the path. Python packages (numpy,
scipy, sympy, spicelib, and pytest and klayout for the tests) go into a venv:

    python3 -m venv .venv && .venv/bin/pip install -e '.[test]'

The main job sizes tia_pair on the installed kit and draws the sizes into its
schematics:

    make size

The tests, and the sign-off of the primitives:

    make check PYTHON=.venv/bin/python

`.ci/run` does both set-up steps and `make check`, prints `signoff/pending` and
times each stage.

## Sign-off

The project is signed off by `signoff`, a tool the project needs but does not
contain (`signoff help`). `make signoff` runs `signoff run signoff/prims.toml`
on the primitives' test cells: the kit's KLayout DRC deck, Magic and Netgen
LVS, extraction, and one characterisation row for each primitive, where an
xschem testbench simulates the extracted cell beside the kit's model device
of the same size at tt, slow and fast. Each testbench carries a model block
with the corner, temperature and supply (tt, 27 C, 2.5 V), drawn apart from
its control block, so it also simulates as drawn in xschem or plain ngspice.
`signoff` replaces those lines with its own at each corner. Only the last
line decides: a cell is signed off only when that line is `SIGNOFF PASS`.
Everything not yet met or not yet built is a row of `signoff/pending`.

| test cell | device | size | characterisation figure |
|---|---|---|---|
| prim_nmos_hv | sg13_hv_nmos | W = 2 um in 2 fingers, L = 0.45 um | drain current ratio |
| prim_pmos_hv | sg13_hv_pmos | W = 4 um in 4 fingers, L = 0.45 um | drain current ratio |
| prim_rppd | rppd | w = 1 um, l = 7.4 um (1.97 kohm) | resistance ratio |
| prim_cmim | cap_cmim | 8.2 um by 8.2 um (102 fF) | capacitance ratio at 10 MHz |
| prim_npn13g2 | npn13G2 | Nx = 1 | collector current ratio |

The resistance and capacitance in the table are the kit's model values at tt,
printed by `signoff sim signoff/prims.toml char_rppd --corner tt` (and
`char_cmim`) at commit 9c1945c. The same run reads 0.998 to 1.017 for every
ratio at tt, slow and fast (`make signoff`, commit 9c1945c), against the rows'
limits of 0.97 and 1.03.

`make signoff` also signs off the array test cells (section Layout), and
`make signoff-tia_bias` the bias block as a cell of its own; both must end
`SIGNOFF PASS`. `.ci/run` on a clean clone with an empty HOME took 1433 s on
the 8-core machine at commit e713de8: 28 s to install the Python packages,
960 s for `make test` (the netlists, every layout and pytest), 10 s for the
primitives' and arrays' sign-off, 9 s for tia_bias's and 425 s for
tia_pair's on its extracted layout with its fault checks (its log,
`build/ci-stages.txt`, times every stage). Most of the pytest time is the sizing loop, run on the tables four
times and once with the schematic read back, the Monte Carlo tests and the
bias block's benches at every corner.

## Device tables

The sizing loop reads device tables instead of sweeping the whole circuit.
`make tables` writes the 21 tables of `tables/ihp-sg13g2/` (npn13G2,
sg13_hv_nmos and sg13_hv_pmos at the five corners of the specification and
the project's hot_hv and cold_lv), each with `stagesizer tables --device
DEVICE --corner CORNER`. A row is one bias point of one unit device (an
npn13G2 with Nx = 1, or W = 1 um at L = 0.45, 0.9 and 1.8 um) at one of three
output voltages:

| column | npn13G2 | hv MOS |
|---|---|---|
| current, output and input voltage | ic_a, vce_v, vbe_v | id_a, vds_v, vgs_v, l_m |
| transconductance, output conductance | gm_s, go_s | gm_s, go_s |
| input, feedback, output capacitance | cpi_f, cmu_f, ccs_f | cgs_f, cgd_f, cdb_f |
| input resistance | rb_ohm (rbx + 1/gx of the model) | rg_ohm |
| current gain, transit frequency | beta, ft_hz | ft_hz |
| noise factor | gamma | gamma |

The DC columns (current, voltages, beta) come from an `.op` with the models'
self-heating on, as the block runs. Conductances and capacitances are measured
at the terminals by two AC runs at 1 GHz, one driving the input and one the
output. The npn13G2 model has a thermal network whose pole lies near 14 MHz.
At 100 MHz, where the tables were first taken, it still raised C_pi at
0.91 mA (tt, 0.9 V) from 6.35 to 7.51 fF and made g_o negative in 12 to 22
rows at tt, slow and fast (the npn13G2 tables before and after commit
c6c731d). At 1 GHz the device temperature no longer follows the signal, as in
the block at its own frequencies, and a test holds g_o positive in every row. gamma is the collector shot noise
(npn13G2) or channel noise (MOS) generator as it reaches the shorted output in
a `.noise` run at 1 GHz, over 4kT g_m; base shot noise and the base
resistance's noise are separate terms of the method. The noise run holds the
output through a noiseless 1 ohm, which stays in place for the AC runs too: at
0.71 mA, 0.9 V and tt it raises the input capacitance by 0.32 % and g_o by
0.06 % against the output shorted (`stagesizer.tables.point_deck` run both
ways at commit 89e24de), and the tables carry that.

Lookup interpolates in log current along each output voltage and refuses
every point outside a table. Reading a table refuses, in one line that names
the file, a row count other than the header's, a current outside the range
the table was built for or not positive, and a missing output voltage or
length.

slow and lowr, and fast and highr, differ only in the passives, so their
device tables hold the same rows. Both are kept, one file for each corner, so
that the loop reads every corner the same way; a test checks that each pair
stays equal.

The npn13G2 tables run from 1 uA to 3 mA a unit in 33 steps, so that Q1 with
light and the bias diodes stay inside them; the MOS tables from 0.1 to 100 uA
per um in 25. Building one table took 4.1 s for npn13G2 at slow with 2
workers (commit 3b7f1b2), and 4.1 s for sg13_hv_nmos and 4.4 s for
sg13_hv_pmos at slow with 4 workers (commit c6c731d), on the 8-core machine. A
rebuilt table equals the committed one to the last digit, which a test checks
for npn13G2 at tt.

## The method

`stagesizer/method.py` holds eqs. 2, 3, 5 and 7 to 13 of the reference paper,
one function each, in the forms of the project's derivation notes: gamma is
general (1/2 for an npn13G2's collector shot noise), the HBT's base shot noise
enters as a white term linear in its size, and its base resistance adds g_m
r_b to gamma. Tests prove eq. 8 with sympy, find eqs. 8, 12 and 13 again as
numerical minima of the integrals they come from, and check one point of eqs.
2, 3, 9 and 11 against a hand calculation. `stagesizer paper` prints the
paper's figure of merit from its Table 1 (3.67 THz ohm and 67.4 dBohm, commit
1e66fbd).

The loop runs on the tables. `stagesizer/dc.py` solves the operating point of
the whole block (signal TIA, replica and bias) at any corner, dark or with DC
input current, `stagesizer/predict.py` solves the whole cascade's
transimpedance and its noise by nodal analysis (eq. 10 stays in
`stagesizer/method.py` with its test), and `stagesizer/offset.py` finds each
mismatch source's share of
v(OUT) - v(OUTREF) from the operating point. `stagesizer/topologies/cb_tia.py`
holds the steps and `stagesizer/loop.py` the iteration. How each value is set,
how the model was checked against the feasibility study's ngspice runs, and
the figures for other photodiodes and rates are in `doc/sizing.rst`.

## Sizing tia_pair

`make size` runs

    stagesizer size cb-tia --cpd 0.3p --rate 5G -o designs/tia_pair
    stagesizer apply designs/tia_pair/sizes.toml

The first prints a line for each pass with the variables that moved, then the
sizes, every row's predicted worst corner and the planted fault's shift against
the offset margin. It searches R_F I_C1 on the tables in steps of 10 mV from
0.37 V, each candidate started from its neighbour's sizes, and settles the two
widest again with the schematic read back: each pass draws the trial sizes
into a copy of the schematics, netlists them with xschem, runs an `.op` of the
whole block at all seven corners and moves the bias the loop assumes onto what
the drawn bias block gives. C_peak is then chosen on ngspice's peaking at fast
and highr, and the finalist with the widest bandwidth at slow that meets every
row and budget is kept. Unit counts may fall as well as rise; a count that
takes turns between values is held at the larger, and `sizes.md` names the
pass that held it (`doc/sizing.rst`). `sizes.toml` and `sizes.md` are
written only when sizing succeeds, through temporary files. Sizing succeeds
when the prediction meets every row of the specification at every corner; a
budget of the plan that is not kept (the bandwidth margin at slow, say) is
printed but does not stop it. When a row is missed, `size` prints the rows
with their best figures, writes nothing and exits with status 1, so `make
size` stops before it applies anything. `--write-unmet` writes such an
attempt anyway, with a first line that names the rows it misses, and still
exits with status 1; `stagesizer apply` refuses an attempt. `sizes.md` gives
every value with the rule that set it, its inputs and its history.
`stagesizer apply` writes the core (`xschem/tia_core.sch`), the replica
(`xschem/tia_replica.sch`, the same core with its input open), the top level
(`xschem/tia_pair.sch`), their symbols and `views/tia_pair.sym`, and draws
the part of the bias block (`xschem/tia_bias.sch`, `doc/bias_block.rst`)
below its marked line that follows the sizes: MPB1's and MPTG's units, RB1,
RB3's segments and MNTG. Every unit of a matched transistor and every segment
of a resistor is an instance of its own. The layout interleaves each resistor
of the core with the replica's as A B B A segments, so the loop chooses every
resistor's segment count and connection (series for a long one, two parallel
halves for a short one such as R_E2), writes them to `sizes.toml` and sizes on
the segmented schematic, and gives Q1 to Q4 even unit counts so that the
checkerboard rows are common-centroid (`doc/sizing.rst`, "Resistor
segments").

`make size` took 193 s on the 8-core machine, beside other runs: 59 passes on
the tables and 76 ngspice runs of the schematic with two workers (the run of
`make size` that wrote the sizes committed at 0131937). The plan's budget is 30 s on one
core (`signoff/pending`). A second run in its own
process writes the same bytes, which a test checks against the committed
files.

    stagesizer predict designs/tia_pair/sizes.toml
    stagesizer verify designs/tia_pair/sizes.toml [--corner tt --corner slow]

`predict` prints every row's predicted worst corner. `verify` netlists
`xschem/tia_pair.sch`, runs an ac and a noise analysis in the specification's
environment (the sizes' C_PD at IN, 1 pF and an AC-coupled 50 ohm on each
output) and
compares gain, bandwidth and noise with the prediction; it exits with status 1
when any differs by more than 15 %. At tt, slow and fast every figure lands
within 3.8 % (gain 0.996, bandwidth 1.013 to 1.030, noise 1.036 to 1.038 of
the prediction; `stagesizer verify designs/tia_pair/sizes.toml --corner tt
--corner slow --corner fast`, commit eab63b6), and a test holds tt
and slow to 15 % in CI. Bad input (an unreadable or out-of-range value, an
unknown topology or device, a missing or garbled table or sizes file, no
ngspice, no convergence) stops every command with one line and status 2, and
nothing already written is touched.

Every sizes file is checked on read, by `predict`, `verify`, `apply` and the
loop bench. Each table must be a table with every required key; the format
must be 2, the kit ihp-sg13g2 and the topology cb-tia. Unit counts n1 to n4
are even whole numbers from 2 to 1000, and each resistor's segments (an even
count of at least two, series or parallel) must give its value with their
heads. Every other value must be a finite, positive
number in its range: C_PD from 10 fF to 10 pF and the rate from 100 Mb/s to
50 Gb/s, as `stagesizer size` takes them on its command line; resistors from
1 ohm to 10 Mohm and above the two heads of an rppd of their width, at widths
from 0.5 um (Rppd.a) to 100 um; C_peak (0 for none) and C_C4 from 1 fF to
100 pF; I_REF1 from 1 uA to 3 mA (the npn13G2 tables' range for one unit), the
tail and bias currents from 1 uA to 20 mA and V_B3 from 0.1 to 2.625 V; the
tail width from 1 to 1000 um and its length one of the MOS tables' 0.45, 0.9
and 1.8 um; read-back corrections only for known corners and keys, with
factors from 0.1 to 10. A design of one Q1 unit is refused, because the
planted fault could not take one away.

## tia_pair's rows on the schematic

`make signoff-tia_pair` runs `signoff run signoff/tia_pair.toml`: the seven
xschem testbenches of `xschem/benches/` (`tia_pair_op`, `_ac`, `_noise`,
`_step`, `_offset`, `_psrr` and `_startup`, each drawn around `views/tia_pair.sym` with its
model block and the specification's environment) at the five corners of the
specification and the project's hot_hv (125 C, 2.625 V, rppd at bcs) and
cold_lv (-40 C, 2.375 V, slow devices). Each bench's model block opens with a
line that `stagesizer apply` writes from `sizes.toml`: C_PD, the coupling
capacitor of both outputs' 50 ohm loads and the noise sweep's stop, so a
variant is benched without editing a schematic, and `verify` refuses benches
that differ from the sizes. The op bench also gives the largest V_CE and the
power with 100 uA and with 1 mA into IN, and the ac and step benches run again
with 100 uA of DC input (`at = {iin = ["100u"]}`). Now that tia_pair has a
layout, signoff holds every row to its extraction (section Layout, tia_pair),
and the run ends SIGNOFF OPEN with the bandwidth on `signoff/pending`. Before
the layout, every row of this table was met on the schematic at every
corner, and the plan's budget of 3.85 GHz at slow was kept:

| row | tt | slow | fast | lowr | highr | hot_hv | cold_lv | limit |
|---|---:|---:|---:|---:|---:|---:|---:|---|
| gain (kohm) | 1.227 | 1.203 | 1.196 | 1.007 | 1.443 | 1.072 | 1.304 | >= 1 kohm |
| bandwidth (GHz) | 7.34 | 3.88 | 11.37 | 4.97 | 9.64 | 6.21 | 5.95 | >= 3.5 GHz |
| noise (nA) | 448 | 592 | 362 | 582 | 358 | 565 | 385 | <= 800 nA |
| peaking (dB) | 0.02 | 0.01 | 0.79 | 0.02 | 0.24 | 0.03 | 0.01 | <= 1 dB |
| power (mW) | 11.7 | 10.4 | 13.9 | 12.5 | 11.6 | 17.2 | 7.8 | <= 20 mW |
| largest V_CE (V) | 1.042 | 1.089 | 1.217 | 1.097 | 1.210 | 1.018 | 1.138 | <= 1.4 V |
| settling (ps) | 252 | 362 | 271 | 296 | 221 | 262 | 296 | <= 1000 ps |
| largest V_CE with light (V) | 1.168 | 1.104 | 1.239 | 1.099 | 1.245 | 1.292 | 1.139 | <= 1.4 V |
| power with light (mW) | 13.7 | 12.0 | 16.3 | 14.4 | 13.5 | 19.4 | 9.6 | <= 20 mW |
| peaking with 100 uA (dB) | 0.03 | 0.02 | 0.04 | 0.03 | 0.03 | 0.03 | 0.02 | <= 1 dB |
| settling with 100 uA (ps) | 387 | 604 | 271 | 429 | 359 | 418 | 315 | <= 1000 ps |
| start-up (ns) | 2741 | 3118 | 2385 | 2859 | 2566 | 2407 | 3380 | <= 5000 ns |
| largest V_CE during start-up (V) | 1.205 | 1.158 | 1.301 | 1.224 | 1.210 | 1.171 | 1.370 | <= 1.4 V |

The figures are `build/signoff/tia_pair/spec/values.csv` of `signoff run
signoff/tia_pair.toml` in the clean-clone `.ci/run` at commit 0131937, on the
segmented schematic, which took 315 s on the 8-core machine with its fault
checks. The offset row's |mean| + 3 sigma over 40 samples is 6.30 mV at tt,
7.80 mV at slow and 5.34 mV at fast in the same run. The noise at slow, 592
nA, keeps the plan's budget of 600 nA; the bandwidth at slow, 3.88 GHz, keeps
its 3.85 GHz by 25 MHz, where the loop's prediction reads 3.74 GHz
(`stagesizer:bandwidth-budget`). The loop bench reads a phase margin of 55.1
to 116.2 degrees over the seven corners, the least at fast. The three planted
faults are caught in the same run, the replica with one Q1 unit short by the
offset row (next section).
The loop takes R_F's bandwidth bound at X from eq. 3, so eq. 3 without its
(1 + A) leaves `stagesizer size` no sizes (R_F at most 477 ohm on the sizes of
1d2c558, under the gain row's floor, and eq. 11 disagrees) and fails the tables-only sizing test of
`make test-method`, which holds R_F within 5 % of the committed R_F; and
R_F at half its value (a patch to `designs/tia_pair/sizes.toml`, rebuilt by
`make apply`) fails the gain row.

### Offset, the planted fault and the crossings

The offset row runs the `tia_pair_offset` bench (an `.op`, printing
v(OUT) - v(OUTREF) and both output levels) through signoff's 40 fixed-seed
samples at tt, slow and fast. On the segmented schematic |mean| + 3 sigma is
6.30 mV at tt, 7.80 mV at slow and 5.34 mV at fast (`signoff run
signoff/tia_pair.toml` in `.ci/run` at commit 0131937). The same seeds run outside signoff with `make mc N=40
CORNER=slow` (`stagesizer mc`), which swaps the bench's libraries for the
kit's mismatch sections and gives every sample its own `.option seed`; `make
mc N=1000 SEED=1` runs more. Each run of `stagesizer mc` works in a folder of
its own under `build/mc/`, which it prints, so two runs under one root never
touch each other's samples. It first runs the op bench at the corner without
mismatch, and a sample whose OUT or OUTREF lies more than 100 mV from that
reading fails the whole run instead of giving a number: mismatch moves the
outputs by tens of millivolts, an operating point found in another state by
hundreds.

The planted fault leaves the replica's last Q1 unit in place as a dummy with
every terminal on VSS, as the layout will draw a unit the replica lacks. Every
device of the faulted block therefore takes the same draw from the kit's
random stream as in the clean block, and the two sets of 40 samples are paired
seed by seed: they differ by the fault's shift and by the lost unit's own draw.
The shift is 6.66, 8.41 and 5.34 mV at tt, slow and fast, 1.005 to 1.006 of
the loop's prediction, with a sigma of 0.55, 0.69 and 0.44 mV from seed to
seed, and the faulted set's own |mean| + 3 sigma is 13.29, 16.62 and 10.91 mV
against the 10 mV row. The clean sigma is 0.91 to 0.93 times the prediction.
These are the printed lines of `.venv/bin/python -m pytest -q -s
tests/tool/test_montecarlo.py -k planted_fault` at commit eab63b6. signoff's
fault check plants the same patch to the generator and the offset row catches
it.

Larger runs hold the row: 300 samples at tt from seed 104729 give |mean| +
3 sigma of 7.73 mV (sigma 2.53 mV), and 300 at slow from seed 7919 give 8.89
mV (sigma 2.95 mV) (`stagesizer mc --samples 300 --seed 104729 --corner tt
--workers 3`, and `--seed 7919 --corner slow`, at commit eab63b6). One slow
sample of those 300, seed 8130, reads +10.19 mV, a draw of 3.5 sigma. It is
kept as a fixed case that `make mc-draws` reruns (`stagesizer mc --samples 1
--seed 8130 --corner slow`, 10.185 mV) and is listed in `signoff/pending` as a
draw beyond the limit. With the sizes before the 10 mV search the same 300 tt
seeds held 7.54 mV and seed 104950 read +10.44 mV; with the sizes of
eab63b6 it reads 6.87 mV. On the segmented sizes of 278f976 seed 8130 reads
2.078 mV, so the draw beyond the limit no longer stands, and no draw beyond it
has been searched for on them (`stagesizer:offset-draws`, a listed strict
xfail).

Every `.op` of the whole block, and of `tia_bias` alone, reaches its point only
by gmin stepping, and ngspice prints "temperature limiting function received
NaN" on the way. The direct Newton iteration from zero does not converge while
the start-up transistor MNSK is in the circuit; without MNSK (or MPCM, or
MNEX) it converges directly. The NaN is the self-heating node of an npn13G2 in
a diverging iterate, and with the self-heating of every npn13G2 turned off the
message goes but gmin stepping is still needed. The point gmin stepping finds
equals the one that a full `.nodeset` of the bias block's nets reaches without
it, within 5 uV at 27 C and 84 uV at 125 C. This is not mended yet
(`stagesizer:op-convergence`); the window above holds every sample meanwhile.

`stagesizer crossings` reads `signoff/tia_pair.limits.toml` and
`signoff/tia_pair.toml` before it runs anything, and refuses in one line a
garbled file, a row without a name or figure, a limit that is not a number, a
judged row without a bound, two rows of one name, and a project row that would
change a locked row (the same name, or the same figure under the same
conditions, with another limit). `make crossings` runs the op and ac benches
at the 48 crossings of the ranges (devices, rppd, MIM, temperature and supply
each at either end) and writes them as a table to `doc/crossings.md` (commit
26f254e, 23 s with 6 workers). Power, V_CE and gain hold at every crossing.
Bandwidth falls to 3.36 GHz where rppd is at wcs and MIM at bcs at 125 C with
slow devices, and peaking reaches 2.00 dB where rppd is at bcs and MIM at wcs
at -40 C and 2.625 V with fast devices, crossings that no corner covers
because the corners tie the MIM to the devices; both are on
`signoff/pending`.

The loop bench (`stagesizer/probe.py`, a signoff command bench) measures the
loop gain T of the signal TIA around R_F with Tian's probe. It flattens the
netlist it is given and finds R_F by its nets, as the resistor from OUT to the
net of Q1's collectors and Q2's bases, and will read the extracted layout the
same way. The probe goes between R_F and OUT, in the environment of the ac
bench with no input current. Wiring capacitance from OUT to that net moves
with R_F, because it would otherwise bypass the probe. The bench prints |T| at
10 MHz, the frequency where |T| falls through 1 and the phase margin there.
These have no limit yet. Stretch rows run them at every corner, and goals
record them. The bench also runs on its own:

    .venv/bin/python -m stagesizer.probe --netlist build/spice/tia_pair.spice --corner tt

| loop figure | tt | slow | fast | lowr | highr | hot_hv | cold_lv |
|---|---:|---:|---:|---:|---:|---:|---:|
| phase margin (deg) | 60.7 | 84.9 | 43.7 | 80.0 | 46.7 | 64.4 | 72.8 |
| \|T\| at 10 MHz (dB) | 6.38 | 4.20 | 7.98 | 4.57 | 7.79 | 5.82 | 5.72 |
| crossover (GHz) | 5.10 | 2.93 | 8.10 | 3.58 | 6.84 | 5.01 | 3.70 |

The figures are the same run's at commit eab63b6. The probe reads C_PD and
the coupling capacitor from `designs/tia_pair/sizes.toml` (`--sizes`), so a
variant's loop is read in its own environment. The least margin, 43.7 degrees
at fast, is close to the 41 degrees of review L3 (`doc/design_review.rst`,
"Review of the loop's and the bias block's departures from the plan"). The
feasibility study read 60 degrees at tt and 44 at fast for NU4
(`tests/fixtures/study/NU4_tables.md`), with ideal bias sources in place of the
bias block, where we read 60.7 and 43.7.

The psrr bench puts 1 V AC on VDD, with C_PD at IN and no AC input, and reads
v(OUT) and v(OUT) - v(OUTREF) over v(VDD). The specification sets no limit on
them, so they are stretch rows without a bound, and goals.

Each output's 50 ohm load is AC-coupled by a capacitor chosen for the eye
alone: it droops by under 1 % over PRBS7's longest run of 7 bits, so C >=
7 / (rate x 0.01 x 50 ohm), taken at the next E6 value, 3.3 nF at 5 Gb/s and
6.8 nF at 2.5 Gb/s. It was 100 nF before, which held OUT low for tens of
microseconds after power-up (review X4). The noise sweep starts seven decades
under its stop, so its last point is the stop for any rate. The startup bench
ramps VDD from 0 V in 1 us and runs 100 us with Gear integration and a small
charge tolerance: with the defaults one 10 ns step carried the bias block's
start-up node through 1.5 V at slow and the run aborted. A transient of the
startup or step bench that ends short of its stop prints no figure. The
startup row holds the time until V(VB1), V(VB3), V(VTG) and the supply current
stay within 2 % of their `.op` values to 5000 ns at every corner, and the
project row `vce_startup` holds every V_CE of Q1 to Q4 of either TIA during
the same 100 us to 1.4 V. Both are met at every corner:

| figure | tt | slow | fast | lowr | highr | hot_hv | cold_lv |
|---|---:|---:|---:|---:|---:|---:|---:|
| v(OUT) / v(VDD) at 10 MHz (dB) | -14.3 | -14.3 | -14.4 | -13.9 | -14.7 | -14.6 | -13.6 |
| largest from 1 MHz to 10 GHz (dB) | -2.9 | -5.4 | -0.7 | -4.6 | -1.6 | -4.3 | -2.5 |
| (v(OUT) - v(OUTREF)) / v(VDD) at 10 MHz (dB) | -81.6 | -84.2 | -78.6 | -85.3 | -77.8 | -83.9 | -81.4 |
| largest from 1 MHz to 10 GHz (dB) | -31.4 | -37.4 | -25.7 | -36.6 | -26.3 | -34.3 | -32.2 |
| start-up of the bias and supply (ns) | 2697 | 3066 | 2356 | 2818 | 2538 | 2371 | 3323 |
| start-up of OUT and OUTREF (ns) | 1948 | 2316 | 1616 | 2138 | 1728 | 1721 | 2423 |
| largest V_CE during start-up (V) | 1.074 | 1.143 | 1.214 | 1.250 | 1.226 | 1.176 | 1.330 |

These are `build/signoff/tia_pair/spec/values.csv` of `signoff run
signoff/tia_pair.toml` at commit 26f254e. Before that commit Q4 of both TIAs
went past 1.4 V at six corners (1.590 V at hot_hv) for 150 to 480 ns after the
coupling capacitors had charged: the tail was still off, so R_C4 pulled Q4's
collector to within 0.1 V of VDD while OUT sat low, because V_B1 was near 0 V
and Q1 was off. The bias block now starts during the ramp, with a stronger
kick through MNSK, and MPSF bypasses the PG filter while V_TG is low, so the
tail and V_B1 lead the end of the ramp (`doc/bias_block.rst`, "Start-up of
the tail and Q4"). The least margin is 70 mV, Q3 at cold_lv.

## Layout

Every layout is drawn by the klayout.db scripts in `layout/`, from the
committed sources. `make gds` writes the primitives' test cells, the array test cells,
the bias block and tia_pair to `build/gds/` with `klayout -zz -r layout/build.py`,
which needs `KLAYOUT_PATH` set to the kit's KLayout folder for the SG13_dev
PCells (the Makefile sets it). `make netlists` writes the cells' schematics to
`build/spice/` and the testbenches to `build/benches/`. GDS, placement maps,
netlists and sign-off reports stay in `build/` and are never committed.

| file | contents |
|---|---|
| `layout/tech.py` | layer numbers and rule values, each named by its rule in the SG13G2 layout rules |
| `layout/prims/` | sg13_hv_nmos and sg13_hv_pmos, rppd, cap_cmim, the kit's npn13G2 PCell placed upright, via stacks, ties and the substrate guard ring (`ring.py`) |
| `layout/route.py` | straight wires and via stacks on a track grid, each as wide and with as many cuts as its DC current needs; a shape that touches or comes nearer than the layer's space to another net's shape raises at once |
| `layout/arrays.py` | matched npn13G2 row pairs in a checkerboard and matched rppd rows of A B B A segments with links of equal length, each with a dummy at every row end, and their placement maps |
| `layout/cells.py` | the primitives' test cells, and the array test cells at the committed sizes and currents |
| `layout/currents.py`, `layout/current_table.py` | the DC current table (`make currents`) and its reader |
| `layout/check_current.py` | the own current-density check of a built cell against its route record and the table |
| `layout/links.py` | A against B of each resistor row's links, from its extraction with wiring resistance |
| `layout/sides.py` | each unit's side read from its wiring in the GDS |
| `layout/tia_pair.py` | tia_pair: both TIAs in matched arrays, their lanes and trunks, the MIMs, its ring and tia_bias beside it |
| `layout/check_guard_ring.py`, `layout/check_centroid.py` | the own checks of the ring and of the matched pairs, on a GDS and its placement map |
| `layout/check_latchup.py` | the own latch-up check of a GDS: every part of N+Activ outside NWell within 20 um of a substrate tie (LU.b) |
| `layout/sheets.py` | the array test cells' schematics, written from the placement maps (`make sheets`) |
| `layout/tia_bias.py` | the bias block, drawn from its netlist in strips (long matched rows folded), its MIM over them, every wire sized from the current table |

The routing layers follow their use: Metal1 inside a unit, Metal2 vertical and
Metal3 horizontal between units, Metal4 for the bias nets, Metal5 and
TopMetal1 for the supplies. A unit that a device lacks (the replica's fault)
becomes a dummy in place, with every terminal on VSS, so nothing else moves.
Each array writes `build/gds/CELL.map.json` with every unit's device, side,
row, column, centre and nets; reading a missing, garbled or incomplete map
fails. For every even unit count from 2 to 12 the centroids of A and B agree
to one grid step, read from the map and from the GDS (`pytest
tests/layout/test_arrays.py`). With one unit fewer on one side the offset is
1583 nm for 4 and 3 units and 2561 nm for 10 and 9 (the same tests, printed
with `-s -k offset_reported`, on the working tree at c41272a).

### The array test cells

The array test cells are drawn at the committed sizes (Q1 to Q4 at n1 to n4
units a side, Q1 with one B unit fewer, and every resistor's row with its
segments) and signed off with the primitives by `make signoff`. Their xschem
schematics hold every unit and segment, dummies too, and LVS merges the series
segments and drops the shorted dummies. The resistor rows are extracted with
wiring resistance.

| test cell | contents | area (um2) | wiring (fF) |
|---|---|---:|---:|
| arr_npn_q1 | Q1: npn13G2 A and B, 4 units each, two checkerboard rows | 687.2 | 47.4 |
| arr_npn_q2 | Q2: 6 units each | 958.7 | 98.6 |
| arr_npn_q3 | Q3: 4 units each | 756.4 | 68.6 |
| arr_npn_q4 | Q4: 6 units each | 910.8 | 76.9 |
| arr_npn_q1_short | the Q1 pair with one B unit fewer, the replica fault's shape | 687.2 | 46.5 |
| arr_rppd_rs | R_S: 2 series segments of 10 um by 35.115 um a side | 3093.5 | 231.1 |
| arr_rppd_rl1 | R_L1: 4 series segments of 0.5 um by 48.955 um | 552.7 | 64.8 |
| arr_rppd_rf | R_F: 2 series segments of 3 um by 12.695 um | 415.1 | 35.2 |
| arr_rppd_rl2 | R_L2: 2 parallel segments of 5 um by 12.595 um | 939.7 | 58.8 |
| arr_rppd_re2 | R_E2: 2 parallel segments of 5 um by 3.76 um | 641.9 | 29.0 |
| arr_rppd_rc4 | R_C4: 2 parallel segments of 5 um by 12.17 um | 893.9 | 54.3 |

Area and wiring are `CELL.area_um2` and `CELL.wiring_fF` of `signoff run
signoff/prims.toml` at commit cfc5c35, which ends `SIGNOFF PASS`
(`build/signoff/prims/report.json`).

Every wire and via stack is drawn for its DC current, with the maximum current
densities of the SG13G2 Process Specification, section 2.15 (11 years at
105 C); the specification gives no figure at 125 C, so the hot corners are
held to the 105 C figures. The currents are `designs/tia_pair/currents.toml`,
which `make currents` writes from the operating point at slow, lowr and
hot_hv, in the dark and with 1 mA into IN, the largest per terminal and net.
With 1 mA of light Q2, Q3, R_L2 and R_E2 carry about 2.9 mA at hot_hv, so
Q2's and Q3's verticals are 1.47 um of Metal2 with four Via2 cuts where each
row's track meets them. `python -m layout.check_current build/gds/CELL.gds`
checks a built cell against its route record and the table, and `make test`
runs it on every array test cell. The links of each matched resistor pair are
drawn to equal length, width and cuts; from the rc extraction A and B differ
by 0.0000 ohm in every row (`python -m layout.links` after `signoff run
signoff/prims.toml`, commit cfc5c35), against limits of 0.2 ohm in
R_E2's row and 0.05 % of the resistor elsewhere. Each unit's side is read
from its wiring in the GDS (`layout/sides.py`), and the centroid tests require
it to equal the map's label. In an array test cell a side is the port label
its terminals reach; in tia_pair, whose inner nets carry no label, the units'
nets are joined into two circuits through the map's units, each named by the
ports it reaches (IN and OUT for the signal TIA, OUTREF for the replica), and
the units of one side of a group must share their nets. `doc/layout.rst` has the current table, the
widths and cuts drawn, the links counted from squares and cuts and from the extraction, and what
the checks leave out.

### tia_pair

`layout/tia_pair.py` draws the pair from the netlists of `tia_core`,
`tia_replica` and `tia_bias` and from the segments in `sizes.toml`. Each
matched device of the signal TIA (A) and the replica (B) is one array of
`layout/arrays.py` without a ring of its own: Q1 to Q4 in checkerboards,
R_S, R_L1, R_F, R_L2, R_E2 and R_C4 in A B B A rows, a dummy at every row
end. The arrays stand in seven slots from the bottom up: R_S; Q1 with R_F and
R_L1 beside it; Q2; R_E2 with the two tail transistors; Q3; Q4; R_L2 with
R_C4. Every port leaves its array outwards on Metal2 to a Metal3 lane of its
net in the channel between two slots; X, Y, c2, VB1 and VB3 run on their
lane alone where all their ports face one channel, and the other nets go on
to a Metal4 trunk, the signal TIA's on the left and the replica's and the
bias nets on the right, with VDD and VSS on both sides joined by Metal5
straps. C_C4 and C_peak of both TIAs lie over Q3, Q4 and the load rows,
clear of X and IN. A p+ ring to VSS closes round the pair, tia_bias with its
own ring stands to its right, and VDD, VSS, IN, OUT and OUTREF are labelled
in the top cell. A unit a TIA's netlist leaves on VSS (the replica fault) is
drawn as a dummy in its place, so the fault stays DRC and LVS clean.

`make signoff-tia_pair` runs `signoff run signoff/tia_pair.toml` on the
layout: DRC (the kit's KLayout deck) clean, LVS matched, and every row at
every corner on the netlist that Magic extracts from the GDS with its wiring
capacitance (`parasitics = "c"`; the resistance extraction works too, but a
noise run on it took over two minutes a corner, `layout:tia_pair-rc`). The
run at commit 493587f took 330 s with its four planted faults, and reads 50977.1 um2 for
tia_pair.area_um2 (tia_bias 12315.6 um2 of it) against the 25000 um2 stretch
row, and 3560 fF for tia_pair.wiring_fF. Every row but the bandwidth holds
after extraction:

| row | tt | slow | fast | lowr | highr | hot_hv | cold_lv | limit |
|---|---:|---:|---:|---:|---:|---:|---:|---|
| gain (kohm) | 1.225 | 1.201 | 1.195 | 1.005 | 1.442 | 1.070 | 1.302 | >= 1 kohm |
| bandwidth (GHz) | 2.19 | 1.48 | 3.06 | 1.89 | 2.37 | 1.94 | 2.21 | >= 3.5 GHz, missed |
| noise (nA) | 498 | 672 | 396 | 652 | 395 | 628 | 432 | <= 800 nA |
| peaking (dB) | 0.02 | 0.01 | 0.02 | 0.02 | 0.02 | 0.02 | 0.01 | <= 1 dB |
| power (mW) | 11.7 | 10.4 | 13.9 | 12.5 | 11.6 | 17.2 | 7.8 | <= 20 mW |
| offset, 3 sigma of 40 (mV) | 6.90 | 8.47 | 5.83 | | | | | <= 10 mV |
| V_CE (V) | 1.042 | 1.089 | 1.217 | 1.097 | 1.211 | 1.018 | 1.138 | <= 1.4 V |
| settling (ps) | 561 | 738 | 434 | 577 | 557 | 551 | 623 | <= 1000 ps |
| start-up (ns) | 2449 | 2670 | 2211 | 2495 | 2368 | 2161 | 2872 | <= 5000 ns |
| V_CE in start-up (V) | 1.226 | 1.203 | 1.332 | 1.241 | 1.211 | 1.262 | 1.360 | <= 1.4 V |
| loop phase margin (deg) | 131.3 | 150.0 | 122.9 | 144.5 | 125.4 | 134.8 | 136.4 | none |

The figures are `build/signoff/tia_pair/spec/values.csv` of that run. The
bandwidth falls from 3.88 GHz on the schematic (the table of section
"tia_pair's rows on the schematic") to 1.48 GHz at slow because X carries
about 60 fF of wiring (the table below), where `doc/wiring_budget.md` gives X
a budget of 1.23 fF (98 MHz per fF at slow). The Q1 and Q2 arrays alone put
33 fF on X: the capacitors on CA of arr_npn_q1 sum to 11.6 fF and on BA of
arr_npn_q2 to 21.4 fF in `signoff extract signoff/prims.toml arr_npn_q1
arr_npn_q2` at commit cfc5c35. The loop's crossing falls with it, from 2.0 to
7.4 GHz on the schematic (the run of `make signoff-tia_pair` in `.ci/run` at
c5e14da, before the layout) to 0.37 to 1.39 GHz, and its margin rises. Closing the bandwidth
needs the loop to size with the layout's wiring (`stagesizer:parasitics`),
so the row stays on `signoff/pending` with these figures.

The interleaved arrays couple each signal net to its replica twin, so OUTREF
follows each edge of OUT in part and recovers after it. The offset row holds
OUTREF with no input only.

`python -m stagesizer.wiring --extracted build/extracted/tia_pair.spice`,
after `signoff extract signoff/tia_pair.toml tia_pair` at commit 493587f, sums the
extracted capacitors on each net of both TIAs:

| net | signal TIA (fF) | replica (fF) | apart | budget (fF) |
|---|---:|---:|---:|---:|
| X | 59.7 | 52.7 | 11.7 % | 1.23 |
| Y | 61.7 | 72.2 | 14.5 % | 1.69 |
| IN | 31.1 | 24.3 | 21.9 % | 7.37 |
| e2 | 68.4 | 73.4 | 6.7 % | none |
| c2 | 76.4 | 69.8 | 8.7 % | none |
| c4 | 52.9 | 51.8 | 2.0 % | none |
| OUT, OUTREF | 77.0 | 68.2 | 11.5 % | 100 |

X, Y and IN are over their budgets, and six nets differ between the TIAs by
more than the plan's 5 %, because the slots are not mirror images (R_F and
R_L1 stand to the right of Q1); each is a row of `signoff/pending`. The
signal IN includes its trunk to the port. `make wiring-budget` (outside CI,
about 80 s) writes the budgets: X, Y and IN may each cost a third of the
bandwidth margin at slow or of the peaking margin at fast, whichever is
less, OUT and OUTREF a tenth of their 1 pF load, and a replica net its signal
net's budget.

The project's own checks pass on the built pair in `make test`: the guard
ring is closed round all 96 units of the map and tied to VSS
(`layout/check_guard_ring.py`), A and B of every group are 0 nm apart with a
dummy at every row end (`layout/check_centroid.py`), every wire and
stack is within the current-density limits (`layout/check_current.py`), and
every part of N+Activ outside NWell lies within 20 um of a substrate tie
(`layout/check_latchup.py`). The farthest part, 11.61 um from a tie, is
midway up CB3's units in tia_bias (`python -m layout.check_latchup
build/gds/tia_pair.gds`, commit 493587f). The
four faults of `signoff/tia_pair.toml` are caught in the run of
`make signoff-tia_pair` at commit 493587f: the R_F head
on OUT opened in the GDS by `tests/faults/open_rf_terminal.py` fails LVS
("port OUT lacks 1 rppd end"), the replica with one Q1 unit fewer, drawn as
a dummy and DRC and LVS clean, fails the offset row on the extraction
(17.1 mV, 3 sigma at slow), the halved R_F fails the gain row, and the
equation fault fails its test.

### tia_bias

The bias block is a cell of its own, with its own substrate ring to VSS and
the ports VDD, VSS, VB1, VB3 and VTG labelled on Metal4 in the top cell.
`layout/tia_bias.py` reads `build/spice/tia_bias.spice`, the netlist of the
schematic that `stagesizer apply` draws from `sizes.toml`, so a changed size
redraws the layout (a test applies 10 % more I_B1 and 60 mV more V_B3 and
finds MPB1's new unit count and RB3's new segment length in the GDS). The
schematic draws every unit and segment that the layout draws: the PG and PGF
mirrors as rows of single 2 um long fingers with dummies at the row ends, QCA
centred among QCB1 to QCB8, and the long resistors in series segments near 50 um
(`doc/bias_block.rst`). A matched row too long for the block is folded into
strips of consecutive parts between pairs of dummies, which keeps every
device's centroid at the row's centre, and the MIMs lie in shelves over the
strips. The decoupling is sized by its share of the input noise at slow:
each of CB1, CPF, CB3 and CTG went down a ladder from twice to a
sixty-fourth of its earlier value and kept the smallest rung that adds at
most 2 % to the integrated input noise and keeps 3.85 GHz at slow
(`.venv/bin/python -m tests.bias.decoupling_study --workers 2 --corners --margins`,
on the working tree at c5e14da that commit cfc5c35 draws). The study's last step runs
tia_pair's start-up at every corner and takes the cheapest single raise that
holds the vce_startup and startup rows: with CPF at a sixty-fourth, V_CE
reached 1.4389 V at hot_hv during start-up, and CPF at a half holds it
(largest 1.3898 V, at cold_lv). 12.33 pF are left of 24.04 pF, and the block
as drawn reads 594.99 nA at slow against 591.83 nA before (+0.53 %),
3.856 GHz against 3.878 GHz.
CB3 on VB3 is fourteen hv NMOS gates of 22 um by 2 um, which stay in
inversion at every corner and hold at least the 2.41 pF that the study
keeps (`tests/bias/test_moscap.py`). Their channels are 22 um wide, more than
the 20 um that LU.b of the SG13G2 layout rules (section 7.2) allows between any part of N+Activ
and a substrate tie, so their strip has a second row of ties to VSS over the
gate straps besides the row under the units, and `layout/check_latchup.py`
finds every part within 11.61 um of a tie (`python -m layout.check_latchup
build/gds/tia_bias.gds`, commit 493587f). The kit's DRC deck, as sign-off
runs it, judges LU.b by whole shapes and passes a unit with a tie within
20 um of any part of it, so the check stands in for the rest of the rule.

`make signoff-tia_bias` runs `signoff run signoff/tia_bias.toml`: DRC, LVS
and extraction of the cell, and the block's own rows on the extracted netlist
at the seven corners, from the `bias_char` testbench. The tail current must
lie within 5 % of the sizes' I_TAIL scaled as 1/R of the corner's rppd sheet,
and V_B3 within 20 mV of the sizes' V_B3; a test holds the rows' bounds to
`sizes.toml`. Only `SIGNOFF PASS` passes `make check`.

| figure | tt | slow | fast | lowr | highr | hot_hv | cold_lv |
|---|---:|---:|---:|---:|---:|---:|---:|
| tail current (mA) | 1.0016 | 0.8941 | 1.1222 | 1.0950 | 0.9182 | 1.0885 | 0.9211 |
| V_B3 (V) | 1.9393 | 1.9431 | 1.9346 | 1.9540 | 1.9267 | 1.9444 | 1.9424 |

The bounds are 0.9519 to 1.0521 mA at tt, 0.8654 to 0.9565 mA at the wcs
rppd corners (slow, highr, cold_lv), 1.0577 to 1.1690 mA at the bcs ones
(fast, lowr, hot_hv) and 1.9224 to 1.9624 V for V_B3. The figures are
`build/signoff/tia_bias/spec/values.csv` of `make signoff-tia_bias` at
commit 493587f, which ends `SIGNOFF PASS`, with an area of 12315.6 um2 and 2346 fF of
extracted wiring capacitance (`tia_bias.area_um2`, `tia_bias.wiring_fF`),
against 28357 um2 and 2197 fF before the decoupling study. The floorplan's
budget for the block is 8000 um2, so `layout:bias-area` stays open. Start-up and the two loops' phase margins are held on
the schematic by `pytest tests/bias` (`bias_block:extracted-rows`).
