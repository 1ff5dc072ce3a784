BASQ ramp: 16 conversions of a slow ramp across the span

.include $ROOT/spice/basq_logic_cosim.spice
.include $ROOT/benches/converter.spice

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

* one LSB every 0.125 us across the span from the first frame on, 16 codes a frame
VVIN vin_src 0 PWL(0 0.849 2.14525u 0.849 34.14525u 1.351)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save refp_src refn_src vin_src xbasq.xana.vs xbasq.xana.th1 xbasq.xana.mid xbasq.xana.th2
+ xbasq.xana.strobe1 xbasq.sample dvalid d7 d6 d5 d4 d3 d2 d1 d0
tran 0.2n 34.2u 0 2n
let refp = v(refp_src)
let refn = v(refn_src)
let vin = v(vin_src)
let vs = v(xbasq.xana.vs)
let th1 = v(xbasq.xana.th1)
let mid = v(xbasq.xana.mid)
let th2 = v(xbasq.xana.th2)
let strobe = v(xbasq.xana.strobe1)
let sample = v(xbasq.sample)
wrdata levels.txt refp refn vin vs th1 mid th2 strobe sample dvalid d0 d1 d2 d3 d4 d5 d6 d7
.endc
.end
