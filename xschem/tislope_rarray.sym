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
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -20 -50 -20 -30 {}
L 4 20 -50 20 -30 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
L 4 -30 0 -24 -8 {}
L 4 -24 -8 -12 8 {}
L 4 -12 8 0 -8 {}
L 4 0 -8 12 8 {}
L 4 12 8 24 -8 {}
L 4 24 -8 30 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout}
B 5 -22.5 -52.5 -17.5 -47.5 {name=sel12 dir=in}
B 5 -2.5 -52.5 2.5 -47.5 {name=fine dir=in}
B 5 17.5 -52.5 22.5 -47.5 {name=vdda dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vssa dir=inout}
T {a} -36 -8 0 0 0.15 0.15 {}
T {b} 36 -8 0 1 0.15 0.15 {}
T {sel12} -34 -26 0 0 0.15 0.15 {}
T {fine} -6 -26 0 0 0.15 0.15 {}
T {vdda} 14 -26 0 0 0.15 0.15 {}
T {vssa} -8 16 0 0 0.15 0.15 {}
T {@symname} -40 -70 0 0 0.2 0.2 {}
T {@name} 45 -45 0 0 0.2 0.2 {}
