BASQ model blocks: noise on a node when its write opens, an estimate from .noise

* LEFT a's buffer drives BUS_T through its source switch, and the writes of RIGHT a, UP hi
* and DOWN hi are closed, as in a recycling write. The other nodes hold through 1 GOhm, which
* adds no noise. The noise of each written node is integrated from 1 MHz, because the offset
* storage of every frame takes out what lies below.

.include $ROOT/spice/basq_quarter.spice
.include $ROOT/spice/basq_dac.spice

VDD vdd 0 {vdd}
VREFP vrefp 0 1.35
VREFN vrefn 0 0.85
VLOW low 0 0
VHIGH high 0 {vdd}

* switch lines: SRC0 on, WR2, WR4 and WR6 on
XDAC vrefp vrefn th1 mid th2
+ low low high low high low high low high low low low low low low low
+ low low low low low low low low low
+ ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 basq_dac
XBIAS ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 low high vdd 0 basq_bias
CTH1 th1 0 20f
CTH2 th2 0 20f
CMID mid 0 20f

VLEVEL level 0 1.1 ac 1
.subckt hold node level
RHOLD node level 1g noisy=0
.ends
XHLA xdac.xpair.la level hold
XHLB xdac.xpair.lb level hold
XHRB xdac.xpair.rb level hold
XHUL xdac.xup.small level hold
XHDL xdac.xdown.big level hold
XHBB xdac.bus_b level hold

* The operating point took source stepping and 95 s at slow_cold without a first guess.
.nodeset v(xdac.bus_t)=1.1 v(xdac.bus_b)=1.1 v(th1)=1.1 v(mid)=1.1 v(th2)=1.1
+ v(xdac.out_la)=1.1 v(xdac.out_lb)=1.1 v(xdac.out_ra)=1.1 v(xdac.out_rb)=1.1 v(xdac.out_ul)=1.1
+ v(xdac.out_dh)=1.1 v(xdac.xpair.ra)=1.1 v(xdac.xup.big)=1.1 v(xdac.xdown.small)=1.1

.control
set num_threads=1
option klu=0
noise v(xdac.xpair.ra) vlevel dec 10 1meg 10g
setplot noise2
let write_noise_mv_pair = 1000 * onoise_total
noise v(xdac.xup.big) vlevel dec 10 1meg 10g
setplot noise4
let write_noise_mv_big = 1000 * onoise_total
noise v(xdac.xdown.small) vlevel dec 10 1meg 10g
setplot noise6
let write_noise_mv_small = 1000 * onoise_total
echo "write_noise_mv_pair = $&noise2.write_noise_mv_pair"
echo "write_noise_mv_big = $&noise4.write_noise_mv_big"
echo "write_noise_mv_small = $&write_noise_mv_small"
echo blocks_done
quit
.endc
.end
