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
L 4 -40 100 40 100 {}
L 4 -40 0 -40 100 {}
L 4 40 0 40 100 {}
L 7 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=D dir=inout}
T {D} -35 14 0 0 0.15 0.15 {}
L 7 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=G dir=inout}
T {G} -35 34 0 0 0.15 0.15 {}
L 7 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=S dir=inout}
T {S} -35 54 0 0 0.15 0.15 {}
L 7 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=B dir=inout}
T {B} -35 74 0 0 0.15 0.15 {}
T {@symname} -35 105 0 0 0.2 0.2 {}
T {@name} -35 -20 0 0 0.2 0.2 {}
