* basq_dac: the reference generator, buses, reference switches and MID multiplexer
*
* Control order on WR and SRC: left a, left b, right a, right b, up hi, up lo, down hi,
* down lo. SH: left, right, up, down. MIDSEL: left, right.

.subckt basq_dac VREFP VREFN TH1 MID TH2
+ WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 SRC6 SRC7
+ SH0 SH1 SH2 SH3 MIDSEL0 MIDSEL1 REFSW AZ PD
+ IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 VDD VSS

* LEFT and RIGHT
XPAIR BUS_T BUS_B out_la out_ra WR0 WR1 WR2 WR3 SRC0 SRC1 SRC2 SRC3 SH0 SH1 AZ PD
+ IB0 IB1 IB2 IB3 VDD VSS basq_refpair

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

* wire load estimate
CWBT BUS_T VSS 40f
CWBB BUS_B VSS 40f
CWTH1 TH1 VSS 20f
CWMID MID VSS 20f
CWTH2 TH2 VSS 20f
.ends basq_dac
