* LNA STAND-IN: 1 MA IN HG, 2 MA IN LG1, 0.5 MA IN LG2, IBIAS OPEN
.subckt lna rf_in rf_out ibias bias_en slice_en2 slice_en1 slice_en0 lg1 lg0 vdd vss
Bload vdd vss I = 1m * v(slice_en2) / 1.8 + 2m * v(lg1) / 1.8 + 0.5m * v(lg0) / 1.8
Rin rf_in vss 1meg
Rout rf_out vss 1meg
* inner nets that the op bench probes
Rpb pb vss 1k
Rpg0 pg0 vss 1k
Rpg1 pg1 vss 1k
Rpg2 pg2 vss 1k
Rpg3 pg3 vss 1k
.ends lna
