v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_pair start-up: VDD ramped from 0 V in 1 us, no input current, each output 1 pF and 50 ohm through 100 nF} -100 -220 0 0 0.3 0.3 {}
C {tia_pair.sym} 400 0 0 0 {name=xdut}
C {lab_pin.sym} 340 20 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 340 40 0 0 {name=l2 lab=0}
C {lab_pin.sym} 340 60 0 0 {name=l3 lab=in}
C {lab_pin.sym} 340 80 0 0 {name=l4 lab=out}
C {lab_pin.sym} 340 100 0 0 {name=l5 lab=outref}
C {vsource.sym} -100 0 0 0 {name=Vdd value="PWL(0 0 1u \{vdd\})" savecurrent=false}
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
.control
* .op takes a PWL source at its value at 0 s, so the final operating point is run
* with VDD held at vdd_v (the .csparam after .endc) and the ramp is put back for the transient
alter @Vdd[pwl] = [ 0 $&vdd_v 1 $&vdd_v ]
op
let vb1_final = v(xdut.vb1)
let vb3_final = v(xdut.vb3)
let vtg_final = v(xdut.vtg)
let supply_final = -i(Vdd)
let out_final = v(out)
let outref_final = v(outref)
alter @Vdd[pwl] = [ 0 0 1u $&vdd_v ]
tran 10n 100u 0 10n
* each quantity's last time more than 2 % from its final value, the run's 100 us if it never settles
let start_vb1_ns = 1e9 * vecmax((abs(v(xdut.vb1) / op1.vb1_final - 1) gt 0.02) * time)
let start_vb3_ns = 1e9 * vecmax((abs(v(xdut.vb3) / op1.vb3_final - 1) gt 0.02) * time)
let start_vtg_ns = 1e9 * vecmax((abs(v(xdut.vtg) / op1.vtg_final - 1) gt 0.02) * time)
let start_supply_ns = 1e9 * vecmax((abs(-i(Vdd) / op1.supply_final - 1) gt 0.02) * time)
let start_outsig_ns = 1e9 * vecmax((abs(v(out) / op1.out_final - 1) gt 0.02) * time)
let start_outref_ns = 1e9 * vecmax((abs(v(outref) / op1.outref_final - 1) gt 0.02) * time)
let start_ns = start_vb1_ns
if start_vb3_ns > start_ns
  let start_ns = start_vb3_ns
end
if start_vtg_ns > start_ns
  let start_ns = start_vtg_ns
end
if start_supply_ns > start_ns
  let start_ns = start_supply_ns
end
let start_out_ns = start_outsig_ns
if start_outref_ns > start_out_ns
  let start_out_ns = start_outref_ns
end
* the largest V_CE of the eight core npn13G2 during the ramp and after it
let vce_start_max_v = vecmax(v(xdut.xsig.x) - v(in))
let most = vecmax(v(xdut.xsig.c2) - v(xdut.xsig.e2))
if most > vce_start_max_v
  let vce_start_max_v = most
end
let most = vecmax(v(xdut.xsig.y) - v(xdut.xsig.c2))
if most > vce_start_max_v
  let vce_start_max_v = most
end
let most = vecmax(v(xdut.xsig.c4) - v(out))
if most > vce_start_max_v
  let vce_start_max_v = most
end
let most = vecmax(v(xdut.xref.x) - v(xdut.xref.in))
if most > vce_start_max_v
  let vce_start_max_v = most
end
let most = vecmax(v(xdut.xref.c2) - v(xdut.xref.e2))
if most > vce_start_max_v
  let vce_start_max_v = most
end
let most = vecmax(v(xdut.xref.y) - v(xdut.xref.c2))
if most > vce_start_max_v
  let vce_start_max_v = most
end
let most = vecmax(v(xdut.xref.c4) - v(outref))
if most > vce_start_max_v
  let vce_start_max_v = most
end
echo \\"start_vb1_ns = $&start_vb1_ns\\"
echo \\"start_vb3_ns = $&start_vb3_ns\\"
echo \\"start_vtg_ns = $&start_vtg_ns\\"
echo \\"start_supply_ns = $&start_supply_ns\\"
echo \\"start_ns = $&start_ns\\"
echo \\"start_out_ns = $&start_out_ns\\"
echo \\"vce_start_max_v = $&vce_start_max_v\\"
.endc
.csparam vdd_v=\{vdd\}"}
