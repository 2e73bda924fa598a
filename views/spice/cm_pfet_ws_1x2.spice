.subckt cm_pfet_ws_1x2 iin iout vcas s b
XM1 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM2 a iin s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM3 a iin s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM4 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM5 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM6 o iin s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM7 o iin s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM8 o iin s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM9 o iin s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM10 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM11 b b a b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM12 iin vcas a b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM13 iin vcas a b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM14 b b a b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM15 b b o b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM16 iout vcas o b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM17 iout vcas o b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM18 iout vcas o b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM19 iout vcas o b sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM20 b b o b sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends
