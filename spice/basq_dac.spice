* basq_dac: the reference generator, buses, reference switches and MID multiplexer
*
* Control order on WR and SRC: left a, left b, right a, right b, up hi, up lo, down hi,
* down lo. SH: left, right, up, down. MIDSEL: left, right.

.subckt basq_dac VREFP VREFN TH1 MID TH2
+ WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 SRC6 SRC7
+ SH0 SH1 SH2 SH3 MIDSEL0 MIDSEL1 REFSW AZ PD
+ IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 VDD VSS

* LEFT and RIGHT, the drawn pair
XPAIR BUS_T BUS_B out_la out_lb out_ra out_rb
+ wr_la wr_la_b wr_lb wr_lb_b wr_ra wr_ra_b wr_rb wr_rb_b
+ src_la src_la_b src_lb src_lb_b src_ra src_ra_b src_rb src_rb_b
+ sh_l sh_l_b sh_r sh_r_b az_l az_l_b az_r az_r_b pd_l pd_l_b pd_r pd_r_b
+ IB0 IB1 IB2 IB3 VDD VSS basq_refpair

* drivers of the pair, one for each of its lines as before it was drawn
* The writes turn off on fast edges, because the switch's dummies cancel an even split of
* its channel charge and a slow edge lets them take their charge from the open node.
XDWLA WR0 wr_la wr_la_b VDD VSS basq_drv
XDWLB WR1 wr_lb wr_lb_b VDD VSS basq_drv
XDWRA WR2 wr_ra wr_ra_b VDD VSS basq_drv
XDWRB WR3 wr_rb wr_rb_b VDD VSS basq_drv
XDSLA SRC0 src_la src_la_b VDD VSS basq_drv
XDSLB SRC1 src_lb src_lb_b VDD VSS basq_drv
XDSRA SRC2 src_ra src_ra_b VDD VSS basq_drv
XDSRB SRC3 src_rb src_rb_b VDD VSS basq_drv
XDHL SH0 sh_l sh_l_b VDD VSS basq_drv
XDHR SH1 sh_r sh_r_b VDD VSS basq_drv
XDAZL AZ az_l az_l_b VDD VSS basq_drv
XDAZR AZ az_r az_r_b VDD VSS basq_drv
XDPDL PD pd_l pd_l_b VDD VSS basq_drv
XDPDR PD pd_r pd_r_b VDD VSS basq_drv

* UP: 3-Cu hi node gives V_TH1
XUP BUS_T BUS_B TH1 out_ul WR4 WR5 SRC4 SRC5 SH2 AZ PD IB4 IB5 VDD VSS basq_quarter

* DOWN: 3-Cu lo node gives V_TH2
XDOWN BUS_B BUS_T TH2 out_dh WR7 WR6 SRC7 SRC6 SH3 AZ PD IB7 IB6 VDD VSS basq_quarter

* reference switches
XRT VREFP BUS_T refsw_d refsw_b VDD VSS basq_tg_src
XRB VREFN BUS_B refsw_d refsw_b VDD VSS basq_tg_src
XDREF REFSW refsw_d refsw_b VDD VSS basq_drv

* MID multiplexer from the generator's a buffer
XML out_la MID midsel_l midsel_l_b VDD VSS basq_tg
XMR out_ra MID midsel_r midsel_r_b VDD VSS basq_tg
XDML MIDSEL0 midsel_l midsel_l_b VDD VSS basq_drv
XDMR MIDSEL1 midsel_r midsel_r_b VDD VSS basq_drv

* bus capacitors: up to eight write switches open on one bus at once, and on a bare bus their
* channel charge moved the bus while they were still partly on, leaving 0.4 to 0.5 mV on every
* written node (tg_charge with six switches on one bus: 0.31 mV on 85 fF, 0.11 mV on 1 pF)
XCBT BUS_T VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
XCBB BUS_B VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

* wire load estimate: the pair's control lines and outputs run from its edge
CWWLA wr_la VSS 5f
CWWLAB wr_la_b VSS 5f
CWWLB wr_lb VSS 5f
CWWLBB wr_lb_b VSS 5f
CWWRA wr_ra VSS 5f
CWWRAB wr_ra_b VSS 5f
CWWRB wr_rb VSS 5f
CWWRBB wr_rb_b VSS 5f
CWSLA src_la VSS 5f
CWSLAB src_la_b VSS 5f
CWSLB src_lb VSS 5f
CWSLBB src_lb_b VSS 5f
CWSRA src_ra VSS 5f
CWSRAB src_ra_b VSS 5f
CWSRB src_rb VSS 5f
CWSRBB src_rb_b VSS 5f
CWHL sh_l VSS 5f
CWHLB sh_l_b VSS 5f
CWHR sh_r VSS 5f
CWHRB sh_r_b VSS 5f
CWAZL az_l VSS 10f
CWAZLB az_l_b VSS 10f
CWAZR az_r VSS 10f
CWAZRB az_r_b VSS 10f
CWOLA out_la VSS 10f
CWOLB out_lb VSS 10f
CWORA out_ra VSS 10f
CWORB out_rb VSS 10f
CWBT BUS_T VSS 40f
CWBB BUS_B VSS 40f
CWTH1 TH1 VSS 20f
CWMID MID VSS 20f
CWTH2 TH2 VSS 20f
.ends basq_dac
