v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sg13_hv_nmos test cell (extracted) beside the kit's device of the same size: drain current at V(G) = 1.5 V, V(D) = VDD, source and body at 0 V} -100 -160 0 0 0.3 0.3 {}
C {prims/prim_nmos_hv.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 140 20 0 0 {name=l1 lab=dc}
C {lab_pin.sym} 140 40 0 0 {name=l2 lab=g}
C {lab_pin.sym} 140 60 0 0 {name=l3 lab=s}
C {lab_pin.sym} 140 80 0 0 {name=l4 lab=s}
C {vsource.sym} 0 0 0 0 {name=Vcell value=\{vdd\}}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=dc}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=0}
C {vsource.sym} -80 0 0 0 {name=Vgate value=1.5}
C {lab_pin.sym} -80 -30 0 0 {name=l7 lab=g}
C {lab_pin.sym} -80 30 0 0 {name=l8 lab=0}
C {vsource.sym} -160 0 0 0 {name=Vsource value=0}
C {lab_pin.sym} -160 -30 0 0 {name=l9 lab=s}
C {lab_pin.sym} -160 30 0 0 {name=l10 lab=0}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M2 l=0.45u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l11 lab=dm}
C {lab_pin.sym} 400 0 0 0 {name=l12 lab=g}
C {lab_pin.sym} 440 30 0 1 {name=l13 lab=s}
C {lab_pin.sym} 440 0 0 1 {name=l14 lab=s}
C {vsource.sym} 300 0 0 0 {name=Vmodel value=\{vdd\}}
C {lab_pin.sym} 300 -30 0 0 {name=l15 lab=dm}
C {lab_pin.sym} 300 30 0 0 {name=l16 lab=0}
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
let id_cell = abs(i(Vcell))
let id_model = abs(i(Vmodel))
let id_ratio = id_cell / id_model
echo \\"id_cell = $&id_cell\\"
echo \\"id_model = $&id_model\\"
echo \\"id_ratio = $&id_ratio\\"
.endc
"}
