.subckt mim_3p_d top bot b
XC1 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC2 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC3 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC4 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC5 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC6 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC7 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC8 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC9 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC10 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC11 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC12 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC13 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC14 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC15 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC16 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC17 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC18 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC19 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC20 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC21 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC22 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC23 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC24 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC25 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC26 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC27 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC28 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC29 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC30 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends
