* LNA STAND-IN: 100 OHM BEHIND 5 NH AT RF_IN, S11 WORST AT THE TOP OF THE BAND
.subckt lna rf_in rf_out ibias bias_en slice_en2 slice_en1 slice_en0 lg1 lg0 vdd vss
Lseries rf_in inner 5n
Rshunt inner vss 100
Rwire rf_in rf_out 1meg
Rload vdd vss 1800
.ends lna
