* SERIES C, SHUNT R2, SERIES R1 TO THE OUTPUT
.subckt dut in out
C1 in a 2p
R2 a 0 200
R1 a out 50
.ends dut
