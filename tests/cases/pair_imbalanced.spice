* The nfet pair with every A finger 1 % wider than B (w=2.02 against 2), for the offset test
.subckt cc_nfet_2x4 da db ga gb s b
XM1 b b s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=0.5
XM3 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=0.5
XM4 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM5 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM6 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM7 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM8 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=0.5
XM9 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=0.5
XM10 b b s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends
