* A small netlist in the form that signoff extract writes for tia_pair, written for the wiring tests:
* every net of both TIAs has one capacitor to VSS of (its index + 1) fF, and three more are added below.
.subckt tia_pair VDD VSS IN OUT OUTREF
C0 IN__w_1_0t0 VSS 1e-15
C1 OUT__w_1_1t0 VSS 2e-15
C2 xref_in__w_1_2t0 VSS 3e-15
C3 OUTREF__w_1_3t0 VSS 4e-15
C4 xsig_x__w_1_4t0 VSS 5e-15
C5 xsig_y__w_1_5t0 VSS 6e-15
C6 xsig_e2__w_1_6t0 VSS 7e-15
C7 xsig_c2__w_1_7t0 VSS 8e-15
C8 xsig_c4__w_1_8t0 VSS 9e-15
C9 xref_x__w_1_9t0 VSS 1e-14
C10 xref_y__w_1_10t0 VSS 1.1e-14
C11 xref_e2__w_1_11t0 VSS 1.2e-14
C12 xref_c2__w_1_12t0 VSS 1.3e-14
C13 xref_c4__w_1_13t0 VSS 1.4e-14
* X of the signal TIA to Y of the signal TIA, 2 fF: counts for both
Cxy xsig_x__w_5_5t1 xsig_y 2e-15
* X of the signal TIA to a net of no TIA, 0.5 fF, written with a unit
Cxo xsig_x net_n1 0.5f
* a device line and a resistor are no wiring capacitance
R0 xsig_x xsig_x__w_1_4t0 12.5
X0 xsig_x VSS VSS npn13G2
.ends
