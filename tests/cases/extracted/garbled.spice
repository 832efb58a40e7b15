* cell, extracted by Magic
.subckt cell vss a b g
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5 as 1.6 ps=10 w=5 l=0.15
.ends cell
