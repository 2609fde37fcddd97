The bias block
==============

``xschem/tia_bias.sch`` biases both TIAs of tia_pair. A Banba reference sets
one unit current, 3.0 uA at tt in each 4 um by 2 um finger of the hv PMOS
mirror on net PG, and every output is taken from that mirror. Two branches of
four fingers feed node A (QCA in parallel with RC1A) and node B (RCP into the
eight units QCB1 to QCB8, in parallel with RC1B). The error amplifier (PMOS pair
MPEA and MPEB with the NMOS mirror MNEA and MNEB) drives MNEX, which pulls the
mirror's diode MPCM, so that V_A = V_B and each branch carries
V_BE / R_1 + V_T ln 8 / R_P. CEC sets the loop's dominant pole.

The output currents then scale as 1/R of the rppd sheet. How they move with
temperature is set by the ratio R_1 / R_P (338.15 um to 54.1 um). A reference
that rises exactly like the rppd body keeps the currents flat, but then
V_B3 = I R rises with the body too. Its tc1 and tc2 give 3.0 % (55 mV) from
-40 C to 125 C, more than V_B3 may move. The ratio is therefore set so that
V_B3 stays nearly flat and the currents fall about 2.3 % from 27 C to 125 C,
inside their 3 %. These currents and drifts are the bias_char runs described
below (commit 8cc23ff).

The outputs are built as follows.

* V_B1: MPB1 (17 fingers, 51 uA) feeds the diode-connected unit QB1, whose
  emitter goes through RB1 (w = 2 um, l = 50.96 um) to VSS.
* V_TG: MPTG (100 uA) feeds the diode-connected MNTG, W = 5 um, L = 0.9 um,
  a tenth of the TIA's 50 um tail at the same length.
* V_B3: MPR3 (four fingers, 12 uA) drives RB3, and REF3 = 12 uA R_B3 is
  buffered by a two-stage Miller amplifier in unity gain (NMOS pair MNBA and
  MNBB, PMOS mirror MPBB and MPBA, PMOS output MPBO, sink MNBS, CBC with RBZ).
  An npn follower cannot be used here, because its base would sit at
  1.82 V + V_BE, near 2.7 V, above VDD at 2.375 V.
* Start-up: while the core is off, the weak MPSU holds SK high and MNSK charges
  EO, which turns MNEX and the mirror on. Once QCA conducts, QSU (a copy of QCA)
  pulls SK down to where MNSC, its gate on VTG, holds it, so that QSU never
  saturates and MNSK is off.

CB1, CB3 and CTG decouple the outputs, each a 40 um by 40 um cap_cmim of
2.41 pF at tt and 2.17 pF at fast, its least. RB1 is 6.62 kohm at tt (both
from ``.venv/bin/python -c "from stagesizer import kit; print([kit.cmim_capacitance_f(40, 40, c) for c in kit.CORNERS], kit.rppd_resistance_ohm(2, 50.96))"``,
commit 8cc23ff).

.. list-table:: Ports
   :header-rows: 1
   :widths: 12 88

   * - port
     - use
   * - VDD, VSS
     - 2.5 V +/- 5 %
   * - VB1
     - bases of the Q1 units of both TIAs
   * - VB3
     - bases of the cascodes, up to 20 uA
   * - VTG
     - gates of the two tail sinks, W = 50 um (ng = 10), L = 0.9 um

Sizes a generator rewrites
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - quantity
     - instance
     - rule
   * - I_B1
     - MPB1
     - w = 4 um n and ng = n, at 3.0 uA a finger at tt (n = 17 for 51 uA).
   * - R_B1
     - RB1
     - l at w = 2 um, straight (b = 0).
   * - V_B3
     - RB3
     - l at w = 1 um. V_B3 = 12 uA R_B3, so V_B3 scales with l.
   * - tail
     - MPTG, MNTG
     - MPTG sets the reference current, w = 4 um I_ref / 3.0 uA with ng the
       nearest whole number (133.33 um, ng = 33 for 100 uA). MNTG takes the
       tail's L and a tenth of its width, so that I_tail = 10 I_ref.

How the figures were run
------------------------

Every figure below was run at commit 8cc23ff in plain ngspice from
``build/benches`` after ``make netlists``, with the kit's ``.spiceinit``
copied beside the deck and ``set num_threads=1`` added. A corner runs on a
copy of the deck whose model block is changed to the corner's libraries,
supply and temperature::

    run() {  # mos res cap hbt vdd temp bench
      sed -e "s/mos_tt/mos_$1/; s/res_typ/res_$2/; s/cap_typ/cap_$3/; s/hbt_typ/hbt_$4/" \
          -e "s/vdd=2.5/vdd=$5/; s/temp=27/temp=$6/" $7.spice > run.spice
      ngspice -b run.spice | grep ' = '
    }
    run ss wcs wcs wcs 2.375 125 bias_char    # slow

``bias_char`` loads VB1 with eight npn13G2 units (collectors at 1.0 V, each
emitter through an rppd like RB1), VB3 with a 20 uA sink and VTG with one
50 um tail at 1.2 V. Its i_b1 is MPB1's drain current and i_vdd is everything
the block draws from VDD, the 20 uA into VB3 included.

Figures at the corners
----------------------

.. list-table:: bias_char at each corner (commit 8cc23ff)
   :header-rows: 1

   * - corner
     - i_b1 (uA)
     - v_b1 (V)
     - v_b3 (V)
     - i_tail (mA)
     - i_vdd (uA)
     - i_tail / 1/R
   * - tt
     - 51.00
     - 1.105
     - 1.818
     - 1.000
     - 241.3
     -
   * - slow
     - 45.70
     - 0.999
     - 1.825
     - 0.892
     - 219.3
     - -1.83 %
   * - fast
     - 56.97
     - 1.171
     - 1.812
     - 1.121
     - 266.4
     - +0.89 %
   * - lowr
     - 56.22
     - 1.010
     - 1.837
     - 1.093
     - 265.1
     - -1.59 %
   * - highr
     - 46.45
     - 1.165
     - 1.806
     - 0.916
     - 220.9
     - +0.84 %
   * - hot_hv
     - 55.68
     - 1.000
     - 1.823
     - 1.087
     - 263.0
     - -2.16 %
   * - cold_lv
     - 46.92
     - 1.178
     - 1.821
     - 0.919
     - 222.8
     - +1.13 %

The last column is how far i_tail over its tt value misses the ratio of the
sheet resistances (260 ohm over 286 or 234). The misses are the temperature
drift of each corner, described next. V_B3 stays between 1.806 V and 1.837 V.
Its spread comes mostly from the HBT corner. The saturation current of 0.74
and 1.26 times typical moves V_BE by V_T ln(1/0.74) = 7.8 mV and
-V_T ln 1.26 = -6.0 mV at 27 C, and by a third more at 125 C. Every untrimmed
V_BE-based reference carries that shift. Going from
no load to the 20 uA load lowers V_B3 by 1.70 mV at tt and by 2.37 mV at most
(slow), from the deck's own ``dv_b3_load``.

Temperature and supply
----------------------

.. list-table:: Change from 27 C (bias_char, commit 8cc23ff)
   :header-rows: 1

   * - libraries, supply
     - i_tail at -40 C
     - i_tail at 125 C
     - i_b1 at -40 C
     - i_b1 at 125 C
     - v_b3 at -40, 27, 125 C
   * - tt, 2.5 V
     - +0.94 %
     - -2.31 %
     - +0.80 %
     - -2.08 %
     - 1.816, 1.818, 1.815 V
   * - slow, 2.375 V
     - +0.82 %
     - -2.14 %
     - +0.69 %
     - -1.93 %
     - 1.821, 1.825, 1.825 V

From 2.375 V to 2.625 V at tt and 27 C, i_tail changes by -0.020 % and
+0.017 %, i_b1 by -0.017 % and +0.015 %, and V_B3 by -1.81 mV and +1.29 mV.
With the slow libraries at 125 C the figures are -0.026 % and +0.022 % for
i_tail and -2.23 mV and +1.48 mV for V_B3.

The same ``run`` over the six library sets (slow and cold_lv share theirs),
each at -40, 27 and 125 C and at 2.375, 2.5 and 2.625 V, gives 54 points.
The largest temperature drift of an output current is -2.53 % (i_tail, highr
libraries, 2.375 V, 125 C against 27 C), and the largest supply drift is
0.032 %. V_B3 spans 1.794 V to 1.841 V over these points. Four of them are
outside 1.82 V +/- 20 mV, the highr libraries at 125 C (1.794 V to 1.797 V)
and the lowr libraries at 125 C and 2.625 V (1.841 V). None of the seven
corners as specified is among them.

Start-up
--------

``bias_startup`` ramps VDD from 0 V in 1 us (the VB3 load ramps with it) and
prints start_ns, the time from the start of the ramp after which i_tail stays
within 2 % of its value at 10 us. It is 1765 ns at cold_lv and 1542 ns at
hot_hv, where the tail settles at 0.919 mA and 1.087 mA, the currents
bias_char gives (commit 8cc23ff). With MNSK removed the block stays at zero
current, which ``tests/bias`` checks.

Loop stability
--------------

Both loops are opened by a 1 V AC source in series with a gate that is driven
from a low impedance, MNEX's gate for the core and MNBB's gate for the V_B3
buffer, on bias_char with VB3 unloaded, which is the buffer's worst case. The
loop gain is the return over the injection from 1 kHz to 10 GHz
(``.venv/bin/python -m pytest -q -s tests/bias -k phase_margin``,
commit 8cc23ff).

.. list-table:: Unity-gain frequency and phase margin
   :header-rows: 1

   * - corner
     - core (MHz, deg)
     - V_B3 buffer (MHz, deg)
   * - tt
     - 1.32, 65.7
     - 1.61, 77.8
   * - slow
     - 0.80, 71.3
     - 1.08, 75.7
   * - fast
     - 1.93, 60.9
     - 2.27, 79.6
   * - lowr
     - 0.84, 72.5
     - 1.24, 74.3
   * - highr
     - 1.83, 59.4
     - 2.00, 81.4
   * - hot_hv
     - 0.94, 70.1
     - 1.40, 74.2
   * - cold_lv
     - 1.46, 65.4
     - 1.55, 81.2

The buffer sees only its own 2.41 pF here. Capacitance that the TIA adds on
VB3 lowers its margin, so any decoupling there must be checked with it.

Tests
-----

``tests/bias/test_bias_block.py`` runs bias_char at tt and slow and checks
i_tail within 5 % of 1.0 mA at tt, the 1/R scaling at slow within 3 % and
V_B3 within 20 mV of 1.82 V. MPTG drawn 6 % wide and RB3 drawn 1.5 % long
must fail those checks, and a figure the deck does not print fails the test.
It also checks start-up within 5 us at cold_lv and hot_hv, and a phase margin
of at least 45 degrees for both loops at every corner.
