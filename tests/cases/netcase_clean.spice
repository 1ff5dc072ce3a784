* The same level with the driver's outputs named apart from its input
.subckt level_good IN PD VDD VSS
XD PD pd_d pd_b VDD VSS basq_drv
XB IN out pd_d pd_b VDD VSS some_buffer
C1 out VSS 10f
.ends level_good
