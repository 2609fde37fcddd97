v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rppd test cell: w = 1 um, l = 7.4 um, about 2 kohm} -160 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=7.4e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=PLUS}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=MINUS}
C {iopin.sym} -140 -80 0 0 {name=p1 lab=PLUS}
C {iopin.sym} -140 -60 0 0 {name=p2 lab=MINUS}
C {iopin.sym} -140 -40 0 0 {name=p3 lab=SUB}
