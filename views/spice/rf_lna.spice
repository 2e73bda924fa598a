.subckt rf_lna r0 r1 b
XR1 b b b sky130_fd_pr__res_high_po_0p35 l=5
XR2 r0 r1 b sky130_fd_pr__res_high_po_0p35 l=5
XR3 r0 r1 b sky130_fd_pr__res_high_po_0p35 l=5
XR4 r0 r1 b sky130_fd_pr__res_high_po_0p35 l=5
XR5 r0 r1 b sky130_fd_pr__res_high_po_0p35 l=5
XR6 r0 r1 b sky130_fd_pr__res_high_po_0p35 l=5
XR7 r0 r1 b sky130_fd_pr__res_high_po_0p35 l=5
XR8 r0 r1 b sky130_fd_pr__res_high_po_0p35 l=5
XR9 r0 r1 b sky130_fd_pr__res_high_po_0p35 l=5
XR10 r0 r1 b sky130_fd_pr__res_high_po_0p35 l=5
XR11 r0 r1 b sky130_fd_pr__res_high_po_0p35 l=5
XR12 r0 r1 b sky130_fd_pr__res_high_po_0p35 l=5
XR13 r0 r1 b sky130_fd_pr__res_high_po_0p35 l=5
XR14 b b b sky130_fd_pr__res_high_po_0p35 l=5
.ends
