.subckt mim_1p top bot
XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC2 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC3 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC4 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends
