v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_pair operating point: power and every V_CE, dark and with 100 uA and 1 mA into IN} -100 -220 0 0 0.3 0.3 {}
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
* the operating point in the dark, then with 100 uA and with 1 mA into IN
.control
op
let power_w = v(vdd) * -i(Vdd)
let vce_q1 = v(xdut.xsig.x) - v(in)
let vce_q2 = v(xdut.xsig.c2) - v(xdut.xsig.e2)
let vce_q3 = v(xdut.xsig.y) - v(xdut.xsig.c2)
let vce_q4 = v(xdut.xsig.c4) - v(out)
let vce_q1_ref = v(xdut.xref.x) - v(xdut.xref.in)
let vce_q2_ref = v(xdut.xref.c2) - v(xdut.xref.e2)
let vce_q3_ref = v(xdut.xref.y) - v(xdut.xref.c2)
let vce_q4_ref = v(xdut.xref.c4) - v(outref)
let vce_qca = v(xdut.xbias.a)
let vce_qcb = v(xdut.xbias.bq)
let vce_qsu = v(xdut.xbias.sk)
let vce_qb1 = v(xdut.vb1) - v(xdut.xbias.eb1)
let vce_max_v = vce_q1
let vce_min_v = vce_q1
if vce_q2 > vce_max_v
  let vce_max_v = vce_q2
end
if vce_q2 < vce_min_v
  let vce_min_v = vce_q2
end
if vce_q3 > vce_max_v
  let vce_max_v = vce_q3
end
if vce_q3 < vce_min_v
  let vce_min_v = vce_q3
end
if vce_q4 > vce_max_v
  let vce_max_v = vce_q4
end
if vce_q4 < vce_min_v
  let vce_min_v = vce_q4
end
if vce_q1_ref > vce_max_v
  let vce_max_v = vce_q1_ref
end
if vce_q1_ref < vce_min_v
  let vce_min_v = vce_q1_ref
end
if vce_q2_ref > vce_max_v
  let vce_max_v = vce_q2_ref
end
if vce_q2_ref < vce_min_v
  let vce_min_v = vce_q2_ref
end
if vce_q3_ref > vce_max_v
  let vce_max_v = vce_q3_ref
end
if vce_q3_ref < vce_min_v
  let vce_min_v = vce_q3_ref
end
if vce_q4_ref > vce_max_v
  let vce_max_v = vce_q4_ref
end
if vce_q4_ref < vce_min_v
  let vce_min_v = vce_q4_ref
end
if vce_qca > vce_max_v
  let vce_max_v = vce_qca
end
if vce_qca < vce_min_v
  let vce_min_v = vce_qca
end
if vce_qcb > vce_max_v
  let vce_max_v = vce_qcb
end
if vce_qcb < vce_min_v
  let vce_min_v = vce_qcb
end
if vce_qsu > vce_max_v
  let vce_max_v = vce_qsu
end
if vce_qsu < vce_min_v
  let vce_min_v = vce_qsu
end
if vce_qb1 > vce_max_v
  let vce_max_v = vce_qb1
end
if vce_qb1 < vce_min_v
  let vce_min_v = vce_qb1
end
let vout_v = v(out)
let voutref_v = v(outref)
echo \\"power_w = $&power_w\\"
echo \\"vce_max_v = $&vce_max_v\\"
echo \\"vce_min_v = $&vce_min_v\\"
echo \\"vout_v = $&vout_v\\"
echo \\"voutref_v = $&voutref_v\\"
* each op writes a plot of its own: op2 with 100 uA, op3 with 1 mA
alter Iin dc = 100u
op
let power = v(vdd) * -i(Vdd)
let vce_q1 = v(xdut.xsig.x) - v(in)
let vce_q2 = v(xdut.xsig.c2) - v(xdut.xsig.e2)
let vce_q3 = v(xdut.xsig.y) - v(xdut.xsig.c2)
let vce_q4 = v(xdut.xsig.c4) - v(out)
let vce_q1_ref = v(xdut.xref.x) - v(xdut.xref.in)
let vce_q2_ref = v(xdut.xref.c2) - v(xdut.xref.e2)
let vce_q3_ref = v(xdut.xref.y) - v(xdut.xref.c2)
let vce_q4_ref = v(xdut.xref.c4) - v(outref)
let vce_qca = v(xdut.xbias.a)
let vce_qcb = v(xdut.xbias.bq)
let vce_qsu = v(xdut.xbias.sk)
let vce_qb1 = v(xdut.vb1) - v(xdut.xbias.eb1)
let most = vce_q1
if vce_q2 > most
  let most = vce_q2
end
if vce_q3 > most
  let most = vce_q3
end
if vce_q4 > most
  let most = vce_q4
end
if vce_q1_ref > most
  let most = vce_q1_ref
end
if vce_q2_ref > most
  let most = vce_q2_ref
end
if vce_q3_ref > most
  let most = vce_q3_ref
end
if vce_q4_ref > most
  let most = vce_q4_ref
end
if vce_qca > most
  let most = vce_qca
end
if vce_qcb > most
  let most = vce_qcb
end
if vce_qsu > most
  let most = vce_qsu
end
if vce_qb1 > most
  let most = vce_qb1
end
alter Iin dc = 1m
op
let power = v(vdd) * -i(Vdd)
let vce_q1 = v(xdut.xsig.x) - v(in)
let vce_q2 = v(xdut.xsig.c2) - v(xdut.xsig.e2)
let vce_q3 = v(xdut.xsig.y) - v(xdut.xsig.c2)
let vce_q4 = v(xdut.xsig.c4) - v(out)
let vce_q1_ref = v(xdut.xref.x) - v(xdut.xref.in)
let vce_q2_ref = v(xdut.xref.c2) - v(xdut.xref.e2)
let vce_q3_ref = v(xdut.xref.y) - v(xdut.xref.c2)
let vce_q4_ref = v(xdut.xref.c4) - v(outref)
let vce_qca = v(xdut.xbias.a)
let vce_qcb = v(xdut.xbias.bq)
let vce_qsu = v(xdut.xbias.sk)
let vce_qb1 = v(xdut.vb1) - v(xdut.xbias.eb1)
let most = vce_q1
if vce_q2 > most
  let most = vce_q2
end
if vce_q3 > most
  let most = vce_q3
end
if vce_q4 > most
  let most = vce_q4
end
if vce_q1_ref > most
  let most = vce_q1_ref
end
if vce_q2_ref > most
  let most = vce_q2_ref
end
if vce_q3_ref > most
  let most = vce_q3_ref
end
if vce_q4_ref > most
  let most = vce_q4_ref
end
if vce_qca > most
  let most = vce_qca
end
if vce_qcb > most
  let most = vce_qcb
end
if vce_qsu > most
  let most = vce_qsu
end
if vce_qb1 > most
  let most = vce_qb1
end
let vce_lit_v = most
let power_lit_w = power
if op2.most > vce_lit_v
  let vce_lit_v = op2.most
end
if op2.power > power_lit_w
  let power_lit_w = op2.power
end
echo \\"vce_lit_v = $&vce_lit_v\\"
echo \\"power_lit_w = $&power_lit_w\\"
.endc"}
