v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rppd test cell (extracted) beside the kit's rppd of the same size, 1 V across each} -100 -160 0 0 0.3 0.3 {}
C {prims/prim_rppd.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 140 20 0 0 {name=l1 lab=pc}
C {lab_pin.sym} 140 40 0 0 {name=l2 lab=0}
C {lab_pin.sym} 140 60 0 0 {name=l3 lab=0}
C {vsource.sym} 0 0 0 0 {name=Vcell value=1}
C {lab_pin.sym} 0 -30 0 0 {name=l4 lab=pc}
C {lab_pin.sym} 0 30 0 0 {name=l5 lab=0}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=1e-6 l=7.4e-6 model=rppd body=0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l6 lab=pm}
C {lab_pin.sym} 400 30 0 0 {name=l7 lab=0}
C {vsource.sym} 300 0 0 0 {name=Vmodel value=1}
C {lab_pin.sym} 300 -30 0 0 {name=l8 lab=pm}
C {lab_pin.sym} 300 30 0 0 {name=l9 lab=0}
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
C {code_shown.sym} -100 120 0 0 {name=control only_toplevel=true value="
.control
op
let r_cell = -1 / i(Vcell)
let r_model = -1 / i(Vmodel)
let r_ratio = r_cell / r_model
echo \\"r_cell = $&r_cell\\"
echo \\"r_model = $&r_model\\"
echo \\"r_ratio = $&r_ratio\\"
.endc
"}
