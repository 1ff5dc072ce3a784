* A subcircuit that never ends
.subckt level_open IN OUT
R1 IN OUT 1k
