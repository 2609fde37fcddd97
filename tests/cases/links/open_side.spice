* side B has no path from PB to MB
.subckt row PA MA PB MB VSS
Rw0 PA MA 12.5
Rw1 PB x 12.5
Rw2 y MB 12.5
.ends
