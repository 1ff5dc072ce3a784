BASQ convert: whole converter after wake-up on held inputs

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

* held input through the multiplexer's resistance
* Codes 2, 27, 62, 108, 177, 193, 198, 253 and 130 at their centres, one a frame. Frames
* start 68 clock edges after reset, and each level moves 1 us into the frame before its own,
* well after that frame's sampling instant. Code 130 reads the largest threshold error with
* slow transistors at 1.98 V and -40 C.
VVIN vin_src 0 PWL(0n 0.854883 3145.25n 0.854883 3150.25n 0.903711 5145.25n 0.903711
+ 5150.25n 0.972070 7145.25n 0.972070 7150.25n 1.061914 9145.25n 1.061914 9150.25n 1.196680
+ 11145.25n 1.196680 11150.25n 1.227930 13145.25n 1.227930 13150.25n 1.237695
+ 15145.25n 1.237695 15150.25n 1.345117 17145.25n 1.345117 17150.25n 1.104883)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save refp_src refn_src vin_src xbasq.xana.vs xbasq.xana.th1 xbasq.xana.mid xbasq.xana.th2
+ xbasq.xana.strobe1 dvalid d7 d6 d5 d4 d3 d2 d1 d0 ready
+ xbasq.sample xbasq.az xbasq.refsw xbasq.strobe xbasq.wr0 xbasq.wr1 xbasq.wr4 xbasq.wr5
+ xbasq.src0 xbasq.src1 xbasq.src4 xbasq.src5 xbasq.sh0 xbasq.sh1 xbasq.sh2 xbasq.midsel0 xbasq.midsel1
tran 0.2n 20.4u 0 2n

* levels for the threshold and code figures
let refp = v(refp_src)
let refn = v(refn_src)
let vin = v(vin_src)
let vs = v(xbasq.xana.vs)
let th1 = v(xbasq.xana.th1)
let mid = v(xbasq.xana.mid)
let th2 = v(xbasq.xana.th2)
let strobe = v(xbasq.xana.strobe1)
wrdata levels.txt refp refn vin vs th1 mid th2 strobe dvalid d0 d1 d2 d3 d4 d5 d6 d7

* one frame's switch controls, for the review plot
wrdata controls.txt xbasq.sample xbasq.az xbasq.refsw xbasq.strobe xbasq.wr0 xbasq.wr1 xbasq.wr4 xbasq.wr5
+ xbasq.src0 xbasq.src1 xbasq.src4 xbasq.src5 xbasq.sh0 xbasq.sh1 xbasq.sh2 xbasq.midsel0 xbasq.midsel1 ready
.endc
.end
