.subckt ptap_ring_10x5 b
.ends
