v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {npn13G2 test cell: one emitter (Nx = 1)} -160 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=C}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=B}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=E}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=S}
C {iopin.sym} -140 -80 0 0 {name=p1 lab=C}
C {iopin.sym} -140 -60 0 0 {name=p2 lab=B}
C {iopin.sym} -140 -40 0 0 {name=p3 lab=E}
C {iopin.sym} -140 -20 0 0 {name=p4 lab=S}
