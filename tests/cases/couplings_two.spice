* two couplings of known value on one device
.subckt lna_unit_nfet d g s b
X0 s g d b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
Cw0 s d 2.5e-15
Cw1 g b 1e-15
.ends lna_unit_nfet
