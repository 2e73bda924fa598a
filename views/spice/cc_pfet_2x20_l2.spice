.subckt cc_pfet_2x20_l2 da db ga gb s b
XM1 b b s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM2 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM3 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM4 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM5 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM6 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM7 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM8 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM9 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM10 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM11 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM12 b b s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM13 b b s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM14 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM15 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM16 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM17 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM18 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM19 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM20 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM21 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM22 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM23 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM24 b b s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM25 b b s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM26 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM27 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM28 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM29 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM30 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM31 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM32 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM33 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM34 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM35 db gb s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM36 b b s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM37 b b s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM38 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM39 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM40 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM41 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM42 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM43 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM44 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM45 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM46 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM47 da ga s b sky130_fd_pr__pfet_01v8 w=2 l=2
XM48 b b s b sky130_fd_pr__pfet_01v8 w=2 l=2
.ends
