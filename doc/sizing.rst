The sizing loop
===============

``stagesizer size cb-tia --cpd C --rate R`` sizes tia_pair's core for a
photodiode capacitance and a bit rate. It works on the device tables alone:
``stagesizer/dc.py`` solves the operating point of the whole block (signal TIA,
replica and bias) at any corner, ``stagesizer/predict.py`` solves the
small-signal cascade and its noise, and ``stagesizer/offset.py`` finds each
mismatch source's gain to OUT from the operating point. The steps live in
``stagesizer/topologies/cb_tia.py`` and the iteration in ``stagesizer/loop.py``.
The candidates it keeps are then settled again with the schematic read back:
each pass draws the trial sizes into a copy of the schematics, runs an ``.op``
of the whole block at all seven corners in ngspice, and moves the bias the
loop assumes (I_REF1, the follower's tail, V_B3 and the bias block's own
current) onto what the drawn bias block gives there. C_peak is then chosen on
ngspice's peaking.

How each value is set
---------------------

The loop follows the plan's order. Every value below is recorded with the
rule that set it and that rule's inputs.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - value
     - rule
   * - V_IN = R_S I_C1
     - Q1's V_CE reaches 0.45 V (the model's 0.4 V and 50 mV) at the least
       dark corner, one of the 125 C corners.
   * - R_C4
     - Q4's V_CE with 1 mA into IN, where Q1 is cut off and only the tail
       flows through R_C4, is aimed 10 mV under the 1.3 V ceiling.
   * - V_B3
     - V_C2 sits in the middle of the range that keeps Q2 and Q3 between the
       floor and the ceiling, dark and with 1 mA, at every corner.
   * - I_C2
     - The second stage's share of the supply budget at tt (5.1 mA for the
       block, 1 mA for each follower, the bias block's own current).
   * - A and V_RE2
     - A is the smaller of the window's V_RL2 / (V_RE2 + V_T) and what eq. 2
       allows for GBW_A = I_C2 / (C_Y (V_T + V_RE2)) at the target phase
       margin; V_RE2 starts at V_T and rises until the two meet.
   * - R_F
     - The least R_F that meets the gain row at lowr with 2 % margin,
       R_F >= Z_T,min (1 + T) / T / s, with T and s read from the cascade at
       lowr. Eq. 3 at X at slow gives the largest, with eq. 11 as its
       cross-check; a candidate whose converged least exceeds its largest
       stops with both values.
   * - I_C1, R_S
     - I_C1 = (R_F I_C1) / R_F and R_S = V_IN / I_C1.
   * - R_L2, R_E2
     - V_RL2 / I_C2 and V_RE2 / I_C2.
   * - I_tail
     - What the supply budget at tt leaves for the follower.
   * - n1, n2, n4
     - The offset budget at slow (|mean| + 3 sigma within 9 mV) after the
       resistors' and Q3's share, shared among Q1, Q2 and Q4 so that the
       capacitance they put on X and Y is least, with every unit's f_T at
       slow at least eight times 0.7 times the bit rate. Eq. 12 gives Q2's
       noise optimum and the larger count is taken, up to the next even
       count.
   * - n3
     - Half of n2, up to the next even count, and at least two.
   * - segments
     - Each resistor's segment count and connection, from its value and width
       by the rule in *Resistor segments* below.
   * - C_C4
     - The R_C4 C_C4 pole at a fiftieth of the band.
   * - C_peak
     - The widest bandwidth at slow whose peaking stays within 0.8 dB at fast
       and highr, dark and with 100 uA into IN. On the tables the
       prediction's peaking decides. With the schematic read back, ngspice
       reads the peaking of the prediction's choice at those four points, the
       prediction's target is moved by what it reads high there (0.07 dB for
       the committed design), and the sweep proposes again, at most three
       times; the widest of the trials that ngspice holds within 0.8 dB is
       kept. Where no C_peak holds the target, V_RE2 gets a floor 30 % higher
       and the loop runs again.
   * - R_F I_C1
     - Searched on the tables in steps of 10 mV from 0.37 V, up and down,
       each candidate started from its neighbour's converged sizes. A
       direction ends at the window's range (0.28 to 0.49 V), at a candidate
       that stops, or after two candidates in a row that widen nothing. The
       two widest are settled again with the schematic read back, and the
       one with the widest bandwidth at slow that meets every row and budget
       is kept (failing that, every row).

A pass moves every continuous value half way to its new value. Unit counts are
taken as proposed, up or down. A count whose proposal comes back to a value it
left (4, 6, 4, say) is held at the largest value of that cycle for the rest of
the candidate's loop, and ``sizes.md`` gives it the rule "held at the largest
of ..." with the pass that held it and what the last pass proposed. The loop
stops when nothing moves by 1 % or more, or after 20 passes with the names of
what still moves.

The read-back also carries what the drawn bias block costs. At slow it gives
I_REF1 0.982 and the tail 0.981 of what the loop's model of the bias assumes
(``make size`` at the commit of the committed design below), and every later
pass sizes with those factors, so the bandwidth at slow that the loop reports
already includes the lower Q1 current.

Even unit counts
----------------

The layout draws each matched npn13G2 device of the signal TIA and the
replica as a checkerboard of two rows (A B A B over B A B A). The two
centroids coincide only for an even count: with 9 units a row holds 5 A and
4 B over 4 A and 5 B, and the centroids sit a row pitch over 9 apart. The
loop therefore takes every count of Q1 to Q4 up to the next even number, and
``stagesizer apply``, ``predict`` and ``verify`` refuse a sizes file with an
odd count.

Resistor segments
-----------------

The layout draws each resistor of the core as equal rppd segments, interleaved
A B B A with the replica's in one row, so every resistor has an even number of
segments, at least two. Segments are another circuit than one body. The kit's
rppd model puts half of a body's capacitance, head included, on each terminal,
so two series segments put a quarter of the body on each end and half of it on
the link between them, and every series segment brings two contact heads,
whose temperature coefficient (-950 ppm/K) is not the body's. With every
resistor of the sizes committed at 26f254e split in two series segments and
nothing resized, the peaking at fast rose from 0.59 to 3.24 dB (design review,
row X2).

The loop chooses each resistor's segments by one rule, ``dc.segments_for``:

- A resistor whose two series halves would each be at least as long as they
  are wide is drawn in series segments at its own width, in the least even
  count whose segments are at most 50 um long (the height of a resistor row).
  The least count keeps the extra heads few.
- Otherwise the series halves would be shorter than wide and their heads a
  large share of them, so the resistor is split across its width: two
  parallel segments of half the width, each twice the value, which keep the
  length and the heads' share of one body. Each half must still be 0.5 um
  wide and long (Rppd.a and Rppd.e).

Each segment's length is set so that the segments give the resistor's value
at tt, heads included. For the committed sizes this gives R_S, R_F and R_L1 in
2, 2 and 4 series segments and R_L2, R_E2 and R_C4 in two parallel halves of
5 um. ``sizes.toml`` holds each resistor's count, connection and the
segment's w and l, and reading it refuses a count that is odd or under two, a
connection other than series or parallel, and a segment whose w or l does not
give the resistor's value (within 1e-5 of its length), so what ``apply`` draws
is the resistor the sizes name. ``apply`` draws every segment as an rppd
instance of its own (R_F_0 and R_F_1, joined by the net r_f_link1), so the
read-back, the C_peak choice, the benches and LVS see the same circuit.

The prediction carries the segments too. The operating point takes each
resistor's value at a corner as its segments' bodies and heads there. The
cascade puts each segment's terminal capacitance on the resistor's ends, gives
every link between two series segments its own node with the capacitance of
the two terminals on it, and draws each segment's thermal noise across it. On
the segmented schematic of the study's NU4 sizes the prediction lands within
5 % of ngspice's bandwidth and 0.3 dB of its peaking at slow and fast
(``tests/topology/test_cb_tia.py``); before the re-sizing, the committed sizes
in segments read 4.74 GHz at slow and 3.73 dB of peaking at fast in ngspice
against a prediction of 4.60 GHz and 3.66 dB.

Where the loop leaves the paper
-------------------------------

Eq. 13 holds Q1's current density fixed, so its optimum C_pi1 comes with a
current in proportion to the units. Here I_C1 is set by the window, and an
HBT's g_m = I_C / V_T does not grow with its area, so more units only add
C_pi and C_mu. Eq. 13 asks for about 13 units for 0.3 pF, which would put Q1
near 15 uA a unit; the count is set by the offset budget and f_T instead, and
eq. 13's figure is printed beside it.

The largest R_F is eq. 3 applied at X, the input of the inner shunt-feedback
amplifier (Q2 to Q4 with R_F). Q1's collector capacitance C_cs1 + C_mu1 takes
the place of C_PD, the bootstrapped C_pi2 that of C_g, and C_mu2 that of C_gd.
Q2's collector goes into the cascode's emitter, so its C_mu is multiplied by
1 + g_m2 / g_m3 (about 2) rather than eq. 3's 1 + A, and the loop hands eq. 3
the capacitance that gives that product. Eq. 11 with R_L1 far above R_F must
put the X pole of the same R_F on the target, or the loop stops. When the
gain floor at lowr asks for more than eq. 3 allows, no R_F meets both and the
candidate stops with both values.

Eq. 2 sees only the second stage's pole. The input pole and the follower into
1 pF take the rest of the loop's phase, so the loop asks eq. 2 for 80 degrees.
On the segmented schematic that leaves 55.1 degrees on the whole loop at fast
in the loop bench (``signoff run signoff/tia_pair.toml`` at 278f976), where
the one-body design before it left 43.7 degrees, against the study's 44
degrees for NU4.

The bias block the loop assumes
-------------------------------

The loop models the bias block by what it must deliver: reference currents
that follow the rppd sheet's corner as 1/R, V_B1 from a diode-connected unit
over n1 R_S, V_B3 as a buffered fixed voltage, and a supply current of its own
(0.5 mA at tt). The drawn block (``xschem/tia_bias.sch``,
``doc/bias_block.rst``) comes close but not exactly: its currents fall about
2.5 % from 27 C to 125 C, its V_B3 moves by up to 25 mV, and it draws about
0.25 mA. With a flat reference voltage the prediction had lost 2 % of NU4's
bandwidth at slow, so the difference matters.

The schematic read back
-----------------------

``stagesizer size`` therefore settles the R_F I_C1 it keeps a second time
with the schematic in the loop (``stagesizer/verify.py``, ``Extraction``).
Each pass draws the trial sizes into a copy of the schematics, netlists
``tia_pair`` with xschem, runs an ``.op`` of the whole block at all seven
corners and reads Q1's current, the tail's current, V_B3 and the supply
current back. The model's I_REF1, tail and own current are scaled, and V_B3
set, corner by corner so that the operating point the tables give is the one
ngspice gives. Every transistor's capacitances, conductances and noise then
come from the tables at that simulated operating point. For tia_pair the pass
is run after the candidates were tried on the tables alone, because it costs
seven ngspice runs.

How the model was checked
-------------------------

The operating point, the cascade and the offset budget were compared with the
feasibility study's ngspice runs of its sizing NU4 (copied into
``tests/fixtures/study``), with the study's ideal bias sources:

- node voltages within 4 mV and the core's supply current within 1 % at all
  seven corners, dark and with 100 uA and 1 mA into IN;
- gain within 3 %, bandwidth within 5 % and integrated noise within 5 % at six
  corners; the prediction reads the peaking at fast 0.15 dB above ngspice;
- the offset sigma at tt, slow and fast within 12 % of the 40-sample runs, and
  the planted fault's shift within 5 % of the paired shift.

These are the tests in ``tests/topology/test_dc.py`` and
``tests/topology/test_cb_tia.py``.

Predicted figures
-----------------

Each run below is ``stagesizer size cb-tia`` at commit ba3571e on the 8-core
machine, each pinned to a core of its own with ``taskset``. That commit sized
on the tables alone, before the read-back from ngspice and the power with light
guarding the supply budget were added; the committed design further down is
the present loop's.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * -
     - 0.3 pF, 5 Gb/s
     - 0.15 pF, 10 Gb/s
     - 0.5 pF, 2.5 Gb/s
   * - command
     - ``--cpd 0.3p --rate 5G``
     - ``--cpd 0.15p --rate 10G``
     - ``--cpd 0.5p --rate 2.5G``
   * - outcome
     - sizes, every row met
     - no sizes
     - sizes, every row met
   * - units of Q1, Q2, Q3, Q4
     - 4, 8, 4, 5
     -
     - 11, 6, 3, 3
   * - R_S, R_F, R_L2, R_E2, R_C4 (ohm)
     - 1656, 1812, 439, 63.7, 462
     -
     - 1401, 1636, 465, 24.4, 544
   * - R_F I_C1, C_peak
     - 0.37 V, 0.863 pF
     -
     - 0.37 V, none
   * - gain, worst (lowr)
     - 1.02 kohm
     -
     - 1.03 kohm
   * - bandwidth, worst (slow)
     - 3.72 GHz
     -
     - 2.13 GHz
   * - noise, worst
     - 600 nA (slow)
     -
     - 358 nA (lowr)
   * - peaking, worst (fast)
     - 0.773 dB
     -
     - 0.456 dB
   * - power with light, worst (hot_hv)
     - 19.4 mW
     -
     - 19.3 mW
   * - offset, worst (slow)
     - 8.75 mV
     -
     - 8.64 mV
   * - largest V_CE with light (hot_hv)
     - 1.29 V
     -
     - 1.29 V
   * - planted fault
     - caught at tt, slow and fast
     -
     - caught at slow only
   * - passes, time
     - 25 in 14.6 s
     - stops after each candidate's first pass
     - 15 in 11.0 s

Those three columns predate the 10 mV search. The committed design and the
variants below are the present loop's.

The committed design
--------------------

``make size`` wrote the sizes committed at 278f976 in 136 s, with 76 ngspice
runs of the schematic on two workers: 4, 6, 4 and 6 units of Q1 to Q4, R_S
1.84 kohm, R_F 2.24 kohm, R_L2 334 ohm, R_E2 104 ohm, R_C4 323 ohm and C_peak
819 fF, at R_F I_C1 = 0.48 V, with R_S, R_F and R_L1 in 2, 2 and 4 series
segments and R_L2, R_E2 and R_C4 in two parallel halves. Of the 15 candidates
on the tables, 0.48 V (3.89 GHz at slow) and 0.47 V (3.85 GHz) were settled
again with the schematic read back, and 0.48 V kept the wider bandwidth with
every row met; 0.49 V finds no R_F, because the gain floor at lowr (2226 ohm)
passes eq. 3's bound (2178 ohm). With the schematic read back it predicts
1.01 kohm at lowr, 3.74 GHz at slow, 571 nA at slow, 17.2 mW at hot_hv
(19.5 mW with light) and 8.80 mV of offset at slow, and ngspice reads 0.790 dB
of peaking at fast where the prediction reads 0.677 dB. The predicted
bandwidth at slow misses the plan's 3.85 GHz budget, which the loop judges on
the prediction, while ngspice reads 3.875 GHz for the same sizes.
``sizes.md`` holds every value with its rule.

The bias block was then drawn in units and segments as its layout draws them,
which moved the read-back corrections by under 0.2 %, so ``make size`` was run
again and wrote the sizes committed at 0131937 in 193 s (R_S 1837.79 against
1838.12 ohm, R_F 2238.74 against 2238.72 ohm, V_B3 1.9424 against 1.9425 V).
Every row on that schematic at every corner is in the README ("tia_pair's rows
on the schematic"). Against the table below, start-up takes up to 8 ns
longer (3380 against 3372 ns at cold_lv), V_CE during start-up at cold_lv
falls by 2 mV to 1.370 V, and every other figure moves by at most one unit of
its last digit.

The segments moved the sizes. The link of R_F's two segments delays the
feedback and raises the peaking at fast, so V_RE2 rises from 86 to 106 mV to
hold it, A falls, and the gain floor at lowr asks for more R_F (2.24 against
1.97 kohm). Q2 went from 7 to 6 units, the even count above the offset
budget's 5.49. On the schematic at every corner (``signoff run
signoff/tia_pair.toml`` at 278f976, 226 s with its fault checks; the one-body
figures are the README's, at eab63b6 and 26f254e):

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 10 10 10 10 10 14

   * - row
     - tt
     - slow
     - fast
     - lowr
     - highr
     - hot_hv
     - cold_lv
     - one body, worst
   * - gain (kohm)
     - 1.227
     - 1.202
     - 1.196
     - 1.007
     - 1.443
     - 1.072
     - 1.304
     - 1.014 (lowr)
   * - bandwidth (GHz)
     - 7.34
     - 3.88
     - 11.37
     - 4.97
     - 9.64
     - 6.20
     - 5.95
     - 3.96 (slow)
   * - noise (nA)
     - 448
     - 592
     - 362
     - 582
     - 358
     - 565
     - 386
     - 609 (slow)
   * - peaking (dB)
     - 0.02
     - 0.01
     - 0.79
     - 0.02
     - 0.24
     - 0.03
     - 0.01
     - 0.77 (fast)
   * - power (mW)
     - 11.7
     - 10.4
     - 13.9
     - 12.5
     - 11.6
     - 17.2
     - 7.8
     - 17.6 (hot_hv)
   * - largest V_CE (V)
     - 1.042
     - 1.090
     - 1.218
     - 1.097
     - 1.210
     - 1.018
     - 1.138
     - 1.211 (fast)
   * - settling (ps)
     - 252
     - 362
     - 271
     - 296
     - 221
     - 262
     - 296
     - 351 (slow)
   * - largest V_CE with light (V)
     - 1.168
     - 1.104
     - 1.239
     - 1.099
     - 1.245
     - 1.292
     - 1.139
     - 1.298 (hot_hv)
   * - power with light (mW)
     - 13.7
     - 12.0
     - 16.3
     - 14.4
     - 13.5
     - 19.4
     - 9.6
     - 19.4 (hot_hv)
   * - peaking with 100 uA (dB)
     - 0.03
     - 0.02
     - 0.04
     - 0.03
     - 0.03
     - 0.03
     - 0.02
     - 0.03 (hot_hv)
   * - settling with 100 uA (ps)
     - 387
     - 605
     - 271
     - 429
     - 359
     - 418
     - 316
     - 566 (slow)
   * - start-up (ns)
     - 2740
     - 3111
     - 2384
     - 2858
     - 2563
     - 2405
     - 3372
     - 3323 (cold_lv)
   * - largest V_CE during start-up (V)
     - 1.205
     - 1.158
     - 1.301
     - 1.223
     - 1.210
     - 1.170
     - 1.372
     - 1.330 (cold_lv)
   * - loop phase margin (deg)
     - 78.3
     - 116.2
     - 55.1
     - 108.7
     - 57.9
     - 84.3
     - 98.2
     - 43.7 (fast)

The offset row's |mean| + 3 sigma over 40 samples is 6.13 mV at tt, 7.48 mV at
slow and 5.28 mV at fast in the same run, and the three planted faults are
caught. Every row is met, and the noise at slow (592 nA) is now within the
plan's 600 nA budget. The plan's 3.85 GHz at slow is kept by 25 MHz in
ngspice. The gain at lowr keeps 0.7 % over its row where NU4 kept 3.7 %
(``stagesizer:gain-margin``), and V_CE during start-up at cold_lv comes
within 28 mV of 1.4 V.

For 0.3 pF at 5 Gb/s the sizes land near the study's NU4 (5, 8, 4, 6 units,
R_S 1450 ohm, R_F 1860 ohm, C_peak about 1 pF), but for R_E2: the search
settles at a higher R_F I_C1 than NU4's 0.37 V, and V_RE2 rises to 106 mV to
hold the peaking at fast, so R_E2 lands 90 % above NU4's 55 ohm (a listed
miss, ``stagesizer:nu4-distance``).

Variants
--------

Each variant below is ``make variant CPD=... RATE=...`` at 35806ae (with the
Makefile target of the commit after it): the loop sizes the variant with the
schematic read back in a copy of the project under ``build/variants/``,
``apply`` draws it with its own bench environment (C_PD, the coupling
capacitor of its rate and the noise stop), and ``signoff run
signoff/tia_pair.toml --only spec`` runs every bench at every corner. The
locked rows are the 5 Gb/s specification's, so the table judges bandwidth
against the variant's own 0.7 times its rate; every other limit is the
specification's.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * -
     - 0.3 pF, 5 Gb/s (at 35806ae)
     - 0.25 pF, 5.25 Gb/s
     - 0.5 pF, 2.5 Gb/s
   * - units of Q1, Q2, Q3, Q4
     - 4, 7, 4, 6
     - 4, 6, 3, 5
     - 12, 6, 3, 4
   * - R_S, R_F, R_L2, R_E2, R_C4 (ohm)
     - 1730, 1966, 376, 78.1, 408
     - 1880, 2060, 360, 86.3, 380
     - 1300, 1630, 423, 23.4, 549
   * - C_peak, coupling capacitor
     - 1.09 pF, 3.3 nF
     - 1.14 pF, 3.3 nF
     - none, 6.8 nF
   * - gain, least (lowr)
     - 1014 ohm
     - 1009 ohm
     - 1017 ohm
   * - bandwidth at slow, against 0.7 R
     - 3.97 GHz, >= 3.5 GHz
     - 4.35 GHz, >= 3.68 GHz
     - 2.26 GHz, >= 1.75 GHz
   * - noise, most (slow)
     - 609 nA
     - 583 nA
     - 373 nA (lowr)
   * - peaking, most (fast)
     - 0.77 dB
     - 0.80 dB
     - 0.03 dB (hot_hv)
   * - power with light, most (hot_hv)
     - 19.4 mW
     - 19.4 mW
     - 19.3 mW
   * - offset, abs(mean) + 3 sigma at slow
     - 8.29 mV
     - 8.00 mV
     - 9.51 mV
   * - largest V_CE with light (hot_hv)
     - 1.298 V
     - 1.295 V
     - 1.307 V
   * - settling, longest (slow, 100 uA)
     - 566 ps
     - 523 ps
     - 667 ps
   * - start-up, longest (cold_lv)
     - 4109 ns
     - 4115 ns
     - 5731 ns, over 5000 ns
   * - largest V_CE during start-up
     - 1.590 V (hot_hv), over 1.4 V
     - 1.560 V (hot_hv), over 1.4 V
     - 1.316 V (fast)
   * - planted fault's predicted shift at slow against the margin
     - 8.36 mV against 1.18 mV, caught
     - 7.79 mV against 1.15 mV, caught
     - 3.05 mV against 1.25 mV, caught at slow
   * - sizing time, ngspice runs of the schematic
     - 112 s, 76
     - 98 s, 76
     - 93 s, 56

The three columns predate the resistor segments and the even unit counts:
they are the sizes and the ``signoff run`` of 35806ae, in one-body resistors,
and were not run again on the segmented schematic. The 5 Gb/s start-up
figures in the committed column were read before the last ``make size`` of
that design moved C_peak by 1 %.
Faster rates find no sizes: at 5.4 Gb/s and above, and at 5.5 and 6 Gb/s for
0.15 to 0.3 pF, the gain row's floor on R_F at lowr (1984 ohm at 5.5 Gb/s)
exceeds what eq. 3 at X allows for the bandwidth at slow (1780 ohm) at every
R_F I_C1 tried (``stagesizer size cb-tia --cpd 0.3p --rate 5.5G
--tables-only``), and at 7 to 10 Gb/s eq. 2 allows A under one within the
supply budget. The 2.5 Gb/s variant starts up in 5731 ns at cold_lv, over the
5000 ns of the startup row, because the 6.8 nF coupling capacitors that its
longer bit time asks for charge more slowly. With 12 Q1 units its planted
fault shifts the offset by under half of what the 5 Gb/s design's does.
