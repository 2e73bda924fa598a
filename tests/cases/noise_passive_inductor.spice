* SERIES L, SHUNT R2, SERIES R1 TO THE OUTPUT
.subckt dut in out
L1 in a 15.13n
R2 a 0 200
R1 a out 50
.ends dut
