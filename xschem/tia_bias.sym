v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 40 0 {}
L 4 -40 120 40 120 {}
L 4 -40 0 -40 120 {}
L 4 40 0 40 120 {}
L 7 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VDD dir=inout}
T {VDD} -35 14 0 0 0.15 0.15 {}
L 7 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VSS dir=inout}
T {VSS} -35 34 0 0 0.15 0.15 {}
L 7 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=VB1 dir=inout}
T {VB1} 35 14 0 1 0.15 0.15 {}
L 7 40 40 60 40 {}
B 5 57.5 37.5 62.5 42.5 {name=VB3 dir=inout}
T {VB3} 35 34 0 1 0.15 0.15 {}
L 7 40 60 60 60 {}
B 5 57.5 57.5 62.5 62.5 {name=VTG dir=inout}
T {VTG} 35 54 0 1 0.15 0.15 {}
T {@symname} -35 125 0 0 0.2 0.2 {}
T {@name} -35 -20 0 0 0.2 0.2 {}
