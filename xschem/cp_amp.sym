v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 40 0 {}
L 4 -40 40 40 0 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inp dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -62.5 17.5 -57.5 22.5 {name=ibias dir=in}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {inp} -35 -27 0 0 0.2 0.2 {}
T {ibias} -35 13 0 0 0.2 0.2 {}
T {@symname} -30 45 0 0 0.2 0.2 {}
T {@name} 10 -40 0 0 0.2 0.2 {}
