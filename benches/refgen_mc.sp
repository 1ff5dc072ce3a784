BASQ refgen_mc: reference generator and controller, decisions given by the bench

.include $ROOT/spice/basq_logic_cosim.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/refgen_mc_stimulus.spice

* Default reltol: the first frame at typical read the same levels as with reltol=1e-4,
* within 0.05 mV, in a quarter less time.
.option vntol=1e-7
* KLU solves this matrix in two thirds of the time of the default solver, with the same levels
* within 0.05 mV over the first 3 us at typical.
.option klu

* reset released early, no power-down
VRST rst_src 0 PWL(0 0 100n 0 101n {vdd})
RRST rst_src rst_n 50
VPD pd 0 0

* the analog top, its comparators only as loads on VS and the references
XANA vin vrefp vrefn cmp_th1 cmp_mid cmp_th2
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 src0 src1 src2 src3 src4 src5 src6 src7
+ sh0 sh1 sh2 sh3 midsel0 midsel1 refsw az pda sample strobe vdd 0 basq_analog
CCTH1 cmp_th1 0 10f
CCMID cmp_mid 0 10f
CCTH2 cmp_th2 0 10f

* the controller reads the bench's decisions
RCTH1 c_th1_src c_th1 100
RCMID c_mid_src c_mid 100
RCTH2 c_th2_src c_th2 100
XLOGIC clk rst_n pd c_th1 c_mid c_th2 d7 d6 d5 d4 d3 d2 d1 d0 dvalid ready
+ sample az refsw strobe wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 src0 src1 src2 src3 src4 src5 src6 src7
+ sh0 sh1 sh2 sh3 midsel0 midsel1 pda vdd 0 basq_logic
CD0 d0 0 10f
CDV dvalid 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save refp_src refn_src vin_src xana.vs xana.th1 xana.mid xana.th2 xana.strobe1 dvalid d7 d6 d5 d4 d3 d2 d1 d0
* Every node starts at 0 V as the supply switches on (uic), so no sample depends on how an
* operating point with open switches and floating nodes happened to converge.
tran 0.2n 14.3u 0 2n uic
let refp = v(refp_src)
let refn = v(refn_src)
let vin = v(vin_src)
let vs = v(xana.vs)
let th1 = v(xana.th1)
let mid = v(xana.mid)
let th2 = v(xana.th2)
let strobe = v(xana.strobe1)
wrdata levels.txt refp refn vin vs th1 mid th2 strobe dvalid d0 d1 d2 d3 d4 d5 d6 d7
.endc
.end
