.subckt pfet_2x4_d1 d g s b
XM1 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM2 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM3 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM4 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM5 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM6 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
