BASQ model blocks: capacitance and coupling of the held nodes at 1.10 V

* Every switch is open and the buffers are followers, as between two events of a frame. Each
* node and bus gets its DC level through 1 GOhm, which at 100 kHz changes what the AC analysis
* reads by less than 1e-4. A 1 A AC current into one node gives its capacitance, and the
* response of the others their coupling to it.

.include $ROOT/spice/basq_quarter.spice
.include $ROOT/spice/basq_dac.spice

VDD vdd 0 {vdd}
VREFP vrefp 0 1.35
VREFN vrefn 0 0.85
VLOW low 0 0
VHIGH high 0 {vdd}

XDAC vrefp vrefn th1 mid th2
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low
+ ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 basq_dac
XBIAS ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 low high vdd 0 basq_bias
CTH1 th1 0 20f
CTH2 th2 0 20f
CMID mid 0 20f

* held input with the sampler open and the comparators in the compare phase, as in basq_analog
XSAMP vin vs low high low high vdd 0 basq_sampler
VVIN vin 0 1.1
XCTH1 vs th1 low low high high c_th1 ib8 low high vdd 0 basq_comp
XCMID vs mid low low high high c_mid ib9 low high vdd 0 basq_comp
XCTH2 vs th2 low low high high c_th2 ib10 low high vdd 0 basq_comp
CWVS vs 0 20f
CCTH1 c_th1 0 10f
CCMID c_mid 0 10f
CCTH2 c_th2 0 10f

* node levels
VLEVEL level 0 1.1
.subckt hold node level
RHOLD node level 1g noisy=0
.ends
XHLA xdac.xpair.la level hold
XHLB xdac.xpair.lb level hold
XHRA xdac.xpair.ra level hold
XHRB xdac.xpair.rb level hold
XHUH xdac.xup.big level hold
XHUL xdac.xup.small level hold
XHDH xdac.xdown.small level hold
XHDL xdac.xdown.big level hold
XHBT xdac.bus_t level hold
XHBB xdac.bus_b level hold
XHVS vs level hold
.nodeset v(xdac.bus_t)=1.1 v(xdac.bus_b)=1.1 v(th1)=1.1 v(mid)=1.1 v(th2)=1.1
+ v(xdac.out_la)=1.1 v(xdac.out_lb)=1.1 v(xdac.out_ra)=1.1 v(xdac.out_rb)=1.1 v(xdac.out_ul)=1.1
+ v(xdac.out_dh)=1.1

* probes, no two on one block at a time
ILA 0 xdac.xpair.la dc 0 ac 0
ILB 0 xdac.xpair.lb dc 0 ac 0
IRA 0 xdac.xpair.ra dc 0 ac 0
IRB 0 xdac.xpair.rb dc 0 ac 0
IUH 0 xdac.xup.big dc 0 ac 0
IUL 0 xdac.xup.small dc 0 ac 0
IDH 0 xdac.xdown.small dc 0 ac 0
IDL 0 xdac.xdown.big dc 0 ac 0
IBT 0 xdac.bus_t dc 0 ac 0
IBB 0 xdac.bus_b dc 0 ac 0
IVS 0 vs dc 0 ac 0

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdac.xpair.la xdac.xpair.lb xdac.xpair.ra xdac.xpair.rb xdac.xup.big xdac.xup.small
+ xdac.xdown.small xdac.xdown.big xdac.bus_t xdac.bus_b vs

* a and hi nodes, and the held input
alter ila ac = 1
alter ira ac = 1
alter iuh ac = 1
alter idh ac = 1
alter ivs ac = 1
ac lin 1 100k 100k
let la = v(xdac.xpair.la)
let lb = v(xdac.xpair.lb)
let ra = v(xdac.xpair.ra)
let rb = v(xdac.xpair.rb)
let uphi = v(xdac.xup.big)
let uplo = v(xdac.xup.small)
let dnhi = v(xdac.xdown.small)
let dnlo = v(xdac.xdown.big)
let bus_t = v(xdac.bus_t)
let bus_b = v(xdac.bus_b)
let hold = v(vs)
wrdata probe_top.txt la lb ra rb uphi uplo dnhi dnlo bus_t bus_b hold

* b and lo nodes
alter ila ac = 0
alter ira ac = 0
alter iuh ac = 0
alter idh ac = 0
alter ivs ac = 0
alter ilb ac = 1
alter irb ac = 1
alter iul ac = 1
alter idl ac = 1
ac lin 1 100k 100k
let la = v(xdac.xpair.la)
let lb = v(xdac.xpair.lb)
let ra = v(xdac.xpair.ra)
let rb = v(xdac.xpair.rb)
let uphi = v(xdac.xup.big)
let uplo = v(xdac.xup.small)
let dnhi = v(xdac.xdown.small)
let dnlo = v(xdac.xdown.big)
let bus_t = v(xdac.bus_t)
let bus_b = v(xdac.bus_b)
let hold = v(vs)
wrdata probe_bottom.txt la lb ra rb uphi uplo dnhi dnlo bus_t bus_b hold

* buses
alter ilb ac = 0
alter irb ac = 0
alter iul ac = 0
alter idl ac = 0
alter ibt ac = 1
alter ibb ac = 1
ac lin 1 100k 100k
let la = v(xdac.xpair.la)
let lb = v(xdac.xpair.lb)
let ra = v(xdac.xpair.ra)
let rb = v(xdac.xpair.rb)
let uphi = v(xdac.xup.big)
let uplo = v(xdac.xup.small)
let dnhi = v(xdac.xdown.small)
let dnlo = v(xdac.xdown.big)
let bus_t = v(xdac.bus_t)
let bus_b = v(xdac.bus_b)
let hold = v(vs)
wrdata probe_bus.txt la lb ra rb uphi uplo dnhi dnlo bus_t bus_b hold

echo blocks_done
quit
.endc
.end
