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
below (commit 753858d).

The outputs are built as follows.

* V_B1: MPB1 (18 units of 3.955 um, 53.4 uA at tt) feeds the diode-connected
  unit QB1, whose emitter goes through RB1 (w = 2 um, l = 53.125 um) to VSS.
* V_TG: MPTG (33 units of 4.04 um, 100 uA) feeds the diode-connected MNTG, W = 5 um,
  L = 0.9 um, a tenth of the TIA's 50 um tail at the same length.
* V_B3: MPR3 (four fingers, 12 uA) drives RB3, and REF3 = 12 uA R_B3 is
  buffered by a two-stage Miller amplifier in unity gain (NMOS pair MNBA and
  MNBB, PMOS mirror MPBB and MPBA, PMOS output MPBO, sink MNBS, CBC with RBZ).
  An npn follower cannot be used here, because its base would sit at
  1.82 V + V_BE, near 2.7 V, above VDD at 2.375 V.
* Start-up: while the core is off, the weak MPSU holds SK high and MNSK charges
  EO, which turns MNEX and the mirror on. Once QCA conducts, QSU (a copy of QCA)
  pulls SK down to where MNSC, its gate on VTG, holds it, so that QSU never
  saturates and MNSK is off. While VTG is low, MPSF bypasses the filter on
  PGF described next.

MPB1 and MPTG do not take their gates from PG itself but from PGF, behind the
low-pass RPF and CPF (rppd, w = 1 um, l = 120 um in three segments, and
four cap_cmim units to VDD). The filter sits outside the reference's loop, so the loop
sees it only as a load on PG. The error amplifier runs at 12 uA from MPET
(four fingers). Its PMOS pair MPEA and MPEB is 32 um by 2 um, and its NMOS
mirror MNEA and MNEB is 8 um by 4 um, which carries 6 uA at the current
density of MNEX (6 uA in 4 um by 2 um). Matching that density keeps the
amplifier free of systematic offset. Why these parts are needed is explained
under Noise below.

The decoupling is sized by its share of the input noise (Decoupling, below).
CB1 on VB1 is one cap_cmim of 44.5 um by 71.87 um, 4.81 pF at tt; CTG on VTG
one of 14.11 um square, 0.30 pF; CPF on PGF one of 44.5 um by 71.87 um, 4.81 pF.
CB3 on VB3 is fourteen hv NMOS gates of 22 um by 2 um, source, drain and body
on VSS, which hold at least the 2.41 pF of the 40 um MIM that CB3 was at
every corner. RB1 is 7.35 kohm and RPF 30.9 kohm at tt, so the filter on PGF
has a time constant of 0.15 us at tt (1.07 MHz). CPF is set by the start-up
row, not by the noise (Decoupling).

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
     - MPB1_1 to MPB1_n
     - n units of one finger, n the nearest whole number to W / 4 um with
       W = I_B1 / (3.0 uA / 4 um), each W / n on the 5 nm grid (n = 18 of
       3.955 um for 53.4 uA).
   * - R_B1
     - RB1_1
     - one segment at w = 2 um, straight (b = 0).
   * - V_B3
     - RB3_1 to RB3_12
     - twelve equal series segments at w = 1 um, each of R_B3 / 12 with its
       two heads (50.62 um). V_B3 = 12 uA R_B3, so V_B3 scales with l.
   * - tail
     - MPTG_1 to MPTG_n, MNTG
     - MPTG's units as MPB1's for the reference current I_tail / 10 (n = 33
       of 4.04 um for 100 uA). MNTG takes the tail's L and a tenth of its
       width, so that I_tail = 10 I_ref.

``stagesizer apply`` draws these instances again below a marked line at the
end of ``tia_bias.sch``, so a changed finger or segment count adds or removes
instances. Everything above that line is the committed schematic, which apply
leaves as it is.

Units, segments and dummies
---------------------------

The schematic holds exactly what the layout draws, so every matched device is
split into units of one finger (or one npn13G2, or one rppd segment), each an
instance of its own, and each matched row has a dummy at both ends.

.. list-table:: Matched rows
   :header-rows: 1
   :widths: 22 48 30

   * - row
     - units
     - dummies
   * - PG mirror
     - MPCM (2), MPCA, MPCB, MPET, MPR3 (4 each) and MPNB (1), 4 um by 2 um
     - MPGD_1, MPGD_2
   * - PGF mirror
     - MPB1 (18 of 3.955 um) and MPTG (33 of 4.04 um), L = 2 um
     - MPFD_1, MPFD_2
   * - PTAT pair
     - QCA among QCB1 to QCB8
     - QD_1, QD_2
   * - R_1
     - RC1A and RC1B, six series segments of 56.13 um each
     - RCD_1, RCD_2
   * - error amplifier
     - MPEA and MPEB, four units of 8 um by 2 um each; MNEA and MNEB, one unit
       each
     - MPED_1, MPED_2; MNED_1, MNED_2
   * - V_B3 amplifier
     - MPBB and MPBA, MNBB and MNBA, one unit each
     - MPBD_1, MPBD_2; MNBD_1, MNBD_2

Each row reads the same from both ends, with every device's units spread
evenly over each half, so every device's centroid is the row's centre. This
needs at most one odd count in a row (MPNB in the PG mirror, an MPTG unit in
the PGF mirror, QCA in the PTAT row). The pairs of one unit each cannot be
common-centroid and stand side by side between their dummies. A PMOS dummy
has every terminal on VDD and an NMOS, npn13G2 or rppd dummy every terminal
on VSS.

The devices that are not matched are split only where the layout needs it.
MNEX, MPBO and MNBS are drawn as two, four and four parallel units of one
finger (2, 4 and 2 um), because the layout's rows take single fingers. RPF is
three series segments of 39.82 um. CB3's fourteen MOS gates stand in a strip
of their own. A series segment adds two contact heads,
so each segment is R / n with its own heads (``dc.rppd_length_um``), which
keeps every resistance at its value. RCP (54.1 um), RBZ (50 um) and RB1
(53.125 um) stay single segments of the same height as the others.

How the figures were run
------------------------

Every figure below was run at commit 753858d, and every figure said to be from
before the change at commit dd905cd, in plain ngspice from ``build/benches``
after ``make netlists``, with the kit's ``.spiceinit`` copied beside the deck
and ``set num_threads=1`` added. A corner runs on a copy of the deck whose
model block is changed to the corner's libraries, supply and temperature::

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

.. list-table:: bias_char at each corner (commit 753858d)
   :header-rows: 1

   * - corner
     - i_b1 (uA)
     - v_b1 (V)
     - v_b3 (V)
     - i_tail (mA)
     - i_vdd (uA)
     - i_tail / 1/R
   * - tt
     - 51.72
     - 1.106
     - 1.807
     - 1.000
     - 248.0
     -
   * - slow
     - 46.35
     - 1.001
     - 1.814
     - 0.893
     - 225.4
     - -1.85 %
   * - fast
     - 57.78
     - 1.172
     - 1.802
     - 1.121
     - 273.9
     - +0.90 %
   * - lowr
     - 57.02
     - 1.011
     - 1.826
     - 1.094
     - 272.5
     - -1.61 %
   * - highr
     - 47.10
     - 1.166
     - 1.795
     - 0.917
     - 227.1
     - +0.84 %
   * - hot_hv
     - 56.46
     - 1.001
     - 1.812
     - 1.087
     - 270.3
     - -2.19 %
   * - cold_lv
     - 47.60
     - 1.179
     - 1.811
     - 0.920
     - 229.0
     - +1.16 %

The last column is how far i_tail over its tt value misses the ratio of the
sheet resistances (260 ohm over 286 or 234). The misses are the temperature
drift of each corner, described next. Over the 54 points of the next
section, the change of 753858d moves i_b1 and i_tail by 0.074 % at most from
dd905cd, V_B1 by 0.3 mV and V_B3 by 1.3 mV. Only i_vdd moves further. It rises
by 5.9 uA at tt (242.1 uA before), because the error amplifier's tail current
is doubled, and the most the block draws at any corner is 273.9 uA (fast).

V_B3 is set by RB3 from v_b3_v in ``designs/tia_pair/sizes.toml`` and is
1.807 V at tt. Over the corners it stays between 1.795 V (highr) and 1.826 V
(lowr), as it did at dd905cd (1.795 V and 1.826 V). Note that highr is 25 mV
below 1.82 V, outside the 20 mV that ``tests/bias`` allows around 1.82 V at tt
and slow. Its spread comes mostly from the HBT corner. The saturation current
of 0.74 and 1.26 times typical moves V_BE by V_T ln(1/0.74) = 7.8 mV and
-V_T ln 1.26 = -6.0 mV at 27 C, and by a third more at 125 C. Every untrimmed
V_BE-based reference carries that shift. Going from no load to the 20 uA load
lowers V_B3 by 1.69 mV at tt and by 2.34 mV at most (slow), from the deck's
own ``dv_b3_load``.

Temperature and supply
----------------------

.. list-table:: Change from 27 C (bias_char, commit 753858d)
   :header-rows: 1

   * - libraries, supply
     - i_tail at -40 C
     - i_tail at 125 C
     - i_b1 at -40 C
     - i_b1 at 125 C
     - v_b3 at -40, 27, 125 C
   * - tt, 2.5 V
     - +0.96 %
     - -2.34 %
     - +0.80 %
     - -2.10 %
     - 1.805, 1.807, 1.804 V
   * - slow, 2.375 V
     - +0.83 %
     - -2.16 %
     - +0.69 %
     - -1.94 %
     - 1.811, 1.815, 1.814 V

From 2.375 V to 2.625 V at tt and 27 C, i_tail changes by -0.018 % and
+0.014 %, i_b1 by -0.013 % and +0.011 %, and V_B3 by -1.68 mV and +1.20 mV.
With the slow libraries at 125 C the figures are -0.023 % and +0.019 % for
i_tail and -2.07 mV and +1.37 mV for V_B3.

The same ``run`` over the six library sets (slow and cold_lv share theirs),
each at -40, 27 and 125 C and at 2.375, 2.5 and 2.625 V, gives 54 points.
The largest temperature drift of an output current is -2.56 % (i_tail, highr
libraries, 2.375 V, 125 C against 27 C), and the largest supply drift is
0.028 % (i_tail, lowr libraries, 125 C, 2.375 V against 2.5 V). At dd905cd
the same figures were -2.53 % and 0.031 %. V_B3 spans 1.783 V to 1.830 V over
these points (1.784 V to 1.831 V at dd905cd). Fourteen points are below
1.80 V, every one of them with the highr libraries or with the fast libraries
at 125 C or at 2.375 V, and none is above 1.84 V.

Noise
-----

The block's noise reaches the TIA's input mostly through VB1. A noise current
in MPB1's drain moves VB1 through QB1 and RB1, about 7 kohm, and the Q1 units,
which copy n1 = 4 times I_B1 through R_S, pass it into IN four times larger.
This holds up to the pole of VB1 with CB1, near 9 MHz with the 2.41 pF that
CB1 had at dd905cd, and above it the input sees about C_PD / C_B1 of it. VTG
noise is a tail current at OUT, where the follower's low output impedance
keeps it small. In the verify deck at dd905cd, a 1 F capacitor added inside
tia_bias from VB1 to VSS lowers the noise at tt from 505 nA to 465 nA, and one
from VTG to VSS leaves it at 507 nA.

Every current of the PG mirror carries the reference's noise. Inside the
core's loop bandwidth (1.3 MHz at tt before the change) the loop makes V_A - V_B
follow the error amplifier's input noise, and the branch currents follow
V_A - V_B. MPB1 carries 17/4 of a branch current, so the small error
amplifier (4 um by 1 um PMOS, 2 um by 2 um NMOS, 3 uA a side) set most of the
noise, with its flicker noise at low frequencies. Above the loop's bandwidth
the current noise of MNEX and MPCM moves PG through MPCM's 1/g_m and reaches
MPB1 17/2 times larger.

Three changes address these paths. RPF and CPF feed MPB1 and MPTG from PG
through a 536 kHz low-pass, which removes the noise of MNEX and MPCM and the
error amplifier's noise above that frequency. Its time constant is bounded by
start-up, and its own noise is about kT/CPF at PGF, which is why CPF was
9.6 pF; the decoupling study below measured that a 0.15 pF CPF adds only
1.1 % to the input noise at slow, and CPF is now 4.81 pF for the start-up. The error amplifier's PMOS pair has sixteen times the gate area and
twice the current, which lowers its flicker and its white noise. CB1, four
times larger, moves the pole of VB1 to about 2.3 MHz, so the noise of MPB1,
QB1 and RB1 themselves reaches the input over a quarter of the band.

The input noise below is from
``.venv/bin/python -m stagesizer.cli verify designs/tia_pair/sizes.toml --corner tt --corner slow --corner fast``,
and the breakdown from the deck it leaves in ``build/verify``, run again with
``noise ... 1`` and ``print all`` in the noise2 plot. That gives the
integrated noise at OUT of each device in V rms, summed in power here over
each instance of tia_bias::

    cd build/verify/verify_tt
    sed -e 's/^noise .*$/& 1/' -e 's/^echo "in_rms_a = .*$/&\nprint all/' verify_tt.spice > breakdown.spice
    ngspice -b breakdown.spice 2>/dev/null | awk '
      $1 ~ /^onoise_total_.\.xdut\.xbias\..*\.(nsg13_hv_[np]mos|qnpn13g2|rsub|rt|nr1|r1)$/ {
        split($1, name, "."); power[name[4]] += $3 ^ 2; block += $3 ^ 2 }
      $1 == "onoise_total" { out = $3 }
      END { for (device in power) print device, sqrt(power[device])
            print "xbias", sqrt(block); print "OUT", out }' | sort -k2 -g -r

.. list-table:: Input noise against the prediction of 454, 602 and 368 nA, and the block's share of the noise at OUT
   :header-rows: 1

   * - corner
     - ngspice (ratio), dd905cd
     - ngspice (ratio), 753858d
     - block at OUT, dd905cd
     - block at OUT, 753858d
   * - tt
     - 505 nA (1.112)
     - 471 nA (1.036)
     - 238 of 560 uV (18.0 %)
     - 85.0 of 516 uV (2.7 %)
   * - slow
     - 648 nA (1.075)
     - 624 nA (1.035)
     - 227 of 647 uV (12.3 %)
     - 85.4 of 613 uV (1.9 %)
   * - fast
     - 427 nA (1.161)
     - 381 nA (1.034)
     - 239 of 474 uV (25.5 %)
     - 83.0 of 418 uV (4.0 %)

.. list-table:: The largest contributions of tia_bias at OUT at tt (uV rms)
   :header-rows: 1

   * - device
     - dd905cd
     - 753858d
   * - MNEA, MNEB
     - 97.4, 98.3
     - 26.4, 26.5
   * - MPEA, MPEB
     - 93.6, 93.6
     - 27.9, 27.9
   * - MNEX
     - 66.5
     - 6.0
   * - MPCM
     - 62.4
     - 5.4
   * - MPCB
     - 61.4
     - 37.6
   * - MPB1
     - 53.3
     - 25.2
   * - RCP
     - 39.0
     - 20.8
   * - RB1
     - 31.6
     - 15.0
   * - RPF
     -
     - 27.9
   * - the block
     - 237.6
     - 85.0

What is left is spread over the core mirror (MPCB), the error amplifier, the
filter's resistor and MPB1. Between the two commits gain moves by 0.5 % of
the prediction at most and bandwidth by 0.7 %. Note that a device's share of
the noise at OUT is not exactly its share of the input noise, because the gain
to OUT is not flat over the band.

Start-up
--------

``bias_startup`` ramps VDD from 0 V in 1 us (the VB3 load ramps with it) and
prints start_ns, the time from the start of the ramp after which i_tail stays
within 2 % of its value at 10 us, and start_q1_ns, the same for the collector
current of the eight Q1 units on VB1.

.. list-table:: Start-up (bias_startup)
   :header-rows: 1

   * - corner
     - start_ns, dd905cd
     - start_ns, 753858d
     - start_q1_ns, 753858d
     - i_tail at 10 us
   * - cold_lv
     - 1767
     - 3625
     - 3712
     - 0.920 mA
   * - hot_hv
     - 1703
     - 2533
     - 2602
     - 1.087 mA

The filter adds the most at cold_lv, where its time constant is 0.36 us and
the outputs follow PG only after the core has started. The tail settles at
the current bias_char gives. With MNSK removed the block stays at zero
current, which ``tests/bias`` checks.

Start-up of the tail and Q4
---------------------------

Until the tail conducts, each TIA's follower Q4 carries only the current that
charges the 3.3 nF coupling capacitor of its output through 50 ohm. Once that
current has died away, with a time constant of 165 ns, R_C4 lifts Q4's
collector close to VDD. OUT stays low meanwhile, because V_B1 is still near
0 V, so Q1 is off and R_F carries no current. At 35806ae Q4 of both TIAs
therefore went past BVCEO after the ramp at six of the seven corners. The
tail and V_B1 came late for two reasons. The kick through MNSK, then 0.5 um
by 4 um, charged EO so slowly that the core started only after the end of the
ramp, and MPTG and MPB1 then followed PG through the filter's 0.3 us.

Two changes bring both outputs forward. MNSK is now 1 um by 1 um, which
starts the core during the ramp. MPSF, an hv PMOS of 2 um by 0.5 um across
RPF with its gate on VTG, bypasses the filter while VTG is low, so that PGF
follows PG during the kick. When VTG has risen to within a threshold of PGF,
MPSF turns itself off and RPF and CPF filter PG as before. Neither change is
enough alone, as the second table shows.

Both devices are off at the operating point. PG and PGF are equal at DC, so
MPSF carries no current, and VTG holds its gate below PG at every corner.
MNSK stays off as before, its gate SK below its source EO. Of the other rows,
settling moves by 0.11 ps at most, supply rejection by 0.05 dB and peaking
by less than 0.0001 dB. Gain, bandwidth, noise, power and V_CE at the
operating point move by less than 0.001 %.

.. list-table:: Largest V_CE of Q1 to Q4 during start-up, and start_ns of the startup bench
   :header-rows: 1

   * - corner
     - V_CE, 35806ae (V)
     - V_CE, with MPSF (V)
     - start_ns, 35806ae
     - start_ns, with MPSF
   * - tt
     - 1.466
     - 1.074
     - 3364
     - 2697
   * - slow
     - 1.428
     - 1.143
     - 3871
     - 3066
   * - fast
     - 1.455
     - 1.214
     - 2933
     - 2356
   * - lowr
     - 1.426
     - 1.250
     - 3523
     - 2818
   * - highr
     - 1.464
     - 1.226
     - 3289
     - 2538
   * - hot_hv
     - 1.590
     - 1.176
     - 2993
     - 2371
   * - cold_lv
     - 1.374
     - 1.330
     - 4109
     - 3323

The figures are ``build/signoff/tia_pair/spec/values.csv`` of ``signoff run
signoff/tia_pair.toml --only spec``, at 35806ae and at 35806ae with the change
of commit 26f254e drawn ("with MPSF"). Each change alone was run with ``signoff
sim signoff/tia_pair.toml startup``, and at a supply the corners leave out
with ``--corner cold_lv --at vdd=2.625`` (the slow libraries at -40 C and
2.625 V).

.. list-table:: Largest V_CE during start-up with each change alone (V)
   :header-rows: 1

   * - drawn
     - worst corner
     - at that corner
     - slow libraries, -40 C, 2.625 V
   * - 35806ae
     - hot_hv
     - 1.590
     - 1.559
   * - MPSF alone
     - hot_hv
     - 1.558
     -
   * - MNSK of 1 um by 1 um alone
     - hot_hv
     - 1.398
     - 1.476
   * - both
     - cold_lv
     - 1.330
     - 1.221

In ``bias_startup`` the tail settles in 2831 ns at cold_lv and 1873 ns at
hot_hv, against 3628 ns and 2535 ns at 35806ae, and the Q1 units in 2923 ns
and 1947 ns, against 3721 ns and 2609 ns (the ``run`` above).

Loop stability
--------------

Both loops are opened by a 1 V AC source in series with a gate that is driven
from a low impedance, MNEX's gate for the core and MNBB's gate for the V_B3
buffer, on bias_char with VB3 unloaded, which is the buffer's worst case. The
loop gain is the return over the injection from 1 kHz to 10 GHz
(``.venv/bin/python -m pytest -q -s tests/bias -k phase_margin``,
commit 753858d).

.. list-table:: Unity-gain frequency and phase margin
   :header-rows: 1

   * - corner
     - core (MHz, deg)
     - V_B3 buffer (MHz, deg)
   * - tt
     - 1.95, 71.4
     - 1.61, 77.8
   * - slow
     - 1.07, 72.1
     - 1.08, 75.7
   * - fast
     - 3.12, 68.1
     - 2.27, 79.5
   * - lowr
     - 1.09, 70.9
     - 1.24, 74.3
   * - highr
     - 3.08, 66.7
     - 2.00, 81.4
   * - hot_hv
     - 1.25, 70.4
     - 1.40, 74.2
   * - cold_lv
     - 2.33, 71.3
     - 1.55, 81.2

The core's crossing moves up with the error amplifier's larger g_m, and the
filter on PG raises its margin. At dd905cd the core crossed at 1.32 MHz with 65.6 degrees at tt, and its least
margin was 59.3 degrees (highr). The buffer sees only its own 2.41 pF here.
Capacitance that the TIA adds on VB3 lowers its margin, so any decoupling there
must be checked with it.

Decoupling
----------

Each decoupling capacitor is sized by its share of the integrated input noise
at slow, the corner of the noise row's least margin. The reference is the
drawing before this change: CB1 and CPF four 39.975 um MIM units each
(9.61 pF at tt), CB3 and CTG one 40 um unit each (2.41 pF). One capacitor at a
time goes down a ladder from twice to a sixty-fourth of its reference, the
others at their reference, and tia_pair's noise and ac benches run at slow
with it. A capacitor keeps the smallest rung that adds at most 2 % to the
noise figure and keeps the bandwidth at slow at or above 3.85 GHz, the
schematic's budget (10 % over the 3.5 GHz row for the layout). The rungs are
then run together, and where the combination falls short one capacitor is
raised a rung at a time, the one that buys the most per farad first
(``.venv/bin/python -m tests.bias.decoupling_study --workers 2 --corners --margins``,
the study run on the working tree at c5e14da with the start-up step, whose choice commit cfc5c35 draws; its output is ``build/bias_study/decoupling.txt``). Last, tia_pair's
start-up bench runs at every corner with the chosen rungs, and where the
rows vce_startup (1.4 V) and startup (5000 ns) fail, the single raise of one
capacitor, to any higher rung, that adds the least capacitance and holds
them is taken.

.. list-table:: One capacitor at a time at slow: input noise (nA), added noise, bandwidth
   :header-rows: 1

   * - rung
     - CB1
     - CPF
     - CB3
     - CTG
   * - x2
     - 590.97, -0.15 %, 3.887 GHz
     - 590.60, -0.21 %, 3.878 GHz
     - 591.82, -0.00 %, 3.888 GHz
     - 591.83, -0.00 %, 3.879 GHz
   * - x1 (reference)
     - 591.83, 0, 3.878 GHz
     - 591.83, 0, 3.878 GHz
     - 591.83, 0, 3.878 GHz
     - 591.83, 0, 3.878 GHz
   * - x1/2
     - 593.04, +0.21 %, 3.864 GHz
     - 593.47, +0.28 %, 3.878 GHz
     - 591.86, +0.01 %, 3.858 GHz
     - 591.84, +0.00 %, 3.876 GHz
   * - x1/4
     - 595.35, +0.60 %, 3.839 GHz
     - 595.24, +0.58 %, 3.878 GHz
     - 591.94, +0.02 %, 3.820 GHz
     - 591.84, +0.00 %, 3.873 GHz
   * - x1/8
     - 600.71, +1.50 %, 3.776 GHz
     - 596.72, +0.83 %, 3.878 GHz
     - 592.11, +0.05 %, 3.754 GHz
     - 591.84, +0.00 %, 3.870 GHz
   * - x1/16
     - 614.14, +3.77 %, 3.606 GHz
     - 597.73, +1.00 %, 3.878 GHz
     - 592.51, +0.11 %, 3.651 GHz
     - 591.85, +0.00 %, 3.867 GHz
   * - x1/32
     - 647.78, +9.45 %, 3.271 GHz
     - 598.32, +1.10 %, 3.878 GHz
     - 593.34, +0.25 %, 3.510 GHz
     - 591.85, +0.00 %, 3.865 GHz
   * - x1/64
     - 722.79, +22.1 %, 2.788 GHz
     - 598.63, +1.15 %, 3.878 GHz
     - 594.74, +0.49 %, 3.355 GHz
     - 591.86, +0.00 %, 3.863 GHz

Two capacitors matter for the bandwidth, not the noise. CB1 and CB3 sit at
the bases of Q1 and Q3, so a small one lets the base move with the signal and
costs bandwidth before noise: CB3 at a quarter adds 0.02 % of noise but loses
1.5 % of bandwidth. CPF's added noise levels off near 1.15 % from a sixteenth
down; the study does not separate why (MPB1 and MPTG put 409 um2 of hv gate on PGF,
about 1.1 to 1.6 pF in saturation and inversion by the unit measured below,
which is then larger than CPF itself). CTG barely matters: the tail's noise reaches OUT
through the follower's low impedance.

Alone, the rungs are CB1 x1/2, CPF x1/64, CB3 x1/2 and CTG x1/64. Together
they fell under the bandwidth floor, so the repair raised CTG three rungs to
x1/8 and CB3 one rung to x1, each time the raise with the most bandwidth per
farad. That combination reads 602.65 nA (+1.83 %) and 3.856 GHz at slow.

Its start-up failed the vce_startup row: 1.4389 V at hot_hv against 1.4 V
(1.2533, 1.2379, 1.3606, 1.1967, 1.3097, 1.4389 and 1.3917 V at tt, slow,
fast, lowr, highr, hot_hv and cold_lv). With a small CPF the PGF mirror
follows PG at once, so the bias outputs come up before the tail holds OUT.
The start-up step tried the raises cheapest first, eleven of them up to
CPF x1/2, and none of CPF to x1/4, CTG to x2 or CB3 to x2 held (CPF x1/4
reads 1.4218 V at cold_lv). CPF x1/2 holds: 1.2046, 1.1885, 1.3036, 1.2016,
1.2233, 1.2777 and 1.3898 V, the least margin 10 mV at cold_lv, and every
start within 2695 ns. CB1 x1, which adds 4.81 pF against CPF's 4.66 pF,
would hold too: 1.3916 V at cold_lv, in a grid of CPF and CB1 rungs run on
tia_pair_startup outside the study on the working tree at c5e14da, which no
command of the project repeats.
The drawn rungs are CB1 4.81 pF, CPF 4.81 pF, CB3 2.41 pF and CTG 0.301 pF at
tt, 12.33 pF in all against 24.04 pF, and the combination reads 594.99 nA
(+0.53 %) and 3.856 GHz at slow.

.. list-table:: Every corner: input noise (nA) and bandwidth (GHz), the reference against the chosen rungs
   :header-rows: 1

   * - corner
     - reference
     - chosen
     - added noise
   * - tt
     - 447.97, 7.338
     - 452.01, 7.325
     - +0.90 %
   * - slow
     - 591.83, 3.878
     - 594.99, 3.856
     - +0.53 %
   * - fast
     - 361.88, 11.370
     - 367.04, 11.365
     - +1.43 %
   * - lowr
     - 582.14, 4.970
     - 586.39, 4.950
     - +0.73 %
   * - highr
     - 357.57, 9.640
     - 361.38, 9.634
     - +1.07 %
   * - hot_hv
     - 564.88, 6.207
     - 569.62, 6.168
     - +0.84 %
   * - cold_lv
     - 385.44, 5.952
     - 388.47, 5.939
     - +0.79 %

The block adds at most 1.43 % at any corner (fast, 367.04 nA against 800 nA),
and the worst corner for the row remains slow at 594.99 nA. In the study's
decks each group is drawn as MIM units; the schematic draws CB3 as MOS gates,
which read as the MIM of the same rung within 0.01 % of noise and 0.2 % of
bandwidth at every corner in the study's run at commit f595771, before the start-up step.

A smaller CPF lowers the core loop's phase margin, since the filter no
longer hides the load of MPB1 and MPTG behind RPF. With both loops opened as
under Loop stability:

.. list-table:: Phase margin (degrees) of the core loop against CPF; the V_B3 buffer stays at 72.1 to 80.7
   :header-rows: 1

   * - CPF
     - tt
     - slow
     - fast
     - lowr
     - highr
     - hot_hv
     - cold_lv
   * - x1
     - 71.4
     - 72.1
     - 68.2
     - 70.9
     - 66.8
     - 70.4
     - 71.3
   * - x1/4
     - 62.2
     - 61.3
     - 60.9
     - 59.9
     - 60.7
     - 59.4
     - 64.1
   * - x1/16
     - 56.2
     - 56.8
     - 55.0
     - 56.4
     - 55.1
     - 55.3
     - 57.8
   * - x1/64, as drawn
     - 54.4
     - 56.1
     - 52.9
     - 56.1
     - 52.9
     - 54.6
     - 55.5

The study ran the margins at these rungs only, not at the drawn x1/2; the
least of them, 52.9 degrees at fast and highr, stays above the 45 degrees
that ``tests/bias`` holds for the drawn block at every corner.

hv MOS gate capacitance
~~~~~~~~~~~~~~~~~~~~~~~

An hv NMOS gate to a VSS channel is about three times denser than MIM where
it stays in inversion. ``xschem/benches/bias_moscap.sch`` measures CB3's
22 um by 2 um unit on VB3, and a 10 um by 2 um unit on each other decoupled
node (NMOS to VSS at VB1, VTG and EO, PMOS to VDD at PGF), at every corner: its capacitance
from a small AC drive, at the node's voltage and 0.1 V either side, against
its value at full gate drive (``.venv/bin/python -m pytest -q -s tests/bias/test_moscap.py``,
commit f595771). A node counts as in inversion when the unit holds at least 90 % of its
full-drive capacitance there and moves by at most 20 % per volt around it.

.. list-table:: One unit at each node: capacitance (fF), share of its full-drive value, change per volt (%)
   :header-rows: 1

   * - corner
     - V_B3 (V)
     - VB3, 22 um
     - VB1
     - VTG
     - EO
     - PGF
   * - tt
     - 1.939
     - 202.7, 0.990, 2.4
     - 88.9, 0.954, 10.2
     - 89.2, 0.957, 9.3
     - 83.4, 0.895, 43.2
     - 84.4, 0.927, 29.5
   * - slow
     - 1.943
     - 193.7, 0.990, 2.9
     - 83.2, 0.934, 15.9
     - 85.2, 0.957, 9.0
     - 78.5, 0.882, 42.4
     - 80.0, 0.917, 28.3
   * - fast
     - 1.935
     - 212.0, 0.991, 1.9
     - 94.1, 0.967, 6.8
     - 93.5, 0.960, 8.8
     - 88.6, 0.910, 39.5
     - 89.0, 0.937, 28.9
   * - lowr
     - 1.954
     - 193.7, 0.991, 2.9
     - 83.3, 0.936, 15.4
     - 85.7, 0.963, 7.6
     - 79.5, 0.893, 35.3
     - 80.8, 0.927, 23.2
   * - highr
     - 1.927
     - 212.0, 0.991, 1.9
     - 94.1, 0.966, 6.9
     - 93.1, 0.956, 10.3
     - 87.8, 0.902, 47.9
     - 88.3, 0.929, 35.6
   * - hot_hv
     - 1.944
     - 201.0, 0.987, 2.8
     - 86.7, 0.935, 14.1
     - 88.6, 0.956, 8.2
     - 82.0, 0.884, 37.9
     - 83.5, 0.921, 24.8
   * - cold_lv
     - 1.942
     - 196.6, 0.993, 2.1
     - 87.0, 0.965, 8.3
     - 86.8, 0.963, 9.0
     - 82.3, 0.913, 41.4
     - 82.5, 0.935, 31.5

Fourteen units on VB3 hold 2.838 pF at tt, 2.711 pF at slow and 2.969 pF at
fast, against 2.406, 2.647 and 2.166 pF of the 40 um MIM; at slow and lowr
the margin is 2.4 %. The unit is 4.6 fF/um2 at tt, three times the MIM's.

VB3, near 1.94 V, keeps its fourteen units in inversion at every corner, and
they hold at least CB3's chosen 2.41 pF at each (a test fails with one unit
fewer). VB1 and VTG stay in inversion too, but their MIM lies over the MOS
strips, where it takes no area of its own, while MOS gates would. EO and PGF
sit near their devices' thresholds and leave inversion at some corner, so
they keep MIM.

The split block at the corners
------------------------------

Splitting the devices into units and segments leaves the block's DC point
where it was. The figures below are bias_char and bias_startup at every
corner, before the split (commit c41272a) and on the working tree at c41272a
with the split drawn. They come from the ``run`` above with one change:
bias_char reads i_b1 from the one instance MPB1, which no longer exists, so
its i_b1 line is replaced by the current that MPB1 delivers into VB1, QB1's
collector and base current and the loads' base current::

    sed -i 's/^let i_b1 = .*/let i_b1 = @q.x1.xqb1.qnpn13g2[ic] + @q.x1.xqb1.qnpn13g2[ib] + i(Vq1b)/' bias_char.spice

On the split schematic at tt that line and the sum of MPB1's eighteen units
both read 53.3827 uA.

.. list-table:: bias_char before and after the split (c41272a, working tree at c41272a)
   :header-rows: 1

   * - corner
     - i_b1 (uA)
     - v_b3 (V)
     - i_tail (mA)
     - i_vdd (uA)
   * - tt
     - 53.40, 53.38
     - 1.8716, 1.8716
     - 0.9995, 0.9992
     - 249.7, 249.6
   * - slow
     - 47.84, 47.84
     - 1.8779, 1.8771
     - 0.8919, 0.8920
     - 226.8, 226.8
   * - fast
     - 59.67, 59.61
     - 1.8660, 1.8668
     - 1.1206, 1.1196
     - 275.7, 275.5
   * - lowr
     - 58.86, 58.84
     - 1.8891, 1.8891
     - 1.0927, 1.0924
     - 274.3, 274.2
   * - highr
     - 48.65, 48.63
     - 1.8591, 1.8591
     - 0.9163, 0.9161
     - 228.6, 228.5
   * - hot_hv
     - 58.29, 58.27
     - 1.8763, 1.8763
     - 1.0862, 1.0859
     - 272.0, 272.0
   * - cold_lv
     - 49.15, 49.13
     - 1.8752, 1.8752
     - 0.9192, 0.9190
     - 230.5, 230.5

No current moves by more than 0.1 %, and V_B3 by 0.9 mV at most (slow). MPB1
loses 0.03 um of its 71.22 um to the grid, and the extra contact heads of the
segments are paid for by their shorter bodies. V_B3 now spans 1.8591 V
(highr) to 1.8891 V (lowr) around v_b3_v = 1.8732 V of the sizes, so the
20 mV window holds at every corner. The phase margins of both loops
(``.venv/bin/python -m pytest -q -s tests/bias -k phase_margin``, working
tree at c41272a) are those of the table under Loop stability to 0.1 degree.

.. list-table:: bias_startup, start_ns and start_q1_ns (ns)
   :header-rows: 1

   * - corner
     - c41272a
     - split schematic
     - extracted
   * - cold_lv
     - 2831, 2923
     - 2837, 2930
     - 3126, 3221
   * - hot_hv
     - 1873, 1947
     - 1876, 1951
     - 2144, 2221

Layout
------

``layout/tia_bias.py`` draws the block from the netlist that xschem writes
from the schematic (``make build/gds/tia_bias.gds``, after
``build/spice/tia_bias.spice``), so a size applied from ``sizes.toml`` and
netlisted is drawn again. The devices stand in sixteen strips, from the
bottom: the rppd segments; the PTAT row of npn13G2 units folded into three
strips; the error amplifier's and the V_B3 buffer's NMOS; the other NMOS;
CB3's fourteen MOS gates; the error amplifier's and buffer's PMOS; MPSU and
MPSF; the PG mirror folded into three strips and the PGF mirror into five. A
matched row too long for the block's width is folded: each strip holds a
consecutive part of the symmetric row between a pair of dummies, the parts'
sizes read the same from both ends (10, 9, 10 units in the PG mirror), and
each part is centred in the width of the widest, so every device's centroid
stays at the row's centre. MOS strips of one body net abut, sharing one
ThickGateOx and one well.

Each MOS strip has a row of body ties under its units. CB3's units are 22 um
wide, more than the 20 um that LU.b of the SG13G2 layout rules (section 7.2) allows
between any part of N+Activ and a substrate tie, so their strip has a second
row of ties over the gate straps, joined on Metal1 and taken to the VSS track
at both ends of the strip as the lower row is. The space between the two rows
is 23.215 um, and the farthest part of a unit lies 11.61 um from a tie
(``python -m layout.check_latchup build/gds/tia_bias.gds``, commit 493587f). The
generator draws that row for any NMOS strip whose units reach farther than
20 um from the row under them. The kit's DRC deck, as sign-off runs it,
judges LU.b by whole shapes and passes a unit with a tie within 20 um of any
part of it. Without the upper row the three middle units' tops lie beyond
the limit and ``layout/check_latchup.py`` names them
(``tests/layout/test_check_latchup.py``).

Every pin rises on Metal2 to a Metal3 track of its net laid over its own
strip, and a net that leaves its strip, meets a MIM or is a port runs on a
vertical Metal4 trunk through the block, 0.5 um wide. Every wire and via
stack is sized for its net's current from the per-net current table,
``designs/tia_pair/currents.toml`` (keys ``tia_bias:net.NAME``; the largest
is 0.27 mA on VDD), and ``layout/check_current.py`` reads the GDS and the
route record against it (doc/layout.rst). The five MIMs (CB1, CEC, CBC, CTG
and CPF, 9796 um2 of plate) lie in shelves over the strips, each bottom plate
dropped onto a trunk of its net through Via4, each top plate taken through a
TopMetal1 tab and one TopVia1 to a Metal5 island over a trunk. A p+ guard ring
0.3 um outside everything is tied to VSS, and VDD, VSS, VB1, VB3 and VTG are
labelled on Metal4 at the top ends of their trunks.

``make signoff-tia_bias`` (commit 493587f) passes DRC and LVS and ends SIGNOFF PASS with 12315.6 um2 for
tia_bias.area_um2 (47.96 um by 256.79 um) and 2346 fF for tia_bias.wiring_fF,
against 28357 um2 and 2197 fF before. Without the start-up step's CPF it was
9029.3 um2. The floorplan's budget for the block is 8000 um2, so it is
4316 um2 over; that stays open as ``layout:bias-area``. The MIM shelves now
reach from 3.6 um to 254.2 um, over the strips and past them, so the MIM
sets the height: a smaller block needs less MIM (CB1 or CPF as hv MOS gates,
for VB1 holds them in inversion at every corner) or another aspect. The extracted netlist has
no wire resistance, so its DC figures equal the schematic's. bias_char reads
I_B1 as the current into QB1's collector and base and out to the loads, since
MPB1 is drawn as separate units that no extraction keeps by name.

.. list-table:: The rows of signoff/tia_bias.toml on the extracted netlist (commit 493587f)
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - lowr
     - highr
     - hot_hv
     - cold_lv
   * - tail current (mA)
     - 1.0016
     - 0.8941
     - 1.1222
     - 1.0950
     - 0.9182
     - 1.0885
     - 0.9211
   * - V_B3 (V)
     - 1.9393
     - 1.9431
     - 1.9346
     - 1.9540
     - 1.9267
     - 1.9444
     - 1.9424

The bounds are 0.9519 to 1.0521 mA at tt, 0.8654 to 0.9565 mA at the wcs
rppd corners, 1.0577 to 1.1690 mA at the bcs ones and 1.9224 to 1.9624 V for
V_B3.

Tests
-----

``tests/bias/test_bias_block.py`` runs bias_char at every corner and checks
i_tail within 5 % of i_tail_a of the sizes at tt, the 1/R scaling at every
other corner within 3 % and V_B3 within 20 mV of v_b3_v. MPTG's units drawn
6 % wider than they are, and RB3's segments drawn long enough to put V_B3
5 mV past the upper limit, must fail those checks, and a figure the deck does
not print fails the test. It also checks that the tail and the Q1 units settle
within 5 us at cold_lv and hot_hv, and a phase margin of at least 45 degrees for both loops at every corner.

``tests/bias/test_bias_sizes.py`` holds MPB1's and MPTG's units to the grid
and to their currents, every segment of RB1 and RB3 to its share of the
resistance, and the bounds of the rows of ``signoff/tia_bias.toml`` to the
sizes. ``tests/layout/test_tia_bias.py`` applies sizes with 10 % more I_B1
and 60 mV more V_B3, netlists and draws them, and finds MPB1's new unit count
and RB3's new segment length in the GDS. It also refuses netlists the layout
cannot draw and checks that each matched row puts every device's centroid at
its centre.
