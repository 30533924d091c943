v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 40 0 60 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
L 4 20 -6 30 0 {}
L 4 20 6 30 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=ibias dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdda dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vssa dir=inout}
T {ibias} 16 -18 0 0 0.15 0.15 {}
T {vdda} -10 -26 0 0 0.15 0.15 {}
T {vssa} -10 14 0 0 0.15 0.15 {}
T {@symname} -40 -70 0 0 0.2 0.2 {}
T {@name} 45 -45 0 0 0.2 0.2 {}
