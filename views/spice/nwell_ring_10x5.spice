.subckt nwell_ring_10x5 b
.ends
