BASQ model blocks: the analog top through the first cycles of a frame

* The switch lines follow the controller's frame for the quadrants that the script chooses.
* Each line is an ideal 0.2 ns edge into its basq_drv, as the dac_bridge gives it. The run
* starts in the sample phase, settled at the operating point, with the sampler open, and
* closes the sampler on the first edge. The comparators load the reference outputs and
* never strobe.

.include $ROOT/spice/basq_quarter.spice
.include $ROOT/spice/basq_dac.spice
.include $ROOT/spice/basq_analog.spice

* supply and bench reference
VDD vdd 0 {vdd}
VREFP refp_src 0 {refp}
VREFN refn_src 0 {refn}
RREFP refp_src vrefp 20
RREFN refn_src vrefn 20
CREFP vrefp 0 10p
CREFN vrefn 0 10p

* held input through the multiplexer's resistance
VVIN vin_src 0 {vin}
RVIN vin_src vin 1k

XANA vin vrefp vrefn c_th1 c_mid c_th2
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 src0 src1 src2 src3 src4 src5 src6 src7
+ sh0 sh1 sh2 sh3 midsel0 midsel1 refsw az pd sample strobe vdd 0 basq_analog
CCTH1 c_th1 0 10f
CCMID c_mid 0 10f
CCTH2 c_th2 0 10f
VPD pd 0 0

* A held node moves by tens of microvolts per event, and at the default reltol the nodes
* drifted by up to 0.2 mV over a frame where 1e-5 holds them within a few microvolts.
.option reltol=1e-5 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xana.xdac.bus_t xana.xdac.bus_b xana.th1 xana.th2
+ xana.xdac.xpair.la xana.xdac.xpair.lb xana.xdac.xpair.ra xana.xdac.xpair.rb
+ xana.xdac.out_la xana.xdac.out_lb xana.xdac.out_ra xana.xdac.out_rb
+ xana.xdac.xup.big xana.xdac.xup.small xana.xdac.xdown.big xana.xdac.xdown.small
+ xana.xdac.out_ul xana.xdac.out_dh
tran 0.1n $&tstop 0 2n
let bus_t = v(xana.xdac.bus_t)
let bus_b = v(xana.xdac.bus_b)
let la = v(xana.xdac.xpair.la)
let lb = v(xana.xdac.xpair.lb)
let ra = v(xana.xdac.xpair.ra)
let rb = v(xana.xdac.xpair.rb)
let uphi = v(xana.xdac.xup.big)
let uplo = v(xana.xdac.xup.small)
let dnhi = v(xana.xdac.xdown.small)
let dnlo = v(xana.xdac.xdown.big)
let out_la = v(xana.xdac.out_la)
let out_lb = v(xana.xdac.out_lb)
let out_ra = v(xana.xdac.out_ra)
let out_rb = v(xana.xdac.out_rb)
let out_uphi = v(xana.th1)
let out_uplo = v(xana.xdac.out_ul)
let out_dnhi = v(xana.xdac.out_dh)
let out_dnlo = v(xana.th2)
wrdata frame.txt bus_t bus_b la lb ra rb uphi uplo dnhi dnlo
+ out_la out_lb out_ra out_rb out_uphi out_uplo out_dnhi out_dnlo
echo blocks_done
quit
.endc
.end
