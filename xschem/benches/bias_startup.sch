v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_bias from a VDD ramp of 1 us: time until the tail current, and the current of the eight Q1 units on VB1, is within 2 % of its final value} -500 -260 0 0 0.3 0.3 {}
C {tia_bias.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -60 20 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -60 40 0 0 {name=l2 lab=0}
C {lab_pin.sym} 60 20 0 1 {name=l3 lab=vb1}
C {lab_pin.sym} 60 40 0 1 {name=l4 lab=vb3}
C {lab_pin.sym} 60 60 0 1 {name=l5 lab=vtg}
C {vsource.sym} -300 60 0 0 {name=Vdd value="PWL(0 0 1u \{vdd\})"}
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
C {isource.sym} 200 160 0 0 {name=Ib3 value="PWL(0 0 1u 20u)"}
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
C {code_shown.sym} -520 420 0 0 {name=MODELS only_toplevel=true value="
.param vdd=2.5
* a .temp line (signoff writes one
* per corner) overrides this option
.options temp=27
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} -100 420 0 0 {name=control only_toplevel=true value="
.control
option method=gear chgtol=1e-18
tran 2n 10u
let i_tail = -i(Vtail)
let i_final = i_tail[length(i_tail) - 1]
let off = abs(i_tail / i_final - 1)
meas tran settled when off=0.02 fall=LAST
let start_ns = settled * 1e9
echo \\"start_ns = $&start_ns\\"
echo \\"i_tail_final = $&i_final\\"
let i_q1 = -i(Vq1c)
let i_q1_final = i_q1[length(i_q1) - 1]
let off_q1 = abs(i_q1 / i_q1_final - 1)
meas tran settled_q1 when off_q1=0.02 fall=LAST
let start_q1_ns = settled_q1 * 1e9
echo \\"start_q1_ns = $&start_q1_ns\\"
echo \\"i_q1_final = $&i_q1_final\\"
.endc
"}
