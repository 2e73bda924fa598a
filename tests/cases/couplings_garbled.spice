* lna_unit_nfet as Magic extracts it, with one coupling value garbled
.subckt lna_unit_nfet d g s b
X0 s g d b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
Cw0 b d 5.8714e-16
Cw1 d s 2.7x-15
.ends lna_unit_nfet
