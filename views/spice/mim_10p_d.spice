.subckt mim_10p_d top bot b
XC1 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC2 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC3 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC4 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC5 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC6 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC7 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC8 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC9 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC10 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC11 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC12 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC13 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC14 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC15 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC16 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC17 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC18 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC19 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC20 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC21 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC22 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC23 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC24 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC25 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC26 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC27 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC28 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC29 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC30 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC31 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC32 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC33 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC34 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC35 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC36 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC37 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC38 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC39 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC40 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC41 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC42 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC43 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC44 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC45 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC46 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC47 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC48 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC49 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC50 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC51 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC52 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC53 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC54 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC55 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC56 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC57 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC58 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC59 top bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC60 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC61 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC62 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC63 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC64 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC65 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC66 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC67 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC68 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC69 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC70 bot bot sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends
