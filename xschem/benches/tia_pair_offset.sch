v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_pair offset: the signal TIA against its replica, dark, at the operating point} -100 -220 0 0 0.3 0.3 {}
C {tia_pair.sym} 400 0 0 0 {name=xdut}
C {lab_pin.sym} 340 20 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 340 40 0 0 {name=l2 lab=0}
C {lab_pin.sym} 340 60 0 0 {name=l3 lab=in}
C {lab_pin.sym} 340 80 0 0 {name=l4 lab=out}
C {lab_pin.sym} 340 100 0 0 {name=l5 lab=outref}
C {vsource.sym} -100 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -100 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -100 30 0 0 {name=l11 lab=0}
C {isource.sym} 0 0 0 0 {name=Iin value="dc \{iin\}"}
C {lab_pin.sym} 0 -30 0 0 {name=l12 lab=0}
C {lab_pin.sym} 0 30 0 0 {name=l13 lab=in}
C {capa.sym} 100 0 0 0 {name=Cpd value=0.3p m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l14 lab=in}
C {lab_pin.sym} 100 30 0 0 {name=l15 lab=0}
C {capa.sym} 600 0 0 0 {name=Cout value=1p m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l16 lab=out}
C {lab_pin.sym} 600 30 0 0 {name=l17 lab=0}
C {capa.sym} 700 0 0 0 {name=Cblock value=100n m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l18 lab=out}
C {lab_pin.sym} 700 30 0 0 {name=l19 lab=outl}
C {res.sym} 800 0 0 0 {name=Rload value=50 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l20 lab=outl}
C {lab_pin.sym} 800 30 0 0 {name=l21 lab=0}
C {capa.sym} 600 150 0 0 {name=Coutref value=1p m=1}
C {lab_pin.sym} 600 120 0 0 {name=l22 lab=outref}
C {lab_pin.sym} 600 180 0 0 {name=l23 lab=0}
C {capa.sym} 700 150 0 0 {name=Cblockref value=100n m=1}
C {lab_pin.sym} 700 120 0 0 {name=l24 lab=outref}
C {lab_pin.sym} 700 180 0 0 {name=l25 lab=outrefl}
C {res.sym} 800 150 0 0 {name=Rloadref value=50 m=1}
C {lab_pin.sym} 800 120 0 0 {name=l26 lab=outrefl}
C {lab_pin.sym} 800 180 0 0 {name=l27 lab=0}
C {code_shown.sym} -520 300 0 0 {name=MODELS only_toplevel=true value="
.param vdd=2.5
.param iin=0
* a .temp line (signoff writes one
* per corner) overrides this option
.options temp=27
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} -100 300 0 0 {name=control only_toplevel=true value="
* v(OUT) - v(OUTREF) with no input current; under mismatch each run is one sample
.control
op
let vos_v = v(out) - v(outref)
let vout_v = v(out)
let voutref_v = v(outref)
echo \\"vos_v = $&vos_v\\"
echo \\"vout_v = $&vout_v\\"
echo \\"voutref_v = $&voutref_v\\"
.endc"}
