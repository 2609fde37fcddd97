v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_cmim test cell: 8.2 um by 8.2 um, about 100 fF} -160 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=PLUS}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=MINUS}
C {iopin.sym} -140 -80 0 0 {name=p1 lab=PLUS}
C {iopin.sym} -140 -60 0 0 {name=p2 lab=MINUS}
