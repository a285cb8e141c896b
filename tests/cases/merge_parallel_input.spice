* three parallel fingers, one drawn mirrored, a wider device, and capacitors between the same nets
.subckt cell a b c vss
X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=1 l=0.5
X1 c b a vss sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=4 w=1 l=0.5
X2 a b c vss sky130_fd_pr__nfet_01v8 ad=4 pd=10 as=2 ps=6 w=1 l=0.5
X3 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X4 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw0 a b 1e-15
Cw1 b a 2e-15
Cw2 c c 5e-15
Cw3 c vss 4e-15
.ends cell
