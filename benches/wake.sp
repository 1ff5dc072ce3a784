BASQ wake: power-down released with a DC input, six codes

.include $ROOT/spice/basq_logic_cosim.spice
.include $ROOT/benches/converter.spice

* Default reltol: the first frame at typical read the same levels as with reltol=1e-4,
* within 0.05 mV, in a quarter less time.
.option vntol=1e-7
* KLU solves this matrix in two thirds of the time of the default solver, with the same levels
* within 0.05 mV over the first 3 us at typical.
.option klu

* asleep from the start, released at 1 us
VRST rst_src 0 PWL(0 0 100n 0 101n {vdd})
RRST rst_src rst_n 50
VPD pd_src 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
RPD pd_src pd 50

* DC input at the centre of code 193
VVIN vin_src 0 1.227930

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save pd ready dvalid d7 d6 d5 d4 d3 d2 d1 d0 xbasq.xana.vs xbasq.xana.th1 xbasq.xana.mid xbasq.xana.th2
tran 0.5n 15.3u 0 4n
let vs = v(xbasq.xana.vs)
let th1 = v(xbasq.xana.th1)
let mid = v(xbasq.xana.mid)
let th2 = v(xbasq.xana.th2)
wrdata levels.txt pd ready dvalid d0 d1 d2 d3 d4 d5 d6 d7 vs th1 mid th2
.endc
.end
