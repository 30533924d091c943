* two fingers of one PMOS in opposite orientation, a dummy and a capacitor
.subckt core_flat a b g vdd
X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=2 pd=10 as=0 ps=0 w=6 l=0.35
X1 b g a vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=3 ps=14
+ w=6 l=0.35
X2 b g2 b vdd sky130_fd_pr__pfet_01v8 ad=5 pd=20 as=1 ps=4 w=6 l=0.35
X3 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=0.35
C0 a b 1.5f
.ends
