* LNA STAND-IN: 50 OHM BEHIND 10 PF AT RF_IN, S11 WORST AT THE FOOT OF THE BAND
.subckt lna rf_in rf_out ibias bias_en slice_en2 slice_en1 slice_en0 lg1 lg0 vdd vss
Cseries rf_in inner 10p
Rshunt inner vss 50
Rwire rf_in rf_out 1meg
Rload vdd vss 1800
.ends lna
