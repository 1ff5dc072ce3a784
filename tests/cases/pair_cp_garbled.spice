* extracted pair with an unreadable value (test case)
.subckt basq_refpair BUS_T BUS_B VDD VSS
C0 la VSS 2f
C1 lb VSS two
C3 ra VSS 1f
C4 rb VSS 1f
.ends
