* a two-segment series row in the form of signoff's extraction, written for the link reader's tests
.subckt row PA MA PB MB VSS
X0 PA a1 VSS rppd l=10u w=2u
X1 a2 MA VSS rppd l=10u w=2u
X2 PB b1 VSS rppd l=10u w=2u
X3 b2 MB VSS rppd l=10u w=2u
Rw0 a1 a2 12.5
Rw1 b1 b2 12.5
C0 a1 VSS 1e-15
.ends
