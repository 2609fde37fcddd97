v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {npn13G2 test cell (extracted) beside the kit's npn13G2 with Nx = 1: collector current at V(B) = 0.85 V, V(C) = 0.4 VDD} -100 -160 0 0 0.3 0.3 {}
C {prims/prim_npn13g2.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 140 20 0 0 {name=l1 lab=cc}
C {lab_pin.sym} 140 40 0 0 {name=l2 lab=b}
C {lab_pin.sym} 140 60 0 0 {name=l3 lab=0}
C {lab_pin.sym} 140 80 0 0 {name=l4 lab=0}
C {vsource.sym} 0 0 0 0 {name=Vcell value="\{0.4 * vdd\}"}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=cc}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=0}
C {vsource.sym} -80 0 0 0 {name=Vbase value=0.85}
C {lab_pin.sym} -80 -30 0 0 {name=l7 lab=b}
C {lab_pin.sym} -80 30 0 0 {name=l8 lab=0}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 -30 0 1 {name=l9 lab=cm}
C {lab_pin.sym} 400 0 0 0 {name=l10 lab=b}
C {lab_pin.sym} 440 30 0 1 {name=l11 lab=0}
C {lab_pin.sym} 440 0 0 1 {name=l12 lab=0}
C {vsource.sym} 300 0 0 0 {name=Vmodel value="\{0.4 * vdd\}"}
C {lab_pin.sym} 300 -30 0 0 {name=l13 lab=cm}
C {lab_pin.sym} 300 30 0 0 {name=l14 lab=0}
C {code_shown.sym} -520 120 0 0 {name=MODELS only_toplevel=true value="
.param vdd=2.5
* a .temp line (signoff writes one
* per corner) overrides this option
.options temp=27
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} -100 140 0 0 {name=control only_toplevel=true value="
.control
op
let ic_cell = -i(Vcell)
let ic_model = -i(Vmodel)
let ic_ratio = ic_cell / ic_model
echo \\"ic_cell = $&ic_cell\\"
echo \\"ic_model = $&ic_model\\"
echo \\"ic_ratio = $&ic_ratio\\"
.endc
"}
