v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_cmim test cell (extracted) beside the kit's cap_cmim of the same size, 1 V AC at 10 MHz} -100 -160 0 0 0.3 0.3 {}
C {prims/prim_cmim.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 140 20 0 0 {name=l1 lab=pc}
C {lab_pin.sym} 140 40 0 0 {name=l2 lab=0}
C {vsource.sym} 0 0 0 0 {name=Vcell value="dc 0 ac 1"}
C {lab_pin.sym} 0 -30 0 0 {name=l4 lab=pc}
C {lab_pin.sym} 0 30 0 0 {name=l5 lab=0}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l6 lab=pm}
C {lab_pin.sym} 400 30 0 0 {name=l7 lab=0}
C {vsource.sym} 300 0 0 0 {name=Vmodel value="dc 0 ac 1"}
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
ac lin 1 10meg 10meg
let c_cell = -imag(i(Vcell)) / (2 * pi * 10e6)
let c_model = -imag(i(Vmodel)) / (2 * pi * 10e6)
let c_ratio = c_cell / c_model
echo \\"c_cell = $&c_cell\\"
echo \\"c_model = $&c_model\\"
echo \\"c_ratio = $&c_ratio\\"
.endc
"}
