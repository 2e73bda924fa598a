* LNA STAND-IN: 1.2 KOHM FROM VDD TO VSS, IBIAS OPEN
.subckt lna rf_in rf_out ibias bias_en slice_en2 slice_en1 slice_en0 lg1 lg0 vdd vss
Rload vdd vss 1200
Rin rf_in vss 1meg
Rout rf_out vss 1meg
* inner nets that the op bench probes
Rpb pb vss 1k
Rpg0 pg0 vss 1k
Rpg1 pg1 vss 1k
Rpg2 pg2 vss 1k
Rpg3 pg3 vss 1k
.ends lna
