.subckt rs_5seg_taps r0 r1 r2 r3 r4 r5 b
XR1 b b b sky130_fd_pr__res_high_po_0p35 l=2
XR2 r0 r1 b sky130_fd_pr__res_high_po_0p35 l=2
XR3 r1 r2 b sky130_fd_pr__res_high_po_0p35 l=2
XR4 r2 r3 b sky130_fd_pr__res_high_po_0p35 l=2
XR5 r3 r4 b sky130_fd_pr__res_high_po_0p35 l=2
XR6 r4 r5 b sky130_fd_pr__res_high_po_0p35 l=2
XR7 b b b sky130_fd_pr__res_high_po_0p35 l=2
.ends
