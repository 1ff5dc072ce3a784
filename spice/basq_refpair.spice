* basq_refpair: LEFT and RIGHT reference blocks, the drawn core of the reference generator
*
* The schematic of the layout in layout/basq_refpair.tcl. Its ports are the switch gates, and
* the drivers sit in basq_dac. Each block keeps its own AZ and PD lines, as before the pair
* was drawn, so every buffer sees the edges of its own driver.

.subckt basq_refpair BUS_T BUS_B OUT_LA OUT_LB OUT_RA OUT_RB
+ WR_LA WR_LA_B WR_LB WR_LB_B WR_RA WR_RA_B WR_RB WR_RB_B
+ SRC_LA SRC_LA_B SRC_LB SRC_LB_B SRC_RA SRC_RA_B SRC_RB SRC_RB_B
+ SH_L SH_L_B SH_R SH_R_B AZ_L AZ_L_B AZ_R AZ_R_B PD_L PD_L_B PD_R PD_R_B
+ IB_LA IB_LB IB_RA IB_RB VDD VSS

* LEFT: charge-sharing nodes, one Cu each
XCLA la VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCLB lb VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* LEFT: split buffers, driven straight from the nodes
XBLA la OUT_LA AZ_L AZ_L_B IB_LA PD_L PD_L_B VDD VSS basq_buf
XBLB lb OUT_LB AZ_L AZ_L_B IB_LB PD_L PD_L_B VDD VSS basq_buf

* LEFT: writes, sources and share
XWLA BUS_T la WR_LA WR_LA_B VDD VSS basq_tg
XWLB BUS_B lb WR_LB WR_LB_B VDD VSS basq_tg
XSLA OUT_LA BUS_T SRC_LA SRC_LA_B VDD VSS basq_tg_src
XSLB OUT_LB BUS_B SRC_LB SRC_LB_B VDD VSS basq_tg_src
XHL la lb SH_L SH_L_B VDD VSS basq_tg_share

* RIGHT: charge-sharing nodes
XCRA ra VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCRB rb VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* RIGHT: split buffers
XBRA ra OUT_RA AZ_R AZ_R_B IB_RA PD_R PD_R_B VDD VSS basq_buf
XBRB rb OUT_RB AZ_R AZ_R_B IB_RB PD_R PD_R_B VDD VSS basq_buf

* RIGHT: writes, sources and share
XWRA BUS_T ra WR_RA WR_RA_B VDD VSS basq_tg
XWRB BUS_B rb WR_RB WR_RB_B VDD VSS basq_tg
XSRA OUT_RA BUS_T SRC_RA SRC_RA_B VDD VSS basq_tg_src
XSRB OUT_RB BUS_B SRC_RB SRC_RB_B VDD VSS basq_tg_src
XHR ra rb SH_R SH_R_B VDD VSS basq_tg_share
.ends basq_refpair
