v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Matched devices are drawn as the layout's rows: one instance a unit or segment, a dummy at each end of each matched row, every terminal of a dummy on VDD (PMOS) or VSS} -300 -420 0 0 0.3 0.3 {}
T {PG mirror: 4 um by 2 um units, one row with a dummy at each end} -60 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPGD_1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 0 0 0 {name=MPCM_1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 140 30 0 1 {name=l5 lab=PG}
C {lab_pin.sym} 100 0 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 140 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 140 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MPCM_2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l9 lab=PG}
C {lab_pin.sym} 220 0 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 260 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 260 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=MPCA_1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l13 lab=A}
C {lab_pin.sym} 340 0 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 380 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 380 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MPCA_2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l17 lab=A}
C {lab_pin.sym} 460 0 0 0 {name=l18 lab=PG}
C {lab_pin.sym} 500 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 500 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPCA_3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l21 lab=A}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=PG}
C {lab_pin.sym} 620 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MPCA_4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l25 lab=A}
C {lab_pin.sym} 700 0 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 740 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 740 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MPCB_1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l29 lab=B}
C {lab_pin.sym} 820 0 0 0 {name=l30 lab=PG}
C {lab_pin.sym} 860 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MPCB_2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l33 lab=B}
C {lab_pin.sym} 940 0 0 0 {name=l34 lab=PG}
C {lab_pin.sym} 980 -30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=MPCB_3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l37 lab=B}
C {lab_pin.sym} 1060 0 0 0 {name=l38 lab=PG}
C {lab_pin.sym} 1100 -30 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1100 0 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPCB_4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l41 lab=B}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=PG}
C {lab_pin.sym} 1220 -30 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 0 0 0 {name=MPET_1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 30 0 1 {name=l45 lab=ET}
C {lab_pin.sym} 1300 0 0 0 {name=l46 lab=PG}
C {lab_pin.sym} 1340 -30 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1340 0 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MPET_2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l49 lab=ET}
C {lab_pin.sym} 1420 0 0 0 {name=l50 lab=PG}
C {lab_pin.sym} 1460 -30 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1460 0 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MPET_3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l53 lab=ET}
C {lab_pin.sym} 1540 0 0 0 {name=l54 lab=PG}
C {lab_pin.sym} 1580 -30 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1580 0 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MPET_4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l57 lab=ET}
C {lab_pin.sym} 1660 0 0 0 {name=l58 lab=PG}
C {lab_pin.sym} 1700 -30 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1700 0 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MPR3_1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l61 lab=REF3}
C {lab_pin.sym} 1780 0 0 0 {name=l62 lab=PG}
C {lab_pin.sym} 1820 -30 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=MPR3_2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 30 0 1 {name=l65 lab=REF3}
C {lab_pin.sym} 1900 0 0 0 {name=l66 lab=PG}
C {lab_pin.sym} 1940 -30 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1940 0 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 0 0 0 {name=MPR3_3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 30 0 1 {name=l69 lab=REF3}
C {lab_pin.sym} 2020 0 0 0 {name=l70 lab=PG}
C {lab_pin.sym} 2060 -30 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 2060 0 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 0 0 0 {name=MPR3_4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 30 0 1 {name=l73 lab=REF3}
C {lab_pin.sym} 2140 0 0 0 {name=l74 lab=PG}
C {lab_pin.sym} 2180 -30 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 2180 0 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 0 0 0 {name=MPNB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 30 0 1 {name=l77 lab=NB}
C {lab_pin.sym} 2260 0 0 0 {name=l78 lab=PG}
C {lab_pin.sym} 2300 -30 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 2300 0 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MPGD_2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 2420 -30 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2420 0 0 1 {name=l84 lab=VDD}
T {reference core: QCA centred among QCB1 to QCB8, RC1A and RC1B in A B B A segments} -60 260 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QD_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 20 430 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 400 0 0 {name=QCA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 370 0 1 {name=l89 lab=A}
C {lab_pin.sym} 100 400 0 0 {name=l90 lab=A}
C {lab_pin.sym} 140 430 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 140 400 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 400 0 0 {name=QCB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 370 0 1 {name=l93 lab=BQ}
C {lab_pin.sym} 220 400 0 0 {name=l94 lab=BQ}
C {lab_pin.sym} 260 430 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 260 400 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 400 0 0 {name=QCB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 370 0 1 {name=l97 lab=BQ}
C {lab_pin.sym} 340 400 0 0 {name=l98 lab=BQ}
C {lab_pin.sym} 380 430 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 380 400 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 400 0 0 {name=QCB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 370 0 1 {name=l101 lab=BQ}
C {lab_pin.sym} 460 400 0 0 {name=l102 lab=BQ}
C {lab_pin.sym} 500 430 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 500 400 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QCB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 370 0 1 {name=l105 lab=BQ}
C {lab_pin.sym} 580 400 0 0 {name=l106 lab=BQ}
C {lab_pin.sym} 620 430 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 400 0 0 {name=QCB5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 370 0 1 {name=l109 lab=BQ}
C {lab_pin.sym} 700 400 0 0 {name=l110 lab=BQ}
C {lab_pin.sym} 740 430 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 740 400 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 400 0 0 {name=QCB6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 370 0 1 {name=l113 lab=BQ}
C {lab_pin.sym} 820 400 0 0 {name=l114 lab=BQ}
C {lab_pin.sym} 860 430 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 860 400 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 400 0 0 {name=QCB7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 370 0 1 {name=l117 lab=BQ}
C {lab_pin.sym} 940 400 0 0 {name=l118 lab=BQ}
C {lab_pin.sym} 980 430 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 980 400 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1080 400 0 0 {name=QCB8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 370 0 1 {name=l121 lab=BQ}
C {lab_pin.sym} 1060 400 0 0 {name=l122 lab=BQ}
C {lab_pin.sym} 1100 430 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1100 400 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=QD_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 370 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1180 400 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 1220 430 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RCD_1 w=1e-6 l=56.130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 0 630 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/rppd.sym} 120 600 0 0 {name=RC1A_1 w=1e-6 l=56.130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 570 0 0 {name=l131 lab=A}
C {lab_pin.sym} 120 630 0 0 {name=l132 lab=rc1a_1}
C {sg13g2_pr/rppd.sym} 240 600 0 0 {name=RC1A_2 w=1e-6 l=56.130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 570 0 0 {name=l133 lab=rc1a_1}
C {lab_pin.sym} 240 630 0 0 {name=l134 lab=rc1a_2}
C {sg13g2_pr/rppd.sym} 360 600 0 0 {name=RC1A_3 w=1e-6 l=56.130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 570 0 0 {name=l135 lab=rc1a_2}
C {lab_pin.sym} 360 630 0 0 {name=l136 lab=rc1a_3}
C {sg13g2_pr/rppd.sym} 480 600 0 0 {name=RC1A_4 w=1e-6 l=56.130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 570 0 0 {name=l137 lab=rc1a_3}
C {lab_pin.sym} 480 630 0 0 {name=l138 lab=rc1a_4}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RC1A_5 w=1e-6 l=56.130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l139 lab=rc1a_4}
C {lab_pin.sym} 600 630 0 0 {name=l140 lab=rc1a_5}
C {sg13g2_pr/rppd.sym} 720 600 0 0 {name=RC1A_6 w=1e-6 l=56.130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 570 0 0 {name=l141 lab=rc1a_5}
C {lab_pin.sym} 720 630 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/rppd.sym} 840 600 0 0 {name=RC1B_1 w=1e-6 l=56.130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 570 0 0 {name=l143 lab=B}
C {lab_pin.sym} 840 630 0 0 {name=l144 lab=rc1b_1}
C {sg13g2_pr/rppd.sym} 960 600 0 0 {name=RC1B_2 w=1e-6 l=56.130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 570 0 0 {name=l145 lab=rc1b_1}
C {lab_pin.sym} 960 630 0 0 {name=l146 lab=rc1b_2}
C {sg13g2_pr/rppd.sym} 1080 600 0 0 {name=RC1B_3 w=1e-6 l=56.130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 570 0 0 {name=l147 lab=rc1b_2}
C {lab_pin.sym} 1080 630 0 0 {name=l148 lab=rc1b_3}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RC1B_4 w=1e-6 l=56.130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l149 lab=rc1b_3}
C {lab_pin.sym} 1200 630 0 0 {name=l150 lab=rc1b_4}
C {sg13g2_pr/rppd.sym} 1320 600 0 0 {name=RC1B_5 w=1e-6 l=56.130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 570 0 0 {name=l151 lab=rc1b_4}
C {lab_pin.sym} 1320 630 0 0 {name=l152 lab=rc1b_5}
C {sg13g2_pr/rppd.sym} 1440 600 0 0 {name=RC1B_6 w=1e-6 l=56.130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 570 0 0 {name=l153 lab=rc1b_5}
C {lab_pin.sym} 1440 630 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/rppd.sym} 1560 600 0 0 {name=RCD_2 w=1e-6 l=56.130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 570 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1560 630 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/rppd.sym} 1680 600 0 0 {name=RCP w=1e-6 l=54.100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 570 0 0 {name=l157 lab=B}
C {lab_pin.sym} 1680 630 0 0 {name=l158 lab=BQ}
T {error amplifier} -60 760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MPED_1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l160 lab=VDD}
C {lab_pin.sym} 20 870 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 900 0 0 {name=MPEA_1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 140 930 0 1 {name=l163 lab=ED}
C {lab_pin.sym} 100 900 0 0 {name=l164 lab=A}
C {lab_pin.sym} 140 870 0 1 {name=l165 lab=ET}
C {lab_pin.sym} 140 900 0 1 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 900 0 0 {name=MPEB_1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 930 0 1 {name=l167 lab=EO}
C {lab_pin.sym} 220 900 0 0 {name=l168 lab=B}
C {lab_pin.sym} 260 870 0 1 {name=l169 lab=ET}
C {lab_pin.sym} 260 900 0 1 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 900 0 0 {name=MPEA_2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 930 0 1 {name=l171 lab=ED}
C {lab_pin.sym} 340 900 0 0 {name=l172 lab=A}
C {lab_pin.sym} 380 870 0 1 {name=l173 lab=ET}
C {lab_pin.sym} 380 900 0 1 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 900 0 0 {name=MPEB_2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 930 0 1 {name=l175 lab=EO}
C {lab_pin.sym} 460 900 0 0 {name=l176 lab=B}
C {lab_pin.sym} 500 870 0 1 {name=l177 lab=ET}
C {lab_pin.sym} 500 900 0 1 {name=l178 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=MPEA_3 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l179 lab=ED}
C {lab_pin.sym} 580 900 0 0 {name=l180 lab=A}
C {lab_pin.sym} 620 870 0 1 {name=l181 lab=ET}
C {lab_pin.sym} 620 900 0 1 {name=l182 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 900 0 0 {name=MPEB_3 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l183 lab=EO}
C {lab_pin.sym} 700 900 0 0 {name=l184 lab=B}
C {lab_pin.sym} 740 870 0 1 {name=l185 lab=ET}
C {lab_pin.sym} 740 900 0 1 {name=l186 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 900 0 0 {name=MPEA_4 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l187 lab=ED}
C {lab_pin.sym} 820 900 0 0 {name=l188 lab=A}
C {lab_pin.sym} 860 870 0 1 {name=l189 lab=ET}
C {lab_pin.sym} 860 900 0 1 {name=l190 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 900 0 0 {name=MPEB_4 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l191 lab=EO}
C {lab_pin.sym} 940 900 0 0 {name=l192 lab=B}
C {lab_pin.sym} 980 870 0 1 {name=l193 lab=ET}
C {lab_pin.sym} 980 900 0 1 {name=l194 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 900 0 0 {name=MPED_2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 930 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 1060 900 0 0 {name=l196 lab=VDD}
C {lab_pin.sym} 1100 870 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 1100 900 0 1 {name=l198 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MNED_1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} -20 1100 0 0 {name=l200 lab=VSS}
C {lab_pin.sym} 20 1130 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1100 0 0 {name=MNEA l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1070 0 1 {name=l203 lab=ED}
C {lab_pin.sym} 100 1100 0 0 {name=l204 lab=ED}
C {lab_pin.sym} 140 1130 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 140 1100 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1100 0 0 {name=MNEB l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1070 0 1 {name=l207 lab=EO}
C {lab_pin.sym} 220 1100 0 0 {name=l208 lab=ED}
C {lab_pin.sym} 260 1130 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 260 1100 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1100 0 0 {name=MNED_2 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1070 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 340 1100 0 0 {name=l212 lab=VSS}
C {lab_pin.sym} 380 1130 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 380 1100 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1100 0 0 {name=MNEX_1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1070 0 1 {name=l215 lab=PG}
C {lab_pin.sym} 460 1100 0 0 {name=l216 lab=EO}
C {lab_pin.sym} 500 1130 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 500 1100 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1100 0 0 {name=MNEX_2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l219 lab=PG}
C {lab_pin.sym} 580 1100 0 0 {name=l220 lab=EO}
C {lab_pin.sym} 620 1130 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 620 1100 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 1100 0 0 {name=CEC model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1070 0 0 {name=l223 lab=EO}
C {lab_pin.sym} 720 1130 0 0 {name=l224 lab=VSS}
T {start-up} -60 1260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MPSU l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l225 lab=SK}
C {lab_pin.sym} -20 1400 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 20 1370 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 20 1400 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/npn13G2.sym} 120 1400 0 0 {name=QSU model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 1370 0 1 {name=l229 lab=SK}
C {lab_pin.sym} 100 1400 0 0 {name=l230 lab=A}
C {lab_pin.sym} 140 1430 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 140 1400 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1400 0 0 {name=MNSC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1370 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 220 1400 0 0 {name=l234 lab=VTG}
C {lab_pin.sym} 260 1430 0 1 {name=l235 lab=SK}
C {lab_pin.sym} 260 1400 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1400 0 0 {name=MNSK l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1370 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} 340 1400 0 0 {name=l238 lab=SK}
C {lab_pin.sym} 380 1430 0 1 {name=l239 lab=EO}
C {lab_pin.sym} 380 1400 0 1 {name=l240 lab=VSS}
T {V_B1, V_TG and the PG filter with its start-up bypass; the PGF mirror's units are drawn by stagesizer apply} -60 1560 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 1700 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1670 0 1 {name=l241 lab=VB1}
C {lab_pin.sym} -20 1700 0 0 {name=l242 lab=VB1}
C {lab_pin.sym} 20 1730 0 1 {name=l243 lab=EB1}
C {lab_pin.sym} 20 1700 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 120 1700 0 0 {name=CB1_1 model=cap_cmim w=39.975e-6 l=39.975e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1670 0 0 {name=l245 lab=VB1}
C {lab_pin.sym} 120 1730 0 0 {name=l246 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 1700 0 0 {name=CB1_2 model=cap_cmim w=39.975e-6 l=39.975e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1670 0 0 {name=l247 lab=VB1}
C {lab_pin.sym} 240 1730 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 1700 0 0 {name=CB1_3 model=cap_cmim w=39.975e-6 l=39.975e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1670 0 0 {name=l249 lab=VB1}
C {lab_pin.sym} 360 1730 0 0 {name=l250 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 1700 0 0 {name=CB1_4 model=cap_cmim w=39.975e-6 l=39.975e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1670 0 0 {name=l251 lab=VB1}
C {lab_pin.sym} 480 1730 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1700 0 0 {name=CTG model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1670 0 0 {name=l253 lab=VTG}
C {lab_pin.sym} 600 1730 0 0 {name=l254 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1700 0 0 {name=MPFD_1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1730 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} 700 1700 0 0 {name=l256 lab=VDD}
C {lab_pin.sym} 740 1670 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 740 1700 0 1 {name=l258 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1700 0 0 {name=MPFD_2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1730 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 820 1700 0 0 {name=l260 lab=VDD}
C {lab_pin.sym} 860 1670 0 1 {name=l261 lab=VDD}
C {lab_pin.sym} 860 1700 0 1 {name=l262 lab=VDD}
C {sg13g2_pr/rppd.sym} 0 1900 0 0 {name=RPF_1 w=1e-6 l=39.820e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1870 0 0 {name=l263 lab=PG}
C {lab_pin.sym} 0 1930 0 0 {name=l264 lab=rpf_1}
C {sg13g2_pr/rppd.sym} 120 1900 0 0 {name=RPF_2 w=1e-6 l=39.820e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1870 0 0 {name=l265 lab=rpf_1}
C {lab_pin.sym} 120 1930 0 0 {name=l266 lab=rpf_2}
C {sg13g2_pr/rppd.sym} 240 1900 0 0 {name=RPF_3 w=1e-6 l=39.820e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1870 0 0 {name=l267 lab=rpf_2}
C {lab_pin.sym} 240 1930 0 0 {name=l268 lab=PGF}
C {sg13g2_pr/cap_cmim.sym} 360 1900 0 0 {name=CPF_1 model=cap_cmim w=39.975e-6 l=39.975e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1870 0 0 {name=l269 lab=PGF}
C {lab_pin.sym} 360 1930 0 0 {name=l270 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 480 1900 0 0 {name=CPF_2 model=cap_cmim w=39.975e-6 l=39.975e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1870 0 0 {name=l271 lab=PGF}
C {lab_pin.sym} 480 1930 0 0 {name=l272 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 1900 0 0 {name=CPF_3 model=cap_cmim w=39.975e-6 l=39.975e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1870 0 0 {name=l273 lab=PGF}
C {lab_pin.sym} 600 1930 0 0 {name=l274 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 720 1900 0 0 {name=CPF_4 model=cap_cmim w=39.975e-6 l=39.975e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1870 0 0 {name=l275 lab=PGF}
C {lab_pin.sym} 720 1930 0 0 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1900 0 0 {name=MPSF l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1930 0 1 {name=l277 lab=PGF}
C {lab_pin.sym} 820 1900 0 0 {name=l278 lab=VTG}
C {lab_pin.sym} 860 1870 0 1 {name=l279 lab=PG}
C {lab_pin.sym} 860 1900 0 1 {name=l280 lab=VDD}
T {V_B3 buffer: MPR3 and MPNB are units of the PG mirror, RB3 is drawn by stagesizer apply} -60 2060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2200 0 0 {name=MPBD_1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} -20 2200 0 0 {name=l282 lab=VDD}
C {lab_pin.sym} 20 2170 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 20 2200 0 1 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 2200 0 0 {name=MPBB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 140 2230 0 1 {name=l285 lab=BD}
C {lab_pin.sym} 100 2200 0 0 {name=l286 lab=BD}
C {lab_pin.sym} 140 2170 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} 140 2200 0 1 {name=l288 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2200 0 0 {name=MPBA l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2230 0 1 {name=l289 lab=BG}
C {lab_pin.sym} 220 2200 0 0 {name=l290 lab=BD}
C {lab_pin.sym} 260 2170 0 1 {name=l291 lab=VDD}
C {lab_pin.sym} 260 2200 0 1 {name=l292 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2200 0 0 {name=MPBD_2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2230 0 1 {name=l293 lab=VDD}
C {lab_pin.sym} 340 2200 0 0 {name=l294 lab=VDD}
C {lab_pin.sym} 380 2170 0 1 {name=l295 lab=VDD}
C {lab_pin.sym} 380 2200 0 1 {name=l296 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 2200 0 0 {name=MPBO_1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2230 0 1 {name=l297 lab=VB3}
C {lab_pin.sym} 460 2200 0 0 {name=l298 lab=BG}
C {lab_pin.sym} 500 2170 0 1 {name=l299 lab=VDD}
C {lab_pin.sym} 500 2200 0 1 {name=l300 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2200 0 0 {name=MPBO_2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2230 0 1 {name=l301 lab=VB3}
C {lab_pin.sym} 580 2200 0 0 {name=l302 lab=BG}
C {lab_pin.sym} 620 2170 0 1 {name=l303 lab=VDD}
C {lab_pin.sym} 620 2200 0 1 {name=l304 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2200 0 0 {name=MPBO_3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2230 0 1 {name=l305 lab=VB3}
C {lab_pin.sym} 700 2200 0 0 {name=l306 lab=BG}
C {lab_pin.sym} 740 2170 0 1 {name=l307 lab=VDD}
C {lab_pin.sym} 740 2200 0 1 {name=l308 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2200 0 0 {name=MPBO_4 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2230 0 1 {name=l309 lab=VB3}
C {lab_pin.sym} 820 2200 0 0 {name=l310 lab=BG}
C {lab_pin.sym} 860 2170 0 1 {name=l311 lab=VDD}
C {lab_pin.sym} 860 2200 0 1 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MNBD_1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l313 lab=VSS}
C {lab_pin.sym} -20 2400 0 0 {name=l314 lab=VSS}
C {lab_pin.sym} 20 2430 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 20 2400 0 1 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 2400 0 0 {name=MNBB l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 2370 0 1 {name=l317 lab=BD}
C {lab_pin.sym} 100 2400 0 0 {name=l318 lab=VB3}
C {lab_pin.sym} 140 2430 0 1 {name=l319 lab=BT}
C {lab_pin.sym} 140 2400 0 1 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 2400 0 0 {name=MNBA l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2370 0 1 {name=l321 lab=BG}
C {lab_pin.sym} 220 2400 0 0 {name=l322 lab=REF3}
C {lab_pin.sym} 260 2430 0 1 {name=l323 lab=BT}
C {lab_pin.sym} 260 2400 0 1 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2400 0 0 {name=MNBD_2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2370 0 1 {name=l325 lab=VSS}
C {lab_pin.sym} 340 2400 0 0 {name=l326 lab=VSS}
C {lab_pin.sym} 380 2430 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 380 2400 0 1 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2400 0 0 {name=MNNB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2370 0 1 {name=l329 lab=NB}
C {lab_pin.sym} 460 2400 0 0 {name=l330 lab=NB}
C {lab_pin.sym} 500 2430 0 1 {name=l331 lab=VSS}
C {lab_pin.sym} 500 2400 0 1 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2400 0 0 {name=MNBT l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l333 lab=BT}
C {lab_pin.sym} 580 2400 0 0 {name=l334 lab=NB}
C {lab_pin.sym} 620 2430 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 620 2400 0 1 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2400 0 0 {name=MNBS_1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2370 0 1 {name=l337 lab=VB3}
C {lab_pin.sym} 700 2400 0 0 {name=l338 lab=NB}
C {lab_pin.sym} 740 2430 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 740 2400 0 1 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2400 0 0 {name=MNBS_2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2370 0 1 {name=l341 lab=VB3}
C {lab_pin.sym} 820 2400 0 0 {name=l342 lab=NB}
C {lab_pin.sym} 860 2430 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 860 2400 0 1 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2400 0 0 {name=MNBS_3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 1 {name=l345 lab=VB3}
C {lab_pin.sym} 940 2400 0 0 {name=l346 lab=NB}
C {lab_pin.sym} 980 2430 0 1 {name=l347 lab=VSS}
C {lab_pin.sym} 980 2400 0 1 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2400 0 0 {name=MNBS_4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2370 0 1 {name=l349 lab=VB3}
C {lab_pin.sym} 1060 2400 0 0 {name=l350 lab=NB}
C {lab_pin.sym} 1100 2430 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 1100 2400 0 1 {name=l352 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=RBZ w=1e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l353 lab=BG}
C {lab_pin.sym} 0 2630 0 0 {name=l354 lab=BZ}
C {sg13g2_pr/cap_cmim.sym} 120 2600 0 0 {name=CBC model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2570 0 0 {name=l355 lab=BZ}
C {lab_pin.sym} 120 2630 0 0 {name=l356 lab=VB3}
C {sg13g2_pr/cap_cmim.sym} 240 2600 0 0 {name=CB3 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2570 0 0 {name=l357 lab=VB3}
C {lab_pin.sym} 240 2630 0 0 {name=l358 lab=VSS}
C {iopin.sym} -300 -140 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -100 0 0 {name=p3 lab=VB1}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VB3}
C {iopin.sym} -300 -60 0 0 {name=p5 lab=VTG}
T {the PGF mirror's units, RB1, RB3 and MNTG below, generated by stagesizer apply designs/tia_pair/sizes.toml, do not edit} 3200 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -140 0 0 {name=MPB1_1 l=2u w=3.97u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -110 0 1 {name=l10001 lab=VB1}
C {lab_pin.sym} 3180 -140 0 0 {name=l10002 lab=PGF}
C {lab_pin.sym} 3220 -170 0 1 {name=l10003 lab=VDD}
C {lab_pin.sym} 3220 -140 0 1 {name=l10004 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 -140 0 0 {name=MPB1_2 l=2u w=3.97u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 -110 0 1 {name=l10005 lab=VB1}
C {lab_pin.sym} 3300 -140 0 0 {name=l10006 lab=PGF}
C {lab_pin.sym} 3340 -170 0 1 {name=l10007 lab=VDD}
C {lab_pin.sym} 3340 -140 0 1 {name=l10008 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3440 -140 0 0 {name=MPB1_3 l=2u w=3.97u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 -110 0 1 {name=l10009 lab=VB1}
C {lab_pin.sym} 3420 -140 0 0 {name=l10010 lab=PGF}
C {lab_pin.sym} 3460 -170 0 1 {name=l10011 lab=VDD}
C {lab_pin.sym} 3460 -140 0 1 {name=l10012 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 -140 0 0 {name=MPB1_4 l=2u w=3.97u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -110 0 1 {name=l10013 lab=VB1}
C {lab_pin.sym} 3540 -140 0 0 {name=l10014 lab=PGF}
C {lab_pin.sym} 3580 -170 0 1 {name=l10015 lab=VDD}
C {lab_pin.sym} 3580 -140 0 1 {name=l10016 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3680 -140 0 0 {name=MPB1_5 l=2u w=3.97u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3700 -110 0 1 {name=l10017 lab=VB1}
C {lab_pin.sym} 3660 -140 0 0 {name=l10018 lab=PGF}
C {lab_pin.sym} 3700 -170 0 1 {name=l10019 lab=VDD}
C {lab_pin.sym} 3700 -140 0 1 {name=l10020 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -140 0 0 {name=MPB1_6 l=2u w=3.97u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -110 0 1 {name=l10021 lab=VB1}
C {lab_pin.sym} 3780 -140 0 0 {name=l10022 lab=PGF}
C {lab_pin.sym} 3820 -170 0 1 {name=l10023 lab=VDD}
C {lab_pin.sym} 3820 -140 0 1 {name=l10024 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 -140 0 0 {name=MPB1_7 l=2u w=3.97u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 -110 0 1 {name=l10025 lab=VB1}
C {lab_pin.sym} 3900 -140 0 0 {name=l10026 lab=PGF}
C {lab_pin.sym} 3940 -170 0 1 {name=l10027 lab=VDD}
C {lab_pin.sym} 3940 -140 0 1 {name=l10028 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 -140 0 0 {name=MPB1_8 l=2u w=3.97u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4060 -110 0 1 {name=l10029 lab=VB1}
C {lab_pin.sym} 4020 -140 0 0 {name=l10030 lab=PGF}
C {lab_pin.sym} 4060 -170 0 1 {name=l10031 lab=VDD}
C {lab_pin.sym} 4060 -140 0 1 {name=l10032 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4160 -140 0 0 {name=MPB1_9 l=2u w=3.97u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -110 0 1 {name=l10033 lab=VB1}
C {lab_pin.sym} 4140 -140 0 0 {name=l10034 lab=PGF}
C {lab_pin.sym} 4180 -170 0 1 {name=l10035 lab=VDD}
C {lab_pin.sym} 4180 -140 0 1 {name=l10036 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4280 -140 0 0 {name=MPB1_10 l=2u w=3.97u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 -110 0 1 {name=l10037 lab=VB1}
C {lab_pin.sym} 4260 -140 0 0 {name=l10038 lab=PGF}
C {lab_pin.sym} 4300 -170 0 1 {name=l10039 lab=VDD}
C {lab_pin.sym} 4300 -140 0 1 {name=l10040 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -140 0 0 {name=MPB1_11 l=2u w=3.97u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -110 0 1 {name=l10041 lab=VB1}
C {lab_pin.sym} 4380 -140 0 0 {name=l10042 lab=PGF}
C {lab_pin.sym} 4420 -170 0 1 {name=l10043 lab=VDD}
C {lab_pin.sym} 4420 -140 0 1 {name=l10044 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4520 -140 0 0 {name=MPB1_12 l=2u w=3.97u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4540 -110 0 1 {name=l10045 lab=VB1}
C {lab_pin.sym} 4500 -140 0 0 {name=l10046 lab=PGF}
C {lab_pin.sym} 4540 -170 0 1 {name=l10047 lab=VDD}
C {lab_pin.sym} 4540 -140 0 1 {name=l10048 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4640 -140 0 0 {name=MPB1_13 l=2u w=3.97u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4660 -110 0 1 {name=l10049 lab=VB1}
C {lab_pin.sym} 4620 -140 0 0 {name=l10050 lab=PGF}
C {lab_pin.sym} 4660 -170 0 1 {name=l10051 lab=VDD}
C {lab_pin.sym} 4660 -140 0 1 {name=l10052 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4760 -140 0 0 {name=MPB1_14 l=2u w=3.97u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 -110 0 1 {name=l10053 lab=VB1}
C {lab_pin.sym} 4740 -140 0 0 {name=l10054 lab=PGF}
C {lab_pin.sym} 4780 -170 0 1 {name=l10055 lab=VDD}
C {lab_pin.sym} 4780 -140 0 1 {name=l10056 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4880 -140 0 0 {name=MPB1_15 l=2u w=3.97u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4900 -110 0 1 {name=l10057 lab=VB1}
C {lab_pin.sym} 4860 -140 0 0 {name=l10058 lab=PGF}
C {lab_pin.sym} 4900 -170 0 1 {name=l10059 lab=VDD}
C {lab_pin.sym} 4900 -140 0 1 {name=l10060 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -140 0 0 {name=MPB1_16 l=2u w=3.97u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -110 0 1 {name=l10061 lab=VB1}
C {lab_pin.sym} 4980 -140 0 0 {name=l10062 lab=PGF}
C {lab_pin.sym} 5020 -170 0 1 {name=l10063 lab=VDD}
C {lab_pin.sym} 5020 -140 0 1 {name=l10064 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5120 -140 0 0 {name=MPB1_17 l=2u w=3.97u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5140 -110 0 1 {name=l10065 lab=VB1}
C {lab_pin.sym} 5100 -140 0 0 {name=l10066 lab=PGF}
C {lab_pin.sym} 5140 -170 0 1 {name=l10067 lab=VDD}
C {lab_pin.sym} 5140 -140 0 1 {name=l10068 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5240 -140 0 0 {name=MPB1_18 l=2u w=3.97u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5260 -110 0 1 {name=l10069 lab=VB1}
C {lab_pin.sym} 5220 -140 0 0 {name=l10070 lab=PGF}
C {lab_pin.sym} 5260 -170 0 1 {name=l10071 lab=VDD}
C {lab_pin.sym} 5260 -140 0 1 {name=l10072 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 60 0 0 {name=MPTG_1 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 90 0 1 {name=l10073 lab=VTG}
C {lab_pin.sym} 3180 60 0 0 {name=l10074 lab=PGF}
C {lab_pin.sym} 3220 30 0 1 {name=l10075 lab=VDD}
C {lab_pin.sym} 3220 60 0 1 {name=l10076 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 60 0 0 {name=MPTG_2 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 90 0 1 {name=l10077 lab=VTG}
C {lab_pin.sym} 3300 60 0 0 {name=l10078 lab=PGF}
C {lab_pin.sym} 3340 30 0 1 {name=l10079 lab=VDD}
C {lab_pin.sym} 3340 60 0 1 {name=l10080 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3440 60 0 0 {name=MPTG_3 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 90 0 1 {name=l10081 lab=VTG}
C {lab_pin.sym} 3420 60 0 0 {name=l10082 lab=PGF}
C {lab_pin.sym} 3460 30 0 1 {name=l10083 lab=VDD}
C {lab_pin.sym} 3460 60 0 1 {name=l10084 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 60 0 0 {name=MPTG_4 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 90 0 1 {name=l10085 lab=VTG}
C {lab_pin.sym} 3540 60 0 0 {name=l10086 lab=PGF}
C {lab_pin.sym} 3580 30 0 1 {name=l10087 lab=VDD}
C {lab_pin.sym} 3580 60 0 1 {name=l10088 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3680 60 0 0 {name=MPTG_5 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3700 90 0 1 {name=l10089 lab=VTG}
C {lab_pin.sym} 3660 60 0 0 {name=l10090 lab=PGF}
C {lab_pin.sym} 3700 30 0 1 {name=l10091 lab=VDD}
C {lab_pin.sym} 3700 60 0 1 {name=l10092 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 60 0 0 {name=MPTG_6 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 90 0 1 {name=l10093 lab=VTG}
C {lab_pin.sym} 3780 60 0 0 {name=l10094 lab=PGF}
C {lab_pin.sym} 3820 30 0 1 {name=l10095 lab=VDD}
C {lab_pin.sym} 3820 60 0 1 {name=l10096 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 60 0 0 {name=MPTG_7 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 90 0 1 {name=l10097 lab=VTG}
C {lab_pin.sym} 3900 60 0 0 {name=l10098 lab=PGF}
C {lab_pin.sym} 3940 30 0 1 {name=l10099 lab=VDD}
C {lab_pin.sym} 3940 60 0 1 {name=l10100 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 60 0 0 {name=MPTG_8 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4060 90 0 1 {name=l10101 lab=VTG}
C {lab_pin.sym} 4020 60 0 0 {name=l10102 lab=PGF}
C {lab_pin.sym} 4060 30 0 1 {name=l10103 lab=VDD}
C {lab_pin.sym} 4060 60 0 1 {name=l10104 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4160 60 0 0 {name=MPTG_9 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 90 0 1 {name=l10105 lab=VTG}
C {lab_pin.sym} 4140 60 0 0 {name=l10106 lab=PGF}
C {lab_pin.sym} 4180 30 0 1 {name=l10107 lab=VDD}
C {lab_pin.sym} 4180 60 0 1 {name=l10108 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4280 60 0 0 {name=MPTG_10 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 90 0 1 {name=l10109 lab=VTG}
C {lab_pin.sym} 4260 60 0 0 {name=l10110 lab=PGF}
C {lab_pin.sym} 4300 30 0 1 {name=l10111 lab=VDD}
C {lab_pin.sym} 4300 60 0 1 {name=l10112 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 60 0 0 {name=MPTG_11 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 90 0 1 {name=l10113 lab=VTG}
C {lab_pin.sym} 4380 60 0 0 {name=l10114 lab=PGF}
C {lab_pin.sym} 4420 30 0 1 {name=l10115 lab=VDD}
C {lab_pin.sym} 4420 60 0 1 {name=l10116 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4520 60 0 0 {name=MPTG_12 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4540 90 0 1 {name=l10117 lab=VTG}
C {lab_pin.sym} 4500 60 0 0 {name=l10118 lab=PGF}
C {lab_pin.sym} 4540 30 0 1 {name=l10119 lab=VDD}
C {lab_pin.sym} 4540 60 0 1 {name=l10120 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4640 60 0 0 {name=MPTG_13 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4660 90 0 1 {name=l10121 lab=VTG}
C {lab_pin.sym} 4620 60 0 0 {name=l10122 lab=PGF}
C {lab_pin.sym} 4660 30 0 1 {name=l10123 lab=VDD}
C {lab_pin.sym} 4660 60 0 1 {name=l10124 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4760 60 0 0 {name=MPTG_14 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 90 0 1 {name=l10125 lab=VTG}
C {lab_pin.sym} 4740 60 0 0 {name=l10126 lab=PGF}
C {lab_pin.sym} 4780 30 0 1 {name=l10127 lab=VDD}
C {lab_pin.sym} 4780 60 0 1 {name=l10128 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4880 60 0 0 {name=MPTG_15 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4900 90 0 1 {name=l10129 lab=VTG}
C {lab_pin.sym} 4860 60 0 0 {name=l10130 lab=PGF}
C {lab_pin.sym} 4900 30 0 1 {name=l10131 lab=VDD}
C {lab_pin.sym} 4900 60 0 1 {name=l10132 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 60 0 0 {name=MPTG_16 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 90 0 1 {name=l10133 lab=VTG}
C {lab_pin.sym} 4980 60 0 0 {name=l10134 lab=PGF}
C {lab_pin.sym} 5020 30 0 1 {name=l10135 lab=VDD}
C {lab_pin.sym} 5020 60 0 1 {name=l10136 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5120 60 0 0 {name=MPTG_17 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5140 90 0 1 {name=l10137 lab=VTG}
C {lab_pin.sym} 5100 60 0 0 {name=l10138 lab=PGF}
C {lab_pin.sym} 5140 30 0 1 {name=l10139 lab=VDD}
C {lab_pin.sym} 5140 60 0 1 {name=l10140 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5240 60 0 0 {name=MPTG_18 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5260 90 0 1 {name=l10141 lab=VTG}
C {lab_pin.sym} 5220 60 0 0 {name=l10142 lab=PGF}
C {lab_pin.sym} 5260 30 0 1 {name=l10143 lab=VDD}
C {lab_pin.sym} 5260 60 0 1 {name=l10144 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5360 60 0 0 {name=MPTG_19 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5380 90 0 1 {name=l10145 lab=VTG}
C {lab_pin.sym} 5340 60 0 0 {name=l10146 lab=PGF}
C {lab_pin.sym} 5380 30 0 1 {name=l10147 lab=VDD}
C {lab_pin.sym} 5380 60 0 1 {name=l10148 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5480 60 0 0 {name=MPTG_20 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5500 90 0 1 {name=l10149 lab=VTG}
C {lab_pin.sym} 5460 60 0 0 {name=l10150 lab=PGF}
C {lab_pin.sym} 5500 30 0 1 {name=l10151 lab=VDD}
C {lab_pin.sym} 5500 60 0 1 {name=l10152 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 60 0 0 {name=MPTG_21 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 90 0 1 {name=l10153 lab=VTG}
C {lab_pin.sym} 5580 60 0 0 {name=l10154 lab=PGF}
C {lab_pin.sym} 5620 30 0 1 {name=l10155 lab=VDD}
C {lab_pin.sym} 5620 60 0 1 {name=l10156 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5720 60 0 0 {name=MPTG_22 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 90 0 1 {name=l10157 lab=VTG}
C {lab_pin.sym} 5700 60 0 0 {name=l10158 lab=PGF}
C {lab_pin.sym} 5740 30 0 1 {name=l10159 lab=VDD}
C {lab_pin.sym} 5740 60 0 1 {name=l10160 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5840 60 0 0 {name=MPTG_23 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5860 90 0 1 {name=l10161 lab=VTG}
C {lab_pin.sym} 5820 60 0 0 {name=l10162 lab=PGF}
C {lab_pin.sym} 5860 30 0 1 {name=l10163 lab=VDD}
C {lab_pin.sym} 5860 60 0 1 {name=l10164 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5960 60 0 0 {name=MPTG_24 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5980 90 0 1 {name=l10165 lab=VTG}
C {lab_pin.sym} 5940 60 0 0 {name=l10166 lab=PGF}
C {lab_pin.sym} 5980 30 0 1 {name=l10167 lab=VDD}
C {lab_pin.sym} 5980 60 0 1 {name=l10168 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6080 60 0 0 {name=MPTG_25 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6100 90 0 1 {name=l10169 lab=VTG}
C {lab_pin.sym} 6060 60 0 0 {name=l10170 lab=PGF}
C {lab_pin.sym} 6100 30 0 1 {name=l10171 lab=VDD}
C {lab_pin.sym} 6100 60 0 1 {name=l10172 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6200 60 0 0 {name=MPTG_26 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 90 0 1 {name=l10173 lab=VTG}
C {lab_pin.sym} 6180 60 0 0 {name=l10174 lab=PGF}
C {lab_pin.sym} 6220 30 0 1 {name=l10175 lab=VDD}
C {lab_pin.sym} 6220 60 0 1 {name=l10176 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6320 60 0 0 {name=MPTG_27 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6340 90 0 1 {name=l10177 lab=VTG}
C {lab_pin.sym} 6300 60 0 0 {name=l10178 lab=PGF}
C {lab_pin.sym} 6340 30 0 1 {name=l10179 lab=VDD}
C {lab_pin.sym} 6340 60 0 1 {name=l10180 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6440 60 0 0 {name=MPTG_28 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6460 90 0 1 {name=l10181 lab=VTG}
C {lab_pin.sym} 6420 60 0 0 {name=l10182 lab=PGF}
C {lab_pin.sym} 6460 30 0 1 {name=l10183 lab=VDD}
C {lab_pin.sym} 6460 60 0 1 {name=l10184 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6560 60 0 0 {name=MPTG_29 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6580 90 0 1 {name=l10185 lab=VTG}
C {lab_pin.sym} 6540 60 0 0 {name=l10186 lab=PGF}
C {lab_pin.sym} 6580 30 0 1 {name=l10187 lab=VDD}
C {lab_pin.sym} 6580 60 0 1 {name=l10188 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6680 60 0 0 {name=MPTG_30 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6700 90 0 1 {name=l10189 lab=VTG}
C {lab_pin.sym} 6660 60 0 0 {name=l10190 lab=PGF}
C {lab_pin.sym} 6700 30 0 1 {name=l10191 lab=VDD}
C {lab_pin.sym} 6700 60 0 1 {name=l10192 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6800 60 0 0 {name=MPTG_31 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6820 90 0 1 {name=l10193 lab=VTG}
C {lab_pin.sym} 6780 60 0 0 {name=l10194 lab=PGF}
C {lab_pin.sym} 6820 30 0 1 {name=l10195 lab=VDD}
C {lab_pin.sym} 6820 60 0 1 {name=l10196 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 6920 60 0 0 {name=MPTG_32 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6940 90 0 1 {name=l10197 lab=VTG}
C {lab_pin.sym} 6900 60 0 0 {name=l10198 lab=PGF}
C {lab_pin.sym} 6940 30 0 1 {name=l10199 lab=VDD}
C {lab_pin.sym} 6940 60 0 1 {name=l10200 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 7040 60 0 0 {name=MPTG_33 l=2u w=4.05u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7060 90 0 1 {name=l10201 lab=VTG}
C {lab_pin.sym} 7020 60 0 0 {name=l10202 lab=PGF}
C {lab_pin.sym} 7060 30 0 1 {name=l10203 lab=VDD}
C {lab_pin.sym} 7060 60 0 1 {name=l10204 lab=VDD}
C {sg13g2_pr/rppd.sym} 3200 360 0 0 {name=RB1_1 w=2e-6 l=56.615e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 330 0 0 {name=l10205 lab=EB1}
C {lab_pin.sym} 3200 390 0 0 {name=l10206 lab=VSS}
C {sg13g2_pr/rppd.sym} 3320 360 0 0 {name=RB3_1 w=1e-6 l=52.500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3320 330 0 0 {name=l10207 lab=REF3}
C {lab_pin.sym} 3320 390 0 0 {name=l10208 lab=rb3_1}
C {sg13g2_pr/rppd.sym} 3440 360 0 0 {name=RB3_2 w=1e-6 l=52.500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3440 330 0 0 {name=l10209 lab=rb3_1}
C {lab_pin.sym} 3440 390 0 0 {name=l10210 lab=rb3_2}
C {sg13g2_pr/rppd.sym} 3560 360 0 0 {name=RB3_3 w=1e-6 l=52.500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3560 330 0 0 {name=l10211 lab=rb3_2}
C {lab_pin.sym} 3560 390 0 0 {name=l10212 lab=rb3_3}
C {sg13g2_pr/rppd.sym} 3680 360 0 0 {name=RB3_4 w=1e-6 l=52.500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3680 330 0 0 {name=l10213 lab=rb3_3}
C {lab_pin.sym} 3680 390 0 0 {name=l10214 lab=rb3_4}
C {sg13g2_pr/rppd.sym} 3800 360 0 0 {name=RB3_5 w=1e-6 l=52.500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 330 0 0 {name=l10215 lab=rb3_4}
C {lab_pin.sym} 3800 390 0 0 {name=l10216 lab=rb3_5}
C {sg13g2_pr/rppd.sym} 3920 360 0 0 {name=RB3_6 w=1e-6 l=52.500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3920 330 0 0 {name=l10217 lab=rb3_5}
C {lab_pin.sym} 3920 390 0 0 {name=l10218 lab=rb3_6}
C {sg13g2_pr/rppd.sym} 4040 360 0 0 {name=RB3_7 w=1e-6 l=52.500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4040 330 0 0 {name=l10219 lab=rb3_6}
C {lab_pin.sym} 4040 390 0 0 {name=l10220 lab=rb3_7}
C {sg13g2_pr/rppd.sym} 4160 360 0 0 {name=RB3_8 w=1e-6 l=52.500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4160 330 0 0 {name=l10221 lab=rb3_7}
C {lab_pin.sym} 4160 390 0 0 {name=l10222 lab=rb3_8}
C {sg13g2_pr/rppd.sym} 4280 360 0 0 {name=RB3_9 w=1e-6 l=52.500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4280 330 0 0 {name=l10223 lab=rb3_8}
C {lab_pin.sym} 4280 390 0 0 {name=l10224 lab=rb3_9}
C {sg13g2_pr/rppd.sym} 4400 360 0 0 {name=RB3_10 w=1e-6 l=52.500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4400 330 0 0 {name=l10225 lab=rb3_9}
C {lab_pin.sym} 4400 390 0 0 {name=l10226 lab=rb3_10}
C {sg13g2_pr/rppd.sym} 4520 360 0 0 {name=RB3_11 w=1e-6 l=52.500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4520 330 0 0 {name=l10227 lab=rb3_10}
C {lab_pin.sym} 4520 390 0 0 {name=l10228 lab=rb3_11}
C {sg13g2_pr/rppd.sym} 4640 360 0 0 {name=RB3_12 w=1e-6 l=52.500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4640 330 0 0 {name=l10229 lab=rb3_11}
C {lab_pin.sym} 4640 390 0 0 {name=l10230 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 560 0 0 {name=MNTG l=0.9u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 530 0 1 {name=l10231 lab=VTG}
C {lab_pin.sym} 3180 560 0 0 {name=l10232 lab=VTG}
C {lab_pin.sym} 3220 590 0 1 {name=l10233 lab=VSS}
C {lab_pin.sym} 3220 560 0 1 {name=l10234 lab=VSS}
