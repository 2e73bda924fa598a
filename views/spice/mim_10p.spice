.subckt mim_10p top bot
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
XC13 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC14 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC15 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC16 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC17 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC18 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC19 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC20 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC21 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC22 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC23 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC24 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC25 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC26 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC27 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC28 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC29 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC30 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC31 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC32 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC33 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC34 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC35 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC36 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC37 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC38 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC39 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC40 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends
