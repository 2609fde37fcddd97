v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MOS gate capacitance at the bias nodes: tia_bias at the loads of bias_char, and beside it hv MOS units whose gate sources follow a node's operating point, channel and body on the other plate's net} -500 -260 0 0 0.3 0.3 {}
C {tia_bias.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -60 20 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -60 40 0 0 {name=l2 lab=0}
C {lab_pin.sym} 60 20 0 1 {name=l3 lab=vb1}
C {lab_pin.sym} 60 40 0 1 {name=l4 lab=vb3}
C {lab_pin.sym} 60 60 0 1 {name=l5 lab=vtg}
C {vsource.sym} -300 60 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -300 30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -300 90 0 0 {name=l7 lab=0}
C {vsource.sym} 200 -120 0 0 {name=Vq1b value=0}
C {lab_pin.sym} 200 -150 0 0 {name=l8 lab=vb1}
C {lab_pin.sym} 200 -90 0 0 {name=l9 lab=q1b}
C {vsource.sym} 200 -260 0 0 {name=Vq1c value=1.0}
C {lab_pin.sym} 200 -290 0 0 {name=l10 lab=q1c}
C {lab_pin.sym} 200 -230 0 0 {name=l11 lab=0}
C {sg13g2_pr/npn13G2.sym} 320 -120 0 0 {name=QL1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -150 0 1 {name=l12 lab=q1c}
C {lab_pin.sym} 300 -120 0 0 {name=l13 lab=q1b}
C {lab_pin.sym} 340 -90 0 1 {name=l14 lab=q1e1}
C {lab_pin.sym} 340 -120 0 1 {name=l15 lab=0}
C {sg13g2_pr/rppd.sym} 340 20 0 0 {name=RL1 w=2e-6 l=50.96e-6 model=rppd body=0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -10 0 1 {name=l16 lab=q1e1}
C {lab_pin.sym} 340 50 0 1 {name=l17 lab=0}
C {sg13g2_pr/npn13G2.sym} 460 -120 0 0 {name=QL2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 -150 0 1 {name=l18 lab=q1c}
C {lab_pin.sym} 440 -120 0 0 {name=l19 lab=q1b}
C {lab_pin.sym} 480 -90 0 1 {name=l20 lab=q1e2}
C {lab_pin.sym} 480 -120 0 1 {name=l21 lab=0}
C {sg13g2_pr/rppd.sym} 480 20 0 0 {name=RL2 w=2e-6 l=50.96e-6 model=rppd body=0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -10 0 1 {name=l22 lab=q1e2}
C {lab_pin.sym} 480 50 0 1 {name=l23 lab=0}
C {sg13g2_pr/npn13G2.sym} 600 -120 0 0 {name=QL3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -150 0 1 {name=l24 lab=q1c}
C {lab_pin.sym} 580 -120 0 0 {name=l25 lab=q1b}
C {lab_pin.sym} 620 -90 0 1 {name=l26 lab=q1e3}
C {lab_pin.sym} 620 -120 0 1 {name=l27 lab=0}
C {sg13g2_pr/rppd.sym} 620 20 0 0 {name=RL3 w=2e-6 l=50.96e-6 model=rppd body=0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -10 0 1 {name=l28 lab=q1e3}
C {lab_pin.sym} 620 50 0 1 {name=l29 lab=0}
C {sg13g2_pr/npn13G2.sym} 740 -120 0 0 {name=QL4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 760 -150 0 1 {name=l30 lab=q1c}
C {lab_pin.sym} 720 -120 0 0 {name=l31 lab=q1b}
C {lab_pin.sym} 760 -90 0 1 {name=l32 lab=q1e4}
C {lab_pin.sym} 760 -120 0 1 {name=l33 lab=0}
C {sg13g2_pr/rppd.sym} 760 20 0 0 {name=RL4 w=2e-6 l=50.96e-6 model=rppd body=0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -10 0 1 {name=l34 lab=q1e4}
C {lab_pin.sym} 760 50 0 1 {name=l35 lab=0}
C {sg13g2_pr/npn13G2.sym} 880 -120 0 0 {name=QL5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 900 -150 0 1 {name=l36 lab=q1c}
C {lab_pin.sym} 860 -120 0 0 {name=l37 lab=q1b}
C {lab_pin.sym} 900 -90 0 1 {name=l38 lab=q1e5}
C {lab_pin.sym} 900 -120 0 1 {name=l39 lab=0}
C {sg13g2_pr/rppd.sym} 900 20 0 0 {name=RL5 w=2e-6 l=50.96e-6 model=rppd body=0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -10 0 1 {name=l40 lab=q1e5}
C {lab_pin.sym} 900 50 0 1 {name=l41 lab=0}
C {sg13g2_pr/npn13G2.sym} 1020 -120 0 0 {name=QL6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1040 -150 0 1 {name=l42 lab=q1c}
C {lab_pin.sym} 1000 -120 0 0 {name=l43 lab=q1b}
C {lab_pin.sym} 1040 -90 0 1 {name=l44 lab=q1e6}
C {lab_pin.sym} 1040 -120 0 1 {name=l45 lab=0}
C {sg13g2_pr/rppd.sym} 1040 20 0 0 {name=RL6 w=2e-6 l=50.96e-6 model=rppd body=0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -10 0 1 {name=l46 lab=q1e6}
C {lab_pin.sym} 1040 50 0 1 {name=l47 lab=0}
C {sg13g2_pr/npn13G2.sym} 1160 -120 0 0 {name=QL7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1180 -150 0 1 {name=l48 lab=q1c}
C {lab_pin.sym} 1140 -120 0 0 {name=l49 lab=q1b}
C {lab_pin.sym} 1180 -90 0 1 {name=l50 lab=q1e7}
C {lab_pin.sym} 1180 -120 0 1 {name=l51 lab=0}
C {sg13g2_pr/rppd.sym} 1180 20 0 0 {name=RL7 w=2e-6 l=50.96e-6 model=rppd body=0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 -10 0 1 {name=l52 lab=q1e7}
C {lab_pin.sym} 1180 50 0 1 {name=l53 lab=0}
C {sg13g2_pr/npn13G2.sym} 1300 -120 0 0 {name=QL8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -150 0 1 {name=l54 lab=q1c}
C {lab_pin.sym} 1280 -120 0 0 {name=l55 lab=q1b}
C {lab_pin.sym} 1320 -90 0 1 {name=l56 lab=q1e8}
C {lab_pin.sym} 1320 -120 0 1 {name=l57 lab=0}
C {sg13g2_pr/rppd.sym} 1320 20 0 0 {name=RL8 w=2e-6 l=50.96e-6 model=rppd body=0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -10 0 1 {name=l58 lab=q1e8}
C {lab_pin.sym} 1320 50 0 1 {name=l59 lab=0}
C {isource.sym} 200 160 0 0 {name=Ib3 value="20u"}
C {lab_pin.sym} 200 130 0 0 {name=l60 lab=vb3}
C {lab_pin.sym} 200 190 0 0 {name=l61 lab=0}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=MT l=0.9u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l62 lab=tail}
C {lab_pin.sym} 400 200 0 0 {name=l63 lab=vtg}
C {lab_pin.sym} 440 230 0 1 {name=l64 lab=0}
C {lab_pin.sym} 440 200 0 1 {name=l65 lab=0}
C {vsource.sym} 600 200 0 0 {name=Vtail value=1.2}
C {lab_pin.sym} 600 170 0 0 {name=l66 lab=tail}
C {lab_pin.sym} 600 230 0 0 {name=l67 lab=0}
T {the drawn unit of CB3 (MCB3): capacitance, and channel resistance with the drain driven} -60 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MB3 l=2u w=22u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l101 lab=0}
C {lab_pin.sym} -20 600 0 0 {name=l102 lab=gb3}
C {lab_pin.sym} 20 630 0 1 {name=l103 lab=0}
C {lab_pin.sym} 20 600 0 1 {name=l104 lab=0}
C {vsource.sym} -120 600 0 0 {name=Vgb3 value="0 ac 1"}
C {lab_pin.sym} -120 570 0 0 {name=l105 lab=gb3}
C {lab_pin.sym} -120 630 0 0 {name=l106 lab=0}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MB3R l=2u w=22u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l107 lab=db3}
C {lab_pin.sym} 280 600 0 0 {name=l108 lab=gb3r}
C {lab_pin.sym} 320 630 0 1 {name=l109 lab=0}
C {lab_pin.sym} 320 600 0 1 {name=l110 lab=0}
C {vsource.sym} 180 600 0 0 {name=Vgb3r value="0"}
C {lab_pin.sym} 180 570 0 0 {name=l111 lab=gb3r}
C {lab_pin.sym} 180 630 0 0 {name=l112 lab=0}
C {vsource.sym} 420 600 0 0 {name=Vdb3 value="0 ac 1"}
C {lab_pin.sym} 420 570 0 0 {name=l113 lab=db3}
C {lab_pin.sym} 420 630 0 0 {name=l114 lab=0}
T {a 10 um by 2 um unit at each other decoupled node: NMOS to VSS at VB1, VTG and EO, PMOS to VDD at PGF} -60 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MB1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l115 lab=0}
C {lab_pin.sym} -20 800 0 0 {name=l116 lab=gb1}
C {lab_pin.sym} 20 830 0 1 {name=l117 lab=0}
C {lab_pin.sym} 20 800 0 1 {name=l118 lab=0}
C {vsource.sym} -120 800 0 0 {name=Vgb1 value="0 ac 1"}
C {lab_pin.sym} -120 770 0 0 {name=l119 lab=gb1}
C {lab_pin.sym} -120 830 0 0 {name=l120 lab=0}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=MTG l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l121 lab=0}
C {lab_pin.sym} 280 800 0 0 {name=l122 lab=gtg}
C {lab_pin.sym} 320 830 0 1 {name=l123 lab=0}
C {lab_pin.sym} 320 800 0 1 {name=l124 lab=0}
C {vsource.sym} 180 800 0 0 {name=Vgtg value="0 ac 1"}
C {lab_pin.sym} 180 770 0 0 {name=l125 lab=gtg}
C {lab_pin.sym} 180 830 0 0 {name=l126 lab=0}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MEO l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l127 lab=0}
C {lab_pin.sym} 580 800 0 0 {name=l128 lab=geo}
C {lab_pin.sym} 620 830 0 1 {name=l129 lab=0}
C {lab_pin.sym} 620 800 0 1 {name=l130 lab=0}
C {vsource.sym} 480 800 0 0 {name=Vgeo value="0 ac 1"}
C {lab_pin.sym} 480 770 0 0 {name=l131 lab=geo}
C {lab_pin.sym} 480 830 0 0 {name=l132 lab=0}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 800 0 0 {name=MPF l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 830 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 880 800 0 0 {name=l134 lab=gpf}
C {lab_pin.sym} 920 770 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 920 800 0 1 {name=l136 lab=vdd}
C {vsource.sym} 780 800 0 0 {name=Vgpf value="0 ac 1"}
C {lab_pin.sym} 780 770 0 0 {name=l137 lab=gpf}
C {lab_pin.sym} 780 830 0 0 {name=l138 lab=0}
C {code_shown.sym} -520 1020 0 0 {name=MODELS only_toplevel=true value="
.param vdd=2.5
* a .temp line (signoff writes one
* per corner) overrides this option
.options temp=27
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} -100 1020 0 0 {name=control only_toplevel=true value="
.control
op
* each node's operating point; then 0.1 V less and 0.1 V more gate drive, and full drive (an NMOS gate at
* VDD, a PMOS gate at VSS)
let b3 = v(vb3)
let b1 = v(vb1)
let tg = v(vtg)
let eo = v(x1.eo)
let pf = v(x1.pgf)
let vsg_pgf = v(vdd) - pf
let full = v(vdd)
echo \\"v_b3 = $&b3\\"
echo \\"v_b1 = $&b1\\"
echo \\"v_tg = $&tg\\"
echo \\"v_eo = $&eo\\"
echo \\"vsg_pgf = $&vsg_pgf\\"
let g_b3 = op1.b3 + 0
let g_b1 = op1.b1 + 0
let g_tg = op1.tg + 0
let g_eo = op1.eo + 0
let g_pf = op1.pf - 0
alter Vgb3 dc = $&g_b3
alter Vgb3r dc = $&g_b3
alter Vgb1 dc = $&g_b1
alter Vgtg dc = $&g_tg
alter Vgeo dc = $&g_eo
alter Vgpf dc = $&g_pf
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let c_b3 = imag(-i(Vgb3)) / w
echo \\"c_b3_f = $&c_b3\\"
let c_b1 = imag(-i(Vgb1)) / w
echo \\"c_b1_f = $&c_b1\\"
let c_tg = imag(-i(Vgtg)) / w
echo \\"c_tg_f = $&c_tg\\"
let c_eo = imag(-i(Vgeo)) / w
echo \\"c_eo_f = $&c_eo\\"
let c_pgf = imag(-i(Vgpf)) / w
echo \\"c_pgf_f = $&c_pgf\\"
let r_ch = 1 / real(-i(Vdb3))
echo \\"r_ch_b3_ohm = $&r_ch\\"
setplot op1
let g_b3 = op1.b3 + -0.1
let g_b1 = op1.b1 + -0.1
let g_tg = op1.tg + -0.1
let g_eo = op1.eo + -0.1
let g_pf = op1.pf - -0.1
alter Vgb3 dc = $&g_b3
alter Vgb3r dc = $&g_b3
alter Vgb1 dc = $&g_b1
alter Vgtg dc = $&g_tg
alter Vgeo dc = $&g_eo
alter Vgpf dc = $&g_pf
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let c_b3 = imag(-i(Vgb3)) / w
echo \\"c_b3_less_f = $&c_b3\\"
let c_b1 = imag(-i(Vgb1)) / w
echo \\"c_b1_less_f = $&c_b1\\"
let c_tg = imag(-i(Vgtg)) / w
echo \\"c_tg_less_f = $&c_tg\\"
let c_eo = imag(-i(Vgeo)) / w
echo \\"c_eo_less_f = $&c_eo\\"
let c_pgf = imag(-i(Vgpf)) / w
echo \\"c_pgf_less_f = $&c_pgf\\"
setplot op1
let g_b3 = op1.b3 + 0.1
let g_b1 = op1.b1 + 0.1
let g_tg = op1.tg + 0.1
let g_eo = op1.eo + 0.1
let g_pf = op1.pf - 0.1
alter Vgb3 dc = $&g_b3
alter Vgb3r dc = $&g_b3
alter Vgb1 dc = $&g_b1
alter Vgtg dc = $&g_tg
alter Vgeo dc = $&g_eo
alter Vgpf dc = $&g_pf
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let c_b3 = imag(-i(Vgb3)) / w
echo \\"c_b3_more_f = $&c_b3\\"
let c_b1 = imag(-i(Vgb1)) / w
echo \\"c_b1_more_f = $&c_b1\\"
let c_tg = imag(-i(Vgtg)) / w
echo \\"c_tg_more_f = $&c_tg\\"
let c_eo = imag(-i(Vgeo)) / w
echo \\"c_eo_more_f = $&c_eo\\"
let c_pgf = imag(-i(Vgpf)) / w
echo \\"c_pgf_more_f = $&c_pgf\\"
setplot op1
alter Vgb3 dc = $&op1.full
alter Vgb1 dc = $&op1.full
alter Vgtg dc = $&op1.full
alter Vgeo dc = $&op1.full
alter Vgpf dc = 0
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let c_b3 = imag(-i(Vgb3)) / w
echo \\"c_b3_full_f = $&c_b3\\"
let c_b1 = imag(-i(Vgb1)) / w
echo \\"c_b1_full_f = $&c_b1\\"
let c_tg = imag(-i(Vgtg)) / w
echo \\"c_tg_full_f = $&c_tg\\"
let c_eo = imag(-i(Vgeo)) / w
echo \\"c_eo_full_f = $&c_eo\\"
let c_pgf = imag(-i(Vgpf)) / w
echo \\"c_pgf_full_f = $&c_pgf\\"
setplot op1
.endc
"}
