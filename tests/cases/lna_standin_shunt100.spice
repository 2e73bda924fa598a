* LNA STAND-IN: 100 OHM SHUNT AT RF_IN, WIRED TO RF_OUT
.subckt lna rf_in rf_out ibias bias_en slice_en2 slice_en1 slice_en0 lg1 lg0 vdd vss
Rshunt rf_in vss 100
Rwire rf_in rf_out 1m noisy=0
Rload vdd vss 1800
.ends lna
