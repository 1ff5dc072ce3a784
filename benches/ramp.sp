BASQ ramp: 24 conversions of a slow ramp across the span

.include $ROOT/spice/basq_logic_cosim.spice
.include $ROOT/benches/converter.spice

* Default reltol: the first frame at typical read the same levels as with reltol=1e-4,
* within 0.05 mV, in a quarter less time.
.option vntol=1e-7

* reset released early, no power-down
VRST rst_src 0 PWL(0 0 100n 0 101n {vdd})
RRST rst_src rst_n 50
VPD pd 0 0

* one LSB every 0.2 us across the span from the first frame on, about ten codes a frame
VVIN vin_src 0 PWL(0 0.849 2.14525u 0.849 50.14525u 1.351)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save refp_src refn_src vin_src xbasq.xana.vs xbasq.xana.th1 xbasq.xana.mid xbasq.xana.th2
+ xbasq.xana.strobe1 xbasq.sample dvalid d7 d6 d5 d4 d3 d2 d1 d0
tran 0.2n 50.2u 0 2n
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
