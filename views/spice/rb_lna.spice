.subckt rb_lna r0 r1 b
XR1 b b b sky130_fd_pr__res_high_po_0p35 l=4.06
XR2 r0 r1 b sky130_fd_pr__res_high_po_0p35 l=4.06
XR3 b b b sky130_fd_pr__res_high_po_0p35 l=4.06
.ends
