* A level whose driver output "pd" folds onto its input port "PD"
.subckt level_bad IN PD VDD VSS
XD PD pd pd_b VDD VSS basq_drv
XB IN out pd pd_b VDD VSS some_buffer
C1 out VSS 10f
.ends level_bad
