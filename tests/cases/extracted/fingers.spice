* cell, extracted by Magic
.subckt cell vss a b g
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5 as=1.6 ps=10 w=5 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5 as=0.8 ps=5 w=5 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5 as=0.8 ps=5 w=5 l=0.25
X3 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 a g vss sky130_fd_pr__res_high_po_0p35 l=20
X5 a g b vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5 as=0.8 ps=5 w=5 l=0.15
Cw0 a b 1.5e-15
Cw1 g vss 2e-15
.ends cell
