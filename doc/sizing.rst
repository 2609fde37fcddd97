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
       noise optimum and the larger count is taken.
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
left (5, 6, 5, say) is held at the largest value of that cycle for the rest of
the candidate's loop, and ``sizes.md`` gives it the rule "held at the largest
of ..." with the pass that held it and what the last pass proposed. The loop
stops when nothing moves by 1 % or more, or after 20 passes with the names of
what still moves.

The read-back also carries what the drawn bias block costs. At slow it gives
I_REF1 0.982 and the tail 0.981 of what the loop's model of the bias assumes
(``make size`` at the commit of the committed design below), and every later
pass sizes with those factors, so the bandwidth at slow that the loop reports
already includes the lower Q1 current.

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
That leaves 43.7 degrees on the whole loop at fast in the loop bench (README,
*tia_pair's rows on the schematic*), against the study's 44 degrees for NU4.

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

``make size`` wrote the sizes committed at 35806ae: 4, 7, 4 and 6 units of Q1
to Q4, R_S 1.73 kohm, R_F 1.97 kohm, R_L2 376 ohm, R_E2 78.1 ohm, R_C4 408 ohm
and C_peak 1.09 pF, at R_F I_C1 = 0.42 V. Of the 16 candidates on the tables,
0.42 V (3.995 GHz at slow) and 0.41 V (3.917 GHz) were settled again with the
schematic read back, and 0.42 V kept the wider bandwidth with every row and
budget met. With the schematic read back it predicts 1.02 kohm at lowr,
3.91 GHz at slow, 587 nA at slow, 17.6 mW at hot_hv (19.4 mW with light) and
8.82 mV of offset at slow, and ngspice reads 0.774 dB of peaking at fast where
the prediction reads 0.848 dB. ``sizes.md`` holds every value with its rule.
The rows on the schematic at every corner are in the README, *tia_pair's rows
on the schematic*.

For 0.3 pF at 5 Gb/s the sizes land near the study's NU4 (5, 8, 4, 6 units,
R_S 1450 ohm, R_F 1860 ohm, C_peak about 1 pF), but for R_E2: the search
settles at a higher R_F I_C1 than NU4's 0.37 V, and V_RE2 rises to 86 mV to
hold the peaking at fast, so R_E2 lands 42 % above NU4's 55 ohm (a listed
miss, ``stagesizer:nu4-distance``). The gain at lowr keeps 1.3 % over its row
where NU4 kept 3.7 % (``stagesizer:gain-margin``).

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
     - 0.3 pF, 5 Gb/s (committed)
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

The committed column's figures are the run of ``signoff run
signoff/tia_pair.toml`` on the committed sizes (README); the 5 Gb/s start-up
figures in it were read before the last ``make size`` moved C_peak by 1 %.
Faster rates find no sizes: at 5.4 Gb/s and above, and at 5.5 and 6 Gb/s for
0.15 to 0.3 pF, the gain row's floor on R_F at lowr (1984 ohm at 5.5 Gb/s)
exceeds what eq. 3 at X allows for the bandwidth at slow (1780 ohm) at every
R_F I_C1 tried (``stagesizer size cb-tia --cpd 0.3p --rate 5.5G
--tables-only``), and at 7 to 10 Gb/s eq. 2 allows A under one within the
supply budget. The 2.5 Gb/s variant starts up in 5731 ns at cold_lv, over the
5000 ns of the startup row, because the 6.8 nF coupling capacitors that its
longer bit time asks for charge more slowly. With 12 Q1 units its planted
fault shifts the offset by under half of what the 5 Gb/s design's does.
