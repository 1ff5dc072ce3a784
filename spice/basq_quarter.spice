* basq_quarter: UP or DOWN reference block, a 3-Cu node shared with a 1-Cu node
*
* UP has its 3-Cu node on BUS_T (V_TH1 on the hi side), DOWN has it on BUS_B (V_TH2 on
* the lo side). Every part that loads the 3-Cu node is three units of the 1-Cu node's, so
* both nodes carry the same parasitic per Cu and the share gives the exact 3:1 ratio.

.subckt basq_quarter BUS_BIG BUS_SMALL OUT_BIG OUT_SMALL WR_BIG WR_SMALL SRC_BIG SRC_SMALL
+ SHARE AZ PD IB_BIG IB_SMALL VDD VSS

* nodes
XCG1 big VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG2 big VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCG3 big VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCS small VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* split buffers
XBG big OUT_BIG az_d az_b IB_BIG pd_d pd_b VDD VSS basq_buf3
XBS small OUT_SMALL az_d az_b IB_SMALL pd_d pd_b VDD VSS basq_buf

* writes, three units on the 3-Cu node
XWG1 BUS_BIG big wr_big1 wr_big1_b VDD VSS basq_tg
XWG2 BUS_BIG big wr_big2 wr_big2_b VDD VSS basq_tg
XWG3 BUS_BIG big wr_big3 wr_big3_b VDD VSS basq_tg
XWS BUS_SMALL small wr_small_d wr_small_b VDD VSS basq_tg

* sources
XSG OUT_BIG BUS_BIG src_big_d src_big_b VDD VSS basq_tg_src
XSS OUT_SMALL BUS_SMALL src_small_d src_small_b VDD VSS basq_tg_src

* share, with a dummy unit on the 3-Cu node
* The dummy switches with the share, so the big node takes three times the small node's
* junction load and channel charge.
XSH big small share_d share_b VDD VSS basq_tg_share
XSHD big big share_d share_b VDD VSS basq_tg_share

* control drivers, one for each write unit so the edges match
XDWG1 WR_BIG wr_big1 wr_big1_b VDD VSS basq_drv
XDWG2 WR_BIG wr_big2 wr_big2_b VDD VSS basq_drv
XDWG3 WR_BIG wr_big3 wr_big3_b VDD VSS basq_drv
XDWS WR_SMALL wr_small_d wr_small_b VDD VSS basq_drv
XDSG SRC_BIG src_big_d src_big_b VDD VSS basq_drv
XDSS SRC_SMALL src_small_d src_small_b VDD VSS basq_drv
XDSH SHARE share_d share_b VDD VSS basq_drv
XDAZ AZ az_d az_b VDD VSS basq_drv
XDPD PD pd_d pd_b VDD VSS basq_drv

* wire load estimate
CWG big VSS 6f
CWS small VSS 2f
CWOG OUT_BIG VSS 20f
CWOS OUT_SMALL VSS 10f
.ends basq_quarter
