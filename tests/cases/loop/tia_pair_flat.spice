* tia_pair from build/spice/tia_pair.spice at commit 917f398, flat as signoff's extraction writes a cell:
* devices renumbered, x1/n as x1_n, and R_F's OUT side on a piece of OUT (OUT__1). The wiring at the end
* is made up for this case, not extracted.
.subckt tia_pair VDD VSS IN OUT OUTREF
X0 VB1 VSS cap_cmim w=80u l=80u
X1 VB3 VSS cap_cmim w=40u l=40u
X2 VTG VSS cap_cmim w=40u l=40u
X3 xbias_BZ VB3 cap_cmim w=40u l=40u
X4 xbias_EO VSS cap_cmim w=40u l=40u
X5 xbias_PGF VDD cap_cmim w=80u l=80u
X6 xref_c4 VSS cap_cmim w=55.785u l=55.785u
X7 xref_e2 VSS cap_cmim w=25.36u l=25.36u
X8 xsig_c4 VSS cap_cmim w=55.785u l=55.785u
X9 xsig_e2 VSS cap_cmim w=25.36u l=25.36u
X10 VB1 VB1 xbias_EB1 VSS npn13g2 nx=1
X11 xbias_A xbias_A VSS VSS npn13g2 nx=1
X12 xbias_BQ xbias_BQ VSS VSS npn13g2 nx=1
X13 xbias_BQ xbias_BQ VSS VSS npn13g2 nx=1
X14 xbias_BQ xbias_BQ VSS VSS npn13g2 nx=1
X15 xbias_BQ xbias_BQ VSS VSS npn13g2 nx=1
X16 xbias_BQ xbias_BQ VSS VSS npn13g2 nx=1
X17 xbias_BQ xbias_BQ VSS VSS npn13g2 nx=1
X18 xbias_BQ xbias_BQ VSS VSS npn13g2 nx=1
X19 xbias_BQ xbias_BQ VSS VSS npn13g2 nx=1
X20 xbias_SK xbias_A VSS VSS npn13g2 nx=1
X21 xref_c2 xref_x xref_e2 VSS npn13g2 nx=1
X22 xref_c2 xref_x xref_e2 VSS npn13g2 nx=1
X23 xref_c2 xref_x xref_e2 VSS npn13g2 nx=1
X24 xref_c2 xref_x xref_e2 VSS npn13g2 nx=1
X25 xref_c2 xref_x xref_e2 VSS npn13g2 nx=1
X26 xref_c2 xref_x xref_e2 VSS npn13g2 nx=1
X27 xref_c2 xref_x xref_e2 VSS npn13g2 nx=1
X28 xref_c2 xref_x xref_e2 VSS npn13g2 nx=1
X29 xref_c2 xref_x xref_e2 VSS npn13g2 nx=1
X30 xref_c4 xref_y OUTREF VSS npn13g2 nx=1
X31 xref_c4 xref_y OUTREF VSS npn13g2 nx=1
X32 xref_c4 xref_y OUTREF VSS npn13g2 nx=1
X33 xref_c4 xref_y OUTREF VSS npn13g2 nx=1
X34 xref_c4 xref_y OUTREF VSS npn13g2 nx=1
X35 xref_x VB1 xref_in VSS npn13g2 nx=1
X36 xref_x VB1 xref_in VSS npn13g2 nx=1
X37 xref_x VB1 xref_in VSS npn13g2 nx=1
X38 xref_x VB1 xref_in VSS npn13g2 nx=1
X39 xref_y VB3 xref_c2 VSS npn13g2 nx=1
X40 xref_y VB3 xref_c2 VSS npn13g2 nx=1
X41 xref_y VB3 xref_c2 VSS npn13g2 nx=1
X42 xref_y VB3 xref_c2 VSS npn13g2 nx=1
X43 xref_y VB3 xref_c2 VSS npn13g2 nx=1
X44 xsig_c2 xsig_x xsig_e2 VSS npn13g2 nx=1
X45 xsig_c2 xsig_x xsig_e2 VSS npn13g2 nx=1
X46 xsig_c2 xsig_x xsig_e2 VSS npn13g2 nx=1
X47 xsig_c2 xsig_x xsig_e2 VSS npn13g2 nx=1
X48 xsig_c2 xsig_x xsig_e2 VSS npn13g2 nx=1
X49 xsig_c2 xsig_x xsig_e2 VSS npn13g2 nx=1
X50 xsig_c2 xsig_x xsig_e2 VSS npn13g2 nx=1
X51 xsig_c2 xsig_x xsig_e2 VSS npn13g2 nx=1
X52 xsig_c2 xsig_x xsig_e2 VSS npn13g2 nx=1
X53 xsig_c4 xsig_y OUT VSS npn13g2 nx=1
X54 xsig_c4 xsig_y OUT VSS npn13g2 nx=1
X55 xsig_c4 xsig_y OUT VSS npn13g2 nx=1
X56 xsig_c4 xsig_y OUT VSS npn13g2 nx=1
X57 xsig_c4 xsig_y OUT VSS npn13g2 nx=1
X58 xsig_x VB1 IN VSS npn13g2 nx=1
X59 xsig_x VB1 IN VSS npn13g2 nx=1
X60 xsig_x VB1 IN VSS npn13g2 nx=1
X61 xsig_x VB1 IN VSS npn13g2 nx=1
X62 xsig_y VB3 xsig_c2 VSS npn13g2 nx=1
X63 xsig_y VB3 xsig_c2 VSS npn13g2 nx=1
X64 xsig_y VB3 xsig_c2 VSS npn13g2 nx=1
X65 xsig_y VB3 xsig_c2 VSS npn13g2 nx=1
X66 xsig_y VB3 xsig_c2 VSS npn13g2 nx=1
X67 IN VSS VSS rppd l=62.795u w=10u
X68 OUT__1 xsig_x VSS rppd l=20.44u w=3u
X69 OUTREF xref_x VSS rppd l=20.44u w=3u
X70 VDD xref_c4 VSS rppd l=18.455u w=10u
X71 VDD xref_x VSS rppd l=196.645u w=0.5u
X72 VDD xref_y VSS rppd l=15.45u w=10u
X73 VDD xsig_c4 VSS rppd l=18.455u w=10u
X74 VDD xsig_x VSS rppd l=196.645u w=0.5u
X75 VDD xsig_y VSS rppd l=15.45u w=10u
X76 xbias_A VSS VSS rppd l=338.15u w=1u
X77 xbias_B VSS VSS rppd l=338.15u w=1u
X78 xbias_B xbias_BQ VSS rppd l=54.1u w=1u
X79 xbias_BG xbias_BZ VSS rppd l=50u w=1u
X80 xbias_EB1 VSS VSS rppd l=50.425u w=2u
X81 xbias_PG xbias_PGF VSS rppd l=120u w=1u
X82 xbias_REF3 VSS VSS rppd l=589.295u w=1u
X83 xref_e2 VSS VSS rppd l=1.94u w=10u
X84 xref_in VSS VSS rppd l=62.795u w=10u
X85 xsig_e2 VSS VSS rppd l=1.94u w=10u
X86 OUT VTG VSS VSS sg13_hv_nmos l=0.9u w=50u ng=10
X87 OUTREF VTG VSS VSS sg13_hv_nmos l=0.9u w=50u ng=10
X88 VB3 xbias_NB VSS VSS sg13_hv_nmos l=2u w=8u ng=4
X89 VDD VTG xbias_SK VSS sg13_hv_nmos l=1u w=2u ng=1
X90 VDD xbias_SK xbias_EO VSS sg13_hv_nmos l=4u w=0.5u ng=1
X91 VTG VTG VSS VSS sg13_hv_nmos l=0.9u w=5u ng=1
X92 xbias_BD VB3 xbias_BT VSS sg13_hv_nmos l=1u w=4u ng=1
X93 xbias_BG xbias_REF3 xbias_BT VSS sg13_hv_nmos l=1u w=4u ng=1
X94 xbias_BT xbias_NB VSS VSS sg13_hv_nmos l=2u w=2u ng=1
X95 xbias_ED xbias_ED VSS VSS sg13_hv_nmos l=4u w=8u ng=1
X96 xbias_EO xbias_ED VSS VSS sg13_hv_nmos l=4u w=8u ng=1
X97 xbias_NB xbias_NB VSS VSS sg13_hv_nmos l=2u w=2u ng=1
X98 xbias_PG xbias_EO VSS VSS sg13_hv_nmos l=2u w=4u ng=2
X99 VB1 xbias_PGF VDD VDD sg13_hv_pmos l=2u w=68.975u ng=17
X100 VB3 xbias_BG VDD VDD sg13_hv_pmos l=1u w=16u ng=4
X101 VTG xbias_PGF VDD VDD sg13_hv_pmos l=2u w=133.47u ng=33
X102 xbias_A xbias_PG VDD VDD sg13_hv_pmos l=2u w=16u ng=4
X103 xbias_B xbias_PG VDD VDD sg13_hv_pmos l=2u w=16u ng=4
X104 xbias_BD xbias_BD VDD VDD sg13_hv_pmos l=2u w=4u ng=1
X105 xbias_BG xbias_BD VDD VDD sg13_hv_pmos l=2u w=4u ng=1
X106 xbias_ED xbias_A xbias_ET VDD sg13_hv_pmos l=2u w=32u ng=4
X107 xbias_EO xbias_B xbias_ET VDD sg13_hv_pmos l=2u w=32u ng=4
X108 xbias_ET xbias_PG VDD VDD sg13_hv_pmos l=2u w=16u ng=4
X109 xbias_NB xbias_PG VDD VDD sg13_hv_pmos l=2u w=4u ng=1
X110 xbias_PG xbias_PG VDD VDD sg13_hv_pmos l=2u w=8u ng=2
X111 xbias_REF3 xbias_PG VDD VDD sg13_hv_pmos l=2u w=16u ng=4
X112 xbias_SK VSS VDD VDD sg13_hv_pmos l=40u w=0.5u ng=1
Rw0 OUT OUT__1 0.35
Cw0 xsig_x VSS 2.1e-15
Cw1 OUT VSS 4.6e-15
Cw2 xsig_y VSS 1.3e-15
Cw3 xref_x VSS 2.1e-15
Cw4 OUTREF VSS 4.6e-15
Cw5 IN VSS 3.2e-15
Cw6 xsig_x OUT 0.4e-15
Cw7 VB1 VSS 5.0e-15
.ends tia_pair
