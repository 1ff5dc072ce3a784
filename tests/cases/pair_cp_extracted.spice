* extracted pair, capacitors only (test case)
.subckt basq_other la VSS
C0 la VSS 50f
.ends
.subckt basq_refpair BUS_T BUS_B VDD VSS
X0 la VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 la VSS 2.5f
C1 lb VSS 1.5f
C2 la lb 0.25f
C3 ra VSS 1e-15
C4 rb VSS 0.6f
+
C5 ra BUS_T 0.2f
.ends
