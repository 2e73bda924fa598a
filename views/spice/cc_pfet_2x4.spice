.subckt cc_pfet_2x4 da db ga gb s b
XM1 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM2 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM3 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM4 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM5 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM6 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM7 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM8 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM9 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM10 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM11 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM12 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM13 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM14 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM15 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM16 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends
