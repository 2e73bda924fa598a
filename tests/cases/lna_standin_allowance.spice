* LNA STAND-IN: 50 OHM AND 2 PF SHUNT AT RF_IN, RF_OUT A COPY OF RF_IN GATED BY SLICE_EN[0], 1.8 KOHM AND AN NFET ON VDD
.subckt lna rf_in rf_out ibias bias_en slice_en[2] slice_en[1] slice_en[0] lg[1] lg[0] vdd vss
Rshunt rf_in vss 50
Cshunt rf_in vss 2p
* rf_in DC is 0, so .ac and .noise see a unity copy and nothing of the gate
Rgate slice_en[0] gate 45k
Cgate gate vss 1p
Bcopy rf_out vss v = v(rf_in, vss) * v(gate, vss) / v(vdd, vss)
Rload vdd vss 1800
* a kit device, so that the mismatch samples differ
xsink vdd vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
* inner nets that the op and wake benches probe
Rpb pb vss 1k
Rg g vss 1k
Rpg0 pg0 vss 1k
Rpg1 pg1 vss 1k
Rpg2 pg2 vss 1k
Rpg3 pg3 vss 1k
.ends lna
