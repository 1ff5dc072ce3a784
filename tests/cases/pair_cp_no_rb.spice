* extracted pair without a capacitor on rb (test case)
.subckt basq_refpair BUS_T BUS_B VDD VSS
C0 la VSS 2f
C1 lb VSS 2f
C3 ra VSS 1f
.ends
