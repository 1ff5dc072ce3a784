* basq_refpair: LEFT and RIGHT, the drawn core of the reference generator

.subckt basq_refpair BUS_T BUS_B OUT_LA OUT_RA
+ WR_LA WR_LB WR_RA WR_RB SRC_LA SRC_LB SRC_RA SRC_RB SH_L SH_R AZ PD
+ IB_LA IB_LB IB_RA IB_RB VDD VSS
XLEFT BUS_T BUS_B OUT_LA out_lb WR_LA WR_LB SRC_LA SRC_LB SH_L AZ PD IB_LA IB_LB VDD VSS basq_mid
XRIGHT BUS_T BUS_B OUT_RA out_rb WR_RA WR_RB SRC_RA SRC_RB SH_R AZ PD IB_RA IB_RB VDD VSS basq_mid
.ends basq_refpair
