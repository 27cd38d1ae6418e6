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
P 4 5 -70 -40 70 -40 70 40 -70 40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=vdd dir=inout}
T {vdd} -65 -26 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=ibgate dir=inout}
T {ibgate} -65 -6 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=ipgate dir=inout}
T {ipgate} -65 14 0 0 0.2 0.2 {}
L 4 90 -20 70 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=ib dir=inout}
T {ib} 65 -26 0 1 0.2 0.2 {}
L 4 90 0 70 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=ibias dir=inout}
T {ibias} 65 -6 0 1 0.2 0.2 {}
T {@symname} -70 -65 0 0 0.3 0.3 {}
T {@name} -70 45 0 0 0.2 0.2 {}
