* a netlist cut off before its .ends
.subckt row PA MA PB MB VSS
Rw0 PA MA 12.5
