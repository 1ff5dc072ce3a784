* basq_mid: LEFT or RIGHT reference block of the pair

.subckt basq_mid BUS_T BUS_B OUT_A OUT_B WR_A WR_B SRC_A SRC_B SHARE AZ PD IBIAS_A IBIAS_B VDD VSS

* charge-sharing nodes, one Cu each
XCA a VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCB b VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* split buffers, driven straight from the nodes
XBA a OUT_A az_d az_b IBIAS_A pd_d pd_b VDD VSS basq_buf
XBB b OUT_B az_d az_b IBIAS_B pd_d pd_b VDD VSS basq_buf

* writes from the buses
XWA BUS_T a wr_a_d wr_a_b VDD VSS basq_tg
XWB BUS_B b wr_b_d wr_b_b VDD VSS basq_tg

* sources onto the buses
XSA OUT_A BUS_T src_a_d src_a_b VDD VSS basq_tg_src
XSB OUT_B BUS_B src_b_d src_b_b VDD VSS basq_tg_src

* share
XSH a b share_d share_b VDD VSS basq_tg

* control drivers
* The writes turn off on fast edges, because the switch's dummies cancel an even split of
* its channel charge and a slow edge lets them take their charge from the open node.
XDWA WR_A wr_a_d wr_a_b VDD VSS basq_drv
XDWB WR_B wr_b_d wr_b_b VDD VSS basq_drv
XDSA SRC_A src_a_d src_a_b VDD VSS basq_drv
XDSB SRC_B src_b_d src_b_b VDD VSS basq_drv
XDSH SHARE share_d share_b VDD VSS basq_drv
XDAZ AZ az_d az_b VDD VSS basq_drv
XDPD PD pd_d pd_b VDD VSS basq_drv

* wire load estimate, until the pair is drawn
CWA a VSS 2f
CWB b VSS 2f
CWOA OUT_A VSS 10f
CWOB OUT_B VSS 10f
.ends basq_mid
