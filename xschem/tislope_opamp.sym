v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -50 -50 -50 50 {}
L 4 -50 -50 50 0 {}
L 4 -50 50 50 0 {}
L 4 -70 -20 -50 -20 {}
L 4 -70 20 -50 20 {}
L 4 50 0 70 0 {}
L 4 -20 35 -20 60 {}
L 4 0 -25 0 -60 {}
L 4 0 25 0 60 {}
L 4 -44 -20 -36 -20 {}
L 4 -40 -24 -40 -16 {}
L 4 -44 20 -36 20 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=inp dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=inn dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=out dir=out}
B 5 -22.5 57.5 -17.5 62.5 {name=ibias dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdda dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vssa dir=inout}
T {inp} -32 -27 0 0 0.12 0.12 {}
T {inn} -32 13 0 0 0.12 0.12 {}
T {ibias} -34 38 0 0 0.12 0.12 {}
T {@symname} -50 -80 0 0 0.2 0.2 {}
T {@name} 30 -45 0 0 0.2 0.2 {}
