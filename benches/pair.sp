BASQ pair: the drawn LEFT and RIGHT pair alone, written from the bench reference and shared

* Each frame writes V_T on a nodes and V_B on b nodes from the bench reference in a sample
* phase with offset storage, shares LEFT (V_MID on la and lb, RIGHT holding V_T and V_B),
* then LEFT a's buffer writes V_MID into ra through BUS_T and RIGHT shares it with rb's V_B.
* Every output is read just before each share opens. Five frames cover the span, the first
* after 1.5 us of bias start-up and storage.

* The bias, the drivers, the reference switches and the MID multiplexer are the bench's
* fixture, included as their schematics, so the row judges the extracted pair alone.
.include $ROOT/build/netlist/basq_bias.spice
.include $ROOT/build/netlist/basq_drv.spice
.include $ROOT/build/netlist/basq_tg.spice
.include $ROOT/build/netlist/basq_tg_src.spice

.param tclk=31.25n tframe={40*tclk} tstart=1.5u te=0.5n

* supply, bias and bench reference
VDD vdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
XBIAS ib_la ib_lb ib_ra ib_rb 0 0 0 0 0 0 0 pd pdb vdd 0 basq_bias
VT vt_src 0 PWL(0 1.35 {tstart+1*tframe} 1.35 {tstart+1*tframe+te} 1.35
+ {tstart+2*tframe} 1.35 {tstart+2*tframe+te} 1.10 {tstart+3*tframe} 1.10 {tstart+3*tframe+te} 1.225
+ {tstart+4*tframe} 1.225 {tstart+4*tframe+te} 1.0375)
VB vb_src 0 PWL(0 0.85 {tstart+1*tframe} 0.85 {tstart+1*tframe+te} 1.10
+ {tstart+2*tframe} 1.10 {tstart+2*tframe+te} 0.85 {tstart+3*tframe} 0.85 {tstart+3*tframe+te} 0.975
+ {tstart+4*tframe} 0.975 {tstart+4*tframe+te} 0.975)
RT vt_src vt 20
RB vb_src vb 20
CT vt 0 10p
CB vb 0 10p

* control lines, each a frame long: storage to edge 12, writes to 13, reference to 14,
* LEFT share 15 to 20, LEFT a onto BUS_T 21 to 28, ra written again 22 to 27, RIGHT share
* 29 to 34
VAZ az_s 0 PULSE({vdd} 0 {tstart+12*tclk} {te} {te} {28*tclk-te} {tframe})
VWR wr_s 0 PULSE({vdd} 0 {tstart+13*tclk} {te} {te} {27*tclk-te} {tframe})
VREF ref_s 0 PULSE({vdd} 0 {tstart+14*tclk} {te} {te} {26*tclk-te} {tframe})
VSHL shl_s 0 PULSE(0 {vdd} {tstart+15*tclk} {te} {te} {5*tclk-te} {tframe})
VSRC src_s 0 PULSE(0 {vdd} {tstart+21*tclk} {te} {te} {7*tclk-te} {tframe})
VWRA wra_s 0 PWL(0 {vdd} {13*tclk} {vdd} {13*tclk+te} 0 {22*tclk} 0 {22*tclk+te} {vdd}
+ {27*tclk} {vdd} {27*tclk+te} 0 {40*tclk-te} 0 {40*tclk} {vdd}) r=0 td={tstart}
VSHR shr_s 0 PULSE(0 {vdd} {tstart+29*tclk} {te} {te} {5*tclk-te} {tframe})

* drivers as in basq_dac
XDREF ref_s ref_d ref_b vdd 0 basq_drv
XDWLA wr_s wr_la wr_la_b vdd 0 basq_drv
XDWLB wr_s wr_lb wr_lb_b vdd 0 basq_drv
XDWRA wra_s wr_ra wr_ra_b vdd 0 basq_drv
XDWRB wr_s wr_rb wr_rb_b vdd 0 basq_drv
XDSLA src_s src_la src_la_b vdd 0 basq_drv
XDSLB 0 src_lb src_lb_b vdd 0 basq_drv
XDSRA 0 src_ra src_ra_b vdd 0 basq_drv
XDSRB 0 src_rb src_rb_b vdd 0 basq_drv
XDHL shl_s sh_l sh_l_b vdd 0 basq_drv
XDHR shr_s sh_r sh_r_b vdd 0 basq_drv
XDAZL az_s az_l az_l_b vdd 0 basq_drv
XDAZR az_s az_r az_r_b vdd 0 basq_drv
XDPDL pd pd_l pd_l_b vdd 0 basq_drv
XDPDR pd pd_r pd_r_b vdd 0 basq_drv

* the pair
XPAIR bus_t bus_b out_la out_lb out_ra out_rb
+ wr_la wr_la_b wr_lb wr_lb_b wr_ra wr_ra_b wr_rb wr_rb_b
+ src_la src_la_b src_lb src_lb_b src_ra src_ra_b src_rb src_rb_b
+ sh_l sh_l_b sh_r sh_r_b az_l az_l_b az_r az_r_b pd_l pd_l_b pd_r pd_r_b
+ ib_la ib_lb ib_ra ib_rb vdd 0 basq_refpair

* buses with their capacitors and reference switches, as in basq_dac
XRT vt bus_t ref_d ref_b vdd 0 basq_tg_src
XRB vb bus_b ref_d ref_b vdd 0 basq_tg_src
XCBT bus_t 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XCBB bus_b 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
CWBT bus_t 0 40f
CWBB bus_b 0 40f

* next stage: the MID multiplexer on the a outputs, wires on all four
XML out_la mid 0 vdd vdd 0 basq_tg
XMR out_ra mid 0 vdd vdd 0 basq_tg
CWMID mid 0 20f
CWOLA out_la 0 10f
CWOLB out_lb 0 10f
CWORA out_ra 0 10f
CWORB out_rb 0 10f

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vt_src vb_src shl_s shr_s out_la out_lb out_ra out_rb
tran 0.2n 7.75u 0 2n
let vt = v(vt_src)
let vb = v(vb_src)
let share_l = v(shl_s)
let share_r = v(shr_s)
wrdata levels.txt vt vb share_l share_r out_la out_lb out_ra out_rb
.endc
.end
