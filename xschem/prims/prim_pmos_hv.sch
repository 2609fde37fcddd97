v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hv PMOS test cell: W = 4 um in 4 fingers, L = 0.45 um} -160 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=B}
C {iopin.sym} -140 -80 0 0 {name=p1 lab=D}
C {iopin.sym} -140 -60 0 0 {name=p2 lab=G}
C {iopin.sym} -140 -40 0 0 {name=p3 lab=S}
C {iopin.sym} -140 -20 0 0 {name=p4 lab=B}
