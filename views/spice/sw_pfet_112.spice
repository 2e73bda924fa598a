.subckt sw_pfet_112 d g s en0 en1 en2 x0 x1 x2 b
XM1 b b b b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM2 b b b b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM3 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM4 x0 en0 s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM5 x0 en0 s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM6 x0 en0 s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM7 x0 en0 s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM8 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM9 b b b b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM10 b b b b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM11 b b x0 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM12 d g x0 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM13 d g x0 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM14 d g x0 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM15 d g x0 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM16 d g x0 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM17 d g x0 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM18 d g x0 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM19 d g x0 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM20 b b x0 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM21 b b b b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM22 b b b b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM23 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM24 x1 en1 s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM25 x1 en1 s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM26 x1 en1 s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM27 x1 en1 s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM28 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM29 b b b b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM30 b b b b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM31 b b x1 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM32 d g x1 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM33 d g x1 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM34 d g x1 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM35 d g x1 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM36 d g x1 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM37 d g x1 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM38 d g x1 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM39 d g x1 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM40 b b x1 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM41 b b b b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM42 b b b b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM43 b b b b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM44 b b b b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM45 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM46 x2 en2 s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM47 x2 en2 s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM48 x2 en2 s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM49 x2 en2 s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM50 x2 en2 s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM51 x2 en2 s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM52 x2 en2 s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM53 x2 en2 s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM54 b b s b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM55 b b b b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM56 b b b b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM57 b b b b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM58 b b b b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM59 b b x2 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM60 d g x2 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM61 d g x2 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM62 d g x2 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM63 d g x2 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM64 d g x2 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM65 d g x2 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM66 d g x2 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM67 d g x2 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM68 d g x2 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM69 d g x2 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM70 d g x2 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM71 d g x2 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM72 d g x2 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM73 d g x2 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM74 d g x2 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM75 d g x2 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM76 b b x2 b sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
