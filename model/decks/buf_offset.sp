BASQ model blocks: buffer error after offset storage, for the spread over mismatch

* Two basq_buf and one basq_buf3 store their offset with the node at VREFP, and as many at
* VREFN, each on its own node and bias output. Auto-zero settles at the operating point and
* ends on edge 12 (2 edges into the run). Each node stays at its stored level for 4 edges and
* then steps across the span.

.param tclk=31.25n te=0.2n tstep=200n

VDD vdd 0 {vdd}
VLOW low 0 0
VHIGH high 0 {vdd}
XBIAS ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 low high vdd 0 basq_bias
VAZ az_s 0 PWL(0 {vdd} {2*tclk} {vdd} {2*tclk+te} 0)
XDAZ az_s az az_b vdd 0 basq_drv

* node levels, written through the resistance of a write switch
VTOP top 0 PWL(0 1.35 {tstep} 1.35 {tstep+1n} 0.85)
VBOT bot 0 PWL(0 0.85 {tstep} 0.85 {tstep+1n} 1.35)

* each buffer on its node, loaded as when it drives a bus
.subckt one src out az az_b ibias vdd vss
RW src in 2k
XCN in vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XB in out az az_b ibias vss vdd vdd vss basq_buf
CO out vss 70f
RS out bus 2k
CB bus vss 1p
.ends
.subckt three src out az az_b ibias vdd vss
RW src in 667
XCN1 in vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCN2 in vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCN3 in vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XB in out az az_b ibias vss vdd vdd vss basq_buf3
CO out vss 120f
RS out bus 2k
CB bus vss 1p
.ends
XT1 top out_t1 az az_b ib0 vdd 0 one
XT2 top out_t2 az az_b ib1 vdd 0 one
XT3 top out_t3 az az_b ib2 vdd 0 three
XB1 bot out_b1 az az_b ib3 vdd 0 one
XB2 bot out_b2 az az_b ib4 vdd 0 one
XB3 bot out_b3 az az_b ib5 vdd 0 three

.option reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xt1.in out_t1 xt2.in out_t2 xt3.in out_t3 xb1.in out_b1 xb2.in out_b2 xb3.in out_b3
tran 0.5n 450n 0 2n
let top1 = v(out_t1) - v(xt1.in)
let top2 = v(out_t2) - v(xt2.in)
let top3 = v(out_t3) - v(xt3.in)
let bot1 = v(out_b1) - v(xb1.in)
let bot2 = v(out_b2) - v(xb2.in)
let bot3 = v(out_b3) - v(xb3.in)
wrdata buffers.txt top1 top2 top3 bot1 bot2 bot3
echo blocks_done
quit
.endc
.end
