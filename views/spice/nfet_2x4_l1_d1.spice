.subckt nfet_2x4_l1_d1 d g s b
XM1 b b s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM2 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM3 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM4 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM5 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM6 b b s b sky130_fd_pr__nfet_01v8 w=2 l=1
.ends
