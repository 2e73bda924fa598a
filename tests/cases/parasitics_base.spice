* parasitics_base, in the form of the extracted LNA, every figure under its allowance
.subckt lna rf_in rf_out ibias bias_en slice_en[2] slice_en[1] slice_en[0] lg[1] lg[0] vdd vss
X1 g__c1 rf_in__c1 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X2 g__c2 rf_in__c2 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X3 g__p0 pg0__a sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X10 x0__a g__m0 vss__m0 vss__b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X11 vss__m1 g__m1 x1__a vss__b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X12 net_10_20__a g__m2 vss__m2 vss__b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X13 net_30_40__a g__m3 vss__m3 vss__b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X20 rf_out__d0 gc0__a x0__b vss__b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X21 x1__b gc1__a rf_out__d1 vss__b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X22 rf_out__d2 gc2__a net_10_20__b vss__b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X23 rf_out__d3 gc3__a net_30_40__b vss__b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X30 rf_out__p0 pg0__a sp0__m vdd__b sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X31 sp1__m pg1__a rf_out__p1 vdd__b sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X32 rf_out__p2 pg2__a sp2__m vdd__b sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X33 rf_out__p3 pg3__a sp3__m vdd__b sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X40 sp0__c vss__c0 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X41 sp1__c vss__c1 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X42 sp2__c vss__c2 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X43 sp3__c vss__c3 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X50 rf_out__l1 lg1_on__a lg1_bank__a vss__b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X51 rf_out__l2 lg2_on__a lg2_bank__a vss__b sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X52 g__r1 lg1_bank__a vss__b sky130_fd_pr__res_high_po_0p35 l=2
X53 g__r2 lg2_bank__a vss__b sky130_fd_pr__res_high_po_0p35 l=2
Rw1 g__c1 g__h 0.98
Rw2 g__c2 g__h 0.98
Rw3 g__h g__m0 4
Rw4 g__h g__m0 4
Rw5 g__h g__m1 2
Rw6 g__h g__m2 2
Rw7 g__h g__m3 2
Rw8 g__h g__p0 0.1
Rw9 g__h g__r1 0.5
Rw10 g__h g__r2 0.5
Rw11 rf_in rf_in__c1 0.26
Rw12 rf_in rf_in__c2 0.26
Rw13 rf_out rf_out__h 0.1
Rw14 rf_out__h rf_out__d0 0.8
Rw15 rf_out__h rf_out__d1 0.8
Rw16 rf_out__h rf_out__d2 0.8
Rw17 rf_out__h rf_out__d3 0.8
Rw18 rf_out__h rf_out__p0 0.8
Rw19 rf_out__h rf_out__p1 0.8
Rw20 rf_out__h rf_out__p2 0.8
Rw21 rf_out__h rf_out__p3 0.8
Rw22 rf_out__h rf_out__l1 0.5
Rw23 rf_out__h rf_out__l2 0.5
Rw24 sp0__m sp0__c 0.29
Rw25 sp1__m sp1__c 0.29
Rw26 sp2__m sp2__c 0.29
Rw27 sp3__m sp3__c 0.29
Rw28 vss__m0 vss 0.29
Rw90 x0__a x0__b 0.7
Rw91 x1__a x1__b 0.6
Rw92 net_10_20__a net_10_20__b 0.7
Rw93 net_30_40__a net_30_40__b 0.7
Rw29 vss__m1 vss 0.29
Rw30 vss__m2 vss 0.29
Rw31 vss__m3 vss 0.29
Rw32 vss__b vss 0.05
Rw33 vss__c0 vss 0.05
Rw34 vss__c1 vss 0.05
Rw35 vss__c2 vss 0.05
Rw36 vss__c3 vss 0.05
Cw1 g__h vss 1.443e-13
Cw2 g__h rf_out__h 1.5e-15
Cw3 g__c1 rf_in__c1 2e-14
Cw4 g__p0 pg0__a 1e-15
Cw5 g__h pg1__a 1.2e-15
Cw6 rf_out__h vss 5.95e-14
Cw7 rf_in__c1 vss 1.595e-13
Cw8 x0__a vss__b 2.51e-14
Cw9 x1__a vss__b 2.51e-14
Cw10 net_10_20__a vss__b 2.51e-14
Cw11 net_30_40__a vss__b 2.51e-14
Cw12 x0__a rf_out__d0 3e-15
Cw13 x1__a rf_out__d1 3e-15
Cw14 net_10_20__a rf_out__d2 3e-15
Cw15 net_30_40__a rf_out__d3 3e-15
Cw16 x0__a gc0__a 3e-15
Cw17 x1__a gc1__a 3e-15
Cw18 net_10_20__a gc2__a 3e-15
Cw19 net_30_40__a gc3__a 3e-15
Cw20 rf_out__p0 sp0__m 3e-15
Cw21 rf_out__p1 sp1__m 3e-15
Cw22 rf_out__p2 sp2__m 3e-15
Cw23 rf_out__p3 sp3__m 3e-15
Cw24 rf_out__l1 lg1_bank__a 5e-15
Cw25 rf_out__l2 lg2_bank__a 5e-15
Cw26 sp0__c vss 2e-14
.ends lna
