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
P 4 5 -90 -70 90 -70 90 70 -90 70 -90 -70 {}
L 4 -110 -50 -90 -50 {}
B 5 -112.5 -52.5 -107.5 -47.5 {name=vdd dir=inout}
T {vdd} -85 -56 0 0 0.2 0.2 {}
L 4 -110 -30 -90 -30 {}
B 5 -112.5 -32.5 -107.5 -27.5 {name=vss dir=inout}
T {vss} -85 -36 0 0 0.2 0.2 {}
L 4 -110 -10 -90 -10 {}
B 5 -112.5 -12.5 -107.5 -7.5 {name=pgate dir=inout}
T {pgate} -85 -16 0 0 0.2 0.2 {}
L 4 -110 10 -90 10 {}
B 5 -112.5 7.5 -107.5 12.5 {name=ib_code0 dir=inout}
T {ib_code0} -85 4 0 0 0.2 0.2 {}
L 4 -110 30 -90 30 {}
B 5 -112.5 27.5 -107.5 32.5 {name=ib_code1 dir=inout}
T {ib_code1} -85 24 0 0 0.2 0.2 {}
L 4 -110 50 -90 50 {}
B 5 -112.5 47.5 -107.5 52.5 {name=ib_code2 dir=inout}
T {ib_code2} -85 44 0 0 0.2 0.2 {}
L 4 110 -50 90 -50 {}
B 5 107.5 -52.5 112.5 -47.5 {name=ib_code3 dir=inout}
T {ib_code3} 85 -56 0 1 0.2 0.2 {}
L 4 110 -30 90 -30 {}
B 5 107.5 -32.5 112.5 -27.5 {name=ibgate dir=inout}
T {ibgate} 85 -36 0 1 0.2 0.2 {}
L 4 110 -10 90 -10 {}
B 5 107.5 -12.5 112.5 -7.5 {name=ipgate dir=inout}
T {ipgate} 85 -16 0 1 0.2 0.2 {}
L 4 110 10 90 10 {}
B 5 107.5 7.5 112.5 12.5 {name=pd dir=inout}
T {pd} 85 4 0 1 0.2 0.2 {}
L 4 110 30 90 30 {}
B 5 107.5 27.5 112.5 32.5 {name=pd_b dir=inout}
T {pd_b} 85 24 0 1 0.2 0.2 {}
T {@symname} -90 -95 0 0 0.3 0.3 {}
T {@name} -90 75 0 0 0.2 0.2 {}
