.subckt core_flat a b g vdd
X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=2 pd=10 as=zero ps=0 w=6 l=0.35
.ends
