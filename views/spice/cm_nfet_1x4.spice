.subckt cm_nfet_1x4 iin iout s b
XM1 b b s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2 a a s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM3 a a s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM4 b b s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM5 b b s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM6 o a s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM7 o a s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM8 o a s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM9 o a s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM10 o a s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM11 o a s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM12 o a s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM13 o a s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM14 b b s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM15 b b a b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM16 iin iin a b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM17 iin iin a b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM18 b b a b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM19 b b o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM20 iout iin o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM21 iout iin o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM22 iout iin o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM23 iout iin o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM24 iout iin o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM25 iout iin o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM26 iout iin o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM27 iout iin o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM28 b b o b sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends
