* a row with a line the link reader does not know
.subckt row PA MA PB MB VSS
Rw0 PA MA 12.5
Q1 PA MA VSS npn13G2
.ends
