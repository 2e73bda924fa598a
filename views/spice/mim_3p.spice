.subckt mim_3p top bot
XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC2 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC3 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC4 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC5 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC6 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC7 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC8 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC9 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC10 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC11 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC12 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends
