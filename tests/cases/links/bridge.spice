* a network of resistors only, whose resistance from PA to MA the test holds to its closed-form value
.subckt bridge PA MA PB MB VSS
R1 PA n1 100
R2 PA n2 200
R3 n1 MA 200
R4 n2 MA 100
R5 n1 n2 50
R6 PB MB 10k
R7 VSS VSS 1
.ends
