* NOISELESS WIRE
.subckt dut in out
Vwire in out 0
.ends dut
