.subckt mim_1p_d top bot b
XC1 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC2 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC3 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC4 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC5 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC6 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC7 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC8 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC9 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC10 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC11 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC12 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC13 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC14 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC15 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC16 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends
