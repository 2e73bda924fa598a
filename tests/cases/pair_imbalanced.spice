* The nfet pair with every A finger 1 % wider than B (w=2.02 against 2), for the offset test
.subckt cc_nfet_2x20_l1 da db ga gb s b
XM1 b b s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM2 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=1
XM3 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=1
XM4 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=1
XM5 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=1
XM6 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=1
XM7 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=1
XM8 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=1
XM9 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=1
XM10 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=1
XM11 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=1
XM12 b b s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM13 b b s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM14 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM15 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM16 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM17 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM18 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM19 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM20 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM21 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM22 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM23 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM24 b b s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM25 b b s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM26 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM27 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM28 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM29 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM30 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM31 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM32 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM33 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM34 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM35 db gb s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM36 b b s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM37 b b s b sky130_fd_pr__nfet_01v8 w=2 l=1
XM38 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=1
XM39 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=1
XM40 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=1
XM41 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=1
XM42 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=1
XM43 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=1
XM44 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=1
XM45 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=1
XM46 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=1
XM47 da ga s b sky130_fd_pr__nfet_01v8 w=2.02 l=1
XM48 b b s b sky130_fd_pr__nfet_01v8 w=2 l=1
.ends
