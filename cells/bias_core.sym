v {xschem version=3.4.7 file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
F {}
E {}
P 4 5 -60 -30 60 -30 60 30 -60 30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vdd dir=inout}
T {vdd} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vss dir=inout}
T {vss} -55 4 0 0 0.2 0.2 {}
L 4 80 -10 60 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=pgate dir=inout}
T {pgate} 55 -16 0 1 0.2 0.2 {}
T {@symname} -60 -55 0 0 0.3 0.3 {}
T {@name} -60 35 0 0 0.2 0.2 {}
