The layout of the matched rows
==============================

tia_pair is drawn from its committed sizes by the klayout.db scripts in
``layout/``. The matched devices of the signal TIA (A) and the replica (B)
stand in rows: npn13G2 units in two checkerboard rows with a dummy at each
row end, and rppd segments interleaved A B B A with a dummy segment at each
end. ``layout/route.py`` joins them with straight wires on a track grid
(Metal2 vertical, Metal3 horizontal) and via stacks. This note covers what
the router needs to draw rows that carry tia_pair's currents and match: the
current each wire carries, equal links in the resistor rows, the test cells at
the sizes and the check that each unit is wired to the side its label says.

Current density
---------------

Every wire and via stack is drawn for the DC current it carries, with the
maximum current densities of the SG13G2 Process Specification, section 2.15
(Maximum Current Densities), which hold for 11 years at 105 C.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - layer
     - DC current allowed
   * - Metal1
     - 0.36 mA up to 0.36 um wide, 1 mA per um of width above
   * - Metal2 to Metal5
     - 0.6 mA up to 0.3 um wide, 2 mA per um of width above
   * - contact (Cont)
     - 0.3 mA a cut
   * - Via1 to Via4
     - 0.4 mA a cut
   * - rppd
     - 1.2 mA per um of width

The specification gives no figure at 125 C, so the hot corners (slow, lowr
and hot_hv, all at 125 C) are held to the 105 C figures. The datasheet will say
so. TopMetal1 and TopVia1 have no figure in the table the project uses, so a
wire or stack that reaches them with current fails the check until one is
added (``layout:topmetal-current``).

The currents come from ``designs/tia_pair/currents.toml``, which
``make currents`` (``layout/currents.py``) writes from six operating points of
the ``tia_pair_op`` bench: slow, lowr and hot_hv, each in the dark and with
1 mA DC into IN. A 0 V source in front of every pin of every device of
tia_core, tia_replica and tia_bias gives each terminal's current, and each run
is checked by Kirchhoff's current law at every internal net and against the
bench's own supply current. For every device terminal the table keeps the
largest current over the six runs and over both TIAs; for every net it keeps
half the sum of its terminals' currents, which bounds the current in any wire
of the net. The table is committed with its generator, and a test holds it
equal to a fresh run.

With 1 mA of light the signal TIA's Q1 turns off, R_S carries the whole
photocurrent and X rises, so Q2, Q3, R_L2 and R_E2 carry about 2.9 mA at
hot_hv, nearly three times their 1.0 mA in the dark at slow. These set the
widest wires:

.. list-table:: Largest currents (``designs/tia_pair/currents.toml`` of ``make currents``, committed at f595771)
   :header-rows: 1
   :widths: 28 18 54

   * - terminal
     - current
     - run
   * - Q1 C, E
     - 0.232, 0.233 mA
     - lowr, 1 mA, replica
   * - Q2 C, E
     - 2.930, 2.936 mA
     - hot_hv, 1 mA, signal TIA
   * - Q3 C, E
     - 2.922, 2.930 mA
     - hot_hv, 1 mA, signal TIA
   * - Q4 C, E
     - 1.314, 1.320 mA
     - lowr, 1 mA, replica
   * - R_S
     - 1.000 mA
     - hot_hv, 1 mA, signal TIA
   * - R_F, R_L1
     - 0.219, 0.019 mA
     - lowr and hot_hv, 1 mA
   * - R_L2, R_E2, R_C4
     - 2.924, 2.936, 1.314 mA
     - hot_hv (R_L2, R_E2) and lowr (R_C4), 1 mA
   * - tia_pair VDD
     - 7.40 mA
     - hot_hv, 1 mA

The router takes the table and a key for each net of the cell, and every wire
and stack gets the share of its net's current it carries: a unit's own stack
one unit's share, a row's track the units of that row, the vertical that joins
the rows the whole device. A stack with fewer cuts than its current needs
grows into a square array, and a wire narrower than its current needs is
widened. The widths and cuts drawn for side A of each array test cell (side B
is drawn alike) are these:

.. list-table:: Widths and cuts drawn (``build/gds/CELL.route.json`` of ``make gds`` at commit f595771)
   :header-rows: 1
   :widths: 18 82

   * - test cell
     - drawn
   * - arr_npn_q2
     - C and E verticals 1.47 um of Metal2 (2.93 mA); row tracks 0.74 um of
       Metal3 (1.47 mA, three units); four Via2 cuts where a track meets its
       vertical; two cuts on each unit (0.49 mA)
   * - arr_npn_q3
     - as arr_npn_q2 at 2.93 mA; collector straps 0.74 um of Metal1
       (0.73 mA a unit) with two cuts
   * - arr_npn_q4
     - verticals 0.70 um (1.32 mA), tracks 0.33 um (0.66 mA), two cuts where
       a track meets its vertical, one on each unit
   * - arr_npn_q1
     - every wire at its minimum (0.23 mA at most), one cut a stack
   * - arr_rppd_rs
     - links 0.70 um of Metal2 and Metal3 (1.0 mA), four cuts a stack
   * - arr_rppd_rl2, arr_rppd_re2
     - links 1.47 um (2.9 mA for both halves), four cuts a stack (1.47 mA a
       half)
   * - arr_rppd_rc4
     - links 0.70 um (1.31 mA), two cuts a stack
   * - arr_rppd_rf, arr_rppd_rl1
     - links 0.29 um, one cut a stack (0.22 mA at most)

Each built cell writes its routing to ``build/gds/CELL.route.json``: every
wire with its centre line and width, every stack with its cuts, and every rppd
body with its width, each with its net and share. ``layout/check_current.py``
is the project's own check of the GDS against that record and the table. It
fails where the GDS metal does not cover the width a wire's current needs
along its centre line, where a via layer of a stack has fewer cuts inside the
overlap of its two metals than the current needs, where an rppd body is
narrower than its current needs, where a label or a net has no current in the
table, and on any input it cannot read. The hand point of its tests is Q2's
emitter in the dark: 1.02 mA needs 0.51 um of Metal2 and three Via2 cuts.
``make test`` runs it on every array test cell. The primitives' own test cells
(one device each, for the characterisation benches) hold no routed metal and
carry only their bench's current, so the check does not run on them. Its
limits are listed under ``layout:current-check-scope`` in ``signoff/pending``.

Resistor links
--------------

In an A B B A row A's series link spans three segment pitches and B's one.
Drawn as two equal tracks, A's link in the first R_S row was 31.6 um of Metal3
against B's 10.9 um, about 6 ohm apart. A parallel row has the same
difference, because A's outer segments lie farther from the tap than B's inner
ones. Each link is now drawn as a stack on each head, a Metal2 riser to the
link's Metal3 track beyond the heads, and the track. The link with the shorter
run along the row lies farther out, so that its risers make up exactly the
difference, and risers and track have one width, the widest the link's
current and pads need. Metal2 and Metal3 have the same sheet resistance, so
the two links of a matched pair have equal squares, equal bends and equal cuts.
The price is one segment pitch of height on the side where the links turn
(about 10.4 um in the R_S row).

The resistor rows are extracted with wiring resistance (``parasitics = "rc"``
in ``signoff/prims.toml``). ``layout/links.py`` solves each side's resistance
from P to M on the extracted network, with every rppd segment at the kit's
value at tt, so the difference between the sides is the difference of their
links. ``make signoff`` runs it after the primitives are signed off and fails
when a row's difference reaches 0.2 ohm in R_E2's row (0.2 mV of offset at
about 1 mV an ohm in Q2's emitter) or 0.05 % of the resistor elsewhere.

.. list-table:: A against B from the extraction (``signoff run signoff/prims.toml`` then ``python -m layout.links``, commit f595771)
   :header-rows: 1
   :widths: 22 22 22 17 17

   * - row
     - A (ohm)
     - B (ohm)
     - A - B (ohm)
     - limit (ohm)
   * - arr_rppd_rs
     - 1854.0626
     - 1854.0626
     - 0.0000
     - 0.9270
   * - arr_rppd_rl1
     - 100231.0505
     - 100231.0506
     - -0.0000
     - 50.1155
   * - arr_rppd_rf
     - 2285.6068
     - 2285.6068
     - 0.0000
     - 1.1428
   * - arr_rppd_rl2
     - 339.8947
     - 339.8947
     - 0.0000
     - 0.1699
   * - arr_rppd_re2
     - 110.7346
     - 110.7346
     - 0.0000
     - 0.2000
   * - arr_rppd_rc4
     - 333.9645
     - 333.9645
     - 0.0000
     - 0.1670

A hand count of the links, squares of Metal2 and Metal3 times 0.088 ohm and
9 ohm a cut over each stack's cuts (the typical figures of the kit's Magic
extraction rules), gives 13.0 ohm for R_S's series link against 16.3 ohm from
the extraction (the extraction also holds the heads' Metal1), and 5.0 ohm for
each of R_E2's paths against 6.2 ohm (``pytest -s tests/layout/test_links.py``,
commit f595771). The test holds the two within 25 %.

The links are not small against the low resistors, and no figure of the
schematic has them yet: the extraction reads R_E2 as 110.7 ohm against its
sized 104.5 ohm (6 %, two Via1 and two Via2 stacks of four cuts at 9 ohm a
cut in each path), R_C4 as 334.0 against 322.6 ohm, R_L2 as 339.9 against
333.6 ohm and R_F as 2285.6 against 2238.7 ohm. They are listed as
``layout:resistor-wiring`` until the loop sizes with the extraction.

The test cells at the sizes
---------------------------

``layout/cells.py`` draws the array test cells from
``designs/tia_pair/sizes.toml``: Q1 to Q4 at n1 to n4 units a side, Q1 with one
B unit fewer (the replica fault's shape), and each resistor's row with its
segments, at the currents of the table. The primitives' sign-off then covers
what the pair will draw. Every segment length is written to ``sizes.toml`` on
the 5 nm grid, and ``sizes.md`` gives the resistance of the drawn segments
beside each value.

.. list-table:: The array test cells (``signoff run signoff/prims.toml`` at commit cfc5c35, ``SIGNOFF PASS``)
   :header-rows: 1
   :widths: 22 48 15 15

   * - test cell
     - contents
     - area (um2)
     - wiring (fF)
   * - arr_npn_q1
     - Q1: 4 and 4 units
     - 687.2
     - 47.4
   * - arr_npn_q2
     - Q2: 6 and 6 units
     - 958.7
     - 98.6
   * - arr_npn_q3
     - Q3: 4 and 4 units
     - 756.4
     - 68.6
   * - arr_npn_q4
     - Q4: 6 and 6 units
     - 910.8
     - 76.9
   * - arr_npn_q1_short
     - Q1: 4 and 3 units
     - 687.2
     - 46.5
   * - arr_rppd_rs
     - R_S: 2 series segments of 10 um by 35.115 um a side
     - 3093.5
     - 231.1
   * - arr_rppd_rl1
     - R_L1: 4 series segments of 0.5 um by 48.955 um
     - 552.7
     - 64.8
   * - arr_rppd_rf
     - R_F: 2 series segments of 3 um by 12.695 um
     - 415.1
     - 35.2
   * - arr_rppd_rl2
     - R_L2: 2 parallel segments of 5 um by 12.595 um
     - 939.7
     - 58.8
   * - arr_rppd_re2
     - R_E2: 2 parallel segments of 5 um by 3.76 um
     - 641.9
     - 29.0
   * - arr_rppd_rc4
     - R_C4: 2 parallel segments of 5 um by 12.17 um
     - 893.9
     - 54.3

Sides from the nets
-------------------

The placement map labels every unit A, B or dummy, and the array schematics
are written from the same map, so neither a centroid taken from the labels nor
LVS could tell a pair wired row by row (all of row 0 to A, all of row 1 to B)
under correct labels. ``layout/sides.py`` reads each unit's side from the GDS
instead. It joins Metal1 to TopMetal1 and the vias between them into nets,
names each net by the port labels of the top cell, probes every npn unit's C,
B and E pins and every rppd segment's heads, and follows a series chain's link
nets to its ends. A unit is A only when all its terminals reach A's ports, B
likewise, and dummy when all reach VSS; anything else is reported with what it
reached. The centroid tests take each unit's side from this trace and require
it to equal the map's label, and ``pytest tests/layout/test_sides.py`` holds it
on every array test cell. A deliberate test bug,
``tests/layout/patches/rows_wired_by_row.patch``, applied to a copy of
``layout/arrays.py`` wires row 0 to A and row 1 to B with the labels unchanged;
the centroid from the labels still agrees to one grid step, and the trace
reports every unit on the wrong row.

The pair
--------

``layout/tia_pair.py`` assembles tia_pair from the arrays above. It reads the
netlists of tia_core, tia_replica and tia_bias that xschem writes, so a unit
that a TIA's netlist leaves with every terminal on VSS is drawn as a dummy in
its place; a resistor whose segments in the netlist differ from those of
``sizes.toml`` in count, width, length or chaining is refused, and so is a
device the floorplan does not draw (``tests/layout/test_tia_pair.py``).

Every array is drawn without a ring of its own and stands in one of seven
slots, bottom to top: R_S; Q1 with R_F and R_L1; Q2; R_E2 with the tails;
Q3; Q4; R_L2 with R_C4. A port leaves its array outwards: an npn13G2
device's Metal2 vertical up or down, towards the channel that already holds
more of its net's ports; a resistor row's end from its head or from its
outermost riser, away from the body. Each port rises on Metal2 to a Metal3
lane of its net in the channel beside the slot, and each lane is as wide as
its ports' share of the net's current needs. A net whose ports all face one
channel (X, Y, c2, VB1 and VB3 where they do) stays on its lane; every other
lane runs on to the net's Metal4 trunk beside the column. The lanes are
stacked in each channel so that ports rising from below meet the lowest and
ports falling from above the highest. Metal4 and Metal5 are free over the
arrays, which route on Metal1 to Metal3.

C_C4 and C_peak of both TIAs lie over the column from the top down, so they
keep off X and IN in the lower slots. Each bottom plate (VSS) runs on Metal5
to a VSS trunk, each top plate through a TopMetal1 tab and a TopVia1 to a
Metal5 island over its own trunk. The ring (``layout/prims/ring.py``) now
stands its contacts one contact pitch apart all the way round, corners
included: the ring grows until each side of its contact line is a whole
number of pitches. Before, each corner left a gap of 395 to 490 nm, which
the guard-ring check found (``python -m layout.check_guard_ring`` on
``arr_npn_q1`` and on tia_pair, on the working tree at c5e14da).

The own checks run on the built pair in ``make test``. At commit cfc5c35
(``python -m layout.check_guard_ring build/gds/tia_pair.gds``, and
``check_centroid`` and ``check_current`` alike)
``layout/check_guard_ring.py`` finds the ring closed round all 96 units of
the map and tied to VSS, ``layout/check_centroid.py`` finds A and B of every
group 0 nm apart with dummies at every row end (the units' sides read from
their wiring, tia_bias's units left out through the map's ``apart`` list),
and ``layout/check_current.py`` finds every wire and stack of the pair within
the current-density limits. At commit 493587f
``python -m layout.check_latchup build/gds/tia_pair.gds`` finds each of the
pair's 108 parts of N+Activ outside NWell within 20 um of a substrate tie
(LU.b, SG13G2 layout rules, section 7.2), the farthest 11.61 um away, midway up the
units of CB3 in tia_bias (doc/bias_block.rst, Layout). In the array test
cells arr_npn_q1 to arr_npn_q4 the farthest part is 2.1 um from a tie (the
same command on their GDS). The check reads Activ, pSD and NWell only. N+Activ
is Activ outside pSD and NWell, and a tie is Activ under pSD outside NWell,
so Activ under an nSD block would count as N+Activ and Activ under a PWell
block as N+Activ or as a tie. The project draws neither block. The pair's
figures and its rows after extraction are in the README.
