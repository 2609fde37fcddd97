v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MPB1, RB1, RB3, MPTG and MNTG are set from designs/tia_pair/sizes.toml by stagesizer apply; every other device is drawn here} -300 -420 0 0 0.3 0.3 {}
T {reference core} -60 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPCM l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=PG}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 0 0 0 {name=MPCA l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 160 0 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 200 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 200 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=MPCB l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l9 lab=B}
C {lab_pin.sym} 340 0 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 380 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 380 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/npn13G2.sym} 180 180 0 0 {name=QCA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 150 0 1 {name=l13 lab=A}
C {lab_pin.sym} 160 180 0 0 {name=l14 lab=A}
C {lab_pin.sym} 200 210 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 200 180 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 180 0 0 {name=RC1A w=1e-6 l=338.15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 150 0 1 {name=l17 lab=A}
C {lab_pin.sym} 300 210 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/rppd.sym} 420 180 0 0 {name=RC1B w=1e-6 l=338.15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 150 0 1 {name=l19 lab=B}
C {lab_pin.sym} 420 210 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/rppd.sym} 540 180 0 0 {name=RCP w=1e-6 l=54.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 150 0 1 {name=l21 lab=B}
C {lab_pin.sym} 540 210 0 1 {name=l22 lab=BQ}
C {sg13g2_pr/npn13G2.sym} 0 360 0 0 {name=QCB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=BQ}
C {lab_pin.sym} -20 360 0 0 {name=l24 lab=BQ}
C {lab_pin.sym} 20 390 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 180 360 0 0 {name=QCB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 330 0 1 {name=l27 lab=BQ}
C {lab_pin.sym} 160 360 0 0 {name=l28 lab=BQ}
C {lab_pin.sym} 200 390 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 200 360 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 360 0 0 {name=QCB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 330 0 1 {name=l31 lab=BQ}
C {lab_pin.sym} 340 360 0 0 {name=l32 lab=BQ}
C {lab_pin.sym} 380 390 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 380 360 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 540 360 0 0 {name=QCB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 330 0 1 {name=l35 lab=BQ}
C {lab_pin.sym} 520 360 0 0 {name=l36 lab=BQ}
C {lab_pin.sym} 560 390 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 560 360 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 360 0 0 {name=QCB5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 330 0 1 {name=l39 lab=BQ}
C {lab_pin.sym} 700 360 0 0 {name=l40 lab=BQ}
C {lab_pin.sym} 740 390 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 740 360 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 900 360 0 0 {name=QCB6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 330 0 1 {name=l43 lab=BQ}
C {lab_pin.sym} 880 360 0 0 {name=l44 lab=BQ}
C {lab_pin.sym} 920 390 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 920 360 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1080 360 0 0 {name=QCB7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 330 0 1 {name=l47 lab=BQ}
C {lab_pin.sym} 1060 360 0 0 {name=l48 lab=BQ}
C {lab_pin.sym} 1100 390 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1100 360 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1260 360 0 0 {name=QCB8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 330 0 1 {name=l51 lab=BQ}
C {lab_pin.sym} 1240 360 0 0 {name=l52 lab=BQ}
C {lab_pin.sym} 1280 390 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1280 360 0 1 {name=l54 lab=VSS}
T {error amplifier} -60 460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 560 0 0 {name=MPET l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l55 lab=ET}
C {lab_pin.sym} -20 560 0 0 {name=l56 lab=PG}
C {lab_pin.sym} 20 530 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 20 560 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 560 0 0 {name=MPEA l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 590 0 1 {name=l59 lab=ED}
C {lab_pin.sym} 160 560 0 0 {name=l60 lab=A}
C {lab_pin.sym} 200 530 0 1 {name=l61 lab=ET}
C {lab_pin.sym} 200 560 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 560 0 0 {name=MPEB l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 590 0 1 {name=l63 lab=EO}
C {lab_pin.sym} 340 560 0 0 {name=l64 lab=B}
C {lab_pin.sym} 380 530 0 1 {name=l65 lab=ET}
C {lab_pin.sym} 380 560 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 740 0 0 {name=MNEA l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 710 0 1 {name=l67 lab=ED}
C {lab_pin.sym} 160 740 0 0 {name=l68 lab=ED}
C {lab_pin.sym} 200 770 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 200 740 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 740 0 0 {name=MNEB l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 710 0 1 {name=l71 lab=EO}
C {lab_pin.sym} 340 740 0 0 {name=l72 lab=ED}
C {lab_pin.sym} 380 770 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 380 740 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 740 0 0 {name=MNEX l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 710 0 1 {name=l75 lab=PG}
C {lab_pin.sym} 520 740 0 0 {name=l76 lab=EO}
C {lab_pin.sym} 560 770 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 560 740 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 740 0 0 {name=CEC model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 710 0 1 {name=l79 lab=EO}
C {lab_pin.sym} 720 770 0 1 {name=l80 lab=VSS}
T {start-up} -60 840 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 940 0 0 {name=MPSU l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=SK}
C {lab_pin.sym} -20 940 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 20 910 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 20 940 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/npn13G2.sym} 180 1120 0 0 {name=QSU model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 1090 0 1 {name=l85 lab=SK}
C {lab_pin.sym} 160 1120 0 0 {name=l86 lab=A}
C {lab_pin.sym} 200 1150 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 200 1120 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 940 0 0 {name=MNSC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 910 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 340 940 0 0 {name=l90 lab=VTG}
C {lab_pin.sym} 380 970 0 1 {name=l91 lab=SK}
C {lab_pin.sym} 380 940 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 940 0 0 {name=MNSK l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 910 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 520 940 0 0 {name=l94 lab=SK}
C {lab_pin.sym} 560 970 0 1 {name=l95 lab=EO}
C {lab_pin.sym} 560 940 0 1 {name=l96 lab=VSS}
T {V_B1} 1640 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=MPB1 l=2u w=71.445u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l97 lab=VB1}
C {lab_pin.sym} 1680 0 0 0 {name=l98 lab=PGF}
C {lab_pin.sym} 1720 -30 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1720 0 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/npn13G2.sym} 1700 180 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 150 0 1 {name=l101 lab=VB1}
C {lab_pin.sym} 1680 180 0 0 {name=l102 lab=VB1}
C {lab_pin.sym} 1720 210 0 1 {name=l103 lab=EB1}
C {lab_pin.sym} 1720 180 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/rppd.sym} 1720 360 0 0 {name=RB1 w=2e-6 l=56.625e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 330 0 1 {name=l105 lab=EB1}
C {lab_pin.sym} 1720 390 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1880 180 0 0 {name=CB1 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1880 150 0 1 {name=l107 lab=VB1}
C {lab_pin.sym} 1880 210 0 1 {name=l108 lab=VSS}
T {V_TG} 2040 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPTG l=2u w=133.605u ng=33 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l109 lab=VTG}
C {lab_pin.sym} 2080 0 0 0 {name=l110 lab=PGF}
C {lab_pin.sym} 2120 -30 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 2120 0 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 180 0 0 {name=MNTG l=0.9u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 150 0 1 {name=l113 lab=VTG}
C {lab_pin.sym} 2080 180 0 0 {name=l114 lab=VTG}
C {lab_pin.sym} 2120 210 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2120 180 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2280 180 0 0 {name=CTG model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2280 150 0 1 {name=l117 lab=VTG}
C {lab_pin.sym} 2280 210 0 1 {name=l118 lab=VSS}
T {V_B3 reference and buffer} 1640 460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 560 0 0 {name=MPR3 l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 590 0 1 {name=l119 lab=REF3}
C {lab_pin.sym} 1680 560 0 0 {name=l120 lab=PG}
C {lab_pin.sym} 1720 530 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1720 560 0 1 {name=l122 lab=VDD}
C {sg13g2_pr/rppd.sym} 1720 740 0 0 {name=RB3 w=1e-6 l=633.010e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 710 0 1 {name=l123 lab=REF3}
C {lab_pin.sym} 1720 770 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 560 0 0 {name=MPNB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 590 0 1 {name=l125 lab=NB}
C {lab_pin.sym} 1860 560 0 0 {name=l126 lab=PG}
C {lab_pin.sym} 1900 530 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1900 560 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 740 0 0 {name=MNNB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 710 0 1 {name=l129 lab=NB}
C {lab_pin.sym} 1860 740 0 0 {name=l130 lab=NB}
C {lab_pin.sym} 1900 770 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1900 740 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 560 0 0 {name=MPBB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 590 0 1 {name=l133 lab=BD}
C {lab_pin.sym} 2040 560 0 0 {name=l134 lab=BD}
C {lab_pin.sym} 2080 530 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 2080 560 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 560 0 0 {name=MPBA l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 590 0 1 {name=l137 lab=BG}
C {lab_pin.sym} 2220 560 0 0 {name=l138 lab=BD}
C {lab_pin.sym} 2260 530 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 2260 560 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 740 0 0 {name=MNBB l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 710 0 1 {name=l141 lab=BD}
C {lab_pin.sym} 2040 740 0 0 {name=l142 lab=VB3}
C {lab_pin.sym} 2080 770 0 1 {name=l143 lab=BT}
C {lab_pin.sym} 2080 740 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 740 0 0 {name=MNBA l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 710 0 1 {name=l145 lab=BG}
C {lab_pin.sym} 2220 740 0 0 {name=l146 lab=REF3}
C {lab_pin.sym} 2260 770 0 1 {name=l147 lab=BT}
C {lab_pin.sym} 2260 740 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 920 0 0 {name=MNBT l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 890 0 1 {name=l149 lab=BT}
C {lab_pin.sym} 2130 920 0 0 {name=l150 lab=NB}
C {lab_pin.sym} 2170 950 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2170 920 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 560 0 0 {name=MPBO l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 590 0 1 {name=l153 lab=VB3}
C {lab_pin.sym} 2400 560 0 0 {name=l154 lab=BG}
C {lab_pin.sym} 2440 530 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 2440 560 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 920 0 0 {name=MNBS l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 890 0 1 {name=l157 lab=VB3}
C {lab_pin.sym} 2400 920 0 0 {name=l158 lab=NB}
C {lab_pin.sym} 2440 950 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2440 920 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/rppd.sym} 2600 560 0 0 {name=RBZ w=1e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 530 0 1 {name=l161 lab=BG}
C {lab_pin.sym} 2600 590 0 1 {name=l162 lab=BZ}
C {sg13g2_pr/cap_cmim.sym} 2600 740 0 0 {name=CBC model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 710 0 1 {name=l163 lab=BZ}
C {lab_pin.sym} 2600 770 0 1 {name=l164 lab=VB3}
C {sg13g2_pr/cap_cmim.sym} 2760 740 0 0 {name=CB3 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2760 710 0 1 {name=l165 lab=VB3}
C {lab_pin.sym} 2760 770 0 1 {name=l166 lab=VSS}
T {PG filter and its start-up bypass} 1040 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=RPF w=1e-6 l=120e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l167 lab=PG}
C {lab_pin.sym} 1100 30 0 1 {name=l168 lab=PGF}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=CPF model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l169 lab=PGF}
C {lab_pin.sym} 1280 30 0 1 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 0 0 0 {name=MPSF l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 1 {name=l171 lab=PGF}
C {lab_pin.sym} 1440 0 0 0 {name=l172 lab=VTG}
C {lab_pin.sym} 1480 -30 0 1 {name=l173 lab=PG}
C {lab_pin.sym} 1480 0 0 1 {name=l174 lab=VDD}
C {iopin.sym} -300 -140 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -100 0 0 {name=p3 lab=VB1}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VB3}
C {iopin.sym} -300 -60 0 0 {name=p5 lab=VTG}
